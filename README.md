# Jialf: switched-capacitor low-pass channel filter, IHP SG13G2, 1.2 V

Jialf is a fully differential switched-capacitor low-pass channel filter for the baseband of a low-power
narrowband radio receiver, on IHP SG13G2 (sg13_lv MOS, cap_cmim) at 1.2 V. It is a Fleischer-Laker biquad
with two two-stage Miller OTAs, each with a triode nulling resistor that tracks 1/gm2 and a
differential-difference common-mode loop on its first-stage loads. Two ranges share every capacitor ratio
(fc = fs/20): wide, fc = 50 kHz at a 1 MHz clock; narrow, fc = 12.5 kHz at 250 kHz, with the bias current
a quarter of wide. It is meant as a hard IP block with a datasheet; this landing is the first cut on
transistors, every block still a schematic (nothing is drawn yet).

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
```

## Results

Run: `bash .ci/run` on a clean clone of commit 2c76d15, with an empty HOME (`signoff run
signoff/jialf.toml`, configuration jialf, kind models); the run on 72627aa, which has the same circuits and
benches, gave the same figures. The commit that carries this table changes only documents. Every figure is **schematic**: all blocks are
transistor-level xschem schematics; nothing is drawn or extracted yet and the Python model is not built.
The output is valid at the end of phase 2 (see the header of spice/core.sp).

| figure | limit | wide (1 MHz clock) | narrow (250 kHz clock) | corners |
|---|---|---|---|---|
| supply current at tt | <= 150 uA wide, <= 50 uA narrow (stretch <= 25) | 89.5 uA | 22.8 uA | tt only |
| gain at fc/4 at tt (passband) | -0.3 .. +0.3 dB | -0.005 dB | -0.006 dB | tt only |
| gain at fc at tt | -3.5 .. -2.5 dB | -3.021 dB | -3.015 dB | -3.022 .. -3.014 dB over the four corners, both ranges |
| gain at 4 fc (stopband) | <= -20 dB | -23.26 dB at tt | -23.26 dB at tt | -23.27 .. -23.26 dB over the four corners |
| output common mode at tt | 570 .. 630 mV | 614.4 mV | 611.5 mV | 609.8 .. 616.9 mV over the four corners |
| output common mode, 10 fixed-seed mismatch samples, tt | 570 .. 630 mV | 613.7 .. 624.7 mV | 610.0 .. 620.4 mV | tt only |
| output common mode, full-scale DC output (own row) | 570 .. 630 mV | 615.4 mV at tt | 610.5 mV at tt | 604.5 .. 617.8 mV over the four corners |
| start-up from a supply ramp | <= 50 us | 19.0 us | 30.0 us | the same at every corner |
| OTA DC gain (ota_loop) | >= 60 dB | | | 68.0 .. 78.4 dB, four corners, both ranges |
| OTA phase margin, differential / common mode | >= 55 / >= 45 deg | | | 59.7 .. 65.4 / 65.9 .. 71.7 deg |
| settling error, full-scale step, wide | <= 0.1 % | 0.0075 % at tt | | 0.0052 .. 0.0153 % |

Rows not measured yet (noise, model agreement, the control logic and its flow, the stretch THD) and the
parts not built (the drawn OTA, the extracted rows, the model, ctrl) are in signoff/pending, which CI
prints. The OTA rows are asked for extracted; here they stand on the schematic only.

Output and sampled spectrum of the filter bench at tt (same run): [wide](doc/img/filter_tt_wide.png),
[narrow](doc/img/filter_tt_narrow.png); tones at fc/4, fc and 4 fc, 0.1 V differential each.

## Set-up

The project needs these tools on the machine: `signoff` (the sign-off command; its last line decides, and
only SIGNOFF PASS is signed off), ngspice, xschem and the SG13G2 kit under PDK_ROOT; the Python packages
are in requirements.txt. Two commands do all the set-up:

```
make typ RANGE=wide      # the main job: the whole filter at typical; figures, and build/typ_wide.png
make check               # the tests: netlists, `signoff run signoff/jialf.toml` whole, pytest
```

`make typ RANGE=wide` was run once at this revision (schematic, tt): the same figures as the table's
wide column, and build/typ_wide.png. It prints every row that its benches feed, so narrow-range rows show
up judged against the wide run's figure (idd_narrow "missed"); `signoff run` judges each row only at its
own range.

CI runs `bash .ci/run`, which installs what the project uses (make if missing, the Python packages of
requirements.txt) and then calls `make check`; it passes with an empty HOME.

Other targets: `make netlist` (xschem to SPICE, from source), `make corners RANGE=wide|narrow` (the filter
at every corner and vocm under 10 fixed-seed mismatch samples; not run as a target at this revision, its
benches ran at every corner inside `signoff run`), `make test` (pytest only).

## Layout of the sources

| path | what |
|---|---|
| xschem/ota.sch, bias.sch, clkgen.sch, tg.sch | leaf cells, one block a file, sizing reasons beside the devices (bias and clkgen are typed out by xschem/gen/*.py, committed beside them) |
| spice/core.sp, spice/jialf.sp | the biquad core and the top cell `jialf`, hand-written SPICE |
| benches/*.sp | plain ngspice decks, one bench each; benches/fixture.spi is the shared source, clock, references and load; benches/blocks/ holds block benches run while designing |
| jialf/ | measurement code (waveform reading, DFT gain extraction, post scripts, plot) and the charge-equation H(z) of the biquad |
| tests/ | pytest of jialf/; tests/cases/ garbled and missing waveforms; tests/faults/ the planted fault patch |
| signoff/ | jialf.toml (benches, own rows, faults), jialf.limits.toml (the locked rows, a copy), pending |
| doc/design_review.rst | the project's review table (R1-R10, second review S1-S2) |
| doc/notes/ | one short note for each design failure met |

## CI time

Recorded for the review finding on CI time (R8), from the run on 2c76d15 (8 cores): `make check` took
991 s wall clock (signoff's spec check 984 s, faults 3 s), and the processes it waited for used 120.1 CPU
minutes (119.7 user, 0.3 system, as `.ci/run` prints at its end). A filter run is 128 clock periods; with
eight runs side by side, one thread each, the eight filter runs took 418-487 s, 3.3-3.8 s per clock
period, wide and narrow alike (the time step is held to 50 ns in both). CI on two cores
(`taskset -c 0,1`) has not been timed yet (signoff/pending).

## Signing off

`signoff` is a required tool, and its last line is the verdict. This landing ends SIGNOFF OPEN: every
row that fails is on the pending list, and parts of the specification are not built yet.

Only SIGNOFF PASS is signed off.
