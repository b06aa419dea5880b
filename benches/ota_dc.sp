ota_dc: rh_ota's DC loop gain in unity gain, with its own bias

.include ../ip/rh_bias.sp
.include ../ip/rh_ota.sp
.param vdd=3.3 vcm=1.9

Vavdd avdd 0 {vdd}
Vsig in_src 0 {vcm}
Rsig in_src inp 1k
Vref vref_src 0 1.9
Rref vref_src vref 100

* normal mode, as rh_lsup drives it
Vcal cal_h 0 0
Vcalb cal_hb 0 {vdd}
Veq eq_hb 0 {vdd}
Vpdh pd_h 0 0
Vpdhb pd_hb 0 {vdd}

Xb avdd 0 vref nb ok_h pd_h pd_hb rh_bias
XCok ok_h 0 cparasitic C=5f
Vsup avdd avdd_ota 0
Xdut avdd_ota 0 inp fb out vref nb cal_h cal_hb eq_hb ml mr rh_ota
XCl out 0 cap_cmim w=36.5u l=36.5u

* Tian probe
Vi fb out DC 0 AC 1
Ii 0 fb DC 0 AC 0

.control
set num_threads=1
save v(fb) v(out) i(vi) i(vsup)
op
let out_v = v(out)
let isup_ua = i(vsup) * 1e6
print out_v
print isup_ua
ac dec 10 1 100
alter @ii[acmag]=1
alter @vi[acmag]=0
ac dec 10 1 100
let vx1 = ac1.v(fb)
let ii1 = ac1.i(vi)
let vx2 = ac2.v(fb)
let ii2 = ac2.i(vi)
let tl = -1/(1-1/(2*(ii1*vx2 - vx1*ii2) + vx1 + ii2))
let tmag = db(tl)
let gain_db = tmag[0]
print gain_db
.endc
.end
