* rh_lsdn: 3.3 V to 1.2 V regenerative level shifter, out = 1 when in is high; 0 while avdd is absent

.subckt rh_lsdn avdd dvdd vss nb in out pd_hb
* MNI: input NMOS w=2u l=1u, weak inversion at 0.5 uA for high gm/I (steep trip).
XMNI a   in  s1   vss  sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* MND: diode level shift under MNI, same size: doubles the trip voltage towards mid-scale.
XMND s1  s1  vss  vss  sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* Pull-up of a from nb (a long-L PMOS with its gate at vss would hang tens of fF of channel
* capacitance from a to vss and keep a low during a fast avdd ramp):
* MNB: nb mirror, w=0.4u l=2u: about 1 uA (1/10 of the w=2u l=1u reference).
XMNB pg  nb  vss  vss  sg13_hv_nmos w=0.4u l=2u ng=1 as=0.152p ad=0.152p ps=1.56u pd=1.56u
* MPB: PMOS diode, w=0.5u l=2u; MPL: its mirror onto a, w=0.5u l=4u, about 0.5 uA.
XMPB pg  pg  avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMPL a   pg  avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* MPH/MPS: hysteresis pull-up, w=0.5u l=8u (about 0.25 uA), on while b is low (a high).
XMPH h   pg  avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMPS a   b   h    avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* CA: cap_cmim 22 fF from a to avdd (about 3x the gate and junction load of a): a follows a fast
*     avdd ramp (1 us) so that b stays low before the weak pull-up can charge a.
XCA  avdd a  cap_cmim w=3.8u l=3.8u
* MPD: holds a at avdd in power-down (pd_hb = 0), where nb = 0 leaves a with neither its pull-up
*      nor, with the input low, its pull-down, and CA alone would keep the last level (out stuck at 1).
*      Minimum size: only leakage to overcome.
XMPD a   pd_hb avdd avdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* Stage B: avdd inverter, minimum hv devices, a -> b; NMOS weak so b stays low until a is well down.
XMBP b   a   avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMBN b   a   vss  vss  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* Stage C: hv inverter on dvdd (its gate sees 3.3 V); PMOS 2x wide since hv devices on 1.08 V
*   have only about 0.3 V of overdrive.
XMCP c   b   dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMCN c   b   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* Stage D: hv inverter on dvdd, c -> out, drives a flip-flop input and the wire to the logic.
XMDP out c   dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMDN out c   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* wire load of the output run to the logic
XCW1 out vss cparasitic C=10f
.ends rh_lsdn
