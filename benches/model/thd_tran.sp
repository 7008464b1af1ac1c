* thd_tran: the whole filter on transistors (the top cell and fixture of benches/filter.sp) with one tone at
* fc/4, 0.4 Vpp differential (0.1 V a side), 25 clock periods to settle and 80 sampled (the tone is bin 1
* of 80 samples, its harmonics bins 2, 3, ...): the transistor record beside the model's THD (make thd).
.param tclk = {1u + 3u*narrow}
.param ten = 3u tstart = {ten + tclk/4} tramp = 2u vinit = 0 dcin = 0 tone = 0.1
.include $ROOT/benches/fixture.spi
* without the control logic, which does nothing here after en rises (R13, doc/records/ctrl.txt)
xdut vdd 0 inp inn outp outn clk en wide iref vcmi vcmo jialf_blocks
.param tone_fc = 0 tone_hi = 0
.save v(outp) v(outn) v(srcp) v(srcn) v(xdut.p2) v(vdd)
.csparam tstep = {tclk/200} tstop = {tstart + 107*tclk} tmax = {tstepmax}
.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tmax
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let p2 = v(xdut.p2)
let vdd = v(vdd)
wrdata thd_tran.dat vin vout p2 vdd
.endc
.end
