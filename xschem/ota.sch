v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: two-stage fully differential Miller OTA (IHP SG13G2, sg13_lv devices, 1.08-1.32 V).
Currents below are for the wide range (ib = 4 uA into the ib pin); narrow is ib = 1 uA, every current / 4.
Stage 1: NMOS pair M1/M2 (tail MT = 1.5 ib = 6 uA), PMOS loads: fixed part MF1/MF2 (ib/8 each, biased by MPB)
plus the common-mode controlled part MC1/MC2 (5/8 ib each at balance, 5:3 copies of the DDA diode MA).
Stage 2: PMOS common source M3/M4, 13 contract units each (W=1u L=0.5u per finger at ib/4), cascoded NMOS
loads ML1/MLC1, ML2/MLC2 (13/4 ib).
Miller: Cc (CC1/CC2) from each first-stage output x1/x2 to its own output through a triode NMOS Rz (MRZ1/MRZ2,
L=4u, gate vrz from the bias replica), Rz*gm2 set to 1..1.5 by its width.
CM loop: DDA = two source-degenerated NMOS pairs (cmsp vs vcmo, cmsn vs vcmo) with split tails and diode loads MA/MB;
MA (sense side) drives MC1/MC2, so the same Cc compensates the CM loop.} -900 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -900 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -440 0 0 {name=p3 lab=inp}
C {ipin.sym} -900 -410 0 0 {name=p4 lab=inn}
C {opin.sym} -900 -380 0 0 {name=p5 lab=outp}
C {opin.sym} -900 -350 0 0 {name=p6 lab=outn}
C {ipin.sym} -900 -320 0 0 {name=p7 lab=cmsp}
C {ipin.sym} -900 -290 0 0 {name=p8 lab=cmsn}
C {ipin.sym} -900 -260 0 0 {name=p9 lab=vcmo}
C {ipin.sym} -900 -230 0 0 {name=p10 lab=ib}
C {ipin.sym} -900 -200 0 0 {name=p11 lab=vrz}
T {MPB: PMOS diode at ib/4 (fed by MNB), gate bias of the
fixed loads MF1/MF2; same W/L and density as MF.} -80 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=pb}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {MF1/MF2: fixed first-stage loads, ib/8 each (1/6 of
a side's current: the DDA sets 5/6, which keeps the CM
loop's DC transconductance high). L=4u: PMOS gm/gds
~ 300 (device char. run, tt), far above the NMOS pair's.} 170 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=MF1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -430 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 230 -400 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 270 -370 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 270 -400 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MF2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 1020 -370 0 0 {name=l11 lab=x2}
C {lab_pin.sym} 1020 -400 0 0 {name=l12 lab=vdd}
T {MC1/MC2: CM-controlled loads, 5:3 copies of MA
(5/8 ib each at balance), same density as MA.} 420 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MC1 l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l14 lab=cma}
C {lab_pin.sym} 520 -370 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 520 -400 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -400 0 0 {name=MC2 l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -430 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 730 -400 0 0 {name=l18 lab=cma}
C {lab_pin.sym} 770 -370 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 770 -400 0 0 {name=l20 lab=vdd}
T {MA/MB: DDA diode loads (low gain, far pole), 2 x 3/16 ib
each at balance. MA collects the sense devices (cmsp, cmsn):
output CM up -> more current in MA -> MC1/MC2 raise x1/x2 ->
M3/M4 conduct less -> outputs fall (negative feedback).} 1170 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -400 0 0 {name=MA l=4u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1230 -400 0 0 {name=l22 lab=cma}
C {lab_pin.sym} 1270 -370 0 0 {name=l23 lab=cma}
C {lab_pin.sym} 1270 -400 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MB l=4u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l26 lab=cmb}
C {lab_pin.sym} 1520 -370 0 0 {name=l27 lab=cmb}
C {lab_pin.sym} 1520 -400 0 0 {name=l28 lab=vdd}
T {M3/M4: second stage, 13 contract units each (finger
W=1u L=0.5u at ib/4, the density of the bias replica):
13 uA a side wide. gm2 ~ 0.2 mS puts p2 well above the
loop crossover into ~1.7 pF (PM 62 deg, ota_loop tt wide);
13 units (not 12) for >= 3 V/us falling slew a side.} 1670 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -400 0 0 {name=M3 l=0.5u w=13u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -430 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1730 -400 0 0 {name=l30 lab=x1}
C {lab_pin.sym} 1770 -370 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 1770 -400 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=M4 l=0.5u w=13u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1980 -400 0 0 {name=l34 lab=x2}
C {lab_pin.sym} 2020 -370 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 2020 -400 0 0 {name=l36 lab=vdd}
T {M1/M2: input pair, 3 uA each, L=4u (NMOS gm/gds ~ 45 at
L=4u against ~ 20 at 0.5u, device char. run tt), W=16u for
gm/Id ~ 20 (weak inversion): gm1 ~ 62 uS. WL = 64 um2.} 170 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M1 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l37 lab=x1}
C {lab_pin.sym} 230 0 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 270 30 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 270 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 480 0 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 520 30 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 520 0 0 0 {name=l44 lab=vss}
T {MRZ1/MRZ2: triode NMOS nulling resistors, L=4u as the bias
replica diode (W=0.5u, source at the replica of x1/x2):
channel at x1/x2, gate vrz; W=20u gives Rz*gm2 1.23 wide,
1.07 narrow (ota_loop tt, replica diode at ib/32 as the bias
cell draws it); 0.68..1.73 over corners (open, see notes).} 670 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MRZ1 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 730 0 0 0 {name=l46 lab=vrz}
C {lab_pin.sym} 770 30 0 0 {name=l47 lab=z1}
C {lab_pin.sym} 770 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MRZ2 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l49 lab=x2}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=vrz}
C {lab_pin.sym} 1020 30 0 0 {name=l51 lab=z2}
C {lab_pin.sym} 1020 0 0 0 {name=l52 lab=vss}
T {MD1-MD4: DDA input devices, 3/16 ib each, W=2u L=4u
(WL = 8 um2: kit sigma Vt 1.4 mV) for the 10 mV 3-sigma
budget (DDA offset sigma 1.9 mV, 10 seeds, tt wide).} 1170 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MD1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l53 lab=cma}
C {lab_pin.sym} 1230 0 0 0 {name=l54 lab=cmsp}
C {lab_pin.sym} 1270 30 0 0 {name=l55 lab=s1a}
C {lab_pin.sym} 1270 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MD2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l57 lab=cmb}
C {lab_pin.sym} 1480 0 0 0 {name=l58 lab=vcmo}
C {lab_pin.sym} 1520 30 0 0 {name=l59 lab=s1b}
C {lab_pin.sym} 1520 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=MD3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l61 lab=cma}
C {lab_pin.sym} 1730 0 0 0 {name=l62 lab=cmsn}
C {lab_pin.sym} 1770 30 0 0 {name=l63 lab=s2a}
C {lab_pin.sym} 1770 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MD4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l65 lab=cmb}
C {lab_pin.sym} 1980 0 0 0 {name=l66 lab=vcmo}
C {lab_pin.sym} 2020 30 0 0 {name=l67 lab=s2b}
C {lab_pin.sym} 2020 0 0 0 {name=l68 lab=vss}
T {NMOS mirror family, all L=8u, unit W=4u at ib/4 (gm/Id ~ 16, Vdsat ~ 0.12 V; gm/gds ~ 60 at 0.6 V):
MB0 ib diode 4 units; MT tail 6 units (1.5 ib); ML1/ML2 stage-2 loads 13 units (13/4 ib, L=8u for stage-2 gain);
MD5-MD8 DDA split tails 1 unit each (ib/4, of which ib/16 is MQ's); MNB 1 unit feeding MPB (no cascode: see MLC1/MLC2).} -80 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB0 l=8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l69 lab=ib}
C {lab_pin.sym} -20 400 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 20 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=MT l=8u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 230 400 0 0 {name=l74 lab=ib}
C {lab_pin.sym} 270 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 270 400 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=ML1 l=8u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l77 lab=lp}
C {lab_pin.sym} 480 400 0 0 {name=l78 lab=ib}
C {lab_pin.sym} 520 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=ML2 l=8u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 0 {name=l81 lab=ln}
C {lab_pin.sym} 730 400 0 0 {name=l82 lab=ib}
C {lab_pin.sym} 770 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 770 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MD5 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l85 lab=s1a}
C {lab_pin.sym} 980 400 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 1020 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 400 0 0 {name=MD6 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 0 {name=l89 lab=s1b}
C {lab_pin.sym} 1230 400 0 0 {name=l90 lab=ib}
C {lab_pin.sym} 1270 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1270 400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MD7 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l93 lab=s2a}
C {lab_pin.sym} 1480 400 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 1520 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 400 0 0 {name=MD8 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 370 0 0 {name=l97 lab=s2b}
C {lab_pin.sym} 1730 400 0 0 {name=l98 lab=ib}
C {lab_pin.sym} 1770 430 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1770 400 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNB l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l101 lab=pb}
C {lab_pin.sym} 1980 400 0 0 {name=l102 lab=ib}
C {lab_pin.sym} 2020 430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l104 lab=vss}
T {CC1/CC2: Miller caps, 25u x 25u (~0.94 pF): beta*gm1/(2 pi Cc)
sets the loop crossover (OTA2 5.1 MHz tt wide, 3.8 MHz ss_hot,
ota_loop schematic runs). (tail/2)/Cc bounds the slew a side.
Top plate (c0) at the Rz node, bottom at the output.} -80 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CC1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l105 lab=z1}
C {lab_pin.sym} 0 830 0 0 {name=l106 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CC2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l107 lab=z2}
C {lab_pin.sym} 200 830 0 0 {name=l108 lab=outn}
T {Wire loads (estimated): first-stage outputs, outputs, DDA node.} 780 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 800 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l113 lab=x1}
C {lab_pin.sym} 800 830 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 800 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l115 lab=x2}
C {lab_pin.sym} 1000 830 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l117 lab=outp}
C {lab_pin.sym} 1200 830 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 800 0 0 {name=CP4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l119 lab=outn}
C {lab_pin.sym} 1400 830 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 800 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l121 lab=cma}
C {lab_pin.sym} 1600 830 0 0 {name=l122 lab=vss}
T {MLC1/MLC2: NMOS cascodes on the stage-2 loads (NMOS gm/gds is only ~ 60 even at L=8u,
which held stage 2 near 32 dB). MNB drives MPB directly (its Vds, vdd - Vsg, is near the
ib diode's Vgs): a cascode on MNB biased from vcn made a loop pb -> vcn -> pb with a
zero-current state, in which the filter sat after power-up at ss_cold (doc/notes
ota-bias-loop-startup). vcn from MCD (a long, narrow diode in strong inversion at ib/4 from
MCB) puts the mirror drains ~ 0.2 V above vss: the output still swings to 0.35 V.} 420 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MLC1 l=2u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l123 lab=outp}
C {lab_pin.sym} 480 200 0 0 {name=l124 lab=vcn}
C {lab_pin.sym} 520 230 0 0 {name=l125 lab=lp}
C {lab_pin.sym} 520 200 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MLC2 l=2u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l127 lab=outn}
C {lab_pin.sym} 730 200 0 0 {name=l128 lab=vcn}
C {lab_pin.sym} 770 230 0 0 {name=l129 lab=ln}
C {lab_pin.sym} 770 200 0 0 {name=l130 lab=vss}
T {MCB: PMOS leg from MPB, ib/4 into MCD.} 2170 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -400 0 0 {name=MCB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -430 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2230 -400 0 0 {name=l136 lab=pb}
C {lab_pin.sym} 2270 -370 0 0 {name=l137 lab=vcn}
C {lab_pin.sym} 2270 -400 0 0 {name=l138 lab=vdd}
T {MCD: cascode bias diode, W/L = 1/32.} 2170 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 400 0 0 {name=MCD l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 370 0 0 {name=l139 lab=vcn}
C {lab_pin.sym} 2230 400 0 0 {name=l140 lab=vcn}
C {lab_pin.sym} 2270 430 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 2270 400 0 0 {name=l142 lab=vss}
T {DDA source degeneration that tracks the range: MR1a/MR1b (MR2a/MR2b) are triode NMOS between the split
tails; their gate gr1 (gr2) is a diode MQ1 (MQ2) whose source sits at their own midpoint m1 (m2), fed with ib/8
by MPQ1 (MPQ2). R ~ 1/(uCox (W/L) Vov(ib/8)) so I*R grows only as sqrt(ib): ~ 0.17 V narrow, ~ 0.35 V wide
(a fixed poly R sized for narrow linearity gives 0.7 V wide and a 3x weaker CM loop: see doc/notes/ota-dda-accuracy.md).
No DC current in MRxa/MRxb at balance apart from ib/16 each from MQ; the pair devices carry ib/4 - ib/16.} -80 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MR1a l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l143 lab=s1a}
C {lab_pin.sym} -20 1100 0 0 {name=l144 lab=gr1}
C {lab_pin.sym} 20 1130 0 0 {name=l145 lab=m1}
C {lab_pin.sym} 20 1100 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1100 0 0 {name=MR1b l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1070 0 0 {name=l147 lab=s1b}
C {lab_pin.sym} 230 1100 0 0 {name=l148 lab=gr1}
C {lab_pin.sym} 270 1130 0 0 {name=l149 lab=m1}
C {lab_pin.sym} 270 1100 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1100 0 0 {name=MQ1 l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l151 lab=gr1}
C {lab_pin.sym} 480 1100 0 0 {name=l152 lab=gr1}
C {lab_pin.sym} 520 1130 0 0 {name=l153 lab=m1}
C {lab_pin.sym} 520 1100 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1100 0 0 {name=MR2a l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1070 0 0 {name=l155 lab=s2a}
C {lab_pin.sym} 730 1100 0 0 {name=l156 lab=gr2}
C {lab_pin.sym} 770 1130 0 0 {name=l157 lab=m2}
C {lab_pin.sym} 770 1100 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=MR2b l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l159 lab=s2b}
C {lab_pin.sym} 980 1100 0 0 {name=l160 lab=gr2}
C {lab_pin.sym} 1020 1130 0 0 {name=l161 lab=m2}
C {lab_pin.sym} 1020 1100 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1100 0 0 {name=MQ2 l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1070 0 0 {name=l163 lab=gr2}
C {lab_pin.sym} 1230 1100 0 0 {name=l164 lab=gr2}
C {lab_pin.sym} 1270 1130 0 0 {name=l165 lab=m2}
C {lab_pin.sym} 1270 1100 0 0 {name=l166 lab=vss}
T {MPQ1/MPQ2: ib/8 legs from MPB.} 2420 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -400 0 0 {name=MPQ1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -430 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 2480 -400 0 0 {name=l168 lab=pb}
C {lab_pin.sym} 2520 -370 0 0 {name=l169 lab=gr1}
C {lab_pin.sym} 2520 -400 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -400 0 0 {name=MPQ2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 -430 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 2730 -400 0 0 {name=l172 lab=pb}
C {lab_pin.sym} 2770 -370 0 0 {name=l173 lab=gr2}
C {lab_pin.sym} 2770 -400 0 0 {name=l174 lab=vdd}
