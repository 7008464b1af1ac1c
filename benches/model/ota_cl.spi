* Both OTAs closed in their integrating-phase networks (switches held on, as in benches/ota_net.spi but
* with no loop break), for the model's block benches: the DC transfer (ota_dc.sp) and .noise (ota_noise.sp).
* Each virtual ground is held at DC by 1 TH to vcmi through a source (vh*) that the DC transfer sweeps: at
* DC the caps are open and the OTA sees its inputs at vcmi + vh; the hold's corner (L with the summing node's
* 5 pF or so) is under 0.1 Hz, two decades below the .noise sweep, where the OTA works in its capacitive loop.
* (With 1 GH the corner was at 2 Hz and the noise gain 5 % high at 10 Hz. Neither hold moves the 1/f^2 rise of
* the output density below 1 kHz: it is the summing node's current noise integrating on CI, which no hold at
* a virtual ground can divert; the model takes it as charge, jialf/model.py.) {narrow} and {vdd} come from the header.
.include $ROOT/spice/ota.sp
.param nar = {narrow}
.param vcm = 0.6

vdd vdd 0 {vdd}
vcmi vcmi 0 dc {vcm} ac 0
vcmo vcmo 0 {vcm}

* ---- bias: the bias cell, fed 1 uA from the bench; wide = not narrow, en high
iref vdd iref 1u
vwide wide 0 {vdd*(1-nar)}
ven en 0 {vdd}
xbias vdd 0 iref wide en ib1 ib2 vrz bias

* ---- OTA1, integrating phase: C1 and C3 (7 units each) from the virtual ground, bottom plates to vcmi
* through held-on tg; CA (32 units) to the opposite output; 0.1 pF of wire at each output.
xota1 vdd 0 g1p g1n o1p o1n o1p o1n vcmo ib1 vrz ota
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
lh1p g1p h1p 1e12
lh1n g1n vcmi 1e12
vh1 h1p vcmi dc 0

* ---- OTA2, integrating phase: C12 and C4 (7 units each) from the virtual ground, bottom plates to vcmi
* through held-on tg; CB (20 units) to the opposite output; the output drives C3 (7 units) through a tg
* at each plate (top plate to vcmi) plus 0.1 pF of wire.
xota2 vdd 0 g2p g2n o2p o2n o2p o2n vcmo ib2 vrz ota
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
lh2p g2p h2p 1e12
lh2n g2n vcmi 1e12
vh2 h2p vcmi dc 0
