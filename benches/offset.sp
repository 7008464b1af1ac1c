* Jialf offset bench: the whole filter on transistors with a DC input of 0 and no tone (inputs at 0.6 V
* through 5 kohm a side), the two-phase clock from a real clock edge, the next stage as load; 25 clock
* periods to settle (as the filter bench), then the differential output is read 5 ns before the clock edge that ends each of the
* next 5 phases 2 (output valid) and averaged. Prints offset_mv: the untrimmed differential output offset.
* Run under mismatch (fixed seeds) by benches/mismatch.toml; no CI row reads it.
.param tclk = {1u + 3u*narrow}
.param ten = 3u tstart = {ten + tclk/4} tramp = 2u vinit = 0 dcin = 0 tone = 0
* without the control logic, which does nothing here after en rises (R13, doc/records/ctrl.txt)
.include $ROOT/benches/fixture.spi
xdut vdd 0 inp inn outp outn clk en wide iref vcmi vcmo jialf_blocks
.save v(outp) v(outn)
.csparam ts1 = {tstart + 26*tclk - 5n} ts2 = {tstart + 27*tclk - 5n} ts3 = {tstart + 28*tclk - 5n}
.csparam ts4 = {tstart + 29*tclk - 5n} ts5 = {tstart + 30*tclk - 5n}
.csparam tstep = {tclk/200} tstop = {tstart + 30*tclk} tmax = {tstepmax}
.control
tran $&tstep $&tstop 0 $&tmax
let vout = v(outp) - v(outn)
meas tran vo1 find vout at=$&ts1
meas tran vo2 find vout at=$&ts2
meas tran vo3 find vout at=$&ts3
meas tran vo4 find vout at=$&ts4
meas tran vo5 find vout at=$&ts5
let offset_mv = 1000*(vo1 + vo2 + vo3 + vo4 + vo5)/5
* spread of the five readings: the output must have settled
let hi = vo1
let lo = vo1
foreach m vo2 vo3 vo4 vo5
  if $m > hi
    let hi = $m
  end
  if $m < lo
    let lo = $m
  end
end
let spread_mv = 1000*(hi - lo)
echo "offset_mv = $&offset_mv"
echo "offset_spread_mv = $&spread_mv"
.endc
.end
