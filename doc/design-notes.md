# Design notes

Each design failure met on the way, with its cause and its fix. Runs are named by bench, corner and
netlist (all on schematics so far).

## rh_cal in co-simulation counted two cycles a clock period
- Seen: in a first co-simulation of rh_cal with a behavioural comparator (check deck, outside the
  project), the trim took 12 cycles in place of 24 and ready rose 1.6 us early.
- Cause: the clock reached Icarus through an adc_bridge with an unknown band (0.45..0.65 V), so each
  rising edge arrived as 0 -> x -> 1: two posedges in Verilog.
- Fix: the clock has its own bridge with one threshold (0.55 V); rst_n, cmp and bias_ok keep the band,
  so a mid-level decision reaches rh_cal as x (R4).

## An unknown bias_ok counted as good
- Seen: reading rh_cal against R1 and R4: `else if (!ok_s)` takes the running branch when ok_s is x.
- Cause: an `if` on x takes its else branch.
- Fix: the running branch is `else if (ok_s)`, so an unknown bias_ok returns to WAIT like a low one.

## ngspice control lines read `>` as an output redirect
- Seen: `let code = (v(t0) > 0.6) ...` failed with "ambiguous output redirect".
- Fix: comparisons in .control use gt, lt (benches tah and settle).

## How the blocks work
- **rh_bias.** nb is the gate of the diode M1 (w=2u l=1u), which carries IREF = 10 uA at tt; every
  NMOS current source elsewhere copies it with l=1u fingers of 2 um, 10 uA each. With K = 4,
  IREF = 1/(2 kn' (W/L)1 R^2) and gm1 = 1/R, independent of the process. ok_h is 1 when the bias
  current is above about 20 % of IREF, vref is present and 0.70 avdd exceeds vref. startup bench,
  100 us ramp, commit 7200be1: IREF 10.2 uA tt, 7.1 ss_cold, 10.2 ss_hot, 10.2 ff_cold; supply 30.4,
  21.3, 29.7, 31.5 uA; t_bias_us 0..0.008 us at both ramps.
- **rh_ota.** NMOS pair (inp, the hold node; inn), PMOS mirror (ml the diode side, mr the first
  stage's output; both go to the trim DAC), PMOS common-source second stage, cascoded NMOS sink, Cc
  (cap_cmim) with Rz (rppd). Supply about 700 uA at tt: tail 140, second stage 545, cascode bias 10
  (a hand-run operating point whose commit was not recorded).
  With cal_h = 0, Sfb closes fb to inn (unity gain through the load) and Scc closes mr to Cc and Rz.
  With cal_h = 1, Scn ties inn to vref, Sfb and Scc open and Shd holds Cc's free end (cx) at avdd:
  an open-loop comparator, out high when inp exceeds vref plus the offset. While eq_hb = 0 (the
  replica gate's track phase) Seq ties mr to out, so each decision starts from the second stage's
  balance. The sizing table rows that the netlist cites are the output of `python3 -m sizing.ota`
  (gm/ID tables of the kit's models at tt, 27 C, |VDS| 1 V).
- **rh_lsup.** A cross-coupled hv PMOS latch with hv NMOS pull-downs driven by in and by its
  dvdd-inverted copy. Each latch PMOS has a series limiter whose gate is the input of the same side's
  pull-down, so while a pull-down is on its limiter sees avdd - dvdd rather than avdd, and the weak hv
  NMOS (about 0.3 V of overdrive at dvdd 1.08 V, sf, -40 C) wins at avdd 3.6 V without a large
  pull-down. With dvdd absent, CY (cap_cmim from y to avdd) lifts y with avdd, so the latch settles
  with out low, and weak keepers hold the low side. A dvdd lost after it was up leaves the last state.
  No static current flows.
- **rh_lsdn.** Stage A is an NMOS common source with a diode in its source against a pull-up mirrored
  from nb, so the trip is Vgs + Vgs at about 0.5 uA, near the 1.9 V mid-scale (lsdn bench, CI run of
  commit e7fb0b3: 1.49 V tt, 1.67 V ss_cold, 1.51 V ss_hot, 1.48 V ff_cold). An input that is low or an absent avdd leaves out at
  0 with or without the bias. While a is high a second weak pull-up is switched in, a hysteresis of
  41..61 mV (same run), so a slow input never leaves out at mid-level. Static current 1.3 uA at tt
  with in low (a hand run whose commit was not recorded).

## rh_ota
Figures from hand-run block decks (OTA alone, an ideal 10 uA into the nb diode as its bias) unless a
bench is named.
- **Narrow-width mirror error.** The tail and sink, drawn in 14 um fingers and copied from the 2 um nb
  diode, carried about 13 % less current a micron (122 uA in place of 140), and the falling slew at
  ss_cold dropped to 36.8 V/us. Fix: 2 um fingers like nb (ng=14 and ng=56): 140.0 uA.
- **Output steps kicked nb.** A 1 V output step coupled through the sink's gate-drain capacitance and
  pulled nb down 28 mV; nb recovers with the reference diode's 7 ns, which left a 5.9 mV tail and
  40 ns settling at tt. Fix: a sink cascode (M7c) with its own 10 uA bias branch: settling 30 ns at
  tt, the kick 7 mV, and about 10 dB more DC gain.
- **Scc's on-resistance was underestimated.** 60 Ohm was assumed; a 20 um switch measured 413 Ohm,
  varying over the corners. Fix: 40 um (206 Ohm), with the rppd carrying most of the nulling resistance.
- **GB too low at the slow corners.** Cc = 1.84 pF gave 29..30 MHz at ss_cold (bias at 0.57 x) and
  40 MHz at ss_hot. Fix then: Cc = 1.44 pF. With today's bias 1.89 pF gives 40.9 MHz at ss_cold
  (A0 p1 from ota_pz) and is the Cc now used (below).
- **Phase margin with Rz + Ron = 1/gm6.** With Cc at 1.44 pF that choice gave PM 52.3 deg at ff_cold
  (loop bench, schematic), so the first circuit kept Rz + Ron about 3.5/gm6 and z1 near p2. Settled
  by the three attempts below.

## Compensation placement (F4, G2)
We read p2 and z1 from the OTA's own open-loop response at the loop bench's operating point (ota_pz:
rh_top in track mode, the loop closed for DC only, the 2 pF CDAC on out), fitted by vector fitting in
model/poles.py. p2 is the first pole above the dominant one, leaving out pole-zero pairs closer than
15 % of the pole, and it is given against GB = A0 p1. The figures below read z1 as the first zero in
either half plane; since the compensation path was redrawn, z1 is the zero that follows Rz (see "The
compensation path's wiring, and which zero is z1" at the end). The ring's half period is pi / Im of
the least damped closed-loop pair of the same fit.

As built (Cc 1.44 pF, Rz + Ron(Scc) = 810 Ohm = 3.5/gm6) p2 and the Rz pole form a pair at 3.2..3.8 GB
with a left-half-plane zero under it at 2.5..3.1 GB, so the specification's z1 beyond 10 GB is missed.
Nulling alone (Rz 2u x 1.1u, Scc 160u: Rz + Ron = 1/gm6 at tt, 0.98..1.05 over the corners) moves z1
out but leaves p2 at 1.7 GB and PM at 51.4 deg (ff_cold, vcm 2.4 V). We made three attempts from that
nulled circuit, each with Rz + Ron = 1/gm6 in rppd and Scc at about a fifth of it.

- (a) gm6 up to the power limit. M6 48 fingers (624 um), M7 84 fingers, M7c 168 um: I6 815 uA at tt.
  Scc 240 um (Ron 34 Ohm), Rz rppd 4u x 1.55u (118 Ohm), Rz + Ron = 1.00/gm6 at tt. Cgs6 grows with
  gm6 (1.08 pF), so p2 rises only 6 %: 1.76..1.97 GB. A pole-zero pair stays at 4.3/5.5 GB at tt,
  so z1 reads 4.3 GB there (11.6..13.8 elsewhere); we did not retune Rz, since p2 already fails.
- (b) Cc up to what ss_cold allows. 35.5 x 35.5 um, 1.89 pF: GB = A0 p1 40.9 MHz and SR 51 V/us at
  ss_cold. p2 2.23..2.80 GB and z1 11.9..18.5 GB at every corner and vcm; PM 58.9..64.9 deg.
- (c) Less capacitance on mr. M3, M4 and M6 at L = 0.45 um with W scaled by 0.75 (Cgg6 395 fF in
  place of 720 fF). p2 rises 10 %: 1.84..1.93 GB. DC gain falls 7 dB (73.7 dB at ss_hot, vcm 2.4 V),
  and z1 reads 7.0 GB (376 MHz) at ss_hot, the CDAC's load zero as in (d), no longer cancelled by the
  mirror pole.

| Attempt, vcm 1.9 V | p2/GB tt, ss_hot, ss_cold, ff_cold | z1/GB (L, R half plane) | PM ff_cold (3 vcm) | PM tt (3 vcm) | Ring half period | Settling, worst corner | Power tt |
|---|---|---|---|---|---|---|---|
| As built | 3.35, 3.43, 3.57, 3.24 | 2.81 L, 2.56 L, 2.81 L, 3.00 L | 66.5..67.9 | 71.0..71.9 | 4.8..8.4 ns | not run | 2.485 mW |
| Nulled, Cc 1.44 pF | 1.72, 1.72, 1.79, 1.66 | 13.7 R, 15.3 R, 8.70 L, 12.4 R | 51.4..53.0 | 54.5..55.6 | 5.7..9.1 ns | not run | 2.485 mW * |
| (a) gm6 x 1.5 | 1.82, 1.83, 1.97, 1.76 | 4.34 L, 13.8 L, 11.6 L, 13.3 L | 55.0..56.5 | 57.9..59.0 | 5.9..9.3 ns | 0.284 mV (ss_hot), 32.5 ns (ss_cold) | 3.38 mW |
| (b) Cc 1.89 pF | 2.39, 2.37, 2.48, 2.33 | 16.0 R, 18.1 R, 11.9 L, 14.5 R | 58.9..60.4 | 61.5..62.6 | 7.0..11.6 ns | 0.146 mV (ss_hot), 34.8 ns (ss_cold) | 2.485 mW |
| (c) L 0.45 um | 1.90, 1.89, 1.93, 1.84 | 18.3 R, 6.98 L, 19.0 R, 16.2 R | 56.2..57.8 | 59.3..60.4 | 5.7..9.3 ns | 0.084 mV (ss_hot), 35.6 ns (ss_cold) | 2.485 mW * |
| (d) = (b) + (c) | 2.69, 2.63, 2.70, 2.62 | 20.4 L, 9.77 L, 22.4 R, 19.0 R | 63.2..64.7 | 65.8..66.9 | 7.3..12.6 ns | 0.123 mV (ss_hot), 33.8 ns (ss_cold) | 2.485 mW * |

Power from tah at tt (schematic). The rows marked * draw the same supply current as (b) (ota_op, tt,
750.8 uA) and were not run in tah.

Runs: ota_pz and ota_op at the four corners, loop at the four corners and vcm 1.4, 1.9 and 2.4 V, all
on schematics. Ring: closed-loop poles of the ota_pz fit, over the four corners (ff_cold shortest).
Settling: the settle bench at ss_hot and ss_cold for (a) and (c), at all four corners for (b) and (d).
Power: tah at tt (--samples 0) for the as-built circuit, (a) and (b). In the same tah runs the error
after trim is 0.254 mV as built, 0.272 mV for (a) and 0.269 mV for (b) (err_max_mv, tt).

Only (b) meets p2 >= 2.2 GB, z1 >= 10 GB, PM >= 55 deg and settling at every corner, and we take it.
Its margins are small: p2 2.225 GB at ff_cold, vcm 2.4 V, and GB 39.6 MHz at ss_cold, vcm 1.4 V (the
loop's UGF 37.0..38.4 MHz at the slow corners). A fourth run (d) that adds (c)'s shorter mirror and M6
to (b) keeps p2 at 2.49..3.08 GB and PM at 63.2..69.0 deg, but gives up 7 dB of gain and reads z1 at
9.6..9.8 GB at ss_hot (vcm 1.9 V), where the CDAC's load zero stands alone; Rz 2u x 1.0u (d2) does not
move it (9.61 GB), which confirms that it is not the nulling zero. R12's 65 deg is reached only by (d),
and not at ff_cold (63.2..64.7 deg).

At PM 59..65 deg (b) rings with a half period of 7.0 ns (ff_cold) to 11.6 ns (ss_cold, ss_hot), damping
0.65..0.72, and it is within 0.5 mV after 34.8 ns at worst (ss_cold), 20 ns inside the 55 ns.

Extracted (b) (ota_pz and loop with rh_ota and rh_trimdac from their layout, capacitance only, the
circuits of commit fa13f4f): p2 2.26..2.82 GB, met; PM 57.3 deg (ff_cold, vcm 2.4 V) to 63.3 deg;
DC gain at least 79.3 dB. z1 reads 9.87..9.99 GB at ff_cold over the three vcm, 10.73 GB at ss_hot
and 10.8 GB at tt, where the schematic gave 14.5 GB at ff_cold. Which parasitic moves it was not
isolated.
The row compensation_z1 therefore stays in signoff/pending with the three attempts above, and the
compensation of (b) stays. The zeros near 9..11 GB at ss_hot and ff_cold turned out to be the load's,
not the compensation's (end of this file).

## The fit read z1 from the fit order (model/poles.py)
- Seen: z1 of attempt (b) at ff_cold read 14.5 GB (right half plane) at orders 9, 10 and 12, and
  9.2..10.8 GB (left) at orders 11, 13 and 14.
- Cause: the CDAC's load zero sits 9..10 % below a pole near 10 GB. The lower orders merge the pair,
  the higher ones resolve it, and 5 % did not count it as a doublet.
- Fix: pairs within 15 % of the pole are doublets, and the order search stops at 1e-5 rms error in
  place of 1e-4. z1 is then 14.5 GB (R) at orders 9..14. The as-built zero under p2 lies 23..40 %
  from the pair at every corner and vcm, so it is still read.

## Zeros of the fit at a relative degree above one (model/poles.py)
- Seen: a known response with four poles and one zero at 2.8 GB reported its zero at 9 GB and
  others near 1e6 GB.
- Cause: the zeros were found by projecting out c b, which assumes a relative degree of one.
- Fix: the zeros are the finite eigenvalues of the system pencil, found as 1/mu of M^-1 N; a test
  with a complex p2 pair and a third pole covers it.

## rh_trimdac, rh_tgate, rh_hold
Figures from hand-run block decks and the pedestal bench.
- **Half-size dummies bent the pedestal.** With NMOS 4 um, PMOS 5 um and 0.5 x dummies, the pedestal
  relative to its value at 1.9 V moved 0.79 mV at tt and 1.76 mV at ff_cold. Cause: behind the 1 kOhm
  source more than half of each channel's charge lands on the hold capacitor, and the NMOS charge is
  largest at 1.4 V under a 3.6 V gate. Fix: dummies at 0.64 x (the least spread in a scan of the
  ratio) and the NMOS narrowed to 2.5 um: 0.35 mV worst (pedestal bench, four corners).
- **Ron margin at ss_hot.** A 5 um PMOS gave 2.72 kOhm and a 6.6 ns acquisition time constant
  against 7 ns. Fix: 5.5 um: 2.49 kOhm, 6.2 ns (worst at vin = 2.0 V, where the PMOS alone conducts;
  2.12 kOhm ss_cold, 1.54 tt, 0.84 ff_cold; hand runs of the pedestal bench, commit not recorded).
- **The pedestal needs both phases together.** 0.3 ns of skew between en_h and en_hb moved it up to
  0.47 mV (en_hb late) or 0.69 mV (en_hb early) at ff_cold; with the sizes kept, it moves at most
  0.36 mV over 1.4..2.4 V for 0.3, 0.4 and 0.5 ns edges. This is why rh_lsup takes both phases from
  one node (F3). The NMOS and PMOS residual charges cancel near 1.9 V (-0.19 mV tt, -0.27 mV ss_hot).
- **The replica gate did not see the main gate's source.** vref comes through 100 Ohm, vin through
  1 kOhm, so the replica's pedestal at 1.9 V differed from the main gate's and up to 0.575 mV (ss_hot)
  was left after trim. Fix: a 0.9 kOhm rppd in series with the replica gate in rh_top; with it the two
  pedestals agree within 1 uV at 1.9 V (hand-run copy of the pedestal bench).
- **One long unit device did not follow the reference.** A w=0.5u l=12.5u unit gave 0.68..0.94 x the
  intended Iu over the corners (its threshold differs from the l=1u diode's). Fix: a series stack of
  ten l=1u elements: 1.02..1.14 x.

## rh_bias, rh_lsup, rh_lsdn
Figures from the startup and lsdn benches (signoff, four corners) and hand-run lsup decks.
- **bias_ok rose at avdd of about 1.05 V (ss_hot, 100 us ramp).** The first rh_lsdn had a PMOS input
  against a sink mirrored from nb; at low avdd the sink won. Fix: an NMOS input with a diode level
  shift under it; a low input now reads 0 at any avdd.
- **ok_h glitched high during the 1 us ramp** (bias_ok at 0.7..1.2 V). The detector nodes started at
  0, which the NOR reads as good. Fix: 20 fF cap_cmim from those nodes to avdd, so they rise with it
  (which also keeps the start-up on).
- **bias_ok still rose at 1.1..1.2 V.** The lsdn's pull-up was an l=60u PMOS whose channel held its
  node low. Fix: a pull-up mirrored from nb with short devices, and 22 fF from that node to avdd.
- **rh_lsup was 2.7..2.8 ns slow** at sf, 85 C, avdd 3.6 V, dvdd 1.08 V, and 2.2 ns falling at ss_hot.
  Fix: 6 um pull-downs and a 6 fF power-up capacitor: 1.46 ns worst.
- **startup's reference current read 11.5 uA** with the sense mirror's drain at avdd (channel-length
  modulation). Fix: the sense device's drain sits on 1.2 V, as the mirrors it stands for.
- **startup loaded nb with about 150 um of gate** (F6), where rh_ota, the trim DAC's 64 unit stacks
  (256 um at l=1u) and the two shifters hang about 400 um on it. Fix: the bench instantiates rh_ota
  (unity gain at vref, the CDAC on out), rh_trimdac at mid-code, rh_lscmp and rh_lsdn as rh_top wires
  them, with the drawn blocks extracted. t_bias_us reads 0 at tt and 0.033 us at ss_cold on the 1 us
  ramp (circuits of commit 7200be1, rh_ota and rh_trimdac extracted). The two ramps then took 3.5 CPU-minutes
  at a 20 ns largest step; the step is now tramp/1000 (the 100 us run 45 s at tt), and ok_h's trip,
  which does not depend on nb's load, moved to its own light bench, ok_trip, so that its mismatch
  rows stay cheap.
- **Bench arithmetic.** Under signoff, .meas results are not vectors inside .control, and a
  `when ... cross=last` measure fails (and voids the run) where the current settles without overshoot.
  startup's measure is therefore written as vector arithmetic in .control, checked by hand on known
  waveforms: a linear rise (2.85 us expected, 2.85 read), an overshoot (4.375 expected, 4.37 read), a
  current stuck at zero (1000 read) and the real bias with its start-up device removed (1000 read).

## ok_h's trip against vref (F8, G4)
- **The trip spread over 2.30..2.91 V.** The first detector compared a divider tap with the VGS of an
  NMOS copy, so the trip moved with the threshold times the divider's 3.65 (2.30 V at ff, wcs, 85 C,
  2.91 V at ss, bcs, -40 C, hand runs of the startup bench), and MD's own mismatch added about
  +-54 mV at 3 sigma. No centring fitted the window between the OTA's need and 3.0 V.
- **Fix:** the tap (0.70 avdd, rhigh) is compared with vref by an NMOS pair (w=8u l=2u) with a gain
  stage and an inverter, so the trip is vref / 0.70 and follows the level that the OTA's inputs sit
  at while trimming. A long NMOS (w=1u l=10u) on vref adds "vref present", so that an absent vref does
  not pass every avdd as good. Supply 30.4 uA at tt (op), 4 uA more than before.
- **First cut:** the pair's output only fell to about its source (1.02 V at tt, op), so the NOR's NMOS
  on it was half on and the bias drew 42.7 uA. Fix: a PMOS gain stage (MCP) and an inverter.
- **Runs** (startup bench, 100 us ramp, commit 7200be1's circuits; rh_bias is schematic): ok_h rises at
  2.726..2.728 V at the four locked corners, 2.714..2.744 V over 30 mismatch samples at ss, bcs,
  -40 C and 2.714..2.744 V over 30 at ff, wcs, 85 C (rows bias_ok_level_slow and _fast in
  signoff/crossings.toml, now read by the ok_trip bench). On the 1 us ramp it rises at 2.94..2.97 V,
  behind the ramp by about 75 ns.
  With vref absent ok_h stays below 20 mV (row bias_ok_novref).
- **The dead start-up fault** (tests/faults/dead_startup.patch, MSI's gate on vss): t_bias_us reads
  10.5 us at tt and 1000 at ss_cold by hand run with the old light loads, and 1000 at tt at both
  ramps with the real loads, so bias_startup fails.

## Supply orders (R1)
Runs: make orders at tt (benches order_avdd_first, order_rst_mid, order_ok_lost; commit 4fbf866's
circuits, rh_ota and rh_trimdac extracted, the rest schematic; 10 to 23 CPU-minutes each).
- **avdd first, dvdd 1 us later:** while dvdd is absent the main and replica gates stay off (their
  NMOS drives at most 0.24 V, their PMOS drives within 0.1 mV of avdd once avdd is up). The trim then
  runs once: code 31, offset after trim 0.071 mV, ready 4.70 us after avdd's ramp, no unknown output.
- **rst_n low in the middle of the trim:** rh_cal restarts at mid-code and trims again (two trims):
  code 31, 0.071 mV, ready 4.45 us after rst_n returns, no unknown output.
- **avdd dipping to 2.3 V for 2 us mid-trim:** bias_ok falls (it reads 0.5 nV during the dip), rh_cal
  returns to waiting at mid-code and trims again once avdd is back: code 31, 0.071 mV, ready 4.13 us
  after avdd's return, no unknown output.

## The trim comparator (rh_ota in trim mode, rh_cal's timing)
Runs: tah at tt on schematics, nominal and mismatch samples 1..3 at 27 C, with waveforms dumped from a
copy of the run's deck.
- **Every trim ended at code 32.** With mismatch the raw offset spread only 0.6..0.9 mV about its
  nominal, and offset_mv equalled offset_raw_mv to the microvolt: the code never moved. The waveforms
  showed why: a far trial (48) drove the first-stage output mr 0.7 V from balance, and a few-LSB
  imbalance (about 0.4 uA into about 0.8 pF) brought it back at 0.05..0.1 V a cycle, so every later
  decision repeated the last one (issue C3 of the second review in another form: not Cc, which is
  already held at vref from the first-stage end, but mr's own capacitance). Fix: Seq, a small PMOS
  that ties mr to ml while the replica gate samples, so that each decision starts from the mirror's
  balance.
- **Then the trim ended 13 LSB low** (code 19 for the nominal part, 7.6 mV after trim). With mr tied
  to ml the second stage is not balanced (M6 carries 8 x (70 uA + about 6.7 uA of trim current)
  against M7's 560 uA), so out rests at the top rail; mr must integrate about 12 mV before out turns,
  and out must then cross rh_lsdn's trip (about 1.5 V) against M6's gate-drain Miller capacitance,
  while the CDAC dragged it back to 1.9 V every hold phase, all within the 58 ns of one hold phase.
  The comparator's threshold sat about 7.8 mV (5 uA) from balance. (This reading was not confirmed:
  a cascode on M6, tried next, changed nothing, and the rest of the error had another cause, below.)
  Fix: rh_cal takes 8 cycles a bit;
  the replica samples, and the first stage is equalised, only in the bit's second track phase; the
  comparator then integrates for 4.5 cycles (560 ns) before cmp is taken. The bench's ADC connects its
  CDAC only once ready is high (the buffer's output means nothing while it trims), and the datasheet
  says so. ready then comes about 7.8 us after the ramp, against the specification's 15 us.
- **Then the trim still ended about 3 mV low** (code 26 for the nominal part; every mismatch sample
  2.8..3.8 mV low after trim; the same at ss_hot and ss_cold). A cascode on M6, tried in a copy of the
  netlist, changed nothing, so the comparator's speed was not the cause. Probing the hold node showed
  that it did not move after the replica opened; vref did. While trimming, Cc hung between out and
  vref, and out's rail-to-rail swings drove up to 35 uA through Cc into vref's 100 Ohm source: vref
  stood 2.9 mV high when the replica sampled it and came back afterwards, so each decision saw about
  +3.3 mV. Fix: Shd holds Cc's free end at avdd, a quiet node, not at the reference; the first stage
  stays free (C3) and vref carries no swing current.

## The trim comparator's threshold, and a shorter bit
Runs: benches/cmp.sp on schematics (the comparator bench: trim-mode threshold against the unity-gain
offset, at the bit's read time), tah at tt.
- **The trim-mode threshold sat 1.1..1.9 mV from the unity-gain balance** (cmp bench, tt, read 186 ns
  after the equaliser opened: -1.88 mV with Seq tying mr to ml, -1.11 mV with Seq tying mr to out),
  and never turned within 61.5 ns. Cause: the decision was taken where out crosses rh_lsdn's fixed
  trip, about 1.5 V, while out's own balance in trim mode is about 2.47 V (tt). Out had to move 1 V
  before the decision changed, and the only current that moves it is the first stage's, through M6's
  gate-drain capacitance (about 125 fF): 125 fC / (650 uS x 186 ns) is about 1 mV of input, the
  figure seen, falling with the square of the time.
- **Fix:** the comparator's down-shifter is now its own block, rh_lscmp, AC-coupled to out through
  50 fF and auto-zeroed once a bit: while the replica gate samples, Seq diode-connects M6 (out rests
  at the second stage's balance) and rh_lscmp's input device is diode-connected, so its trip is stored
  on the coupling capacitor at exactly that level. After release any move of out from its balance
  decides. cmp bench read 61.5 ns after release, then taken for the 4-cycle bit's decision: 0.150 mV
  tt, 0.171 mV ss_hot, 0.228 mV ss_cold, 0.146 mV ff_cold (row cmp_centred, at most 0.3 mV); at
  186 ns, 0.063 mV (tt). rh_cal in fact decides on the value taken at 186.5 ns, which the bench now
  reads (see "The trim comparator at rh_cal's own instant"). rh_lscmp holds its input at ground
  outside trim mode, so cmp is a defined 0 in normal mode.
- **rh_cal now takes 4 cycles a bit and waits 4 cycles** (was 8 and 8), and holds trk low until the
  synchronised bias_ok is high (F5), so no shifter input moves while avdd may be absent; abstol is
  back to ngspice's default. tah's timeline: avdd from 0.625 us, ramp 1 us, conversions from te + 5 us,
  four conversions; 7.1 us in all (was 12 us). tah at tt, schematic: ready 4.00 us after the ramp,
  code 31, offset after trim 0.07 mV, err_max 0.205 mV, gate_open 1.60 ns.
- **tah's CPU time:** a 4 ns largest step gives the same figures to the last printed digit at tt as
  1 ns (t_ready_us, gate_open_ns, err_max_mv, offset_mv, power_mw) and 17 % less CPU; a hand run
  outside signoff with two threads had suggested the opposite.

## The sampling gate's two phases (rh_lsup)
- **Seen:** rh_lsup took out from y and outb from z, so one of them always waited for the latch to
  flip: 0.34..0.71 ns apart, which moves the pedestal by up to 0.7 mV at ff_cold (rh_tgate's scan).
- **Fix:** both phases from z, the node that a falling input pulls down directly (the hold edge): out
  through two inverters, outb through an always-on transmission gate and one inverter. lsup bench,
  schematic: skew 7 ps tt, 13 ps ss_cold, 38 ps ss_hot, 15 ps ff_cold (row lsup_skew, at most
  0.1 ns); the hold-edge delay fell (0.90 ns at ss_hot, was 1.46) and the other edge rose (1.62 ns at
  ss_hot, limit 2). A first cut with a minimum first inverter left 70..77 ps; doubling it balanced the
  two paths.
- **Open, then closed:** the pedestal bench now drives each gate through its own rh_lsup from a kit
  buffer. At ff_cold the pedestal at 1.9 V rose to +0.4 mV while 1.4 and 2.4 V stayed near 0, so
  pedestal_after_trim read 0.575 mV against its 0.5 mV (0.31 mV tt, 0.33 mV ss_cold, 0.39 mV
  ss_hot), with a stand-in input device on the hold node. Dummies at 0.55 x and 0.75 x, and a 2 um
  NMOS, were worse (0.91..1.25 mV at ff_cold); halving the shifter's output drivers changed nothing
  (0.580 mV). The hold node now carries rh_ota itself, and the row is met at the four corners with the
  8.5 um PMOS (section "Tracking a moving input").

## How the benches measure
- **cmp.** rh_top at a fixed code. Normal mode (cal = 0, trk = 1, vin = vref = 1.9 V through their
  sources, the CDAC on out): the operating point gives the unity-gain input offset v(hold) - v(out)
  at codes 32 and 31; their mean is what trim mode at code 32 must see, since the half-LSB unit
  moves the trim-mode balance by half a step (ug_off_mv). Trim mode (code 32): each transient starts
  from the normal-mode operating point and enters trim mode 1 ns in, as rh_cal enters it (cal high,
  trk low, trk_r high, the CDAC released to its reset level). The replica gate samples vref and the
  second stage is equalised until trk_r falls at 162.5 ns, then vref steps by s, so that the
  comparator sees d = v(hold) - v(vref), which is read 3 ns after the step, before the comparator's
  own swing kicks the hold node. cmp is read at two instants after the port's trk_r edge:
  186.5 ns, where rh_cal's synchroniser takes the value that it decides on (the second rising clk
  edge, 187.5 ns after the release at 8 MHz), and 61.5 ns (the first edge). Both are 1 ns early,
  which covers rh_cal's clk-to-trk_r delay (0.29 ns routed, flow bench) and the flop's setup time
  (at most 0.4 ns at the slow library corner). Two brackets over s, 2 mV either side of the balance,
  are halved until both are narrower than 4 uV. Each transient halves the wider one and narrows the
  other wherever its step falls inside it, so the two searches share their steps until the
  thresholds part (17..20 transients). Prints:

  | Figure | Meaning |
  |---|---|
  | cmp_thr_mv, cmp_first_thr_mv | d at which cmp turns, at rh_cal's instant and at the first edge |
  | cmp_err_mv | \|cmp_thr_mv - ug_off_mv\| (row cmp_centred) |
  | cmp_first_err_mv | the same at the first edge |
  | cmp_thr_diff_mv | \|cmp_thr_mv - cmp_first_thr_mv\| |
  | cmp_vth_mv | ug_off_mv - cmp_thr_mv, the model's signed vth_cmp |
  | cmp_tread_ns | the read instant, the model's t_bit |

  A threshold outside the search, or a bracket left wider than 4 uV, prints 1000 for the errors.
- **dac_unit.** Two copies of rh_trimdac on one nb, made by a 10 uA reference into the bias's own
  diode (w=2u l=1u), with ml and mr held at 2.2 V, the mirror nodes' operating point. Code 63 sinks
  63 Iu from mr, code 0 sinks 63 Iu from ml, so Iu = (dI(63) - dI(0)) / 126 with dI = I(mr) - I(ml).
  unit_ratio = Iu / (IREF / 50), the unit's W/L against the diode's.
- **loop.** rh_top in track mode (trk = 1, cal = 0, code 32), vin = vcm through 1 kOhm, the CDAC's 2
  pF cap_cmim on out behind its 3.3 V transmission gate (on). The loop out -> fb -> Sfb -> (-) is
  broken between out and fb by the probe: Vi (+ at fb) in series and Ii into fb; two AC runs (Vi =
  1, then Ii = 1), T = -1/(1 - 1/(2 (i1 vx2 - vx1 i2) + vx1 + i2)), vx = v(fb), i = i(Vi). Prints
  gain_db (T at 1 Hz), ugf_mhz, pm_deg (180 + phase of T at |T| = 1) and vplus_v, the (+) operating
  point (the hold node), with vplus_err_mv = |vplus_v - vcm| (R7).
- **gate.** rh_tgate and rh_hold alone. Three gates held on between two levels 10 mV apart, at 1.4,
  1.9 and 2.4 V, give ron_kohm, the mean of their Ron. The hold node as rh_top has it (rh_hold, the
  main and the replica gate, both open, and its 5 fF wire load) is driven by 1 A of AC current;
  chold_pf is the imaginary part of its admittance at 1 MHz over 2 pi f.
- **lsup.** in comes from two dvdd inverters (kit lv devices, inv_1 size) with 100 ps source edges.
  Prints tpd_rise_ns, tpd_fall_ns (in at dvdd/2 to out at vdd/2), istat_ua (worst of the two static
  states, avdd + dvdd), out_nodvdd_v and outb_nodvdd_v (a second shifter with dvdd = 0 while avdd
  ramps 0 -> vdd in 1 us; out must stay low, outb high).
- **noise.** ngspice has no periodic noise analysis and its devices are silent in transient, so this
  is an estimate: rh_top in track mode (trk = 1, cal = 0, code 32) with vin = 1.9 V through its 1
  kOhm source and the CDAC on out. The output noise of the track-mode circuit, integrated from 1 Hz
  to 10 GHz, holds the noise that the hold capacitor samples (source, gate and OTA input, filtered
  by the hold node: its kT/C) and the OTA's own noise in unity gain, both of which the held output
  carries. Prints vn_hold_uv (rms, uV).
- **ok_trip.** Prints ok_rise_v and bias_ok_rise_v (avdd at which ok_h and bias_ok rise; 100 if
  never), t_ok_us (bias_ok after the ramp's end; 1000 if never) and ok_novref_v (the highest ok_h of
  a second rh_bias whose vref is absent). The trip does not depend on nb's load, which is lumped
  here.
- **ota_dc.** rh_ota in normal mode (cal_h = 0, Sfb and Scc closed, Seq off) follows inp = 1.9 V
  from a 1 kOhm source; nb comes from rh_bias, out carries the CDAC's 2 pF. ml and mr carry no trim
  DAC. The loop out -> fb -> Sfb -> inn is broken between out and fb by Tian's probe, as in the loop
  bench: T = -1/(1 - 1/(2 (i1 vx2 - vx1 i2) + vx1 + i2)), vx = v(fb), i = i(Vi).
- **ota_pz.** rh_top in track mode as in benches/loop.sp. The loop out -> fb stays closed at DC
  through Lfb and is open for AC: fb is driven through Cdrv, and A(s) = -v(out)/v(fb) carries the 2
  pF CDAC load, Sfb and the (-) input as inside the loop. model/poles.py fits A(s) from ota_ol.txt.
- **pedestal.** Four copies of rh_top, each with its own rh_bias and rh_core (rh_ota and rh_trimdac
  extracted, code 32), vin through 1 kOhm and vref through 100 Ohm, the CDAC's 2 pF on out behind its
  gate held on, and trk, trk_r and cal through kit buffers, so each hold node carries rh_top's own load:
  the replica gate, rh_ota's M1 in unity gain on its real tail, and the wire. The bench powers up
  (dvdd, then avdd in 0.5 us with vref and the inputs following it). In three copies (vin = 1.4, 1.9,
  2.4 V, normal mode) the main gate opens at the hold edge (1.2 us); the held error against the input
  is read 20 ns after it. The fourth runs the trim mode (cal = 1): the main gate is held open
  and the replica gate samples vref, with rh_ota as the comparator; its pedestal is what the trim
  removes. Six more gates held on, between two ideal levels 10 mV apart at 1.4..2.4 V, give Ron.
  Prints: ped_1p4_mv ped_1p9_mv ped_2p4_mv (magnitudes), ped_rel_max_mv = worst |ped(vin) -
  ped(1.9 V)|, ped_rep_mv (replica, trim mode), ped_trim_max_mv = worst |ped(vin) - ped_rep| (left
  after the trim), ron_max_kohm (worst of the six).
- **settle.** rh_top in normal mode (cal = 0, code 32); avdd ramps up in 0.5 us and the bias settles
  by 2 us. Two conversions, each a 62.5 ns track phase then a 250 ns hold phase (long, so that the
  final value is the settled one): held 2.4 V with the CDAC reset to 1.4 V (out recovers upwards),
  then held 1.4 V with it reset to 2.4 V (downwards). The CDAC connects t_nov = 4 ns after clk's
  falling edge at the port (the hold edge) and stays on for the rest of the hold phase. Prints, once
  for each direction (the row takes the worse): err_55ns_mv  |out(hold edge + 55 ns) - final|, final
  = out 240 ns after the hold edge t_settle_ns  last time |out - final| > 0.5 mV, from the hold edge
  sr_vus       slew rate of the recovery, between 75 % and 25 % of the jump that the CDAC causes
- **startup.** rh_bias with its real loads: nb feeds rh_ota, rh_trimdac and rh_lscmp, ok_h drives
  the bias_ok shifter (rh_lsdn). Prints t_bias_us: the last time after the ramp's end at which the
  reference current is more than 5 % from its design value, clamped at 0; 1000 if it never settles
  or settles outside 5..20 uA. The design value is the current 20..30 us after the ramp's end,
  cross-checked against the 5..20 uA bound so that a bias stuck at zero prints 1000. Also prints
  ifinal_ua and isup_ua (rh_bias supply, settled).
- **tah.** The whole IP on transistors (rh_top) with the trim logic rh_cal co-simulated beside it.
  Order (R1): dvdd and the clock first, rst_n released at 0.25 us, avdd absent until ta = 0.625 us
  and then ramping 0 -> vdd in tramp (1 us; a multiple of 125 ns), ending at te = ta + tramp.
  bias_ok and ready must stay low while avdd is absent (0.35..0.6 us). Then WAIT (code 32, normal
  mode: offset_raw_mv), the trim, and the loop closed again (ready), which must come 0.5 us before
  tconv = te + 4.875 us. vin = vref = 1.9 V until tconv (offset_mv at the end of the last hold phase
  before it), then four conversions with 1 V steps both ways: held 2.4 V with the CDAC reset to 1.4
  V, then held 1.4 V with it reset to 2.4 V, and so on. err_max_mv = worst |out 55 ns after the hold
  edge - vin at the hold edge|, the hold edge being clk's falling edge at the port. Sources and
  loads: vin through 1 kOhm, vref through 100 Ohm, clk and rst_n through kit buffers, rh_cal's
  outputs through kit buffers on dvdd, the CDAC a 2 pF cap_cmim behind a 3.3 V transmission gate
  with its reset gate, connected t_nov = 4 ns after the hold edge until the next track phase; the
  ADC samples only once ready is high.
- **trim.** Three copies of rh_top in unity gain (trk = 1, cal = 0), each with vin = vref = 1.9 V
  through its 1 kOhm source, the CDAC (2 pF behind its gate) on out, and one code driven through kit
  buffers. In unity gain out - vin is the input-referred offset, so the span from mid-code to each
  end is span_mv = |out(code) - out(32)| for codes 63 and 0 (printed twice), read at 3.5 us.
  trim_step_mv is the mean step. The offsets are read at 3.0 us as well, and trim_settle_uv is the
  worst change of the three between the two reads (row trim_settled, at most 10 uV).

## rh_cal through the OpenROAD flow
rh_cal synthesises to 133 cells (27 flops) and is placed in a 100 um core, the least that the
platform's power ring takes. The flow bench (flow/run.py, command bench flow) runs it to detailed
routing with both library corners and reads the routed timing at each corner with the 5 % derates.
- **The trk and trk_r gates had no timing check.** OpenSTA infers a clock-gating check only where a
  register follows the gate, and trk goes straight to a port, so a track flop that changed while clk
  was still high at the AND gate would have gone unseen. Fix: data checks from the gate's clock pin to
  its enable in flow/rh_cal.sdc, setup against the next rise and hold against the same fall. After
  routing they read 61.8 ns (setup, slow) and 0.27 ns (hold, fast).
- **The clock tree put two buffer levels ahead of the two gates.** The clock tree synthesis step
  treats the gates as a sink group of their own and built a root buffer and a leaf buffer for each,
  so clk's fall reached trk 0.52 ns after the port at the slow corner (1.08 V, 125 C, 5 % derate).
  tah's gate_open reads 2.57 ns at ss_hot against its 3 ns, with the bridges (0.10 ns) and a kit
  buf_2 standing in for this path. Fix: flow/post_cts.tcl removes those buffers, so the gates hang on clk itself. The path now
  takes 0.30 ns (AND gate 0.11 ns, output buffer 0.18 ns).
- **The routed path against the gate's own share.** A first row held flow.clk_trk_ns to a constant
  0.88 ns, taken from one commit's gate_open. tah now prints gate_path_ns, the time from rh_top's trk
  pin at dvdd/2 to the main gate's drive at vdd/2, and the goal clk_to_gate adds the worst of it over
  the corners to the routed clk-to-trk delay (at most 3 ns), so the bound follows the gate. In tah at
  tt (commit 41e0601's circuits) the bench's stand-in for rh_cal's path (bridges, d_cosim, the
  dac_bridge's 0.2 ns edge and the buf_2) takes 1.22 ns of gate_open's 1.67 ns and the gate 0.45 ns,
  so the stand-in is far slower than the routed 0.29 ns. The flow's slow corner is 125 C against
  tah's 85 C, so the routed figure errs on the long side.

## Benches
- **tah at ff_cold stopped with "timestep too small"** on the CDAC's reset-level source, first before
  the ramp (both CDAC switches off, the CDAC floating), then with the CDAC held in reset, then during
  the trim on a chain of series voltage sources. Cause: the bench's CDAC switch drives were fixed
  {vdd} pulses, so before the ramp the PMOS gates sat 3.6 V above an unpowered avdd, and the signal
  sources were three voltage sources in series with nothing else on their nodes. Fix: the ADC's switch
  drivers follow avdd (0..1 shapes scaled by v(avdd), as drivers powered from avdd would), and vin and
  the reset level are each one PWL source with times written from tconv.
- **offset_raw_mv read 17 mV for a part whose offset at code 32 is 0.5 mV.** It was sampled 0.5 ns
  into the CDAC switch's turn-off, whose charge kicks out. Fix: the sample is taken 3.5 ns before the
  end of the hold phase, clear of the CDAC's edge (likewise offset_mv).
- **A late ready voided err_max_mv but not offset_mv.** tah printed offset_mv before the check that
  sets both to 1000 when ready comes less than 0.5 us before the conversions. Found by the known-answer
  test of tah's measures (tests/test_measures.py, late ready); fix: offset_mv is printed after it.
- **The shifters' floating nodes stopped the simulator (F5).** abstol at 10 pA (in signoff's options)
  got ff_cold through, but the first full run (commit 6d0a04c's circuits) still lost 6 of 48 mismatch
  samples at tt to 'timestep too small' at node xdut.xlstrk.y, 1.2 ns after a clock edge with avdd
  absent. Cause, by reading the waveforms: with avdd at 0 the latch nodes of rh_lsup float, and MN1's
  falling gate kicks y below ground until its drain junction clamps it. Tried first: about 2 fF
  neutralisers (cap_cmim 1.2 x 1.2 um) from inb to y and from in to z; the failing sample then ran,
  but the second full run lost ff_cold at 10.4 us and one -40 C sample, and the trim bench's operating
  point at ss_cold no longer converged (the tiny cap_cmim, each with the kit's 55 mOhm series
  resistor, add stiff nodes that switch at every edge). Reverted. Fix: rh_cal holds trk low until the
  synchronised bias_ok is high, so no shifter input moves while avdd may be absent, and abstol is back
  to ngspice's default (section above).

## CI time: the extracted netlists
- **tah took 12.7 CPU-minutes a run** (tt, commit 4fbf866's circuits, 763 s; 52 runs in CI), where
  the CI budget leaves about 3. Magic extracts every gate finger as its own device: the trim DAC's
  64 unit columns of ten series elements came out as 676 devices and rh_ota as 162, 838 of the 929
  in tah's netlist, and ngspice's time per step grows with the device count (19.5 k accepted steps,
  3.2 iterations each).
- **Fix:** layout/merge.py merges fingers on the same four nets with the same length into one device
  with the summed width, junctions and finger count, as the schematic writes them, and keeps every
  extracted capacitor; make layout runs it on signoff's own extraction, and robin_hold.toml and
  crossings.toml simulate the merged netlists (rh_ota 24 devices, rh_trimdac 86). tah at tt, one
  thread: 207 s (reltol 1e-4), with the same figures as Magic's netlist (t_ready 4.1265 us, code 31, offset before
  and after trim 0.717 and 0.077 mV, err_max 0.189 mV, gate_open 1.671 ns, power 2.4985 mW). The kind
  analog configurations still simulate Magic's netlist.
- **Then ss_cold took 9.8 CPU-minutes** (587 s, merged netlists), three times tt, so the 52 runs
  still did not fit (the samples at -40 C were not timed on their own).
- **Fix:** tah alone runs at reltol 1e-3 (1e-4 in every other bench), and its conversions start two
  cycles earlier (tconv = te + 4.875 us, the ADC from two cycles before it). tah at tt: 126 s; ss_cold:
  367 s. Against reltol 1e-4 (same circuits, merged netlists): tt offset before trim 0.661 against
  0.717 mV, after trim 0.039 against 0.076 mV, err_max 0.187 against 0.190 mV, code 31 both; ss_cold
  0.343 against 0.377 mV, -0.193 against -0.172 mV, err_max 0.145 against 0.089 mV, code 31 both.
  The 20 to 60 uV are small beside the 1.5 mV and 2 mV limits. The trapezoidal method took 19 % less
  than gear at ss_cold but was not taken: gear is what every other run of the project used.
- **Then CI took 224 CPU-minutes** (commit 9685978, 58 minutes on 8 cores): tah's 16 samples at
  -40 C took 5.2 minutes each and the cold corners 7 to 9, against 2.5 to 3.6 at 27 and 85 C (wall
  time of each run in a loaded CI). At ss_cold tah took 9.9 k accepted steps at reltol 1e-3, 7.6 ms
  an iteration, against 2.7 ms at tt: the default sparse solver spends far longer on each step.
- **Fix:** tah selects KLU as ngspice's linear solver (option klu). The figures are the same to the
  printed digit (tah at tt and ss_cold at reltol 1e-3 and 1e-4: offsets, code, err_max, gate_open),
  and the time falls to 90 s for tah at ss_cold (reltol 1e-3; 367 s before) and 92 s at tt (126 s).
- **KLU everywhere was tried and dropped.** In every configuration (CI run of commit 002cec1) it cut
  the trim deck at ss_cold from 221 s to 22 s, but the loop bench's operating point failed at ss_cold
  (vcm 1.4 V and one more), so did the model bench's copy of it, and the start-up ramp of 100 us
  stopped at ok_h's trip at ff_cold (timestep too small at vref), which the default solver runs
  through. The other benches keep the default solver.
- **Result:** the CI run of commit e7fb0b3 took 164.2 CPU-minutes and 28 minutes of wall time on 8
  cores, the model, logic and flow benches and four faults included.

## The crossings (make crossings)
Runs: make crossings at commit 51147c5 (the blocks' short benches and tah at the seven crossings of
signoff/crossings.toml, rh_ota and rh_trimdac extracted, the rest schematic), recorded outside CI.
ff_hot is ff at 3.0 V and 85 C; ss_bcs_cold and ff_wcs_hot put the passives against the
transistors; a36_d108 is avdd 3.6 V with dvdd 1.08 V (sf, -40 C) and a30_d132 avdd 3.0 V with dvdd
1.32 V (fs).

| Crossing | lsup rise / skew (ns) | lsdn trip (V) | cmp_err (mV) | loop PM (deg) | settle err 55 ns (mV) | tah code, after trim (mV), err_max (mV), gate_open (ns) |
|---|---|---|---|---|---|---|
| ff_hot | 1.08 / 0.013 | 1.32 | 0.289 | 57.7 | 0.029 | 31, -0.318, 0.261, 1.74 |
| ss_bcs_cold | 1.23 / 0.003 | 1.70 | no value | no value | 0.032 | 31, -0.262, 0.124, 1.94 |
| ff_wcs_hot | 1.10 / 0.018 | 1.28 | 0.292 | 61.3 | 0.111 | 31, -0.243, 0.161, 1.74 |
| sf | 0.98 / 0.014 | 1.55 | 0.307 | 60.5 | 0.057 | 31, 0.006, 0.179, 1.70 |
| fs | 1.01 / 0.014 | 1.44 | 0.276 | 59.7 | 0.057 | 31, 0.113, 0.188, 1.66 |
| a36_d108 | 1.13 / 0.006 | 1.50 | 0.269 | 60.2 | 0.057 | 30, -0.216, 0.658, 1.94 |
| a30_d132 | 0.97 / 0.013 | 1.49 | no value | 59.9 | 0.059 | 31, -0.327, 0.205, 1.55 |

- Every row that ran is met (lsup within 2 ns, skew within 0.1 ns, PM above 55 deg, settling error
  within 0.5 mV, tah's error within 2 mV and its offset within 1.5 mV, gate_open within 3 ns), except
  cmp_err at sf, 0.307 mV against the 0.3 mV of the project's row, as at ss_hot in CI.
- **Then:** three operating points did not converge and the simulator stopped ("transient op failed,
  timestep too small"): loop and cmp at ss_bcs_cold, and cmp at a30_d132.
- **Rerun** (make crossings with CROSS_BENCHES="cmp loop settle tah", commit 1678b3e's circuits and
  decks, rh_ota and rh_trimdac extracted; lsup and lsdn from the run above, their blocks and decks
  unchanged): loop gives a value at every crossing (PM 57.3..61.0 deg, 57.9 deg at ss_bcs_cold, with
  noopiter) and settle's error is 0.012..0.114 mV. cmp reads 0.106..0.132 mV at six crossings,
  a30_d132 among them. tah trims to code 30..32 with 0.078..0.269 mV left after trim, err_max at most
  0.818 mV (ff_hot) and gate_open at most 1.94 ns, all within their rows. At ss_bcs_cold cmp gives no value: with KLU in the cmp deck its first
  unity-gain reading fails to converge (gmin and source stepping and the transient fallback), while
  the deck of commit 03ca12a, on the default solver, converged there (0.076 mV). Listed in
  signoff/pending (crossings).

## ok_h's trip on the 100 us ramp with KLU
- **Seen:** the startup bench at ff_cold with a 100 us ramp stopped at ok_h's trip with KLU
  ("timestep too small", trouble at vref, 75.64 us, avdd 2.72 V), while the default solver ran
  through it. Waveforms up to the stop showed za falling through MCP's threshold and zo just
  starting to rise, before okb or MH had moved, so the stop is in the gain stage's switching, not in
  the hysteresis loop.
- **Tried:** 37 fF from the divider's tap to vss (a 9 ns filter, so MH's step lands after the pair
  has switched). KLU then ran, but the default solver stopped at the same point. Caps of about 14 fF
  on h1 or on zo moved the stop between the solvers in the same way.
- **Fix:** XCZ, the power-up capacitor from za to avdd, doubled to 40 fF. It keeps za's power-up
  state (za follows avdd, "not ok") and slows za's fall at the trip to a few ns. The startup bench
  at the four corners, both ramps and both solvers (16 runs, copies of the bench's run decks) then
  ran without a stop, with t_bias_us unchanged within 10 ns, and ok_trip gives 2.729..2.732 V
  (was 2.726..2.728 V).
- **Run:** the whole IP on the 100 us ramp to 3.6 V at ff_cold, with KLU as tah sets it (`signoff sim
  signoff/robin_hold.toml tah_slow --corner ff_cold --at tramp=1e-4`, commit 41e0601's circuits,
  before rh_tgate's PMOS was widened; rh_ota and rh_trimdac extracted) runs through the trip: code
  32, offset before trim 0.350 mV and after it 1.143 mV, err_max 0.677 mV, ready 20.0 us before the
  ramp's end, gate_open 1.40 ns, 2.70 mW. The offset after trim is within the 1.5 mV, but it is the
  largest of the slow-ramp runs: the trim runs at about 2.75 V and the offset moves by about 0.8 mV
  as avdd climbs on to 3.6 V.

## Supply rejection (psrr bench)
The psrr deck holds rh_top in unity gain in track mode (vin = 1.9 V through 1 kOhm, the CDAC on out,
the mode inputs through kit buffers on dvdd) and runs an AC sweep with 1 V on avdd, then on dvdd.
At tt (commit 41e0601's circuits, rh_ota and rh_trimdac extracted) avdd to out reads 92.4 dB at DC,
33.4 dB at 1 MHz and 13.3 dB at 10 MHz. The Miller OTA's PMOS second stage couples avdd to out through
Cc above the dominant pole, so the rejection falls 20 dB a decade from about 1 kHz (89.8 dB at 1 kHz, 73.3 dB at 10 kHz). dvdd reaches out
only through the shifters' latched inputs, and the linearised circuit gives more than 190 dB there,
which is the simulator's floor rather than a figure.

## The trim on a slow supply ramp (F1, C1)
- **Seen:** make slow_ramp (tah with avdd ramping 0 -> 3.3 V in 100 us, tt, commit ecf0d5e's
  circuits): bias_ok rose at about 2.6 V, the trim ran while avdd climbed from 2.65 to 2.87 V, and the
  part settled on code 40 where the 1 us ramp gives 30: 5.96 mV after trim, err_max 5.69 mV. The
  reference then followed avdd (F1), and ok_h's trip sat where the OTA did not yet work (C1).
- **Fix:** the benches' reference follows avdd up to 1.9 V and is flat from there, and ok_h trips
  where 0.70 avdd exceeds vref (section on ok_h's trip).
- **Runs:** make slow_ramp (tah_slow, tt, 100 us ramp, reltol 1e-4, commit 562fd26; rh_ota and
  rh_trimdac extracted, the rest schematic), recorded outside CI:

  | Ramp to | Code | Offset before trim | After trim | err_max | ready | gate_open | Power |
  |---|---|---|---|---|---|---|---|
  | 3.0 V | 31 | 0.403 mV | -0.270 mV | 0.170 mV | 5.0 us before the ramp's end | 1.60 ns | 2.21 mW |
  | 3.6 V | 31 | 0.430 mV | 0.413 mV | 0.061 mV | 20.0 us before the ramp's end | 1.70 ns | 2.80 mW |

  Both trims end on the code of the 1 us ramp, within the 1.5 mV and 2 mV limits, with ready long
  before the 15 us allowed. In both the trim starts while avdd still climbs, at about 2.75 V
  (cal rises at 92.1 and 77.1 us).
## The real-number model (model/rh_tah.sv)
The model holds three states: the hold node, the first stage as a Miller integrator, and out. In
unity gain, with e = hold + vos + lsb (code - 32) - out:

- d integ/dt = 2 pi gb e - (2 pi gb / a0) integ, limited to +-sr_int
- d out/dt = 2 pi p2 (integ - out) + (p2 / z1) d integ/dt, limited to +sr_up and -sr_dn
- at the CDAC's connection out jumps to (cout out + cload cdac) / (cout + cload); integ keeps its value

Each 10 ps step is a Heun (trapezoidal predictor-corrector) update of these equations. The hold node
follows vin or vref through 1 kOhm plus ron onto chold and takes ped at each gate's opening. In trim
mode the comparator decides on hold + vos + lsb (code - 32) - lsb / 2 - vref + vth_cmp when trk_r
falls (the half-LSB unit on ml moves the balance down by half a step), and cmp shows it t_bit later.

The model bench (`python3 -m model.bench`, bench model) runs its own copies of the loop, settle, cmp,
trim and gate decks on transistors at the corner, with the extracted rh_ota and rh_trimdac ahead of the
parents. It fits a0, gb, p2 and z1 to the in-loop T(s) at vcm 1.9 V over 0.1 to 3 times the loop's
ugf, and takes sr_up, sr_dn, cout, ped and vos from the settle deck's first two conversions (1 V each
way). lsb is the trim deck's trim_step_mv, vth_cmp and t_bit are the cmp deck's cmp_vth_mv and read
instant at rh_cal's decision, and ron and chold come from the gate deck. It then fits sr_int so that
the model's first overshoot after the upward step equals the transistors'. The agreement
(dt_settle_ns) is scored on two further conversions of the settle deck's copy, 0.7 V steps at other
levels (held 2.3 V from a 1.6 V reset, then 1.5 V from 2.2 V), to which no parameter is fitted. Only
ok_rise, ok_hyst and cload are design figures.

The table below is the earlier bench, which took lsb, t_bit, vth_cmp, ron and chold as typical-corner
constants and scored the same steps that it had fitted. The bench as it stands now is in "The trim
comparator at rh_cal's own instant".

Model bench at the four corners (commit b947064's bench, circuits of 562fd26, rh_ota and rh_trimdac
extracted, one run each with `signoff sim ... model --corner C -j 1`; the CI run of commit 51147c5 gave
dt_settle_ns 1.56..2.97 ns and p2 / gb 1.87..2.14):

| Corner | t_settle model, up / down (ns) | transistors, up / down (ns) | dt_settle_ns | gb (MHz) | p2 / gb | z1 (MHz) | sr_up / sr_dn / sr_int (V/us) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 23.74 / 30.25 | 22.02 / 31.02 | 1.73 | 52.5 | 2.00 | -483 | 383 / 134 / 44.1 | 108 |
| ss_hot | 28.20 / 29.29 | 25.81 / 31.12 | 2.39 | 41.9 | 2.10 | -494 | 238 / 122 / 44.0 | 84 |
| ss_cold | 28.43 / 31.92 | 25.47 / 34.89 | 2.97 | 41.5 | 2.14 | -437 | 269 / 84 / 28.4 | 261 |
| ff_cold | 24.26 / 26.94 | 22.71 / 27.86 | 1.56 | 66.2 | 1.87 | -517 | 532 / 143 / 43.4 | 171 |

Almost all of the CPU time is the settle deck on transistors; the model's eleven runs in Icarus take
about 15 s. The half-Cc fault (tests/faults/half_cc.patch, tt) leaves dt_settle_ns at 1.93 ns, since
the model follows the changed circuit, but gb reads 103 MHz, p2 / gb 0.78 and sr_int 99 V/us.

We noted the following on the way:

- **The output's slew is not Itail / Cc.** The settle deck's sr_vus reads 383 V/us up and 134 V/us
  down at tt, against Itail / Cc of about 74 V/us. The CDAC's charge barely changes the Miller
  capacitor's charge, so the second stage pulls out back on its own (down at the sink's 560 uA). The
  model therefore limits out's rate by sr_up and sr_dn, and the integrator's by sr_int.
- **sr_int from the track phase left the model 6 ns late.** Taking sr_int as out's steepest slope
  while it tracks the 1 V input step (69 V/us at tt) gave a first overshoot of 97 mV against 75 mV on
  transistors and a model settling time of 28.1 ns against 22.0 ns. During the recovery part of the
  tail current charges mr as well as Cc. Fix: sr_int is fitted to the overshoot (44 V/us at tt),
  which leaves 1.7 ns.
- **z1 was read 2 pi too far out.** The fit divided the zero by 2 pi gb where the model uses
  2 pi z1, so z1 read -3.03 GHz for -483 MHz at tt. A known-answer test of three zeros covers it.
- **The trim deck's operating point falls back to a transient one at ss_cold** (11 CPU-minutes
  before we stopped it). The bench took vos from the settle step and kept lsb at the tt value of
  benches/trim.sp (0.646 mV). The trim deck now reads its offsets after a supply ramp (22 s at tt,
  221 s at ss_cold), and the model bench runs a copy of it with KLU at each corner.
- **The logic bench's trim cases missed the centre by half an LSB.** The first model decided without
  the half-LSB unit, so 17 of 48 cases left more than half an LSB plus vth_cmp (code 30 left
  -0.770 mV at 27 C). Fix: the decision includes -lsb / 2, and the replica's pedestal lands in the
  same block, so their order is fixed. All 48 cases pass.
- **An unknown bias_ok left the gates unknown.** The logic bench's ok_unknown case (bias_ok at X for
  one clock period) drove trk to X for a whole track phase, against rh_cal's own rule that an unknown
  bias_ok restarts like a low one: the gate flops computed ok_s && ..., which is X. Fix: the gate flops
  take the else branch, all three low, unless ok_s is 1.

Known limits: the downward step's undershoot is 130 mV on the model against 194 mV on transistors
(tt), and the settling time can jump by half a ring period where an extremum of the ring sits near
0.5 mV (R12). vth_cmp, t_bit, ok_rise, ok_hyst, chold and ron are design figures, not fitted.

## Tracking a moving input (sine bench, rh_tgate)
Runs: the sine bench (benches/sine.sp, signoff sim, `make sine_sweep`) and the pedestal bench, rh_ota
and rh_trimdac extracted, the other blocks schematic. "Before" is the 5.5 um PMOS of commit 6199351
with this commit's benches; "now" is this commit's circuits.

The sine bench is tah with a moving input. Power-up, trim by rh_cal, sources and CDAC are those of
tah. From tconv (6.5 us) vin is 1.9 + 0.5 sin(2 pi f (t - tconv)) with f = M / 64 x 8 MHz, M odd, so
the 64 samples hold M whole periods at 64 distinct phases. out is read 55 ns after each of the 64
hold edges that follow tconv (clk's fall at the port). During each track phase the CDAC is reset to
the far end of 1.4..2.4 V from the value held next (1.4 V for a sample above 1.9 V, 2.4 V below), so
every conversion starts 0.5 to 1 V away, against the signal. The deck writes sine_record.txt (hold
time, out, f) only if ready rose 0.5 us before tconv; otherwise the fit has nothing to read and fails.

model/sinefit.py fits x = A cos(wt) + B sin(wt) + C at the known w, the three-parameter least-squares
fit of IEEE Std 1241, and prints:

| Figure | Meaning |
|---|---|
| sinad_db | 20 log10((sqrt(A^2 + B^2) / sqrt 2) / rms residual) |
| sfdr_db | fitted amplitude against the largest bin of the residual's DFT (peak amplitudes) |
| enob | (sinad_db - 1.76) / 6.02 |
| amplitude_v, offset_v, resid_rms_uv | the fit |
| spur_bin | bin of the largest spur (2M for the second harmonic, folded above N/2) |

In a coherent record the fit removes exactly the carrier's bin and DC, so the residual's DFT holds
the spurs and nothing else. The fit refuses a record that holds no whole number of periods (1e-4 of
a period, leakage below -80 dBc), an M that shares a factor with N, a record whose largest tone is
not in bin M, and one whose residual falls by half when the frequency is left free (the
four-parameter fit of the same standard), which marks a record at another frequency. Note that
ngspice's devices are silent in transient, so the figures hold distortion and settling only. The
hold-phase noise of the noise bench (145..193 uVrms over the corners) adds to the residual in rms.

- **SINAD fell 20 dB a decade from 0.125 MHz (before).** Sine bench at tt, before: 69.98, 62.26,
  55.14, 48.59 and 42.41 dB at M = 1, 3, 7, 15, 31 (0.125..3.875 MHz); the residual was the second
  harmonic (bin 2M) within 0.2..0.4 dB. Cause: the gate's Ron rose from 0.99 to 1.54 kOhm across
  1.4..2.4 V at tt (pedestal bench), so the hold node's lag tau(v) = (Rs + Ron(v)) Ch follows the
  signal. The held error tau(v) dv/dt then carries k Ch A^2 w sin(2wt) / 2, with k = dRon/dv. Hand
  figure: k = 0.68 kOhm/V (a least-squares line through a DC sweep of rh_tgate alone, tt), Ch =
  1.65 pF, A = 0.5 V, f = 0.375 MHz give 0.33 mV, -63.6 dBc, against -62.7 dBc simulated. The same
  lag model on the gate's DC Ron(v) curve (hand-run sweep, 1.4..2.4 V in 50 mV steps) gives 62.7 and
  42.5 dB at tt for M = 3 and 31 against 62.26 and 42.41 dB from the bench, and 58.4 dB at ss_cold
  for M = 3, under the 59 dB row.
- **Fix: a wider PMOS.** The NMOS sets Ron at 1.4 V and the PMOS at 2.4 V, so a wider PMOS flattens
  Ron. The lag model over the PMOS width (NMOS 2.5 um kept) gave, at tt, M = 31: 42.5 dB at 5.5 um,
  52.6 dB at 8 um, 55.4 dB at 8.5 um, 58.6 dB at 9 um; at the slow corners 45..47 dB from 8 um up,
  where the mid-range bump of Ron (both devices weak near 2 V) takes over from the slope. The
  pedestal bench (signoff sim on copies of the project with the width changed, four corners,
  dummies kept at 0.64 x) bounded the width: 8 um missed
  pedestal_after_trim at ff_cold (0.509 mV) and 9 um at ss_cold (0.515 mV); 8.5 um with a 5.4 um
  dummy meets it at all four. Ron is now 0.94..1.07 kOhm over 1.4..2.4 V at tt and at most
  1.69 kOhm (ss_hot), well inside the path's 3 kOhm.
- **The pedestal with rh_ota on the hold node.** The pedestal bench loaded each hold node with a
  stand-in input device (w 20 um, 60 uA tail) where rh_ota's M1 is 36 um in four fingers at 70 uA.
  It now holds four copies of rh_top (section "How the benches measure"). Before, with the real
  load (the bench's first version, from an operating point): pedestal_after_trim 0.342 mV tt, 0.399 ss_hot, 0.402 ss_cold, 0.686 ff_cold (0.31, 0.39,
  0.33 and 0.575 with the stand-in).
- **Four rh_top copies had no operating point at ss_hot.** Dynamic and true gmin stepping, source
  stepping and the transient operating point all failed (the third copy and the trim-mode copy each
  converged alone); nodesets on every shifter latch made it fail at ss_cold too. Fix: the bench
  powers up as tah does (dvdd, then avdd in 0.5 us with vref and the inputs following it, the hold
  edge at 1.2 us), with KLU and a step of at most 1 ns. A first power-up with the bench's 0.05 ns step
  as its only limit ran over 6 CPU-minutes at ss_cold and was stopped; now about 1 CPU-minute a corner.
- **The fit refused a good record.** At M = 15 it read 14.999998 periods and failed the first
  coherence test (1e-6 of a period): the deck reads each hold edge by interpolation, a few fs apart.
  Fix: 1e-4 of a period, and a test with 20 fs of jitter on the hold times.
- **The trim lands half a step away with the wider gate.** tah at tt (this commit's circuits, no
  mismatch) trims to code 32 and leaves 0.415 mV after trim, err_max 0.567 mV, gate_open 1.676 ns,
  power 2.499 mW; the 5.5 um gate gave code 31, 0.04..0.08 mV and 0.187 mV. Cause: the larger PMOS
  charge differs more between the trim mode (rh_ota a comparator, the replica sampling) and the
  normal mode (rh_ota a follower). The pedestal bench's ped_trim_max_mv, what the trim leaves, rose
  from 0.288 to 0.471 mV at tt (0.42..0.52 mV over the corners). Both tah rows and the residual
  offset row keep their margin, but the trim's budget for the pedestal is now about half a step.

Results, this commit's circuits (make sine_sweep, one core a run):

| f (MHz) | M | tt SINAD / SFDR (dB) | ss_hot SINAD / SFDR (dB) | ss_cold SINAD / SFDR (dB) |
|---|---|---|---|---|
| 0.125 | 1 | 71.68 / 73.23 | 67.95 / 69.26 | 66.38 / 68.83 |
| 0.375 | 3 | 70.53 / 73.21 | 63.04 / 64.89 | 62.69 / 64.90 |
| 0.875 | 7 | 67.17 / 69.02 | 56.63 / 58.70 | 56.84 / 57.91 |
| 1.875 | 15 | 61.89 / 62.76 | 50.26 / 52.35 | 50.65 / 51.42 |
| 3.875 | 31 | 56.04 / 56.58 | 44.20 / 46.19 | 44.77 / 45.37 |

ENOB at 0.375 MHz is 11.4 at tt and 10.1..10.2 at the slow corners. Each run took 3.8 to 5 CPU-minutes
and each corner's five runs 23 to 24 CPU-minutes (user time of make sine_sweep_tt, _ss_hot, _ss_cold),
so the row sine_sinad adds about 5 CPU-minutes to CI. The bench keeps tah's reltol 1e-3 and KLU: at
reltol 1e-4 the tt run at 0.375 MHz gave 70.37 dB SINAD and 72.54 dB SFDR (70.53 and 73.21 dB at
1e-3) in 8.3 CPU-minutes, so the tolerance does not limit the figure. tah at ss_hot (no mismatch)
gives gate_open 2.121 ns (2.114 ns with the 5.5 um gate in CI), code 32, 0.194 mV after trim and
err_max 0.579 mV.

The effective resolution bandwidth, where SINAD falls 3 dB below its value at 0.125 MHz (interpolated
on a log frequency axis), is about 0.6 MHz at tt, 0.25 MHz at ss_hot and 0.31 MHz at ss_cold (0.19 MHz
at tt before). Above it SINAD falls about 19 dB a decade and the residual is the second or third
harmonic: the lag (Rs + Ron(v)) Ch still follows the signal. At ss_hot Ron falls 0.40 kOhm/V
across the range (DC sweep of rh_tgate alone), and with Ch = 1.81 pF (cap wcs, with the wire and the
OTA's input) the hand figure k Ch A^2 w / 2 gives 2.2 mV at 3.875 MHz, -47.1 dBc, against a second
harmonic of -46.2 dBc from the bench. At ss_cold the slope is near zero and Ron's bump of 0.45 kOhm
near 2 V gives the third harmonic (bins 3M folded). A gate whose Ron does not follow the signal
(bootstrapped) is the remedy and is not part of this design; the datasheet gives the curve.

0.5 mV (R12). ok_rise, ok_hyst and cload are design figures, not fitted.

## The trim comparator at rh_cal's own instant, and the model's parameters per corner
Runs: `signoff sim signoff/robin_hold.toml BENCH --corner C -j 1` for cmp, trim, gate, model and logic,
and `signoff sim signoff/crossings.toml cmp` at ss_bcs_cold and a30_d132, this commit's circuits and
decks, rh_ota and rh_trimdac extracted (fingers merged), the other blocks schematic. The machine was
shared (load average about 9 on 8 cores), so the CPU times scatter by up to 30 % between repeats of a
deck.

rh_cal decides each bit on cmp_s, the value that its two-flop synchroniser took at the second rising
clk edge after trk_r fell: trk_r falls with clk, the first flop takes cmp 62.5 ns later and the
second one 125 ns after that, and the decision at count = BIT_CYCLES - 1 reads the second. The
comparator therefore has 187.5 ns, not 62.5 ns. The cmp bench now reads cmp at 186.5 ns and at
61.5 ns after the port's trk_r edge (1 ns early for rh_cal's clk-to-trk_r delay and the flop's setup,
as before) and prints both thresholds.

We noted the following on the way:

- **The trim-mode operating point stopped the simulator at ss_bcs_cold** (gmin and source stepping
  failed, the transient op ran instead), with node sets on every shifter latch and on the bias
  (running, bias_ok high) as well. The unity-gain operating points converged in the same run. A
  transient that started in normal mode with the CDAC already released to its reset level still
  fell back to the transient op. Fix: every transient starts from the unity-gain operating point
  with the CDAC on out, the very circuit whose operating point converged, and enters trim mode 1 ns
  in, as rh_cal enters it (the CDAC released at the same time). The transients cost about 40 % more
  CPU than when they started from the trim-mode operating point (tt).
- **The threshold moved by tens of uV with the search.** The model bench's copy (a wider step
  between trials) read vth_cmp 6..67 uV from the bench's own at the same corner (ff_cold: -0.296
  against -0.229 mV). The deck took d = v(hold) - v(vref) at the read instant, but once the comparator
  has decided, the hold node is kicked by up to about 2 mV by then (ff_cold), and the kick depends on
  how early the decision came. We did not probe the path; mr's rail-to-rail swing through M1's
  gate-drain capacitance is the likely one. Fix: d is read 3 ns after the step, before the
  comparator moves; the bisection itself runs over the step and is not affected. With it the copy
  reads within 2..9 uV of the bench (its resolution is 32 uV), and every threshold moved by
  37..97 uV (below). The figures of cmp_centred in signoff/pending (0.292..0.331 mV at the first
  edge) carry this error.
- **The trim deck's offsets do not move between 3.0 and 3.5 us** at any of the four corners:
  trim_settle_uv reads 0 uV, since the solution is static from well before 3 us. The figure and its
  row (trim_settled, at most 10 uV, 1.5 % of a trim step) stay, so that a change of the ramp or the
  bias that leaves the offsets moving is caught. The trim bench took 20, 17, 216 and 211 s at tt,
  ss_hot, ss_cold and ff_cold, and its span_mv and trim_step_mv are those of the earlier deck.

cmp bench at the four corners (row cmp_centred, at most 0.3 mV):

| Corner | ug_off_mv | cmp_thr_mv, at 186.5 / 61.5 ns | cmp_err_mv | cmp_first_err_mv | cmp_thr_diff_mv | Transients | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | -0.214 | -0.101 / 0.035 | 0.112 | 0.249 | 0.136 | 17 | 184 |
| ss_hot | -0.222 | -0.121 / 0.062 | 0.101 | 0.284 | 0.183 | 18 | 242 |
| ss_cold | -0.189 | -0.104 / 0.090 | 0.085 | 0.278 | 0.194 | 18 | 479 |
| ff_cold | -0.216 | -0.084 / 0.021 | 0.132 | 0.238 | 0.105 | 17 | 261 |

With d read at the decision instant (the deck before the second fix) cmp_err_mv was 0.157, 0.139,
0.122 and 0.229 mV and cmp_first_err_mv 0.293, 0.329, 0.333 and 0.289 mV at tt, ss_hot, ss_cold and
ff_cold. The crossings converge now, with no transient op and no timestep error:
cmp_err_mv 0.076 mV and cmp_first_err_mv 0.216 mV at ss_bcs_cold (18 transients, 483 s), 0.094 and
0.249 mV at a30_d132 (17 transients, 154 s).

The thresholds at the two reads differ by 0.11..0.19 mV, the later one always lower and nearer the
unity-gain balance. Both are met at every corner, so the decision that rh_cal takes and the one a
first-edge read would take agree within the row's 0.3 mV. The longer integration has a cost
elsewhere: each bit now compares a sample of vref taken 187 ns earlier, so the datasheet's reference
slew of 1 mV/us adds up to 0.19 mV to the residual after trim.

The model bench takes every parameter but ok_rise, ok_hyst and cload from its own runs at the
corner: lsb from the trim deck, vth_cmp (signed, cmp_vth_mv) and t_bit (the read instant) from the
cmp deck, ron and chold from the new gate deck (rh_tgate and rh_hold alone). Its cmp copy reads
rh_cal's instant alone, 1 mV either side of the balance to 32 uV (eight transients), and its settle
and trim copies run with KLU, which converged at the four corners and gave the trim step to the
printed digit of the trim bench (0.54411 mV at ss_cold). The parameters are fitted on the settle
deck's two 1 V conversions, and dt_settle_ns is scored on two further 0.7 V conversions (held 2.3 V
from a 1.6 V reset, then 1.5 V from 2.2 V) that no parameter was fitted to. dt_fitted_ns, the same
difference on the fitted conversions, is printed beside it.

| Corner | dt_settle_ns (scored) | model / transistors, scored up and down (ns) | dt_fitted_ns | lsb (mV) | vth_cmp (mV) | ron (kOhm) | chold (pF) | gb (MHz) | p2 / gb | sr_up / sr_dn / sr_int (V/us) | CPU (s), earlier bench |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.12 | up 23.36 / 22.24, down 23.84 / 24.79 | 1.73 | 0.646 | -0.114 | 1.24 | 1.650 | 52.5 | 2.00 | 383 / 134 / 44.1 | 228, 108 |
| ss_hot | 1.47 | up 27.68 / 26.21, down 27.97 / 29.07 | 2.39 | 0.724 | -0.100 | 2.02 | 1.809 | 41.9 | 2.10 | 238 / 122 / 44.0 | 222, 84 |
| ss_cold | 2.15 | up 27.89 / 25.74, down 29.40 / 30.98 | 2.97 | 0.544 | -0.094 | 1.53 | 1.808 | 41.5 | 2.14 | 269 / 84 / 28.4 | 313, 261 |
| ff_cold | 1.55 | up 23.58 / 22.03, down 24.86 / 25.49 | 1.56 | 0.614 | -0.138 | 0.68 | 1.490 | 66.2 | 1.87 | 532 / 143 / 43.4 | 237, 171 |

t_bit is 186.5 ns at every corner. A first set of runs on a less loaded machine (the deck before the
second fix, the same work) took 180, 196, 304 and 232 s. The model bench is over 1.3 times the
earlier bench at every corner but ss_cold (1.2): the cmp copy alone costs 76..190 s, and the settle
copy's two scored conversions about 15 s. Under KLU the settle copy's four conversions take 69..89 s
at every corner and the trim copy 13..17 s (the trim bench takes 216 s at ss_cold without it), which
is why ss_cold stays inside.

The parameter files of the logic bench
(tests/cases/rh_tah_*.txt) now carry t_bit 186.5 ns and the signed vth_cmp of the cmp bench at tt,
ss_hot and ss_cold, so rh_cal is checked against a comparator that answers 1 ns before its
synchroniser's second edge. The logic bench gave 0 failures and 0 unknowns after reset (405 s).

## The compensation path's wiring, and which zero is z1
The compensation branch mr - Scc - cx - Rz - cz - Cc - out carries about 228 Ohm at tt (Rz + Ron(Scc)),
and the extraction is capacitance only, so the wiring's resistance is never simulated. It is therefore
drawn wide and summed from the drawn geometry by `compensation_path()` in layout/rh_layout.py, with the
kit's extraction figures (9 Ohm a via1..via4 cut, 2.2 Ohm a TopVia1, 17 Ohm a contact, 110 mOhm/sq on
Metal1, 88 mOhm/sq on Metal2..5, 18 mOhm/sq on TopMetal1 from the kit's ITF). The path is counted from
the mr trunk to the out trunk, less Scc's channel and Rz's body with its heads, which the kit's models
hold. tests/test_layout_path.py fails when it exceeds 5 % of Rz + Ron(Scc) and checks that the built
GDS holds every cut the sum counts.

The layout as drawn now:
- Scc sits at the right end of the switch row, which is aligned with the mirror row's right end, so
  cx and mr take the two top tracks (2 um wide, a column of five via1 cuts at each diffusion).
- Rz lies just outside the well with its cx head on Scc's cx track (a 4 x 4 via1 array).
- Rz's cz end rises through a 3.2 um stack of 6 x 6 via1..via4 arrays and 3 x 3 TopVia1 cuts to a
  TopMetal1 strap that runs onto Cc's top plate.
- Cc's bottom plate leaves through a 3.2 um Metal5 tab (6 x 6 via4) to the out trunk, now the last
  trunk and 2 um wide, with a 4 x 6 via3 array. The mr trunk is 2 um wide with a 4 x 4 via2 tap.

| Compensation path, mr trunk to out trunk | Commit 6199351 | This commit |
|---|---|---|
| Wiring, computed from the drawn geometry | about 168 Ohm | 6.6 Ohm |
| Cuts in series | 14 single via1..via4 cuts and one TopVia1 (128 Ohm) | arrays of 16 to 36 cuts |
| Share of Rz + Ron(Scc) at tt | about 74 % | 3.0 % |

The 168 Ohm was tallied by hand from the old geometry with the same figures; the script sums only the
new one. Rz is re-sized against the wiring: rppd w=2u l=1.05u reads 170.7 Ohm at tt (hand-run op of
the kit model; l=1.1u read 177.1 Ohm), so Rz + Ron(Scc) + wiring stays at 228 Ohm.

Which zero is z1. ota_pz runs its AC sweep three times: as built, with Rz's body halved (its length
altered in the deck, 171 to 103 Ohm at tt), and with the CDAC switch's resistance about halved (100 Ohm
in parallel). model/poles.py fits each sweep and names each zero below 100 GB by the run that moves
it. The compensation's zero is the first one that shifts by 10 % or more with Rz and five times as far
as with the load. The load's zero is the first one that shifts by 10 % or more with the load and
further than with Rz, since the compensation branch also loads the output. compensation_z1 reads the
first, z_load_gb prints the second, and no zero that follows Rz fails the row (z1_gb = 0).

Runs: ota_pz at the four locked corners and three vcm, rh_ota and rh_trimdac extracted, this commit's
circuits. z1 is in the right half plane everywhere and shifts 19..22 % with Rz and under 0.1 % with the
load. The first zero in either half plane (the row's reading before) is listed for comparison.

| Corner, vcm | GB (MHz) | p2 / GB | z1 / GB | Load's zero / GB (shift) | First zero / GB |
|---|---|---|---|---|---|
| tt 1.4 | 51.1 | 2.57 | 14.8 R | none named | 11.0 L |
| tt 1.9 | 52.5 | 2.42 | 14.4 R | none named | 11.2 L |
| tt 2.4 | 53.3 | 2.37 | 14.1 R | none named | 10.5 L |
| ss_hot 1.4 | 40.9 | 2.63 | 17.0 R | none named | 11.6 L |
| ss_hot 1.9 | 42.1 | 2.39 | 16.4 R | 9.00 L (43 %) | 9.00 L |
| ss_hot 2.4 | 42.4 | 2.50 | 16.0 R | 10.1 L (25 %) | 10.1 L |
| ss_cold 1.4 | 40.3 | 2.80 | 16.1 R | 33.0 L (44 %) | 13.0 L |
| ss_cold 1.9 | 41.6 | 2.48 | 15.6 R | 10.2 L (33 %) | 10.2 L |
| ss_cold 2.4 | 42.3 | 2.59 | 15.2 R | 12.8 L (10 %) | 12.8 L |
| ff_cold 1.4 | 64.3 | 2.46 | 13.3 R | none named | 10.0 L |
| ff_cold 1.9 | 66.1 | 2.35 | 12.9 R | none named | 10.0 L |
| ff_cold 2.4 | 67.4 | 2.25 | 12.6 R | none named | 10.0 L |

compensation_z1 (at least 10 GB) is met at every corner and vcm at 12.6 GB and more, and
compensation_p2 (at least 2.2 GB) at 2.25 GB and more (ff_cold, vcm 2.4 V). The left-half-plane zero
near 10 GB at tt and ff_cold moves with neither run by 10 %, so it is named by neither. In the same
commit the loop bench gives PM 59.5..60.9 deg at tt, 61.8..63.0 at ss_hot, 61.7..63.1 at ss_cold and
57.1..58.7 at ff_cold, with DC gain 79.3 dB and more (ss_hot, vcm 2.4 V). The settle bench gives
err_55ns_mv 0.058 (tt), 0.12 (ss_hot), 0.083 (ss_cold) and 0.022 mV (ff_cold), and 34.9 ns to settle
within 0.5 mV at worst (ss_cold).

We noted the following on the way:
- **The operating point of ota_pz failed after the redraw.** With the new extraction Sparse 1.3 took
  a pivot near zero and ran into NaN from the first iteration (tt, vcm 1.9 V), and each fix for one
  run missed another: KLU failed at vcm 2.4 V, 10 GOhm from every node to ground let ss_hot converge
  but gave the old extraction an operating point with out at 2.99 V, pivtol 1e-10 missed an altered
  run at tt, and pivrel 1e-2 one at ff_cold (vcm 1.4 V). Fix: pivrel 1e-2, and no altered device of
  the kit's OSDI models other than Rz's length (below); with both, all 36 operating points of the four
  corners converged without a fallback. The solution stays sensitive to the netlist's order: a change
  of any block's netlist should be followed by the four corners of ota_pz. pivtol 1e-10 on top of
  pivrel doubled the CPU time at tt and ss_hot.
- **Altering m of the kit's rppd, or mult of the CDAC switch, left no operating point.** Rz's m gave
  NaN from the first iteration at tt (vcm 1.9 V), and the switch's mult failed once at tt (vcm 1.4 V),
  while the same circuit solved as drawn. Fix: the deck alters Rz's length and switches a linear
  100 Ohm across the CDAC switch.
- **Magic numbers its devices anew.** Rz was X142 before the redraw and X53 after it, so a deck could
  not name it. Fix: layout/merge.py names a resistor between two named nets by them (Xrppd_cx_cz).
- **The first naming rule called the load's zero the compensation's.** With a shift twice that of the
  other run, the 11.1 GB left-half-plane zero at tt (vcm 2.4 V), which moved 12.5 % with Rz and 4.5 %
  with the load, was named z1, while the right-half-plane zero at 14.4 GB moved 26 % and 0.0 %. Fix:
  five times, and the load's zero only needs the larger shift. A known-answer test covers a zero that
  moves with both runs.
- **A failed sweep kept the old plot.** When an altered run's operating point failed, ngspice left the
  previous plot current and the deck wrote its response again, so the Rz and load files were equal.
  model/poles.py now rejects equal sweeps and an altered run whose gain at 1 Hz differs from the
  nominal one by more than 1 %.

Open: ota_pz takes 34 (tt), 36 (ss_hot), 74 (ss_cold) and 47 (ff_cold) CPU-seconds, three vcm each,
against 17 at tt before, mostly for its three sweeps. The load run's 100 Ohm moves the load's zero by 10 % or more only at ss_hot and
ss_cold, so tt and ff_cold print no z_load_gb.

## Operating points that reached NaN, and the CPU budget
- **Seen:** after rh_ota's compensation path was redrawn, the cmp bench's operating point at ss_hot (a
  locked corner) failed, and so did the model bench's copy of it: the plain Newton start from zero
  reached NaN on its first iteration, and gmin stepping, source stepping and the transient fallback
  then all started from that state and failed too ("trouble with node vin"). The loop bench at the
  ss_bcs_cold crossing failed the same way, also with node sets taken from a converged transient at
  that crossing, with a larger pivot threshold and with KLU. Removing any of several blocks, or a
  5 fF wire load, moved the failure between corners, so it depends on the netlist and its order
  rather than on one device.
- **Fix:** `option noopiter` in the loop and cmp decks, so their operating points start with gmin
  stepping. The cmp bench reads the unity-gain balance at the start of a short transient (0.5 ns),
  whose own operating point converges where the op command did not with KLU. As a global option in
  the configuration noopiter broke ota_pz at tt and the start-up ramp at ff_cold, so it is not
  global. ota_pz keeps its pivot threshold (pivrel 1e-2).
- **Runs** (signoff sim at the four corners, this commit's circuits, rh_ota and rh_trimdac
  extracted): loop, cmp, ota_pz, model and model_loop give a value at every corner; the loop bench at
  ss_bcs_cold gives PM 57.9 deg, and cmp converges at ss_bcs_cold and a30_d132.
- **CPU.** The first whole run of robin_hold.toml with the sine bench, the pedestal bench on rh_top,
  the cmp bench at two read instants and the model bench's cmp, trim and gate copies took 220.6
  CPU-minutes (41 minutes on 8 cores, with make crossings running beside it), over the 180 for the
  whole of CI. Most of the rise was the cmp bench (26 minutes), the model bench (about 17) and the
  half-Cc fault, which ran the whole model bench again at four corners (about 17).
- **Fix:** KLU in the cmp, trim and settle decks (cmp at ss_cold 121 s and trim 16 s, against about
  480 s and 216 s, with the same figures to the printed digit), and the model's poles alone in a
  bench of their own, model_loop (the loop deck and the fit, about 15 s a corner), which row model_p2
  reads, so that the half-Cc fault reruns only that. The model bench also read any "failed" in its
  logs as a failed run, including a gmin step that failed before source stepping completed; it now
  fails on errors, a stopped time step or the transient fallback.

## Power-down and re-trim in rh_cal
rh_cal has two mode inputs beside the trim. pd powers the analog part down and keeps the trim code,
and cal_req asks for a fresh trim (K1, K2). The power-up sequence is unchanged (rst_n, WAIT, six
bits and CLOSE, then RUN with ready high).

| Port | Dir | Meaning |
|---|---|---|
| pd | in | power-down while 1. trk, trk_r, cal and ready fall at once, clock running or not, and the code is kept |
| cal_req | in | a fresh trim. A rising edge counts once and must be held for two clk periods while clk runs |

| State | Entered from | Left to |
|---|---|---|
| S_WAIT | rst_n, a restart, S_RUN or CLOSE's end with a request pending, S_OFF once bias_ok is back | S_TRIM after WAIT_CYCLES when `trimmed` is clear or a request is pending, else S_CLOSE on the kept code |
| S_TRIM | S_WAIT | S_CLOSE after six bits |
| S_CLOSE | S_TRIM, or S_WAIT on the kept code | S_RUN after CLOSE_CYCLES, or S_WAIT when a request is pending |
| S_RUN | S_CLOSE | S_WAIT on a request, a restart on a bias_ok loss |
| S_OFF | any state, once the sequencer has seen pd | S_WAIT when bias_ok has been seen low after pd and is high again |

| Register | Set | Cleared |
|---|---|---|
| trimmed | where CLOSE ends | by every restart (rst_n, a bias_ok loss outside the wake) and where a trim starts |
| wake | in S_OFF while bias_ok is low | on entering S_OFF, by a restart, at WAIT's end |
| request | on cal_req's synchronised rising edge, in any state | where a trim starts after it |

We split the reset in two. The sequencer and the code keep the synchroniser of rst_n alone
(rst_seq_n). The flops behind trk, trk_r, cal and ready are reset by rst_sync_n, a three-flop
synchroniser whose reset is rst_n & !pd, so pd clears the outputs at once and releases them on a
rising edge. The sequencer learns of pd through off_s, two flops that sample the first flop of that
chain. That flop stays low from pd's rise to the first clock edge after its fall, so a power-down
that came and went while the clock was stopped still reaches the sequencer. The outputs are released
on the third edge after pd falls, the sequencer is in S_OFF by then, and the output flops run on the
falling edge, so the first state they sample is S_OFF. ready moved from the sequencer to these
falling-edge flops (ready is S_RUN sampled at clk's fall), so it now rises half a period later than
before. Every flop is a sg13g2_dfrbpq_1 (reset only), and no set flop is needed.

In S_OFF the main gate stays off. rh_cal leaves S_OFF only after it has seen bias_ok low and then
high (K1), and then runs WAIT's cycles. A bias_ok loss in that WAIT returns to S_OFF with the code
kept, so a short bias_ok pulse while the bias comes back does not throw the code away. WAIT then
closes the loop on the kept code when `trimmed` is set and no request is pending, and trims in full
otherwise (K2). A bias_ok loss at any other time restarts from mid-code as before. A request is kept
through pd and through a trim under way. At CLOSE's end a pending request sends rh_cal back to
S_WAIT, so ready does not rise between the two trims.

The model (model/rh_tah.sv) has a pd input and a dvdd input, and dvdd below 0.54 V (half the lowest
dvdd) counts as power-down as well. Both inputs default to normal operation, so benches that leave them
open are unchanged. In power-down bias_ok and cmp are 0, the gates and the OTA are off and out keeps its
charge (the CDAC still shares it). bias_ok returns t_wake after the power-down ends, with avdd and vref
present as before. t_wake is a new parameter in seconds, like t_bit, and the model stops on a value
outside 0..1 ms (1000 typed as nanoseconds, for example). The model bench reads it from the wake deck
at the corner (t_wake_us); the logic bench's parameter files carry the wake bench's figures at tt,
ss_cold and ss_hot (0.115, 0.162 and 0.165 us). When these cases were first written every file held
1 us, which hid the fast wake of the next section.

Logic bench (tests/logic/run_logic.py, commit b0c7ba1's rh_cal and model, parameters
tests/cases/rh_tah_tt_27c.txt with t_wake then at 1 us; the figures after the wake below are of that
run). All 54 cases pass and the reset test
reads no unknown output in its seven phases. The 15 mode cases, counted again in mode_failures:

| Case | What happens | Expected | ready after the event (us) |
|---|---|---|---|
| pd_run | pd for 2 us from RUN | kept code | 2.418 after pd's fall |
| pd_wait_ok_lost | avdd dips, restart, pd before bias_ok returns | whole trim | 5.418 after pd's fall |
| pd_wait_cal_req | cal_req from RUN, pd in the WAIT it starts | whole trim | 5.418 after pd's fall |
| pd_close, pd_close_retrim | pd in CLOSE of the first trim, of a re-trim | whole trim | 5.365 after pd's fall |
| pd_mid_trim, pd_mid_retrim | pd in the third bit of the first trim, of a re-trim | whole trim | 5.428 after pd's fall |
| pd_rst | rst_n low for three periods during pd | whole trim | 5.418 after pd's fall |
| pd_ok_stuck | rh_cal's bias_ok held high through pd and 0.8 t_wake after | kept code | 2.418 after pd's fall |
| pd_ok_pulse | bias_ok high for 200 ns at 0.4 t_wake after pd's fall | kept code | 2.418 after pd's fall |
| pd_clk_stopped | clk stopped high before pd, back 200 ns after pd's fall | kept code | 2.328 after pd's fall |
| dvdd_absent | dvdd off for 2 us with avdd up, rst_n low, the model sees rh_cal's outputs unknown | whole trim | 5.293 after dvdd's return |
| cal_req_run | cal_req from RUN | whole trim | 4.355 after the request |
| cal_req_pd | cal_req during pd | whole trim | 5.418 after pd's fall |
| cal_req_mid_trim | cal_req in the third bit of the first trim | two trims, one ready | 6.355 after the request |

The cases check that trk, trk_r, cal and ready are low 2 ns after pd rises and stay low, that the
code is unchanged from three periods after pd rises to its fall, that the model's bias_ok and cmp are
0 and out is still in power-down, ready within 3 us of pd's fall on the kept code with no trim in
between or after a whole trim begun after the event, one rise of ready, and the held output within
2 mV (row function) 55 ns after the hold edge in four 1 V conversions (0.398 mV in every case). A
re-trim must also give ready within 15 us of the request and an offset within 1.5 mV (row
offset_trimmed), 0.330 mV here. With t_wake at 1 us, ready on the kept code follows bias_ok by about
1.42 us (two synchroniser flops, four WAIT and four CLOSE periods, half a period), so the 3 us holds
for a t_wake up to about 1.58 us. The bench took 589 s of CPU in Icarus against 405 s before these
cases (both on this machine beside other runs), about 3 CPU-minutes more for CI.

tah at tt (`signoff sim ... tah --corner tt --samples 0`, rh_ota and rh_trimdac extracted, the other
blocks schematic, pd and cal_req tied low), this commit's rh_cal against the parent commit's with the
same circuits:

| rh_cal | trim_code | t_ready_us | offset_mv | err_max_mv |
|---|---|---|---|---|
| parent commit | 31 | 4.1264 | 0.206 | 0.088 |
| this commit | 31 | 4.1889 | 0.201 | 0.088 |

ready is 62.5 ns later, half a period, since it now leaves a falling-edge flop. We did not trace the
5 uV change in offset_mv, which is read at a fixed time in both runs. flow/rh_cal.sdc now lists pd and
cal_req with the asynchronous inputs. The flow bench (python3 -m flow.run, both library corners,
this commit against the parent) reads setup slack 4.212 ns (4.620 before), hold slack 0.113 ns
(0.116), no route violations (none before) and clk_trk 0.295 ns (0.291). The worst setup path is
now the 5 ns bound on rst_n, which passes the gate that joins it with pd before the new
synchroniser's reset pins. The recovery check from rst_sync_n to the falling-edge flops has 61.8 ns
of slack. rh_cal synthesises to 205 cells with 40 flops (132 and 27 before), over the plan's
first-cut 150 cells.

We met the following on the way:

- **The planted fault passed the first trim's power-down cases.** Seen: with
  tests/faults/trimmed_kept.patch applied (`trimmed` cleared only while rst_n is low), pd_close and
  pd_mid_trim passed and only pd_wait_ok_lost failed. Cause: in the first trim `trimmed` is still 0
  from rst_n, so these cases cannot tell whether the start of a trim clears it. Fix: pd_close_retrim
  and pd_mid_retrim, the same power-downs in a re-trim of a trimmed part. With the fault both fail,
  and the cut re-trim wakes on code 24, 4.6 mV from null.

Known limits:

- A request while clk is stopped is lost, since cal_req is sampled by clk.
- The sequencer reaches S_OFF up to three clock edges after pd rises. A bit decided in that time reads
  a cmp that pd has already cleared, but the trim is then incomplete, `trimmed` is 0 and the wake trims
  in full.
- A bias_ok that never falls after pd keeps rh_cal in S_OFF until rst_n, which restarts it as at
  power-up.

### A wake faster than rh_cal's view of pd
The first whole-IP run of benches/pd.sp at tt (this branch's rh_cal before the fix, the power-down
devices in rh_bias and the shifters) never raised ready after the wake: bias_ok was back 0.108 us
after pd fell, within a clk period, while the sequencer still saw pd through off_s for three more
edges. The sequencer cleared its `wake` flag on every edge of off_s and set it only in S_OFF with
off_s low, so the low bias_ok of the power-down itself was never counted, and rh_cal stayed in S_OFF
as it does for a bias_ok stuck high. The logic bench missed it, since its parameter files held a 1 us
placeholder for t_wake.

Fix: a low bias_ok counts from the first edge of off_s on (wake is loaded with !ok_s on that edge and
set by any later low one). Three cases of the logic bench now run with t_wake at 50 ns
(pd_run_fast_wake, pd_ok_pulse_fast_wake, cal_req_pd_fast_wake); with the old sequencer
pd_run_fast_wake fails (no ready 4 us after pd's fall), with the fix all 18 mode cases pass (logic
bench --modes, 142 CPU-s).

## Power-down in the analog part
pd reaches rh_top through an lv inverter on dvdd and one more rh_lsup, so the shifter sees !pd. Its
outb is pd_h (high in power-down) and its out is pd_hb. rh_lsup's out is low while dvdd is absent,
so pd_h is then high as well, and a part powered up with avdd alone stays in power-down instead of
running with its bias and OTA on. pd_h and pd_hb are ports of rh_bias, and pd_hb of rh_lsdn and
rh_lscmp.

| Block | Device | In power-down | Reason |
|---|---|---|---|
| rh_bias | PPB, PNB | pb at avdd, nb at vss | the OTA, trim DAC, cascode bias, detector tail and the down-shifters' pull-ups are all copies of nb |
| rh_bias | MSP's gate on pd_h | MSP off | with its gate on vss it feeds x, which is held low (2.30 uA, wake bench at tt) |
| rh_bias | PX | x at vss | a high x turns MSI on into the held nb |
| rh_bias | MDF | divider open at its foot | MH shorts RT1 once ok_h is up, so a switch at the top can be bypassed |
| rh_bias | NP4, NN4 | ok_h held low by the NOR | x held low reads as "current up" |
| rh_bias | PZA, PZO | za at avdd, zo at vss | with the tail dead za floats, and a low za turns MCP on into the held zo |
| rh_lsdn, rh_lscmp | MPD | node a at avdd, bias_ok and cmp at 0 | with nb at 0 node a has neither its pull-up nor its pull-down, and CA keeps bias_ok at 1 |

MDF is 290..520 Ohm at the trip against the divider's 590 kOhm. ok_trip at the four corners gives
2.7289..2.7316 V for bias_ok_level, against 2.7291..2.7315 V at commit 0696f98.

When pd falls, x starts low, so the NOR's "current up" input reads good at once. bias_ok still
cannot rise before the bias is up, because zn needs the detector's tail (an nb copy), nb needs the
start-up, which needs x high, and a high x blocks the NOR until MSD pulls it low at about 20 % of
IREF. za starts high ("not ok"), as at power-up. In the wake bench at tt x passes 1 V 21 ns after
pd falls and drops below 0.5 V again at 80 ns, ok_h rises at 114 ns and bias_ok at 115 ns.

Note that a dvdd lost after it was up leaves the pd shifter in its last state, as every rh_lsup,
so pd_h stays low and the analog part keeps running. A hand run at tt (this branch's circuits, dvdd
ramped down over 1 us with avdd up) reads 0.60 mA from avdd after the ramp, as before it. Only a
dvdd that is absent while avdd comes up means power-down.

### Runs
The wake bench (benches/wake.sp) at the four corners, rh_ota and rh_trimdac extracted and the other blocks
schematic, this branch's circuits. The currents are avdd's and dvdd's together. They include the
1 TOhm shunts that the operating point needs (below), which draw about 2.4 nA of the 2.9 nA at ss_hot.

| Corner | i_pd_op_ua | i_pd_tran_ua | t_wake_us | bias_ok_pd_v | cmp_pd_v | CPU s |
|---|---|---|---|---|---|---|
| tt | 0.0030 | 0.0030 | 0.115 | 4.6e-10 | 4.6e-10 | 7.4 |
| ss_hot | 0.0029 | 0.0029 | 0.165 | 1.8e-08 | 1.8e-08 | 7.6 |
| ss_cold | 0.0023 | 0.0023 | 0.162 | 5.7e-12 | 5.7e-12 | 7.7 |
| ff_cold | 0.0035 | 0.0035 | 0.083 | 5.6e-12 | 5.6e-12 | 7.4 |

Hand runs at tt on copies of the wake bench's netlist (this branch's circuits):
- Entry from normal operation, pd high from 2 to 6 us: bias_ok falls 2.2 ns after pd rises, bias_ok
  and cmp stay below 1 nV in power-down, the supplies draw 53 nA averaged over 2..4 us after the
  entry (nodes still discharging), and bias_ok rises 0.109 us after pd falls.
- dvdd absent, avdd ramped to 3.3 V in 1 us: pd_h follows avdd, nb peaks at 0.11 V during the ramp,
  bias_ok and cmp stay below 0.6 mV, and the supplies draw 12 nA over 10..20 us after the ramp.
- MSP's gate back on vss: the wake bench reads 2.30 uA, so a static path of that size is seen.

The block benches (startup at both ramps, ok_trip, lsdn, lsup, cmp, loop, settle, trim, pedestal, noise,
ota_pz, gate at the four corners, psrr at tt, and ota_dc of rh_ota.toml) give the same figures as at
commit 0696f98 to within 2 ns on t_bias_us and 0.3 mV on ok_rise_v, every row met. tah, sine, the
supply orders, the model benches, the crossings and the mismatch samples were not run.

### The operating point in power-down did not converge
- **Seen:** wake bench at tt: gmin and source stepping failed and the transient fallback stopped
  ("timestep too small"). Another attempt reached it only through the transient fallback and read
  6 pA, where the transient that followed read 3.2 nA.
- **Cause:** in power-down most nodes (out, the hold node, the OTA's and the trim DAC's inner nodes)
  are held by leakage alone.
- **Fix:** a 1 TOhm shunt from every node to ground in the wake deck (option rshunt). It converges by
  gmin stepping at the four corners. 10 TOhm did not converge at tt. The shunts' own current is
  the sum of the node voltages over 1 TOhm (2.4 nA at ss_hot, from the operating point), so the
  current figures read high by that much.

### The startup bench stopped at ok_h's trip again
- **Seen:** with the power-down devices in (an earlier state of this branch), startup at ff_cold on
  the 100 us ramp stopped with "timestep too small" (trouble with
  node vref) at avdd 2.72 V, where za falls through MCP's threshold, as in "ok_h's trip on the 100 us
  ramp with KLU" above.
- **Cause:** the trip is a fragile point of the simulation rather than of the circuit. Each group of
  the new devices added alone to the previous rh_bias stopped it in 5 of 14 runs (seven groups, both
  solvers). The same 14 runs with the bench's reference (a B source, min(v(avdd), 1.9)) replaced
  by a PWL source of the same shape stopped once, and a run that stopped ran through with a 20 ns
  largest step.
- **Fix:** CT, 14 fF from the tap to vss, a filter of about 1.8 ns on the divider. startup at the four corners and both ramps and ok_trip at the four corners, each with
  the default solver and with KLU (24 runs, copies of the benches' run decks), ran without a stop.
  With XCZ at 5.3 um in place of 5.2 um the ff_cold run stops again with both solvers, so any later
  change in rh_bias must be run through the same 24 cases.

### ota_pz's operating point failed at ff_cold, vcm 1.9 V
- **Seen:** ota_pz at the four corners (an earlier state of this branch, PNB at l=0.45u): gmin and source
  stepping failed, the transient fallback stopped and every node read NaN at ff_cold, vcm 1.9 V.
- **Cause:** of the new devices, nb's pull-down alone added to the previous rh_bias reproduced it.
  The position of the pd shifter in rh_top did not matter (five orders tried).
- **Fix:** PNB at l=1u, the bias devices' own length. ota_pz's 12 operating points then converge
  without the transient fallback (at commit 0696f98 the one at ss_hot, vcm 2.4 V fell back to it).
- **Still open:** loop at ss_hot, vcm 1.4 V reaches its operating points only through the transient
  fallback, with the same figures as at commit 0696f98. A node set for the pd shifter's latch, as the
  decks give every other shifter, makes them converge by gmin stepping (hand run). lsdn has that
  node set.

### A power-down with the clock stopped, the bias back before the clock
With t_wake typed in from the wake bench (0.115 us at tt), the logic bench's pd_clk_stopped case
failed (no ready 4 us after pd's fall): the clock stops before pd and returns 200 ns after pd falls,
by which time bias_ok is high again, so no clock edge ever sampled it low and rh_cal waited in S_OFF
as for a bias_ok stuck high. With the 1 us placeholder bias_ok was still low when the clock returned.

Fix: a flop `armed`, cleared asynchronously while pd is high and bias_ok low and synchronised into
the sequencer (seen_s), records the low bias_ok without the clock; S_OFF is left once bias_ok is high
and either a low was sampled or seen_s is set. armed is set again only when the sequencer is out of
S_OFF and no power-down is on its way through the off chain; a first version set it on the first edge
after the clock returned, before the sequencer had seen pd, and failed the same case. Its D equals
its Q whenever the clear can release, so the release is not a timing hazard. pd_clk_stopped then
passes (ready 1.70 us after pd's fall), and bias_ok stuck high through pd (pd_ok_stuck) still keeps
rh_cal in S_OFF until the synchronised bias_ok is seen low.

## CPU for the modes in CI
The CI run of commit 1678b3e took 178.4 of the 180 CPU-minutes, and the modes add the pd bench at four
corners (one tt run took 142 s of CPU at commit 3ebf035's circuits with the ADC idle in power-down, 221 s
before, when it kept switching), the wake bench (about 7 s a corner) and the logic bench's mode cases.
We paid for them as follows, each measured on one core of this machine beside other runs:
- cmp bench: resolution 16 uV instead of 4 uV and a 2 ns step limit instead of 0.5 ns. At tt the
  2 ns limit alone gives the thresholds of the 0.5 ns one to 1 uV (245 -> 198 s); with 16 uV they move
  by at most 6 uV (152 s). cmp_centred's limit is 0.3 mV.
- model bench: its copy of the cmp deck searches 1 mV either side of the balance to 64 uV (seven
  transients instead of eight); vth_cmp goes into the generated parameter file and no scored figure
  depends on it. A first try at 0.5 mV failed in the CI run of commit af558f0 at ss_hot: the deck
  checks the first edge's bracket even with first=0, and that threshold lies outside 0.5 mV there, so
  the model bench gave no value.
- model: 0.5 ns steps while bias_ok is low instead of 10 ps. The logic bench went from 589 to 312 CPU-s
  with the same result in every case (the 100 us ramps spend 90 us there); the settle step of the model
  bench starts biased and keeps its 10 ps grid.
- logic bench: the power-down and re-trim cases run as their own bench (logic_modes, 142..172 s), so
  the fault aimed at them reruns them alone, and the cmp_sense fault reruns the other cases alone.
- The re-trim on transistors is a recorded run (make retrim), as the plan allows.
A 10 ns step limit in tah instead of 4 ns was tried and was slower (127 s against 83 s at tt).
