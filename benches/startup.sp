* Jialf start-up bench: the whole filter on transistors; vdd, iref, vcmi and vcmo ramp from 0 in 10 us,
* the clock starts at 10 us and en rises at 12 us; 30 us in all wide, 45 us narrow (60 before the extracted
* core, then 45 in both; CI time, R13: in the CI run on fcf6e88 t_start read 16-19 us wide, 18 us narrow, and a
* wide run cost three times a narrow one; a later t_start reads as no value, never as a pass). The post script (python3 -m jialf.post
* startup) samples both OTAs' output common modes at the end of each phase 2 and prints t_start_us, the
* time from the start of the ramp after which every sample stays within 600 +- 30 mV.
.param tclk = {1u + 3u*narrow}
.param tstart = 10u tramp = 10u vinit = 0 ten = 12u dcin = 0 tone = 0
.include $ROOT/benches/fixture.spi
* without the control logic: at the fixture's tolerances its flip-flops stopped one of two runs with it
* (ss_cold wide, doc/notes/ctrl-kit-flop-timestep.md); benches/startup_ctrl.sp is this bench with it (R6)
xdut vdd 0 inp inn outp outn clk en wide iref vcmi vcmo jialf_blocks
.save v(outp) v(outn) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.p2) v(vdd) v(xdut.rst)
.csparam tstep = {tclk/200} tstop = {30u + 15u*narrow} tmax = {tstepmax}
.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tmax
let cm1 = (v(xdut.xcore.v1p) + v(xdut.xcore.v1n))/2
let cm2 = (v(outp) + v(outn))/2
let p2 = v(xdut.p2)
let vdd = v(vdd)
wrdata startup.dat cm1 cm2 p2 vdd
.endc
.end
