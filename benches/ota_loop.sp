* ota_loop: each OTA in its integrating-phase network (benches/ota_net.spi), switches held as in that phase, at
* three points of the input window (benches/window.spi): nominal, vcmi high with vin_cm low (_hi), vcmi low with
* vin_cm high (_lo); each summing node held at its own DC level (benches/ota_env.spi). DM loop broken at the OTA's
* input pins by double injection, CM loop at cmsp/cmsn (1 GH and 1 F); benches/ota_margin.spi measures.
* Figures, each the worst over both OTAs and the three points: dc_gain_db (output at 0), dc_gain_fs_db (the DC
* slope with the output at +-0.4 V differential, the worse sign), pm_dm_deg, pm_cm_deg. Per OTA n (1, 2) and
* point (no suffix: nominal; _hi, _lo): dc_gain{n}, dc_gain_fs{n}, ugf_dm{n}_mhz and pm_dm{n}_deg (the loop's
* crossover and margin in the integrating phase; jialf.modelbench takes the nominal ones), ugf_cm{n}, pm_cm{n},
* icm{n}_mv, ocm{n}_mv (input and output CM), idd{n}_ua. The nominal point's loop gains go to ota_loop_bode.dat.
* No line reads a device by name: the core may be an extraction, whose devices are renumbered; Rz*gm2 and Rz's
* overdrive are ota_op's (run with --schematic).

.include $ROOT/benches/ota_env.spi
.include $ROOT/benches/ota_net.spi

.control
set lg_otas = ( 1 2 )
set lg_points = ( 0 1 -1 )
set lg_name = dm
set lg_bode = ota_loop_bode.dat
set lg_cm
set lg_dc
.endc
.include $ROOT/benches/ota_margin.spi
.end
