* rh_tgate: sampling gate, hv transmission gate with dummies on the hold side (b); on while en_h = 1
.subckt rh_tgate avdd vss a b en_h en_hb
* MAIN SWITCH PAIR
* L 0.45 um, the hv minimum, for the least channel charge per conductance.
* MN 2.5 um keeps Ron at 1.4..1.9 V under the PMOS-limited peak; a wider NMOS bends the pedestal.
XMN  a  en_h  b vss  sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u
* MP 5.5 um: Ron 2.49 kOhm at ss_hot, vin 2.0 V (at most 3 kOhm)
XMP  a  en_hb b avdd sg13_hv_pmos w=5.5u l=0.45u ng=1 as=2.09p ad=2.09p ps=11.76u pd=11.76u

* DUMMIES
* 0.64 x, not 0.5 x: behind the 1 kOhm source more than half of each channel's charge reaches the
* hold node; 0.64 x gave the least pedestal spread over 1.4..2.4 V in a scan of the ratio.
XMND b  en_hb b vss  sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.608p ad=0.608p ps=3.96u pd=3.96u
XMPD b  en_h  b avdd sg13_hv_pmos w=3.5u l=0.45u ng=1 as=1.33p ad=1.33p ps=7.76u pd=7.76u
.ends rh_tgate
