* rh_ota: two-stage Miller OTA, NMOS pair, PMOS mirror and second stage, cascoded NMOS sink
* Sizing table rows cited below are the output of `python3 -m sizing.ota`.

.subckt rh_ota avdd vss inp fb out vref nb cal_h cal_hb eq_hb ml mr

* ---- first stage
* M1/M2: sizing table row M1/M2: gm/ID 9 at L 1 um, 70 uA each -> 36 um (4 x 9 um); gm1 about
*        650 uS; L 1 um for gm/gds about 100 (0.45 um gives about 40). inp drives the mr side.
XM1 mr  inp tail vss sg13_hv_nmos w=36u l=1u ng=4 as=10.26p ad=6.84p ps=56.28u pd=37.52u
XM2 ml  inn tail vss sg13_hv_nmos w=36u l=1u ng=4 as=10.26p ad=6.84p ps=56.28u pd=37.52u
* M3/M4: sizing table row M3/M4: PMOS mirror at gm/ID 8, L 0.6 um, 52 um (4 x 13 um); the same L
*        and finger as M6, so the 1:8 ratio holds at every corner; mirror pole about 440 MHz.
XM3 ml  ml  avdd avdd sg13_hv_pmos w=52u l=0.6u ng=4 as=14.82p ad=9.88p ps=80.28u pd=53.52u
XM4 mr  ml  avdd avdd sg13_hv_pmos w=52u l=0.6u ng=4 as=14.82p ad=9.88p ps=80.28u pd=53.52u
* M5: sizing table row M5: tail 14 x nb = 140 uA, 14 fingers of 2 um, l=1u: the nb diode's own
*     finger (14 um fingers carry about 13 % less per um at the same VGS); SR = 140 uA / Cc.
XM5 tail nb vss vss sg13_hv_nmos w=28u l=1u ng=14 as=6.08p ad=5.32p ps=38.08u pd=33.32u

* ---- second stage
* M6: sizing table row M6: 8 x M4 (32 x 13 um at L 0.6 um): I6 = 8 x 70 uA = 560 uA at the
*     mirror's |VGS| with no systematic offset; gm6 about 4.4 mS.
XM6 out mr  avdd avdd sg13_hv_pmos w=416u l=0.6u ng=32 as=83.98p ad=79.04p ps=454.9u pd=428.2u
* M7: sizing table row M7: sink 56 x nb = 560 uA, 56 fingers of 2 um as the nb diode, l=1u;
*     it can pull 560 uA / (CL + Cc) = 160 V/us, well above the first stage's Itail / Cc.
XM7 s7  nb  vss  vss  sg13_hv_nmos w=112u l=1u ng=56 as=22.04p ad=21.28p ps=138u pd=133.3u
* M7c: sizing table row M7c: cascode of the sink, 8 x 14 um, l=0.45u. Without it the 1 V output
*      steps kicked nb by about 28 mV through Cgd7, which recovers with the nb diode's 7 ns and
*      left a mV tail in settling; it also lifts the sink's output resistance (A0 +10 dB).
XM7c out nc s7 vss sg13_hv_nmos w=112u l=0.45u ng=8 as=26.6p ad=21.28p ps=143.8u pd=115.04u
* ---- cascode bias nc (about 1.43..1.67 V over the corners; s7 then 0.47..0.69 V):
*      10 uA from a nb copy through a 1:1 PMOS mirror into a long NMOS diode (sizing table row Mnc)
XMnc1 pc  nb  vss  vss  sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMpc1 pc  pc  avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMpc2 nc  pc  avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMnc2 nc  nc  vss  vss  sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* Cnc: 0.5 pF holds nc against the out swing through Cgd of M7c.
XCnc nc vss cap_cmim w=18u l=18u

* ---- compensation: mr -[Scc]- cx -[Rz]- cz -[Cc]- out
* Cc: sizing table row Cc: 35.5 x 35.5 um cap_cmim, about 1.89 pF, the most that ss_cold allows:
*     gm1/(2 pi Cc) 40.9 MHz and SR = 96 uA / Cc about 51 V/us there (51.5 MHz, 74 V/us at tt).
*     With Rz nulled, 1.44 pF left p2 at 1.7 GB and PM 51.4 deg at ff_cold (ota_pz, loop).
XCc cz out cap_cmim w=35.5u l=35.5u
* Rz: sizing table row Rz: rppd w=2u l=1.05u, 171 Ohm at tt, so that Rz + Ron(Scc) and the 6.6 Ohm
*     of drawn wiring (layout/rh_layout.py) give 1/gm6; the constant-gm bias ties gm6 to the rppd sheet.
XRz cx cz vss rppd w=2u l=1.05u b=0
* Scc: sizing table row Scc: PMOS at the first-stage end, on while cal_h = 0; mr sits at 2.1..2.8 V
*      so |VGS| >= 2.1 V; Ron 51 Ohm at tt (33..78 Ohm over the corners), a fifth of Rz + Ron, so
*      the nulling follows the rppd rather than the switch.
XScc mr cal_h cx avdd sg13_hv_pmos w=160u l=0.45u ng=16 as=34.2p ad=30.4p ps=186.8u pd=166.1u
* Shd: holds the free end cx of Cc+Rz at avdd while cal_h = 1, so that Cc hangs between out and a
*      quiet node and leaves the first-stage output free. It was first held at vref: out's rail-to-
*      rail swings while trimming then drove about 35 uA through Cc into vref's 100 Ohm source, the
*      replica sampled a vref 2.9 mV high and every decision leaned 3.3 mV one way (tah, tt). PMOS
*      w 4u l 0.45u: cx only follows a supply, no signal current.
XShdp cx cal_hb avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* ---- mode switches at (-)
* Sfb: sizing table row Sfb: fb -> inn while cal_h = 0; transmission gate, about 1 kOhm at
*      1.4..2.4 V against the about 0.1 pF at inn: a pole near 1 GHz.
XSfbn fb cal_hb inn vss  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XSfbp fb cal_h  inn avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
* Scn: inn -> vref while cal_h = 1; static, small.
XScnn vref cal_h  inn vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XScnp vref cal_hb inn avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* Seq: diode-connects M6 (mr to out) while eq_hb = 0 (trim mode, the replica gate's track phase),
*      so every decision starts with the second stage at its own balance and out quiet; rh_lscmp
*      auto-zeroes on that level. w 2u l 0.45u: about 4.5 kOhm, against mr's about 0.8 pF.
XSeq out eq_hb mr avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

.ends rh_ota
