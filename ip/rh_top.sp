* rh_top: Robin-Hold's analog part (rh_cal, the trim logic, sits beside it)
.include rh_core.sp
.include rh_bias.sp
.include rh_tgate.sp
.include rh_hold.sp
.include rh_lsdn.sp
.include rh_lscmp.sp

.subckt rh_top avdd dvdd vss vin vref out fb trk trk_r cal t0 t1 t2 t3 t4 t5 cmp bias_ok pd
* Power-down shifter, fed with pd inverted: its outb (pd_h) is high for pd = 1 and also while dvdd
* is absent, when rh_lsup's out is low. Inverter on dvdd as rh_lsup's own input inverter.
XPDP pdn pd dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
XPDN pdn pd vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
Xlspd dvdd avdd vss pdn pd_hb pd_h rh_lsup
Xbias avdd vss vref nb ok_h pd_h pd_hb rh_bias
* Mode and gate-drive shifters (1.2 V -> 3.3 V).
Xlstrk dvdd avdd vss trk trk_h trk_hb rh_lsup
Xlstrr dvdd avdd vss trk_r trkr_h trkr_hb rh_lsup
Xlscal dvdd avdd vss cal cal_h cal_hb rh_lsup
* Main sampling gate from the pin, replica gate from vref (same size and drive: its pedestal is trimmed out).
Xgm avdd vss vin hold trk_h trk_hb rh_tgate
* Rrep makes the replica's source impedance that of the main path (vin's 1 kOhm source against vref's
* 100 Ohm), so its pedestal at 1.9 V equals the main gate's and the trim takes it out: rppd w=1u l=3.2u,
* about 260 Ohm/sq x 3.2 sq + heads = 0.9 kOhm (892 Ohm at tt, an op of the resistor alone).
XRrep vref vrep vss rppd w=1u l=3.2u b=0
Xgr avdd vss vrep hold trkr_h trkr_hb rh_tgate
Xch hold vss rh_hold
* The OTA's first stage is equalised while the replica gate samples (trkr_hb = 0).
Xcore avdd dvdd vss hold out fb vref nb cal_h cal_hb trkr_hb t0 t1 t2 t3 t4 t5 rh_core
* Down-shifters: the comparator decision and bias_ok.
Xldc avdd dvdd vss nb out trkr_h cal_hb cmp pd_hb rh_lscmp
Xldo avdd dvdd vss nb ok_h bias_ok pd_hb rh_lsdn
* Estimated wire loads: hold node (gates to the OTA, about 40 um), out and vref across the block
* (about 100 um each), gate drives (about 50 um each), pd_h to rh_bias (about 50 um) and pd_hb on to
* the two down-shifters (about 80 um).
XCwh hold vss cparasitic C=5f
XCwo out vss cparasitic C=12f
XCwr vref vss cparasitic C=12f
XCwt1 trk_h vss cparasitic C=6f
XCwt2 trkr_h vss cparasitic C=6f
XCwc cal_h vss cparasitic C=10f
XCwp1 pd_h vss cparasitic C=6f
XCwp2 pd_hb vss cparasitic C=10f
.ends rh_top
