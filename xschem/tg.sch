v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg: CMOS transmission gate, a <-> b; on when c = vdd, cb = vss.
Sizes (bench benches/blocks/tg_ron.sp on this schematic, dev_clk, wide):
- L = 0.3u, not minimum: at 0.13u the threshold is higher and Ron at ss_cold
  mid-supply is 2-3x worse for the same W/L (sizing sweep, ss_cold); off leakage
  at ff_hot is set by the drain/source junctions (scales with W), not by L.
- Wn = 3u, Wp = 4u: Ron max over 0.35-0.85 V = 6.3 kohm ss_cold 1.08 V (limit 10),
  2.3 tt, 4.2 ss_hot, 1.3 ff_hot; off leakage 35 pA ff_hot (limit 100);
  charge on 1 pF at opening 0.09 fC tt, 0.44 ss_cold, 0.52 ss_hot, 0.38 ff_hot:
  Wn/Wp chosen so the NMOS and PMOS channel/overlap charges nearly cancel at 0.6 V
  (Wn = 2u, Wp = 5u gave 1.7 fC). Gate area 0.9 + 1.2 um2 (clock load: the core has
  about 80 of these). Wider switches = repeated instances, never m=.} -200 -400 0 0 0.25 0.25 {}
C {iopin.sym} -120 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -120 100 0 0 {name=p2 lab=b}
C {ipin.sym} -100 0 0 0 {name=p3 lab=c}
C {ipin.sym} 200 0 0 0 {name=p4 lab=cb}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p6 lab=vss}
N -120 -100 20 -100 {lab=a}
N 20 -100 320 -100 {lab=a}
N 20 -100 20 -30 {lab=a}
N 320 -100 320 -30 {lab=a}
N -120 100 20 100 {lab=b}
N 20 100 320 100 {lab=b}
N 20 100 20 30 {lab=b}
N 320 100 320 30 {lab=b}
N -100 0 -20 0 {lab=c}
N 200 0 280 0 {lab=cb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS half: passes the low end; W/L = 3/0.3} -40 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half: passes the high end; W/L = 4/0.3} 260 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=vdd}
