# clkgen: reset latch flipped by the integrator, not by the circuit

What failed: clkgen_timing at tt, wide, with `.option method=gear reltol=1e-4` and a 1 ns (also 2 ns)
print step gave rst falling 1.25 ns BEFORE the first p1 rose (rst_fall_after_p1_ns = -1.253). The saved
waveforms showed the reset latch (mr/qr) changing state within one 0.19 ns step while both its inputs
(p1, enrb) sat at 0 V: no trigger.
Cause: gear with the default trtol (7) accepted a large step in which Newton landed on the latch's
other stable state. With a 0.5 ns step, with trapezoidal integration, or with gear and trtol=1 the same
schematic gives rst falling 0.48 ns after p1 (tt, wide), as the logic says.
Fix: the bench uses `.option method=gear reltol=1e-4 trtol=1`. Other decks with bistable logic
(the filter with clkgen inside) should do the same or check their latches' outputs.
