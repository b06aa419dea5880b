loop: Robin-Hold's loop gain in unity gain, probed inside the closed loop (Tian's method)

.include ../ip/rh_top.sp
.param vdd=3.3 dvdd=1.2 vcm=1.9

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vsig vin_src 0 {vcm}
Rsig vin_src vin 1k
Vref vref_src 0 1.9
Rref vref_src vref 100

* Mode inputs through kit buffers: track (trk = 1), trim off, code 32.
Vhi hi 0 {dvdd}
Vlo lo 0 0
Xbtrk trk hi dvdd 0 sg13g2_buf_2
Xbtrr trk_r lo dvdd 0 sg13g2_buf_2
Xbcal cal lo dvdd 0 sg13g2_buf_1
Xbt5 t5 hi dvdd 0 sg13g2_buf_1
Xbt4 t4 lo dvdd 0 sg13g2_buf_1
Xbt3 t3 lo dvdd 0 sg13g2_buf_1
Xbt2 t2 lo dvdd 0 sg13g2_buf_1
Xbt1 t1 lo dvdd 0 sg13g2_buf_1
Xbt0 t0 lo dvdd 0 sg13g2_buf_1

Xdut avdd dvdd 0 vin vref out fb trk trk_r cal t0 t1 t2 t3 t4 t5 cmp bias_ok 0 rh_top
XCcmp cmp 0 cparasitic C=5f
XCok bias_ok 0 cparasitic C=5f

* Shifter latches at the states their inputs set (trk and t5 high, the rest low), so the operating
* point converges directly.
.nodeset v(xdut.xlstrk.y)=0 v(xdut.xlstrk.z)={vdd} v(xdut.xcore.xls5.y)=0 v(xdut.xcore.xls5.z)={vdd}
.nodeset v(xdut.xlspd.y)=0 v(xdut.xlspd.z)={vdd}
.nodeset v(xdut.xlstrr.y)={vdd} v(xdut.xlstrr.z)=0 v(xdut.xlscal.y)={vdd} v(xdut.xlscal.z)=0
.nodeset v(xdut.xcore.xls0.y)={vdd} v(xdut.xcore.xls0.z)=0 v(xdut.xcore.xls1.y)={vdd} v(xdut.xcore.xls1.z)=0
.nodeset v(xdut.xcore.xls2.y)={vdd} v(xdut.xcore.xls2.z)=0 v(xdut.xcore.xls3.y)={vdd} v(xdut.xcore.xls3.z)=0
.nodeset v(xdut.xcore.xls4.y)={vdd} v(xdut.xcore.xls4.z)=0

* Tian probe.
Vi fb out DC 0 AC 1
Ii 0 fb DC 0 AC 0

* The CDAC: 2 pF behind its transmission gate, held on.
Vcon con 0 {vdd}
XMcn out con cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMcp out 0 cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XCdac cdac 0 cap_cmim w=36.5u l=36.5u

.csparam vcmv={vcm}

.control
save v(fb) v(out) i(vi) v(xdut.hold)
* noopiter: the operating point starts with gmin stepping. A plain Newton start from zero reached NaN
* on its first iteration at the ss_bcs_cold crossing, which spoiled every later step.
option noopiter
op
let vplus_v = v(xdut.hold)
let vplus_err_mv = abs(vplus_v - vcmv)*1e3
print vplus_v
print vplus_err_mv
ac dec 20 1 2g
alter @ii[acmag]=1
alter @vi[acmag]=0
ac dec 20 1 2g
let vx1 = ac1.v(fb)
let ii1 = ac1.i(vi)
let vx2 = ac2.v(fb)
let ii2 = ac2.i(vi)
let tl = -1/(1-1/(2*(ii1*vx2 - vx1*ii2) + vx1 + ii2))
let tmag = db(tl)
let tph = cph(tl)*180/pi
let gain_db = tmag[0]
print gain_db
meas ac ugf when tmag=0
meas ac ph_ugf find tph when tmag=0
let ugf_mhz = ugf/1e6
let pm_deg = 180 + ph_ugf
print ugf_mhz
print pm_deg
.endc
.end
