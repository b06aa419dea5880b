# Robin-Hold datasheet

3.3 V track-and-hold input buffer with power-up offset trim, for a 10-bit SAR ADC with a 2 pF
capacitor DAC, on IHP SG13G2 (sg13_hv MOS; trim logic in sg13g2_stdcell at 1.2 V).

Every figure below names the run that made it: the bench (benches/), the corner, the netlist
(schematic: no block is drawn yet) and the commit. Figures are from schematics with estimated wire
loads; none is from an extracted layout.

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
| ready | out | 1.2 V | 1 once trimmed and the loop is closed again |
| trim[5:0] | out | 1.2 V | the trim code, for test |

The analog part, rh_top (ip/rh_top.sp), has the 1.2 V side ports trk, trk_r, cal, t0..t5 (in) and
cmp, bias_ok (out); the trim logic rh_cal (rtl/rh_cal.sv) sits beside it and drives them.

## Operation

- Power-up: bias_ok rises once the constant-gm bias runs, vref is present (above about 1.3 V: 1.26..1.30 V at tt, ss at -40 C and ff at 85 C, a DC sweep of rh_bias alone) and
  avdd exceeds vref / 0.70, which is 2.71..2.74 V with vref at 1.9 V over the corners, the crossings
  and the mismatch samples (startup bench, 100 us ramp). It stays low while avdd or vref is absent,
  whatever dvdd does, and falls again about 0.1 V lower. rh_cal holds trk low until bias_ok is in,
  waits 4 cycles, trims 6 bits MSB first at 4 cycles a bit, closes the loop for 4 cycles and raises
  ready, about 4.3 us at 8 MHz after bias_ok. If bias_ok falls, rh_cal returns to waiting at
  mid-code and trims again.
- Reference while ready is low: before bias_ok rises vref may settle and slew freely (the benches'
  reference follows avdd up to 1.9 V and is flat from there). From bias_ok's rise until ready, vref
  must stay within 1.9 V +-50 mV and slew less than 1 mV/us. Each bit compares a sample of vref taken
  about 62 ns earlier against vref itself, so 1 mV/us gives at most 0.06 mV of error, a small part of
  the half-LSB step that centres each decision.
- Trim: the main gate stays open, the replica gate (through 0.9 kOhm, the main path's source) samples
  vref onto the hold node once a bit while the OTA's first stage is equalised, and the open-loop OTA
  compares the held sample, pedestal included, against vref. The first stage's output is
  AC-coupled to an auto-zeroed comparator (rh_lscmp), read 61.5 ns after the replica gate opens. A
  half-LSB current on one side centres each decision, so the residual is within half an LSB.
- Normal mode: track while clk = 1, hold while clk = 0, the OTA in unity gain drives out.

## Timing for the ADC

- The CDAC may connect to out no earlier than t_nov = 4 ns after clk's falling edge at the port.
- The ADC samples only once ready = 1: while trimming, out is an open-loop comparator output.
- The hold edge at the port opens the main gate within 1.64..2.57 ns over the corners (tah, row
  gate_open, limit 3 ns).

## Characteristics

Run: `signoff run signoff/robin_hold.toml`, schematics, corners tt (3.3 V, 27 C), ss_hot (3.0 V,
85 C, wcs passives), ss_cold (3.0 V, -40 C, wcs), ff_cold (3.6 V, -40 C, bcs); dvdd 1.2 / 1.08 /
1.08 / 1.32 V; commit 697859b. Worst over the corners unless a corner is named.

| Figure | Value | Bench, where | Limit |
|---|---|---|---|
| Track-and-hold error after self-trim, 55 ns after the hold edge | 0.919 mV tt; 1.606 mV worst (ff_cold) | tah | <= 2 mV |
| Hold settling error 55 ns after the hold edge, 1 V CDAC step into 2 pF | 0.082 mV (ss_hot) | settle | <= 0.5 mV |
| Time to settle within 0.5 mV | 12.2..31.4 ns (worst ss_cold) | settle | stretch 40 ns |
| Phase margin, unity gain, 2 pF CDAC, vcm 1.4..2.4 V | 66.1 deg (ff_cold, 2.4 V) .. 75.4 deg | loop | >= 55 deg |
| DC loop gain, vcm 1.4..2.4 V | 79.3 dB (ss_hot, 2.4 V) .. 89.7 dB | loop | >= 66 dB |
| Unity-gain frequency of the loop | 50.5..80 MHz | loop | |
| Ready after the end of a 1 us supply ramp | 7.50..7.75 us | tah | <= 15 us |
| Trim span, mid-code to each end, input-referred | 16.9 mV (ss_cold) .. 23.2 mV | trim | >= 12 mV |
| Residual offset after trim, mismatch samples at tt, 27/-40/85 C | at most 0.976 mV in the 42 samples that ran; 6 of 48 stop the simulator (pending) | tah | <= 1.5 mV |
| Power while converting, both supplies | 2.50 mW (tt) | tah | <= 3.5 mW |
| Bias within 5 % after a 1 us and a 100 us ramp | 0 us | startup | <= 2 us |
| Hold-phase output noise with kT/C, an estimate from .noise (CDAC's own switch included) | 188 uV tt; 220 uV (ss_hot) | noise | stretch 200 uV |
| Pedestal at 1.4 and 2.4 V relative to 1.9 V | 0.226..0.352 mV | pedestal | <= 0.5 mV (project's row) |

The curves below are drawn by doc/plots.py from the same run's decks (generated files):

![loop gain at tt](loop_tt.png)

![power-up, trim and conversions at tt](tah_tt.png)

## Not yet characterised

Layout and extraction, the real-number model, the logic's own bench and flow, and the runs at the
crossings of the corners are not done yet; signoff/pending lists each.
