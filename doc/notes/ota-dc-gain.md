# ota: DC gain 63 dB with a plain NMOS second-stage load; output CM off by NMOS mirror DIBL

- Failed: first cut (stage-2 load NMOS L=8u, no cascode) gave dc_gain 63.4 dB at tt wide (ota_loop,
  schematic), under the 66 dB target; stage 2 alone was ~41 (M3 gds 1.5 uS, load gds 3.1 uS), stage 1 ~36.
- Cause: SG13G2 NMOS output conductance: gm/gds only ~ 40-60 even at L=8u (device characterisation at
  tt, Vds 0.3-0.6 V), against ~ 300 for PMOS at L=4u.
- Fix: cascoded the stage-2 NMOS loads (MLC1/MLC2, gate vcn from a long narrow diode MCD at ib/4):
  72.3 dB tt wide, 77.2 dB tt narrow, >= 68 dB at every corner (ota_loop).
- Same cause, second symptom: mirror legs at higher Vds than the ib diode ran 10-13% high (MNB), putting
  the output CM 25 mV high; MNB is cascoded by the same vcn (CM now +5..+13 mV at all corners).
