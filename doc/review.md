# Review table

One line for each finding of the plan's design review (R1..R12) and of the second review of the plan
(C1..C3): what handles it, the test or run that shows it, and its status. Unless named otherwise the
runs are `signoff run signoff/robin_hold.toml` on schematics (kind models) at commit 697859b (the CI
run of that commit; the four locked corners, 16 mismatch samples at tt at 27, -40 and 85 C), and
"hand-run" means a deck run outside signoff in a designer's folder, not committed.

| # | Case | Handled by | Test or run that shows it | Status |
|---|---|---|---|---|
| R1 | dvdd and rst_n before avdd; other orders; 100 us ramp | rh_bias's ok_h needs the current and avdd above about 2.5..2.9 V; rh_lsdn ends in two dvdd inverters, so an absent avdd reads 0; rh_cal starts WAIT on the synchronised bias_ok and returns to WAIT when it falls or is unknown; rh_lsup's out stays low while dvdd is absent | tah runs the hard order (dvdd, rst_n and clk first, avdd 1 us later); rows order_bias_ok_low (worst 1.8e-8 V) and order_ready_low (9.0e-8 V) at the four corners; lsup_unpowered (0.065 V); the 100 us whole-IP ramp: make slow_ramp | hard order done; the 100 us whole-IP ramp fails (5.96 mV after trim, see C1); avdd-first and rst_n mid-trim not run (pending: supply_orders) |
| R2 | slew and bandwidth at ss_cold | OTA tail 140 uA, Cc 1.44 pF, sink cascode | loop: gain_db 79.3 dB worst (ss_hot, vcm 2.4 V), UGF 50.5..80 MHz; settle: err_55ns_mv 0.082 mV worst (ss_hot), t_settle_ns 31.4 ns worst (ss_cold), sr_vus printed both ways | done |
| R3 | startup's measure | t_bias_us: the last time the current is more than 5 % from its settled value after the ramp's end, clamped at 0, 1000 when it never settles or settles outside 5..20 uA | tests/test_measures.py runs the bench's own measure on known currents (linear rise 1.85 us, overshoot 2.5 us, stuck at zero and at 1 uA: 1000, settled before a 100 us ramp: 0); bias_startup 0 us at both ramps and four corners | measure done; the planted dead-start-up fault pending (faults) |
| R4 | comparator decision mid-level | rh_lsdn regenerates (hysteresis 42..61 mV, lsdn bench); cmp passes two flops; an unknown cmp keeps the trial bit; the clock's bridge has one threshold (a band gave two posedges) | lsdn bench, 50 uV of OTA overdrive both ways through 50 kOhm: lsdn_high 1.08 V worst (at dvdd 1.08 V), lsdn_low 1.8e-8 V; the logic bench that drives cmp = X is not built | shifter done; logic bench pending |
| R5 | level shifters at the supply pairings | rh_lsup with 6 um pull-downs and a power-up capacitor | rows lsup_rise (0.75 ns worst) and lsup_fall (1.46 ns worst, ss_hot) at the four corners; hand-run lsup decks at sf -40/85 C 3.6/1.08 V: 0.57..0.75 ns rise, 0.92..1.20 ns fall; fs 3.0/1.32 V: 0.25..0.32 / 0.77..1.00 ns | corners done; crossings by hand only (pending: crossings) |
| R6 | CDAC switch before the gate opens | datasheet t_nov = 4 ns; the CDAC connects 4 ns after the hold edge in settle and tah | row gate_open: 1.64..2.57 ns from clk's fall at the port to the main gate's drive at vdd/2, limit 3 ns (tah, four corners, ss_cold at dvdd 1.08 V included) | done |
| R7 | (+) operating point in loop, noise, trim | all three run in track mode with vin through its source | row loop_vplus: |vplus - vcm| at most 1.1e-5 mV at three vcm and four corners | done |
| R8 | pedestal not trimmed | replica gate through 0.9 kOhm (the main path's source impedance), dummies 0.64 x | row pedestal_after_trim: 0.226..0.352 mV (limit 0.5) at the four corners; tah's err_max_mv covers 1.4 and 2.4 V | done |
| R9 | trim residual 0..1 LSB; span at ss_cold | half-LSB unit on ml while trimming; span 63 Iu | trim_span 16.9 mV worst (ss_cold, at least 12); offset after trim in the mismatch run: see offset_trimmed; the logic bench's sweep is not built | span done; residual pending (offset_trimmed) |
| R10 | model fitted to the uncompensated amplifier | the model is to take A0, GB, p2, z from the loop bench's in-loop T(s) | model bench not built | pending |
| R11 | CI time of tah | tah is 12 us of simulated time (8 cycles a bit: see C3) | one tah run about 4.5 min alone, 6..7 min with 8 in parallel; the whole signoff run took 31.5 min on 8 cores (first full run), against R11's 12 min for tah alone | recorded; over R11's budget |
| R12 | PM 55..60 makes settling jump | PM >= 65 deg as design target | pm_deg 66.1 deg worst (ff_cold, vcm 2.4 V), 75.4 best; model_agreement pending | PM done; model pending |
| C1 | slow avdd ramp trims before the OTA works | ok_h needs avdd above a level besides the current | startup at tramp = 100 us: bias_ok_level 2.54..2.84 V over the corners (row, 2.5..3.0 V); the loop bench at avdd 2.5 V, vcm 1.9 V: 81..84 dB, 73..77 deg (tt, ss_cold). Whole-IP 100 us ramp (make slow_ramp, tt, commit ecf0d5e's circuits): ready before the ramp ends, the trim run at avdd 2.65..2.87 V, code 40 against 30, 5.96 mV after trim, err_max 5.69 mV | open (pending: slow_ramp): the comparator misjudges at low avdd |
| C2 | bias_ok = 1 with avdd absent | rh_lsdn ends in two inverters on dvdd | lsdn_unpowered 1.8e-8 V; order_bias_ok_low and order_ready_low (tah, 1 us with dvdd, rst_n and the clock up and avdd absent; bias_ok low is the cause-level check, as with avdd at 0 the state is static) | done |
| C3 | Cc loads the first stage while trimming | Scc at the first-stage end; while trimming Cc's free end is held at avdd (not vref, whose 100 Ohm source then carried out's swings and biased each decision by about 3.3 mV); a first-stage equaliser before each decision; 8 cycles a bit | tah: the codes follow the raw offsets (25..40 at 27 C in the first full run, for raw offsets up to 5.8 mV); offsets after trim below 1 mV in the samples that ran (doc/design-notes.md, "The trim comparator") | done for the decision; offset_trimmed pending for the samples that stop the simulator |

Block figures asked for by the review, from the same run: pedestal (R8) ped_rel_max_mv 0.226 mV (tt),
0.352 mV (ff_cold); rh_lsdn (R4) trip 1.49..1.67 V, hysteresis 42..61 mV, output at the rails in every
case (lsdn bench, four corners).
