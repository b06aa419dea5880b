* rh_tgate: Robin-Hold sampling gate, hv NMOS + PMOS transmission gate with dummies on the hold side.
* a = source side (vin through 1 kOhm, or vref through 100 Ohm), b = hold side; on while en_h = 1.
* en_h / en_hb come from rh_lsup (avdd swing, 0.3..0.5 ns edges).
*
* Sizes (L = 0.45 um, the hv minimum, for the least channel charge per conductance):
*  - MP 5.5 um sets Ron: near the top of the range the PMOS alone conducts; the worst point is
*    vin = 2.0 V: Ron 2.49 kOhm at ss_hot 3.0 V, 2.12 kOhm at ss_cold (1.54 at tt, 0.84 at ff_cold),
*    <= 3 kOhm; (1 kOhm + 2.49 kOhm) x 1.78 pF (hold with cap wcs) = 6.2 ns <= 7 ns.
*  - MN 2.5 um: keeps Ron at 1.4..1.9 V below the PMOS-limited peak, and no wider, since the NMOS
*    channel charge (largest at 1.4 V with a 3.6 V gate) is what bends the pedestal across the range
*    (MN 4 um with MP 5 um: 0.62 mV at best over the dummy scan; MN 2.5 um: 0.36 mV).
*  - Dummies MND 1.6 um and MPD 3.5 um (0.64 x, not 0.5 x): with the source behind 1 kOhm and 1.6 pF
*    on the hold side, more than half of each channel's charge reaches the hold node. Scans of the
*    dummy ratio (0.5..0.8 x, then 0.60..0.68 x) at tt, ss_cold and ff_cold put the least spread at
*    0.64 x; half-size dummies (MN 4, MP 5 um) left the pedestal moving 0.79 mV (tt) and 1.76 mV
*    (ff_cold) between 1.4 and 1.9 V. With these sizes it moves <= 0.36 mV over 1.4..2.4 V at tt,
*    ss_hot, ss_cold and ff_cold, for 0.3, 0.4 and 0.5 ns edges (benches/pedestal.sp at 0.4 ns).
*    It depends on en_h / en_hb arriving together: 0.3 ns of skew between them moves it up to
*    0.47 mV (en_hb late) or 0.69 mV (en_hb early) at ff_cold.
*  - The NMOS and PMOS residual charges then cancel near 1.9 V (pedestal -0.19 mV at tt, -0.27 mV at
*    ss_hot); what remains at 1.9 V is trimmed out through the replica gate, which must see the same
*    source resistance as the main gate for its pedestal to match (1 kOhm: equal within 1 uV;
*    100 Ohm: 0.23 mV apart at tt and ss_hot).
* Junctions: one finger each, as = ad = w x 0.38 um, ps = pd = 2 (w + 0.38 um).
.subckt rh_tgate avdd vss a b en_h en_hb
* main switch pair
XMN  a  en_h  b vss  sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u
XMP  a  en_hb b avdd sg13_hv_pmos w=5.5u l=0.45u ng=1 as=2.09p ad=2.09p ps=11.76u pd=11.76u
* dummies on the hold side, source and drain both on b, driven by the opposite phase
XMND b  en_hb b vss  sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.608p ad=0.608p ps=3.96u pd=3.96u
XMPD b  en_h  b avdd sg13_hv_pmos w=3.5u l=0.45u ng=1 as=1.33p ad=1.33p ps=7.76u pd=7.76u
.ends rh_tgate
