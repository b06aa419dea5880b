* rh_lsdn bench: OTA output in comparator mode through 50 kOhm, +-0.15 V about the trip point
* (50 uV of input overdrive x A0 of 3000), approached slowly from each side; and avdd absent.
* Prints trip_v (mean of the two switching points), hyst_v, out_hi_v, out_lo_v, out_noavdd_v.
.include ../ip/rh_bias.sp
.include ../ip/rh_lsdn.sp
.include ../ip/rh_lsup.sp

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* bias with its ok_h shifter, as in the IP (vref from its 100 Ohm source)
Vref vref_src 0 1.9
Rref vref_src vref 100
Xb   avdd 0 vref nb ok_h pd_h pd_hb rh_bias
Xok  avdd dvdd 0 nb ok_h bias_ok pd_hb rh_lsdn
* the power-down shifter as rh_top has it, pd = 0
Vpd pd 0 0
XPDP pdn pd dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
XPDN pdn pd 0    0    sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
Xlspd dvdd avdd 0 pdn pd_hb pd_h rh_lsup
* its latch at the state that pd = 0 sets (without it the operating point at ss_cold fell back to a
* transient one)
.nodeset v(xlspd.y)=0 v(xlspd.z)={vdd}
XCwp1 pd_h 0 cparasitic C=6f
XCwp2 pd_hb 0 cparasitic C=10f
* the shifter under test: OTA output source (PWL, set per run below) through 50 kOhm
Vota ota 0 pwl(0 1.0 1u 1.0)
Rota ota in 50k
Xdut avdd dvdd 0 nb in out pd_hb rh_lsdn
* next stage: a flip-flop D input and its wire (about 5 fF)
Cff out 0 5f
* avdd absent, dvdd up: its avdd-side input sits at 0 (the OTA is unpowered)
Vav0 avdd0 0 0
Xoff avdd0 dvdd 0 nb0 in0 out0 avdd0 rh_lsdn
Rnb0 nb0 0 1meg
Rin0 in0 0 50k
Cff0 out0 0 5f

.control
set num_threads=1
* 1: the trip points, from a slow triangle 1.0 -> 3.0 -> 1.0 V (2 ms: quasi-static)
alter @vota[pwl] = [ 0 1.0 20u 1.0 1.02m 3.0 2.02m 1.0 ]
tran 0.5u 2.02m
let hv = v(dvdd)[0] / 2
meas tran trip_up_v find v(in) when v(out)=hv rise=1
meas tran trip_dn_v find v(in) when v(out)=hv fall=1
let trip = (trip_up_v + trip_dn_v) / 2
let hys = trip_up_v - trip_dn_v
echo "trip_v = $&trip"
echo "hyst_v = $&hys"
* 2: settle 0.15 V above the trip from below, then 0.15 V below it from above (100 us slopes)
let lo0 = trip - 0.5
let hi1 = trip + 0.15
let hi0 = trip + 0.5
let lo1 = trip - 0.15
alter @vota[pwl] = [ 0 $&lo0 20u $&lo0 120u $&hi1 220u $&hi1 240u $&hi0 340u $&lo1 440u $&lo1 ]
tran 0.1u 440u
meas tran out_hi_v find v(out) at=219u
meas tran out_lo_v find v(out) at=439u
meas tran out_noavdd_v max v(out0) from=1u to=439u
let okv = v(bias_ok)[length(v(bias_ok))-1]
echo "bias_ok_v = $&okv"
.endc
.end
