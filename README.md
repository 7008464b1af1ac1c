# Jialf: switched-capacitor low-pass channel filter, IHP SG13G2, 1.2 V

Jialf is a fully differential switched-capacitor low-pass filter for the baseband of a low-power narrowband
receiver: a Fleischer-Laker biquad (second-order Butterworth, 0 dB passband) with two two-stage Miller OTAs,
each with a triode nulling resistor that tracks 1/gm2 and a differential-difference common-mode loop. You
clock it at 1 MHz for fc = 50 kHz (wide range) or at 250 kHz for fc = 12.5 kHz (narrow). It is a hard IP
block: the OTA core is drawn and extracted, the other blocks are transistor schematics of the kit, and the
control logic is SystemVerilog mapped to the kit's cells. The datasheet is doc/datasheet.md. Take the output at
the end of clock phase 2 (clk low): connect your next stage no earlier than 40 ns after the clk fall, when phase
1 has ended at every corner, and sample by the clk rise (a stage that connects at the clk fall fails the gain at fc).

```
 clk, en, wide ─► ctrl ─► ph_en ─► clkgen ─► p1 p1d p2 p2d (+ complements), rst ──────────────┐
                   ├────► bias_en, bias_wide ─► bias (iref 1 uA) ─► ib1 ib2 vrz ──┐            │
                   └────► rdy                                                    ▼            ▼
 inp/inn ─► [C1] ─► OTA1 (CA) ─► [C12] ─► OTA2 (CB) ──┬───────────────────────────────► outp/outn
             ▲                                        │  rst: CA, CB shorted, OTA inputs at vcmi
             └──── [C3] ◄─────────────────────────────┤  vcmi, vcmo: common-mode references
                                [C4 damping] ◄────────┘
 ota = ota_core (drawn: pair, loads, second stage, Rz, Cc, output cap) + ota_cm (the DDA common-mode loop)
```

## Results

From `bash .ci/run` on a clean clone of 128349c, empty HOME: **ota and jialf SIGNOFF PASS** (25 of 25 items,
4 of 4 faults), 152 pytest cases. Rows simulate the OTA core extracted (C only), the other blocks as schematics;
noise, THD and the agreement are the Python model, fitted by block benches at the same corner. "Window": the
worst of the nominal point and the two diagonal corners of the vcmi window (0.55-0.65 V, datasheet).

| figure | limit | wide | narrow | over |
|---|---|---|---|---|
| gain at fc/4, tt | -0.3 .. +0.3 dB | -0.007 dB | -0.010 dB | tt |
| gain at fc | -3.5 .. -2.5 dB | -3.036 .. -3.024 dB | -3.037 .. -3.023 dB | four corners |
| gain at 4 fc | <= -20 dB | -23.27 .. -23.26 dB | -23.26 .. -23.26 dB | four corners |
| supply current | <= 150 / <= 50 uA (stretch 25) | 112.8 uA | 29.3 uA (stretch missed) | tt |
| output common mode | 570 .. 630 mV | 602.0 .. 604.0 mV | 602.8 .. 603.5 mV | four corners; 10 seeds at tt: 600.8 .. 610.8 mV |
| output common mode, full-scale output (own row) | 570 .. 630 mV | 607.3 mV | 602.5 mV | ss_hot; every corner in doc/records/vocm_fs.txt (79a7df8) |
| start-up from a supply ramp | <= 50 us | 16.0 .. 20.0 us | 18.0 us | four corners; with the logic's cells 22.0 us (ss_cold narrow) |
| OTA DC gain, output at 0 / at +-0.4 V (own row) | >= 60 dB | 65.6 / 61.8 dB | 71.7 / 69.4 dB | worst: four corners, window |
| OTA phase margin: integrating / holding (own row) / CM | >= 55 / 55 / 45 deg | 72.1 / 67.3 / 57.3 deg | 82.6 / 79.5 / 66.1 deg | worst: four corners, window |
| settling error, full-scale step | <= 0.1 % | <= 0.037 % | | four corners |
| in-band noise, 0 .. fc (model) | <= 120 uVrms | 100.3 uVrms (kT/C 80.8; OTAs 59.4: white 57.6, 1/f 14.2, summing-node current 1.3) | | tt |
| model against transistors, gain at fc | <= 0.3 dB | <= 0.014 dB | <= 0.025 dB | four corners |
| THD, 0.4 Vpp at fc/4 (model; stretch) | <= -60 dB | -97.1 dB (transistors -99.6) | -97.3 dB (-100.3) | tt; transistors in doc/records/thd_*.txt (39349b6) |
| end of phase 1 after the clk fall (p1d; own row) | <= 40 ns, where the next stage may connect | 16.8 .. 25.4 ns | | four corners, schematic clkgen |
| control logic: Icarus failures, unknowns; flow slack slow / fast | 0, 0; >= 0 ns | 0, 0; 0.61 / 0.10 ns | | no routing violation |
| drawn OTA core, signoff/ota.toml | DRC, LVS, pm_dm | pass, 107 x 259 um, 134 devices | | four corners, both ranges |

Planted faults, each caught (CI): dda_load_gate_on_cmb (ota_cm) by pm_cm (-11.3 .. -1.1 deg); vrz_feed_legs_on_we
(bias) by noise (172.9 uVrms); en_sync_sync_clear and wide_sync_no_clear (rtl/ctrl.sv) by ctrl_bench and
ctrl_reset; in signoff/ota.toml cc_bypasses_rz (schematic) and pair_drain_via_mirrored (layout script) by lvs.
The gains are fitted, with the biquad's natural mode beside the tones, to the output 5 ns before each clk rise,
with the next stage connected as the datasheet directs. Plots: in the datasheet, each naming its run.

## Set-up

You need `signoff` (the sign-off command; its last line is the verdict), ngspice, xschem, Icarus Verilog,
Yosys, OpenROAD ($FLOW_HOME), KLayout's Python ($PYTHON_EXE) and the SG13G2 kit under PDK_ROOT; the Python
packages are in requirements.txt. Two commands do all the set-up on a fresh machine:

```
make typ RANGE=wide   # the main job (or RANGE=narrow): installs requirements.txt, then the filter and vocm
                      # at typical side by side, each run's figures as it ends; build/typ_RANGE.png
make check            # the tests, as CI runs them (bash .ci/run): netlists, GDS, kit rules,
                      # `signoff run` of signoff/ota.toml beside signoff/jialf.toml, pytest
```

On clean clones of 1388d0a with an empty HOME, side by side: `make typ` 15 min 4 s wide, 15 min 21 s narrow
(gains -0.0073 / -3.0262 / -23.263 dB and -0.0097 / -3.0318 / -23.256 dB; doc/img/filter_tt_*.png). Draw
the GDS of two clones one at a time: the kit's PCell library can fail to load when two draws overlap.
Other targets (each says what it runs and about how long; records go to doc/records/, naming their commit):
`make corners RANGE=...`, `crossings`, `vcmi`, `fullscale`, `thd RANGE=...`, `params`, `range-change`,
`stage-clkfall`, `layout`, `ctrl`, `flow`, `test`. The model alone: `python3 -m jialf.model --range wide --tone 10e3`.

## Open

signoff/pending (CI prints it): CI time, below; the narrow current against its 25 uA stretch row (29.3 uA;
the binding 50 uA holds); a 'tool:' row on `signoff sim`. Not built yet: the layouts of the capacitor array,
ota_cm, clkgen and bias, and the macro with its LEF. The records in doc/records (but filter_clkfall.txt) and
the model's committed parameters predate the 134-device OTA core and the next stage switched from clk; the
range-change and ctrl_stop decks still switch theirs from the filter's phases.

## CI

`bash .ci/run` installs what it uses (make, requirements.txt), checks the tools and runs `make check`; it
passes with an empty HOME. Clean clone of 128349c, 8 cores: exit 0 in 38 min 58 s, **over the 30-minute
budget** (signoff/pending: ci-minutes; doc/design_review.rst R8). Runs x CPU-minutes of jialf's spec check
(from the times of its run folders; the spec check took 34.1 min, the faults 4.4):

| bench | filter | vocm | model | startup | clkgen_timing | ota_loop | thd | vocm_fs | startup_ctrl | ota_hold | 4 others | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| runs | 8 | 28 | 8 | 8 | 5 | 8 | 2 | 2 | 1 | 8 | 7 | 85 |
| CPU-min | 84.7 | 62.0 | 55.7 | 23.4 | 10.6 | 8.0 | 4.7 | 4.6 | 3.4 | 3.1 | 4.6 | 264.7 |

## Signing off

`signoff` is a tool this project requires: `signoff run signoff/ota.toml` signs off the drawn OTA core and
`signoff run signoff/jialf.toml` the filter (every row of the specification, the own rows, the planted
faults). Review history: doc/design_review.rst; design failures: doc/notes/.

Only SIGNOFF PASS is signed off.
