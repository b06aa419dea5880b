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

- Power-up: bias_ok rises once the constant-gm bias runs and avdd exceeds about 2.5..2.9 V (the
  level at which the OTA works at vref); it stays low while avdd is absent, whatever dvdd does.
  rh_cal waits 8 cycles after bias_ok, trims 6 bits MSB first at 8 cycles a bit, closes the loop for
  4 cycles and raises ready: 63 cycles, about 7.9 us at 8 MHz after bias_ok. If bias_ok falls, rh_cal
  returns to waiting at mid-code and trims again.
- Trim: the main gate stays open, the replica gate (through 0.9 kOhm, the main path's source) samples
  vref onto the hold node once a bit while the OTA's first stage is equalised, and the open-loop OTA
  compares the held sample, pedestal included, against vref for 560 ns. A half-LSB current on one side
  centres each decision, so the residual is within half an LSB.
- Normal mode: track while clk = 1, hold while clk = 0, the OTA in unity gain drives out.

## Timing for the ADC

- The CDAC may connect to out no earlier than t_nov = 4 ns after clk's falling edge at the port.
- The ADC samples only once ready = 1: while trimming, out is an open-loop comparator output.
- The hold edge at the port opens the main gate within GATE_OPEN.

## Characteristics

CHAR_TABLE

## Not yet characterised

Layout and extraction, the real-number model, the logic's own bench and flow, and the runs at the
crossings of the corners are not done yet; signoff/pending lists each.
