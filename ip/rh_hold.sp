* rh_hold: hold capacitor, 1.60 pF of cap_cmim
.subckt rh_hold top vss
* 1.60 pF: kT/C 55.5 uV at 85 C; (1 kOhm + 1.69 kOhm) x 1.78 pF = 4.8 ns at ss_hot, cap wcs
* Four 16.3 um squares, 2 x 2, each its own instance. top is the MIM's top plate, so the bottom
* plate's substrate parasitic sits on vss.
XC1 top vss cap_cmim w=16.3u l=16.3u
XC2 top vss cap_cmim w=16.3u l=16.3u
XC3 top vss cap_cmim w=16.3u l=16.3u
XC4 top vss cap_cmim w=16.3u l=16.3u
.ends rh_hold
