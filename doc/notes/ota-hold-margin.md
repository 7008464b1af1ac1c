# ota: differential phase margin in the holding phase under 55 deg at ss_cold narrow

- Failed: ota_hold (each OTA with its integrating cap alone around it, double injection at its pins) gave
  50.8 deg at ss_cold narrow (OTA1 at the window corner vcmi 0.70 V, vin_cm 0.55 V; 51.9 and 52.1 deg for OTA1
  and OTA2 at the nominal point), against 55; 56.8 deg or more at every other corner and range. In whole-filter
  waveforms OTA2's output rang after each phase-2 kick.
- Cause: holding, the feedback factor is the largest of the two phases (only CA or CB and the OTA's input
  capacitance at the summing node), so the loop crosses over higher (OTA1 1.69 MHz holding against 1.32 MHz
  integrating, ss_cold narrow), nearer the second pole, which narrow's quarter current puts lowest. And Rz*gm2
  spanned 0.88 (ss_cold narrow) .. 2.12 (ff_hot narrow) (ota_op --schematic, a96be89): below 1 the zero sits in
  the right half plane, where it takes phase. The bias cell's Rz replica was eight 0.5u x 4u fingers at ib/32,
  the OTA's Rz two 10u x 4u fingers: the kit's Vth depends on the finger width, so replica and Rz moved apart
  over the corners (in narrow Rz works near weak inversion, where a few mV of Vth are tens of percent of Rz),
  and the replica's feed had 67-116 mV and delivered only 82 % at ff_hot narrow.
- Tried (schematic, scratch netlists, four corners, both ranges): one 10u x 4u replica finger at ib/4 with the
  OTA's 20u Rz: Rz*gm2 4.2 .. 5.9, so Rz would need 60u x 4u (1.9 pF of gate on vrz a device, half of it at
  x1); one 4u x 4u finger: 1.44 .. 2.17, the feed still starved at ff_hot narrow (83 %); one 5u x 2u finger with
  Rz six 5u x 2u fingers (30u): 1.51 .. 2.36, pm_dm 80 .. 98 deg, but settle at ss_hot wide 0.038 % against
  0.018 % before (the step approached from one side, overdamped).
- Fix: replica one 5u x 2u finger at ib/4 (xschem/gen/bias_sch.py), Rz seven such fingers (35u x 2u), so replica
  and Rz share finger width and length. The feed has 90-172 mV and delivers 92-99 % (bias_dc). Rz*gm2 1.34 ..
  2.03 (ota_op --schematic, 0fc7a20: tt 1.40 / 1.88, ss_cold 1.39 / 1.93, ss_hot 1.34 / 1.73, ff_hot 1.46 / 2.03,
  wide / narrow). ota_hold, extracted, 48e2ea4 (the OTA of 0fc7a20, window 0.55-0.65 V), worst of both OTAs and
  the three window points: tt 67.3 / 81.9 deg, ss_cold 68.4 / 84.4, ss_hot 67.6 / 79.5, ff_hot 68.8 / 84.5 (wide /
  narrow); a scratch deck of the same kind, made before ota_hold existed, read 52.0 deg on a96be89 and 84.2 on
  0fc7a20 at ss_cold narrow. Cost: with en low the wider replica leaks 27 nA more at ff_hot (81 nA in all).
  Whole filter (filter bench, ss_cold narrow, extracted core, OTA2's output through each phase 2, medians of the
  last 29): a96be89 swung back 71 % of the kick past its final value, rang back 23 % of that, and was within
  0.5 mV after 570 ns; 0fc7a20 swings back 35 %, rings back 5 %, and is within 0.5 mV after 287 ns (one
  swing-back, no ringing after it).
