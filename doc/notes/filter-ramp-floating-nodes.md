# Whole-filter decks: a stop during the supply ramp at ss_cold wide (floating nodes, no gmin)

- Failed: with the OTA core of 134 extracted devices (doc/notes/ota-layout-finger-count.md) the vocm deck at
  ss_cold wide stopped 0.89 us into the supply ramp: "timestep too small ... trouble with node clk" (signoff sim
  vocm, the deck unchanged). At 0.893 us every node was between -0.2 and 1.3 V. The same deck with the old core,
  or with ota_cm's MA/MB drawn as three fingers, or with another clock source, ran on: a numerical stop, not the
  circuit.
- Cause (most likely; not traced device by device): while the supply ramps, en is low and every signal switch is
  off, so the nodes between the sampling caps and their open switches float. The kit's PSP devices are OSDI
  models, to which ngspice adds no gmin, and at -20 C their off leakage is far below a picoampere: those nodes
  see almost no conductance, and Newton fails at every step size. gmin=1e-11 changed nothing.
- Fix: benches/fixture.spi (every whole-filter deck) sets rshunt=1e12, 1 Tohm from each node to ground, 1 pA at
  1 V: far below the charge a sampling cap moves in a period (0.6 pA for 10 ns of non-overlap is 6e-21 C against
  some 5e-14 C of signal). The block and loop benches (AC and noise) keep no rshunt, so it adds no noise there.
- Checked: filter bench, tt wide, the same netlist with and without rshunt (signoff sim, side by side): gains
  -0.0077 / -3.0148 / -23.266 dB against -0.0076 / -3.0147 / -23.266, idd 112.83 against 112.82 uA; the vocm
  deck at ss_cold now runs through (604.37 mV wide, 602.94 narrow).
