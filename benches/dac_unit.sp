dac_unit: rh_trimdac's unit current against the bias reference, codes 0 and 63

.include ../ip/rh_trimdac.sp
.param vdd=3.3 iref=10u

Vavdd avdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* reference: the bias diode and the gate wire to the DAC
Iref avdd nb {iref}
XMD nb nb 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XCnb nb 0 cparasitic C=20f

* code 63, half unit dumped (cal_h = 0)
Vmr63 vmr63 0 2.2
Vml63 vml63 0 2.2
X63 avdd 0 nb vml63 vmr63 hi lo hi lo hi lo hi lo hi lo hi lo lo hi rh_trimdac
* code 0
Vmr0 vmr0 0 2.2
Vml0 vml0 0 2.2
X0 avdd 0 nb vml0 vmr0 lo hi lo hi lo hi lo hi lo hi lo hi lo hi rh_trimdac

.control
set num_threads=1
op
let di63 = i(vml63) - i(vmr63)
let di0 = i(vml0) - i(vmr0)
let iu = (di63 - di0) / 126
let iu_na = iu * 1e9
let unit_ratio = iu / (10e-6 / 50)
let total_ratio = -(i(vml63) + i(vmr63)) / (63 * iu)
print iu_na
print unit_ratio
print total_ratio
.endc
.end
