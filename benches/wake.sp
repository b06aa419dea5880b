wake: Robin-Hold's analog part in power-down and its wake-up, at a steady avdd with vref present

.include ../ip/rh_top.sp
.param vdd=3.3 dvdd=1.2
* pd is high from t = 0 and falls at tpd. The supply current is averaged from tavg to tpd.
.param tpd=110u tavg=10u twake=3u

* ---- Supplies of rh_top alone (the bench's own driver runs from vdig)
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vdig vdig 0 {dvdd}
Vsig vin_src 0 1.9
Rsig vin_src vin 1k
Vref vref_src 0 1.9
Rref vref_src vref 100

* ---- Mode inputs (hold, trim off, mid-code 32), pd through a kit buffer as rh_cal drives it
Vtrk trk 0 0
Vtrr trk_r 0 0
Vcal cal 0 0
Vt5 t5 0 {dvdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vpd pd_src 0 PWL(0 {dvdd} {tpd} {dvdd} {tpd+0.2n} 0)
Xbpd pd pd_src vdig 0 sg13g2_buf_1

Xdut avdd dvdd 0 vin vref out out trk trk_r cal t0 t1 t2 t3 t4 t5 cmp bias_ok pd rh_top
XCcmp cmp 0 cparasitic C=10f
XCok bias_ok 0 cparasitic C=10f
* the CDAC's 2 pF on out
XCl out 0 cap_cmim w=36.5u l=36.5u

* Every latch at the state that its inputs set in power-down, so the operating point starts there.
.nodeset v(xdut.xlspd.y)={vdd} v(xdut.xlspd.z)=0
.nodeset v(xdut.xlstrk.y)={vdd} v(xdut.xlstrk.z)=0 v(xdut.xlstrr.y)={vdd} v(xdut.xlstrr.z)=0
.nodeset v(xdut.xlscal.y)={vdd} v(xdut.xlscal.z)=0
.nodeset v(xdut.xcore.xls5.y)=0 v(xdut.xcore.xls5.z)={vdd}
.nodeset v(xdut.xcore.xls0.y)={vdd} v(xdut.xcore.xls0.z)=0 v(xdut.xcore.xls1.y)={vdd} v(xdut.xcore.xls1.z)=0
.nodeset v(xdut.xcore.xls2.y)={vdd} v(xdut.xcore.xls2.z)=0 v(xdut.xcore.xls3.y)={vdd} v(xdut.xcore.xls3.z)=0
.nodeset v(xdut.xcore.xls4.y)={vdd} v(xdut.xcore.xls4.z)=0
.nodeset v(xdut.xbias.x)=0 v(xdut.xbias.okb)={vdd} v(xdut.ok_h)=0 v(xdut.nb)=0

.csparam tpdv={tpd}
.csparam tavgv={tavg}
.csparam tstopv={tpd+twake}
.csparam dvddv={dvdd}

.control
set num_threads=1
save v(pd) v(bias_ok) v(cmp) i(vavdd) i(vdvdd)
* In power-down most nodes are held by leakage alone, and the operating point did not converge
* without a shunt to ground on every node (tt). 1 TOhm converges at the four corners and 10 TOhm did
* not (tt). The shunts draw about 2.4 nA themselves (ss_hot), so both current figures read high by
* that much.
option noopiter
option rshunt=1e12
op
let i_pd_op_ua = (abs(i(vavdd)) + abs(i(vdvdd)))*1e6
print i_pd_op_ua

* The wake's edges are left to the error control: a 2 ns largest step moved t_wake_us by 0.1 ns (tt).
tran 1n $&tstopv 0 1u
let half = dvddv/2
set half = "$&half"
let tp = tpdv
set tp = "$&tp"
let isum = abs(i(vavdd)) + abs(i(vdvdd))
meas tran ipd avg isum from=$&tavgv to=$&tpdv
let i_pd_tran_ua = ipd*1e6
print i_pd_tran_ua
meas tran bias_ok_pd_v max v(bias_ok) from=0 to=$&tpdv
meas tran cmp_pd_v max v(cmp) from=0 to=$&tpdv
meas tran tfall when v(pd)=$half fall=1
meas tran trise when v(bias_ok)=$half rise=1 from=$tp
let t_wake_us = (trise - tfall)*1e6
print t_wake_us
.endc
.end
