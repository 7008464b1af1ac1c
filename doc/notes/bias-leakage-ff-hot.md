# bias: off devices leaked into the 31 nA vrz branch at ff_hot

**Failed.** At ff_hot narrow the Rz diode carried 0.61 of its nominal current, the replica PMOS 1.13, and the
block drew 58 nA with en = 0.
**Cause.** Off devices leak tens of nA at 85 C ff: the vrz pull-down (W=0.5u L=0.5u) 7 nA, each off wide vx-sink
leg (L=4u, Vgs = 0) about 8-12 nA, the L=0.5u logic gates about 7 nA each. The kit's long NMOS has the lowest
threshold, so longer L leaks more.
**Fix.** Minimum-L switches and logic (0.5 nA each at ff_hot), two in series on vrz (0.16 nA), and the wide vx-sink
legs switched at their drains by a minimum-L NMOS instead of at their gates. Now irz 0.77 and irep 1.04 of nominal
at ff_hot narrow; idd_off 26 nA at ff_hot, 0.02 nA at ss_cold.
