v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_core: the drawn part of the OTA (IHP SG13G2, sg13_lv devices, 1.08-1.32 V), mirror symmetric about x = 0.
Currents for the wide range (ib = 4 uA into the ib pin); narrow is ib = 1 uA, every current / 4.
Stage 1: NMOS pair M1/M2, tail MT (4.5 ib); PMOS loads MF1/MF2 (fixed, gate pb) and MC1/MC2 (gate cma, set by ota_cm).
Noise: stage 1 and Cc sized for the sampled noise (~kT/(beta*Cc)); CD1/CD2 load the outputs differentially (doc/notes/noise-ota-sizing.md).
Stage 2: PMOS common source M3/M4 with cascoded NMOS loads MLC1/ML1, MLC2/ML2.
Miller: CC1/CC2 from the Rz node z1/z2 to the outputs, Rz = triode NMOS MRZ1/MRZ2 (gate vrz from the bias replica).
Supplies and bias nets by label; signal path by wire.} -900 -700 0 0 0.3 0.3 {}
C {iopin.sym} -900 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -280 -150 0 0 {name=p3 lab=inp}
C {ipin.sym} 280 -150 0 1 {name=p4 lab=inn}
C {opin.sym} -780 40 0 1 {name=p5 lab=outp}
C {opin.sym} 780 40 0 0 {name=p6 lab=outn}
C {ipin.sym} -900 -440 0 0 {name=p7 lab=cma}
C {ipin.sym} -900 -410 0 0 {name=p8 lab=pb}
C {ipin.sym} -900 -380 0 0 {name=p9 lab=vcn}
C {ipin.sym} -900 -350 0 0 {name=p10 lab=ib}
C {ipin.sym} -900 -320 0 0 {name=p11 lab=vrz}
T {M3/M4: second stage, 13 units each (finger
W=1u L=0.5u at ib/4, the density of the bias replica):
13 uA a side wide. gm2 ~ 0.2 mS puts p2 above the
loop crossover into ~1.7 pF a side (~3.7 pF to the
differential mode with CD1/CD2); 13 units (not 12)
for >= 3 V/us falling slew a side on 1.7 pF (the
slew is now stage 1's, (tail/2)/Cc ~ 2.1 V/us).} -880 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -680 -300 0 1 {name=M3 l=0.5u w=13u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -700 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -700 -300 0 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -300 0 0 {name=M4 l=0.5u w=13u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 700 -300 0 1 {name=l4 lab=vdd}
T {MF1/MF2: fixed loads, 3/8 ib each (the DDA sets the
other 5/6 of a side through MC), L=4u: PMOS gm/gds ~ 300;
three 2u fingers, the finger of MPB they copy.
MC1/MC2: CM-controlled loads, 5:1 copies of the DDA
diode MA (15/8 ib each at balance): five 6u fingers,
MA's one 6u finger (a ratio holds only between equal
fingers: 6u on MC alone moved the DDA's balance,
output CM 632 mV).} -500 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -300 0 0 {name=MF1 l=4u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -480 -300 0 0 {name=l6 lab=pb}
C {lab_pin.sym} -440 -300 0 1 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 1 {name=MF2 l=4u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -330 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 480 -300 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 440 -300 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -300 0 0 {name=MC1 l=4u w=30u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -340 -300 0 0 {name=l12 lab=cma}
C {lab_pin.sym} -300 -300 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 1 {name=MC2 l=4u w=30u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 340 -300 0 1 {name=l15 lab=cma}
C {lab_pin.sym} 300 -300 0 0 {name=l16 lab=vdd}
N -660 -300 -620 -300 {lab=x1}
N -620 -300 -620 -240 {lab=x1}
N -620 -240 -540 -240 {lab=x1}
N -540 -240 -440 -240 {lab=x1}
N -440 -240 -300 -240 {lab=x1}
N -300 -240 -180 -240 {lab=x1}
N -540 -180 -540 -240 {lab=x1}
N -440 -270 -440 -240 {lab=x1}
N -300 -270 -300 -240 {lab=x1}
N -180 -180 -180 -240 {lab=x1}
C {lab_pin.sym} -620 -240 0 0 {name=l17 lab=x1}
N 660 -300 620 -300 {lab=x2}
N 620 -300 620 -240 {lab=x2}
N 620 -240 540 -240 {lab=x2}
N 540 -240 440 -240 {lab=x2}
N 440 -240 300 -240 {lab=x2}
N 300 -240 180 -240 {lab=x2}
N 540 -180 540 -240 {lab=x2}
N 440 -270 440 -240 {lab=x2}
N 300 -270 300 -240 {lab=x2}
N 180 -180 180 -240 {lab=x2}
C {lab_pin.sym} 620 -240 0 1 {name=l18 lab=x2}
T {M1/M2: input pair, 9 uA each, L=4u (NMOS
gm/gds ~ 45 against ~ 20 at 0.5u), W=48u for
gm/Id ~ 20: gm1 ~ 185 uS; four 12u fingers each.} -240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -150 0 0 {name=M1 l=4u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -150 0 1 {name=l19 lab=vss}
N -220 -150 -280 -150 {lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 1 {name=M2 l=4u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -150 0 0 {name=l20 lab=vss}
N 220 -150 280 -150 {lab=inn}
N -180 -120 -180 -90 {lab=tail}
N -180 -90 0 -90 {lab=tail}
N 180 -120 180 -90 {lab=tail}
N 180 -90 0 -90 {lab=tail}
N 0 -90 0 -70 {lab=tail}
T {MT: tail, 4.5 ib (18 units); NMOS mirror family
all L=8u, unit W=4u at ib/4 (gm/Id ~ 16,
Vdsat ~ 0.12 V, gm/gds ~ 60 at 0.6 V).} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -40 0 0 {name=MT l=8u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -40 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 0 -10 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 0 -40 0 1 {name=l23 lab=vss}
T {MRZ1/MRZ2: triode NMOS Rz, seven 5u x 2u fingers: the finger
of the bias cell's replica diode MNRZ (one 5u x 2u finger at ib/4,
source at the replica of x1/x2), so both share the width and
length effects on Vth. Rz*gm2 1.33..2.03 over the corners, both
ranges (was 0.88..2.12 with a 0.5u-finger replica): the zero in
the left half plane everywhere (doc/notes/ota-hold-margin.md).} -880 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -150 0 0 {name=MRZ1 l=2u w=35u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -150 0 0 {name=l24 lab=vrz}
C {lab_pin.sym} -540 -150 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -150 0 1 {name=MRZ2 l=2u w=35u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -150 0 1 {name=l26 lab=vrz}
C {lab_pin.sym} 540 -150 0 0 {name=l27 lab=vss}
N -540 -120 -540 -80 {lab=z1}
N -540 -80 -620 -80 {lab=z1}
N -620 -80 -620 -50 {lab=z1}
N 540 -120 540 -80 {lab=z2}
N 540 -80 620 -80 {lab=z2}
N 620 -80 620 -50 {lab=z2}
T {CC1/CC2: Miller caps 53u x 53u (~4.2 pF, drawn
as two 25u x 56.18u halves): 4.5x the area at 3x
gm1, so beta*gm1/(2 pi Cc) (the loop crossover)
falls 1.5x and the noise ~kT/(beta*Cc) with it;
(tail/2)/Cc bounds the slew a side. Top plate
(c0) at the Rz node, bottom at the output.} -560 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -620 -20 0 0 {name=CC1 model=cap_cmim w=53e-6 l=53e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 -20 0 0 {name=CC2 model=cap_cmim w=53e-6 l=53e-6 m=1 spiceprefix=X}
N -700 -270 -700 40 {lab=outp}
N -620 10 -620 40 {lab=outp}
N -620 40 -700 40 {lab=outp}
N -700 40 -780 40 {lab=outp}
N -700 40 -700 70 {lab=outp}
N 700 -270 700 40 {lab=outn}
N 620 10 620 40 {lab=outn}
N 620 40 700 40 {lab=outn}
N 700 40 780 40 {lab=outn}
N 700 40 700 70 {lab=outn}
T {MLC1/MLC2: NMOS cascodes on the stage-2 loads
(NMOS gm/gds only ~ 60 at L=8u held stage 2 near
32 dB); W=52u L=1u (two 26u fingers: no ratio
to hold, so the fewest fingers): low Vdsat.
vcn from ota_cm puts the load drains lp/ln at 0.12-0.24 V:
at full scale (output 0.4 V) ML keeps >= 20 mV and MLC
>= 32 mV over Vdsat, every corner, both ranges
(doc/notes/ota-full-scale-gain.md).
ML1/ML2: 13 units (13/4 ib), L=8u, one 4u finger each.} -510 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 100 0 0 {name=MLC1 l=1u w=52u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 100 0 0 {name=l28 lab=vcn}
C {lab_pin.sym} -700 100 0 1 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 1 {name=MLC2 l=1u w=52u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 100 0 1 {name=l30 lab=vcn}
C {lab_pin.sym} 700 100 0 0 {name=l31 lab=vss}
N -700 130 -700 170 {lab=lp}
N 700 130 700 170 {lab=ln}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 200 0 0 {name=ML1 l=8u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 200 0 0 {name=l32 lab=ib}
C {lab_pin.sym} -700 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -700 200 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 1 {name=ML2 l=8u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 200 0 1 {name=l35 lab=ib}
C {lab_pin.sym} 700 230 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=l37 lab=vss}
T {MB0: the ib diode, 4 units (ib),
gate of MT, ML1/ML2 and ota_cm's mirrors.} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MB0 l=8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 170 120 140 {lab=ib}
N 120 140 60 140 {lab=ib}
N 60 140 60 200 {lab=ib}
N 60 200 80 200 {lab=ib}
C {lab_pin.sym} 120 140 0 1 {name=l38 lab=ib}
C {lab_pin.sym} 120 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l40 lab=vss}
T {CD1/CD2: differential output load, two 25u x 13.1u
halves with opposite plates (balanced bottom-plate
parasitics), ~1 pF in all (~2 pF a side to the
differential mode): the second stage's and Rz's
noise reach the output as ~kT/CL; p2 falls with it,
the larger Cc keeps pm_dm.} -160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 330 0 0 {name=CD1 model=cap_cmim w=25e-6 l=13.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 330 2 0 {name=CD2 model=cap_cmim w=25e-6 l=13.1e-6 m=1 spiceprefix=X}
N -780 40 -780 300 {lab=outp}
N -780 300 -200 300 {lab=outp}
N -200 300 200 300 {lab=outp}
N 780 40 780 360 {lab=outn}
N 780 360 200 360 {lab=outn}
N 200 360 -200 360 {lab=outn}
