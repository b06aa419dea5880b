# Robin-Hold datasheet

Robin-Hold is a 3.3 V track-and-hold input buffer for a microcontroller's 10-bit SAR ADC on IHP
SG13G2. It samples the pin at 8 MS/s onto a 1.6 pF hold capacitor, drives the ADC's 2 pF capacitor
DAC to within 0.5 mV 55 ns after the hold edge, and trims its own offset at power-up by using its
two-stage OTA as a comparator. The analog part uses sg13_hv devices from a 3.0 to 3.6 V supply; the
trim logic, rh_cal, is built from sg13g2_stdcell cells at 1.2 V.

Every figure below names the run that made it: the bench (benches/), the corner, the netlist and the
commit. rh_ota and rh_trimdac are simulated as their extracted layouts (capacitance only); the other
blocks are schematics with estimated wire loads, so signoff labels the whole-IP figures "schematic".

## Ports

| Port | Dir | Domain | Meaning |
|---|---|---|---|
| avdd, vss | supply | 3.0-3.6 V | analog supply, common ground |
| dvdd | supply | 1.08-1.32 V | logic and level shifters' low side; may be up before avdd |
| vin | in | 1.4-2.4 V | signal (benches drive it from 1 kOhm) |
| vref | in | 1.9 V | mid-scale reference, used while trimming (benches: 100 Ohm) |
| out | out | 1.4-2.4 V | buffer output to the CDAC |
| fb | in | analog | feedback sense: tie to out at the CDAC |
| clk | in | 1.2 V, 8 MHz, 50 % | track while 1, hold while 0; the hold edge is clk's falling edge at the port |
| rst_n | in | 1.2 V | asynchronous reset, released through a two-flop synchroniser; may come before avdd |
| pd | in | 1.2 V | power-down while 1: every analog current off, out floats, the trim code kept; asynchronous |
| cal_req | in | 1.2 V | a fresh trim: a rising edge, held for at least two clk periods while clk runs |
| ready | out | 1.2 V | 1 once trimmed and the loop is closed again; 0 in power-down and during a trim |
| trim[5:0] | out | 1.2 V | the trim code, for test |

The analog part, rh_top (ip/rh_top.sp), has the 1.2 V side ports trk, trk_r, cal, t0..t5, pd (in)
and cmp, bias_ok (out); the trim logic rh_cal (rtl/rh_cal.sv) sits beside it and drives them. pd goes
to both.

## Operation

- Power-up: bias_ok rises once the constant-gm bias runs, vref is present (above about 1.3 V: 1.26..1.30 V at tt, ss at -40 C and ff at 85 C, a DC sweep of rh_bias alone) and
  avdd exceeds vref / 0.70, which is 2.71..2.74 V with vref at 1.9 V over the corners, the crossings
  and the mismatch samples (startup bench, 100 us ramp). It stays low while avdd or vref is absent,
  whatever dvdd does, and falls again about 0.1 V lower. rh_cal holds trk low until bias_ok is in,
  waits 4 cycles, trims 6 bits MSB first at 4 cycles a bit, closes the loop for 4 cycles and raises
  ready, about 4.4 us at 8 MHz after bias_ok. If bias_ok falls, rh_cal returns to waiting at
  mid-code and trims again.
- Reference while ready is low: before bias_ok rises vref may settle and slew freely (the benches'
  reference follows avdd up to 1.9 V and is flat from there). From bias_ok's rise until ready, vref
  must stay within 1.9 V +-50 mV and slew less than 1 mV/us. Each bit compares a sample of vref taken
  about 187 ns earlier against vref itself, so 1 mV/us gives at most 0.19 mV of error, which adds to
  the residual after trim.
- Trim: the main gate stays open, the replica gate (through 0.9 kOhm, the main path's source) samples
  vref onto the hold node once a bit while the OTA's first stage is equalised, and the open-loop OTA
  compares the held sample, pedestal included, against vref. The first stage's output is
  AC-coupled to an auto-zeroed comparator (rh_lscmp). rh_cal decides on cmp as its synchroniser
  takes it at the second rising clk edge after the replica gate opens, 187.5 ns later at 8 MHz. A
  half-LSB current on one side centres each decision, so the residual is within half an LSB.
- Normal mode: track while clk = 1, hold while clk = 0, the OTA in unity gain drives out.

## Power-down and re-trim

pd = 1 powers the analog part down and keeps the trim code. pd reaches rh_top through one more
rh_lsup fed with pd inverted, so its output pd_h is high for pd = 1 and also when avdd comes up while
dvdd is still absent. pd_h turns the bias mirror off (pb to avdd, nb to vss), holds the start-up node
low, takes the start-up pull-up's gate high, opens the level detector's divider at its foot and holds
ok_h low through a fourth input of its NOR. Every other analog current is a copy of nb and stops with
it. The nodes that would float in front of an inverter (zo and za in rh_bias, node a in rh_lsdn and
rh_lscmp) are held by pd-gated devices, so bias_ok and cmp are a defined 0. out floats, and the ADC
should not sample while ready is low.

rh_cal clears trk, trk_r, cal and ready as soon as pd rises, with or without a clock, and keeps the
code. A low bias_ok during pd is caught even while the clock is stopped. When pd falls, rh_cal waits
for bias_ok (low since pd rose, then high), runs its four WAIT periods, closes the loop on the kept
code for four periods and raises ready. It trims in full instead when no whole trim has ended since
reset, when bias_ok was lost before pd, or when a cal_req is pending.

cal_req asks for a fresh trim: a rising edge, held for at least two clk periods while clk runs. From
RUN, ready falls about three periods later and the trim runs as at power-up. A request during pd or
during a trim is kept and served after it, with no ready pulse in between.

Run: the CI run of commit 5fe0093, pd bench (whole IP with rh_cal in co-simulation: power-up, trim, two
conversions, pd for 2 us, wake, two conversions) and wake bench (rh_top held in power-down for 100 us
at a steady avdd) at the four corners; rh_ota and rh_trimdac extracted, the other blocks schematic.

| Figure | Value | Bench, where | Limit |
|---|---|---|---|
| Supply current in power-down, avdd and dvdd of rh_top, last microsecond of 2 us | 0.026..0.042 uA (worst ss_hot) | pd | <= 1 uA |
| The same, operating point at pd = 1 and average over 100 us | 0.0023..0.0035 uA | wake | <= 1 uA |
| bias_ok and cmp in power-down | below 18 nV | pd | <= 0.108 V |
| trk off after pd rises | 1.34..1.51 ns | pd | none |
| bias_ok after pd falls | 0.076..0.157 us (worst ss_hot) | pd | <= 1.4 us |
| ready after pd falls, kept code | 1.534 us | pd | <= 3 us |
| Trim code after the wake against before | unchanged | pd | 0 |
| Offset on the kept code after the wake | 0.194..0.371 mV | pd | <= 1.5 mV |
| Held error of the first two conversions after the wake, 55 ns after the hold edge | 0.088..0.582 mV (worst ss_hot) | pd | <= 2 mV |

About 2.4 nA of each wake-bench current comes from the 1 TOhm shunts that its operating point needs,
so those figures read high. A part that must trim in full after pd (not trimmed, bias_ok lost before pd,
or a request pending) gives ready about 4.5 us after pd's fall at 8 MHz (logic bench, model at tt).

The re-trim on transistors is a recorded run (`make retrim`, tt, the same circuits as the CI run):
cal_req at 6.78 us after power-up, ready falls 0.41 us later and rises again 4.41 us after the request
on code 31, with an offset of 0.201 mV after it (offset_trimmed's limit is 1.5 mV, the calibration
row's 15 us).

### The kept code against temperature and supply

The trim step scales roughly as 1/(mu R), so the correction that a kept code applies moves with the
die's temperature (`make drift`, trim bench at tt, the same circuits as the CI run):

| Temperature | -40 C | 27 C | 85 C |
|---|---|---|---|
| Trim step, input-referred | 0.578 mV | 0.646 mV | 0.760 mV |
| Offset at mid-code | 0.478 mV | 0.522 mV | 0.600 mV |

The step moves by +0.16 %/K below 27 C and +0.30 %/K above it, so a code n steps from mid-code drifts
by about n x 1.0 uV/K when the die cools and n x 1.9 uV/K when it warms after the trim. The trim leaves
at most 0.536 mV (row offset_trimmed, 48 mismatch samples), which leaves about 0.96 mV to the 1.5 mV
limit: a code 20 steps from mid-code uses it after about 25 K of warming, a code at the span's end
(31 steps) after about 16 K.

The step also moves with avdd: 0.630 mV at 2.7 V, 0.638 mV at 3.0 V, 0.646 mV at 3.3 V and 0.653 mV at
3.6 V, with the mid-code offset moving from 0.510 to 0.529 mV (the same runs). These are unity-gain
figures from the trim deck, without the pedestal. The held output's offset on a kept code also moves
with the main gate's pedestal, which follows avdd and which the trim cancels only at the avdd at which
it ran, so a trim taken on a slow ramp (soon after bias_ok rises at about 2.73 V, row ok_trip) does
not hold its residual at 3.0 to 3.6 V.

When to ask for cal_req:
- after the die's temperature has moved by more than about 15 K since the last trim (or 20 K where
  the trim code is known to lie within 20 steps of mid-code);
- once avdd has settled, when it ramps more slowly than the trim takes (ready rose 5 to 20 us before
  the end of a 100 us ramp in make slow_ramp);
- never while the ADC needs out: ready is low for about 4.4 us.

A reference switched off in power-down adds its own settling to the wake: bias_ok waits for vref above
about 1.3 V and avdd above vref / 0.70, and a full trim after the wake needs vref within 1.9 V +-50 mV
and slewing less than 1 mV/us from bias_ok's rise, as at power-up. The wake on the kept code compares
nothing against vref, but the ADC must still wait for its own reference.

## Timing for the ADC

- The CDAC may connect to out no earlier than t_nov = 4 ns after clk's falling edge at the port.
- The ADC samples only once ready = 1: while trimming, out is an open-loop comparator output.
- In the CI run of commit 5fe0093, the hold edge at the port opens the main gate within 1.45..2.12 ns
  over the corners in tah, where a
  kit buffer and the co-simulation's bridges stand in for rh_cal's clk-to-trk path (row gate_open,
  limit 3 ns). Of that, the shifter and the gate drive take 0.27..0.85 ns from rh_top's trk pin
  (row gate_path, worst ss_hot). With rh_cal's routed path in place of the stand-in (0.29 ns at the
  flow's slow corner, 125 C) the hold edge opens the gate within 1.14 ns (goal clk_to_gate).

## Characteristics

Run: the CI run of commit 5fe0093 (`signoff run signoff/robin_hold.toml`, SIGNOFF PASS); rh_ota and
rh_trimdac extracted (capacitance only), the other blocks schematic. Corners tt (3.3 V, 27 C), ss_hot
(3.0 V, 85 C, wcs passives), ss_cold (3.0 V, -40 C, wcs), ff_cold (3.6 V, -40 C, bcs); dvdd 1.2 / 1.08
/ 1.08 / 1.32 V. Worst over the corners unless a corner is named. tah and sine run at reltol 1e-3,
every other bench at 1e-4.

| Figure | Value | Bench, where | Limit |
|---|---|---|---|
| Track-and-hold error after self-trim, 55 ns after the hold edge | 0.088 mV tt; 0.591 mV worst (ss_hot) | tah | <= 2 mV |
| Hold settling error 55 ns after the hold edge, 1 V CDAC step into 2 pF | 0.120 mV (ss_hot) | settle | <= 0.5 mV |
| Time to settle within 0.5 mV | 22.9..34.9 ns (worst ss_cold) | settle | stretch 40 ns |
| Phase margin, unity gain, 2 pF CDAC, vcm 1.4..2.4 V | 57.0 deg (ff_cold, 2.4 V) .. 63.1 deg | loop | >= 55 deg |
| DC loop gain, vcm 1.4..2.4 V | 79.3 dB (ss_hot, 2.4 V) .. 89.7 dB | loop | >= 66 dB |
| OTA's second pole and compensation zero, against GB | p2 2.25..2.80 GB; z1 12.6..17.0 GB (the zero that follows Rz) | ota_pz | p2 >= 2.2 GB; z1 >= 10 GB |
| Ready after the end of a 1 us supply ramp | 4.06..4.31 us | tah | <= 15 us |
| Trim span, mid-code to each end, input-referred | 16.9 mV (ss_cold) .. 23.2 mV | trim | >= 12 mV |
| Offset before trim, 48 mismatch samples at tt, 27/-40/85 C | 0.007..5.67 mV | tah | reported |
| Residual offset after trim, the same 48 samples | 0.005..0.536 mV | tah | <= 1.5 mV |
| Trim comparator's threshold against the unity-gain balance, where rh_cal decides (186.5 ns), to 16 uV | 0.090..0.144 mV | cmp | <= 0.3 mV |
| The same threshold at 186.5 ns against at 61.5 ns | 0.12..0.23 mV | cmp | reported |
| Power while converting, both supplies | 2.50 mW (tt) | tah | <= 3.5 mW |
| Bias within 5 % after a 1 us and a 100 us ramp | 0..0.11 us | startup | <= 2 us |
| avdd at which bias_ok rises, 100 us ramp, vref 1.9 V | 2.729..2.732 V | ok_trip | 2.5..3.0 V |
| Main gate open after the hold edge at the port; its shifter and drive alone | 1.45..2.12 ns; 0.27..0.85 ns | tah | <= 3 ns |
| Pedestal at 1.4 and 2.4 V relative to 1.9 V, rh_top's own hold-node load | 0.33..0.47 mV (worst ss_cold) | pedestal | <= 0.5 mV |
| SINAD, full-scale sine at 0.375 MHz | 70.6 dB (tt) | sine | >= 59 dB |
| Supply rejection avdd to out, DC / 1 MHz / 10 MHz | 92.4 / 33.3 / 13.3 dB (tt) | psrr | reported |
| Hold-phase output noise with kT/C, an estimate from .noise | 145..191 uVrms (worst ss_hot) | noise | stretch 200 uVrms |
| Model against transistors, time to settle within 0.5 mV, on conversions no parameter was fitted to | 1.55..2.96 ns (worst tt) | model (model, transistors, Icarus) | <= 5 ns |
| The model's second pole against its GB | 1.86..2.11 | model_loop | >= 1.5 |
| rh_cal's logic bench and reset test; its power-down and re-trim cases | 0 failures, 0 unknown outputs; 0 failures | logic, logic_modes (model and RTL, Icarus) | 0 |
| rh_cal routed, slow and fast corners, 5 % derate | setup 4.20 ns, hold 0.114 ns, 0 routing violations; clk to trk 0.29 ns | flow (OpenROAD) | >= 0 ns, 0; clk_to_gate 1.14 ns <= 3 ns |

The curves are drawn by doc/plots.py from the same run's decks (generated files):

![loop gain at the corners](loop_corners.png)

![hold step at the corners](settle_corners.png)

![offset before and after trim over the mismatch samples](offset_samples.png)

![power-up, trim and conversions at tt](tah_tt.png)

## Dynamic performance

A full-scale sine (1.4..2.4 V from 1 kOhm) sampled coherently at 8 MS/s after the trim, 64 held
samples read 55 ns after each hold edge and fitted with a sine of the known frequency
(benches/sine.sp, model/sinefit.py; `make sine_sweep` at commit 264717f's circuits, before Rz was
re-sized to l=1.05u and the compensation path redrawn, rh_ota and rh_trimdac extracted). The figures hold distortion and settling only, since the simulator's devices
are silent in transient. The row sine_sinad (at least 59 dB at 0.375 MHz, tt) runs in CI.

| Input | tt SINAD / SFDR | ss_hot SINAD / SFDR | ss_cold SINAD / SFDR |
|---|---|---|---|
| 0.125 MHz | 71.7 / 73.2 dB | 68.0 / 69.3 dB | 66.4 / 68.8 dB |
| 0.375 MHz | 70.5 / 73.2 dB | 63.0 / 64.9 dB | 62.7 / 64.9 dB |
| 0.875 MHz | 67.2 / 69.0 dB | 56.6 / 58.7 dB | 56.8 / 57.9 dB |
| 1.875 MHz | 61.9 / 62.8 dB | 50.3 / 52.4 dB | 50.7 / 51.4 dB |
| 3.875 MHz | 56.0 / 56.6 dB | 44.2 / 46.2 dB | 44.8 / 45.4 dB |

The effective resolution bandwidth (SINAD 3 dB below its value at 0.125 MHz) is about 0.6 MHz at tt
and 0.25..0.31 MHz at the slow corners. Above it the sampling gate's on-resistance, which still changes
with the signal, makes the hold node's lag signal-dependent, and SINAD falls about 20 dB a decade.
An ADC that needs 10 bits near Nyquist needs a sampler whose on-resistance does not follow the signal.

![SINAD and SFDR against input frequency](sine_sinad.png)

The plot is drawn by doc/sine_plot.py from the runs of make sine_sweep (generated file).

The drawn cells, from the GDS that `make layout` builds (layout/plot.py):

![rh_ota](rh_ota.png)

![rh_trimdac](rh_trimdac.png)

## Supply rejection

Rejection from each supply to out in unity gain, vin at 1.9 V, the CDAC on out (psrr bench, tt, the
CI run of commit 5fe0093, rh_ota and rh_trimdac extracted). The Miller OTA's PMOS second stage ties out to avdd above its
dominant pole, so the rejection from avdd falls 20 dB a decade from about 1 kHz. dvdd reaches out
only through the shifters' latched inputs, and the linearised circuit gives more than 190 dB there.

| Supply | DC | 1 MHz | 10 MHz |
|---|---|---|---|
| avdd | 92.4 dB | 33.3 dB | 13.3 dB |
| dvdd | above 190 dB | above 190 dB | above 190 dB |

An ADC that converts at 8 MS/s should keep avdd's ripple near 10 MHz below about 2 mV, which leaves
0.43 mV on out (under half an LSB).

![supply rejection at tt](psrr_tt.png)

## Recorded runs outside CI

These run the same decks, the slow ramps and orders at tt, with rh_ota and rh_trimdac extracted;
doc/design-notes.md has their details.

| Run | Result |
|---|---|
| make slow_ramp, 100 us ramp to 3.0 V (commit 562fd26) | code 31, offset 0.403 mV before trim and -0.270 mV after, err_max 0.170 mV, ready 5.0 us before the ramp's end |
| make slow_ramp, 100 us ramp to 3.6 V (commit 562fd26) | code 31, 0.430 mV before trim and 0.413 mV after, err_max 0.061 mV, ready 20.0 us before the ramp's end |
| make orders, avdd 1 us before dvdd (commit 4fbf866) | gates off while dvdd is absent; one trim, code 31, 0.071 mV, ready 4.70 us after the ramp |
| make orders, rst_n low mid-trim (commit 4fbf866) | trims again from mid-code: code 31, 0.071 mV, ready 4.45 us after rst_n returns |
| make orders, avdd dipping to 2.3 V for 2 us mid-trim (commit 4fbf866) | bias_ok falls, trims again: code 31, 0.071 mV, ready 4.13 us after avdd returns |
| make crossings, seven crossings of process, passives, temperature and the two supplies (lsup, lsdn at commit 51147c5's blocks; cmp, loop, settle, tah at commit 1678b3e; all before the power-down devices) | lsup within 2 ns and 0.1 ns of skew; comparator 0.106..0.132 mV from balance at six crossings, no value at ss_bcs_cold then (0.095 mV at commit fb811da's circuits and deck); PM 57.3..61.0 deg; settling error 0.012..0.114 mV; tah (commit 1678b3e) code 30..32, at most 0.27 mV after trim, err_max at most 0.82 mV, gate_open at most 1.94 ns |
| tah_slow at ff_cold, 100 us ramp to 3.6 V, KLU (commit 41e0601, before rh_tgate's PMOS was widened) | ok_h's trip runs through; code 32, 0.350 mV before trim and 1.143 mV after, err_max 0.677 mV, ready 20.0 us before the ramp's end |
| make sine_sweep, tt, ss_hot, ss_cold, 0.125..3.875 MHz (commit 264717f) | the table in "Dynamic performance" |
| make retrim, a fresh trim on cal_req at tt (commit af558f0) | ready falls 0.41 us after the request and rises 4.41 us after it, code 31, 0.201 mV after it |
| make drift, the trim bench at tt over temperature and avdd (commit 1992eaa, the analog circuits of 5fe0093) | the tables in "The kept code against temperature and supply" |

## Open items

Every row of the specification and of the project is met in the CI run above. The trim comparator's
threshold at the first clock edge after the replica's release lies 0.26..0.32 mV from the unity-gain
balance, against 0.09..0.14 mV where rh_cal decides, so rh_cal's two-flop synchroniser must not be
shortened; signoff/pending lists it. Above about 0.6 MHz (tt) the sampling gate's signal-dependent
on-resistance limits SINAD; a sampler whose on-resistance does not follow the signal belongs to the
12-bit variant.

dvdd absent means power-down only while dvdd has not yet been up: a dvdd lost after power-up leaves
the pd shifter latched like every rh_lsup, so the analog part keeps running (0.60 mA, a hand run at tt
on commit 3ebf035's circuits) until dvdd returns. The logic supply must therefore stay up while avdd
is, or pd be asserted before dvdd is switched off. signoff/pending lists it (pd_dvdd_lost).
