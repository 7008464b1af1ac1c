* range_change: a range change while running (review R7), the whole filter on transistors with its control
* logic, in the pin order the datasheet states. w2n = 0: narrow to wide (raise wide, then give the 1 MHz
* clock); w2n = 1: wide to narrow (give the 250 kHz clock, then lower wide). stay = 1 is the run to compare
* with: it stays in the final range, its clock on the same time grid, so its samples fall at the same times.
*   w2n = 0: narrow clock from 4 us, en at 3 us; wide rises at 159 us (in the low half of the 39th narrow
*            period, long after rdy), the 1 MHz clock replaces the narrow one at tc = 160 us; end 224 us.
*            stay = 1: wide, the 1 MHz clock from 120 us, en 0.25 us before it.
*   w2n = 1: 1 MHz clock from 4 us, en at 3 us; the 250 kHz clock replaces it at tc = 52 us, wide falls at
*            55 us (the low half of the first narrow period); end 268 us. stay = 1: narrow, the 250 kHz
*            clock from 32 us, en 1 us before it.
* Input: one tone at 3.125 kHz (fc/4 narrow, fc/16 wide), 0.3 V differential amplitude (0.6 Vpp), through
* 5 kohm a side; clock, en and wide through 200 ohm with 2 ns edges; the next stage on the outputs, switched
* from the filter's phases (closed on p2, reset on p1; benches/fixture.spi switches it from clk), rdy loaded as
* a pin (as benches/fixture.spi). The deck writes range_change.dat (vout, p2, rdy, vdd) and prints
* t_end_us (where the run ended: short when it stopped); the
* comparison of the two runs is scripts/range_change.sh's (python3 -m jialf.range_change).
.param order = {w2n}
.param tstart = 4u ten0 = 3u tramp = 2u
.param t1 = {order > 0.5 ? 1u : 4u} t2 = {order > 0.5 ? 4u : 1u}
.param tc = {order > 0.5 ? 52u : 160u} tw = {order > 0.5 ? 55u : 159u} tend = {order > 0.5 ? 268u : 224u}
* the final range's clock starts at tc, or in the run that stays, at tb on the same grid
.param tb = {stay > 0.5 ? (order > 0.5 ? 32u : 120u) : tc}
.param ten = {stay > 0.5 ? tb - t2/4 : ten0}
* wide pin before and after the change (the run that stays holds the final level)
.param wfirst = {stay > 0.5 ? 1 - order : order} wlast = {1 - order}
.include $ROOT/spice/ota.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/jialf.sp
* the run that changes carries the control logic (jialf); the run that stays needs none (jialf_blocks, R13:
* the logic triples a run): its phases run from tb on, 34 or more periods before the first compared sample.
* dut picks one by the run's parameter; its rdy is held low through 1 Gohm where there is no logic.
.subckt dut vdd vss inp inn outp outn clk en wide iref vcmi vcmo rdy sel=0
.if (sel == 1)
xj vdd vss inp inn outp outn clk en wide iref vcmi vcmo jialf_blocks
rrdy rdy vss 1e9
.else
xj vdd vss inp inn outp outn clk en wide iref vcmi vcmo rdy jialf
.endif
.ends dut
xdut vdd 0 inp inn outp outn clk en wide iref vcmi vcmo rdy dut sel={stay}
xwrdy rdy 0 cparasitic C=100f
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddb vddb 0 pwl(0 0 {tramp} {vdd})
* clock: the first range's square wave until tb, then the final range's (both 0 at tb: no step); the run
* that stays has no clock before tb. Each is the bench clock of benches/clock.spi (2 ns edges, a breakpoint
* every 0.2 ns through them)
.include $ROOT/benches/clock.spi
xca ca 0 clock td={tstart} per={t1}
xcb cb 0 clock td={tb} per={t2}
bclk clks 0 v = time < tb ? (stay > 0.5 ? 0 : v(ca)) : v(cb)
rclk clks clk 200
ven ens 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
ren ens en 200
vwide wides 0 pwl(0 0 {tramp} {wfirst*vdd} {tw} {wfirst*vdd} {tw+2n} {wlast*vdd})
rwide wides wide 200
iref vddb iref pwl(0 0 {tramp} 1u)
vcmi vcmis 0 pwl(0 0 {tramp} 0.6)
rcmi vcmis vcmi 200
vcmo vcmos 0 pwl(0 0 {tramp} 0.6)
rcmo vcmos vcmo 200
* one tone, opposite on each side, on 0.6 V
vp1 srcp sp0 sin(0 0.15 3.125k)
vp0 sp0 0 pwl(0 0 {tramp} 0.6)
vn1 srcn sn0 sin(0 -0.15 3.125k)
vn0 sn0 0 pwl(0 0 {tramp} 0.6)
rsp srcp inp 5k
rsn srcn inn 5k
xnsp outp nsp xdut.xj.p2 xdut.xj.p2b vddb 0 tg
xnrp vcmo nsp xdut.xj.p1 xdut.xj.p1b vddb 0 tg
xcnp nsp 0 cap_cmim w=18.26u l=18.26u
xnsn outn nsn xdut.xj.p2 xdut.xj.p2b vddb 0 tg
xnrn vcmo nsn xdut.xj.p1 xdut.xj.p1b vddb 0 tg
xcnn nsn 0 cap_cmim w=18.26u l=18.26u
xwop outp 0 cparasitic C=100f
xwon outn 0 cparasitic C=100f
* integration: gear at reltol 1e-4, no step over 50 ns, as in benches/fixture.spi
.option method=gear reltol=1e-4
.save v(outp) v(outn) v(xdut.xj.p2) v(rdy) v(vdd) v(wide) v(clk)
.csparam tendv = {tend} tcv = {tc} twv = {tw}
.control
set wr_singlescale
set wr_vecnames
tran 5n $&tendv 0 50n
let vout = v(outp) - v(outn)
let p2 = v(xdut.xj.p2)
let rdy = v(rdy)
let vdd = v(vdd)
let tc = 0*time + tcv
let tw = 0*time + twv
wrdata range_change.dat vout p2 rdy vdd tc tw
let t_end_us = time[length(time)-1]*1e6
echo "t_end_us = $&t_end_us"
.endc
.end
