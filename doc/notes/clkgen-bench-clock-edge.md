# clkgen_timing: the run at tt, 27 C stopped at a clk edge

- Failed: benches/blocks/clkgen_timing.sp at tt, 1.2 V, 27 C (wide) stopped with "Timestep too small ...
  trouble with node uclk" at 4.0005 us, just after the rise of u's clock (a single 2 ns pulse source). CI had
  run the bench only at ff_hot, -20 C; the runs at -20 C of every corner and at ss_cold, ss_hot and ff_hot went
  through.
- Cause: not traced here; the stop has the form of the one in doc/notes/ctrl-kit-flop-timestep.md (a step
  that grows inside a clock edge while latches switch, on the OSDI PSP devices), which the bench clock of
  benches/clock.spi cured in the whole-filter decks.
- Fix: u's clock is that bench clock (the same 0/vdd wave with 2 ns edges, a breakpoint every 0.2 ns). tt 27 C
  then ran; at tt -20 C the figures moved by at most 0.001 ns (clkf_p1df_ns 15.23, dlag_ns 3.813).
