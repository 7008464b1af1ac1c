# ota_core layout: 164 extracted devices cut to 134 by wider fingers where no ratio rests on them

- Why: signoff's Magic extraction makes one PSP device per finger, and a whole-filter run's time is close to
  proportional to the device count; the drawn core extracted to 164 MOS devices (140 fingers, 24 end
  dummies) against 31 in its schematic. Now 134 (116 fingers, 18 dummies), build/signoff/ota/cells/ota_core/
  flat.spice.

  | devices                         | before (fingers + dummies)       | after                                  |
  |---|---|---|
  | MC1/MC2, MF1/MF2 (PMOS loads)   | 3 rows of 14 2u fingers: 36 + 6  | MC 10 6u fingers + 2, MF 6 2u + 2: 16 + 4 |
  | MLC1/MLC2 (stage-2 cascodes)    | 8 13u fingers + 2                | 4 26u fingers + 2                      |
  | MB0, MT, ML1, ML2 (4u x 8u)     | 48 in 7 rows + 14                | 48 in 5 rows + 10                      |
  | M3/M4, M1/M2, MRZ1/MRZ2         | 26, 8 + 2, 14                    | unchanged                              |

- What keeps each ratio (the kit's PSP takes the finger width into Vth, so a mirror holds only between equal
  fingers, doc/notes/ota-layout-finger-width.md):
  - MC1/MC2 copy the DDA diode MA 5:1. MC went from fifteen 2u fingers to five 6u fingers and MA (and its
    twin MB) from three 2u fingers to one 6u finger, in ota_cm: the same finger on both sides, the same
    current per finger. 6u on MC alone had moved the DDA's balance (output CM 632 mV). MF1/MF2 keep three 2u
    fingers, the finger of MPB that they copy. The ten MC fingers share one row, drains x1 x2 x1 x2 x1 x2 on
    its even strips (A B B A A B B A A B): five each is odd, so no one-row order of shared drains is exactly
    common centroid; this one is mirror symmetric and the centroids lie a tenth of a finger pitch either
    side of the centre. MF likewise in a row of its own (A B B A A B).
  - MLC1/MLC2 mirror nothing (cascodes): two 26u fingers each, A B A B. The 26u fingers put their middles
    14 um from the tie rows, so a tie column stands each side of the row (the layout keeps ties within 10 um).
    Failed on the way: without it scripts/kit_rules.py read 15.4 um (6 areas past the 10 um aim; LU.b's
    20 um held); a ptap PCell column 0.3 um from the rows left a pSD notch (pSD.b), one overlapping them
    merged its contacts with theirs into bars (CntB.*). Fix: the column's PCell 0.3 um from the rows, its
    Activ and pSD drawn on to join theirs, no contacts in the joins; LU.b worst now 8.8 um.
  - The mirror family keeps one 4u x 8u finger a unit; only the rows changed: five rows of five two-finger
    units (the middle row three units and the two odd ML fingers at its ends), each with a dummy at each
    end. Every row is mirror symmetric (MT, MB0 onto themselves, ML1 onto ML2), the rows pair up about the
    middle one with ML1 and ML2 swapped, so every device is centred in y and MT, MB0 and ML1 against ML2
    in x (the odd ML fingers aside, as before).
  - Not changed: MRZ's 5u x 2u finger (the bias replica's), M3/M4's 1u finger (the replica's density), the
    mirror unit, every current. The cell is 107 x 259 um (was 107 x 262).
- Figures, before (0f915e1) and after, extracted core (ota_loop, ota_hold, settle, vocm) or schematic
  (ota_op), every corner and both ranges; worst value and where:

  | figure                       | before                  | after                   |
  |---|---|---|
  | signoff/ota.toml             | PASS (pm_dm 72.08)      | PASS (pm_dm 72.07)      |
  | dc_gain, dB                  | 65.62 ss_hot wide       | 65.59 ss_hot wide       |
  | dc_gain_fs, dB               | 61.94 ss_hot wide       | 61.76 ss_hot wide       |
  | pm_dm, deg                   | 72.08 tt wide           | 72.07 tt wide           |
  | pm_cm, deg                   | 57.77 ff_hot wide       | 57.32 ff_hot wide       |
  | pm_dm_hold, deg              | 67.33 tt wide           | 67.34 tt wide           |
  | settle, %                    | 0.0372 ss_hot wide      | 0.0369 ss_hot wide      |
  | Rz*gm2                       | 1.337 .. 2.028          | 1.331 .. 2.019          |
  | output CM error (ota_op), mV | +2.45 .. +4.07          | +2.56 .. +4.25          |
  | ota_loop output CM, mV       | 602.45 .. 604.06        | 602.56 .. 604.25        |
  | vocm, tt wide, mV            | 603.59                  | 603.60                  |

  pm_cm falls 0.3-0.5 deg at every corner; dc_gain_fs 0.18 dB at its worst point (ss_hot wide, window 'hi').
- Run time: vocm at tt wide (one whole-filter run, no mismatch), before and after side by side on an idle
  machine, one thread each: ngspice 178 s against 158 s (-11 %; the two OTA cores are part of the deck).
