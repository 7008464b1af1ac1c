* Jialf vcmi window: the whole filter on transistors, no tone, as the vocm bench, run twice in one deck at the two
* diagonal corners of the input window (benches/window.spi): vcmi high with the input common mode low ('hi',
* 0.65 and 0.55 V today), then vcmi low with the input common mode high ('lo', 0.55 and 0.65 V); vcmo stays at
* 0.60 V. There OTA1's summing nodes sit farthest from vcmo (the CM charge balance of C1 and C3). From the reset
* (summing nodes at vcmi) they relax towards their level by a factor of about 0.7 a period, so each run lasts 20
* periods in both ranges: the output common modes then move by about 0.1 mV a period and OTA1's summing nodes
* end within about 1.5 mV of their level (tt wide). The post script (python3 -m jialf.post vcmi) prints, at each
* corner, each OTA's output common mode and the common mode of its summing nodes (the last period's mean), the
* latter beside the level of the charge balance, and vocm_hi_mv / vocm_lo_mv, the output common mode farther
* from 600 mV. No row reads it: a datasheet figure (make vcmi records it).
.param tclk = {1u + 3u*narrow}
.param ten = 3u tstart = {ten + tclk/4} tramp = 2u vinit = 0 dcin = 0 tone = 0
.include $ROOT/benches/fixture.spi
.include $ROOT/benches/window.spi
* without the control logic, which does nothing here after en rises (R13, doc/records/ctrl.txt)
xdut vdd 0 inp inn outp outn clk en wide iref vcmi vcmo jialf_blocks
.save v(outp) v(outn) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(vcmi) v(vcmo) v(inp) v(inn)
.save v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
.csparam tclkv = {tclk} trampv = {tramp}
.csparam tstep = {tclk/200} tstop = {tstart + 20*tclk} tmax = {tstepmax}
.csparam vcmi_lo_v = {vcmi_lo} vcmi_hi_v = {vcmi_hi} vincm_lo_v = {vincm_lo} vincm_hi_v = {vincm_hi}
.control
set wr_singlescale
set wr_vecnames
* 'hi': the input common mode is the fixture's vincm; the bench's vcmi source ramps with vdd to its level
alterparam vincm = $&vincm_lo_v
reset
alter @vcmi[pwl] = [ 0 0 $&trampv $&vcmi_hi_v ]
tran $&tstep $&tstop 0 $&tmax
let cm1 = (v(xdut.xcore.v1p) + v(xdut.xcore.v1n))/2
let cm2 = (v(outp) + v(outn))/2
let sum1 = (v(xdut.xcore.x1p) + v(xdut.xcore.x1n))/2
let sum2 = (v(xdut.xcore.x2p) + v(xdut.xcore.x2n))/2
let tclk = 0*time + tclkv
let vcmi_v = 0*time + v(vcmi)
let vcmo_v = 0*time + v(vcmo)
let vincm_v = (v(inp) + v(inn))/2
wrdata vocm_hi.dat cm1 cm2 sum1 sum2 tclk vcmi_v vcmo_v vincm_v
* 'lo'
alterparam vincm = $&vincm_hi_v
reset
alter @vcmi[pwl] = [ 0 0 $&trampv $&vcmi_lo_v ]
tran $&tstep $&tstop 0 $&tmax
let cm1 = (v(xdut.xcore.v1p) + v(xdut.xcore.v1n))/2
let cm2 = (v(outp) + v(outn))/2
let sum1 = (v(xdut.xcore.x1p) + v(xdut.xcore.x1n))/2
let sum2 = (v(xdut.xcore.x2p) + v(xdut.xcore.x2n))/2
let tclk = 0*time + tclkv
let vcmi_v = 0*time + v(vcmi)
let vcmo_v = 0*time + v(vcmo)
let vincm_v = (v(inp) + v(inn))/2
wrdata vocm_lo.dat cm1 cm2 sum1 sum2 tclk vcmi_v vcmo_v vincm_v
.endc
.end
