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
OTA compares a held vref sample, pedestal included, against vref; rh_cal's successive approximation sets
the 6-bit trim code, MSB first, 8 cycles a bit. ready rises once the loop is closed again.

## Results

From `spec/table.md` of the CI run of commit CI_COMMIT (`signoff run signoff/robin_hold.toml`,
schematics with estimated wire loads, four locked corners, 16 mismatch samples at tt at three
temperatures; verdict SIGNOFF OPEN: everything that is not met stands in signoff/pending, so this is
not signed off). The last rows are the project's own.

TABLE_MD

## Set-up

Tools the project needs, as installed on this machine kind: ngspice 45 with its d_cosim Icarus
interface, Icarus Verilog, Yosys, Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

    make sim     # the whole IP at the typical corner: power-up, self-trim, track and hold (about 5 min)
    make test    # installs what the tests need (pip), builds rh_cal, runs pytest; what .ci/run calls

`make signoff` runs `signoff run` on every configuration in `signoff/` (all benches at the four locked
corners and the 16-sample mismatch run at three temperatures; see `.ci/run`). `make tables` sweeps the
gm/ID tables in `sizing/tables/` again from the kit's models, and `make sizing` prints the OTA's first-cut
sizing table that `ip/rh_ota.sp` cites.

## Layout of the project

| Folder | What |
|---|---|
| ip/ | one block a file, hand-written SPICE: rh_bias, rh_ota, rh_trimdac, rh_tgate, rh_hold, rh_lsup, rh_lsdn; parents rh_core, rh_top |
| rtl/ | rh_cal.sv, the trim logic (synthesisable SystemVerilog) |
| benches/ | plain ngspice decks: startup, loop, settle, trim, tah, noise; block benches pedestal, lsdn, lsup |
| sizing/ | square-law worked example, gm/ID tables swept from the kit, the OTA's first-cut sizing |
| signoff/ | robin_hold.toml (kind models), the lock's copy robin_hold.limits.toml, pending |
| tests/ | pytest |
| docs/ | datasheet.md, design-notes.md (each design failure, its cause and fix), review.md (R1..R12) |

Not built yet (listed in `signoff/pending`): the real-number model and its fit, the logic bench and the
OpenROAD flow of rh_cal, the layout of rh_core, the planted faults, and the runs at the crossings.
