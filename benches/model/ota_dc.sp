* ota_dc: the DC transfer of each OTA in its integrating network (ota_cl.spi): the input offset vh swept
* over +-1.5 mV in 1 uV steps, one OTA a sweep (the networks are independent). The model fits its gain and the
* gain's fall against the output voltage from the table (ota_dc.dat: vid and vout of each OTA).
.include $ROOT/benches/model/ota_cl.spi
.control
set noaskquit
set wr_singlescale
set wr_vecnames
dc vh1 -1.5m 1.5m 1u
let vid1 = v(g1p) - v(g1n)
let vo1 = v(o1p) - v(o1n)
wrdata ota_dc1.dat vid1 vo1
dc vh2 -1.5m 1.5m 1u
let vid2 = v(g2p) - v(g2n)
let vo2 = v(o2p) - v(o2n)
wrdata ota_dc2.dat vid2 vo2
.endc
.end
