* Jialf vcmi window: the whole filter on transistors, no tone, as the vocm bench, run twice in one deck with
* the input common-mode reference vcmi at the two ends of the window the datasheet states (0.55 V, then
* 0.70 V; vcmo stays 0.60 V). The OTA input pair's tail follows vcmi while its other legs follow vcmo, so
* the output common mode moves with vcmi. The post script (python3 -m jialf.post vcmi) prints each OTA's
* output common mode at both ends, and vocm_lo_mv / vocm_hi_mv, the one farther from 600 mV at each.
* No row reads it: a datasheet figure (make vcmi records it).
.param tclk = {1u + 3u*narrow}
.param ten = 3u tstart = {ten + tclk/4} tramp = 2u vinit = 0 dcin = 0 tone = 0
.include $ROOT/benches/fixture.spi
* without the control logic, which does nothing here after en rises (R13, doc/records/ctrl.txt)
xdut vdd 0 inp inn outp outn clk en wide iref vcmi vcmo jialf_blocks
.save v(outp) v(outn) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(vcmi)
.csparam tclkv = {tclk} trampv = {tramp}
.csparam tstep = {tclk/200} tstop = {tstart + (15 - 5*narrow)*tclk} tmax = {tstepmax}
.control
set wr_singlescale
set wr_vecnames
* the bench's vcmi source ramps with vdd to its level, as in every whole-filter deck
alter @vcmi[pwl] = [ 0 0 $&trampv 0.55 ]
tran $&tstep $&tstop 0 $&tmax
let cm1 = (v(xdut.xcore.v1p) + v(xdut.xcore.v1n))/2
let cm2 = (v(outp) + v(outn))/2
let tclk = 0*time + tclkv
let vcmi_v = 0*time + v(vcmi)
wrdata vocm_lo.dat cm1 cm2 tclk vcmi_v
reset
alter @vcmi[pwl] = [ 0 0 $&trampv 0.70 ]
tran $&tstep $&tstop 0 $&tmax
let cm1 = (v(xdut.xcore.v1p) + v(xdut.xcore.v1n))/2
let cm2 = (v(outp) + v(outn))/2
let tclk = 0*time + tclkv
let vcmi_v = 0*time + v(vcmi)
wrdata vocm_hi.dat cm1 cm2 tclk vcmi_v
.endc
.end
