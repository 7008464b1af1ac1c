# noise: scaling the OTA's first stage and Cc by 3 left the in-band noise at 131 uV; a differential output cap brought it to 113

- Failed: the first sizing (MT, M1/M2, MF1/MF2, MC1/MC2 x3 in width, CC1/CC2 x3 in area) gave noise_uvrms = 131.2
  (OTAs 103.3) against the 120 uV row; the row needs the OTA part under about 89 uV (kT/C is 80.8).
  Schematic runs (`signoff sim CONFIG noise` and `ota_loop settle`, tt, wide, `--schematic`) on scratch
  configurations, each a copy of signoff/jialf.toml naming a resized netlist:

  | try | change (from 7ca8a9a) | noise / OTA part uV | pm_dm / pm_cm deg | settle % |
  |---|---|---|---|---|
  | base  | none                                            | 155.5 / 132.8 | 63.9 / 66.7 | 0.0001 |
  | K3    | stage 1 x3 (same finger widths), CC x3 (43.3u)  | 131.2 / 103.3 | 75.9 / 50.8 | 0.00004 |
  | C3    | CC x3 alone                                     | 131.2 / 103.3 | 84.6 / 82.2 | 0.46 (fails) |
  | K3cc  | K3, CC x4.5 (53u)                               | 127.0 / 97.9  | 84.1 / 60.4 | 0.006 |
  | K3rz  | K3, MRZ 27u (Rz*gm2 about 1)                    | 132.9 / 105.5 | 61.2 / 48.3 | 0.00007 |
  | K3m3  | K3, M3/M4 26u                                   | 142.5 / 117.3 | 98.0 / 58.6 | 0.012 |
  | K3d1  | K3, 1 pF between outp and outn                  | 119.2 / 87.6  | 61.7 / 50.8 | 0.004 |
  | K3d15 | K3, 1.5 pF between the outputs                  | 116.6 / 84.0  | 56.6 / 50.8 | 0.029 |
  | K45d1 | K3cc, 1 pF between the outputs                  | 115.3 / 82.3  | 72.0 / 60.4 | 0.003 |
  | K45d2 | K3cc, 2 pF between the outputs                  | 111.2 / 76.4  | 63.1 / 60.4 | 0.077 |
  | S1    | K45d1, PMOS loads in 6u fingers, pair 12u       | 112.8 / 78.7  | 71.6 / 62.5 | 0.62 at ss_hot; CM 632 mV |
  | S2    | K45d1, pair in 12u fingers (kept)               | 112.9 / 78.8  | 71.8 / 60.5 | 0.0009 |

- Cause: each OTA's sampled noise has two parts. The first stage's, about kT/(beta*Cc) times its noise
  factor, falls with Cc (C3 = K3: the current only holds the crossover and the slew). The second stage's
  and Rz's, about kT/CL at the output over the second pole, is untouched by Cc and stage 1: in K3 it was
  about 116 of the 162 uV of OTA1's sampled integrating-phase noise (most of it 10-100 MHz).
- Fix (S2, drawn): stage 1 x3 as first sized (pair in 12u fingers; MT, MF, MC by finger count, as the mirror
  and the DDA's diode MA have them: 6u PMOS fingers moved the DDA's balance, output CM 632 mV, settle 0.62%
  at ss_hot), CC1/CC2 4.2 pF (x4.5; drawn as 25u x 56.18u halves) and CD1/CD2, 1 pF between outp and outn
  in two halves with opposite plates: it loads the differential mode only (2 pF a side), not the CM loop.
  1 pF there (655 um2) did more than 1.4 pF more on each Cc (1870 um2 in all: K3cc). The cell grows from 107 x 115 to 107 x 256 um; each OTA
  draws 51.6 uA wide (39.1 before).
- Extracted (OTA core extracted by signoff, C only; the other blocks schematics; commit 39b4fb5, whose
  circuit this is), `signoff sim signoff/jialf.toml BENCH --corner C --at narrow=0`:
  noise (tt) 112.7 uV (kT/C 80.8, OTAs 78.5); ota_loop tt: dc_gain 72.4 dB, pm_dm 69.9, pm_cm 59.9 deg,
  output CM 603.1 mV, 51.6 uA an OTA; ss_hot: 68.3 dB, 72.1, 63.9 deg; settle 0.0056 % (tt), 0.0092 %
  (ss_hot); vocm (tt) 603.3 mV; filter (tt): 0 dB -0.008, fc -3.012, stop band -23.26 dB, idd 114.6 uA;
  narrow (filter, tt, `--at narrow=1`): -0.003, -3.009, -23.26 dB, idd 29.5 uA (the 25 uA stretch row is
  lost; idd_narrow <= 50 holds).
  `signoff run signoff/ota.toml` passes (DRC, LVS, both faults); pm_dm extracted, wide / narrow: tt
  69.9 / 69.9, ss_cold 62.5 / 58.1, ss_hot 72.1 / 69.1, ff_hot 82.1 / 88.6 deg (ota-pm-extracted.md's
  table is of the former core).
- Seen, not mended (the bench is the model's): below 1 kHz the densities of benches/model/ota_noise.sp
  rise as 1/f (11 uV/rtHz at 10 Hz before, 19 in K3, about sqrt of the pair's gate area): the pair's
  gate-current noise integrating on the summing node, which only the 1 GH hold ties at DC. The model folds
  it white into 0..fs/2: below 1 kHz it is 54 / 86 uV of OTA1's / OTA2's sampled 120 / 140 uV (S2). In the
  switched circuit it would be a few uV. ngspice's per-device noise summary is unusable with the OSDI PSP
  models (its scale is off), so the split above is by experiment.
