# ota: OTA1's DC gain falls below 60 dB at the input window's corner vcmi high, vin_cm low

- Failed: ota_loop at the window corner vcmi 0.70 V with vin_cm 0.55 V (OTA1's summing nodes at 0.825 V, the
  CM charge balance of C1 and C3) gave OTA1 47.7 dB at ss_hot wide and 56.0 dB at ss_cold wide (dc_gain, >= 60),
  and at +-0.4 V output 42.0, 52.2 dB, and 59.9 dB at ss_hot narrow (dc_gain_fs). OTA2 (0.70 V) and the other
  points hold 63 dB or more.
- Cause: the NMOS input pair's drains sit at x1, one Vsg of the second-stage PMOS below vdd (0.61 V at ss_hot
  wide, 1.08 V), whatever the input CM: with the gates at 0.825 V the pair's Vds is 83 mV against a Vdsat of
  155 mV (ss_hot wide, schematic), its gds ten times that at the nominal point.
- Fix: open (the OTA's input range, or a narrower window in benches/window.spi).
