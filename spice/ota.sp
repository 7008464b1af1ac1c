* ota: the two-stage fully differential Miller OTA of Jialf, hand-written over its two leaf cells.
*   ota_core  pair, tail, first-stage loads, second stage with cascoded loads, Rz (MRZ1/MRZ2), Cc (CC1/CC2)
*             and the ib diode: the drawn part (xschem ota_core, KLayout script, extracted in the filter)
*   ota_cm    the differential-difference CM amplifier (sets cma, the gate of MC1/MC2) and the bias
*             diodes pb (MF1/MF2's gate) and vcn (the cascodes' gate): schematic only
* Ports as before the split: supplies, inputs, outputs, CM sense inputs, CM reference, ib (current in),
* vrz (Rz gate from the bias cell's replica). Probes reach the first-stage outputs as xcore.x1, xcore.x2.
.subckt ota vdd vss inp inn outp outn cmsp cmsn vcmo ib vrz
xcore vdd vss inp inn outp outn cma pb vcn ib vrz ota_core
xcm vdd vss cmsp cmsn vcmo ib cma pb vcn ota_cm
.ends ota
