* rh_lsup bench: 1.2 V -> 3.3 V shifter driving about 20 fF on out and outb (a tgate's gates)

* kit models for hand runs; signoff drops them and sets its corner's
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 dvdd=1.2
.include ../ip/rh_lsup.sp

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
* source: 1.2 V edges of 100 ps, then two lv inverters (the driving logic)
Vsrc src 0 pwl(0 0 20n 0 20.1n {dvdd} 40n {dvdd} 40.1n 0 60n 0 60.1n {dvdd} 80n {dvdd} 80.1n 0
+ 100n 0 100.1n {dvdd} 300n {dvdd} 300.1n 0 500n 0)
XD1P s1 src dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
XD1N s1 src 0    0    sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
XD2P in s1  dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
XD2N in s1  0    0    sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
XCwin in 0 cparasitic C=5f
* supply senses of the shifter alone
Vsa avdd avdds 0
Vsd dvdd dvdds 0
Xdut dvdds avdds 0 in out outb rh_lsup
* loads: 20 fF each (gate of a tgate), cap_cmim 3.65u x 3.65u
XCo  out  0 cap_cmim w=3.65u l=3.65u
XCob outb 0 cap_cmim w=3.65u l=3.65u

* dvdd absent: avdd ramps 0 -> vdd in 1 us, dvdd and in at 0
Vav2 avdd2 0 pwl(0 0 1u {vdd})
Xnod 0 avdd2 0 0 out2 outb2 rh_lsup
XCo2  out2  0 cap_cmim w=3.65u l=3.65u
XCob2 outb2 0 cap_cmim w=3.65u l=3.65u

.tran 5p 1.5u 0 20p
.meas tran tpd_r trig v(in) val={dvdd/2} rise=2 targ v(out) val={vdd/2} rise=2
.meas tran tpd_f trig v(in) val={dvdd/2} fall=2 targ v(out) val={vdd/2} fall=2
.meas tran tpd_rise_ns param='tpd_r*1e9'
.meas tran tpd_fall_ns param='tpd_f*1e9'
.meas tran tor trig v(in) val={dvdd/2} rise=2 targ v(out) val={vdd/2} rise=2
.meas tran tobf trig v(in) val={dvdd/2} rise=2 targ v(outb) val={vdd/2} fall=2
.meas tran tof trig v(in) val={dvdd/2} fall=2 targ v(out) val={vdd/2} fall=2
.meas tran tobr trig v(in) val={dvdd/2} fall=2 targ v(outb) val={vdd/2} rise=2
.meas tran skew_ns param='max(abs(tor-tobf), abs(tof-tobr))*1e9'
.meas tran ia_hi avg i(vsa) from=250n to=300n
.meas tran id_hi avg i(vsd) from=250n to=300n
.meas tran ia_lo avg i(vsa) from=450n to=500n
.meas tran id_lo avg i(vsd) from=450n to=500n
.meas tran istat_ua param='max(abs(ia_hi)+abs(id_hi), abs(ia_lo)+abs(id_lo))*1e6'
.meas tran out_nodvdd_v max v(out2) from=0 to=1.5u
.meas tran outb_nodvdd_v min v(outb2) from=1.2u to=1.5u
.end
