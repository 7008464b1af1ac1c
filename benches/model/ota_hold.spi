* Both OTAs in their holding phase (switches held on or off as in that phase), for ota_noise.sp: the
* OTA's noise on the samples taken of its held output. Include after ota_cl.spi (its supplies, references
* and bias inputs); this network has a bias cell of its own. Each summing node sees its integrating cap, its
* wire and the open top-plate switches of its input caps; DC held by 1 TH to vcmi (as ota_cl.spi).
xbiash vdd 0 iref_h wide en ib3 ib4 vrz_h bias
irefh vdd iref_h 1u

* ---- OTA1 holds (phase 1): CA (32 units); its output drives C12's bottom plate through the p1d tg, C12's
* top plate at OTA2's virtual ground (here vcmi through the p1 tg); 30 fF of wire at each output.
xota3 vdd 0 g3p g3n o3p o3n o3p o3n vcmo ib3 vrz_h ota
xca3p g3p o3n cap_cmim w=8.1u l=8.1u m=32
xca3n g3n o3p cap_cmim w=8.1u l=8.1u m=32
xs3ap g3p t3ap 0 vdd vdd 0 tg
xs3an g3n t3an 0 vdd vdd 0 tg
xs3bp g3p t3bp 0 vdd vdd 0 tg
xs3bn g3n t3bn 0 vdd vdd 0 tg
xc3ap t3ap vcmi cap_cmim w=8.1u l=8.1u m=7
xc3an t3an vcmi cap_cmim w=8.1u l=8.1u m=7
xc3bp t3bp vcmi cap_cmim w=8.1u l=8.1u m=7
xc3bn t3bn vcmi cap_cmim w=8.1u l=8.1u m=7
xb12p o3n b12hp vdd 0 vdd 0 tg
xb12n o3p b12hn vdd 0 vdd 0 tg
xc12hp t12hp b12hp cap_cmim w=8.1u l=8.1u m=7
xc12hn t12hn b12hn cap_cmim w=8.1u l=8.1u m=7
xt12hp t12hp vcmi vdd 0 vdd 0 tg
xt12hn t12hn vcmi vdd 0 vdd 0 tg
xw3gp g3p 0 cparasitic c=10f
xw3gn g3n 0 cparasitic c=10f
xw3p o3p 0 cparasitic c=30f
xw3n o3n 0 cparasitic c=30f
lh3p g3p vcmi 1e12
lh3n g3n vcmi 1e12

* ---- OTA2 holds (phase 2): CB (20 units); its output drives C4 (7 units, bottom through the p2d tg, top to
* vcmi through the p2 tg) and the next stage (0.5 pF cap_cmim through a tg, 0.1 pF of wire) and 30 fF.
xota4 vdd 0 g4p g4n o4p o4n o4p o4n vcmo ib4 vrz_h ota
xcb4p g4p o4n cap_cmim w=8.1u l=8.1u m=20
xcb4n g4n o4p cap_cmim w=8.1u l=8.1u m=20
xs4ap g4p t4ap 0 vdd vdd 0 tg
xs4an g4n t4an 0 vdd vdd 0 tg
xs4bp g4p t4bp 0 vdd vdd 0 tg
xs4bn g4n t4bn 0 vdd vdd 0 tg
xc4ap t4ap vcmi cap_cmim w=8.1u l=8.1u m=7
xc4an t4an vcmi cap_cmim w=8.1u l=8.1u m=7
xc4bp t4bp vcmi cap_cmim w=8.1u l=8.1u m=7
xc4bn t4bn vcmi cap_cmim w=8.1u l=8.1u m=7
xb4p o4p b4hp vdd 0 vdd 0 tg
xb4n o4n b4hn vdd 0 vdd 0 tg
xc4hp t4hp b4hp cap_cmim w=8.1u l=8.1u m=7
xc4hn t4hn b4hn cap_cmim w=8.1u l=8.1u m=7
xt4hp t4hp vcmi vdd 0 vdd 0 tg
xt4hn t4hn vcmi vdd 0 vdd 0 tg
xnsp o4p nshp vdd 0 vdd 0 tg
xnsn o4n nshn vdd 0 vdd 0 tg
xcnp nshp 0 cap_cmim w=18.26u l=18.26u
xcnn nshn 0 cap_cmim w=18.26u l=18.26u
xw4gp g4p 0 cparasitic c=10f
xw4gn g4n 0 cparasitic c=10f
xw4p o4p 0 cparasitic c=130f
xw4n o4n 0 cparasitic c=130f
lh4p g4p vcmi 1e12
lh4n g4n vcmi 1e12
