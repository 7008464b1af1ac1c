* ota_op: device operating points of both OTAs in ota_loop's integrating-phase network at the nominal point of
* the input window (no row reads it; run it with --schematic, since it reads devices by their schematic names,
* which an extraction renumbers).
* Figures: Rz*gm2 of each OTA (1/gds of MRZ1 times gm of M3), Rz's overdrive (vrz - x1 - Vth of MRZ1),
* the first-stage output x1 and the bias replica's copy of it (vx), each OTA's output CM against vcmo.
.include $ROOT/benches/ota_env.spi
.include $ROOT/benches/ota_net.spi

.control
set noaskquit
op
let gm2a = @n.xota1.xcore.xm3.nsg13_lv_pmos[gm]
let rza = 1/@n.xota1.xcore.xmrz1.nsg13_lv_nmos[gds]
let rzgm1 = rza*gm2a
let rzvov1 = 1000*(v(vrz)-v(xota1.xcore.x1)-@n.xota1.xcore.xmrz1.nsg13_lv_nmos[vth])
let gm2b = @n.xota2.xcore.xm3.nsg13_lv_pmos[gm]
let rzb = 1/@n.xota2.xcore.xmrz1.nsg13_lv_nmos[gds]
let rzgm2 = rzb*gm2b
let rzvov2 = 1000*(v(vrz)-v(xota2.xcore.x1)-@n.xota2.xcore.xmrz1.nsg13_lv_nmos[vth])
let vx1 = 1000*v(xota1.xcore.x1)
let vxr = 1000*v(xbias.vx)
let dcm1 = 1000*((v(o1p)+v(o1n))/2 - v(vcmo))
let dcm2 = 1000*((v(o2p)+v(o2n))/2 - v(vcmo))
echo "rz_gm2 = $&rzgm1"
echo "rz2_gm2 = $&rzgm2"
echo "rz_vov_mv = $&rzvov1"
echo "rz2_vov_mv = $&rzvov2"
echo "vx1_mv = $&vx1"
echo "vx_replica_mv = $&vxr"
echo "ocm1_err_mv = $&dcm1"
echo "ocm2_err_mv = $&dcm2"
.endc
.end
