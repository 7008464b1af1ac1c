* clock: the bench's clock source, 0/vdd with 2 ns linear edges, the high half first from td, period per.
* Written as ten sources in series, each a tenth of the swing over its own 0.2 ns of the edge: the sum is the
* same 2 ns ramp, and each source's corners are breakpoints, so the solver takes steps of at most 0.2 ns
* through every edge. With one 2 ns pulse the steps grew to 0.8 ns inside an edge; with the kit's logic cells
* in the deck, Newton then wandered (the OSDI PSP model has no voltage limiting), the shorter retry started
* from that iterate, the model overflowed to NaN and every retry failed ("timestep too small";
* doc/notes/ctrl-kit-flop-timestep.md). The decks drive the IP's clk pin from p through 200 ohm.
.subckt clock p n td=0 per=1u
v0 p c1 pulse(0 {vdd/10} {td} 0.2n 0.2n {per/2-0.2n} {per})
v1 c1 c2 pulse(0 {vdd/10} {td+0.2n} 0.2n 0.2n {per/2-0.2n} {per})
v2 c2 c3 pulse(0 {vdd/10} {td+0.4n} 0.2n 0.2n {per/2-0.2n} {per})
v3 c3 c4 pulse(0 {vdd/10} {td+0.6n} 0.2n 0.2n {per/2-0.2n} {per})
v4 c4 c5 pulse(0 {vdd/10} {td+0.8n} 0.2n 0.2n {per/2-0.2n} {per})
v5 c5 c6 pulse(0 {vdd/10} {td+1.0n} 0.2n 0.2n {per/2-0.2n} {per})
v6 c6 c7 pulse(0 {vdd/10} {td+1.2n} 0.2n 0.2n {per/2-0.2n} {per})
v7 c7 c8 pulse(0 {vdd/10} {td+1.4n} 0.2n 0.2n {per/2-0.2n} {per})
v8 c8 c9 pulse(0 {vdd/10} {td+1.6n} 0.2n 0.2n {per/2-0.2n} {per})
v9 c9 n pulse(0 {vdd/10} {td+1.8n} 0.2n 0.2n {per/2-0.2n} {per})
.ends clock
