# ota_loop: the L-C break at the gate read the loop crossover 20 % high; the sense-pin break missed a CM loop

- Failed: ota_loop broke the DM loop between the summing node and the OTA's gate with 1 GH and injected through
  1 F at the gate. The OTA's own input capacitance (0.63-0.99 pF a side) then sat on the driven side with the AC
  source, not on the network's side: the feedback factor read 0.69 for 0.57, and the crossover 20 % high (ss_cold
  wide, extracted: OTA1 4.05 MHz and 62.5 deg, OTA2 3.41 MHz and 64.0 deg).
- Fix: Middlebrook's double injection at the OTA's pins (a series source and a shunt current, two AC runs;
  benches/ota_margin.spi): OTA1 3.43 MHz and 63.5 deg, OTA2 2.78 MHz and 66.4 deg at the same point. The same
  method at the output pins gives OTA1's DM loop within 0.002 MHz and 0.01 deg of it (a check of the method).
- Second failure, met on the way: with the pins closed through the network, the CM loop broken at cmsp/cmsn read
  0 deg at 100 Hz (a loop gain of about -13, where the sense loop alone reads about +2800): a second CM loop, output CM through CA to the
  summing nodes and the input pair's tail back to the output, is positive feedback of about 52 dB below 100 Hz
  (its own crossover near 70 kHz), and the sense-pin break leaves it closed. The old bench cut it only because
  its 1 F held the gates at AC ground.
- Fix: the CM loop is broken by double injection at the OTA's output pins, where both CM loops pass: pm_cm 60.0
  and 59.3 deg (ss_cold wide) against 60.8 and 59.9 with the second loop cut. The planted fault in the CM
  amplifier (dda_load_gate_on_cmb) still reads -16.4 deg (ss_cold narrow).
