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

# filter bench: the start transient read as tone; the natural mode fitted beside the tones (10 settling periods)

- Failed: CI over 30 minutes with the drawn OTA core (164 extracted devices); the filter bench's 68 periods a
  run were its largest share, and 25 settling periods left a start transient that the fit read as tone: on
  68-period runs at every corner in both ranges (signoff sim filter, extracted core, the design of 0f915e1) the
  fit after 25 periods differed from the fit after 25 with the transient modelled by up to 0.065 dB (stopband,
  ss_cold wide), 0.013 dB at fc.
- Cause: the biquad's poles fall by 1/e in about 4.5 periods; its natural response, Re(d z^n), is a term of the
  sampled output like the tones, and a fit without it takes part of it as tone.
- Fix: jialf.measure.tone_phasors fits the natural mode beside the tones and the constant (its pole from the
  unit counts of spice/core.sp, jialf.biquad.poles; tests hold it to the charge simulation's impulse response).
  On the same eight runs the fit after 8 periods gave the fit after 25 within 0.0008 dB at fc/4, 0.0005 at fc
  and 0.0009 at 4 fc (after 10: 0.0016, 0.0009, 0.0011; after 6: up to 0.0041 dB); a 2 % error in the pole moves
  the fc figure by 0.003 dB (tt wide). The filter bench now runs 8 + 40 + 2 = 50 periods, not 68, and averages
  the supply current over its last 30 periods. The model's fc-tone run: 8 periods and 20 samples (one period of
  the fc tone), 30 periods, not 37; on a 45-period run (tt wide) it read -3.0143 dB against -3.0147 with 20
  samples after 24 and -3.0151 with the old fit of 10 samples after 25; 10 samples wandered by 0.004 dB.
