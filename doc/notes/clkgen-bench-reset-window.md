# clkgen_timing: the reset-release check was narrower than the design

- Failed: the crossings run (scripts/crossings.sh on a6ace0b, schematic) read rst_release_ok = 0 at ss
  with bcs passives, both ranges; the same bench reads 0 at the locked ss_hot too.
- Cause: the bench asked rst to fall within 10 ns of the first p2's rising edge. By design rst falls at the
  clk edge that starts that phase, that is one non-overlap before p2 rises; the non-overlap is 12.8 ns at
  ss_hot and ss_bcs (8.4 ns at tt), so rst fell 12.2 ns early there: the circuit did what it should.
- Fix (the bench): rst must fall no earlier than the measured non-overlap plus 5 ns before p2 rises, and no
  later than 10 ns after. ss_bcs now reads rst_fall_after_p2_ns = -12.2, rst_release_ok = 1.
