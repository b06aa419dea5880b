* rh_lsup: 1.2 V to 3.3 V level shifter, out follows in; out low while dvdd is absent

.subckt rh_lsup dvdd avdd vss in out outb
* input inverter on dvdd, lv devices (its gate sees 1.2 V only), about inv_1 size.
XIP  inb in  dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
XIN  inb in  vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
* pull-downs: hv NMOS w=6u l=0.45u (minimum L for speed), 2 fingers; sized to overpower the limited
* latch PMOS at dvdd 1.08 V, sf, avdd 3.6 V (hot is the slow end there).
XMN1 y   in  vss  vss  sg13_hv_nmos w=6u l=0.45u ng=2 as=2.28p ad=1.8p ps=13.52u pd=1.2u
XMN2 z   inb vss  vss  sg13_hv_nmos w=6u l=0.45u ng=2 as=2.28p ad=1.8p ps=13.52u pd=1.2u
* latch PMOS, w=1u l=0.45u, and series limiters w=1u l=0.45u (gates in / inb).
XMPL1 y1 in  avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMP1 y   z   y1   avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPL2 z1 inb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMP2 z   y   z1   avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* weak keepers of the low side (l=2u): hold the state while both inputs are low (dvdd absent).
XMK1 y   z   vss  vss  sg13_hv_nmos w=0.3u l=2u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u
XMK2 z   y   vss  vss  sg13_hv_nmos w=0.3u l=2u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u
* power-up preset: 6 fF cap_cmim from y to avdd (above the 1-2 fF by which y's load to vss exceeds z's).
XCY  avdd y  cap_cmim w=2u l=2u
* ---- outputs, both from z
* Both phases are taken from z, which a falling input pulls down directly (the hold edge), so the main
* gate's two phases cross together: out through two inverters, outb through an always-on transmission
* gate and one inverter, the gate standing in for the first inverter's delay. Outputs taken from y
* and z apart were 0.34..0.71 ns apart, which moved the pedestal by up to 0.7 mV at ff_cold.
XIP1 n1  z  avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XIN1 n1  z  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XTN  m1  avdd z  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XTP  m1  vss  z  avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* y's dummy load, so the latch stays balanced
XIPD yd  y  avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XIND yd  y  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* drivers on avdd, sized for about 20 fF (a tgate's gate) in < 0.5 ns
XOP  out  n1 avdd avdd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
XON  out  n1 vss  vss  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
XOBP outb m1 avdd avdd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
XOBN outb m1 vss  vss  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
.ends rh_lsup
