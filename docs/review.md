# Review table

One line for each finding of the plan's design review (R1..R12) and of the second review of the plan
(C1..C3): the test or run that shows it handled, and its status. Runs are on schematics (kind models),
by `signoff sim signoff/robin_hold.toml BENCH --corner C` unless named otherwise; RUN_COMMIT marks the
commit of the runs below.

| # | Case | Handled by | Test or run that shows it | Status |
|---|---|---|---|---|
| R1 | dvdd and rst_n before avdd; other orders | rh_bias's ok_h needs the current and avdd above about 2.6 V; rh_lsdn ends in two dvdd inverters, so an absent avdd reads 0; rh_cal starts WAIT on the synchronised bias_ok, returns to WAIT when it falls or is unknown; rh_lsup's out stays low while dvdd is absent | tah runs the hard order (dvdd, rst_n and clk first, avdd 1 us later) and the project's rows order_bias_ok_low and order_ready_low hold bias_ok and ready low before the ramp; lsup_unpowered; lsdn_unpowered | R1_STATUS |
| R2 | slew and bandwidth at ss_cold | OTA tail 140 uA, Cc 1.44 pF, sink cascode | settle prints sr_vus and err_55ns_mv at every corner; loop prints gain_db and ugf_mhz | R2_STATUS |
| R3 | startup's measure | t_bias_us: the last time the current is more than 5 % from its design value after the ramp's end, clamped at 0, 1000 if never | checked by hand on known waveforms (docs/design-notes.md); the planted fault that kills the start-up device is not built yet (pending: faults) | measure done; fault pending |
| R4 | comparator decision mid-level | rh_lsdn regenerates (hysteresis 42..61 mV); cmp passes two flops; an unknown cmp keeps the trial bit | lsdn bench (project rows lsdn_high, lsdn_low), R4_FIGURES; the logic bench that drives cmp = X is not built yet | shifter done; logic bench pending |
| R5 | level shifters at the supply pairings | rh_lsup with 6 um pull-downs, power-up capacitor | project rows lsup_rise and lsup_fall at the four corners; hand-run lsup decks at sf -40/85 C 3.6/1.08 V and fs 3.0/1.32 V: 0.57..0.75 ns rise, 0.92..1.20 ns fall (sf), 0.25..0.32 / 0.77..1.00 ns (fs) | corners done; crossings by hand, listed (pending: crossings) |
| R6 | CDAC switch before the gate opens | t_nov = 4 ns in the datasheet | settle and tah connect the CDAC 4 ns after the hold edge; the gate-open delay at ss_cold with dvdd 1.08 V is not printed yet | bench timing done; delay figure pending |
| R7 | (+) operating point in loop, noise, trim | all three run in track mode with vin through its source | loop prints vplus_v and vplus_err_mv; project row loop_vplus at three vcm | R7_STATUS |
| R8 | pedestal not trimmed | replica gate through 0.9 kOhm (the main path's source), dummies 0.64 x | pedestal bench: R8_FIGURES; tah's err_max_mv covers 1.4 and 2.4 V | R8_STATUS |
| R9 | trim residual 0..1 LSB; span at ss_cold | half-LSB unit on ml while trimming; span 63 Iu | trim_span at every corner; the logic bench's sweep is not built yet | R9_STATUS |
| R10 | model fitted to the uncompensated amplifier | the model takes A0, GB, p2, z from the loop bench's in-loop T(s) | model bench not built yet | pending |
| R11 | CI time of tah | tah 9 us of simulated time (WAIT 8 cycles, 4 cycles a bit) | R11_FIGURES | R11_STATUS |
| R12 | PM 55..60 makes settling jump | PM >= 65 deg design target | loop's pm_deg at every corner: R12_FIGURES; model_agreement pending | R12_STATUS |
| C1 | slow avdd ramp trims before the OTA works | ok_h needs avdd above about 2.6 V (2.30..2.91 V over the corners and crossings, hand runs) besides the current | startup at tramp = 100 us prints ok_rise_v; the 100 us whole-IP ramp is a make target not built yet (pending: slow_ramp) | block fixed; whole-IP run pending |
| C2 | bias_ok = 1 with avdd absent | rh_lsdn ends in two inverters on dvdd; 0 V from the avdd side reads as 0 | lsdn_unpowered (lsdn bench), order_bias_ok_low and order_ready_low (tah, before the ramp) | C2_STATUS |
| C3 | Cc loads the first stage while trimming | Scc sits at the first-stage end; while trimming Cc's free end is held at vref (Shd), so Cc hangs between out and vref | tah at tt: the trim's comparator decides 250 ns after each trial; C3_FIGURES | C3_STATUS |
