* Jialf filter bench: the whole filter on transistors, three tones at fc/4, fc and 4 fc (0.1 V
* differential each) through 5 kohm a side, the two-phase clock from a real clock edge, the next stage
* as load. 8 clock periods to settle, 40 measured; the post script (python3 -m jialf.post filter)
* samples the output 5 ns before each clk rise (the end of phase 2, where the next stage takes it) and prints
* the gain at the three tones (fitted with the biquad's natural mode beside them). The supply current is
* averaged over the last 30 periods, after the start-up (16-20 us in wide).
.param tclk = {1u + 3u*narrow}
.param ten = 3u tstart = {ten + tclk/4} tramp = 2u vinit = 0 dcin = 0 tone = 0.05
* without the control logic, which does nothing here after en rises (R13, doc/records/ctrl.txt)
.include $ROOT/benches/fixture.spi
xdut vdd 0 inp inn outp outn clk en wide iref vcmi vcmo jialf_blocks
.save v(outp) v(outn) v(srcp) v(srcn) v(clk) v(xdut.rst) v(vdd) i(vdd)
.csparam t0 = {tstart + 19*tclk} t1 = {tstart + 49*tclk}
.csparam tstep = {tclk/200} tstop = {tstart + 50*tclk} tmax = {tstepmax}
.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tmax
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let clk = v(clk)
let vdd = v(vdd)
wrdata filter.dat vin vout clk vdd
meas tran idd_avg avg i(vdd) from=$&t0 to=$&t1
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
* rst must stay low while the filter runs (a flipped enable latch would bleed the integrators)
meas tran rst_max_v max v(xdut.rst) from=$&t0 to=$&t1
.endc
.end
