* jialf_core: the Fleischer-Laker biquad of Jialf, fully differential, hand-written.
*
* Output valid on phase 2: OTA2 integrates on phase 1 and holds on phase 2, when the next stage samples.
* OTA1 integrates on phase 2 and holds on phase 1, when C12 carries its held output into OTA2.
*
* Charge equations of the circuit as drawn (n counts clock periods; phase 1 then phase 2; V1 = OTA1's
* differential output at the end of phase 2, V2 = OTA2's at the end of phase 1, Vin sampled at the end
* of phase 1; a = C1/CA = C3/CA, b = C12/CB, d = C4/CB):
*   phase 1 of n+1:  V2[n+1] = V2[n] + b*V1[n] - d*V2[n]    (C12 non-delayed, crossed; C4 delayed, crossed)
*   phase 2 of n:    V1[n]   = V1[n-1] + a*Vin[n] - a*V2[n] (C1 and C3 delayed; C3 crossed)
*   H(z) = V2/Vin = a*b*z / (z^2 - (2 - d - a*b)*z + (1 - d)),   H(1) = 1 (0 dB) since C1 = C3.
* Counts: fc = fs/20 with -3.0 dB at fc and 0.0 dB at fc/4 on the sampled output (jialf.biquad checks
* these counts against the closed form and a charge simulation of this netlist); OTA1's output peaks at
* 1.04x the filter output, so both OTAs see the same swing.
*
* Switch rule (bottom-plate sampling): a cap's top plate (cap_cmim's first pin) faces a virtual ground or
* vcmi and switches on the early phase (p1, p2); its bottom plate faces a driven node and switches on the
* delayed phase (p1d, p2d), so the top side opens first and fixes the charge.
* Reset: rst shorts CA and CB and ties each OTA input to vcmi while the phases are off (en low), so no OTA
* can sit latched with floating inputs; clkgen releases it at the clk fall that starts the first whole
* phase after en rises (a p2: OTA1 integrates first, from the reset state).
* OTA polarity: outp - outn = +A*(inp - inn); each integrating cap runs from an output to the opposite input.
*
* Caps: one unit cap_cmim 8.1 um x 8.1 um (about 0.1 pF); arrays by unit count (the kit's cell with m).
.param cu_w=8.1u cu_l=8.1u
.param n1=7 n3=7 na=32 n12=7 nb=20 n4=7

.subckt jialf_core vdd vss inp inn outp outn vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib1 ib2 vrz
* ---- OTA1: integrates on phase 2. x1p is the summing node of v1p (OTA1's inn), x1n of v1n.
xota1 vdd vss x1n x1p v1p v1n v1p v1n vcmo ib1 vrz ota
xca_p x1p v1p cap_cmim w={cu_w} l={cu_l} m={na}
xca_n x1n v1n cap_cmim w={cu_w} l={cu_l} m={na}
* C1: samples the input on phase 1 (bottom plate to inp on p1d, top to vcmi on p1), dumps on phase 2.
xc1_p t1p b1p cap_cmim w={cu_w} l={cu_l} m={n1}
xs1a_p inp b1p p1d p1db vdd vss tg
xs1b_p vcmi b1p p2d p2db vdd vss tg
xs1c_p vcmi t1p p1 p1b vdd vss tg
xs1d_p x1p t1p p2 p2b vdd vss tg
xc1_n t1n b1n cap_cmim w={cu_w} l={cu_l} m={n1}
xs1a_n inn b1n p1d p1db vdd vss tg
xs1b_n vcmi b1n p2d p2db vdd vss tg
xs1c_n vcmi t1n p1 p1b vdd vss tg
xs1d_n x1n t1n p2 p2b vdd vss tg
* C3: feedback from OTA2's output, crossed (outn into the v1p side): samples on phase 1, dumps on phase 2.
xc3_p t3p b3p cap_cmim w={cu_w} l={cu_l} m={n3}
xs3a_p outn b3p p1d p1db vdd vss tg
xs3b_p vcmi b3p p2d p2db vdd vss tg
xs3c_p vcmi t3p p1 p1b vdd vss tg
xs3d_p x1p t3p p2 p2b vdd vss tg
xc3_n t3n b3n cap_cmim w={cu_w} l={cu_l} m={n3}
xs3a_n outp b3n p1d p1db vdd vss tg
xs3b_n vcmi b3n p2d p2db vdd vss tg
xs3c_n vcmi t3n p1 p1b vdd vss tg
xs3d_n x1n t3n p2 p2b vdd vss tg
* ---- OTA2: integrates on phase 1. x2p is the summing node of outp (OTA2's inn), x2n of outn.
xota2 vdd vss x2n x2p outp outn outp outn vcmo ib2 vrz ota
xcb_p x2p outp cap_cmim w={cu_w} l={cu_l} m={nb}
xcb_n x2n outn cap_cmim w={cu_w} l={cu_l} m={nb}
* C12: OTA1's held output into OTA2 on phase 1, crossed (v1n into the outp side); cleared on phase 2.
xc12_p t12p b12p cap_cmim w={cu_w} l={cu_l} m={n12}
xs12a_p v1n b12p p1d p1db vdd vss tg
xs12b_p vcmi b12p p2d p2db vdd vss tg
xs12c_p x2p t12p p1 p1b vdd vss tg
xs12d_p vcmi t12p p2 p2b vdd vss tg
xc12_n t12n b12n cap_cmim w={cu_w} l={cu_l} m={n12}
xs12a_n v1p b12n p1d p1db vdd vss tg
xs12b_n vcmi b12n p2d p2db vdd vss tg
xs12c_n x2n t12n p1 p1b vdd vss tg
xs12d_n vcmi t12n p2 p2b vdd vss tg
* C4: damping. Samples OTA2's output while OTA2 holds (phase 2), dumps crossed into OTA2 on phase 1.
xc4_p t4p b4p cap_cmim w={cu_w} l={cu_l} m={n4}
xs4a_p outn b4p p2d p2db vdd vss tg
xs4b_p vcmi b4p p1d p1db vdd vss tg
xs4c_p vcmi t4p p2 p2b vdd vss tg
xs4d_p x2p t4p p1 p1b vdd vss tg
xc4_n t4n b4n cap_cmim w={cu_w} l={cu_l} m={n4}
xs4a_n outp b4n p2d p2db vdd vss tg
xs4b_n vcmi b4n p1d p1db vdd vss tg
xs4c_n vcmi t4n p2 p2b vdd vss tg
xs4d_n x2n t4n p1 p1b vdd vss tg
* ---- Reset: CA and CB shorted, OTA inputs tied to vcmi while rst is high.
xr1_p x1p v1p rst rstb vdd vss tg
xr1_n x1n v1n rst rstb vdd vss tg
xr2_p x1p vcmi rst rstb vdd vss tg
xr2_n x1n vcmi rst rstb vdd vss tg
xr3_p x2p outp rst rstb vdd vss tg
xr3_n x2n outn rst rstb vdd vss tg
xr4_p x2p vcmi rst rstb vdd vss tg
xr4_n x2n vcmi rst rstb vdd vss tg
* ---- Wire loads (estimated): summing nodes short, outputs and vcmi run across the cap arrays.
xw1p x1p vss cparasitic C=10f
xw1n x1n vss cparasitic C=10f
xw2p x2p vss cparasitic C=10f
xw2n x2n vss cparasitic C=10f
xw3p v1p vss cparasitic C=30f
xw3n v1n vss cparasitic C=30f
xw4p outp vss cparasitic C=30f
xw4n outn vss cparasitic C=30f
xw5 vcmi vss cparasitic C=50f
.ends jialf_core
