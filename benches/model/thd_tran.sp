* thd_tran: the whole filter on transistors (the top cell and fixture of benches/filter.sp) with one tone at
* fc/4, 0.4 Vpp differential (0.1 V a side), 140 sampled clock periods and 3 to spare (143 a run): the post
* script (python3 -m jialf.post thd) takes THD from two windows of 80 samples (the tone is bin 1 of 80, its
* harmonics bins 2, 3, ...), after 25 and after 60 periods, so the record shows that the start transient (the
* biquad's poles decay by 1/e in about 4.5 periods) no longer moves the figure. The time step is held to
* tclk/500 (2 ns wide, 8 ns narrow), not the fixture's 50 ns: at -75 dB a harmonic is 0.02 % of the tone.
* The transistor record beside the model's THD (make thd; no row reads it).
.param tclk = {1u + 3u*narrow}
.param ten = 3u tstart = {ten + tclk/4} tramp = 2u vinit = 0 dcin = 0 tone = 0.1
.include $ROOT/benches/fixture.spi
* without the control logic, which does nothing here after en rises (R13, doc/records/ctrl.txt)
xdut vdd 0 inp inn outp outn clk en wide iref vcmi vcmo jialf_blocks
.param tone_fc = 0 tone_hi = 0
.save v(outp) v(outn) v(srcp) v(srcn) v(xdut.p2) v(vdd)
.csparam tstep = {tclk/200} tstop = {tstart + 143*tclk} tmax = {tclk/500}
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
