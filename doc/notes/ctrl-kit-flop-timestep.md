# ctrl: runs with the kit's flip-flops stop with "timestep too small" at a clk edge

- Failed: the filter bench at ss_hot with the control logic in the deck (build/netlist/ctrl.spice, the
  kit's sg13g2_stdcell cells, schematic; OTA core extracted; commit 346a833 plus the ctrl wiring) stopped
  in 3 of 4 runs: "Timestep too small; time = 2.97506e-05 ... trouble with node xdut.xctrl.n10" (wide),
  the same at 168 us and, in a second try, at 66 us (narrow). The same happens with the ctrl alone
  (29.75 us at tt, 34 us at ss_hot narrow) and with ten sg13g2_dfrbpq_1 alone, clocked from the bench's
  clock (2 ns edges, 200 ohm), node "xt0.net12".
- What it is: always within 1 ns of a clk edge (either edge), whatever the step before; the node named is
  the first node of the netlist (n10 in ctrl, net12 of the first flop alone), so most likely the solution
  became NaN rather than one node failing to converge. Seen: each flop's net12 (between XN11 and XN10, the
  slave's feedback stack) floats while the flop holds 1 with clk high and was at -0.08 V when it stopped.
  Not found beyond that (the kit's PSP103 OSDI model at that node is the suspect; not traced).
- Tried, none cures it (each only moves the failure): gear maxord=2, trap, itl4=100, trtol=1, KLU,
  rshunt=1e12, cshunt=1e-16, 1 fF or 1 Gohm from every net12 to ground (a test only), the cells
  extracted from the kit's layout (C only, through signoff). Tolerances were not eased (reltol=1e-3 fails
  sooner).
- Standing: ten flops clocked at 250 kHz run at most about 160 us; the filter decks therefore instantiate
  jialf_blocks (the blocks without the logic), and only the decks where the logic acts (startup, ctrl_stop,
  range_change) carry it, whose runs may stop the same way (doc/records/ctrl.txt lists each run).
