* Jialf vocm bench: the whole filter on transistors, no tone (inputs at 0.6 V through 5 kohm), 12 clock
* periods wide, 10 narrow (CI time with the extracted core, R13: the CI run on c6e06fc read the same value
* within 0.1 mV after 10 narrow periods as after 15; wide moved 4 mV from 10 to 15 at ss_cold there, and in
* the CI run on fcf6e88 the wide runs, samples too, read within 1.4 mV at 12 periods of their value at 15). The post script (python3 -m jialf.post vocm) averages each OTA's output common mode over the
* last period and prints vocm_mv, the one farther from 600 mV. Run under mismatch too (10 fixed seeds).
.param tclk = {1u + 3u*narrow}
.param ten = 3u tstart = {ten + tclk/4} tramp = 2u vinit = 0 dcin = 0 tone = 0
* without the control logic, which does nothing here after en rises (R13, doc/records/ctrl.txt)
.include $ROOT/benches/fixture.spi
xdut vdd 0 inp inn outp outn clk en wide iref vcmi vcmo jialf_blocks
.save v(outp) v(outn) v(xdut.xcore.v1p) v(xdut.xcore.v1n)
.csparam tclkv = {tclk}
.csparam tstep = {tclk/200} tstop = {tstart + (12 - 2*narrow)*tclk} tmax = {tstepmax}
.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tmax
let cm1 = (v(xdut.xcore.v1p) + v(xdut.xcore.v1n))/2
let cm2 = (v(outp) + v(outn))/2
let tclk = 0*time + tclkv
wrdata vocm.dat cm1 cm2 tclk
.endc
.end
