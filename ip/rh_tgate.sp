* rh_tgate: Robin-Hold sampling gate, hv NMOS + PMOS transmission gate with dummies on the hold side.
* a = source side (vin through 1 kOhm, or vref through 100 Ohm), b = hold side; on while en_h = 1.
* en_h / en_hb come from rh_lsup (avdd swing, 0.3..0.5 ns edges).
*
* Sizes (L = 0.45 um, the hv minimum, for the least channel charge per conductance):
*  - MP 5 um sets Ron: the PMOS alone conducts near the top of the range; the worst point is
*    vin = 2.0 V at ss_cold, 3.0 V: Ron 2.32 kOhm (1.07 kOhm at 1.4 V, 1.64 kOhm at 2.4 V), <= 3 kOhm.
*  - MN 2.5 um: enough to keep Ron below the PMOS-limited peak at 1.4..1.9 V, and no wider, since the
*    NMOS channel charge (large at 1.4 V, 3.6 V gate) is what bends the pedestal across the range.
*  - Dummies MND 1.6 um and MPD 3.2 um (0.64 x, not 0.5 x): with the source seen through 1 kOhm and
*    1.6 pF on the hold side, the hold side takes about 64 % of each channel's charge at 0.3..0.5 ns
*    edges; 0.64 x dummies cancel that share and the overlap charge of both gate edges. At 0.5 x the
*    pedestal moved 0.79 mV (tt) and 1.76 mV (ff_cold) between 1.4 and 1.9 V; at 0.64 x it moves
*    <= 0.36 mV over 1.4..2.4 V at tt, ss_hot, ss_cold and ff_cold (benches/pedestal.sp).
*  - With these dummies the NMOS and PMOS residual charges cancel near 1.9 V (pedestal -0.17 mV at tt);
*    what remains at 1.9 V is trimmed out through the replica gate.
* Junctions: one finger each, as = ad = w x 0.38 um, ps = pd = 2 (w + 0.38 um).
.subckt rh_tgate avdd vss a b en_h en_hb
* main switch pair
XMN  a  en_h  b vss  sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u
XMP  a  en_hb b avdd sg13_hv_pmos w=5.5u l=0.45u ng=1 as=2.09p ad=2.09p ps=11.76u pd=11.76u
* dummies on the hold side, source and drain both on b, driven by the opposite phase
XMND b  en_hb b vss  sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.608p ad=0.608p ps=3.96u pd=3.96u
XMPD b  en_h  b avdd sg13_hv_pmos w=3.5u l=0.45u ng=1 as=1.33p ad=1.33p ps=7.76u pd=7.76u
.ends rh_tgate
