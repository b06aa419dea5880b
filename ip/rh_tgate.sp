* rh_tgate: sampling gate, hv transmission gate with dummies on the hold side (b); on while en_h = 1
.subckt rh_tgate avdd vss a b en_h en_hb
* MAIN SWITCH PAIR
* L 0.45 um, the hv minimum, for the least channel charge per conductance.
* MN 2.5 um: a wider NMOS bends the pedestal over 1.4..2.4 V.
XMN  a  en_h  b vss  sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u
* MP 8.5 um: Ron stays flat over 1.4..2.4 V (0.94..1.07 kOhm at tt, at most 1.69 kOhm at ss_hot), since
* its slope with the signal, not its size, distorts a moving input; 5.5 um rose 0.6 kOhm across the range.
XMP  a  en_hb b avdd sg13_hv_pmos w=8.5u l=0.45u ng=1 as=3.23p ad=3.23p ps=17.76u pd=17.76u

* DUMMIES
* 0.64 x, not 0.5 x: behind the 1 kOhm source more than half of each channel's charge reaches the
* hold node; 0.64 x gave the least pedestal spread over 1.4..2.4 V in a scan of the ratio.
XMND b  en_hb b vss  sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.608p ad=0.608p ps=3.96u pd=3.96u
XMPD b  en_h  b avdd sg13_hv_pmos w=5.4u l=0.45u ng=1 as=2.052p ad=2.052p ps=11.56u pd=11.56u
.ends rh_tgate
