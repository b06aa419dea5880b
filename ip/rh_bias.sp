* rh_bias: constant-gm NMOS beta multiplier with start-up and the bias-good detector ok_h

.subckt rh_bias avdd vss vref nb ok_h pd_h pd_hb

* ---- core: beta multiplier
* M1: the reference diode itself, w=2u l=1u as the port definition asks; l=1u keeps Vt mismatch low.
XM1  nb  nb  vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* M2: K = 4 copies of M1 (4 fingers of 2u) so that the Vgs difference I*R sets gm1 = 1/R.
*     ng=4: drain on the 2 inner strips, source on 2 outer + 1 inner strip.
XM2  pb  nb  ns  vss sg13_hv_nmos w=8u l=1u ng=4 as=2.72p ad=2.4p ps=10.72u pd=2.4u
* RS: rppd, sets IREF; l tuned for 10 uA at tt (IREF goes as 1/(mu R^2)).
XRS  ns  vss vss rppd w=1u l=53u b=0
* M3/M4: PMOS mirror, l=2u for low channel-length modulation (IREF moves 10.0 -> 10.4 uA for avdd
*        3.0 -> 3.6 V at tt), W/L=2: Vsg 1.2 V at 10 uA (tt), so M3 keeps headroom at low avdd.
XM4  pb  pb  avdd avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XM3  nb  pb  avdd avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* ---- start-up and bias-alive detector (node x)
* MSP: weak pull-up (gate on pd_h, so on except in power-down, l=20u): about 2 uA at 3.3 V; the
*      reference of the "current up" check.
XMSP x   pd_h avdd avdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* MSD: mirror of M1 (10 uA capability at IREF) pulls x low once IREF exceeds about 20 % of its value.
XMSD x   nb  vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* MSI: start-up follower, injects into the low node nb while x is high; off once x falls to vss.
*      w=1u l=0.5u lifts nb with 150 um of mirror gate on it well within a 1 us ramp (startup bench);
*      without MSI the bias stays near 1 uA and t_bias_us reads 1000 (hand run, ss_cold).
XMSI avdd x  nb  vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* ---- avdd level detector (node zn low when avdd x RB/(RT1+RT2+RB) > vref)
* The trip is tied to vref, the level the OTA's inputs sit at while trimming, so it tracks the
* OTA's headroom (vref plus its pair's and mirror's drops) rather than a device threshold.
* Divider of rhigh (1.36 kOhm/sq), about 590 kOhm, 5.6 uA at 3.3 V: tap = 0.70 avdd, trip 2.72 V.
XRT1 avdd h1  vss rhigh w=0.5u l=15u b=0
XRT2 h1   tap vss rhigh w=0.5u l=114u b=0
XRB  tap  foot vss rhigh w=0.5u l=301u b=0
* MDF: opens the divider at its foot in power-down, below MH, which only shorts RT1. w=4u l=0.45u:
*      290..520 Ohm at the trip over the corners (an op of the device alone), against the divider's
*      590 kOhm, so the trip moves by less than 1 mV.
XMDF foot pd_hb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* CT: 14 fF on the tap, a filter of about 1.8 ns against the divider's 125 kOhm. Without it the
*     startup bench stopped at the trip (ff_cold, 100 us ramp) once the power-down devices were in
*     (doc/design-notes.md).
XCT  tap  vss cap_cmim w=3.1u l=3.1u
* MCA/MCB: the pair that compares the tap with vref; w=8u l=2u holds its offset to a few mV
*          (about 1.4 times that on avdd). MCB's side is the mirror's diode, za is MCA's drain.
XMCA za  tap cs  vss sg13_hv_nmos w=8u l=2u ng=2 as=1.52p ad=1.68p ps=9.52u pd=9.68u
XMCB zd  vref cs vss sg13_hv_nmos w=8u l=2u ng=2 as=1.52p ad=1.68p ps=9.52u pd=9.68u
* MCL/MCR: PMOS mirror, l=4u against its own mismatch.
XMCL zd  zd  avdd avdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMCR za  zd  avdd avdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* MCT: tail, a long copy of M1 (l=5u): about 2 uA at IREF.
XMCT cs  nb  vss vss sg13_hv_nmos w=2u l=5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* MCP/MCS: gain stage, since za only falls to about the pair's source (near 1 V): zo = 1 when za is
*          low; MCS a long copy of M1, about 2 uA.
XMCP zo  za  avdd avdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMCS zo  nb  vss vss sg13_hv_nmos w=2u l=5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* zn = not zo (low when avdd is high enough)
XMZP zn  zo  avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMZN zn  zo  vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* MH: hysteresis, shorts RT1 while ok_h = 1: the trip falls by about 0.1 V once ok_h is up.
XMH  h1  okb avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* ---- vref present (node zv low when vref is above about 1.3 V)
* With vref absent the pair alone would call any avdd good. MV is long and narrow, so its gate must
* reach about 1.3 V before it sinks the 2 uA of MPV; at vref = 1.9 V it sinks about four times that.
XMV  zv  vref vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* MPV: pull-up of zv, 1/5 of M4: 2 uA at IREF.
XMPV zv  pb  avdd avdd sg13_hv_pmos w=2u l=5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* ---- ok_h logic on avdd: okr = NOR(pd_h, x, zn, zv), then two inverters (sharp edges to the long ok_h net)
* NOR: minimum hv devices, l=0.5u; PMOS in series tripled in width. pd_h holds okr low in
* power-down, where x is held low and would read as "current up".
XNP4 nr0 pd_h avdd avdd sg13_hv_pmos w=1.5u l=0.5u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
XNP1 nr1 x   nr0  avdd sg13_hv_pmos w=1.5u l=0.5u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
XNP2 nr2 zn  nr1  avdd sg13_hv_pmos w=1.5u l=0.5u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
XNP3 okr zv  nr2  avdd sg13_hv_pmos w=1.5u l=0.5u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
XNN1 okr x   vss  vss  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XNN2 okr zn  vss  vss  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XNN3 okr zv  vss  vss  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XNN4 okr pd_h vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XI1P okb okr avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XI1N okb okr vss  vss  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XI2P ok_h okb avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XI2N ok_h okb vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* ---- power-down (pd_h = 1, pd_hb = 0): the mirrors off, x and zo low, za high
* Minimum devices: each holds a node that nothing else drives once nb is down. za is held high so
* that MCP stays off while the detector's tail is dead. PNB has the bias devices' l=1u: at l=0.45u
* ota_pz's operating point at ff_cold, vcm 1.9 V no longer converged.
XPPB pb  pd_hb avdd avdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XPNB nb  pd_h  vss  vss  sg13_hv_nmos w=0.5u l=1u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XPX  x   pd_h  vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XPZA za  pd_hb avdd avdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XPZO zo  pd_h  vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* ---- power-up state: x, za, zn, zv and okb are tied to avdd by cap_cmim (20 fF each, 3.7u x 3.7u, several
*      times the gate and junction load of each node), so during a fast avdd ramp they follow avdd
*      (= "not ok", and x high = start-up on) before the weak pull-ups and the bias can set them;
*      okr and ok_h sit on their load to vss. ok_h stays 0 until both checks are truly met.
XCX  avdd x   cap_cmim w=3.7u l=3.7u
* XCZ: 40 fF on za, twice the others. With 20 fF the gain stage's switching at the trip stopped the
*      simulator (KLU, 100 us ramp at ff_cold); at 40 fF za falls over a few ns and the trip runs.
XCZ  avdd za  cap_cmim w=5.2u l=5.2u
XCV  avdd zv  cap_cmim w=3.7u l=3.7u
XCN  avdd zn  cap_cmim w=3.7u l=3.7u
XCO  avdd okb cap_cmim w=3.7u l=3.7u

* ---- estimated wire loads
XCW1 nb   vss cparasitic C=20f
XCW2 pb   vss cparasitic C=5f
XCW3 ok_h vss cparasitic C=20f
.ends rh_bias
