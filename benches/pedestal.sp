* pedestal: Robin-Hold sampling gate pedestal with rh_top's own hold-node load, and the gate's on-resistance

.include ../ip/rh_top.sp
.param vdd=3.3 dvdd=1.2

* ---- One sampling path: rh_top itself (main and replica gates, hold capacitor, rh_ota on rh_bias's nb
* with its trim DAC at code 32), vin through 1 kOhm, vref through 100 Ohm, the CDAC on out behind its
* gate (con, conb). trk, trk_r and cal come through kit buffers from the bench's 1.2 V sources.
.subckt pedpath avdd dvdd vss vin_src vref_src trk_src trkr_src cal_src hi lo con conb
Rs vin_src vin 1k
Rr vref_src vref 100
Xbtrk trk trk_src dvdd vss sg13g2_buf_2
Xbtrr trk_r trkr_src dvdd vss sg13g2_buf_2
Xbcal cal cal_src dvdd vss sg13g2_buf_1
Xbt5 t5 hi dvdd vss sg13g2_buf_1
Xbt4 t4 lo dvdd vss sg13g2_buf_1
Xbt3 t3 lo dvdd vss sg13g2_buf_1
Xbt2 t2 lo dvdd vss sg13g2_buf_1
Xbt1 t1 lo dvdd vss sg13g2_buf_1
Xbt0 t0 lo dvdd vss sg13g2_buf_1
Xdut avdd dvdd vss vin vref out out trk trk_r cal t0 t1 t2 t3 t4 t5 cmp bias_ok vss rh_top
XCcmp cmp vss cparasitic C=5f
XCok bias_ok vss cparasitic C=5f
XMcn out con cdac vss sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMcp out conb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XCdac cdac vss cap_cmim w=36.5u l=36.5u
.ends pedpath

* ---- Supplies and levels. The operating point of four rh_top copies did not converge at every corner,
* so the bench powers up as tah does: dvdd first, then avdd in 0.5 us with vref and the inputs following
* it, the bias settled by the hold edge at 1.2 us.
.param tedge=1.2u
vdvdd dvdd 0 pwl(0 0 50n {dvdd})
vdd avdd 0 pwl(0 0 100n 0 0.6u {vdd})
vhi hi 0 pwl(0 0 50n {dvdd})
vlo lo 0 0
vref vref 0 pwl(0 0 100n 0 {100n + 0.5u*1.9/vdd} 1.9)
v1 in1 0 pwl(0 0 100n 0 {100n + 0.5u*1.4/vdd} 1.4)
v2 in2 0 pwl(0 0 100n 0 {100n + 0.5u*1.9/vdd} 1.9)
v3 in3 0 pwl(0 0 100n 0 {100n + 0.5u*2.4/vdd} 2.4)

* ---- Normal mode: the main gates open at the hold edge, trk_r and cal low, the CDAC on out.
ven en_src 0 pwl(0 0 50n {dvdd} {tedge} {dvdd} {tedge+0.2n} 0)
X1 avdd dvdd 0 in1 vref en_src lo lo hi lo avdd 0 pedpath
X2 avdd dvdd 0 in2 vref en_src lo lo hi lo avdd 0 pedpath
X3 avdd dvdd 0 in3 vref en_src lo lo hi lo avdd 0 pedpath

* ---- Trim mode: the main gate held open, the replica samples vref and opens at the hold edge, and
* rh_ota compares the held sample against vref as in rh_top, with the CDAC off its output.
X4 avdd dvdd 0 in2 vref lo en_src hi hi lo 0 avdd pedpath

* ---- Ron: gates held on, a at v, b at v + 10 mV, current read through vr*, on their own supply
vddr avdd_r 0 {vdd}
von  on_h  0 {vdd}
vonb on_hb 0 0
.subckt rontest avdd vss on_h on_hb params: v=1.9
vr  b  vb 0
va  a  vss {v}
vbb vb vss {v+10m}
Xg avdd vss a b on_h on_hb rh_tgate
.ends rontest
Xr1 avdd_r 0 on_h on_hb rontest v=1.4
Xr2 avdd_r 0 on_h on_hb rontest v=1.7
Xr3 avdd_r 0 on_h on_hb rontest v=1.9
Xr4 avdd_r 0 on_h on_hb rontest v=2.0
Xr5 avdd_r 0 on_h on_hb rontest v=2.1
Xr6 avdd_r 0 on_h on_hb rontest v=2.4

* KLU as in tah, and a step of at most 1 ns (0.05 ns over the whole power-up took over 6 CPU-minutes).
.options klu
.tran 0.05n {tedge+22n} 0 1n

.meas tran vin_1p4  find v(x1.vin) at={tedge}
.meas tran vin_1p9  find v(x2.vin) at={tedge}
.meas tran vin_2p4  find v(x3.vin) at={tedge}
.meas tran vref_at  find v(x4.vref) at={tedge}
.meas tran vh_1p4   find v(x1.xdut.hold) at={tedge+20n}
.meas tran vh_1p9   find v(x2.xdut.hold) at={tedge+20n}
.meas tran vh_2p4   find v(x3.xdut.hold) at={tedge+20n}
.meas tran vh_rep   find v(x4.xdut.hold) at={tedge+20n}
.meas tran ped_1p4_mv param='abs(vh_1p4-vin_1p4)*1e3'
.meas tran ped_1p9_mv param='abs(vh_1p9-vin_1p9)*1e3'
.meas tran ped_2p4_mv param='abs(vh_2p4-vin_2p4)*1e3'
.meas tran ped_rep_mv param='abs(vh_rep-vref_at)*1e3'
.meas tran ped_rel_max_mv param='max(abs(vh_1p4-vin_1p4-vh_1p9+vin_1p9), abs(vh_2p4-vin_2p4-vh_1p9+vin_1p9))*1e3'
.meas tran ped_trim_max_mv param='max(max(abs(vh_1p4-vin_1p4-vh_rep+vref_at), abs(vh_1p9-vin_1p9-vh_rep+vref_at)), abs(vh_2p4-vin_2p4-vh_rep+vref_at))*1e3'
.meas tran ir1 find i(v.xr1.vr) at={tedge}
.meas tran ir2 find i(v.xr2.vr) at={tedge}
.meas tran ir3 find i(v.xr3.vr) at={tedge}
.meas tran ir4 find i(v.xr4.vr) at={tedge}
.meas tran ir5 find i(v.xr5.vr) at={tedge}
.meas tran ir6 find i(v.xr6.vr) at={tedge}
.meas tran ron_max_kohm param='10m/min(min(min(abs(ir1),abs(ir2)),min(abs(ir3),abs(ir4))),min(abs(ir5),abs(ir6)))/1k'
.end
