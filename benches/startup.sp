* Jialf start-up bench (benches/startup.spi) without the control logic: jialf_blocks, the pins straight to the
* blocks, at every corner and range (the startup row). With the logic in the deck each wide run cost about three
* times as much and CI passed 30 minutes (R13; doc/records/ctrl.txt), so the logic's start-up is
* benches/startup_ctrl.sp, the own row startup_with_logic at ss_cold narrow (R6).
.param logic = 0
.include $ROOT/benches/startup.spi
.end
