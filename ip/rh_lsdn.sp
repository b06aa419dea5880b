* rh_lsdn: 3.3 V -> 1.2 V regenerative level shifter (non-inverting: out = 1 when in is high)
* Ports: avdd dvdd vss nb in out
*   in  : avdd-domain signal (OTA output in comparator mode, or ok_h); it drives a gate only.
*   nb  : bias port, not used by this cut (stage A is self-limited by its long-L pull-up).
*   out : dvdd logic.
* Stage A: NMOS common source MNI with a diode MND in its source (level shift), against a weak
*   always-on PMOS pull-up: trip in = Vgs(MNI) + Vgs(MND) at about 0.5 uA, 1.5..1.8 V, near the
*   1.9 V mid-scale, so the comparator-mode error (Vtrip - 1.9 V)/A0 is under 0.1 mV.
*   in low (0 V, or avdd absent/low) -> MNI off -> a pulled to avdd -> b = 0 -> c = dvdd -> out = 0:
*   fail-safe at every avdd, with or without the bias.
*   Static current at most about 1 uA (in high), 0 with in low.
* Hysteresis: while a is high (b low) a second weak pull-up MPH is switched in through MPS, so in must
*   rise further before a falls and fall further before it rises: dI/gm of a few tens of mV, well inside
*   +-0.15 V, so a slow input never leaves a or out at mid-level.
* Diffusions: one finger as=ad=w*0.38u, ps=pd=2*(w+0.38u).

.subckt rh_lsdn avdd dvdd vss nb in out
* MNI: input NMOS w=2u l=1u, weak inversion at 0.5 uA for high gm/I (steep trip).
XMNI a   in  s1   vss  sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* MND: diode level shift under MNI, same size: doubles the trip voltage towards mid-scale.
XMND s1  s1  vss  vss  sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* MPL: always-on pull-up, gate at vss, w=0.5u l=60u: about 0.7 uA at 3.3 V, tt.
XMPL a   vss avdd avdd sg13_hv_pmos w=0.5u l=60u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* MPH/MPS: hysteresis pull-up, w=0.5u l=120u (about 1/2 of MPL), on while b is low (a high).
XMPH h   vss avdd avdd sg13_hv_pmos w=0.5u l=120u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMPS a   b   h    avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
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
