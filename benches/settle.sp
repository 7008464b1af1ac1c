* settle: OTA2 integrating phase (phase 1) after a full-scale phase 2, wide range.
* Phase 2 (0-400 ns): OTA2 holds its output at -0.4 V differential (the charge of its feedback cap CB, set at
* the operating point below); C4 samples that output, C12 has both plates at vcmi, C3 is reset. OTA1 holds
* +0.4 V differential all along (the charge of CA; within 2 mV, the operating point's tolerance times the loop
* gain), in its holding network: CA, the open top-plate switches of C1 and C3.
* Phase 1 (from 410 ns, p1d 3 ns later): C12's bottom plate goes to OTA1's held output (OTA1 supplies C12's
* charge and recovers), C4 dumps cross-coupled (the damping charge) and C3 samples OTA2's output: the largest
* one-phase charge at full scale. The phase simply continues; settle_err_pct is the error at the end of the
* phase (880 ns) against the value after a 20x longer phase.
* Real tg switches driven by bench pulses (2 ns edges, 200 ohm), the bias cell as in ota_loop. Caps: unit
* cap_cmim (cu_w x cu_l), counts from spice/core.sp. No next stage: it is off OTA2's output through phase 1
* (the datasheet connects it from 40 ns after the clk fall, when phase 1 has ended; benches/fixture.spi).

.param nar = {narrow}
.param vcm = 0.6
.param tp1 = 410n
.param tph = 470n
.option method=gear reltol=1e-4
.include $ROOT/spice/ota.sp
.include $ROOT/spice/core.sp

vdd vdd 0 {vdd}
vdd1 vdd vdd1 0
vdd2 vdd vdd2 0
vcmi vcmi 0 {vcm}
vcmo vcmo 0 {vcm}

* ---- bias: the bias cell, fed 1 uA from the bench (wide)
iref vdd iref 1u
vwide wide 0 {vdd*(1-nar)}
ven en 0 {vdd}
xbias vdd 0 iref wide en ib1 ib2 vrz bias

* ---- phases: p2/p2d high first, then p1 and p1d (3 ns later); complements for the PMOS gates
vp2   p2s   0 pwl(0 {vdd} 400n {vdd} 402n 0)
vp2b  p2bs  0 pwl(0 0 400n 0 402n {vdd})
vp2d  p2ds  0 pwl(0 {vdd} 403n {vdd} 405n 0)
vp2db p2dbs 0 pwl(0 0 403n 0 405n {vdd})
vp1   p1s   0 pwl(0 0 {tp1} 0 {tp1+2n} {vdd})
vp1b  p1bs  0 pwl(0 {vdd} {tp1} {vdd} {tp1+2n} 0)
vp1d  p1ds  0 pwl(0 0 {tp1+3n} 0 {tp1+5n} {vdd})
vp1db p1dbs 0 pwl(0 {vdd} {tp1+3n} {vdd} {tp1+5n} 0)
rp2 p2s p2 200
rp2b p2bs p2b 200
rp2d p2ds p2d 200
rp2db p2dbs p2db 200
rp1 p1s p1 200
rp1b p1bs p1b 200
rp1d p1ds p1d 200
rp1db p1dbs p1db 200

* ---- OTA1 holds (phase 1, here all along): CA to the opposite output; C1 and C3 with their top plates at vcmi
* ---- and their top-plate switches to the summing node open; 10 fF of wire at each summing node, 0.1 pF at each
* ---- output. Its output drives C12's bottom plate on p1d (xs5, xs6 below).
xota1 vdd1 0 g1p g1n o1p o1n o1p o1n vcmo ib1 vrz ota
xca1p g1p o1n cap_cmim w={cu_w} l={cu_l} m={na}
xca1n g1n o1p cap_cmim w={cu_w} l={cu_l} m={na}
xs1op g1p t1p 0 vdd vdd 0 tg
xs1on g1n t1n 0 vdd vdd 0 tg
xs1rp t1p vcmi vdd 0 vdd 0 tg
xs1rn t1n vcmi vdd 0 vdd 0 tg
xc1p t1p b1p cap_cmim w={cu_w} l={cu_l} m={n1}
xc1n t1n b1n cap_cmim w={cu_w} l={cu_l} m={n1}
xs1ip b1p vcmi vdd 0 vdd 0 tg
xs1in b1n vcmi vdd 0 vdd 0 tg
xs3op g1p t31p 0 vdd vdd 0 tg
xs3on g1n t31n 0 vdd vdd 0 tg
xs3rp t31p vcmi vdd 0 vdd 0 tg
xs3rn t31n vcmi vdd 0 vdd 0 tg
xc31p t31p b31p cap_cmim w={cu_w} l={cu_l} m={n3}
xc31n t31n b31n cap_cmim w={cu_w} l={cu_l} m={n3}
xs3ip b31p vcmo vdd 0 vdd 0 tg
xs3in b31n vcmo vdd 0 vdd 0 tg
xw1gp g1p 0 cparasitic c=10f
xw1gn g1n 0 cparasitic c=10f
xw1p o1p 0 cparasitic c=100f
xw1n o1n 0 cparasitic c=100f

* ---- OTA2 and its network (per side; p = side whose virtual ground is OTA2's inp)
xota2 vdd2 0 g2p g2n o2p o2n o2p o2n vcmo ib2 vrz ota
* CB feedback (20 units) to the opposite output
xcbp g2p o2n cap_cmim w=8.1u l=8.1u m=20
xcbn g2n o2p cap_cmim w=8.1u l=8.1u m=20
* C12 (7 units): top t12 to the virtual ground on p1, to vcmi on p2; bottom b12 to OTA1's output on p1d, vcmi on p2d
xc12p t12p b12p cap_cmim w=8.1u l=8.1u m=7
xc12n t12n b12n cap_cmim w=8.1u l=8.1u m=7
xs1 t12p g2p p1 p1b vdd 0 tg
xs2 t12n g2n p1 p1b vdd 0 tg
xs3 t12p vcmi p2 p2b vdd 0 tg
xs4 t12n vcmi p2 p2b vdd 0 tg
xs5 b12p o1p p1d p1db vdd 0 tg
xs6 b12n o1n p1d p1db vdd 0 tg
xs7 b12p vcmi p2d p2db vdd 0 tg
xs8 b12n vcmi p2d p2db vdd 0 tg
* C4 (7 units): samples its own-side output on p2d (top to vcmi on p2); dumps cross-coupled on p1
* (C4p, which holds outp, into the virtual ground whose CB goes to outn: damping), bottom to vcmi on p1d
xc4p t4p b4p cap_cmim w=8.1u l=8.1u m=7
xc4n t4n b4n cap_cmim w=8.1u l=8.1u m=7
xs9  b4p o2p p2d p2db vdd 0 tg
xs10 b4n o2n p2d p2db vdd 0 tg
xs11 t4p vcmi p2 p2b vdd 0 tg
xs12 t4n vcmi p2 p2b vdd 0 tg
xs13 t4p g2p p1 p1b vdd 0 tg
xs14 t4n g2n p1 p1b vdd 0 tg
xs15 b4p vcmi p1d p1db vdd 0 tg
xs16 b4n vcmi p1d p1db vdd 0 tg
* C3 (7 units) samples OTA2's output on phase 1 (bottom on p1d, top to vcmi on p1), reset on phase 2
xc3p t3p b3p cap_cmim w=8.1u l=8.1u m=7
xc3n t3n b3n cap_cmim w=8.1u l=8.1u m=7
xs17 b3p o2p p1d p1db vdd 0 tg
xs18 b3n o2n p1d p1db vdd 0 tg
xs19 t3p vcmi p1 p1b vdd 0 tg
xs20 t3n vcmi p1 p1b vdd 0 tg
xs21 b3p vcmi p2d p2db vdd 0 tg
xs22 b3n vcmi p2d p2db vdd 0 tg
xs23 t3p vcmi p2 p2b vdd 0 tg
xs24 t3n vcmi p2 p2b vdd 0 tg
* wire at each output
xw2p o2p 0 cparasitic c=100f
xw2n o2n 0 cparasitic c=100f

* ---- Full-scale outputs held by the integrating caps' charge (OTA1 +0.4 V, OTA2 -0.4 V differential): for the
* ---- operating point each summing node is tied by a closed switch to vcm plus unity DC feedback towards that
* ---- output (eh: half the error a side), so that every inner node of the OTAs agrees with it; no current flows
* ---- through it (the summing nodes see gates and caps), and it opens 0.15 ns into the run, so the summing nodes
* ---- then float on the caps as in the filter. (An .ic on the outputs and summing nodes left the OTAs' inner
* ---- nodes at odds with them: settle read 0.103 % at ss_hot. 1 GH inductors in the switches' place held the
* ---- same state but, carrying no current, made the time step's error check on their flux fail at random
* ---- corners within femtoseconds of the start: doc/notes/settle-first-step.md.)
sh1p g1p h1p hc 0 shold
sh1n g1n h1n hc 0 shold
eh1p h1p vcmi t1 o1p 0.5
eh1n h1n vcmi o1p t1 0.5
vt1 t1 o1n dc 0.4
sh2p g2p h2p hc 0 shold
sh2n g2n h2n hc 0 shold
eh2p h2p vcmi t2 o2p 0.5
eh2n h2n vcmi o2p t2 0.5
vt2 t2 o2n dc -0.4
* the hold's switches: closed for the operating point, open from 0.15 ns (roff: 1e15 ohm, under 1e-20 C over the run)
vhc hc 0 pwl(0 1 0.1n 1 0.2n 0)
.model shold sw vt=0.5 vh=0.1 ron=1 roff=1e15

.save v(o2p) v(o2n) v(g2p) v(g2n) v(o1p) v(o1n)
.control
set noaskquit
tran 0.1n 10u 0 2n
let vd = v(o2p)-v(o2n)
meas tran vstart find vd at=405n
meas tran vend find vd at=880n
meas tran vfin find vd at=9810n
let err = 100*abs(vend-vfin)/abs(vfin-vstart)
let step = 1000*(vfin-vstart)
let vs = 1000*vstart
echo "v_step_mv = $&step"
echo "v_start_mv = $&vs"
* OTA1's held output before phase 1 and at its end (it supplies C12's charge and recovers)
let v1d = v(o1p)-v(o1n)
meas tran v1start find v1d at=405n
meas tran v1end find v1d at=880n
let v1s = 1000*v1start
let v1e = 1000*v1end
echo "v1_start_mv = $&v1s"
echo "v1_end_mv = $&v1e"
* the step is full scale only if both OTAs start at their full-scale outputs (-0.4 V and +0.4 V within 20 mV):
* an operating point found in another state (both outputs near 0, seen with other solver options) is no step,
* and the run gives no settle_err_pct (signoff then fails the row as not measured)
let off = abs(vs + 400)
if abs(v1s - 400) > off
  let off = abs(v1s - 400)
end
echo "start_off_mv = $&off"
if off < 20
  echo "settle_err_pct = $&err"
else
  echo "settle: the operating point is not the full-scale start (start_off_mv above); no figure"
end
.endc
.end
