# Jialf: switched-capacitor low-pass channel filter, IHP SG13G2, 1.2 V

Jialf is a fully differential switched-capacitor low-pass channel filter for the baseband of a low-power
narrowband radio receiver, on IHP SG13G2 (sg13_lv MOS, cap_cmim) at 1.2 V. It is a Fleischer-Laker biquad
with two two-stage Miller OTAs, each with a triode nulling resistor that tracks 1/gm2 and a
differential-difference common-mode loop on its first-stage loads. Two ranges share every capacitor ratio
(fc = fs/20): wide, fc = 50 kHz at a 1 MHz clock; narrow, fc = 12.5 kHz at 250 kHz, with the bias current
a quarter of wide. It is meant as a hard IP block with a datasheet. In this revision the OTA's core is
drawn (KLayout script over the kit's PCells), passes DRC and LVS, and every bench of the filter simulates
its extraction; the other blocks are transistor-level schematics. The model, the control logic and the
datasheet are not built yet.

```
             clk ──► clkgen ──► p1 p1d p2 p2d (+ complements), rst ─────────────────┐
             en  ──►   │                                                           │
                       ▼                                                           ▼
 inp ─Rs─►  ┌──────────────── core (SPICE: caps + tg + 2 x ota) ────────────────────┐ ──► outp ─► next stage
 inn ─Rs─►  │  [C1] ─► OTA1/CA ─► [C12] ─► OTA2/CB ──┬──► out                       │ ──► outn    (bench)
            │    ▲ [C3 from out] ◄──────────────────┤   rst: CA, CB shorted,       │
            │                       [C4 damping] ◄──┘        OTA inputs at vcmi    │
            └───────────────────────────────────────────────────────────────────────┘
 iref(1 uA) ─► bias ──► ib1, ib2 (one per OTA), vrz (nulling-resistor gate)   vcmi, vcmo from the bench
 wide ───────► bias (x4 in wide)                    later: ctrl (RTL) between en/wide/clk and the blocks

 ota (SPICE) = ota_core (drawn, extracted: pair, loads, second stage, Rz, Cc, ib diode)
             + ota_cm   (schematic: the DDA common-mode amplifier and the bias diodes)
```

## Results

Run: `bash .ci/run` on a clean clone of commit 5c1de64 with an empty HOME (`signoff run
signoff/ota.toml`, then `signoff run signoff/jialf.toml`); the commit that carries this table changes only
documents. **Extracted**: the OTA core is simulated from its C-only extraction (Magic, through signoff) in
every row of both configurations; ota_cm, bias, clkgen and tg are schematics. The output is valid at the
end of phase 2 (see the header of spice/core.sp).

| figure | limit | wide (1 MHz clock) | narrow (250 kHz clock) | corners |
|---|---|---|---|---|
| supply current at tt | <= 150 uA wide, <= 50 uA narrow (stretch <= 25) | 89.6 uA | 22.8 uA | tt only |
| gain at fc/4 at tt (passband) | -0.3 .. +0.3 dB | -0.003 dB | -0.003 dB | tt only |
| gain at fc | -3.5 .. -2.5 dB | -3.015 dB at tt | -3.010 dB at tt | -3.025 .. -3.009 dB over the four corners, both ranges |
| gain at 4 fc (stopband) | <= -20 dB | -23.25 dB at tt | -23.26 dB at tt | -23.28 .. -23.25 dB over the four corners |
| output common mode | 570 .. 630 mV | 600.4 mV at tt | 600.7 mV at tt | 599.3 .. 601.3 mV over the four corners |
| output common mode, 10 fixed-seed mismatch samples, tt | 570 .. 630 mV | 591.8 .. 610.2 mV | 591.6 .. 609.9 mV | tt only |
| output common mode, full-scale DC output (own row) | 570 .. 630 mV | 601.1 mV at tt | 597.5 mV at tt | 596.2 .. 603.1 mV over the four corners |
| start-up from a supply ramp | <= 50 us | 18.0 us at tt | 18.0 us at tt | 15.0 .. 18.0 us over the four corners |
| OTA DC gain (ota_loop) | >= 60 dB | 72.3 dB at tt | 77.2 dB at tt | 68.2 .. 78.5 dB, four corners, both ranges |
| OTA phase margin, differential (ota_loop; also the row of signoff/ota.toml) | >= 55 deg | 62.3 deg at tt | 65.3 deg at tt | 62.3 .. 73.2 deg |
| OTA phase margin, common mode (ota_loop) | >= 45 deg | 66.5 deg at tt | 70.3 deg at tt | 66.4 .. 72.8 deg |
| OTA output common mode in ota_loop's operating point (no limit; repair of the first review) | within 5 mV of vcmo (600 mV) | 600.2 mV at tt | 600.4 mV at tt | 598.9 .. 601.2 mV |
| settling error, full-scale step, wide | <= 0.1 % | 0.0003 % at tt | | 0.0003 .. 0.0028 % |
| clock generator: delayed-phase lag at ff 1.32 V -20 C (own row, a crossing) | >= 3 ns | 3.24 ns | | that point only |
| drawn OTA core: DRC, LVS (signoff/ota.toml) | clean, matched | pass | | 107 x 115 um, 535 fF of wiring |

Mismatch, 10 fixed seeds at tt (`make corners`, OTA core extracted, records in doc/records/ naming their
commit): the filter's untrimmed differential output offset
with a DC input of 0 has mean +0.04 mV and sigma 1.80 mV wide (-4.19 .. +1.64 mV), mean +0.03 mV and
sigma 1.86 mV narrow (-4.33 .. +1.78 mV); pm_dm with DC feedback at the holds (the OTA as used in the
filter) is at least 60.95 deg wide and 63.83 deg narrow (as ota_loop runs it, without DC feedback, at least
60.69 and 64.42 deg). Runs on clean clones of edd29bb.

Rows not measured yet (noise, model agreement, the control logic and its flow, the stretch THD) and the
parts not built (the model, ctrl, their faults, the datasheet) are in signoff/pending, which CI prints.

Output and sampled spectrum of the filter bench at tt, OTA core extracted (the make typ runs below):
[wide](doc/img/filter_tt_wide.png), [narrow](doc/img/filter_tt_narrow.png); tones at fc/4, fc and 4 fc,
0.1 V differential each. The drawn OTA core: [layout](doc/img/ota_core_layout.png) (107 x 115 um).

## Set-up

The project needs these tools on the machine: `signoff` (the sign-off command; its last line decides, and
only SIGNOFF PASS is signed off), ngspice, xschem, KLayout's Python module and the SG13G2 kit under
PDK_ROOT; the Python packages it imports are in requirements.txt. Two commands do all the set-up:

```
make typ RANGE=wide      # the main job: installs requirements.txt, the whole filter at typical; figures, build/typ_wide.png
make check               # the tests: netlists, the GDS, the kit-rules script, `signoff run` of both configurations, pytest
```

`make typ` works in both ranges (RANGE=wide or narrow). It says up front what runs and about how long,
runs the filter beside vocm and its mismatch samples, and fails only when a bench gives no figures:
`signoff sim` also judges rows of the other range and then exits 1 (listed in signoff/pending as a
'tool:' row), so the targets go through scripts/sim.py, which marks those rows as not judged by the run.
Runs at this revision, each on its own clean clone of edd29bb (empty HOME), the four side by side on
8 cores, so each took longer than it would alone: `make typ RANGE=wide` passed in 30 min 47 s (filter at
tt: gains -0.003 / -3.015 / -23.25 dB, 89.6 uA; vocm 600.4 mV, its 10 samples 591.8 .. 610.2 mV) and
`make typ RANGE=narrow` in 31 min 5 s (-0.003 / -3.010 / -23.26 dB, 22.8 uA; vocm 600.7 mV, samples
591.6 .. 609.9 mV), each writing build/typ_RANGE.png (the two plots linked above); `make corners
RANGE=wide` and `RANGE=narrow` passed in 36 min 14 s and 42 min 7 s (the filter at the four corners
beside vocm, then the mismatch records doc/records/mismatch_wide.txt and mismatch_narrow.txt). `make crossings` ran once on a clean clone of 4ef8934 (44
runs, 19 min beside the others, every row met; doc/records/crossings.txt). Earlier tries: on clean
clones of bf4c010, make typ stopped at once because the target did not draw the GDS (fixed in afaed08),
and make corners lost its vocm runs to the 5-minute time-out with five makes on the machine (time-outs
raised in edd29bb); at edd29bb one make corners stopped when the kit's PCell library failed to load in
four processes at once (doc/notes kit-pcell-parallel-load) and was run again on a fresh clone.

CI runs `bash .ci/run`, which installs what the project uses (make if missing, the Python packages of
requirements.txt) and then calls `make check`; it passes with an empty HOME.

Other targets: `make netlist` (xschem to SPICE), `make corners RANGE=wide|narrow` (the filter at every
corner beside vocm and its mismatch samples, then the mismatch records), `make crossings` (each block's
shortest bench at the crossing corners, into doc/records/crossings.txt), `make layout` (the GDS, `signoff
run signoff/ota.toml`, the filter at tt on the extraction), `make test` (pytest only).

## Layout of the sources

| path | what |
|---|---|
| xschem/ota_core.sch, ota_cm.sch, bias.sch, clkgen.sch, tg.sch | leaf cells, one block a file, sizing reasons beside the devices; each draws its signal path with wires (bias: its stacks and diodes, gate rails as labels; clkgen: each gate wired, chains joined, one row a section); bias and clkgen are typed out by xschem/gen/*.py, committed beside them |
| spice/ota.sp, core.sp, jialf.sp | the OTA over its two leaves, the biquad core and the top cell `jialf`, hand-written SPICE |
| scripts/ota_core_layout.py | the drawn OTA core: KLayout Python over the kit's PCells, placed one at a time (GDS under build/, never committed) |
| scripts/kit_rules.py | the own check of two kit rules on the GDS (LU.b; wide-metal spacing on Metal1-5 and TopMetal2), run in CI |
| scripts/sim.py, crossings.sh, mismatch.sh, netlist.sh | make's helpers: signoff sim for typ/corners, the crossing and mismatch records, xschem netlists |
| benches/*.sp | plain ngspice decks, one bench each; fixture.spi is the filter decks' source, clock, references and load, ota_net.spi the OTA loop network; benches/blocks/ holds block benches; crossings.toml and mismatch.toml are the configurations of the records, kept out of signoff/ so that CI does not run them |
| jialf/ | measurement code (waveform reading, DFT gain extraction, post scripts, plot) and the charge-equation H(z) of the biquad |
| tests/ | pytest of jialf/ and of the kit-rules script; tests/cases/ garbled and missing waveforms; tests/faults/ the planted fault patches |
| signoff/ | jialf.toml (the filter, kind models), ota.toml (the drawn core, kind analog), the locked limits (copies), pending |
| doc/records/ | generated records of the crossing and mismatch runs, each naming its generator and commit |
| doc/design_review.rst | the project's review table (R1-R15, S1-S2) and the repairs after the first landing |
| doc/notes/ | one short note for each design failure met |

## CI time

The last run, on a clean clone of bb375be (the commit before this text, whose only later change is the
own pending row cm-vs-vcmi): exit 0, 22 min 49 s wall clock, `make check` 1368 s, 168.2 CPU minutes; ota
SIGNOFF PASS, jialf SIGNOFF OPEN, 48 pytest cases passed. The table above is from the run before it:

Recorded for the review findings on CI time (R8, R13), from the run on 5c1de64 (8 cores, empty HOME,
clean clone): `bash .ci/run` took 20 min 29 s wall clock, `make check` 1228 s of it (signoff's spec check
of jialf 1204 s, faults 6 s; the ota configuration about 20 s), and the processes it waited for used 153.5
CPU minutes (153.0 user, 0.4 system, as `.ci/run` prints at its end). With the extracted core a filter run
costs about twice the schematic's (one ss_hot wide run: 11 min 53 s against 6 min 03 s, 128 periods); the
first CI run with it took 40 min 12 s (clean clone of c6e06fc, with two other simulations on the machine),
so cycles were trimmed, never tolerances: the filter bench settles 25 periods and samples 80 (108 a run),
the startup bench runs 45 us, vocm 10 periods narrow, vocm_fs 20 periods (doc/design_review.rst, R13).

## Signing off

`signoff` is a required tool, and its last line is the verdict. signoff/ota.toml (the drawn core) ends
SIGNOFF PASS (DRC, LVS, extraction, pm_dm at every corner in both ranges, two faults caught by lvs); signoff/jialf.toml ends SIGNOFF OPEN (every built row met, the ota_loop fault caught by pm_cm): every row that fails is on the pending list,
and parts of the specification are not built yet.

Only SIGNOFF PASS is signed off.
