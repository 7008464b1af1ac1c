# ota: a zero-current state in the bias of the second-stage cascodes

What failed: the first whole CI run (clean clone, `signoff run signoff/jialf.toml`, schematic) met every
row at tt, ss_hot and ff_hot but missed at ss_cold: vocm 746.9 mV wide and 659.7 mV narrow, vocm_full_scale
942.0 mV wide, gain_fc -6.17 dB wide, and startup had no value (common modes 682.5 / 591.5 mV at the end).
ota_loop at ss_cold was fine (output CM 608.8 mV), because its operating point is solved, not powered up.
Cause: a transient at ss_cold wide with the OTA's nodes saved showed pb at 1.0 V and vcn at 0.09 V 40 us
after en rose: MPB (pb) was fed by MNB through the cascode MNBC, whose gate is vcn, and vcn came from MCB,
whose gate is pb. That loop has a state with no current; from a supply ramp at ss_cold it stayed there,
leaving the stage-2 NMOS loads (cascodes MLC at vcn) off, so the outputs were pulled up against the
switches and recovered only by leakage (about 7 mV/us).
Fix: MNBC removed; MNB drives MPB directly (its Vds, vdd - Vsg(MPB), is close to the ib diode's Vgs, so
the mirror stays accurate). pb no longer depends on vcn, and vcn follows pb.
