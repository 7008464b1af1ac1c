# filter: integration method and step limit of the whole-filter decks

What failed: with the reset latch gone from clkgen, the filter bench (schematic, tt, one run each):
- wide, `method=trap reltol=1e-3`: gain_lo_db -3.43, gain_fc_db -5.85, one p2 edge missing;
  `method=gear reltol=1e-3`: -2.73 / -4.85 dB with every p2 edge in place.
- narrow, `method=trap reltol=1e-4` (also with trtol=1, xmu=0.4, or 50 fF on the clk pin): "timestep too
  small" at the clock input inverter (node ckn or ck) at a clk rising edge, after 36 to 116 periods;
  one vocm mismatch sample (narrow, seed 9) stopped the same way during the supply ramp.
- narrow, `method=gear reltol=1e-4`, steps up to tclk/20 = 200 ns: gain_lo_db -1.01; the saved rst went
  high for one half period at 448 us (a clk rising edge), with en high all along.
Cause: the solver, not the circuit: the same netlist gives the charge-equation gains at tighter settings,
and the enable latches have no input that toggles at a clk rising edge. Most likely the large steps up to a
2 ns clock edge let Newton land the latch on its other state (as in the clkgen block bench, doc/notes
clkgen-gear-latch-flip); this was not traced step by step.
Fix: benches/fixture.spi sets `method=gear reltol=1e-4`, and the decks limit the step to 50 ns in both
ranges (tstepmax). Filter bench, tt: wide -0.005 / -3.022 / -23.26 dB (gear; the 50 ns limit equals
tclk/20 in wide), narrow -0.006 / -3.015 / -23.26 dB, no rst pulse after the release; trapezoidal reltol 1e-4 gave -0.009 / -3.018 / -23.26 dB in wide. The filter deck prints
rst_max_v over the measured window.
