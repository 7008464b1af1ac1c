* jialf: the top cell of the Jialf filter, hand-written.
* Ports: vdd vss (one supply, 1.08-1.32 V); inp inn (0.6 V CM, 0.8 Vpp differential full scale, from the
* previous stage through its source impedance); outp outn (OTA2's outputs, valid on phase 2: sample them
* at the end of p2); clk (0/vdd square wave, 1 MHz wide or 250 kHz narrow); en (0: phases off, reset on,
* bias off); wide (1: wide range, bias x4); iref (1 uA into the IP); vcmi vcmo (0.60 V references).
.subckt jialf vdd vss inp inn outp outn clk en wide iref vcmi vcmo
xclk vdd vss clk en p1 p1b p1d p1db p2 p2b p2d p2db rst rstb clkgen
xbias vdd vss iref wide en ib1 ib2 vrz bias
xcore vdd vss inp inn outp outn vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib1 ib2 vrz jialf_core
.ends jialf
