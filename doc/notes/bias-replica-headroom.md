# bias: vrz replica had no headroom for its PMOS feed

**Failed.** With the Rz replica diode (sg13_lv_nmos W=0.5u L=4u, source at vx, body at vss) carrying ib/4 as first
designed, its Vgs exceeds the Vsg of the replica PMOS (W=1u L=0.5u at ib/4) by 0 to 120 mV at every
corner in both ranges (ideal-source characterization, tt/ss_cold/ss_hot/ff_hot): vrz = vx + Vgs would lie at or
above vdd, so no PMOS current source from vdd can feed it.
**Cause.** The long NMOS has a low threshold, but its source sits at vx (0.56-1.04 V), and body effect raises its
Vth by about 80 mV (vth_rz_mv 220-357 mV in bias_dc), which puts its Vgs at or above the replica PMOS's Vsg.
**Fix.** The Rz diode carries ib/32 (31 nA narrow, 125 nA wide), same device. vdd - vrz is then 61-114 mV and the
weak-inversion PMOS feed delivers 77-97% of ib/32 (bias_dc, four corners, both ranges; lowest at ff_hot narrow).
**Consequence for the OTA.** vrz - vx is the Vgs of W=0.5u L=4u at ib/32: overdrive 55-70 mV wide, -8..+2 mV
narrow (bias_dc). The >= 0.1 V Rz overdrive of review item R5 cannot be met in narrow by any vrz <= vdd: even
vrz = vdd gives only about 50-95 mV there (same characterization). The OTA's Rz width is sized for this vrz (ota-pm-extracted.md).
**Later.** The diode is now one 5u x 2u finger at ib/4, the finger of the OTA's Rz (seven of them): its lower
density keeps vdd - vrz at 90-172 mV and the feed at 92-99 % (bias_dc, four corners, both ranges; commit 0fc7a20),
and Rz*gm2 tracks (doc/notes/ota-hold-margin.md).
