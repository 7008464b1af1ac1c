# ctrl: runs with the kit's flip-flops stopped with "timestep too small" at a clk edge

- Failed: whole-filter decks with the control logic (build/netlist/ctrl.spice: the kit's sg13g2_stdcell
  cells, schematic) stopped at a clk edge with "Timestep too small ... trouble with node clk" (or
  xdut.xctrl.n10): filter, startup, ctrl_stop and range_change at the fixture's reltol 1e-4, two of eight
  start-up runs at 1e-5 too; the ctrl alone on the bench's clock stopped within 30 periods at every corner.
  Tolerances, gmin, rshunt, trap, KLU, itl4 only moved the stop.
- Cause (traced on the ctrl alone, tt wide, with a debugging hook around the OSDI model's eval, outside the
  project): the step across a clock edge grew to 0.8 ns (after 0.2 and 0.4 ns); with the flip-flops
  switching inside it, Newton wandered to 8-23 V on cell nodes (the OSDI PSP103 model has no voltage
  limiting) and gave up. ngspice then retried a shorter step, but an OSDI model evaluates at the last Newton
  iterate, not at the accepted solution, so the retry started from the wandered point; one iteration from
  there reached 1e7 V, the model overflowed to NaN, and every shorter retry began at NaN, down to 6e-20 s.
  The node named is the first of the matrix. A 0.2 ns step limit over the whole run went through.
- Fix: the bench clock (benches/clock.spi) is ten sources in series, each a tenth of the swing over its own
  0.2 ns of the 2 ns edge: the same waveform, with a breakpoint every 0.2 ns, so no step inside an edge
  exceeds 0.2 ns. At the fixture's reltol 1e-4: the ctrl alone ran 150 periods (en dropped and returned,
  three range changes) at four corners, both ranges; start-up with the logic ran at all eight corners and
  ranges; the filter with it at ss_hot in both. The filter's figures moved by at most 0.0002 dB and its run
  time not at all (doc/records/ctrl.txt).
