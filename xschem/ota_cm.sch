v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_cm: the OTA's common-mode loop and bias diodes (IHP SG13G2, sg13_lv devices), schematic only.
Currents for the wide range (ib = 4 uA into ota_core's ib diode); narrow is every current / 4.
DDA = two source-degenerated NMOS pairs (cmsp vs vcmo, cmsn vs vcmo) with split tails and diode loads MA/MB;
MA (sense side) drives MC1/MC2 in ota_core through cma, so the same Cc compensates the CM loop:
output CM up -> more current in MA -> MC1/MC2 raise x1/x2 -> M3/M4 conduct less -> outputs fall.
Signal path by wire; supplies and bias nets by label.} -700 -760 0 0 0.3 0.3 {}
C {iopin.sym} -700 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -530 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -150 0 0 {name=p3 lab=cmsp}
C {ipin.sym} 500 -150 0 1 {name=p4 lab=cmsn}
C {ipin.sym} 0 -100 0 0 {name=p5 lab=vcmo}
C {ipin.sym} -700 -500 0 0 {name=p6 lab=ib}
C {opin.sym} 480 -420 0 0 {name=p7 lab=cma}
C {opin.sym} -700 -470 0 0 {name=p8 lab=pb}
C {opin.sym} -700 -440 0 0 {name=p9 lab=vcn}
T {MA/MB: DDA diode loads (low gain, far pole),
2 x 3/16 ib each at balance; MA collects the
sense devices MD1/MD3, MB the vcmo devices.
One 6u finger each: ota_core's MC1/MC2 copy MA
5:1 in five such fingers (same finger, same density).} 60 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -480 0 0 {name=MA l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -510 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -480 0 1 {name=l2 lab=vdd}
N 0 -450 0 -420 {lab=cma}
N -40 -480 -60 -480 {lab=cma}
N -60 -480 -60 -420 {lab=cma}
N -400 -420 -60 -420 {lab=cma}
N -60 -420 0 -420 {lab=cma}
N 0 -420 400 -420 {lab=cma}
N 400 -420 480 -420 {lab=cma}
N -400 -180 -400 -420 {lab=cma}
N 400 -180 400 -420 {lab=cma}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -300 0 0 {name=MB l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 -300 0 1 {name=l4 lab=vdd}
N 0 -270 0 -240 {lab=cmb}
N -40 -300 -60 -300 {lab=cmb}
N -60 -300 -60 -240 {lab=cmb}
N -200 -240 -60 -240 {lab=cmb}
N -60 -240 0 -240 {lab=cmb}
N 0 -240 200 -240 {lab=cmb}
N -200 -180 -200 -240 {lab=cmb}
N 200 -180 200 -240 {lab=cmb}
C {lab_pin.sym} 0 -240 0 1 {name=l60 lab=cmb}
T {MD1-MD4: DDA input devices, 3/16 ib each, W=4u L=4u:
the current density of the input pair M1/M2, so the DDA
tails (MD5-MD8) sit at the Vds of the pair's tail MT and
share its DIBL error (output CM centred, doc/notes/
ota-output-cm-offset); WL = 16 um2 (sigma Vt ~1 mV,
1/sqrt(WL) from the kit's 1.4 mV at 8 um2) for the
10 mV 3-sigma budget.} -640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -150 0 0 {name=MD1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -400 -150 0 1 {name=l5 lab=vss}
N -440 -150 -500 -150 {lab=cmsp}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -150 0 1 {name=MD2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -150 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -150 0 0 {name=MD4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -150 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -150 0 1 {name=MD3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -150 0 0 {name=l8 lab=vss}
N 440 -150 500 -150 {lab=cmsn}
N -160 -150 0 -150 {lab=vcmo}
N 0 -150 160 -150 {lab=vcmo}
N 0 -150 0 -100 {lab=vcmo}
T {MR1a/MR1b (MR2a/MR2b): triode degeneration between
the split tails, gate gr1 (gr2) from the diode MQ1 (MQ2)
whose source is their midpoint m1 (m2): I*R grows only as
sqrt(ib), ~ 0.17 V narrow, ~ 0.35 V wide (doc/notes
ota-dda-accuracy). No DC current in them at balance
but MQ's ib/16 each. W=0.7u with MQ at W=1u keeps R of
the 0.5u/0.5u pair (R ~ L/(W Vov), Vov / sqrt 2).} -640 -10 0 0 0.2 0.2 {}
N -400 -120 -400 -60 {lab=s1a}
N -400 -60 -340 -60 {lab=s1a}
N -400 -60 -400 70 {lab=s1a}
N -200 -120 -200 -60 {lab=s1b}
N -200 -60 -260 -60 {lab=s1b}
N -200 -60 -200 70 {lab=s1b}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -30 0 0 {name=MR1a l=8u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l9 lab=gr1}
C {lab_pin.sym} -340 -30 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -30 0 1 {name=MR1b l=8u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -30 0 1 {name=l11 lab=gr1}
C {lab_pin.sym} -260 -30 0 0 {name=l12 lab=vss}
N -340 0 -340 30 {lab=m1}
N -340 30 -300 30 {lab=m1}
N -300 30 -260 30 {lab=m1}
N -260 30 -260 0 {lab=m1}
C {lab_pin.sym} -300 30 0 0 {name=l13 lab=m1}
N 400 -120 400 -60 {lab=s2a}
N 400 -60 340 -60 {lab=s2a}
N 400 -60 400 70 {lab=s2a}
N 200 -120 200 -60 {lab=s2b}
N 200 -60 260 -60 {lab=s2b}
N 200 -60 200 70 {lab=s2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -30 0 1 {name=MR2a l=8u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l14 lab=gr2}
C {lab_pin.sym} 340 -30 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -30 0 0 {name=MR2b l=8u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l16 lab=gr2}
C {lab_pin.sym} 260 -30 0 1 {name=l17 lab=vss}
N 340 0 340 30 {lab=m2}
N 340 30 300 30 {lab=m2}
N 300 30 260 30 {lab=m2}
N 260 30 260 0 {lab=m2}
C {lab_pin.sym} 300 30 0 1 {name=l18 lab=m2}
T {MD5-MD8: split tails, 1 unit each of the NMOS
mirror family (W=4u L=8u at ib/4, of which ib/16
is MQ's), gate ib from ota_core's ib diode.} 460 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 100 0 0 {name=MD5 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 100 0 0 {name=l19 lab=ib}
C {lab_pin.sym} -400 130 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -400 100 0 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 100 0 1 {name=MD6 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 100 0 1 {name=l22 lab=ib}
C {lab_pin.sym} -200 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -200 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 100 0 0 {name=MD8 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 100 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 200 130 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 200 100 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 1 {name=MD7 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 100 0 1 {name=l28 lab=ib}
C {lab_pin.sym} 400 130 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 400 100 0 0 {name=l30 lab=vss}
T {MPB, MNBC, MNB: see the note below MNB.} -700 200 0 0 0.2 0.2 {}
T {MPB: PMOS diode at ib/4 (fed by MNB), gate bias of ota_core's
fixed loads MF1/MF2: two fingers of MF's W=2u L=4u (one 4u finger
left MF and MPQ ~5% high: the kit's PMOS carries more per um at 2u).
MNBC: cascode on MNB, W=4u L=4u at ib/4, gate vcmo: MNB's drain
sits at vcmo - Vgs(MNBC), near the Vds of MT (vcmi - Vgs(M1)) and
of the DDA tails (vcmo - Vgs(MD)), so all carry the same DIBL share
(MNB alone at vdd - Vsg(MPB) ran 12% high, output CM +14 mV).
Gate from the bench reference, not pb or vcn: no loop, so no
zero-current state (doc/notes/ota-bias-loop-startup).
MNB: 1 unit of the NMOS mirror family.} -700 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 300 0 0 {name=MPB l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -600 300 0 1 {name=l32 lab=vdd}
N -600 330 -600 360 {lab=pb}
N -640 300 -660 300 {lab=pb}
N -660 300 -660 360 {lab=pb}
N -660 360 -600 360 {lab=pb}
N -600 360 -600 390 {lab=pb}
C {lab_pin.sym} -600 360 0 1 {name=l33 lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 420 0 0 {name=MNBC l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -640 420 0 0 {name=l57 lab=vcmo}
C {lab_pin.sym} -600 420 0 1 {name=l58 lab=vss}
N -600 450 -600 490 {lab=nb}
C {lab_pin.sym} -600 470 0 1 {name=l59 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 520 0 0 {name=MNB l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -640 520 0 0 {name=l34 lab=ib}
C {lab_pin.sym} -600 550 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -600 520 0 1 {name=l36 lab=vss}
T {MCB: PMOS leg from MPB, ib/4 into MCD;
MCD: cascode bias diode for ota_core's MLC1/MLC2,
W/L = 0.5u/4u: puts lp/ln at 0.12-0.24 V, between
ML's Vdsat and 0.4 V less MLC's at every corner and
range (L=16u put them at 0.27-0.35 V wide: MLC in
triode at full scale; doc/notes/ota-full-scale-gain).} -460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 300 0 0 {name=MCB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -440 300 0 0 {name=l38 lab=pb}
C {lab_pin.sym} -400 300 0 1 {name=l39 lab=vdd}
N -400 330 -400 360 {lab=vcn}
N -400 360 -400 390 {lab=vcn}
N -440 420 -460 420 {lab=vcn}
N -460 420 -460 360 {lab=vcn}
N -460 360 -400 360 {lab=vcn}
C {lab_pin.sym} -400 360 0 1 {name=l40 lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 420 0 0 {name=MCD l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -400 450 0 0 {name=l41 lab=vss}
C {lab_pin.sym} -400 420 0 1 {name=l42 lab=vss}
T {MPQ1/MPQ2: ib/8 legs from MPB into the degeneration
diodes MQ1/MQ2 (W=1u L=12u: gr1 sits 0.09 V lower than
at 0.5u, so MPQ keeps 0.26 V at ss_hot wide, where
0.17 V cut its current 4% and the output CM to -5.1 mV).} -240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 300 0 0 {name=MPQ1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -240 300 0 0 {name=l44 lab=pb}
C {lab_pin.sym} -200 300 0 1 {name=l45 lab=vdd}
N -200 330 -200 360 {lab=gr1}
N -200 360 -200 390 {lab=gr1}
N -240 420 -260 420 {lab=gr1}
N -260 420 -260 360 {lab=gr1}
N -260 360 -200 360 {lab=gr1}
C {lab_pin.sym} -200 360 0 1 {name=l46 lab=gr1}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 420 0 0 {name=MQ1 l=12u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 450 0 0 {name=l47 lab=m1}
C {lab_pin.sym} -200 420 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 300 0 0 {name=MPQ2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -40 300 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 0 300 0 1 {name=l51 lab=vdd}
N 0 330 0 360 {lab=gr2}
N 0 360 0 390 {lab=gr2}
N -40 420 -60 420 {lab=gr2}
N -60 420 -60 360 {lab=gr2}
N -60 360 0 360 {lab=gr2}
C {lab_pin.sym} 0 360 0 1 {name=l52 lab=gr2}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 420 0 0 {name=MQ2 l=12u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l53 lab=m2}
C {lab_pin.sym} 0 420 0 1 {name=l54 lab=vss}
T {Wire load (estimated) on cma,
which runs to ota_core.} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 420 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 390 0 0 {name=l55 lab=cma}
C {lab_pin.sym} 200 450 0 0 {name=l56 lab=vss}
