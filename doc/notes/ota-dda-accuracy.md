# ota: DDA with fixed poly degeneration left the output CM spread too wide in the wide range

- Failed: DDA pairs with split tails and an rhigh resistor (I*R ~ 0.18 V narrow for >= 50% CM-sense gain
  with the inputs 0.2 V off vcmo) gave an output CM sigma of 15.7 mV at tt wide (10 mismatch seeds, OTA in
  DM unity feedback, run folder deck optest) and +25 mV systematic; narrow 9 mV sigma.
- Cause: the CM error is (first-stage current mismatch) / (CM loop transconductance), i.e. about
  eps*(I*R + 2nUT)/f. A fixed R makes I*R four times larger in wide (0.72 V), so the DDA is 3x weaker than
  its current allows there; its tail mismatch is amplified by I*R too. rhigh's +-25% corner spread and
  -2300 ppm/K would have needed even more R.
- Fix: triode NMOS degeneration (MR1a/b, MR2a/b) whose gate is a diode MQ1/MQ2 at ib/8 with its source at
  the triode devices' midpoint: R ~ 1/sqrt(ib), so I*R ~ 0.17 V narrow and ~ 0.35 V wide; the CM-controlled
  share of the loads raised from 2/3 to 5/6. Output CM sigma 3.9 mV wide, 3.6 mV narrow; DDA offset sigma
  1.9 / 1.7 mV (10 seeds, tt). CM-sense gain with the inputs 0.2 V off vcmo: 90% wide, 65% narrow at tt;
  54% at ss_cold narrow; at 0.25 V off only 46% narrow tt (see the report).
