# ota: output CM 10-18 mV above vcmo at every corner (systematic, no mismatch)

- Failed: ota_loop's operating point (schematic, commit ae0e74b) put each OTA's output CM +14.4 / +11.7 mV
  (tt wide / narrow), +11.8 / +9.8 (ss_cold), +11.9 / +11.9 (ss_hot), +17.8 / +14.3 (ff_hot) above vcmo
  (ota_op, ocm1_err_mv). The vocm limit is +-30 mV with mismatch on top.
- Cause: the CM loop settles where the DDA's sense diode MA carries what MC1/MC2 must supply (the pair's
  tail share less MF's) over MC:MA = 5:3. The degenerated DDA turns a CM error into only ~4 nA of MA per mV
  (tt wide): 0.1% of ib in any first-stage or DDA current moves the output CM ~1 mV. Currents off: MNB at
  Vds = vdd - Vsg(MPB) = 0.70 V against the ib diode's 0.29 V ran +12% (NMOS DIBL), so pb, MF (+17%) and the
  MQ legs (which the DDA tails pay for) ran high; MF and MPQ (W=2u) ran ~5% more per um than MPB (one 4u
  finger); the tail MT (Vds 0.34 V) ran +1.6% while the DDA tails (Vds 0.29 V) did not.
- Tried: cascode on MNB from a stacked diode fed by a PMOS copy of MB: MNB within 1%, CM still +10 mV (tt
  wide), +6..+11 mV over the corners: MT's error was left alone.
- Fix (ota_cm only): every NMOS mirror leg of the first stage and the DDA at the same Vds, and every PMOS
  leg from pb at the same finger width, so the currents err together and the balance holds:
  MNBC cascodes MNB with its gate on vcmo (a bench reference: no loop through pb, no zero-current state),
  MNB's drain at vcmo - Vgs(MNBC); MD1-MD4 W=2u -> 4u (the input pair's density), so the DDA tails sit at
  the Vds of MT; MPB as two 2u fingers. Output CM error now -3.1..+2.4 mV over tt, ss_cold, ss_hot, ff_hot,
  both ranges (ota_loop op point, schematic, branch cmfix); separately at tt wide: vcmo cascode alone 10.2 mV,
  plus MPB fingers 8.2, plus MD W=4u 1.4 mV.
- Second failure, after the merge with the drawn core (ota_core's fingers as drawn, main at def4b87):
  ss_hot wide read -5.09 mV (extracted core, ota_loop ocm1_mv 594.91; all other corners and ranges
  -1.3..+1.1). Cause: the MQ legs. MQ1's diode (W=0.5u L=12u at ib/8, strong inversion) put gr1 at 912 mV
  with vdd at 1.08 V: MPQ1 had 168 mV and delivered 4% less (0.478 of ib/4), and since the MQ current
  comes out of the DDA tails, MB took it and the loop settled low. Fix: MQ1/MQ2 W=1u (Vov / sqrt 2, gr1
  -91 mV at ss_hot wide) and MR1a..MR2b W=0.5u -> 0.7u, so R ~ L/(W Vov) stays: CM-loop crossover 1.219
  against 1.218 MHz tt wide, 0.507 against 0.518 narrow; vocm_fs 596.3..601.1 mV (ss_cold, tt, both
  ranges). Output CM error now -1.08..+1.25 mV over the four corners, both ranges (ota_loop network op
  point, schematic core and ota_cm, scratch run on def4b87 with this change).
