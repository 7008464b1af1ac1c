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

All figures below are **schematic** (transistor level, every block an xschem schematic; no layout, no
extraction, no model yet), from `signoff run signoff/jialf.toml` (configuration jialf, kind models) at the
commit that carries this table, unless a row names another run. The output is valid at the end of phase 2
(see the header of spice/core.sp).

RESULTS_TABLE

What is not met, and what is not built yet, is in signoff/pending, which CI prints.

## Set-up

The project needs these tools on the machine: `signoff` (the sign-off command; its last line decides, and
only SIGNOFF PASS is signed off), ngspice, xschem and the SG13G2 kit under PDK_ROOT; the Python packages
are in requirements.txt. Two commands do all the set-up:

```
make typ RANGE=wide      # the main job: the whole filter at typical; figures, and build/typ_wide.png
bash .ci/run             # the tests: installs what it uses, then `make check` (netlists, signoff run, pytest)
```

Other targets: `make netlist` (xschem to SPICE, from source), `make corners RANGE=wide|narrow` (the filter
at every corner and vocm under 10 fixed-seed mismatch samples), `make test` (pytest only).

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

CI_TIME

## Signing off

`signoff` is a required tool, and its last line is the verdict: only SIGNOFF PASS is signed off. This
landing ends SIGNOFF OPEN: every row that fails is on the pending list, and parts of the specification are
not built yet.
