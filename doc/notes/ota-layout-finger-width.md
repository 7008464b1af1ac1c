# ota_core layout: wider fingers in the NMOS mirror family moved the operating point

- Failed: the first draw of ota_core (scripts/ota_core_layout.py) passed DRC and LVS, but its extraction
  put the OTA's output common mode at 776 mV against 614 mV on the schematic, and the supply current at
  44.3 uA against 39.4 uA (ota_loop, signoff/ota.toml, tt, wide). It drew ML1/ML2 as four 13u fingers,
  MB0 and MT as 8u and 12u fingers, against one 4u finger per unit in the schematic.
- Cause: the kit's PSP model takes the finger width (w/ng) into its threshold; at L=8u in moderate
  inversion the mirror ratios moved by tens of percent (each change alone on the schematic: ML with 13u
  fingers 51 uA of supply, MB0 with 8u fingers 32 uA, MT with 12u fingers 780 mV of output CM). LVS
  compares only the summed W, so it could not see it.
- Fix: every unit of the mirror family (MB0 4, MT 6, ML1/ML2 13 each) is drawn as one 4u finger, as in
  the schematic; the extraction now reads 613 mV and 39.6 uA (tt, wide). Where the layout needed another
  finger count (M1/M2 four 4u fingers for ABBA ABBA, MLC four 6.5u fingers, MRZ two 10u fingers), the
  schematic's ng was changed to the drawn one, so that schematic and extraction model the same fingers.
