# bias: the OTAs ran without their nulling resistors for the first periods (vrz came up slowly)

What failed: the filter bench at tt wide (schematic, before this fix) showed the output spiking at phase
edges in its first clock periods (+155 mV at 6.30 us, +344 / -93 mV at 7.49 us), then running clean. A
9-period run of the same deck with the core's nodes saved (a scratch copy of benches/filter.sp, not
committed) showed OTA1's output swinging -555..+353 mV within single phases between 5.7 and 7.5 us, and
the summing node x1p at -206 mV, while the bias cell's vrz (the gate of the four Rz devices MRZ1/MRZ2)
was still rising: 0.03 V at 4.0 us, 0.39 V at 6.8 us, 1.0 V only at 9.5 us (en rose at 3.0 us).
Cause: vrz is the top of the Rz replica diode, fed by one PMOS finger (ib/32: 125 nA wide, 31 nA narrow),
and it drives the gates of four MRZ devices (W=20u L=4u, ~0.6 pF each in inversion). With vrz low, MRZ is
open, each Miller cap hangs from an open resistor and the OTA loops are uncompensated: they rang at every
phase edge until vrz arrived (about 6 us after en wide; four times slower narrow). Not an unsampled cap:
the ringing matched vrz, and stopped once vrz was within ~0.1 V of its final value.
Fix: the feed and the replica diode are 8 fingers each (ib/4, same current density, so vrz keeps its value:
1099.6 mV against 1101.9 mV, bias_dc tt wide), and the vx sink grows to ib/4 + ib/4 (4 unit fingers, the
reference's own finger width; 2 wider fingers read 8% high, bias_dc). Cost: +0.87 uA wide, +0.22 uA narrow.
After: vrz reaches 1.0 V at 6.0 us, tracking ib1 (which itself settles at about 6.2 us: the bias core's
start, t_bias_us in bias_dc); OTA1's output stays within -57..+159 mV and the filter output within
-4..+67 mV over the first periods (same 9-period run, tt wide). What is left is the bias core's own start,
about 3 us after en wide, inside the startup row and before rdy. Narrow (same run, tt): vrz at 1.0 V 3 us
after en, OTA1 output within -27..+25 mV in the first periods.
