* rh_hold: Robin-Hold hold capacitor, 1.60 pF of cap_cmim between the hold node and vss.
* Size: kT/C at 85 C = sqrt(k x 358 K / 1.60 pF) = 55.5 uV (<= 57 uV); the OTA input gate and the two
* sampling gates add about 50 fF more. Acquisition: (Rs 1 kOhm + Ron 2.49 kOhm, the worst, at ss_hot)
* x 1.78 pF (cap wcs, with the gates) = 6.2 ns, within the 7 ns budget.
* Four equal squares, 16.3 x 16.3 um each (1.5 fF/um2 x 265.7 um2 + 0.04 fF/um x 65.2 um = 401 fF),
* tile into a compact 2 x 2 block; no m=, so each instance is drawn and simulated on its own.
* top = PLUS (the MIM top plate), so the bottom plate's substrate parasitic sits on vss, not on the
* hold node.
.subckt rh_hold top vss
XC1 top vss cap_cmim w=16.3u l=16.3u
XC2 top vss cap_cmim w=16.3u l=16.3u
XC3 top vss cap_cmim w=16.3u l=16.3u
XC4 top vss cap_cmim w=16.3u l=16.3u
.ends rh_hold
