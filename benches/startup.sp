* rh_bias start-up bench: avdd ramps 0 -> vdd in tramp, dvdd up from t = 0; nb carries the gate loads
* of the mirrors it feeds, ok_h drives the bias_ok shifter (rh_lsdn).
* Prints t_bias_us: the last time after the ramp's end at which the reference current is more than
* 5 % from its design value, clamped at 0; 1000 if it never settles or settles outside 5..20 uA.
* The design value is the current 20..30 us after the ramp's end (long settled), cross-checked
* against the 5..20 uA bound so that a bias stuck at zero prints 1000.
* Also prints ifinal_ua, ok_rise_v and bias_ok_rise_v (avdd at which ok_h / bias_ok rise;
* 100 if never), t_ok_us (bias_ok after the ramp's end), isup_ua (rh_bias supply, settled) and
* ok_novref_v (the highest ok_h of a second rh_bias whose vref is absent).
.include ../ip/rh_bias.sp
.include ../ip/rh_lsdn.sp

.param tramp=1u
Vavdd avdd 0 pwl(0 0 {tramp} {vdd})
Vdvdd dvdd 0 {dvdd}
* parameter taps for the measurement (read as vectors in .control)
Vptr ptr 0 {tramp}
Rptr ptr 0 1meg

* vref: a regulated reference that follows avdd up to 1.9 V and is flat from there, through 100 Ohm
Bref vref_src 0 V = min(v(avdd), 1.9)
Rref vref_src vref 100

* the bias, with its own supply sense
Vbsup avdd avddb 0
Xb   avddb 0 vref nb ok_h rh_bias
* a second bias with vref absent: its ok_h must stay low (ok_novref_v)
Xbn  avdd 0 0 nbn okn rh_bias
XCnn nbn 0 cparasitic C=50f
XCon okn 0 cparasitic C=20f

* bias_ok shifter and its flip-flop load
Xok  avdd dvdd 0 nb ok_h bias_ok rh_lsdn
Cff  bias_ok 0 5f
* nb loads: gates of the mirrors it feeds (hv NMOS l=1u, drains to avdd):
* OTA tail 28u, OTA second-stage sink 112u, trim DAC and lsdn mirrors 12u (about 150 um of gate)
XL1 avdd nb 0 0 sg13_hv_nmos w=28u l=1u ng=14 as=8.72p ad=8.4p ps=16.72u pd=8.4u
XL2 avdd nb 0 0 sg13_hv_nmos w=112u l=1u ng=16 as=34.72p ad=33.6p ps=37.92u pd=9.6u
XL3 avdd nb 0 0 sg13_hv_nmos w=12u l=1u ng=2 as=4.56p ad=3.6p ps=25.52u pd=1.2u
* nb wire run to the OTA, the trim DAC and the shifters
XCnb nb 0 cparasitic C=50f
* the reference current as a consumer sees it: a w=2u l=1u mirror (10 uA at IREF) with its drain
* near a tail's operating point (about 1.2 V, the dvdd rail), so the reading is IREF, not its CLM
Vsense dvdd dsense 0
XMS dsense nb 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

.tran 10n {tramp+30u} 0 20n

.control
set num_threads=1
run
let tr = v(ptr)[0]
let tw1 = tr + 20u
let tw2 = tr + 30u
meas tran ifinal avg i(vsense) from=$&tw1 to=$&tw2
meas tran isup avg i(vbsup) from=$&tw1 to=$&tw2
let vddv = vecmax(v(avdd))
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
* avdd is monotonic: the lowest avdd with ok_h high is the avdd at which it rose
let okhi = v(ok_h) gt (vddv / 2)
let ok_rise_v = vecmin(v(avdd) + 100 * (1 - okhi))
echo "ok_rise_v = $&ok_rise_v"
let ok_novref_v = vecmax(v(okn))
echo "ok_novref_v = $&ok_novref_v"
let bokhi = v(bias_ok) gt (v(dvdd)[0] / 2)
let bias_ok_rise_v = vecmin(v(avdd) + 100 * (1 - bokhi))
echo "bias_ok_rise_v = $&bias_ok_rise_v"
* time from the ramp's end to bias_ok = 1 (clamped at 0; 1000 if it never rises)
let tok = vecmin(time + 1 * (1 - bokhi))
let t_ok_us = ((tok - tr) * 1e6) * ((tok - tr) gt 0) * (tok lt 0.5) + 1000 * (tok ge 0.5)
echo "t_ok_us = $&t_ok_us"
.endc
.end
