# clkgen: the reset latch set itself in the whole-filter transient

What failed: in the whole filter (filter bench, tt, wide, schematic) rst rose with en high: for about
1 ns just before some p1 edges (trapezoidal, reltol 1e-4) or for a whole clock period from a clk rising
edge (trapezoidal or gear at reltol 1e-3; gear with trtol 1 too, once). Each event closes the reset
switches across CA and CB and bleeds the integrators: gain_lo_db read -0.17 dB at reltol 1e-4 and down to
-3.3 dB at 1e-3. The block bench (clkgen with tg loads alone) never showed it.
Cause: not found in the logic, which holds qr through its own feedback; the SR latch (NOR pair set by
enrb, released by p1) flipped inside the large circuit's time steps. Extra 5 fF on the latch nodes did
not stop it. It is a second state that the circuit does not need.
Fix: rst is now the enable latch's complement (rst = !q2): high while en is low, falling with the clk
edge that starts the first whole phase (a p2), 8 ns before p2 rises (clkgen_timing, tt). The reset latch
is gone (102 devices). See the filter bench figures for the run that followed.
