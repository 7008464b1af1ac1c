* jialf: the top cell of the Jialf filter, hand-written.
* Ports: vdd vss (one supply, 1.08-1.32 V); inp inn (0.6 V CM, 0.8 Vpp differential full scale, from the
* previous stage through its source impedance); outp outn (OTA2's outputs, valid at the end of clock phase 2
* (clk low): connect the next stage no earlier than 40 ns after the clk fall, when phase 1 has ended at every
* corner, and sample by the clk rise; a stage that connects at the clk fall lands its charge while phase 1
* still samples the output, and the gain at fc falls below -3.5 dB); clk (0/vdd square wave, 1 MHz wide or
* 250 kHz narrow); en (0: phases off, reset on, bias off, with or without clk); wide (1: wide range, bias
* x4); iref (1 uA into the IP); vcmi vcmo (0.60 V references); rdy (1: the output is valid, 32 clk periods
* after the phases start or after a range change).
* The control logic ctrl (rtl/ctrl.sv as the kit's standard cells, build/netlist/ctrl.spice) sits between
* the pins en, wide, clk and the blocks: the bias follows en at once and takes a rising wide at once; the
* clock generator's enable ph_en rises 2 clk periods after en, through a synchroniser.
* Order of the pins (datasheet): narrow to wide, raise wide, then give the 1 MHz clock; wide to narrow, give
* the 250 kHz clock, then lower wide; wait for rdy either way.
.subckt jialf vdd vss inp inn outp outn clk en wide iref vcmi vcmo rdy
xctrl vdd vss clk en wide bias_en bias_wide ph_en rdy ctrl
xclk vdd vss clk ph_en p1 p1b p1d p1db p2 p2b p2d p2db rst rstb clkgen
xbias vdd vss iref bias_wide bias_en ib1 ib2 vrz bias
xcore vdd vss inp inn outp outn vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib1 ib2 vrz jialf_core
.ends jialf

* jialf_blocks: the same blocks with the pins wired straight to them (en to the bias and to the clock
* generator, wide to the bias), without the control logic and rdy. For the decks in which the logic does
* nothing after en rises (R13: its gate netlist makes a whole-filter run about 3 times as long; see
* doc/records/ctrl.txt); the instance names are those of jialf, so probes read the same nets.
.subckt jialf_blocks vdd vss inp inn outp outn clk en wide iref vcmi vcmo
xclk vdd vss clk en p1 p1b p1d p1db p2 p2b p2d p2db rst rstb clkgen
xbias vdd vss iref wide en ib1 ib2 vrz bias
xcore vdd vss inp inn outp outn vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib1 ib2 vrz jialf_core
.ends jialf_blocks
