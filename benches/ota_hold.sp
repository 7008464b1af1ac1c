* ota_hold: each OTA in its holding network (benches/ota_hold_net.spi), switches held as in that phase, at the
* three points of the input window (benches/window.spi): nominal, vcmi high with vin_cm low (_hi), vcmi low with
* vin_cm high (_lo). The OTA holds with its integrating cap alone around it, so its feedback factor is the
* largest of its two phases and its loop crossover the highest; its outputs drive the next caps (OTA1: C12 into
* OTA2's virtual ground; OTA2: C4 and the next stage). DM loop broken at the OTA's input pins by double injection;
* benches/ota_margin.spi measures.
* Figures: pm_dm_hold_deg, the worst over both OTAs and the three points; per OTA n (1, 2) and point (no suffix:
* nominal; _hi, _lo): ugf_dm_hold{n}_mhz, pm_dm_hold{n}_deg (crossover and margin), icm{n}_mv, ocm{n}_mv,
* idd{n}_ua. The nominal point's loop gains go to ota_hold_bode.dat. No line reads a device by name.

.include $ROOT/benches/ota_env.spi
.include $ROOT/benches/ota_hold_net.spi

.control
set lg_otas = ( 3 4 )
set lg_points = ( 0 1 -1 )
set lg_name = dm_hold
set lg_bode = ota_hold_bode.dat
.endc
.include $ROOT/benches/ota_margin.spi
.end
