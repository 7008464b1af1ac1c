# ota: Rz*gm2 leaves 1..1.5 at corners with the first vrz replica (resolved)

- Failed: with the first replica of the design built in ota_loop (PMOS unit diode at ib/4 setting vx, NMOS W=0.5u
  L=4u diode at ib/4 on top, fed by a PMOS mirror leg), Rz*gm2 (MRZ W=11u) is 1.47 / 1.15 at tt
  wide/narrow but 0.74 at ss_cold narrow and 2.20 / 2.02 at ff_hot wide/narrow; Rz overdrive 51 mV at
  ff_hot narrow, 99 mV at ss_cold narrow (ota_loop, schematic). Phase margins still hold (>= 64 deg).
- Cause: vrz = vx + Vgs(W=0.5u L=4u at ib/4, source at vx) is 1.15 V at tt wide with vdd 1.2 V and above
  vdd at ff_hot: the PMOS leg feeding the diode has ~ 50 mV and starves, so the replica vx also reads
  35-55 mV under the OTA's x1/x2. The NMOS (strong inversion) replica against a weakly inverted PMOS gm2
  also tracks temperature imperfectly.
- Fix, in the bias cell: the replica diode carries ib/32 a finger (doc/notes/bias-replica-headroom.md), then
  eight fingers (bias-vrz-start.md), and MRZ was re-fitted with the real bias cell (W = 20u as two 10u
  fingers, ota-pm-extracted.md). Rz*gm2 against corner is followed in doc/design_review.rst (R5, M2).
- Later: the 0.5u replica fingers tracked the OTA's 10u-finger Rz badly (0.88 .. 2.12); replica and Rz now share a
  5u x 2u finger (doc/notes/ota-hold-margin.md).
