# ota: differential phase margin in the holding phase under 55 deg at ss_cold narrow

- Failed: ota_hold (each OTA with its integrating cap alone around it, double injection at its pins) gave
  50.8 deg at ss_cold narrow (OTA1 at the window corner vcmi 0.70 V, vin_cm 0.55 V; 51.9 and 52.1 deg for OTA1
  and OTA2 at the nominal point), against 55; 56.8 deg or more at every other corner and range.
- Cause: holding, the feedback factor is the largest of the two phases (only CA or CB and the OTA's input
  capacitance at the summing node), so the loop crosses over higher (OTA1 1.69 MHz holding against 1.32 MHz
  integrating, ss_cold narrow), nearer the second pole, which narrow's quarter current puts lowest.
- Fix: open (the OTA's compensation).
