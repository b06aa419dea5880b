* rh_ota: two-stage Miller OTA of Robin-Hold (sg13_hv, avdd 3.0..3.6 V)
* NMOS pair (inp = (+), the hold node; inn = (-)), PMOS mirror (ml diode side, mr first-stage
* output; both ports for the trim DAC), PMOS common-source second stage, NMOS sink, Cc cap_cmim
* with rppd Rz. Sizes: "sizing table, row X" = output of `python3 -m sizing.ota` (gm/ID tables at
* tt 27 C, |VDS| 1 V). Bias: every NMOS current source mirrors nb (rh_bias diode w=2u l=1u at
* 10 uA, so 5 uA per um at l=1u). Supply current 140 + 560 uA at tt.
* Modes (cal_h/cal_hb, 3.3 V logic):
*   cal_h = 0: Sfb closes fb -> inn (unity gain through the load), Scc closes mr -> Cc+Rz.
*   cal_h = 1: Scn ties inn to vref, Sfb and Scc open, Shd holds the free end of Cc+Rz (node cx)
*              at vref; open-loop comparator, out high when v(inp) > v(vref) + offset.
* Junctions: diffusion strips of wf x 0.38 um, inner strips shared (sizing.ota.junctions).

.subckt rh_ota avdd vss inp fb out vref nb cal_h cal_hb ml mr

* ---- first stage
* M1/M2: sizing table row M1/M2: gm/ID 9 at L 1 um, 70 uA each, 1.9 uA/um -> 36 um (4 x 9 um);
*        gm1 about 630 uS sets GB = gm1/(2 pi Cc) about 55 MHz; L 1 um for gm/gds about 100.
XM1 mr  inp tail vss sg13_hv_nmos w=36u l=1u ng=4 as=10.3p ad=6.84p ps=56.28u pd=37.52u
XM2 ml  inn tail vss sg13_hv_nmos w=36u l=1u ng=4 as=10.3p ad=6.84p ps=56.28u pd=37.52u
* M3/M4: sizing table row M3/M4: PMOS mirror at gm/ID 8, L 0.6 um (same L and finger as M6, so
*        the 1:8 ratio holds at every corner), 1.33 uA/um -> 52 um (4 x 13 um); pole about 440 MHz.
XM3 ml  ml  avdd avdd sg13_hv_pmos w=52u l=0.6u ng=4 as=14.8p ad=9.88p ps=80.28u pd=53.52u
XM4 mr  ml  avdd avdd sg13_hv_pmos w=52u l=0.6u ng=4 as=14.8p ad=9.88p ps=80.28u pd=53.52u
* M5: sizing table row M5: tail 14 x nb = 140 uA at 5 uA/um -> 28 um (2 x 14 um), l=1u as nb;
*     SR+ = 140 uA / Cc about 75 V/us at tt, about 40 at ss_cold where the bias is about 0.55 x.
XM5 tail nb vss vss sg13_hv_nmos w=28u l=1u ng=2 as=10.6p ad=5.32p ps=57.52u pd=28.76u

* ---- second stage
* M6: sizing table row M6: 8 x M4 (32 x 13 um at L 0.6 um) so that I6 = 8 x 70 uA = 560 uA at the
*     mirror's |VGS| with no systematic offset; gm6 about 4.5 mS puts p2 beyond 3 GB.
XM6 out mr  avdd avdd sg13_hv_pmos w=416u l=0.6u ng=32 as=84p ad=79p ps=454.9u pd=428.2u
* M7: sizing table row M7: sink 56 x nb = 560 uA at 5 uA/um -> 112 um (8 x 14 um), l=1u as nb;
*     SR- about 560 uA / (CL + Cc) = 140 V/us.
XM7 out nb  vss  vss  sg13_hv_nmos w=112u l=1u ng=8 as=26.6p ad=21.3p ps=143.8u pd=115u

* ---- compensation: mr -[Scc]- cx -[Rz]- cz -[Cc]- out
* Cc: sizing table row Cc: 35 x 35 um cap_cmim, about 1.84 pF at 1.5 fF/um2 (GB about 55 MHz).
XCc cz out cap_cmim w=31u l=31u
* Rz: sizing table row Rz: rppd w=2u l=1.3u about 170 Ohm with its heads; Rz + Ron(Scc) about
*     1/gm6 = 220 Ohm, which sends the right-half-plane zero beyond 10 GB.
XRz cx cz vss rppd w=2u l=2.8u b=0
* Scc: PMOS switch at the first-stage end, on while cal_h = 0; mr sits 2.1..2.6 V so |VGS| >= 2.1 V;
*      w 20u l 0.45u gives about 60 Ohm (part of the 1/gm6 path).
XScc mr cal_h cx avdd sg13_hv_pmos w=20u l=0.45u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
* Shd: holds cx at vref while cal_h = 1 (Cc then hangs between out and vref); a small gate, it
*      carries no signal current.
XShdn cx cal_h  vref vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XShdp cx cal_hb vref avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* ---- mode switches at (-)
* Sfb: fb -> inn while cal_h = 0; transmission gate, Ron about 1 kOhm at 1.4..2.4 V, against the
*      about 0.1 pF at inn that is a pole near 1 GHz.
XSfbn fb cal_hb inn vss  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XSfbp fb cal_h  inn avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
* Scn: inn -> vref while cal_h = 1; static, small.
XScnn vref cal_h  inn vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XScnp vref cal_hb inn avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* ---- estimated wire loads
XCw1 mr   vss cparasitic C=20f
XCw2 ml   vss cparasitic C=10f
XCw3 out  vss cparasitic C=30f
XCw4 cx   vss cparasitic C=10f
XCw5 cz   vss cparasitic C=10f
XCw6 tail vss cparasitic C=10f
XCw7 inn  vss cparasitic C=10f
.ends rh_ota
