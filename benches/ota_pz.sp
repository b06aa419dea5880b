ota_pz: rh_ota's open-loop response at the loop bench's operating point, for its poles and zeros

.include ../ip/rh_top.sp
.param vdd=3.3 dvdd=1.2 vcm=1.9

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vsig vin_src 0 {vcm}
Rsig vin_src vin 1k
Vref vref_src 0 1.9
Rref vref_src vref 100

* MODE INPUTS
* track, trim off, code 32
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
* Shifter latches at the states their inputs set (trk and t5 high, the rest low), so the operating
* point converges directly.
.nodeset v(xdut.xlstrk.y)=0 v(xdut.xlstrk.z)={vdd} v(xdut.xcore.xls5.y)=0 v(xdut.xcore.xls5.z)={vdd}
.nodeset v(xdut.xlstrr.y)={vdd} v(xdut.xlstrr.z)=0 v(xdut.xlscal.y)={vdd} v(xdut.xlscal.z)=0
.nodeset v(xdut.xcore.xls0.y)={vdd} v(xdut.xcore.xls0.z)=0 v(xdut.xcore.xls1.y)={vdd} v(xdut.xcore.xls1.z)=0
.nodeset v(xdut.xcore.xls2.y)={vdd} v(xdut.xcore.xls2.z)=0 v(xdut.xcore.xls3.y)={vdd} v(xdut.xcore.xls3.z)=0
.nodeset v(xdut.xcore.xls4.y)={vdd} v(xdut.xcore.xls4.z)=0
.nodeset v(out)={vcm} v(fb)={vcm}

XCcmp cmp 0 cparasitic C=5f
XCok bias_ok 0 cparasitic C=5f

* FEEDBACK, CLOSED AT DC ONLY
* Lfb and Cdrv resonate near 1e-7 Hz, far below the sweep's 1 Hz.
Lfb out fb 1e12
Vdrv drv 0 DC 0 AC 1
Cdrv drv fb 1

* CDAC
Vcon con 0 {vdd}
XMcn out con cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMcp out 0 cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XCdac cdac 0 cap_cmim w=36.5u l=36.5u
* open here; 100 Ohm in the load run, about the switch's own Ron (sizing/ota.py R_LOAD)
Rload out cdac 1e12

.csparam vcmv={vcm}

.control
* With rh_ota extracted from the redrawn compensation path, Sparse 1.3 took a pivot near zero and ran
* into NaN from the first iteration at tt and ss_hot. A pivot of at least 1 % of its column's largest
* found all 36 operating points at the four corners (doc/design-notes.md).
option pivrel=1e-2
save v(fb) v(out) v(xdut.hold)
op
let vplus_v = v(xdut.hold)
let vplus_err_mv = abs(vplus_v - vcmv)*1e3
print vplus_v
print vplus_err_mv

* Up to 10 GHz, so that zeros out to 10 GB and more are inside the fitted band.
ac dec 40 1 10g
let ota = -v(out)/v(fb)
let amag = db(ota)
let ol_gain_db = amag[0]
print ol_gain_db
meas ac ol_ugf when amag=0
let ol_ugf_mhz = ol_ugf/1e6
print ol_ugf_mhz
set wr_singlescale
set wr_vecnames
wrdata ota_ol.txt real(ota) imag(ota)

* ZEROS NAMED BY THE RUN THAT MOVES THEM
* Rz's body halved (171 to 103 Ohm at tt, its heads kept), then the CDAC switch's resistance about
* halved by Rload. Rz is named by its nets in the merged extraction (layout/merge.py). Its length is
* altered, because altering m of the kit's rppd left no operating point at tt (NaN from the first
* iteration); altering the switch's mult did the same once at tt, so the load run alters Rload.
let rz_length = @n.xdut.xcore.xota.xrppd_cx_cz.nr1[l]
let rz_short = rz_length/2
set rz_nominal = $&rz_length
alter @n.xdut.xcore.xota.xrppd_cx_cz.nr1[l]=$&rz_short
ac dec 40 1 10g
let ota_rz = -v(out)/v(fb)
wrdata ota_rz.txt real(ota_rz) imag(ota_rz)
alter @n.xdut.xcore.xota.xrppd_cx_cz.nr1[l]=$rz_nominal
alter rload 100
ac dec 40 1 10g
let ota_load = -v(out)/v(fb)
wrdata ota_load.txt real(ota_load) imag(ota_load)
.endc
.end
