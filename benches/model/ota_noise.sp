* ota_noise: .noise of each OTA at its differential output, 10 Hz to 1 GHz, in its integrating network
* (ota_cl.spi: integ1, integ2) and in its holding network (ota_hold.spi: hold1, hold2); the integrals
* (onoise_total) in that order, and the densities in ota_noise_*.dat. The model folds each integral into
* 0..fs/2. No KLU here: it breaks .noise.
.include $ROOT/benches/model/ota_cl.spi
.include $ROOT/benches/model/ota_hold.spi
.control
set noaskquit
set wr_singlescale
set wr_vecnames
noise v(o1p,o1n) vcmi dec 20 10 1g
print onoise_total
setplot noise1
wrdata ota_noise_integ1.dat onoise_spectrum
noise v(o2p,o2n) vcmi dec 20 10 1g
print onoise_total
setplot noise3
wrdata ota_noise_integ2.dat onoise_spectrum
noise v(o3p,o3n) vcmi dec 20 10 1g
print onoise_total
setplot noise5
wrdata ota_noise_hold1.dat onoise_spectrum
noise v(o4p,o4n) vcmi dec 20 10 1g
print onoise_total
setplot noise7
wrdata ota_noise_hold2.dat onoise_spectrum
.endc
.end
