* ota_ugf: the model's settling pole, each OTA's DM loop crossover in its integrating-phase network
* (benches/ota_net.spi), broken at the input pins by double injection, at the nominal window point only: the
* loop and measurement of benches/ota_loop.sp (benches/ota_margin.spi) without its CM loop, DC gains and window
* corners, which signoff's own ota_loop row judges. Figures: ugf_dm{n}_mhz, pm_dm{n}_deg (n = 1, 2), pm_dm_deg.

.include $ROOT/benches/ota_env.spi
.include $ROOT/benches/ota_net.spi

.control
set lg_otas = ( 1 2 )
set lg_points = ( 0 )
set lg_name = dm
set lg_bode = ota_ugf_bode.dat
.endc
.include $ROOT/benches/ota_margin.spi
.end
