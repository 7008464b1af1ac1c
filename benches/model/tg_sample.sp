* tg_sample: the charge that each sampling cap of the core puts into its integrator a period, against the level
* of the node it samples, with the core's tg switches and the clock generator's phases (clkgen, driven as the
* filter's fixture drives clk: 2 ns edges through 200 ohm). One branch of each kind, at six levels, 0.6 V +- 0.075,
* 0.15 and 0.225 V (the full-scale swing of each side is +- 0.2 V), each into its own integrator. Each
* clock generator drives two levels, as many switches a phase as it drives in the core (eight), so that the
* phases' edges are the core's (the charge a switch leaves on each side depends on how fast it opens):
*   c1   C1 (7 units): bottom plate to the level through 5 kohm (the previous stage) on p1d, to vcmi on p2d;
*        top plate to vcmi on p1, to the summing node on p2 (OTA1's integrator: CA 32 units)
*   c3   C3: as C1, the level straight from a source (OTA2's output)
*   c12  C12: bottom plate to the level on p1d, to vcmi on p2d; top plate to the summing node on p1, to vcmi
*        on p2 (non-delayed; OTA2's integrator: CB 20 units)
*   c4   C4: bottom plate to the level on p2d, to vcmi on p1d; top plate to vcmi on p2, to the summing node on p1
* Each integrator: its integrating cap (cap_cmim), the OTA's input capacitance and the other input cap on the
* summing node (1 pF and 0.7 pF to vcmi), and the OTA as one transconductance into 2 pF with 40 Mohm (a loop
* crossover of about 3.5 MHz wide, 1.5 MHz narrow, A0 about 74 dB, as benches/model/ota_ugf.sp and ota_dc.sp
* give at tt): the switches see the summing node as the OTA holds it within an edge (its caps), and the
* integrator settles within the phase. Three periods: the model bench (jialf.modelbench) reads tg_sample.dat,
* the outputs in the middle of the phase after each transfer, and fits each kind's charge in the last period
* against the level (CI times the step of the integrator's output). With one clock generator for all the
* levels (four times the core's load on each phase) the cubic came out four times smaller (tt wide, 2067dc2).
.param tclk = {1u + 3u*narrow}
.param tstart = 20n
.param gm_ota = {130u - 74u*narrow}
.option method=gear reltol=1e-5
.include $ROOT/benches/clock.spi
vdd vdd 0 {vdd}
vcmi vcmi 0 0.6
ven en 0 pwl(0 0 5n 0 7n {vdd})
xclk clks 0 clock td={tstart} per={tclk}

* one clock generator as the core has it (through 200 ohm from the bench's clock), with two levels
.subckt pair clks en vcmi vdd o1a o3a o12a o4a o1b o3b o12b o4b lev_a=0.6 lev_b=0.6
rclk clks clk 200
xgen vdd 0 clk en p1 p1b p1d p1db p2 p2b p2d p2db rst rstb clkgen
xla p1 p1b p1d p1db p2 p2b p2d p2db vcmi vdd o1a o3a o12a o4a level lev={lev_a}
xlb p1 p1b p1d p1db p2 p2b p2d p2db vcmi vdd o1b o3b o12b o4b level lev={lev_b}
.ends pair

* the OTA with its integrating cap (units), the summing node s, output o
.subckt integ s o vcmi vdd units=32
xci s o cap_cmim w=8.1u l=8.1u m={units}
cg s vcmi 1p
cother s vcmi 0.7p
cw s 0 10f
gota o 0 s vcmi {gm_ota}
rout o vcmi 40meg
cl o 0 2p
.ends integ

* the four kinds at one level
.subckt level p1 p1b p1d p1db p2 p2b p2d p2db vcmi vdd o1 o3 o12 o4 lev=0.6
vlev lv 0 {lev}
* C1 through the previous stage's 5 kohm
rsrc lv in1 5k
xc1 t1 b1 cap_cmim w=8.1u l=8.1u m=7
xs1a in1 b1 p1d p1db vdd 0 tg
xs1b vcmi b1 p2d p2db vdd 0 tg
xs1c vcmi t1 p1 p1b vdd 0 tg
xs1d s1 t1 p2 p2b vdd 0 tg
xi1 s1 o1 vcmi vdd integ units=32
* C3 from a source
xc3 t3 b3 cap_cmim w=8.1u l=8.1u m=7
xs3a lv b3 p1d p1db vdd 0 tg
xs3b vcmi b3 p2d p2db vdd 0 tg
xs3c vcmi t3 p1 p1b vdd 0 tg
xs3d s3 t3 p2 p2b vdd 0 tg
xi3 s3 o3 vcmi vdd integ units=32
* C12, non-delayed
xc12 t12 b12 cap_cmim w=8.1u l=8.1u m=7
xs12a lv b12 p1d p1db vdd 0 tg
xs12b vcmi b12 p2d p2db vdd 0 tg
xs12c s12 t12 p1 p1b vdd 0 tg
xs12d vcmi t12 p2 p2b vdd 0 tg
xi12 s12 o12 vcmi vdd integ units=20
* C4, samples on phase 2
xc4 t4 b4 cap_cmim w=8.1u l=8.1u m=7
xs4a lv b4 p2d p2db vdd 0 tg
xs4b vcmi b4 p1d p1db vdd 0 tg
xs4c vcmi t4 p2 p2b vdd 0 tg
xs4d s4 t4 p1 p1b vdd 0 tg
xi4 s4 o4 vcmi vdd integ units=20
.ends level

xp1 clks en vcmi vdd a1 b1 c1 d1 a6 b6 c6 d6 pair lev_a=0.375 lev_b=0.825
xp2 clks en vcmi vdd a2 b2 c2 d2 a5 b5 c5 d5 pair lev_a=0.450 lev_b=0.750
xp3 clks en vcmi vdd a3 b3 c3 d3 a4 b4 c4 d4 pair lev_a=0.525 lev_b=0.675
.save v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
+ v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.csparam tstop = {tstart + 3*tclk} tmax = {tclk/500}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 $&tmax
wrdata tg_sample.dat v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(c1) v(c2) v(c3)
+ v(c4) v(c5) v(c6) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.endc
.end
