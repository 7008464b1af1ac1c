# bias: NMOS mirror legs 28% high

**Failed.** First draft (plain NMOS mirror, W=1u L=4u fingers at 0.125 uA): ib1 = 5.17 uA for 4 uA at tt wide; the
PMOS-master sink carried 0.32 uA for 0.25 uA.
**Cause.** In weak inversion the kit's long NMOS gains drain current with Vds: +28% from the diode's 0.24 V to a
leg's 0.8 V (W=1u L=4u at 0.125 uA, tt; still +8% at W=0.3u L=10u).
**Fix.** Cascode on every NMOS leg (L=1u, gate at the iref pin); iref flows through a stacked cascode diode, so
each main device sits at the reference diode's Vds. ib1, ib2 now within 3% of nominal at all four corners. The
iref pin rises to two Vgs: 0.30 V ff_hot to 0.65 V ss_cold.
