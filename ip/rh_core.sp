* rh_core: the OTA with its trim DAC and the six trim-bit level shifters
.include rh_ota.sp
.include rh_trimdac.sp
.include rh_lsup.sp

.subckt rh_core avdd dvdd vss inp out fb vref nb cal_h cal_hb eq_hb t0 t1 t2 t3 t4 t5
Xota avdd vss inp fb out vref nb cal_h cal_hb eq_hb ml mr rh_ota
Xdac avdd vss nb ml mr t0_h t0_hb t1_h t1_hb t2_h t2_hb t3_h t3_hb t4_h t4_hb t5_h t5_hb cal_h cal_hb rh_trimdac
* One shifter a bit: each trim switch pair needs both phases at 3.3 V.
Xls0 dvdd avdd vss t0 t0_h t0_hb rh_lsup
Xls1 dvdd avdd vss t1 t1_h t1_hb rh_lsup
Xls2 dvdd avdd vss t2 t2_h t2_hb rh_lsup
Xls3 dvdd avdd vss t3 t3_h t3_hb rh_lsup
Xls4 dvdd avdd vss t4 t4_h t4_hb rh_lsup
Xls5 dvdd avdd vss t5 t5_h t5_hb rh_lsup
* Estimated wire loads: the mirror nodes run from the OTA to the DAC array (about 60 um each).
XCwml ml vss cparasitic C=8f
XCwmr mr vss cparasitic C=8f
.ends rh_core
