Design review table
===================

One line for each finding of the design reviews: the plan's review (R1..R12), the second review of
the plan (C1..C3), the review of the first circuit (F1..F10) and the review of the plan for the drawn
core (G1..G4), the review of the drawn, modelled IP (J1..J7), the review of the plan for the modes and the whole
layout (K1..K5) and the review of a bootstrapped sampling gate (L1..L5). Each line gives the case, what handles it, the test or run that shows it and its
status. Unless a line names another run, figures come from ``signoff run signoff/robin_hold.toml``
in the CI run named in the README, with rh_ota and rh_trimdac simulated from their extracted layout
(capacitance only) and every other block from its schematic; signoff labels such figures
"schematic". "Recorded" marks a run outside CI, kept in doc/design-notes.md with its commit.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 30 15

   * - #
     - Case
     - Handled by
     - Test or run
     - Status
   * - R1
     - dvdd and rst_n before avdd; the other order; a 100 us ramp; rst_n mid-trim
     - rh_bias's ok_h needs the bias current and the supply's headroom; rh_lsdn ends in two dvdd
       inverters; rh_cal restarts on a low or unknown bias_ok and holds trk low until it is in
     - tah (hard order) with rows order_bias_ok_low and order_ready_low; the other order, rst_n
       mid-trim and bias_ok lost mid-trim: benches order_avdd_first, order_rst_mid, order_ok_lost
       (make orders); make slow_ramp
     - done at tt, orders and slow ramps recorded in doc/design-notes.md
   * - R2
     - slew and bandwidth at ss_cold
     - tail 140 uA, Cc 1.89 pF, sink cascode
     - loop (gain_db, ugf_mhz), settle (sr_vus, err_55ns_mv) at every corner
     - done
   * - R3
     - startup's measure
     - t_bias_us: last time the current is more than 5 % from its settled value after the ramp
     - tests/test_measures.py; the fault dead_startup (MSI's gate tied to vss) must fail
       bias_startup
     - done
   * - R4
     - a mid-level comparator decision
     - rh_lscmp regenerates from an auto-zeroed input stage; cmp passes two flops; an unknown cmp
       keeps the trial bit
     - cmp bench (row cmp_centred); lsdn bench for bias_ok's shifter; the logic bench's cmp_unknown
       and ok_unknown cases (row logic_bench)
     - done; the ok_unknown case found gate flops that went unknown with bias_ok, now closed
   * - R5
     - level shifters at the supply pairings
     - rh_lsup with 6 um pull-downs and a power-up capacitor; both phases from one node (F3)
     - rows lsup_rise, lsup_fall, lsup_skew at every corner; lsup at the crossings (make crossings)
     - done
   * - R6
     - CDAC switch before the gate opens
     - t_nov = 4 ns in the datasheet; settle and tah connect the CDAC at exactly t_nov
     - row gate_open (tah, every corner); row gate_path and goal clk_to_gate (the routed path from
       the flow bench plus the gate's own share from tah)
     - done
   * - R7
     - (+) operating point of loop, noise and trim
     - all three run in track mode with vin through its source
     - row loop_vplus at three vcm and every corner
     - done
   * - R8
     - pedestal not trimmed
     - replica gate through 0.9 kOhm; dummies 0.64 x
     - row pedestal_after_trim, through rh_lsup with real edges (F3) and rh_top's own hold-node load (J4)
     - done
   * - R9
     - trim residual; span at ss_cold
     - half-LSB unit while trimming; span 63 units
     - trim_span at every corner; offset_trimmed over 48 samples
     - done
   * - R10
     - model fitted to the uncompensated amplifier
     - the model takes A0, GB, p2 and z1 from the loop bench's in-loop T(s) over the crossover band,
       and its slews from the settle step, at the same corner (model/fit.py)
     - model bench at every corner (rows model_agreement, model_p2); the fault half_cc
     - done
   * - R11
     - CI time of tah
     - 4 cycles a bit, a 6.9 us timeline at reltol 1e-3, merged fingers, KLU (F10)
     - the CI log's time lines
     - see F10
   * - R12
     - PM 55..60 deg makes settling jump
     - placement of F4; PM 57..65 deg
     - loop at every corner; model_agreement
     - done: the model follows the ring within 3 ns at every corner
   * - C1
     - a slow avdd ramp trims before the OTA works
     - ok_h against a headroom replica (F8); a regulated reference in the benches (F1)
     - make slow_ramp; ok_trip's ok_rise_v
     - done (F1, F8)
   * - C2
     - bias_ok = 1 with avdd absent
     - rh_lsdn ends in two inverters on dvdd
     - lsdn_unpowered; order_bias_ok_low, order_ready_low
     - done
   * - C3
     - Cc loads the first stage while trimming
     - Scc at the first-stage end; Cc's free end held at avdd; Seq before each decision
     - cmp bench; tah
     - done
   * - F1
     - on the 100 us ramp the trim followed a rising vref
     - the benches' reference follows avdd up to 1.9 V and is flat from there
     - make slow_ramp at 3.0 and 3.6 V (recorded)
     - done: code 31, 0.27 and 0.41 mV after trim (doc/design-notes.md, slow supply ramp)
   * - F2
     - the trim did not centre: threshold about 1 LSB from balance
     - rh_lscmp, AC-coupled to out and auto-zeroed at the second stage's balance in each bit's
       first track phase
     - cmp bench at the 4-cycle bit (row cmp_centred, at most 0.3 mV); offset_trimmed; tah prints
       signed offsets
     - done: cmp_centred read where rh_cal decides (J1); offset_trimmed see F5
   * - F3
     - pedestal with ideal, simultaneous edges; rh_lsup's phases 0.34..0.71 ns apart
     - both phases of rh_lsup from node z, matched paths; the pedestal bench drives each gate
       through rh_lsup from a kit buffer
     - row lsup_skew; pedestal_after_trim
     - done
   * - F4
     - the compensation was not the specification's
     - Rz + Ron(Scc) = 1/gm6 in rppd with Scc a fifth of it; Cc 1.89 pF (attempt b of three)
     - ota_pz (rows compensation_p2, compensation_z1 at three vcm); loop; settle
     - done: z1 read on the zero that follows Rz (J5)
   * - F5
     - six of 48 samples stopped ngspice; abstol raised
     - rh_cal holds trk low until the synchronised bias_ok; abstol at ngspice's default
     - offset_trimmed, 48 samples
     - done: all 48 ran and met it, 0.49 mV worst (CI run of commit 9685978)
   * - F6
     - startup proved against half of nb's load
     - the startup bench loads nb with rh_ota, rh_trimdac, rh_lscmp and rh_lsdn as rh_top wires
       them, the drawn blocks extracted
     - bias_startup at both ramps and every corner
     - done
   * - F7
     - loop's operating point converged only by the transient fallback
     - node sets on every shifter latch from its input, and on out and fb in ota_pz
     - loop and ota_pz at every corner and vcm
     - done
   * - F8
     - ok_h's trip near 3.0 V at ss, bcs, -40 C; its offset in no mismatch run
     - ok_h trips where 0.70 avdd exceeds vref (the level the OTA's inputs sit at while trimming),
       and only with vref present
     - signoff/crossings.toml: ok_trip's ok_rise_v over 30 samples at ss, bcs, -40 C (at most
       2.95 V) and at ff, wcs, 85 C (at least 2.4 V, where the cmp bench still centres within
       0.3 mV); row bias_ok_novref
     - done
   * - F9
     - review table under another name
     - this file, doc/design_review.rst
     - this table
     - done
   * - F10
     - CI 249 CPU-minutes
     - 4-cycle bits, a 6.9 us tah at reltol 1e-3, a 4 ns largest step; the extracted netlists' fingers
       merged (layout/merge.py); KLU as ngspice's solver (doc/design-notes.md, CI time)
     - the CI log's wall and CPU time
     - see README
   * - G1
     - the comparator needs its bits
     - the auto-zeroed rh_lscmp, read where rh_cal decides (186.5 ns after the release) and at the
       first edge (61.5 ns)
     - cmp bench at the bit time chosen; CI time
     - fast enough for CI; centring as F2
   * - G2
     - z1 beyond 10 GB costs phase
     - three recorded attempts (gm6, Cc, less capacitance on mr); Cc 1.89 pF kept
     - doc/design-notes.md, "Compensation placement"; loop at every corner
     - done; the placement is met extracted once z1 is read on the compensation's zero (J5)
   * - G3
     - one fit cannot serve F4 and the model
     - ota_pz reads p2 and z1 from the OTA's own response; model/poles.py with known-answer tests
       (a third pole at 6 GB among them)
     - tests/test_poles.py, tests/test_model_fit.py; compensation rows; model bench
     - done: ota_pz for F4, the model's own fit over the in-loop T(s)
   * - G4
     - ok_h's trip spread over process and mismatch
     - as F8
     - signoff/crossings.toml rows at the two crossings, 30 samples each
     - done
   * - J1
     - the comparator was judged at 61.5 ns, rh_cal decides on cmp at 187.5 ns
     - the cmp bench reads the threshold at 186.5 ns (rh_cal's instant less trk_r's routed delay and
       the flop's setup) and at 61.5 ns, in one bisection; the model's t_bit is 186.5 ns
     - row cmp_centred (186.5 ns, at most 0.3 mV) at every corner; the first edge's threshold and the
       difference (row cmp_thr_diff, reported) listed in signoff/pending
     - done
   * - J2
     - the compensation path drawn with single cuts, about 130 Ohm of wiring
     - multi-cut vias and wide straps, Rz between Scc and Cc; Rz re-sized to l=1.05u
     - tests/test_layout_path.py computes the drawn path from the geometry and the kit's sheet and cut
       figures (6.6 Ohm, 3.0 % of Rz + Ron, limit 5 %); rh_ota.toml DRC and LVS
     - done
   * - J3
     - the model's lsb, t_bit, vth_cmp, ron and chold were typical constants; agreement scored on the
       fitted step
     - the model bench reads each from a trim, cmp and gate run at the corner (signed vth_cmp) and
       scores dt_settle_ns on two 0.7 V conversions that no parameter is fitted to
     - model_agreement at every corner; known-answer tests in tests/test_model_bench.py and
       tests/test_model_fit.py
     - done
   * - J4
     - the pedestal bench loaded the hold node with a stand-in device
     - the pedestal bench is four copies of rh_top (rh_ota and rh_trimdac extracted, own bias, CDAC);
       rh_tgate's PMOS widened to 8.5 um, which the real load needed
     - pedestal_after_trim at every corner
     - done
   * - J5
     - compensation_z1 read the load's zero at ss_hot
     - ota_pz sweeps again with Rz's body halved and with 100 Ohm across the CDAC switch; z1 is the
       zero that follows Rz, the load's zero is printed beside it where a run moves it
     - compensation_z1 and compensation_p2 at every corner and vcm; tests/test_poles.py names zeros
       in both orders and fails where none follows Rz
     - done
   * - J6
     - trim offsets read once; flow_clk_trk a constant; ok_h's trip stopped KLU on the 100 us ramp at
       ff_cold; three crossing operating points gave no value
     - trim deck reads at 3.0 and 3.5 us; tah prints gate_path_ns and the goal clk_to_gate adds the
       routed path; 40 fF on za; the cmp bench enters trim mode from the unity-gain operating point
     - rows trim_settled and gate_path, goal clk_to_gate; tah_slow at ff_cold (recorded); make
       crossings (recorded)
     - done; the cmp bench at the ss_bcs_cold crossing gave no value at commit 1678b3e and gives
       0.095 mV at commit fb811da's circuits and deck; the other crossings are not rerun since the
       power-down devices (signoff/pending, crossings)
   * - J7
     - no bench sampled a moving input
     - benches/sine.sp samples a full-scale sine coherently after the trim; model/sinefit.py is the
       three-parameter fit (IEEE Std 1241) with SINAD, SFDR and ENOB
     - row sine_sinad (at least 59 dB at 0.375 MHz, tt); make sine_sweep at tt, ss_hot and ss_cold
       (recorded); tests/test_sinefit.py
     - done
   * - K1
     - bias_ok stays 1 through power-down (rh_lsdn's node a keeps its level once nb is 0), so rh_cal
       closes the loop before the bias is back; the model's bias_ok ignored pd
     - pd-gated pull-ups on node a in rh_lsdn and rh_lscmp; rh_cal leaves S_OFF only after it has seen
       bias_ok low since pd rose and then high, then runs WAIT; the model's bias_ok falls with pd and
       rises t_wake after it, t_wake read from the wake bench at the corner
     - rows pd_bias_ok_low, pd_cmp_low, wake_bias_ok, wake_ready, wake_code_kept (pd); logic_modes
       (pd_ok_stuck, pd_ok_pulse and the three fast-wake cases); wake bench's bias_ok_pd_v, cmp_pd_v
     - done
   * - K2
     - a part that lost bias_ok or got cal_req before pd wakes on code 32 with ready high
     - rh_cal's bit ``trimmed``, cleared by every restart and where a trim starts, set where CLOSE
       ends; a pending request forces a whole trim
     - row logic_modes (pd_wait_ok_lost, pd_wait_cal_req, pd_close, pd_mid_trim and their re-trim
       variants); fault tests/faults/trimmed_kept.patch fails it
     - done
   * - K3
     - static currents in power-down (MSP into a clamped x, MH round a top switch, x read as "current
       up", floating zo and a nodes) and a running analog part with dvdd absent
     - MSP's gate on pd_h, the divider opened at its foot, pd_h a fourth input of the ok_h NOR, zo,
       za and both a nodes held by pd-gated devices; pd_h from an rh_lsup fed with !pd, so dvdd
       absent means power-down
     - rows pd_current_op and pd_current_100us (wake: operating point at pd = 1, 100 us transient,
       ss_hot at 85 C among the corners), pd_current (pd); startup at both ramps (bias_startup)
     - done
   * - K4
     - rh_top drawn: estimated wire loads fail LVS and the straps reach no bench
     - the drawn rh_top (mirrored gates, equal straps, benches on its merged extraction) is the
       fifth step, not built
     - none yet
     - open, the fifth step's
   * - K5
     - the modes and the whole layout over the CI budget
     - the re-trim on transistors is a recorded run at tt (make retrim); pd runs 12 us at the four
       corners with the ADC idle in power-down; the cmp bench's resolution and step limit, the
       model's 0.5 ns step while bias_ok is low and the logic bench's mode cases as their own bench
       paid for it
     - the CI log's wall and CPU time (README)
     - done for the fourth step; the fifth step's share open
   * - L1
     - a bootstrapped NMOS's body effect still moves Ron by about 20 %
     - none in the 10-bit part: the linear sampler (switched p-well) is the 12-bit variant's
     - none
     - open, the 12-bit variant's
   * - L2
     - gate-drain stress above avdd after full-scale steps and at power-up
     - none in the 10-bit part (no boosted node exists)
     - none
     - open, the 12-bit variant's
   * - L3
     - a bootstrapped gate's pedestal follows avdd, so a trim on a slow ramp leaves it
     - none in the 10-bit part
     - none
     - open, the 12-bit variant's
   * - L4
     - a one-sided pedestal ten times larger than today's
     - none in the 10-bit part
     - none
     - open, the 12-bit variant's
   * - L5
     - the turn-off order pulls charge out of the source; gate_open read on the shifter
     - none in the 10-bit part
     - none
     - open, the 12-bit variant's
