* Jialf vocm at full scale (case S1 of the design review): the whole filter with a full-scale DC input,
* 0.4 V differential through 5 kohm a side, so each output side settles 0.2 V from vcmo (0.8 V and 0.4 V),
* where the common-mode loop's sense pairs are driven hardest. 12 clock periods (25 before the extracted
* core, then 20; R13: the CI run on c6e06fc moved at most 1.1 mV from 20 to 25, and in the CI run on fcf6e88
* every run read within 1.4 mV at 12 periods of its value at 20); the post script prints vocm_mv, the OTA output common mode farther from 600 mV, over the
* last period.
.param tclk = {1u + 3u*narrow}
.param ten = 3u tstart = {ten + tclk/4} tramp = 2u vinit = 0 dcin = 0.4 tone = 0
* without the control logic, which does nothing here after en rises (R13, doc/records/ctrl.txt)
.include $ROOT/benches/fixture.spi
xdut vdd 0 inp inn outp outn clk en wide iref vcmi vcmo jialf_blocks
.save v(outp) v(outn) v(xdut.xcore.v1p) v(xdut.xcore.v1n)
.csparam tclkv = {tclk}
.csparam tstep = {tclk/200} tstop = {tstart + 12*tclk} tmax = {tstepmax}
.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tmax
let cm1 = (v(xdut.xcore.v1p) + v(xdut.xcore.v1n))/2
let cm2 = (v(outp) + v(outn))/2
let tclk = 0*time + tclkv
let vod = v(outp) - v(outn)
let vod_mv = 1e3*vod[length(vod)-1]
echo "vod_mv = $&vod_mv"
wrdata vocm.dat cm1 cm2 tclk
.endc
.end
