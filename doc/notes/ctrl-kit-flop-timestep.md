# ctrl: runs with the kit's flip-flops stop with "timestep too small" at a clk edge

- Failed: whole-filter decks with the control logic (build/netlist/ctrl.spice: the kit's sg13g2_stdcell
  cells, schematic) stop at a clk edge with "Timestep too small ... trouble with node xdut.xctrl.n10":
  filter at ss_hot (29.75 us wide; 168 us and 66 us narrow; one wide run went through, 1734 s),
  ctrl_stop at tt (both runs, 11.75 us), range_change at ss_hot (both runs that change range, 26 and
  31 us). The same with the ctrl alone (29.75 us tt wide; 34 us ss_hot narrow) and with ten
  sg13g2_dfrbpq_1 alone on the bench's clock (2 ns edges, 200 ohm): node "xt0.net12". Start-up at
  ss_cold narrow (45 us) went through.
- What it is: always within 1 ns of a clk edge (either edge); the node named is the first node of the
  netlist (n10 in ctrl, net12 of the first flop alone), so most likely the solution turned NaN rather than
  one node failing to converge. Seen: each flop's net12 (between XN11 and XN10, the slave's feedback stack)
  floats while the flop holds 1 with clk high (-0.05 V in one flop, +0.62 V in another when it stopped).
  Cause not found beyond that (the kit's PSP103 OSDI model at that node is the suspect; not traced).
- Tried, on the ctrl alone (ss_hot, narrow, 440 us): none of these cures it, each moves the failure:
  gear maxord=2, trap, itl4=100, trtol=1, KLU, rshunt=1e12, cshunt=1e-16, abstol=1e-14 (alone and with
  vntol=1e-7), the cells extracted from the kit's layout (C only, through signoff); on the ten flops, 1 fF
  or 1 Gohm from every net12 to ground (a test only). reltol=1e-3 fails sooner. reltol=1e-5 with
  abstol=1e-14 and vntol=1e-7 ran the 440 us through once (a tighter setting, not an eased one), and so
  did both ctrl_stop runs at tt (45 us, wide: about 19.5 min each; a 45 us startup run at reltol 1e-4
  took 154 s, narrow, ss_cold).
- Standing: the decks where the logic does nothing after en rises instantiate jialf_blocks (no logic);
  ctrl_stop and range_change carry the logic at the tighter tolerances (range_change not yet run so);
  startup carries it at the fixture's (ran through at ss_cold narrow). Not a proven cure: the failure
  moves with every setting tried, and the tighter one has been seen to pass, not shown to always pass.
