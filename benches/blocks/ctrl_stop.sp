* ctrl_stop: en lowered with the clock stopped (review S2), the whole filter on transistors, wide range.
* vdd and the references ramp in 2 us, en rises at 3 us, the clock starts at 3.25 us (high half first) and
* runs until rdy is up (34 periods after en); then the clock stops, high (clkhi = 1, in the middle of a high
* half at 41.5 us) or low (clkhi = 0, in the middle of a low half at 42 us), and en falls at 43 us with no
* clk edge after it. Sources as in benches/fixture.spi (200 ohm, 2 ns edges), inputs at 0.6 V through
* 5 kohm, the next stage's sampling caps on the outputs (switched from the filter's phases: closed on p2, reset
* on p1), rdy loaded as a pin.
* Prints, from en's fall (vdd/2) to each node crossing 10 % / 90 % of vdd: bias_en_off_ns, ph_en_off_ns,
* rdy_off_ns, rst_on_ns (rst above 90 %), phases_off_ns (the phase that was on, p1d or p2d, below 10 %);
* the states 1 us after en fell (phase_max_v: the highest of p1 p1d p2 p2d; rst_v; rdy_v); rdy_before_v
* (rdy just before en fell: the logic was running); idd_on_ua (clock stopped, en high) and idd_off_ua
* (the last 0.5 us, 16.5 to 17 us after en fell); stop_ok = 1 when every node went its way within 100 ns and
* the supply current fell below 1 uA. The current decays as the OTAs' and the bias's nodes discharge: with the
* OTA core of the noise change 9.3 uA 0.5 us after en fell, 1.7 uA at 1.75 us, 0.79 uA at 3 us, 0.29 uA at
* 7 us, 0.11 uA at 20 us (tt, clock stopped high; doc/records/ctrl.txt), so the run ends 17 us after en.
.param hi = {clkhi}
.param tclk = 1u tstart = 3.25u tramp = 2u ten = 3u
.param tstop = {tstart + 38*tclk + (hi > 0.5 ? 0.25*tclk : 0.75*tclk)} toff = 43u tend = 60u
.include $ROOT/spice/ota.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/jialf.sp
xdut vdd 0 inp inn outp outn clk en wide iref vcmi vcmo rdy jialf
xwrdy rdy 0 cparasitic C=100f
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddb vddb 0 pwl(0 0 {tramp} {vdd})
* the clock: the bench clock of benches/clock.spi (0/vdd, 2 ns edges) until tstop, then held at the level it
* has there (no step)
.include $ROOT/benches/clock.spi
xcp cp 0 clock td={tstart} per={tclk}
bclk clks 0 v = time < tstop ? v(cp) : (hi > 0.5 ? v(vddb) : 0)
rclk clks clk 200
ven ens 0 pwl(0 0 {ten} 0 {ten+2n} {vdd} {toff} {vdd} {toff+2n} 0)
ren ens en 200
vwide wides 0 pwl(0 0 {tramp} {vdd})
rwide wides wide 200
iref vddb iref pwl(0 0 {tramp} 1u)
vcmi vcmis 0 pwl(0 0 {tramp} 0.6)
rcmi vcmis vcmi 200
vcmo vcmos 0 pwl(0 0 {tramp} 0.6)
rcmo vcmos vcmo 200
vin vins 0 pwl(0 0 {tramp} 0.6)
rsp vins inp 5k
rsn vins inn 5k
xnsp outp nsp xdut.p2 xdut.p2b vddb 0 tg
xnrp vcmo nsp xdut.p1 xdut.p1b vddb 0 tg
xcnp nsp 0 cap_cmim w=18.26u l=18.26u
xnsn outn nsn xdut.p2 xdut.p2b vddb 0 tg
xnrn vcmo nsn xdut.p1 xdut.p1b vddb 0 tg
xcnn nsn 0 cap_cmim w=18.26u l=18.26u
xwop outp 0 cparasitic C=100f
xwon outn 0 cparasitic C=100f
* integration: gear at reltol 1e-4, no step over 50 ns, as in benches/fixture.spi
.option method=gear reltol=1e-4
.save v(en) v(clk) v(rdy) v(xdut.bias_en) v(xdut.ph_en) v(xdut.rst) v(xdut.p1) v(xdut.p1d) v(xdut.p2) v(xdut.p2d) v(vdd) i(vdd)
.csparam toffv = {toff} tendv = {tend}
.control
tran 5n $&tendv 0 50n
let vs = v(vdd)[length(v(vdd))-1]
let vh = vs/2
let v10 = 0.1*vs
let v90 = 0.9*vs
let tbefore = toffv - 10n
meas tran rdy_before_v find v(rdy) at=$&tbefore
meas tran ton when v(en)=$&vh fall=1
meas tran t_bias when v(xdut.bias_en)=$&v10 fall=1 td=$&ton
meas tran t_ph when v(xdut.ph_en)=$&v10 fall=1 td=$&ton
meas tran t_rdy when v(rdy)=$&v10 fall=1 td=$&ton
meas tran t_rst when v(xdut.rst)=$&v90 rise=1 td=$&ton
* the phase that was on when the clock stopped: p1d after a high stop, p2d after a low one
meas tran vp1d_before find v(xdut.p1d) at=$&tbefore
if vp1d_before > vh
  meas tran t_ph_off when v(xdut.p1d)=$&v10 fall=1 td=$&ton
else
  meas tran t_ph_off when v(xdut.p2d)=$&v10 fall=1 td=$&ton
end
let bias_en_off_ns = (t_bias - ton)*1e9
let ph_en_off_ns = (t_ph - ton)*1e9
let rdy_off_ns = (t_rdy - ton)*1e9
let rst_on_ns = (t_rst - ton)*1e9
let phases_off_ns = (t_ph_off - ton)*1e9
let tafter = ton + 1u
meas tran vp1 find v(xdut.p1) at=$&tafter
meas tran vp1d find v(xdut.p1d) at=$&tafter
meas tran vp2 find v(xdut.p2) at=$&tafter
meas tran vp2d find v(xdut.p2d) at=$&tafter
meas tran rst_v find v(xdut.rst) at=$&tafter
meas tran rdy_v find v(rdy) at=$&tafter
let phase_max_v = vp1
if vp1d > phase_max_v
  let phase_max_v = vp1d
end
if vp2 > phase_max_v
  let phase_max_v = vp2
end
if vp2d > phase_max_v
  let phase_max_v = vp2d
end
let t0 = toffv - 1u
let t1 = toffv - 0.1u
meas tran idd_on avg i(vdd) from=$&t0 to=$&t1
let t0 = tendv - 0.5u
meas tran idd_off avg i(vdd) from=$&t0 to=$&tendv
let idd_on_ua = -idd_on*1e6
let idd_off_ua = -idd_off*1e6
let stop_ok = 1
if rdy_before_v < v90
  let stop_ok = 0
end
if bias_en_off_ns > 100
  let stop_ok = 0
end
if ph_en_off_ns > 100
  let stop_ok = 0
end
if rdy_off_ns > 100
  let stop_ok = 0
end
if rst_on_ns > 100
  let stop_ok = 0
end
if phases_off_ns > 100
  let stop_ok = 0
end
if phase_max_v > v10
  let stop_ok = 0
end
if idd_off_ua > 1
  let stop_ok = 0
end
echo "rdy_before_v = $&rdy_before_v"
echo "bias_en_off_ns = $&bias_en_off_ns"
echo "ph_en_off_ns = $&ph_en_off_ns"
echo "rdy_off_ns = $&rdy_off_ns"
echo "rst_on_ns = $&rst_on_ns"
echo "phases_off_ns = $&phases_off_ns"
echo "phase_max_v = $&phase_max_v"
echo "rst_v = $&rst_v"
echo "rdy_v = $&rdy_v"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "stop_ok = $&stop_ok"
.endc
.end
