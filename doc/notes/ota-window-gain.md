# ota: OTA1's DC gain falls below 60 dB at the input window's corner vcmi high, vin_cm low

- Failed: ota_loop at the window corner vcmi 0.70 V with vin_cm 0.55 V (OTA1's summing nodes at 0.825 V, the
  CM charge balance of C1 and C3) gave OTA1 47.7 dB at ss_hot wide and 56.0 dB at ss_cold wide (dc_gain, >= 60),
  and at +-0.4 V output 42.0, 52.2 dB, and 59.9 dB at ss_hot narrow (dc_gain_fs). OTA2 (0.70 V) and the other
  points hold 63 dB or more.
- Cause: the NMOS input pair's drains sit at x1, one Vsg of the second-stage PMOS below vdd (0.61 V at ss_hot
  wide, 1.08 V), whatever the input CM: with the gates at 0.825 V the pair's Vds is 83 mV against a Vdsat of
  155 mV (ss_hot wide, schematic), its gds ten times that at the nominal point.
- Tried: vcmi_hi 0.66 V (OTA1's inputs at 0.745 V), on the OTA of 0fc7a20: dc_gain 63.4 dB but dc_gain_fs 59.4 dB
  at ss_hot wide (ota_loop, extracted). The range itself, x1 - Vdsat(M1) - Vdsat(MT), is about 0.29 V at ss_hot
  wide and can't hold a 0.35 V span; x1 can't rise without a lower Vsg(M3), whose replica also sets vrz.
- Fix: a narrower window, vcmi 0.55-0.65 V (benches/window.spi; OTA1's inputs 0.475-0.725 V). ota_loop, extracted,
  48e2ea4, worst of both OTAs, every corner, both ranges: at the 'hi' point dc_gain 65.6 dB and dc_gain_fs
  61.9 dB (ss_hot wide), output CM 607.7-616.3 mV; at the 'lo' point 68.9 and 66.2 dB (ss_hot wide), 586.9-599.0
  mV; pm_dm 72.1 deg, pm_cm 57.8 deg over the three points; ota_hold 67.3 deg. Below 0.55 V the four loop
  figures hold down to about 0.44 V, but the output CM follows the tail away from vcmo (577.5 mV at 0.52 V,
  ss_hot wide, a scratch sweep on 0fc7a20), so the low bound stays.
