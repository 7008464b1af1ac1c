# ctrl: rdy rose again inside a restart after a short pulse of wide

**Failed:** benches/ctrl/ctrl_tb.sv on rtl/ctrl.sv of commit 346a833 (Icarus 13, 2 failures): with rdy high in
narrow, a pulse of wide from 0.3 to 1.2 clk periods (across one rising edge) left rdy high from its end
until the next edge, about 0.8 of a period, before the count restarted; rdy rose twice where it should rise
once, 32 edges after the last synchronised change.

**Cause:** rdy = done & (wide == w_s2). Once wide was back, it equalled the second flop again while only
the first flop held the pulse, and done fell one edge later.

**Fix:** a third flop w_q (the range the count was made for, w_s2 one edge later) and
rdy = done & (wide == w_q) & (w_s1 == w_q): rdy stays low while the first flop holds a change, and w_q
moves one edge after done fell, so a range change also has no race at rdy. Same ports; 10 flops became 11 (Yosys).
The bench now has 0 failures; the pulse cases across one and two edges are scenarios 11 (b) and (c).
