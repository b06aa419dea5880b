# Robin-Hold

Robin-Hold is a 3.3 V track-and-hold input buffer IP for a microcontroller's 10-bit SAR ADC, on IHP
SG13G2 (sg13_hv MOS for everything analog, sg13g2_stdcell at 1.2 V for its trim logic). It samples the
pin at 8 MS/s, drives the ADC's 2 pF capacitor DAC to within 0.5 mV 55 ns after the hold edge, and trims
its own offset at power-up, using its OTA as a comparator. Supply 3.0 to 3.6 V with 1.2 V for the
logic, -40 to 85 C, signal 1.4 to 2.4 V, mid-scale reference 1.9 V.

```
 avdd 3.0-3.6 V, dvdd 1.08-1.32 V, vss               .- rh_cal (rtl/rh_cal.sv, 1.2 V) ---------.
                                                     | clk rst_n cmp bias_ok                     |
 vin --[rh_tgate main]--+ hold                       |  -> trk trk_r cal trim[5:0] ready         |
 vref -[0.9k]-[rh_tgate replica]--+--(+)             '--^-------^-------|----|----|------|-------'
                        |      [rh_ota]--out--+--> CDAC 2 pF           |    |    |      |
                    [rh_hold]  (-)<--Sfb--fb--'    cmp, bias_ok via [rh_lsdn] x2   [rh_lsup] x9
 vref ------------ Scn ------'   Cc+Rz via Scc (its first-stage end held at avdd while trimming)
                     ^ trim currents: [rh_trimdac] 6 bits + a half-LSB unit while trimming
 [rh_bias] constant-gm, start-up, bias_ok (current and avdd good)
 rh_core = rh_ota + rh_trimdac + 6 rh_lsup;  rh_top = the analog IP (ip/rh_top.sp)
```

Normal mode (cal = 0): the main gate tracks vin while clk = 1 and the OTA follows the hold node in unity
gain through Sfb (fb is a sense pin, tied to out at the CDAC). Trim mode (cal = 1): the main gate stays
open, the replica gate samples vref onto the hold node, Scn ties (-) to vref and Sfb and Scc open, so the
OTA compares a held vref sample, pedestal included, against vref through an auto-zeroed comparator
(rh_lscmp); rh_cal's successive approximation sets the 6-bit trim code, MSB first, 4 cycles a bit.
ready rises once the loop is closed again. bias_ok rises once the bias runs and avdd exceeds
vref / 0.70 (about 2.72 V).

## Results

From `spec/table.md` of the CI run of commit 697859b (`signoff run signoff/robin_hold.toml`,
schematics with estimated wire loads, four locked corners, 16 mismatch samples at tt at three
temperatures; verdict SIGNOFF OPEN: everything that is not met stands in signoff/pending, so this is
not signed off). The last rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Track-and-hold error after self-trim, typical corner | at most 2 | 0.919 | mV | tt | 0.919 | 0.919 | met on the schematic |
| Track-and-hold error after self-trim, every corner | at most 2 | 1.606 | mV | ff_cold | 0.145 | 1.606 | met on the schematic |
| Hold settling error 55 ns after the hold edge, 1 V CDAC step into 2 pF | at most 0.5 | 0.082 | mV | ss_hot | 0.007 | 0.082 | met on the schematic |
| Stretch: time to settle within 0.5 mV | at most 40 | 31.369 | ns | ss_cold | 12.212 | 31.369 | met on the schematic (stretch) |
| Phase margin in unity gain with the 2 pF load, loop probed inside the closed loop | at least 55 | 66.1 | deg | ff_cold vcm=2.4 | 66.1 | 75.4 | met on the schematic |
| DC open-loop gain | at least 66 | 79.296 | dB | ss_hot vcm=2.4 | 79.296 | 89.747 | met on the schematic |
| Ready after the supply ramp | at most 15 | 7.7515 | us | ss_cold | 7.5013 | 7.7515 | met on the schematic |
| Residual offset after trim, \|out - in\| at the reference, every mismatch sample | at most 1.5 |  | mV |  |  |  | not measured |
| Offset before trim (reported only) | no limit |  | mV |  |  |  | not measured (stretch) |
| Trim span from mid-code to each end, input-referred | at least 12 | 16.871 | mV | ss_cold | 16.871 | 23.166 | met on the schematic |
| Power from both supplies while converting at 8 MS/s | at most 3.5 | 2.4998 | mW | tt | 2.4998 | 2.4998 | met on the schematic |
| Bias current within 5% of final after the end of the supply ramp | at most 2 | 0 | us | tt tramp=1e-06 | 0 | 0 | met on the schematic |
| Stretch: hold-phase output noise with kT/C (estimate from .noise) | at most 200 | 219.82 | uVrms | ss_hot | 162.63 | 219.82 | missed on the schematic (stretch) |
| \|model - transistor\| time to settle within 0.5 mV | at most 5 |  | ns |  |  |  | not measured |
| Failures of the self-checking logic bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| bias_ok while avdd is absent (dvdd, rst_n and clk up) | at most 0.108 | 1.7776e-08 | V | ss_hot | 1.7792e-11 | 1.7776e-08 | met on the schematic |
| ready while avdd is absent (dvdd, rst_n and clk up) | at most 0.108 | 8.9684e-08 | V | ss_hot | 1.1593e-09 | 8.9684e-08 | met on the schematic |
| \|(+) operating point - vcm\| in the loop bench | at most 1 | 1.0637e-05 | mV | ss_hot vcm=1.4 | 5.5951e-09 | 1.0637e-05 | met on the schematic |
| Pedestal at 1.4 and 2.4 V relative to 1.9 V | at most 0.5 | 0.35226 | mV | ff_cold | 0.22628 | 0.35226 | met on the schematic |
| rh_lsdn output high, 50 uV overdrive | at least 0.972 | 1.08 | V | ss_hot | 1.08 | 1.32 | met on the schematic |
| rh_lsdn output low, 50 uV overdrive | at most 0.108 | 1.7671e-08 | V | ss_hot | 5.5661e-12 | 1.7671e-08 | met on the schematic |
| rh_lsdn output with avdd absent | at most 0.108 | 1.7671e-08 | V | ss_hot | 5.5682e-12 | 1.7671e-08 | met on the schematic |
| rh_lsup delay, rising | at most 2 | 0.75317 | ns | ss_hot | 0.21081 | 0.75317 | met on the schematic |
| rh_lsup delay, falling | at most 2 | 1.4561 | ns | ss_hot | 0.55207 | 1.4561 | met on the schematic |
| rh_lsup output with dvdd absent (10 % of avdd) | at most 0.33 | 0.064694 | V | ss_cold | 0.050966 | 0.064694 | met on the schematic |
| avdd at which bias_ok rises, 100 us ramp | at least 2.5, at most 3 | 2.5404 | V | ff_cold tramp=0.0001 | 2.5404 | 2.838 | met on the schematic |
| Main gate open after the hold edge at the port | at most 3 | 2.57 | ns | ss_hot | 1.64 | 2.57 | met on the schematic |

The rows without a figure are not built yet or did not run in every sample: see signoff/pending. The
residual offset after trim was at most 0.976 mV in the 42 samples that ran (limit 1.5 mV).

## Set-up

Tools the project needs, as installed on this machine kind: ngspice 45 with its d_cosim Icarus
interface and KLU, Icarus Verilog, KLayout (the kit's DRC and LVS decks), OpenROAD-flow-scripts in
`$FLOW_HOME` (/opt/orfs/flow) with its ihp-sg13g2 platform, Python 3.11 with numpy, gdstk and
klayout (installed by `make deps`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

    make sim     # the whole IP at the typical corner: power-up, self-trim, track and hold (about 2 min)
    make test    # installs what the tests need (pip), builds rh_cal and the GDS, runs pytest; what .ci/run calls

`make sim` and `make test` build the GDS of rh_ota and rh_trimdac first (`make layout`, into build/gds),
extract them with `signoff extract` and merge each extracted netlist's parallel fingers into one device
(build/extracted/*.merged.spice), since every bench simulates their extraction. `make signoff` runs `signoff run` on every configuration
in `signoff/`: robin_hold.toml (all benches at the four locked corners and the 16-sample mismatch run
at three temperatures), rh_ota.toml and rh_trimdac.toml (DRC, LVS and extraction of the drawn cells),
and crossings.toml (ok_h's trip over mismatch at the crossings). Recorded runs outside CI:
`make slow_ramp` (100 us supply ramps to 3.0 and 3.6 V; 30 and 40 minutes on one core at commit
562fd26, before KLU and reltol 1e-3 in tah),
`make crossings` (the blocks' short benches and tah at the crossings) and `make orders` (the other
supply order, rst_n mid-trim, bias_ok lost mid-trim). `make layout_png` draws doc/rh_ota.png and
doc/rh_trimdac.png from the built GDS, and `make plots` the datasheet's curves from the decks of the
last `make signoff`. `make tables` sweeps the gm/ID tables in `sizing/tables/` again
from the kit's models, and `make sizing` prints the OTA's first-cut sizing table that `ip/rh_ota.sp`
cites. `python3 -m flow.run` takes rh_cal through the stock OpenROAD flow on ihp-sg13g2 to detailed
routing in build/flow (about a CPU-minute) and prints the flow bench's figures.

## Layout of the project

| Folder | What |
|---|---|
| ip/ | one block a file, hand-written SPICE: rh_bias, rh_ota, rh_trimdac, rh_tgate, rh_hold, rh_lsup, rh_lsdn, rh_lscmp; parents rh_core, rh_top |
| rtl/ | rh_cal.sv, the trim logic (synthesisable SystemVerilog) |
| flow/ | the stock OpenROAD flow for rh_cal: config.mk, rh_cal.sdc, hooks for tracks, routing, the clock tree and the final reports; run.py runs it and reads its reports |
| benches/ | plain ngspice decks: startup, loop, settle, trim, tah, noise; block benches pedestal, lsdn, lsup, cmp, ota_pz, ota_dc; supply orders order_* |
| layout/ | rh_layout.py (gdstk: rh_ota and rh_trimdac), merge.py (the extracted netlists' parallel fingers merged for simulation), rules.py (LU.b and the wide-metal spacing), plot.py |
| model/ | rh_tah.sv, the real-number SystemVerilog model; fit.py and bench.py, its fit from the loop and settle decks and the model bench; poles.py, the pole-zero fit of the OTA's response (vector fitting); params/tt.txt, a parameter file written by the model bench at tt |
| sizing/ | square-law worked example, gm/ID tables swept from the kit, the OTA's first-cut sizing |
| signoff/ | robin_hold.toml (kind models), the lock's copy robin_hold.limits.toml, rh_ota.toml and rh_trimdac.toml (kind analog), crossings.toml, pending |
| tests/ | pytest; tests/logic/ holds rh_cal's logic bench and reset test around the model, tests/cases/ the test inputs written here, tests/faults/ the planted faults (patches) |
| doc/ | datasheet.md, design-notes.md (each design failure, its cause and fix), design_review.rst (the review table: R1..R12, C1..C3, F1..F10, G1..G4) |

