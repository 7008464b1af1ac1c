# filter bench: CI over 30 minutes with the model bench and the larger OTA; 40 samples fitted, not 80 by DFT

- Failed (estimate before the CI run): with the model bench's eight runs (47 clock periods each) added to the
  eight filter runs of 108 periods, CI came to about 260 CPU-minutes, over 30 minutes on 8 cores (R13).
- Cause: the filter bench sampled 80 periods so that fc/4 (1/80 of the clock) fell on a DFT bin.
- Fix: the three tones' amplitudes are fitted together with a constant by least squares
  (jialf.measure.tone_gains), which needs no whole period: 40 samples after the same 25 settling periods,
  68 periods a run instead of 108. On the four 80-sample runs at hand (tt and ss_hot, both ranges, extracted
  core, noise and gates branches) the fit of the first 40 samples gave the 80-sample DFT's gains within
  0.005 dB at fc/4, 0.003 dB at fc and 0.009 dB at 4 fc; tests/test_measure.py holds the fit to known answers.
  Cycles were cut, never a tolerance.
- The model bench's fc-tone run went the same way: 10 samples fitted (37 periods a run, not 47); on the four
  runs at hand the fit of 10 gave the 20-sample DFT's gain at fc within 0.012 dB (the agreement row allows 0.3).
