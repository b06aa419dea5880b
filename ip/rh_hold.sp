* rh_hold: Robin-Hold hold capacitor, 1.60 pF of cap_cmim between the hold node and vss.
* Size: kT/C at 85 C = sqrt(k*358 K / 1.60 pF) = 55.5 uV (<= 57 uV; the OTA gate and the two gates add
* about 50 fF more). (Rs 1 kOhm + Ron 2.32 kOhm at ss_cold) x 1.65 pF = 5.5 ns (6.0 ns with cap wcs),
* within the 7 ns acquisition budget. Four equal squares (1.5 fF/um2 area + 0.04 fF/um edge each:
* 16.3 x 16.3 um = 398.5 + 2.6 fF = 401 fF) tile into a compact 2 x 2 block.
* top = PLUS (the MIM top plate), so the bottom plate's substrate parasitic sits on vss, not on the
* hold node.
.subckt rh_hold top vss
XC1 top vss cap_cmim w=16.3u l=16.3u
XC2 top vss cap_cmim w=16.3u l=16.3u
XC3 top vss cap_cmim w=16.3u l=16.3u
XC4 top vss cap_cmim w=16.3u l=16.3u
.ends rh_hold
