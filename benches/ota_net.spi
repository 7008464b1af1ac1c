* Both OTAs in their integrating phase, switches held as in that phase: the network of ota_loop (loop gains)
* and ota_op (device operating points); include benches/ota_env.spi first (supply, references, levels, netlists).
* Per OTA k (1, 2): g{k}p/g{k}n the summing nodes and o{k}p/o{k}n the outputs (network side), in{k}p/in{k}n
* the OTA's input pins and q{k}p/q{k}n its output pins, vdd{k} its supply ammeter. The CM sense pins take the
* outputs (o{k}p/o{k}n), as in the core.
* Loop breaks by double injection, all zero at DC and in .noise (AC magnitudes 0 as written), so the network is
* closed as in the filter: DM at the input pins (vz{k}p/n in series from g to in, iz{k}p/n into the pins: the
* OTA's input capacitance stays on the OTA's side); CM at the output pins (vy{k}p/n in series from q to o,
* iy{k}p/n into o, driven in phase), where both CM loops pass: the sense pins through the CM amplifier, and
* CA through the summing nodes and the input pair's tail (positive feedback, cut by neither break alone).
* DC: each summing node is held through 1 GH to its level (sum{k}, benches/ota_env.spi); eh{k}p/n add
* hold_k/2 times (vtgt - output DM) on opposite sides (et{k} puts node t{k} at o{k}n + vtgt). With hold_k = 0
* the OTA is open-loop at DC and its inputs sit at the level; with hold_k = 1 (or the gains altered to 0.5)
* the output follows vtgt within vtgt/(1 + A0): a DC transfer sweeps vtgt and reads the input at the pins.
* Caps: unit cap_cmim (cu_w x cu_l, about 0.1 pF), counts from spice/core.sp.

* ---- bias: the bias cell (ib1, ib2, vrz), fed 1 uA from the bench
iref vdd iref 1u
xbias vdd 0 iref wide en ib1 ib2 vrz bias

* ---- OTA1, integrating phase (phase 2): C1 and C3 from the summing node, bottom plates to vcmi through
* ---- held-on tg; CA to the opposite output; 10 fF of wire at each summing node, 0.1 pF at each output.
vdd1 vdd vdd1 0
xota1 vdd1 0 in1p in1n q1p q1n o1p o1n vcmo ib1 vrz ota
xc1p g1p b1p cap_cmim w={cu_w} l={cu_l} m={n1}
xc1n g1n b1n cap_cmim w={cu_w} l={cu_l} m={n1}
xt1p b1p vcmi vdd 0 vdd 0 tg
xt1n b1n vcmi vdd 0 vdd 0 tg
xc3p g1p b3p cap_cmim w={cu_w} l={cu_l} m={n3}
xc3n g1n b3n cap_cmim w={cu_w} l={cu_l} m={n3}
xt3p b3p vcmi vdd 0 vdd 0 tg
xt3n b3n vcmi vdd 0 vdd 0 tg
xcap g1p o1n cap_cmim w={cu_w} l={cu_l} m={na}
xcan g1n o1p cap_cmim w={cu_w} l={cu_l} m={na}
xw1gp g1p 0 cparasitic c=10f
xw1gn g1n 0 cparasitic c=10f
xw1p o1p 0 cparasitic c=100f
xw1n o1n 0 cparasitic c=100f
vz1p g1p in1p dc 0 ac 0
vz1n g1n in1n dc 0 ac 0 180
iz1p 0 in1p dc 0 ac 0
iz1n 0 in1n dc 0 ac 0 180
eh1p h1p sum1 t1 o1p {hold_k/2}
eh1n h1n sum1 o1p t1 {hold_k/2}
et1 t1 o1n tgt 0 1
lh1p g1p h1p 1e9
lh1n g1n h1n 1e9
vy1p q1p o1p dc 0 ac 0
vy1n q1n o1n dc 0 ac 0
iy1p 0 o1p dc 0 ac 0
iy1n 0 o1n dc 0 ac 0

* ---- OTA2, integrating phase (phase 1): C12 and C4 from the summing node, bottom plates to vcmi through
* ---- held-on tg; CB to the opposite output; the output drives C3 through a tg at each plate (top plate to
* ---- vcmi); 10 fF of wire at each summing node, 0.1 pF at each output.
vdd2 vdd vdd2 0
xota2 vdd2 0 in2p in2n q2p q2n o2p o2n vcmo ib2 vrz ota
xc12p g2p b12p cap_cmim w={cu_w} l={cu_l} m={n12}
xc12n g2n b12n cap_cmim w={cu_w} l={cu_l} m={n12}
xt12p b12p vcmi vdd 0 vdd 0 tg
xt12n b12n vcmi vdd 0 vdd 0 tg
xc4p g2p b4p cap_cmim w={cu_w} l={cu_l} m={n4}
xc4n g2n b4n cap_cmim w={cu_w} l={cu_l} m={n4}
xt4p b4p vcmi vdd 0 vdd 0 tg
xt4n b4n vcmi vdd 0 vdd 0 tg
xcbp g2p o2n cap_cmim w={cu_w} l={cu_l} m={nb}
xcbn g2n o2p cap_cmim w={cu_w} l={cu_l} m={nb}
xto3p o2p bo3p vdd 0 vdd 0 tg
xto3n o2n bo3n vdd 0 vdd 0 tg
xco3p to3p bo3p cap_cmim w={cu_w} l={cu_l} m={n3}
xco3n to3n bo3n cap_cmim w={cu_w} l={cu_l} m={n3}
xtt3p to3p vcmi vdd 0 vdd 0 tg
xtt3n to3n vcmi vdd 0 vdd 0 tg
xw2gp g2p 0 cparasitic c=10f
xw2gn g2n 0 cparasitic c=10f
xw2p o2p 0 cparasitic c=100f
xw2n o2n 0 cparasitic c=100f
vz2p g2p in2p dc 0 ac 0
vz2n g2n in2n dc 0 ac 0 180
iz2p 0 in2p dc 0 ac 0
iz2n 0 in2n dc 0 ac 0 180
eh2p h2p sum2 t2 o2p {hold_k/2}
eh2n h2n sum2 o2p t2 {hold_k/2}
et2 t2 o2n tgt 0 1
lh2p g2p h2p 1e9
lh2n g2n h2n 1e9
vy2p q2p o2p dc 0 ac 0
vy2n q2n o2n dc 0 ac 0
iy2p 0 o2p dc 0 ac 0
iy2n 0 o2n dc 0 ac 0
