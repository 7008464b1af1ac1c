# noise: the model folded the OTAs' 1/f and 1/f^2 density white into 0..fs/2

- Failed: the model's noise bench integrated each OTA's .noise density (benches/model/ota_noise.sp, 10 Hz to
  1 GHz) through the sampling pole and folded all of it white into 0..fs/2: 112.4 uVrms at tt wide
  (`signoff sim signoff/jialf.toml noise --corner tt --at narrow=0`, commit 39349b6, OTA core extracted; OTA
  part 78.1). Below 20 kHz the density is the OTA's 1/f noise and, below 1 kHz, a 1/f^2 rise; neither is
  aliased in the switched circuit: both are slow against the clock.
- Cause: the 1/f part is the OTA's flicker noise, an input voltage that acts in both phases as a slowly
  varying offset; it reaches the output through the charge equations at its own frequency. The 1/f^2 part is
  not the bench's 1 GH hold (with 1 TH the four densities matched to three digits at every point): it is a
  white current at the summing node (about 3.5 fA/rtHz, the same in both OTAs and both networks once scaled
  by CI) integrating on CI, which no hold at a virtual ground diverts; in the switched circuit it is a charge
  a period.
- Fix (61b4332): the densities are fitted as W + K/f + G/f^2 below 200 kHz (worst point 0.4 % off); W and
  the rest above are folded as before; K enters the period equations as the OTA's input voltage at both
  entries, its input density from the difference of the two networks, which also gives the OTA's input
  capacitance (1.01 and 1.00 pF, now in the model's Cp); G enters as charge a period. Same run at 61b4332:
  noise_uvrms 100.45 (kT/C 80.83; OTAs 59.64: white 57.86, 1/f 14.40 from 10 Hz, summing-node current 1.31).
  Input 1/f density 5.27e-12 V^2/f in both OTAs.
- Failed later: CI on a clean clone of b233624 ended SIGNOFF FAIL: the model bench refused the holding
  networks' densities at ss_hot, both ranges (6.0 and 7.0 % off W + K/f + G/f^2 at 10 Hz, against 5 %).
  Cause: at 85 C the 1/f^2 part flattens below about 20 Hz (a conductance at the summing node that the form
  leaves out). Fix (b87b226): the fit spans 30 Hz to 200 kHz (worst point of every CI density 2.2 %); noise at
  tt wide 100.454 against 100.451 uVrms; a test of a density that flattens below 4 Hz. CI on b87b226 passed.
