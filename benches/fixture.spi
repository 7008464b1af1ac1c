* The bench around jialf, shared by the whole-filter decks (filter, vocm, vocm_fs, startup).
* The deck sets, before including this file:
*   tclk   clock period (1 us wide, 4 us narrow)    tstart  when the clock starts
*   tramp  supply and reference ramp time            vinit   share of vdd at t = 0 (1: no ramp)
*   ten    when en rises (after the ramp)               dcin    differential DC input (V)
*   tone   amplitude of each tone per side (V); the tones are fc/4, fc and 4 fc (1/80, 4/80 and 16/80 of the clock)
* A deck may set vincm, the input's common mode, after including this file (the last .param wins; default 0.60 V).
* A deck that wants other amplitudes for single tones sets tone_lo, tone_fc, tone_hi after including this
* file (the last .param wins); they default to tone.
* Everything the IP gets comes through a real impedance with real edges; the next stage loads the output.
.include $ROOT/spice/ota.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/jialf.sp
.param fs = {1/tclk}
* The deck instantiates the IP as xdut (its nodes are named xdut.* below): jialf, the top cell with its control
* logic and the pin rdy (loaded as a logic pin: 100 fF of wire and the next input), or jialf_blocks, the pins
* straight to the blocks, where the logic does nothing after en rises (R13: it makes a whole-filter run
* about 3 times as long; doc/records/ctrl.txt).
* supplies: the IP's own (measured) and the bench's
vdd vdd 0 pwl(0 {vinit*vdd} {tramp} {vdd})
vddb vddb 0 pwl(0 {vinit*vdd} {tramp} {vdd})
* clock 0/vdd, 2 ns linear edges, through 200 ohm; high half first (phase 1). The source is benches/clock.spi:
* the same ramp as one pulse, with a breakpoint every 0.2 ns through each edge (the kit's logic cells stopped
* the solver when its steps grew inside an edge; doc/notes/ctrl-kit-flop-timestep.md).
.include $ROOT/benches/clock.spi
xclk clks 0 clock td={tstart} per={tclk}
rclk clks clk 200
* en (0 until ten) and the range pin, through 200 ohm
ven ens 0 pwl(0 {ten > 0 ? 0 : vinit*vdd} {max(ten,tramp)} {ten > 0 ? 0 : vdd} {max(ten,tramp)+2n} {vdd})
ren ens en 200
vwide wides 0 pwl(0 {(1-narrow)*vinit*vdd} {tramp} {(1-narrow)*vdd})
rwide wides wide 200
* 1 uA reference current into the IP, ramping with the supply
iref vddb iref pwl(0 {vinit*1u} {tramp} 1u)
* input and output common-mode references, 0.60 V through 200 ohm, ramping with the supply
vcmi vcmis 0 pwl(0 {vinit*0.6} {tramp} 0.6)
rcmi vcmis vcmi 200
vcmo vcmos 0 pwl(0 {vinit*0.6} {tramp} 0.6)
rcmo vcmos vcmo 200
* input: three tones on the input common mode vincm, opposite on each side, 5 kohm a side (the previous stage)
.param vincm = 0.6
.param tone_lo = {tone} tone_fc = {tone} tone_hi = {tone}
vp1 srcp sp1 sin(0 {tone_lo} {fs/80})
vp2 sp1 sp2 sin(0 {tone_fc} {fs/20})
vp3 sp2 sp3 sin(0 {tone_hi} {fs/5})
vp0 sp3 0 pwl(0 {vinit*vincm+dcin/2} {tramp} {vincm+dcin/2})
vn1 srcn sn1 sin(0 {-tone_lo} {fs/80})
vn2 sn1 sn2 sin(0 {-tone_fc} {fs/20})
vn3 sn2 sn3 sin(0 {-tone_hi} {fs/5})
vn0 sn3 0 pwl(0 {vinit*vincm-dcin/2} {tramp} {vincm-dcin/2})
rsp srcp inp 5k
rsn srcn inn 5k
* next stage, as the datasheet directs: 0.5 pF cap_cmim a side through a tg that is closed from tnext after
* the clk fall (phase 1 has ended by then at every corner: the own row phase1_end_after_clk_fall) to the clk
* rise, reset to vcmo while clk is high, plus 0.1 pF of wire on each output. Its switches are driven from clk
* through kit cells: a NOR of clk and of a copy of the clock tnext later (the user's timing: the bench clock,
* through 200 ohm) closes the tg one gate delay after tnext and opens it at the clk rise; two inverters give
* the reset tg its gates from clk. A stage closed at the clk fall lands its charge on OTA2's output while C3
* still samples it, and the gain at fc falls below -3.5 dB (benches/filter_clkfall.sp,
* doc/records/filter_clkfall.txt).
* tnext: the end of phase 1 at the slowest corner (p1d 25.4 ns after the clk fall at ss_hot, schematic clock
* generator) with room for the clock generator's wire loads once it is drawn; the datasheet states the same time
.param tnext = 40n
xclkd clkds 0 clock td={tstart+tnext} per={tclk}
rclkd clkds clkd 200
xnsc nsc clk clkd vddb 0 sg13g2_nor2_1
xnscb nscb nsc vddb 0 sg13g2_inv_1
xnrcb nrcb clk vddb 0 sg13g2_inv_1
xnrc nrc nrcb vddb 0 sg13g2_inv_1
xnsp outp nsp nsc nscb vddb 0 tg
xnrp vcmo nsp nrc nrcb vddb 0 tg
xcnp nsp 0 cap_cmim w=18.26u l=18.26u
xnsn outn nsn nsc nscb vddb 0 tg
xnrn vcmo nsn nrc nrcb vddb 0 tg
xcnn nsn 0 cap_cmim w=18.26u l=18.26u
xwop outp 0 cparasitic C=100f
xwon outn 0 cparasitic C=100f
* Every deck powers the IP up from 0 V (vinit = 0), so the operating point at t = 0 is the trivial one
* (an operating point with the supply up did not converge with the clock generator's latches). While en
* is low the reset holds the virtual grounds at vcmi; en rises after the ramp and the clock follows.
* Integration: gear at reltol 1e-4, and no time step over 50 ns in either range (the clock's 2 ns edges are
* the same in both). With trapezoidal integration the narrow run stopped at a clk edge ("timestep too small"
* at the clock input inverter); with 200 ns steps (tclk/20 in narrow) gear once landed the enable latch in
* its other state at a clk edge, and rst bled the integrators (doc/notes filter-solver-tolerance).
* rshunt: 1 Tohm from every node to ground (1 pA at 1 V, below the switches' own leakage at -20 C). While the
* supply ramps with every switch off, the nodes between the sampling caps and their open switches float, and the
* kit's OSDI PSP devices add no gmin there: with the drawn core of 134 devices a vocm run at ss_cold wide stopped
* at 0.89 us of the ramp ("timestep too small", no node out of range); gmin=1e-11 did not help, rshunt did
* (doc/notes/filter-ramp-floating-nodes.md).
.param tstepmax = 50n
.option method=gear reltol=1e-4 rshunt=1e12
