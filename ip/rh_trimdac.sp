* rh_trimdac: 6-bit offset trim DAC on the OTA's mirror nodes ml and mr
* Bit k sinks 2^k Iu from mr when tk_h = 1 (out up) and from ml when tk_h = 0, a code step of 2 Iu.
* While cal_h = 1 a half-LSB unit sinks 1 Iu from ml, which centres each trim decision; 64 Iu flow at
* all times.

.subckt rh_trimdac avdd vss nb ml mr t0_h t0_hb t1_h t1_hb t2_h t2_hb t3_h t3_hb t4_h t4_hb t5_h t5_hb cal_h cal_hb
* UNIT SOURCE
* Iu = IREF / 48, 0.21 uA at tt: span 63 Iu / gm1 = +-22 mV, 13.4 uA in all (hand-run decks).
* Ten l=1u elements in series, each the bias diode's own length, so Iu tracks IREF over the corners
* (1.02..1.14 x, against 0.68..0.94 x for one w=0.5u l=12.5u device). Bit k has 2^k fingers of 0.4 um
* in each element: one finger and one length for the whole array.
.subckt rh_trimdac_stk d g s params: nf=1
XE1  d  g e1 s sg13_hv_nmos w={nf*0.4u} l=1u ng={nf} as={0.152p*(nf+1)/2} ad={0.152p*(nf+1)/2} ps={0.78u*(nf+1)} pd={0.78u*(nf+1)}
XE2  e1 g e2 s sg13_hv_nmos w={nf*0.4u} l=1u ng={nf} as={0.152p*(nf+1)/2} ad={0.152p*(nf+1)/2} ps={0.78u*(nf+1)} pd={0.78u*(nf+1)}
XE3  e2 g e3 s sg13_hv_nmos w={nf*0.4u} l=1u ng={nf} as={0.152p*(nf+1)/2} ad={0.152p*(nf+1)/2} ps={0.78u*(nf+1)} pd={0.78u*(nf+1)}
XE4  e3 g e4 s sg13_hv_nmos w={nf*0.4u} l=1u ng={nf} as={0.152p*(nf+1)/2} ad={0.152p*(nf+1)/2} ps={0.78u*(nf+1)} pd={0.78u*(nf+1)}
XE5  e4 g e5 s sg13_hv_nmos w={nf*0.4u} l=1u ng={nf} as={0.152p*(nf+1)/2} ad={0.152p*(nf+1)/2} ps={0.78u*(nf+1)} pd={0.78u*(nf+1)}
XE6  e5 g e6 s sg13_hv_nmos w={nf*0.4u} l=1u ng={nf} as={0.152p*(nf+1)/2} ad={0.152p*(nf+1)/2} ps={0.78u*(nf+1)} pd={0.78u*(nf+1)}
XE7  e6 g e7 s sg13_hv_nmos w={nf*0.4u} l=1u ng={nf} as={0.152p*(nf+1)/2} ad={0.152p*(nf+1)/2} ps={0.78u*(nf+1)} pd={0.78u*(nf+1)}
XE8  e7 g e8 s sg13_hv_nmos w={nf*0.4u} l=1u ng={nf} as={0.152p*(nf+1)/2} ad={0.152p*(nf+1)/2} ps={0.78u*(nf+1)} pd={0.78u*(nf+1)}
XE9  e8 g e9 s sg13_hv_nmos w={nf*0.4u} l=1u ng={nf} as={0.152p*(nf+1)/2} ad={0.152p*(nf+1)/2} ps={0.78u*(nf+1)} pd={0.78u*(nf+1)}
XE10 e9 g s  s sg13_hv_nmos w={nf*0.4u} l=1u ng={nf} as={0.152p*(nf+1)/2} ad={0.152p*(nf+1)/2} ps={0.78u*(nf+1)} pd={0.78u*(nf+1)}
.ends rh_trimdac_stk
* BITS
* Switches: hv NMOS w=0.5u l=0.45u, a cascode for the unit; I(mr) moves 0.4..1 % for mr 1.6..2.8 V.
* bit 0: 1 Iu
XU0  u0 nb vss rh_trimdac_stk nf=1
XSR0 mr t0_h  u0 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XSL0 ml t0_hb u0 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* bit 1: 2 Iu
XU1  u1 nb vss rh_trimdac_stk nf=2
XSR1 mr t1_h  u1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XSL1 ml t1_hb u1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* bit 2: 4 Iu
XU2  u2 nb vss rh_trimdac_stk nf=4
XSR2 mr t2_h  u2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XSL2 ml t2_hb u2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* bit 3: 8 Iu
XU3  u3 nb vss rh_trimdac_stk nf=8
XSR3 mr t3_h  u3 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XSL3 ml t3_hb u3 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* bit 4: 16 Iu
XU4  u4 nb vss rh_trimdac_stk nf=16
XSR4 mr t4_h  u4 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XSL4 ml t4_hb u4 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* bit 5: 32 Iu
XU5  u5 nb vss rh_trimdac_stk nf=32
XSR5 mr t5_h  u5 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XSL5 ml t5_hb u5 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* half-LSB unit: 1 Iu on ml (out DOWN) while cal_h = 1, into avdd while cal_h = 0
XUH  uh nb vss rh_trimdac_stk nf=1
XSHL ml   cal_h  uh vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XSHD avdd cal_hb uh vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
.ends rh_trimdac
