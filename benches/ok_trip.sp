* rh_bias's bias-good trip: avdd ramps 0 -> vdd in tramp with vref regulated, dvdd up from t = 0

.include ../ip/rh_bias.sp
.include ../ip/rh_lsdn.sp
.include ../ip/rh_lsup.sp

.param tramp=100u
Vavdd avdd 0 pwl(0 0 {tramp} {vdd})
Vdvdd dvdd 0 {dvdd}
Vptr ptr 0 {tramp}
Rptr ptr 0 1meg

* vref: a regulated reference that follows avdd up to 1.9 V and is flat from there, through 100 Ohm
Bref vref_src 0 V = min(v(avdd), 1.9)
Rref vref_src vref 100

* POWER-DOWN SHIFTER
* as rh_top has it, pd = 0: pd_h falls and pd_hb rises with avdd
Vpd pd 0 0
XPDP pdn pd dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
XPDN pdn pd 0    0    sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
Xlspd dvdd avdd 0 pdn pd_hb pd_h rh_lsup
XCwp1 pd_h 0 cparasitic C=6f
XCwp2 pd_hb 0 cparasitic C=10f

* BIAS AND ITS SHIFTER
Xb   avdd 0 vref nb ok_h pd_h pd_hb rh_bias
Xok  avdd dvdd 0 nb ok_h bias_ok pd_hb rh_lsdn
Cff  bias_ok 0 5f
* nb's consumers as gate area (OTA 142 um, trim DAC 256 um at l=1u) and wire
XL1 avdd nb 0 0 sg13_hv_nmos w=142u l=1u ng=16 as=34.72p ad=33.6p ps=37.92u pd=9.6u
XL2 avdd nb 0 0 sg13_hv_nmos w=256u l=1u ng=32 as=62p ad=60p ps=70u pd=18u
XCnb nb 0 cparasitic C=50f

* VREF ABSENT
Xbn  avdd 0 0 nbn okn pd_h pd_hb rh_bias
XCnn nbn 0 cparasitic C=50f
XCon okn 0 cparasitic C=20f

.tran 10n {tramp+10u} 0 20n

.control
set num_threads=1
run
let tr = v(ptr)[0]
let vddv = vecmax(v(avdd))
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
