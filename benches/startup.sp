* rh_bias start-up bench: avdd ramps 0 -> vdd in tramp, nb loaded by the blocks it feeds

.include ../ip/rh_bias.sp
.include ../ip/rh_lsdn.sp
.include ../ip/rh_lsup.sp

.param tramp=1u
Vavdd avdd 0 pwl(0 0 {tramp} {vdd})
Vdvdd dvdd 0 {dvdd}
* parameter taps for the measurement (read as vectors in .control)
Vptr ptr 0 {tramp}
Rptr ptr 0 1meg

* vref: a regulated reference that follows avdd up to 1.9 V and is flat from there, through 100 Ohm
Bref vref_src 0 V = min(v(avdd), 1.9)
Rref vref_src vref 100
* vref's wire load, as in rh_top: without it the trip of ok_h stopped the simulator at ff_cold
XCwr vref 0 cparasitic C=12f

* the power-down shifter as rh_top has it, pd = 0: pd_h falls and pd_hb rises with avdd
Vpd pd 0 0
XPDP pdn pd dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
XPDN pdn pd 0    0    sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
Xlspd dvdd avdd 0 pdn pd_hb pd_h rh_lsup
XCwp1 pd_h 0 cparasitic C=6f
XCwp2 pd_hb 0 cparasitic C=10f

* the bias, with its own supply sense
Vbsup avdd avddb 0
Xb   avddb 0 vref nb ok_h pd_h pd_hb rh_bias
* bias_ok shifter and its flip-flop load
Xok  avdd dvdd 0 nb ok_h bias_ok pd_hb rh_lsdn
Cff  bias_ok 0 5f
* nb's consumers as rh_top wires them, in normal mode at mid-code: the OTA in unity gain at vref
* with the CDAC on out, the trim DAC on its mirror, the comparator's shifter
.include ../ip/rh_ota.sp
.include ../ip/rh_trimdac.sp
.include ../ip/rh_lscmp.sp
Xota avdd 0 vref out out vref nb 0 avdd avdd ml mr rh_ota
XCl  out 0 cap_cmim w=36.5u l=36.5u
Xdac avdd 0 nb ml mr 0 avdd 0 avdd 0 avdd 0 avdd 0 avdd avdd 0 0 avdd rh_trimdac
Xcmp avdd dvdd 0 nb out 0 avdd cmpo pd_hb rh_lscmp
Cffc cmpo 0 5f
* nb wire run to the OTA, the trim DAC and the shifters
XCnb nb 0 cparasitic C=50f
* the reference current as a consumer sees it: a w=2u l=1u mirror (10 uA at IREF) with its drain
* near a tail's operating point (about 1.2 V, the dvdd rail), so the reading is IREF, not its CLM
Vsense dvdd dsense 0
XMS dsense nb 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

.param tmax={max(20n, tramp/1000)}
.tran 10n {tramp+30u} 0 {tmax}

.control
set num_threads=1
run
let tr = v(ptr)[0]
let tw1 = tr + 20u
let tw2 = tr + 30u
meas tran ifinal avg i(vsense) from=$&tw1 to=$&tw2
meas tran isup avg i(vbsup) from=$&tw1 to=$&tw2
let ifin = ifinal
* last sample at which |i - ifinal| > 5 % of ifinal (i = 0 at t = 0, so one always exists)
let bad = abs(i(vsense) - ifin) gt (0.05 * abs(ifin))
let tlast = vecmax(bad * time)
let tb = (tlast - tr) * 1e6
let tb = tb * (tb gt 0)
* never settled (still outside the band in the averaging window) or outside 5..20 uA: 1000
let never = (tlast gt (tr + 19u)) + (ifin lt 5u) + (ifin gt 20u)
let t_bias_us = tb * (never eq 0) + 1000 * (never gt 0)
echo "t_bias_us = $&t_bias_us"
let ifinal_ua = ifin * 1e6
echo "ifinal_ua = $&ifinal_ua"
let isup_ua = isup * 1e6
echo "isup_ua = $&isup_ua"
.endc
.end
