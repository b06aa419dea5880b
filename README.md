# Robin-Hold

Robin-Hold is a 3.3 V track-and-hold input buffer IP for a microcontroller's 10-bit SAR ADC, on IHP
SG13G2 (sg13_hv MOS for everything analog, sg13g2_stdcell at 1.2 V for its trim logic). It samples the
pin at 8 MS/s, drives the ADC's 2 pF capacitor DAC to within 0.5 mV 55 ns after the hold edge, and trims
its own offset at power-up, using its OTA as a comparator. Supply 3.0 to 3.6 V with 1.2 V for the
logic, -40 to 85 C, signal 1.4 to 2.4 V, mid-scale reference 1.9 V.

```
 avdd 3.0-3.6 V, dvdd 1.08-1.32 V, vss               .- rh_cal (rtl/rh_cal.sv, 1.2 V) ---------.
                                                     | clk rst_n cmp bias_ok pd cal_req          |
 vin --[rh_tgate main]--+ hold                       |  -> trk trk_r cal trim[5:0] ready         |
 vref -[0.9k]-[rh_tgate replica]--+--(+)             '--^-------^-------|----|----|------|-------'
                        |      [rh_ota]--out--+--> CDAC 2 pF           |    |    |      |
                    [rh_hold]  (-)<--Sfb--fb--'    cmp, bias_ok via [rh_lsdn] x2   [rh_lsup] x9
 vref ------------ Scn ------'   Cc+Rz via Scc (its first-stage end held at avdd while trimming)
                     ^ trim currents: [rh_trimdac] 6 bits + a half-LSB unit while trimming
 [rh_bias] constant-gm, start-up, bias_ok (current and avdd good), off while pd_h = 1
 pd --> [rh_lsup] fed with !pd --> pd_h (high for pd = 1 or dvdd absent at power-up)
 rh_core = rh_ota + rh_trimdac + 6 rh_lsup;  rh_top = the analog IP (ip/rh_top.sp)
```

Normal mode (cal = 0): the main gate tracks vin while clk = 1 and the OTA follows the hold node in unity
gain through Sfb (fb is a sense pin, tied to out at the CDAC). Trim mode (cal = 1): the main gate stays
open, the replica gate samples vref onto the hold node, Scn ties (-) to vref and Sfb and Scc open, so the
OTA compares a held vref sample, pedestal included, against vref through an auto-zeroed comparator
(rh_lscmp); rh_cal's successive approximation sets the 6-bit trim code, MSB first, 4 cycles a bit.
ready rises once the loop is closed again. bias_ok rises once the bias runs and avdd exceeds
vref / 0.70 (about 2.72 V).

Power-down (pd = 1): every analog current stops, out floats, bias_ok and cmp are 0 and rh_cal keeps
the trim code. When pd falls, rh_cal waits for the bias (bias_ok low since pd rose, then high), closes
the loop on the kept code and raises ready about 1.5 us later; a part that was not trimmed, lost
bias_ok before pd or has a request pending trims in full. cal_req (held two clk periods) asks for a
fresh trim, for instance after the die's temperature has moved (datasheet).

## Results

From `spec/table.md` of the CI run of commit 5fe0093 (`.ci/run` on a clean clone with an empty HOME, 8
cores: exit 0, 313 tests passed, 26 min 57 s of wall time and 172.4 CPU-minutes). rh_ota and rh_trimdac are
simulated from their extracted layout (capacitance only, fingers merged), the other blocks from their
schematics with estimated wire loads, so signoff labels the figures "schematic"; four locked corners,
16 mismatch samples at tt at three temperatures. Every configuration ends SIGNOFF PASS
(robin_hold.toml, crossings.toml, rh_ota.toml and rh_trimdac.toml), the four planted faults are
caught, and the goal clk_to_gate reads 1.135 ns (at most 3). signoff/pending lists one difference of the
project's own (the comparator's threshold at the first clock edge), which no row fails, one behaviour
not met (a dvdd lost after power-up does not power the analog part down) and one set of records
outside CI. The rows after the locked ones are the project's own. Later checks of the same circuits
ended green but over the 180 CPU-minute budget; signoff/pending lists their times (ci_cpu).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Track-and-hold error after self-trim, typical corner | at most 2 | 0.088 | mV | tt | 0.088 | 0.088 | met on the schematic |
| Track-and-hold error after self-trim, every corner | at most 2 | 0.591 | mV | ss_hot | 0.088 | 0.591 | met on the schematic |
| Hold settling error 55 ns after the hold edge, 1 V CDAC step into 2 pF | at most 0.5 | 0.12 | mV | ss_hot | 0.013 | 0.12 | met on the schematic |
| Stretch: time to settle within 0.5 mV | at most 40 | 34.917 | ns | ss_cold | 22.911 | 34.917 | met on the schematic (stretch) |
| Phase margin in unity gain with the 2 pF load, loop probed inside the closed loop | at least 55 | 57.018 | deg | ff_cold vcm=2.4 | 57.018 | 63.115 | met on the schematic |
| DC open-loop gain | at least 66 | 79.296 | dB | ss_hot vcm=2.4 | 79.296 | 89.747 | met on the schematic |
| Ready after the supply ramp | at most 15 | 4.314 | us | ss_cold | 4.0639 | 4.314 | met on the schematic |
| Residual offset after trim, \|out - in\| at the reference, every mismatch sample | at most 1.5 | 0.536 | mV | tt temp=85 sample 4 | 0.005 | 0.536 | met on the schematic |
| Offset before trim (reported only) | no limit | 2.57 | mV | tt temp=27 sample 1 | 0.007 | 5.674 | measured on the schematic (stretch) |
| Trim span from mid-code to each end, input-referred | at least 12 | 16.871 | mV | ss_cold | 16.871 | 23.167 | met on the schematic |
| Power from both supplies while converting at 8 MS/s | at most 3.5 | 2.4987 | mW | tt | 2.4987 | 2.4987 | met on the schematic |
| Bias current within 5% of final after the end of the supply ramp | at most 2 | 0.10986 | us | ss_hot tramp=1e-06 | 0 | 0.10986 | met on the schematic |
| Stretch: hold-phase output noise with kT/C (estimate from .noise) | at most 200 | 191.42 | uVrms | ss_hot | 144.49 | 191.42 | met on the schematic (stretch) |
| \|model - transistor\| time to settle within 0.5 mV | at most 5 | 2.9592 | ns | tt | 1.5477 | 2.9592 | met on the schematic |
| Failures of the self-checking logic bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 4.198 | ns | tt | 4.198 | 4.198 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.114 | ns | tt | 0.114 | 0.114 | met |
| Violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Supply rejection avdd to out, DC (reported) | no limit | 92.372 | dB | tt | 92.372 | 92.372 | measured on the schematic (stretch) |
| Supply rejection avdd to out, 1 MHz (reported) | no limit | 33.313 | dB | tt | 33.313 | 33.313 | measured on the schematic (stretch) |
| Supply rejection avdd to out, 10 MHz (reported) | no limit | 13.293 | dB | tt | 13.293 | 13.293 | measured on the schematic (stretch) |
| Supply rejection dvdd to out, 1 MHz (reported) | no limit | 259.03 | dB | tt | 259.03 | 259.03 | measured on the schematic (stretch) |
| Failures of the logic bench's power-down and re-trim cases | at most 0 | 0 |  | tt | 0 | 0 | met |
| bias_ok while avdd is absent (dvdd, rst_n and clk up) | at most 0.108 | 1.7907e-08 | V | ss_hot | 2.8341e-11 | 1.7907e-08 | met on the schematic |
| ready while avdd is absent (dvdd, rst_n and clk up) | at most 0.108 | 8.9684e-08 | V | ss_hot | 1.1593e-09 | 8.9684e-08 | met on the schematic |
| \|(+) operating point - vcm\| in the loop bench | at most 1 | 1.6021e-05 | mV | ss_hot vcm=1.4 | 1.7739e-08 | 1.6021e-05 | met on the schematic |
| Pedestal at 1.4 and 2.4 V relative to 1.9 V | at most 0.5 | 0.46607 | mV | ss_cold | 0.32638 | 0.46607 | met on the schematic |
| rh_lsdn output high, 50 uV overdrive | at least 0.972 | 1.08 | V | ss_hot | 1.08 | 1.32 | met on the schematic |
| rh_lsdn output low, 50 uV overdrive | at most 0.108 | 1.7671e-08 | V | ss_hot | 5.5662e-12 | 1.7671e-08 | met on the schematic |
| rh_lsdn output with avdd absent | at most 0.108 | 1.7671e-08 | V | ss_hot | 5.5685e-12 | 1.7671e-08 | met on the schematic |
| rh_lsup delay, rising | at most 2 | 1.6175 | ns | ss_hot | 0.63352 | 1.6175 | met on the schematic |
| rh_lsup delay, falling | at most 2 | 0.90416 | ns | ss_hot | 0.29375 | 0.90416 | met on the schematic |
| rh_lsup output with dvdd absent (10 % of avdd) | at most 0.33 | 0.068111 | V | ss_cold | 0.052876 | 0.068111 | met on the schematic |
| avdd at which bias_ok rises, 100 us ramp | at least 2.5, at most 3 | 2.7289 | V | ss_hot tramp=0.0001 | 2.7289 | 2.7316 | met on the schematic |
| ok_h with vref absent, avdd ramped to vdd | at most 0.33 | 0.016071 | V | ss_cold tramp=0.0001 | 0.010239 | 0.016071 | met on the schematic |
| Main gate open after the hold edge at the port | at most 3 | 2.121 | ns | ss_hot | 1.453 | 2.121 | met on the schematic |
| rh_lsup, out against outb at avdd/2, both edges | at most 0.1 | 0.038423 | ns | ss_hot | 0.0074729 | 0.038423 | met on the schematic |
| Trim-mode threshold minus unity-gain offset, input-referred | at most 0.3 | 0.14374 | mV | ff_cold | 0.090092 | 0.14374 | met on the schematic |
| Trim-mode threshold at 186.5 ns against at 61.5 ns after the release (reported) | no limit | 0.1667 | mV | tt | 0.12065 | 0.22802 | measured on the schematic (stretch) |
| Trim deck's offsets, worst change from 3.0 to 3.5 us | at most 10 | 0 | uV | tt | 0 | 0 | met on the schematic |
| N+ areas outside a well with a part farther than 20 um from a substrate tie (LU.b), rh_ota and rh_trimdac | at most 0 | 0 |  | tt | 0 | 0 | met |
| Spaces beside wide lines under the Metal1..5 and TopMetal2 limits, rh_ota and rh_trimdac | at most 0 | 0 |  | tt | 0 | 0 | met |
| First non-dominant pole of the OTA's open-loop response, against GB = A0 p1 | at least 2.2 | 2.2465 | x GB | ff_cold vcm=2.4 | 2.2465 | 2.8028 | met on the schematic |
| Compensation zero of the OTA's open-loop response (the zero that follows Rz), against GB = A0 p1 | at least 10 | 12.61 | x GB | ff_cold vcm=2.4 | 12.61 | 16.999 | met on the schematic |
| SINAD of the held output, full-scale sine at 0.375 MHz, 8 MS/s | at least 59 | 70.609 | dB | tt | 70.609 | 70.609 | met on the schematic |
| Supply current in power-down, operating point at pd = 1 (rh_top, avdd and dvdd) | at most 1 | 0.0034816 | uA | ff_cold | 0.0023395 | 0.0034816 | met on the schematic |
| Supply current in power-down, averaged over 100 us of a transient (rh_top, avdd and dvdd) | at most 1 | 0.0034817 | uA | ff_cold | 0.0023403 | 0.0034817 | met on the schematic |
| Supply current in the last microsecond of a 2 us power-down after trim and conversions | at most 1 | 0.041565 | uA | ss_hot | 0.025654 | 0.041565 | met on the schematic |
| bias_ok in power-down | at most 0.108 | 1.7682e-08 | V | ss_hot | 9.5683e-12 | 1.7682e-08 | met on the schematic |
| cmp in power-down | at most 0.108 | 1.7671e-08 | V | ss_hot | 5.679e-12 | 1.7671e-08 | met on the schematic |
| bias_ok after pd falls, avdd and vref steady | at most 1.4 | 0.15681 | us | ss_hot | 0.075875 | 0.15681 | met on the schematic |
| ready after pd falls, on the kept trim code | at most 3 | 1.534 | us | ss_cold | 1.5339 | 1.534 | met on the schematic |
| Trim code after the wake against the code before power-down | at most 0 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Offset on the kept code after the wake, \|out - in\| at the reference | at most 1.5 | 0.371 | mV | ff_cold | 0.194 | 0.371 | met on the schematic |
| Track-and-hold error of the first conversions after the wake, 55 ns after the hold edge | at most 2 | 0.582 | mV | ss_hot | 0.088 | 0.582 | met on the schematic |
| p2 of the model's fit over the loop's crossover band, against its GB | at least 1.5 | 1.8576 | x GB | ff_cold | 1.8576 | 2.1114 | met on the schematic |
| rh_top's trk pin to the main gate open (shifter and drive) | at most 3 | 0.845 | ns | ss_hot | 0.273 | 0.845 | met on the schematic |
| rh_cal's routed clk-to-trk and clk-to-trk_r delay, slow corner (bound in the goal clk_to_gate) | no limit | 0.29 | ns | tt | 0.29 | 0.29 | measured (stretch) |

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
`make sine_sweep` (the sine bench at 0.125..3.875 MHz at tt, ss_hot and ss_cold; `make sine_plot` then
draws doc/sine_sinad.png from it),
`make crossings` (the blocks' short benches and tah at the crossings), `make orders` (the other
supply order, rst_n mid-trim, bias_ok lost mid-trim), `make retrim` (a fresh trim on cal_req, whole IP
at tt) and `make drift` (the trim step against temperature and avdd at tt, for the datasheet). `make layout_png` draws doc/rh_ota.png and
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
| benches/ | plain ngspice decks: startup, loop, settle, trim, tah, sine, noise, psrr, pd (power-down, wake and re-trim on the whole IP); block benches pedestal, lsdn, lsup, cmp, gate, ota_pz, ota_dc, ok_trip, wake; supply orders order_* |
| layout/ | rh_layout.py (gdstk: rh_ota and rh_trimdac), merge.py (the extracted netlists' parallel fingers merged for simulation), rules.py (LU.b and the wide-metal spacing), plot.py |
| model/ | rh_tah.sv, the real-number SystemVerilog model; fit.py and bench.py, the model bench and its fit from the loop, settle, cmp, trim, gate and wake decks at the corner; poles.py, the pole-zero fit of the OTA's response (vector fitting); sinefit.py, the sine bench's three-parameter fit (SINAD, SFDR, ENOB); params/tt.txt, a parameter file written by the model bench at tt |
| sizing/ | square-law worked example, gm/ID tables swept from the kit, the OTA's first-cut sizing |
| signoff/ | robin_hold.toml (kind models), the lock's copy robin_hold.limits.toml, rh_ota.toml and rh_trimdac.toml (kind analog), crossings.toml, pending |
| tests/ | pytest; tests/logic/ holds rh_cal's logic bench and reset test around the model, tests/cases/ the test inputs written here, tests/faults/ the planted faults (patches) |
| doc/ | datasheet.md, design-notes.md (each design failure, its cause and fix), design_review.rst (the review table: R1..R12, C1..C3, F1..F10, G1..G4, J1..J7, K1..K5, L1..L5) |

