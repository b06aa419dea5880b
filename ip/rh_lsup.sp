* rh_lsup: 1.2 V -> 3.3 V level shifter, out follows in, outb its complement
* Ports: dvdd avdd vss in out outb
* Cross-coupled hv PMOS latch (MP1/MP2) with hv NMOS pull-downs driven by in (MN1) and by its
* dvdd-inverted copy inb (MN2). Each latch PMOS has a series limiter (MPL1/MPL2) whose gate is the
* input of the same side's pull-down: while a pull-down is on, its limiter sees Vsg = avdd - dvdd
* instead of avdd, so the weak hv NMOS (about 0.3 V of overdrive at dvdd 1.08 V, sf, -40 C) wins
* against the latch at avdd 3.6 V without a large pull-down.
* Power-up with dvdd absent: CY (cap_cmim from y to avdd) lifts y with avdd while both pull-downs are
* off, so the latch settles y high, z low: out low, outb high; weak NMOS keepers (MK1/MK2) hold the
* low side. A dvdd that is lost after it was up leaves the last state (no detector, no static current).
* No static current: in steady state one side of the latch is off and every gate is at a rail.
* benches/lsup.sp, hand runs, 20 fF on out and outb (tpd from in at dvdd/2 to out at avdd/2):
*   corner              avdd/dvdd   rise    fall    static (leakage)  out with dvdd = 0
*   tt 27 C             3.3/1.2     0.38ns  0.87ns  0.05 nA           0.05 V
*   ss wcs -40 C        3.0/1.08    0.60    1.14    0.003 nA          0.06 V
*   ss wcs 85 C         3.0/1.08    0.75    1.46    0.07 nA           0.05 V
*   ff bcs -40 C        3.6/1.32    0.21    0.55    0.06 nA           0.06 V
*   sf -40 C            3.6/1.08    0.57    0.92    0.02 nA           0.06 V
*   sf 85 C             3.6/1.08    0.75    1.20    1.6 nA            0.05 V
*   fs -40/27/85 C      3.0/1.32    0.25..0.32  0.77..1.00  <= 0.7 nA 0.05 V
*   dvdd absent over a 100 us avdd ramp to 3.6 V (sf/ss/fs 85 C, ff -40 C): out <= 0.05 V.
* Diffusions: hv one finger as=ad=w*0.38u, ps=pd=2*(w+0.38u); 2 fingers of wf: drain the shared inner
* strip wf*0.6u (perimeter 1.2u), source the two outer strips; lv as=ad=w*0.34u, ps=pd=2*(w+0.34u).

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
* output buffers on avdd: out = not y, outb = not z; sized for about 20 fF (a tgate's gate) in < 0.5 ns.
XOP  out  y  avdd avdd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
XON  out  y  vss  vss  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
XOBP outb z  avdd avdd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
XOBN outb z  vss  vss  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
.ends rh_lsup
