# thd: the transistor record read the start transient, and the model read its floor

- Failed: doc/records/thd_*.txt (6c480dc) gave -74.5 dB wide and -71.8 dB narrow from 80 samples after 25
  clock periods; the model gave -119 dB, its numerical floor, so it predicted nothing.
- Cause, transistors: after 25 periods the filter's start transient (its poles fall by 1/e in about 4.5
  periods) still sat at about -80 dB in every harmonic bin. One run of 143 periods at a step of tclk/500
  (`make thd`, tt, commit 39349b6, /work/runs/model/thd_*/tran), read after 15 .. 60 periods: THD -50 / -74 /
  -86 / -98.8 / -99.5 / -99.6 dB wide and -57 / -72 / -92 / -99.8 / -100.2 / -100.3 dB narrow (15, 25, 35, 45,
  55, 60): from 45 periods on it is HD3 at -100.4 dB in both ranges, HD5 -109 wide, -123 narrow. The
  record now takes the window after 60 periods and prints the one after 25 beside it.
- Cause, model: it held the OTAs' DC transfer (HD3 about -112 dB wide) and no switch term. The first
  switch bench (benches/model/tg_sample.sp at 2067dc2: each sampling cap's charge a period against its
  level, one clock generator for all 36 branches) added -107.3 / -108.7 dB: 7.7 / 8.4 dB under the transistors.
  With one generator driving 144 switches the phases' edges were slower than in the core (8 switches a
  phase), and a switch that opens slowly leaves less signal-dependent charge: its cubic was 4x too small.
- Fix (8bcd3d4): one clock generator for every two levels, the core's load a phase; the cubic of C3, C12
  and C4 is -3.7e-3 /V^2 a side (C1, through the 5 kohm source, -4e-4). Model, `signoff sim
  signoff/jialf.toml thd --corner tt`: -97.1 dB wide (2.5 dB over the transistors), -97.3 dB narrow (3.0 dB
  over). The remaining gap is in the phase of HD3 too (model -80 / -75 deg, transistors -92 / -105 deg,
  against the tone's cube): the bench's integrator is a linear transconductance with 1 pF of linear input
  capacitance, where the core has the OTA's nonlinear gate capacitance on the summing node.
- Checked at full scale (0.8 Vpp differential, wide, tt; benches/model/thd_tran.sp of 39349b6 run by hand with
  tone = 0.2 and 128 periods, read after 45): transistors -86.1 dB (HD3 -86.2, 14.2 dB over 0.4 Vpp: a cubic),
  the model of 8bcd3d4 -85.0 dB (12.1 dB over).
- The solver's tolerance moves the transistor figure by about 1 dB: the same deck (39349b6) at reltol 1e-5
  instead of the fixture's 1e-4, wide, 128 periods read after 45, gave -98.3 dB (HD3 -99.0) against -98.8 dB
  (HD3 -100.0) at 1e-4 after 45 (and -99.6 dB after 60, the record). The record stays at the fixture's 1e-4.
