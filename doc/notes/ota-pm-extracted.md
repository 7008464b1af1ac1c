# ota: differential phase margin on the extracted core

Run: `signoff run signoff/ota.toml` on commit e944652 (ota_core extracted by Magic, C only; ota_cm, bias
and tg are the deck's schematic fixture), ota_loop, pm_dm_deg, worse of the two OTAs. Schematic column:
`signoff sim signoff/ota.toml ota_loop --schematic` on the same commit.

| corner | wide extracted | wide schematic | narrow extracted | narrow schematic |
|---|---|---|---|---|
| tt      | 61.9 | 63.6 | 64.5 | 66.4 |
| ss_cold | 64.6 | 66.2 | 62.7 | 64.4 |
| ss_hot  | 66.2 | 67.7 | 66.3 | 67.9 |
| ff_hot  | 65.4 | 67.2 | 70.7 | 72.9 |

- The row (at least 55 deg) is met everywhere on the extraction; the wiring (535 fF in all) costs 1.5 to
  2.2 deg. No attempt to mend pm_dm was needed, so none is recorded.
- One schematic change came with the layout and moved the figure: MRZ1/MRZ2 are drawn as two 10u fingers
  (ng=2, W=20u as before) instead of one 20u finger. The schematic's pm_dm at tt wide went from 59.9 deg
  (ng=1, commit ae0e74b, signoff/jialf.toml) to 63.6. The narrower finger has a threshold ~23 mV higher
  (Rz overdrive 121 -> 98 mV at tt wide, x1 unchanged), so Rz is larger. Rz*gm2 and Rz's overdrive
  (`signoff sim signoff/jialf.toml ota_op --schematic`, e944652's schematic with ng=1 and ng=2):

  | corner, range | ng=1 Rz*gm2 | ng=1 overdrive | ng=2 Rz*gm2 | ng=2 overdrive |
  |---|---|---|---|---|
  | tt wide       | 1.07 | 121 mV | 1.34 | 98 mV |
  | tt narrow     | 0.85 |  58 mV | 1.23 | 35 mV |
  | ss_cold wide  | 0.84 | 124 mV | 1.05 | 101 mV |
  | ss_cold narrow| 0.61 |  70 mV | 0.87 | 47 mV |

  Rz*gm2 now spans 0.87 to 1.34 (0.61 to 1.07 before; below 1 the zero is still in the right half
  plane, further out), at the cost of overdrive: the design's aim of >= 0.1 V of overdrive at
  ss_cold was already missed in the narrow range with one finger and is missed by more now (47 mV): open.
- Since the noise change (doc/notes/noise-ota-sizing.md) the table above is of the former core; the redrawn core's pm_dm, extracted, is 58.1 (ss_cold narrow) .. 88.6 deg over the four corners and both ranges (CI on a clean clone of 6c480dc).
