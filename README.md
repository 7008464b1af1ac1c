# Jialf: switched-capacitor low-pass channel filter, IHP SG13G2, 1.2 V

Jialf is a fully differential switched-capacitor low-pass channel filter for the baseband of a low-power
narrowband radio receiver, on IHP SG13G2 (sg13_lv MOS, cap_cmim) at 1.2 V. It is a Fleischer-Laker biquad
with two two-stage Miller OTAs, each with a triode nulling resistor that tracks 1/gm2 and a
differential-difference common-mode loop on its first-stage loads. Two ranges share every capacitor ratio
(fc = fs/20): wide, fc = 50 kHz at a 1 MHz clock; narrow, fc = 12.5 kHz at 250 kHz, with the bias current
a quarter of wide. It is a hard IP block with a datasheet (doc/datasheet.md). The OTA's core is drawn
(KLayout script over the kit's PCells), passes DRC and LVS, and every bench of the filter simulates its
extraction; the other blocks are transistor-level schematics; the control logic (rtl/ctrl.sv) is checked in
Icarus, goes through the kit's stock OpenROAD flow, and is mapped to the kit's standard cells for the
transistor decks; a Python model (jialf/model.py) gives the noise estimate and is compared with the
transistors on the gain at fc.

```
             clk ──► ctrl ──► ph_en ──► clkgen ──► p1 p1d p2 p2d (+ complements), rst ──────┐
             en  ──►  │ │                                                                   │
            wide ──►  │ └──► bias_en, bias_wide ──► bias ──► ib1, ib2, vrz ──┐              │
                      └──► rdy                                              ▼              ▼
 inp ─Rs─►  ┌──────────────── core (SPICE: caps + tg + 2 x ota) ────────────────────┐ ──► outp ─► next stage
 inn ─Rs─►  │  [C1] ─► OTA1/CA ─► [C12] ─► OTA2/CB ──┬──► out                       │ ──► outn    (bench)
            │    ▲ [C3 from out] ◄──────────────────┤   rst: CA, CB shorted,       │
            │                       [C4 damping] ◄──┘        OTA inputs at vcmi    │
            └───────────────────────────────────────────────────────────────────────┘
 iref (1 uA) into bias; vcmi, vcmo from the bench

 ota (SPICE) = ota_core (drawn, extracted: pair, loads, second stage, Rz, Cc, Cd across the outputs, ib diode)
             + ota_cm   (schematic: the DDA common-mode amplifier and the bias diodes)
 ctrl        = rtl/ctrl.sv (two-flop synchronisers, asynchronous clear on en low, rdy 32 cycles after the phases)
```

## Results

Run: `bash .ci/run` on a clean clone of commit fed4c4f with an empty HOME (`signoff run
signoff/ota.toml`, then `signoff run signoff/jialf.toml`): exit 0, **ota SIGNOFF PASS, jialf SIGNOFF PASS**
(22 of 22 spec items, 4 of 4 faults caught), 104 pytest cases, 24 min 50 s (see "CI time"); the commits after
it change only documents. **Extracted**: the OTA core is simulated from its C-only
extraction (Magic, through signoff) in every row of both configurations; ota_cm, bias, clkgen and tg are
schematics; the model rows are the Python model with parameters fitted by block benches at the same corner.
The whole-filter rows run jialf_blocks, the same blocks with the pins wired straight, where the logic does
nothing after en rises; the own row startup_with_logic runs the top cell jialf with its control logic as the
kit's standard cells (start-up at ss_cold narrow, review R6). The logic in every filter run would make each
2.3-2.4 times as long, and in every start-up run it made CI 37 min 8 s (clean clone of 6923e13, both SIGNOFF
PASS), past 30 minutes (review R13, doc/records/ctrl.txt). The output is valid at the end of phase 2 (see
the header of spice/core.sp).

| figure | limit | wide (1 MHz clock) | narrow (250 kHz clock) | corners |
|---|---|---|---|---|
| supply current at tt | <= 150 uA wide, <= 50 uA narrow (stretch <= 25) | 114.6 uA | 29.5 uA (stretch missed) | tt only |
| gain at fc/4 at tt (passband) | -0.3 .. +0.3 dB | -0.009 dB | +0.001 dB | tt only |
| gain at fc | -3.5 .. -2.5 dB | -3.010 dB at tt | -3.008 dB at tt | -3.024 .. -3.001 dB, four corners, both ranges |
| gain at 4 fc (stopband) | <= -20 dB | -23.25 dB at tt | -23.26 dB at tt | -23.28 .. -23.22 dB, four corners |
| output common mode | 570 .. 630 mV | 603.9 mV at tt | 603.1 mV at tt | 602.0 .. 604.5 mV, four corners |
| output common mode, 10 fixed-seed mismatch samples, tt | 570 .. 630 mV | 598.1 .. 606.9 mV | 598.0 .. 606.7 mV | tt only |
| output common mode, full-scale DC output (own row) | 570 .. 630 mV | 603.4 mV at tt | 601.4 mV at tt | 601.4 .. 606.3 mV, four corners |
| start-up from a supply ramp | <= 50 us | 19.0 us at tt | 18.0 us at tt | 16.0 .. 19.0 us, four corners |
| start-up with the control logic as the kit's cells in the deck (own row, review R6) | <= 50 us | | 22.0 us at ss_cold | that point only; every corner and range in doc/records/ctrl.txt: 16.0 us wide, 22.0 us narrow |
| OTA DC gain (ota_loop) | >= 60 dB | 72.4 dB at tt | 77.3 dB at tt | 68.3 .. 78.8 dB |
| OTA phase margin, differential (ota_loop; also signoff/ota.toml's row) | >= 55 deg | 69.9 deg at tt | 69.9 deg at tt | 58.1 (ss_cold narrow) .. 88.6 deg |
| OTA phase margin, common mode (ota_loop) | >= 45 deg | 59.9 deg at tt | 64.6 deg at tt | 59.9 .. 68.1 deg |
| settling error, full-scale step, wide | <= 0.1 % | 0.0056 % at tt | | 0.0029 .. 0.036 % (ss_cold) |
| in-band output noise, tt, wide (model: .noise plus sampled kT/C, an estimate) | <= 120 uVrms | 112.7 uVrms (kT/C 80.8, OTAs 78.5) | | tt only |
| model against transistors, gain at fc | <= 0.3 dB | 0.0024 dB at tt | 0.0035 dB at tt | <= 0.0057 dB, four corners |
| THD at 0.4 Vpp (stretch, model) | <= -60 dB | -119.0 dB | -119.7 dB | the model's numerical floor; transistors at 0.4 Vpp, fc/4 (`make thd`, doc/records/thd_*.txt): -74.5 dB wide, -71.8 dB narrow |
| control logic, Icarus: bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 (16147 checks, 16814 reset samples) | | RTL |
| control logic, stock OpenROAD flow: slack slow / fast (5 % derate), route violations | >= 0 ns, 0 | 0.61 ns / 0.10 ns (hold), 0 | | routed, C extracted |
| clock generator: delayed-phase lag at ff 1.32 V -20 C (own row, a crossing) | >= 3 ns | 3.24 ns | | that point only |
| drawn OTA core: DRC, LVS (signoff/ota.toml) | clean, matched | pass | | 107 x 256 um, 880 fF of wiring |

Faults (CI's faults check): dda_load_gate_on_cmb (ota_cm) caught by pm_cm (-14.3 deg at ss_cold narrow);
vrz_feed_legs_on_we (bias, the model fault) caught by noise (143.5 uVrms); en_sync_sync_clear and
wide_sync_no_clear (rtl/ctrl.sv) caught by ctrl_bench (44 failures) and ctrl_reset (1337 unknown samples);
in signoff/ota.toml cc_bypasses_rz (schematic) and pair_drain_via_mirrored (layout script) caught by lvs.

Mismatch, 10 fixed seeds at tt (scripts/mismatch.sh, OTA core extracted, doc/records/mismatch_*.txt):
the filter's untrimmed differential output offset with a DC input of 0 has mean +0.07 mV and sigma 1.17 mV
wide (-1.58 .. +2.51 mV; doc/records/mismatch_wide.txt, run at 4219764), mean +0.06 mV and sigma 1.18 mV
narrow (-1.63 .. +2.50 mV; mismatch_narrow.txt, 59b0c67, a document-only descendant of 6c480dc); pm_dm with
DC feedback at the holds (the OTA as used in the filter) is at least 66.9 deg wide and 66.7 deg narrow.
Before the noise change (edd29bb) the offset sigma was 1.80 / 1.86 mV.

Outside CI (doc/records/, each naming its commit): the vcmi window (`make vcmi`, 48e2ea4: output common mode 587.7 ..
591.9 mV at vcmi 0.55 V with the input common mode at 0.65 V, and 614.2 .. 615.7 mV at 0.65 V with it at 0.55 V,
four corners, both ranges); the THD runs (`make
thd`); the control logic on transistors (doc/records/ctrl.txt, e7db49c .. 6923e13: start-up with the logic at
every corner, 16.0 us wide and 22.0 us narrow; en lowered with the clock stopped high and low turns bias and
phases off in 18 ns, rst closes in 1.4 ns and the supply falls to 0.125 uA; one ss_hot filter run with the
logic, both ranges, within 0.025 dB of the run without); a range change while
running (`make range-change`, doc/records/range_change.txt, ss_hot, both orders: no sample taken with rdy high
after the first pin change, every sample within 0.056 mV of a run that stays in the final range once rdy
returns). The crossing record (doc/records/crossings.txt, 4ef8934) is of the OTA before the noise change and
was not run again.

The kit's logic cells used to stop ngspice at a clock edge ("timestep too small", review finding K1): steps of
0.8 ns inside an edge let Newton wander, and the OSDI PSP model overflowed to NaN on the retry. The benches'
clock (benches/clock.spi) now takes the same 2 ns ramp in ten 0.2 ns segments, a breakpoint each; the
filter's figures moved by at most 0.0002 dB (doc/notes/ctrl-kit-flop-timestep.md).

Open (signoff/pending, which CI prints): the narrow stretch current (29.5 uA against 25) is lost to the noise
fix; signoff sim's range judging (a 'tool:' row). No part of the specification is unbuilt.

Plots (jialf/figures.py from this run's folders; the spectrum from the THD record): [frequency response](doc/img/response.png), [OTA loop
gains](doc/img/ota_loop_bode.png), [start-up](doc/img/startup.png), [output spectrum](doc/img/spectrum.png);
the filter bench's output (make typ): [wide](doc/img/filter_tt_wide.png), [narrow](doc/img/filter_tt_narrow.png);
the drawn OTA core: [layout](doc/img/ota_core_layout.png).

## Set-up

The project needs these tools on the machine: `signoff` (the sign-off command; its last line decides, and
only SIGNOFF PASS is signed off), ngspice, xschem, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow
scripts ($FLOW_HOME), KLayout's Python module and the SG13G2 kit under PDK_ROOT; the Python packages it
imports are in requirements.txt. Two commands do all the set-up:

```
make typ RANGE=wide      # the main job: installs requirements.txt, the whole filter at typical; figures, build/typ_wide.png
make check               # the tests: netlists, the GDS, the kit-rules script, `signoff run` of both configurations, pytest
```

`make typ` works in both ranges (RANGE=wide or narrow). It says up front what runs and about how long,
runs the filter beside vocm and its mismatch samples, and fails only when a bench gives no figures:
`signoff sim` also judges rows of the other range and then exits 1 (listed in signoff/pending as a
'tool:' row), so the targets go through scripts/sim.py, which marks those rows as not judged by the run.
Runs at this revision, each on its own clean clone of cb76838 (empty HOME; the later commits change the
start-up decks, the own rows of signoff/jialf.toml, the range-change comparison and documents, not the
benches make typ runs), side by side with each other and, for their first minutes, with other simulations:
`make typ RANGE=wide` passed in 7 min 48 s (filter
at tt: gains -0.009 / -3.010 / -23.25 dB, 114.6 uA; vocm 603.9 mV, its 10 samples 598.1 .. 607.0 mV) and `make
typ RANGE=narrow` in 7 min 42 s (+0.001 / -3.008 / -23.26 dB, 29.5 uA; vocm 603.1 mV, samples 598.0 .. 606.7
mV), each writing build/typ_RANGE.png (the two filter plots linked above). The narrow clone's first try, started
at the same moment as the wide one, stopped while drawing the GDS: the kit's PCell library failed to load one
of its own files (FileNotFoundError) while the other clone loaded it; run again later, it passed (the kit's
PCells one at a time, as signoff's notes say). `make corners` was not run again at this revision (its mismatch part, scripts/mismatch.sh, was:
the records named above); `make crossings` last ran on 4ef8934, before the noise change.

CI runs `bash .ci/run`, which installs what the project uses (make if missing, the Python packages of
requirements.txt), checks that signoff, ngspice, xschem, iverilog, yosys and openroad are there, and then
calls `make check`; it passes with an empty HOME.

Other targets: `make netlist` (xschem to SPICE; the control logic mapped to the kit's cells), `make corners
RANGE=wide|narrow` (the filter at every corner beside vocm and its mismatch samples, then the mismatch
records), `make crossings` (each block's shortest bench at the crossing corners), `make vcmi` (the output
common mode at the ends of the vcmi window, every corner), `make params` (the model's committed parameter
files, from the tt model runs), `make thd RANGE=...` (one transistor run at 0.4 Vpp beside the model's THD),
`make ctrl` and `make flow` (the control logic's Icarus benches and its OpenROAD flow), `make range-change`
(a range change while running, with the logic on transistors), `make layout` (the GDS, `signoff run
signoff/ota.toml`, the filter at tt on the extraction), `make test` (pytest only). The model alone:
`python -m jialf.model --range wide --tone 10e3` prints gain, settling error and noise from
jialf/params/wide.json (or `--params FILE`).

## Layout of the sources

| path | what |
|---|---|
| xschem/ota_core.sch, ota_cm.sch, bias.sch, clkgen.sch, tg.sch | leaf cells, one block a file, sizing reasons beside the devices; each draws its signal path with wires (bias: its stacks and diodes, gate rails as labels; clkgen: each gate wired, chains joined, one row a section); bias and clkgen are typed out by xschem/gen/*.py, committed beside them |
| spice/ota.sp, core.sp, jialf.sp | the OTA over its two leaves, the biquad core, and the top cells `jialf` (with the control logic and rdy) and `jialf_blocks` (the same blocks, pins wired straight), hand-written SPICE |
| rtl/ctrl.sv | the control logic (SystemVerilog); scripts/ctrl_netlist.py maps it with Yosys to the kit's standard cells as SPICE subcircuit `ctrl` (built, not committed) |
| flow/ | the kit's stock OpenROAD flow on ctrl: run.sh, config.mk, ctrl.sdc (1 MHz, 5 % derate), slack.tcl |
| jialf/ | measurement code (waveform reading, DFT and least-squares tone gains, post scripts, plots), the charge-equation H(z) of the biquad (biquad.py), the model (model.py), its command benches (modelbench.py) and committed parameter files (params/, generated) |
| scripts/ota_core_layout.py | the drawn OTA core: KLayout Python over the kit's PCells, placed one at a time (GDS under build/, never committed) |
| scripts/kit_rules.py | the own check of two kit rules on the GDS (LU.b; wide-metal spacing on Metal1-5 and TopMetal2), run in CI |
| scripts/ | make's helpers: sim.py (signoff sim for typ/corners), crossings.sh, mismatch.sh, model_record.sh, range_change.sh, netlist.sh |
| benches/ | plain ngspice decks, one bench each; fixture.spi is the filter decks' source, clock, references and load; window.spi the input window; the OTA benches' networks ota_net.spi (integrating) and ota_hold_net.spi (holding) over ota_env.spi (supply, references, levels), measured by ota_margin.spi (ota_loop, ota_hold); benches/blocks/ block benches; benches/model/ the model's block decks, fc-tone and THD runs; benches/ctrl/ the Icarus benches; crossings.toml, mismatch.toml and ctrl_runs.toml configure the records, kept out of signoff/ so that CI does not run them |
| tests/ | pytest of jialf/, the model, the range-change comparison and the kit-rules script; tests/cases/ garbled and missing inputs; tests/faults/ the planted fault patches |
| signoff/ | jialf.toml (the filter, kind models), ota.toml (the drawn core, kind analog), the locked limits (copies), pending |
| doc/datasheet.md | the datasheet |
| doc/records/ | generated records of the runs outside CI (crossings, mismatch, vcmi, THD, the control logic, range change), each naming its generator and commit |
| doc/design_review.rst | the project's review table (R1-R15, S1-S2), the third step's findings and the repairs |
| doc/notes/ | one short note for each design failure met |

## CI time

The run of the results table, on a clean clone of fed4c4f (8 cores, empty HOME): exit 0, 24 min 50 s wall
clock, `make check` 1488 s of it (signoff's spec check of jialf 1413 s, its faults check 44 s), 184.7 CPU
minutes of the processes it waited for (183.9 user, 0.8 system, as `.ci/run` prints at its end). The run
before it, on a clean clone of 9605997, differed only in the order of the own rows (start-up with the logic
last, judged from 25.9 to 28.4 min of the spec check) and gave the same results table: 29 min 49 s, 206.6 CPU
minutes, at the edge of the budget; signoff runs the benches in the order of the rows, so the one long run of
the own rows now comes first among them (20.5 to 22.8 min). How much of the 5 minutes is that order and how
much the machine (the filter runs took 9.6 against 10.5 min) was not separated. The run before those, on a
clean clone of 6923e13 with the logic in all eight start-up runs, passed with the same figures but took
37 min 8 s and 226 CPU minutes (R13). Earlier, on 6c4ffd2 (no logic in any deck, the single-pulse clock),
26 min 37 s and 192.5 CPU minutes; on fcf6e88, 32 min 45 s, after which cycles were trimmed, never tolerances
(doc/design_review.rst, R13): the filter bench fits its three tones to 40 samples (68 periods a run, not 108),
the model's fc-tone run to 10 (37, not 47), start-up runs 30 us wide (45 narrow), vocm 12 periods wide and
vocm_fs 12; each trim was checked against the longer runs of the fcf6e88 run (within 0.012 dB; within 1.4 mV).
The control logic's gate netlist costs 2.3-2.4 times per filter run (ss_hot, doc/records/ctrl.txt), so it is in
the one start-up run of the own row startup_with_logic.

## Signing off

`signoff` is a required tool, and its last line is the verdict. In the run above signoff/ota.toml (the drawn
core) ended SIGNOFF PASS (DRC, LVS, extraction, pm_dm at every corner in both ranges, two faults caught by
lvs) and signoff/jialf.toml ended SIGNOFF PASS (every row of the specification measured and met, four faults
caught); signoff/pending still lists what the project itself holds open (see "Open" above).

Only SIGNOFF PASS is signed off.
