# noise: the model puts the in-band output noise at 155 uVrms (tt, wide), over the 120 uV row

- Failed: the first run of the model's noise bench (`signoff sim signoff/jialf.toml noise --corner tt --at narrow=0`,
  OTA core extracted, the other blocks schematics) gave noise_uvrms = 154.8 (kT/C 80.8, OTAs 132.0) against
  the 120 uV row. The design's budget held the two OTAs to 60 uV after folding.
- Cause: each OTA's closed-loop output noise, integrated (.noise in its integrating network, 10 Hz to 1 GHz), is
  about 240 uVrms differential (about 217 uV as a cap samples it through two switches, a pole at 84 MHz), a
  kT/C-like figure set by the OTA's compensation, the feedback factor and its loads' noise, not by its current.
  At the end of each integrating phase the input caps leave with the summing node's share of it (C1 + C3 on
  OTA1: 90 uV in band; C12 + C4 on OTA2: 72 uV), and OTA2's and OTA1's noise while they hold reach the samples
  of the next stage and of C12 (45 and 48 uV). Even the plain estimate (each OTA's output noise folded white
  into 0..fs/2, 217 uV x sqrt(0.1) each) gives about 126 uV with the kT/C part.
- Not mended here (the OTA core is drawn): the row stays pending. Ways out, each a design change: larger input
  caps with the same ratios (kT/C and the OTA share both fall, area and OTA current rise), or an OTA whose
  sampled noise is lower (larger Cc at the same GBW, i.e. more first-stage current; loads of lower gm).
- Checked that the figure is not the fit's: the OTA part is insensitive to the phase margin (pm 54-67 deg moved
  it by under 2%) and to the OTA current (a quarter of the wide current: within 2%).
