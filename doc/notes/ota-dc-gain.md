# ota: DC gain 63 dB with a plain NMOS second-stage load; output CM off by NMOS mirror DIBL

- Failed: first cut (stage-2 load NMOS L=8u, no cascode) gave dc_gain 63.4 dB at tt wide (ota_loop,
  schematic), under the 66 dB target; stage 2 alone was ~41 (M3 gds 1.5 uS, load gds 3.1 uS), stage 1 ~36.
- Cause: SG13G2 NMOS output conductance: gm/gds only ~ 40-60 even at L=8u (device characterisation at
  tt, Vds 0.3-0.6 V), against ~ 300 for PMOS at L=4u.
- Fix: cascoded the stage-2 NMOS loads (MLC1/MLC2, gate vcn from a long narrow diode MCD at ib/4):
  72.3 dB tt wide, 77.2 dB tt narrow, >= 68 dB at every corner (ota_loop).
- Same cause, second symptom: mirror legs at higher Vds than the ib diode ran 10-13% high (MNB), putting
  the output CM 25 mV high. A cascode on MNB from vcn was tried and removed: the pb -> vcn -> pb loop had
  a zero-current state at ss_cold (ota-bias-loop-startup.md); MNB then fed MPB directly at Vds = vdd -
  Vsg(MPB) ~ 0.7 V against the ib diode's 0.29 V (tt wide), 12% high, and the output CM sat +10..+18 mV
  at every corner. Fixed with a cascode whose gate is vcmo and with matched densities
  (ota-output-cm-offset.md): -3.1..+2.4 mV, all corners, both ranges (ota_loop op point).
