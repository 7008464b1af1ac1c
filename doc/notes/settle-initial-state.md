# settle: an .ic on the held outputs left the OTAs' inner nodes unsettled when phase 1 began

- Failed: with the real OTA1 holding +0.4 V (settle, wide, extracted), the .ic on the outputs and summing nodes
  gave 0.103 % at ss_hot (row: <= 0.1 %). OTA1's output CM jumped to 0.82 V after t = 0 and was still 0.75 V at
  405 ns; OTA2 started 4.7 mV off its -0.4 V.
- Cause: an .ic forces those nodes for the operating point while the OTAs' inner nodes (first stage, Miller
  caps, CM amplifier) are solved against inputs at equal levels; released at t = 0, each OTA moves to agree,
  and holding, OTA1's CM recovers over microseconds (its CM loop and the positive one through CA and the tail).
- Fix: each summing node is held through 1 GH to vcm plus unity DC feedback towards the held output at the
  operating point (an inductor's current can't change over the run, so the summing nodes then float on CA and
  CB): 0.0298 % at ss_hot, 0.0266 % at ss_cold, 0.0099 % at tt, 0.0021 % at ff_hot.
