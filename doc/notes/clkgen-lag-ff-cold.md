# clkgen: delayed phases lagged only 2.8 ns at ff, 1.32 V, -20 C

- Failed: the crossings run (scripts/crossings.sh, benches/crossings.toml, corner ff_hv_cold: ff,
  1.32 V, -20 C, bcs; schematic, commit 025d97b) gave dlag_ns 2.77 in both ranges (clkgen_timing), under
  the design's >= 3 ns for p1d/p2d after p1/p2 (bottom-plate sampling: the top-plate switch
  opens first). The locked corners read 3.8 (tt) to 5.8 ns (ss_hot); ff_hot 4.0.
- Cause: the lag chain (long-L inverters L = 4u, 2u, 0.5u) is fastest cold at high supply: these long,
  low-threshold devices gain more from mobility than they lose to threshold when cold.
- First fix: the chain's middle inverter L = 2u -> 3u (xschem/gen/clkgen_sch.py, d2_l): 3.7 ns at ff_hv_cold,
  5.1 tt, 5.3 ff_hot, 5.6 ss_cold, 7.7 ss_hot; non-overlap, edges and current unchanged. The case is kept
  as the row clkgen_lag_ff_cold in signoff/jialf.toml (ff_hot at -20 C).
- Second failure, from that fix: the first CI run with L = 3u (clean clone of c6e06fc, `bash .ci/run`) lost
  the filter run at ss_cold narrow: "Timestep too small" at 0.87 us, node xdut.xclk.ckn, during the supply
  ramp (gain_fc and stopband without a value there). A 3 us copy of the filter deck reproduced it in
  seconds; the same copy with L = 2u ran through. Cause not found beyond that: the solver stalls on the
  clock generator's state during the ramp with that size (doc/notes filter-solver-tolerance tells of the
  same kind of stall). Fix: L = 2.5u, which the 3 us copy runs through at all four corners, both ranges,
  with 3.24 ns of lag at ff 1.32 V -20 C (both ranges) and 4.5 tt, 4.6 ff_hot, 4.9 ss_cold, 6.7 ss_hot
  (clkgen_timing, wide, schematic). Tolerances unchanged.
