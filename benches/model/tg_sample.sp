* tg_sample: the charge that each sampling cap of the core puts into its integrator a period, against the level
* of the node it samples, with the core's tg switches and the clock generator's phases (clkgen, driven as the
* filter's fixture drives clk: 2 ns edges through 200 ohm). One branch of each kind, at nine levels from 0.40 to
* 0.80 V (the full-scale swing of each side, 0.6 V +- 0.2 V), each into its own integrator:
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
* integrator settles within the phase. The model bench (jialf.modelbench) reads tg_sample.dat: the outputs
* sampled in the middle of the phase after each transfer, and fits each kind's charge a period against the
* level (CI times the step of the integrator's output).
.param tclk = {1u + 3u*narrow}
.param tstart = 20n
.param gm_ota = {130u - 74u*narrow}
.option method=gear reltol=1e-5
.include $ROOT/benches/clock.spi
vdd vdd 0 {vdd}
vcmi vcmi 0 0.6
ven en 0 pwl(0 0 5n 0 7n {vdd})
xclk clks 0 clock td={tstart} per={tclk}
rclk clks clk 200
xgen vdd 0 clk en p1 p1b p1d p1db p2 p2b p2d p2db rst rstb clkgen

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

xl1 p1 p1b p1d p1db p2 p2b p2d p2db vcmi vdd a1 b1 c1 d1 level lev=0.40
xl2 p1 p1b p1d p1db p2 p2b p2d p2db vcmi vdd a2 b2 c2 d2 level lev=0.45
xl3 p1 p1b p1d p1db p2 p2b p2d p2db vcmi vdd a3 b3 c3 d3 level lev=0.50
xl4 p1 p1b p1d p1db p2 p2b p2d p2db vcmi vdd a4 b4 c4 d4 level lev=0.55
xl5 p1 p1b p1d p1db p2 p2b p2d p2db vcmi vdd a5 b5 c5 d5 level lev=0.60
xl6 p1 p1b p1d p1db p2 p2b p2d p2db vcmi vdd a6 b6 c6 d6 level lev=0.65
xl7 p1 p1b p1d p1db p2 p2b p2d p2db vcmi vdd a7 b7 c7 d7 level lev=0.70
xl8 p1 p1b p1d p1db p2 p2b p2d p2db vcmi vdd a8 b8 c8 d8 level lev=0.75
xl9 p1 p1b p1d p1db p2 p2b p2d p2db vcmi vdd a9 b9 c9 d9 level lev=0.80
.save v(p1) v(p2) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6)
+ v(b7) v(b8) v(b9) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
+ v(d7) v(d8) v(d9)
.csparam tstop = {tstart + 4*tclk} tmax = {tclk/500}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 $&tmax
wrdata tg_sample.dat v(p1) v(p2) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9) v(b1) v(b2) v(b3) v(b4)
+ v(b5) v(b6) v(b7) v(b8) v(b9) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(d1) v(d2) v(d3) v(d4)
+ v(d5) v(d6) v(d7) v(d8) v(d9)
.endc
.end
