* Both OTAs in their holding phase, switches held as in that phase: the network of ota_hold (loop gains); include
* benches/ota_env.spi first (supply, references, levels, netlists). It has a bias cell of its own, so that it can
* stand beside benches/ota_net.spi in one deck. OTA1 holds as k = 3, OTA2 as k = 4 (nodes and sources named as
* in ota_net.spi: g{k} summing nodes and o{k} outputs on the network side, in{k} and q{k} the OTA's pins; vz/iz
* the DM double injection at the input pins, vy/iy at the output pins, all zero at DC and in .noise; eh{k}, et{k}
* the DC hold and its feedback, as there). The CM sense pins take the outputs.
* A holding OTA sees at its summing node its integrating cap, 10 fF of wire and the open top-plate switches of
* its input caps, whose top plates sit at vcmi through closed switches; each summing node is held at DC through
* 1 GH to its level (the CM charge of the integrating phase stays on it). 0.1 pF of wire at each output.

* ---- bias: a bias cell of this network's own (ib3, ib4, vrz_h), fed 1 uA from the bench
irefh vdd irefh 1u
xbiash vdd 0 irefh wide en ib3 ib4 vrz_h bias

* ---- OTA1 holds (phase 1): CA; C1 and C3 sample (top plates to vcmi, bottom plates to the input's common mode
* ---- and to OTA2's output, at vcmo), their top-plate switches to the summing node open; the output drives C12's
* ---- bottom plate through a closed tg, C12's top through a closed tg to OTA2's virtual ground (at its level).
vdd3 vdd vdd3 0
xota3 vdd3 0 in3p in3n q3p q3n o3p o3n vcmo ib3 vrz_h ota
xca3p g3p o3n cap_cmim w={cu_w} l={cu_l} m={na}
xca3n g3n o3p cap_cmim w={cu_w} l={cu_l} m={na}
xs13p g3p t13p 0 vdd vdd 0 tg
xs13n g3n t13n 0 vdd vdd 0 tg
xr13p t13p vcmi vdd 0 vdd 0 tg
xr13n t13n vcmi vdd 0 vdd 0 tg
xc13p t13p b13p cap_cmim w={cu_w} l={cu_l} m={n1}
xc13n t13n b13n cap_cmim w={cu_w} l={cu_l} m={n1}
xi13p b13p vincm vdd 0 vdd 0 tg
xi13n b13n vincm vdd 0 vdd 0 tg
xs33p g3p t33p 0 vdd vdd 0 tg
xs33n g3n t33n 0 vdd vdd 0 tg
xr33p t33p vcmi vdd 0 vdd 0 tg
xr33n t33n vcmi vdd 0 vdd 0 tg
xc33p t33p b33p cap_cmim w={cu_w} l={cu_l} m={n3}
xc33n t33n b33n cap_cmim w={cu_w} l={cu_l} m={n3}
xi33p b33p vcmo vdd 0 vdd 0 tg
xi33n b33n vcmo vdd 0 vdd 0 tg
xb123p o3n b123p vdd 0 vdd 0 tg
xb123n o3p b123n vdd 0 vdd 0 tg
xc123p t123p b123p cap_cmim w={cu_w} l={cu_l} m={n12}
xc123n t123n b123n cap_cmim w={cu_w} l={cu_l} m={n12}
xt123p t123p sum2 vdd 0 vdd 0 tg
xt123n t123n sum2 vdd 0 vdd 0 tg
xw3gp g3p 0 cparasitic c=10f
xw3gn g3n 0 cparasitic c=10f
xw3p o3p 0 cparasitic c=100f
xw3n o3n 0 cparasitic c=100f
vz3p g3p in3p dc 0 ac 0
vz3n g3n in3n dc 0 ac 0 180
iz3p 0 in3p dc 0 ac 0
iz3n 0 in3n dc 0 ac 0 180
vy3p q3p o3p dc 0 ac 0
vy3n q3n o3n dc 0 ac 0
iy3p 0 o3p dc 0 ac 0
iy3n 0 o3n dc 0 ac 0
eh3p h3p sum1 t3 o3p {hold_k/2}
eh3n h3n sum1 o3p t3 {hold_k/2}
et3 t3 o3n tgt 0 1
lh3p g3p h3p 1e9
lh3n g3n h3n 1e9

* ---- OTA2 holds (phase 2): CB; C12 and C4 with their top-plate switches to the summing node open (top plates to
* ---- vcmi, C12's bottom plate to vcmi); the output drives C4's bottom plate through a closed tg (C4's top to vcmi
* ---- through a closed tg; at each summing node C4 samples the output opposite to its CB's, as in the core) and
* ---- the next stage: 0.5 pF cap_cmim through a tg (benches/fixture.spi).
vdd4 vdd vdd4 0
xota4 vdd4 0 in4p in4n q4p q4n o4p o4n vcmo ib4 vrz_h ota
xcb4p g4p o4n cap_cmim w={cu_w} l={cu_l} m={nb}
xcb4n g4n o4p cap_cmim w={cu_w} l={cu_l} m={nb}
xs124p g4p t124p 0 vdd vdd 0 tg
xs124n g4n t124n 0 vdd vdd 0 tg
xr124p t124p vcmi vdd 0 vdd 0 tg
xr124n t124n vcmi vdd 0 vdd 0 tg
xc124p t124p b124p cap_cmim w={cu_w} l={cu_l} m={n12}
xc124n t124n b124n cap_cmim w={cu_w} l={cu_l} m={n12}
xi124p b124p vcmi vdd 0 vdd 0 tg
xi124n b124n vcmi vdd 0 vdd 0 tg
xs44p g4p t44p 0 vdd vdd 0 tg
xs44n g4n t44n 0 vdd vdd 0 tg
xr44p t44p vcmi vdd 0 vdd 0 tg
xr44n t44n vcmi vdd 0 vdd 0 tg
xc44p t44p b44p cap_cmim w={cu_w} l={cu_l} m={n4}
xc44n t44n b44n cap_cmim w={cu_w} l={cu_l} m={n4}
xb44p o4p b44p vdd 0 vdd 0 tg
xb44n o4n b44n vdd 0 vdd 0 tg
xns4p o4p ns4p vdd 0 vdd 0 tg
xns4n o4n ns4n vdd 0 vdd 0 tg
xcn4p ns4p 0 cap_cmim w=18.26u l=18.26u
xcn4n ns4n 0 cap_cmim w=18.26u l=18.26u
xw4gp g4p 0 cparasitic c=10f
xw4gn g4n 0 cparasitic c=10f
xw4p o4p 0 cparasitic c=100f
xw4n o4n 0 cparasitic c=100f
vz4p g4p in4p dc 0 ac 0
vz4n g4n in4n dc 0 ac 0 180
iz4p 0 in4p dc 0 ac 0
iz4n 0 in4n dc 0 ac 0 180
vy4p q4p o4p dc 0 ac 0
vy4n q4n o4n dc 0 ac 0
iy4p 0 o4p dc 0 ac 0
iy4n 0 o4n dc 0 ac 0
eh4p h4p sum2 t4 o4p {hold_k/2}
eh4n h4n sum2 o4p t4 {hold_k/2}
et4 t4 o4n tgt 0 1
lh4p g4p h4p 1e9
lh4n g4n h4n 1e9
