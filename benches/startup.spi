* The start-up bench: the whole filter on transistors; vdd, iref, vcmi and vcmo ramp from 0 in 10 us, the clock
* starts at 10 us and en rises at 12 us; 30 us in all wide, 45 us narrow (60 before the extracted core, then 45
* in both; CI time, R13: in the CI run on fcf6e88 t_start read 16-19 us wide, 18 us narrow, and a wide run cost
* three times a narrow one; a later t_start reads as no value, never as a pass). The post script (python3 -m
* jialf.post startup) samples both OTAs' output common modes at the end of each phase 2 and prints t_start_us,
* the time from the start of the ramp after which every sample stays within 600 +- 30 mV.
* The deck sets logic before including this file: 0 runs jialf_blocks (the pins straight to the blocks), 1 the
* top cell jialf with its control logic as the kit's cells and rdy loaded as a pin; then the deck also prints,
* in clock periods from en's rise (R6), en_phen_cycles (to the clock generator's enable ph_en, through the
* logic's synchroniser) and en_p1_cycles (to the first rise of p1, after clkgen's own enable latches); rdy
* comes 34 periods after en, after the end of this run.
.param tclk = {1u + 3u*narrow}
.param tstart = 10u tramp = 10u vinit = 0 ten = 12u dcin = 0 tone = 0
.include $ROOT/benches/fixture.spi
.if (logic == 1)
xdut vdd 0 inp inn outp outn clk en wide iref vcmi vcmo rdy jialf
xwrdy rdy 0 cparasitic C=100f
.else
xdut vdd 0 inp inn outp outn clk en wide iref vcmi vcmo jialf_blocks
.endif
.csparam tstep = {tclk/200} tstop = {30u + 15u*narrow} tmax = {tstepmax} tclkv = {tclk} logicv = {logic}
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.p2) v(vdd) v(xdut.rst) v(en) v(xdut.p1)
if logicv > 0.5
  save v(xdut.ph_en)
end
tran $&tstep $&tstop 0 $&tmax
let cm1 = (v(xdut.xcore.v1p) + v(xdut.xcore.v1n))/2
let cm2 = (v(outp) + v(outn))/2
let p2 = v(xdut.p2)
let vdd = v(vdd)
wrdata startup.dat cm1 cm2 p2 vdd
if logicv > 0.5
  let vh = vdd[length(vdd)-1]/2
  meas tran t_en when v(en)=$&vh rise=1
  meas tran t_phen when v(xdut.ph_en)=$&vh rise=1 td=$&t_en
  meas tran t_p1 when v(xdut.p1)=$&vh rise=1 td=$&t_en
  let en_phen_cycles = (t_phen - t_en)/tclkv
  let en_p1_cycles = (t_p1 - t_en)/tclkv
  echo "en_phen_cycles = $&en_phen_cycles"
  echo "en_p1_cycles = $&en_p1_cycles"
end
.endc
