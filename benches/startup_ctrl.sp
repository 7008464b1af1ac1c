* Jialf start-up bench (benches/startup.spi) with the control logic: the top cell jialf, the logic as the kit's
* standard cells, rdy loaded as a pin (review R6; the own row startup_with_logic, ss_cold narrow).
.param logic = 1
.include $ROOT/benches/startup.spi
.end
