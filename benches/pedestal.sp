* pedestal: Robin-Hold sampling gate pedestal and on-resistance (rh_tgate, rh_hold)

.include ../ip/rh_tgate.sp
.include ../ip/rh_hold.sp

* one sampling path: source, main gate, hold capacitor, OTA input gate, replica gate
.subckt pedpath avdd vss vin vref en_h en_hb enr_h enr_hb nbo hold
Rs   vin  a    1k
Xmain avdd vss a hold en_h en_hb rh_tgate
* the replica's path as rh_top has it: vref's 100 Ohm source and Rrep (0.9 kOhm rppd)
Rr   vref ar0  100
XRrep ar0 ar vss rppd w=1u l=3.2u b=0
Xrepl avdd vss ar hold enr_h enr_hb rh_tgate
Xch  hold vss rh_hold
* OTA (+) input device and half of its tail (10 uA mirror ratio 6)
XMi  avdd hold so vss sg13_hv_nmos w=20u l=1u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
XMt  so   nbo  vss vss sg13_hv_nmos w=12u l=1u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u
XCw  hold vss cparasitic C=5f
.ends pedpath

vdd  avdd 0 {vdd}
* bench bias for the OTA-like loads: 10 uA into a w=2u l=1u diode, as from rh_bias
Ib   avdd nbo 10u
XMb  nbo nbo 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* gate drive: each path's gate from its own rh_lsup, fed by a kit buffer on dvdd, falling at 50 ns
* (the hold edge); a 6 fF wire on each phase. The replica gates of the three main paths are held open.
.param dvdd=1.2
vdvdd dvdd 0 {dvdd}
ven en_src 0 pwl(0 {dvdd} 50n {dvdd} 50.2n 0)
.subckt drive avdd dvdd vss src h hb
Xb  d src dvdd vss sg13g2_buf_2
Xls dvdd avdd vss d h hb rh_lsup
XCw1 h  vss cparasitic C=6f
XCw2 hb vss cparasitic C=6f
.ends drive
Xd1 avdd dvdd 0 en_src en1_h en1_hb drive
Xd2 avdd dvdd 0 en_src en2_h en2_hb drive
Xd3 avdd dvdd 0 en_src en3_h en3_hb drive
Xd4 avdd dvdd 0 en_src en4_h en4_hb drive
venr  enr_h  0 0
venrb enr_hb 0 {vdd}
vref vref 0 1.9
v1 in1 0 1.4
v2 in2 0 1.9
v3 in3 0 2.4
X1 avdd 0 in1 vref en1_h en1_hb enr_h enr_hb nbo h1 pedpath
X2 avdd 0 in2 vref en2_h en2_hb enr_h enr_hb nbo h2 pedpath
X3 avdd 0 in3 vref en3_h en3_hb enr_h enr_hb nbo h3 pedpath
* trim mode: main held open, replica samples vref and opens at 50 ns
vofh  off_h  0 0
vofhb off_hb 0 {vdd}
X4 avdd 0 in2 vref off_h off_hb en4_h en4_hb nbo h4 pedpath

* Ron: gates held on, a at v, b at v + 10 mV, current read through vr*
von  on_h  0 {vdd}
vonb on_hb 0 0
.subckt rontest avdd vss on_h on_hb params: v=1.9
vr  b  vb 0
va  a  vss {v}
vbb vb vss {v+10m}
Xg avdd vss a b on_h on_hb rh_tgate
.ends rontest
Xr1 avdd 0 on_h on_hb rontest v=1.4
Xr2 avdd 0 on_h on_hb rontest v=1.7
Xr3 avdd 0 on_h on_hb rontest v=1.9
Xr4 avdd 0 on_h on_hb rontest v=2.0
Xr5 avdd 0 on_h on_hb rontest v=2.1
Xr6 avdd 0 on_h on_hb rontest v=2.4

.tran 0.05n 72n

.meas tran vin_1p4  find v(in1) at=50n
.meas tran vin_1p9  find v(in2) at=50n
.meas tran vin_2p4  find v(in3) at=50n
.meas tran vref_at  find v(vref) at=50n
.meas tran vh_1p4   find v(h1) at=70n
.meas tran vh_1p9   find v(h2) at=70n
.meas tran vh_2p4   find v(h3) at=70n
.meas tran vh_rep   find v(h4) at=70n
.meas tran ped_1p4_mv param='abs(vh_1p4-vin_1p4)*1e3'
.meas tran ped_1p9_mv param='abs(vh_1p9-vin_1p9)*1e3'
.meas tran ped_2p4_mv param='abs(vh_2p4-vin_2p4)*1e3'
.meas tran ped_rep_mv param='abs(vh_rep-vref_at)*1e3'
.meas tran ped_rel_max_mv param='max(abs(vh_1p4-vin_1p4-vh_1p9+vin_1p9), abs(vh_2p4-vin_2p4-vh_1p9+vin_1p9))*1e3'
.meas tran ped_trim_max_mv param='max(max(abs(vh_1p4-vin_1p4-vh_rep+vref_at), abs(vh_1p9-vin_1p9-vh_rep+vref_at)), abs(vh_2p4-vin_2p4-vh_rep+vref_at))*1e3'
.meas tran ir1 find i(v.xr1.vr) at=10n
.meas tran ir2 find i(v.xr2.vr) at=10n
.meas tran ir3 find i(v.xr3.vr) at=10n
.meas tran ir4 find i(v.xr4.vr) at=10n
.meas tran ir5 find i(v.xr5.vr) at=10n
.meas tran ir6 find i(v.xr6.vr) at=10n
.meas tran ron_max_kohm param='10m/min(min(min(abs(ir1),abs(ir2)),min(abs(ir3),abs(ir4))),min(abs(ir5),abs(ir6)))/1k'
.end
