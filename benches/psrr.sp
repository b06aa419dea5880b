psrr: Robin-Hold's supply rejection from avdd and from dvdd to out, unity gain in track mode

.include ../ip/rh_top.sp
.param vdd=3.3 dvdd=1.2

* Each supply carries an AC source in turn (avdd first, then dvdd).
Vavdd avdd 0 DC {vdd} AC 1
Vdvdd dvdd 0 DC {dvdd} AC 0
Vsig vin_src 0 1.9
Rsig vin_src vin 1k
Vref vref_src 0 1.9
Rref vref_src vref 100

* Mode inputs through kit buffers on dvdd, as rh_cal's outputs are: track, trim off, code 32.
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

Xdut avdd dvdd 0 vin vref out out trk trk_r cal t0 t1 t2 t3 t4 t5 cmp bias_ok 0 rh_top
XCcmp cmp 0 cparasitic C=5f
XCok bias_ok 0 cparasitic C=5f

.nodeset v(xdut.xlstrk.y)=0 v(xdut.xlstrk.z)={vdd} v(xdut.xcore.xls5.y)=0 v(xdut.xcore.xls5.z)={vdd}
.nodeset v(xdut.xlstrr.y)={vdd} v(xdut.xlstrr.z)=0 v(xdut.xlscal.y)={vdd} v(xdut.xlscal.z)=0
.nodeset v(xdut.xcore.xls0.y)={vdd} v(xdut.xcore.xls0.z)=0 v(xdut.xcore.xls1.y)={vdd} v(xdut.xcore.xls1.z)=0
.nodeset v(xdut.xcore.xls2.y)={vdd} v(xdut.xcore.xls2.z)=0 v(xdut.xcore.xls3.y)={vdd} v(xdut.xcore.xls3.z)=0
.nodeset v(xdut.xcore.xls4.y)={vdd} v(xdut.xcore.xls4.z)=0

* CDAC: 2 pF behind its transmission gate, held on
Vcon con 0 {vdd}
XMcn out con cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMcp out 0 cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XCdac cdac 0 cap_cmim w=36.5u l=36.5u

.control
save v(out)
op
* Rejection in dB (positive: out moves less than the supply), at DC (1 Hz), 1 MHz and 10 MHz.
ac dec 20 1 100meg
let ga = db(v(out))
meas ac ga1 find ga at=1
meas ac ga1m find ga at=1meg
meas ac ga10m find ga at=10meg
let psrr_avdd_dc_db = -ga1
let psrr_avdd_1mhz_db = -ga1m
let psrr_avdd_10mhz_db = -ga10m
print psrr_avdd_dc_db psrr_avdd_1mhz_db psrr_avdd_10mhz_db
wrdata psrr_avdd.txt ga
alter @vavdd[acmag]=0
alter @vdvdd[acmag]=1
ac dec 20 1 100meg
let gd = db(v(out))
meas ac gd1 find gd at=1
meas ac gd1m find gd at=1meg
meas ac gd10m find gd at=10meg
let psrr_dvdd_dc_db = -gd1
let psrr_dvdd_1mhz_db = -gd1m
let psrr_dvdd_10mhz_db = -gd10m
print psrr_dvdd_dc_db psrr_dvdd_1mhz_db psrr_dvdd_10mhz_db
wrdata psrr_dvdd.txt gd
.endc
.end
