* The network around both OTAs in their integrating phase, shared by ota_loop (AC loops) and
* ota_op (device operating points). The including deck sets nothing; {narrow} and {vdd} come from signoff.
* The netlists of the blocks that are not drawn (ota_cm, bias, tg) are this network's fixture: in the
* filter's configuration, where they are cells, signoff drops these copies and simulates its own.
.include $ROOT/spice/ota.sp
.include $ROOT/build/netlist/ota_cm.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/tg.spice
.param nar = {narrow}
.param vcm = 0.6

vdd vdd 0 {vdd}
vdd1 vdd vdd1 0
vdd2 vdd vdd2 0
vcmi vcmi 0 {vcm}
vcmo vcmo 0 {vcm}

* ---- bias: the bias cell, fed 1 uA from the bench; wide = not narrow, en high
iref vdd iref 1u
vwide wide 0 {vdd*(1-nar)}
ven en 0 {vdd}
xbias vdd 0 iref wide en ib1 ib2 vrz bias

* ---- OTA1, integrating phase: C1 and C3 (7 units each) from the virtual ground, bottom plates to vcmi
* ---- through held-on tg; CA (32 units) to the opposite output; 0.1 pF of wire at each output.
xota1 vdd1 0 in1p in1n o1p o1n cs1p cs1n vcmo ib1 vrz ota
xc1p g1p b1p cap_cmim w=8.1u l=8.1u m=7
xc1n g1n b1n cap_cmim w=8.1u l=8.1u m=7
xt1p b1p vcmi vdd 0 vdd 0 tg
xt1n b1n vcmi vdd 0 vdd 0 tg
xc3p g1p b3p cap_cmim w=8.1u l=8.1u m=7
xc3n g1n b3n cap_cmim w=8.1u l=8.1u m=7
xt3p b3p vcmi vdd 0 vdd 0 tg
xt3n b3n vcmi vdd 0 vdd 0 tg
xcap g1p o1n cap_cmim w=8.1u l=8.1u m=32
xcan g1n o1p cap_cmim w=8.1u l=8.1u m=32
xw1p o1p 0 cparasitic c=100f
xw1n o1n 0 cparasitic c=100f
* DC hold: each virtual ground to vcmi through 1 GH (a hold across CA also admits the latched
* solution with inputs and outputs at vss, which the operating point finds first)
lh1p g1p vcmi 1e9
lh1n g1n vcmi 1e9
* DM break: network node to OTA pin through 1 GH, AC injected through 1 F
lb1p g1p in1p 1e9
lb1n g1n in1n 1e9
cj1p in1p j1p 1
cj1n in1n j1n 1
vj1p j1p 0 dc 0 ac 0.5
vj1n j1n 0 dc 0 ac 0.5 180
* CM break: outputs to the sense pins through 1 GH, AC injected through 1 F
lc1p o1p cs1p 1e9
lc1n o1n cs1n 1e9
ck1p cs1p k1 1
ck1n cs1n k1 1
vk1 k1 0 dc 0 ac 0

* ---- OTA2, integrating phase: C12 and C4 (7 units each) from the virtual ground, bottom plates to vcmi
* ---- through held-on tg; CB (20 units) to the opposite output; the output drives C3 (7 units) through
* ---- a tg at each plate (top plate to vcmi) plus 0.1 pF of wire.
xota2 vdd2 0 in2p in2n o2p o2n cs2p cs2n vcmo ib2 vrz ota
xc12p g2p b12p cap_cmim w=8.1u l=8.1u m=7
xc12n g2n b12n cap_cmim w=8.1u l=8.1u m=7
xt12p b12p vcmi vdd 0 vdd 0 tg
xt12n b12n vcmi vdd 0 vdd 0 tg
xc4p g2p b4p cap_cmim w=8.1u l=8.1u m=7
xc4n g2n b4n cap_cmim w=8.1u l=8.1u m=7
xt4p b4p vcmi vdd 0 vdd 0 tg
xt4n b4n vcmi vdd 0 vdd 0 tg
xcbp g2p o2n cap_cmim w=8.1u l=8.1u m=20
xcbn g2n o2p cap_cmim w=8.1u l=8.1u m=20
xto3p o2p bo3p vdd 0 vdd 0 tg
xto3n o2n bo3n vdd 0 vdd 0 tg
xco3p to3p bo3p cap_cmim w=8.1u l=8.1u m=7
xco3n to3n bo3n cap_cmim w=8.1u l=8.1u m=7
xtt3p to3p vcmi vdd 0 vdd 0 tg
xtt3n to3n vcmi vdd 0 vdd 0 tg
xw2p o2p 0 cparasitic c=100f
xw2n o2n 0 cparasitic c=100f
lh2p g2p vcmi 1e9
lh2n g2n vcmi 1e9
lb2p g2p in2p 1e9
lb2n g2n in2n 1e9
cj2p in2p j2p 1
cj2n in2n j2n 1
vj2p j2p 0 dc 0 ac 0.5
vj2n j2n 0 dc 0 ac 0.5 180
lc2p o2p cs2p 1e9
lc2n o2n cs2n 1e9
ck2p cs2p k2 1
ck2n cs2n k2 1
vk2 k2 0 dc 0 ac 0
