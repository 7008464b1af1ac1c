* fc_tone: the whole filter on transistors (the top cell and fixture of benches/filter.sp) with the fc tone
* alone, 0.1 V differential, for the model's agreement row: 8 clock periods to settle and 20 sampled (one
* period of the fc tone, 1/20 of the clock, fitted by least squares with the biquad's natural mode beside it),
* 30 periods a run. The model bench reads fc_tone.dat.
.param tclk = {1u + 3u*narrow}
.param ten = 3u tstart = {ten + tclk/4} tramp = 2u vinit = 0 dcin = 0 tone = 0.05
.include $ROOT/benches/fixture.spi
* without the control logic, which does nothing here after en rises (R13, doc/records/ctrl.txt)
xdut vdd 0 inp inn outp outn clk en wide iref vcmi vcmo jialf_blocks
.param tone_lo = 0 tone_hi = 0
.save v(outp) v(outn) v(srcp) v(srcn) v(clk) v(vdd)
.csparam tstep = {tclk/200} tstop = {tstart + 30*tclk} tmax = {tstepmax}
.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tmax
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let clk = v(clk)
let vdd = v(vdd)
wrdata fc_tone.dat vin vout clk vdd
.endc
.end
