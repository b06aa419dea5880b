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
