#!/usr/bin/env python3
"""Writes xschem/clkgen.sch (an xschem schematic with a label on every pin), generated from the gate-level
description below: edit this file, not clkgen.sch.  python3 xschem/gen/clkgen_sch.py

The circuit is described gate by gate below; each gate becomes its transistors drawn with wires (see
write()), one row a section in signal order, and a text line with the reason for its sizes. Sizes come
from SZ (tuned with the bench).
"""
import json, sys

SZ = dict(
    lg_wn=0.15, lg_wp=0.3,          # minimum logic (latches, input buffer, pre-drivers)
    nor_wp=0.6,                     # NOR series PMOS
    dl_wn=0.15, dl_wp=0.3,          # long-L delay inverters
    f1_l=4.0, f2_l=4.0, f3_l=1.0,   # front chain (sets the non-overlap)
    d1_l=4.0, d2_l=2.5, d3_l=0.5,   # lag chain (sets p1d-p1 lag); d2_l 2.0 -> 2.5: 2.8 ns at ff 1.32 V -20 C (3.0 stalled the solver)
    dr_wn=0.6, dr_wp=1.2,           # output drivers
    pd_wn=0.15, pd_wp=0.3,          # stage before the drivers
    cw=20,                          # wire load on each output, fF
)
if len(sys.argv) > 1:
    SZ.update(json.loads(sys.argv[1]))

PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("clk", "ipin"), ("en", "ipin"),
         ("p1", "opin"), ("p1b", "opin"), ("p1d", "opin"), ("p1db", "opin"),
         ("p2", "opin"), ("p2b", "opin"), ("p2d", "opin"), ("p2db", "opin"),
         ("rst", "opin"), ("rstb", "opin")]

devs = []   # (name, type, d, g, s, b, w, l)
texts = []  # (gate index, text)
groups = []  # list of (title, [dev indices], comment)


def f(x):
    return ("%g" % x) + "u"


def inv(name, a, y, wn, wp, l=0.13, lp=None, why=""):
    lp = l if lp is None else lp
    i0 = len(devs)
    devs.append((f"M{name}n", "n", y, a, "vss", "vss", wn, l))
    devs.append((f"M{name}p", "p", y, a, "vdd", "vdd", wp, lp))
    groups.append((f"{name}: inv {a} -> {y}", list(range(i0, len(devs))), why))


def nor(name, ins, y, wn, wp, l=0.13, why=""):
    i0 = len(devs)
    for k, a in enumerate(ins):
        devs.append((f"M{name}n{k}", "n", y, a, "vss", "vss", wn, l))
    top = "vdd"
    for k, a in enumerate(ins):
        bot = y if k == len(ins) - 1 else f"{name}_s{k}"
        devs.append((f"M{name}p{k}", "p", bot, a, top, "vdd", wp, l))
        top = bot
    groups.append((f"{name}: nor({', '.join(ins)}) -> {y}", list(range(i0, len(devs))), why))


S = SZ
lw, lp_ = S["lg_wn"], S["lg_wp"]
# ---- clock input and enable synchroniser -------------------------------------------------
inv("ick1", "clk", "ckn", lw, lp_, why="clk input (2 ns edges via 200 ohm): minimum inverter")
inv("ick2", "ckn", "ck", lw, lp_, why="true clock for NOR2 / latch 1")
inv("ien", "en", "enb", lw, lp_, why="en complement; en = 0 clears both latches at once (no clk needed)")
nor("nl1a", ["ck", "q1"], "m1", lw, S["nor_wp"], why="latch 1: q1 = en & (clk | q1): arms while clk is high")
nor("nl1b", ["enb", "m1"], "q1", lw, S["nor_wp"], why="latch 1, second NOR; enb = 1 clears it at once")
inv("iq1", "q1", "q1b", lw, lp_, why="q1 complement for latch 2")
nor("nl2a", ["ckn", "q2"], "m2", lw, S["nor_wp"],
    why="latch 2: q2 = q1 & (clk low | q2): the enable takes effect only at a clk falling edge, so the first phase (p2) is whole, never a runt")
nor("nl2b", ["q1b", "m2"], "q2", lw, S["nor_wp"], why="latch 2, second NOR; q1 low (en low) clears it")
inv("ieb", "q2", "enrb", lw, lp_, why="enrb = 1 forces both phase NORs low (asynchronous off)")

# ---- phase 1 / phase 2 ------------------------------------------------------------------------
for ph, cin, fb in (("1", "ckn", "p2d"), ("2", "ck", "p1d")):
    n = f"n{ph}"
    nor(f"nor{ph}", [cin, fb, "enrb"], n, lw, S["nor_wp"],
        why=f"p{ph} NOR: starts only after p{'2' if ph == '1' else '1'}d is low (non-overlap), clk phase, enable")
    inv(f"if{ph}a", n, f"f{ph}a", S["dl_wn"], S["dl_wp"], S["f1_l"],
        why=f"front delay: L = 4u (weak, low threshold: its delay moves little over corners); with the next two it sets the non-overlap (8.4 ns tt)")
    inv(f"if{ph}b", f"f{ph}a", f"f{ph}b", S["dl_wn"], S["dl_wp"], S["f2_l"], why="front delay, long L (receives a slow edge: weak, little crowbar)")
    inv(f"if{ph}c", f"f{ph}b", f"f{ph}c", S["dl_wn"], S["dl_wp"], S["f3_l"], why="L = 1u: tapers the edge back to logic speed")
    inv(f"if{ph}d", f"f{ph}c", f"a{ph}", S["pd_wn"], S["pd_wp"], why=f"a{ph} = phase, drives p{ph}b driver and the lag chain; minimum")
    inv(f"if{ph}e", f"a{ph}", f"a{ph}n", S["pd_wn"], S["pd_wp"], why=f"a{ph}n drives the p{ph} driver (p{ph}b leads p{ph} by one small stage, about 0.08 ns)")
    inv(f"id{ph}a", f"a{ph}", f"g{ph}a", S["dl_wn"], S["dl_wp"], S["d1_l"], why=f"lag delay p{ph} -> p{ph}d: L = 4u, then 2.5u and 0.5u tapering (4.5 ns rise / 6.3 ns fall lag, tt; 3.2 ns rise at the crossing ff 1.32 V -20 C, where 2u gave 2.8 ns)")
    inv(f"id{ph}b", f"g{ph}a", f"g{ph}b", S["dl_wn"], S["dl_wp"], S["d2_l"], why="lag delay, L = 2.5u (2u left 2.8 ns of lag at ff 1.32 V -20 C; 3u stalled the filter's ramp at ss_cold narrow, doc/notes clkgen-lag-ff-cold)")
    inv(f"id{ph}c", f"g{ph}b", f"g{ph}c", S["dl_wn"], S["dl_wp"], S["d3_l"], why="lag delay, L = 0.5u (edge back to logic speed)")
    inv(f"id{ph}d", f"g{ph}c", f"a{ph}d", S["pd_wn"], S["pd_wp"], why="pre-driver, minimum")
    inv(f"id{ph}e", f"a{ph}d", f"a{ph}dn", S["pd_wn"], S["pd_wp"], why="pre-driver, minimum")
    dw = "output driver Wn 0.6u / Wp 1.2u: 10 tg gates + 20 fF wire; edges 0.53 ns tt, 0.86 ns ss_hot (limit 3)"
    inv(f"io{ph}", f"a{ph}n", f"p{ph}", S["dr_wn"], S["dr_wp"], why=dw)
    inv(f"io{ph}b", f"a{ph}", f"p{ph}b", S["dr_wn"], S["dr_wp"], why="complement driver, same size (10 tg PMOS gates)")
    inv(f"io{ph}d", f"a{ph}dn", f"p{ph}d", S["dr_wn"], S["dr_wp"], why="delayed-phase driver; also feeds the other NOR")
    inv(f"io{ph}db", f"a{ph}d", f"p{ph}db", S["dr_wn"], S["dr_wp"], why="delayed complement driver")

# ---- reset -------------------------------------------------------------------------------------
# rst is the enable latch's complement: high while en is low (at once, no clk needed) and until the clk
# falling edge that starts the first whole phase. A separate reset latch released by p1 flipped in the
# whole-filter transient (doc/notes clkgen-reset-latch-glitch) and is gone.
inv("ir1", "q2", "qrn", lw, lp_, why="rst = !q2: falls with the first phase (p2) after en rises")
inv("ir2", "qrn", "qrp", S["pd_wn"], S["pd_wp"], why="minimum")
inv("ior", "qrp", "rst", S["dr_wn"], S["dr_wp"], why="rst/rstb drivers: 6 tg gates + wire")
inv("iorb", "qrn", "rstb", S["dr_wn"], S["dr_wp"], why="rstb driver")

OUTS = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "rst", "rstb"]


# Drawing: each gate as its transistors with wires (PMOS above NMOS, drains joined into the output, a
# NOR's PMOS in series and its NMOS side by side); the gates of one section in a row, left to right in
# signal order, and where a gate's input is the previous gate's output the two are joined by a wire.
# Supplies, and nets that leave a row, are named by labels. Each net keeps a label, so the netlist's names
# are those of the description above.
ROWS = [("clock input and enable synchroniser", ["ick1", "ick2", "ien", "nl1a", "nl1b", "iq1", "nl2a", "nl2b", "ieb"]),
        ("phase 1: NOR, front delay, pre-drivers, lag delay, drivers",
         ["nor1", "if1a", "if1b", "if1c", "if1d", "if1e", "io1", "io1b", "id1a", "id1b", "id1c", "id1d", "id1e", "io1d", "io1db"]),
        ("phase 2: NOR, front delay, pre-drivers, lag delay, drivers",
         ["nor2", "if2a", "if2b", "if2c", "if2d", "if2e", "io2", "io2b", "id2a", "id2b", "id2c", "id2d", "id2e", "io2d", "io2db"]),
        ("reset: rst = !q2 and its drivers", ["ir1", "ir2", "ior", "iorb"])]


def write(path):
    L = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Generated by xschem/gen/clkgen_sch.py: edit the generator, not this file.} -1000 -1180 0 0 0.3 0.3 {}"]
    L.append("""T {clkgen: non-overlapping two-phase clock generator with delayed phases, complements and reset.
clk high -> p1 then p1d; clk low -> p2 then p2d. Cross-coupled NOR pair: nor1 = !(ckn | p2d | enrb),
nor2 = !(ck | p1d | enrb); each NOR feeds a front delay (long-L inverters) to the phase drivers
(sets the non-overlap p1d fall -> p2 rise), then a lag delay to the delayed-phase drivers.
Long-L delay inverters: their delay moves little over the corners (low threshold at long L), so
the non-overlap stays in 5..25 ns; they are weak, so the next stage sees little crowbar current.
en: two latches (q1 arms while clk is high, q2 sets at the next clk fall): the first phase after
en rises is a whole p2, never a runt; en = 0 clears both latches directly: all phases low,
rst high, no clk needed. rst = !q2: it stays high until the clk fall that starts the first whole phase (p2).
Wire load (cap_cpara) on each output for the distribution to the core's switches.
Figures (benches/blocks/clkgen_timing.sp on this schematic, dev_clk, wide unless named):
  non-overlap 8.4 ns tt, 8.4 ff_hot, 9.7 ss_cold, 12.8 ss_hot (limits >= 5 ff_hot, <= 25 ss_cold);
  p1d/p2d lag >= 4.5 ns tt, 4.6 ff_hot, 4.9 ss_cold, 6.7 ss_hot, 3.2 at ff 1.32 V -20 C (rise);
  edges <= 0.53 ns tt, 0.45 ff_hot, 0.78 ss_cold, 0.86 ss_hot; supply current 1.10 uA tt
  (0.28 uA narrow), 1.46 ff_hot, 0.91 ss_cold, 0.95 ss_hot (limit 3 uA at 1 MHz);
  en low -> all phases low in 18 ns tt, 26 ns ss_hot (before rst was taken from q2; see the bench for now).} -1000 -1100 0 0 0.3 0.3 {}""")
    for k, (nm, t) in enumerate(PORTS):
        L.append(f"C {{{t}.sym}} -1400 {-400 + 20 * k} 0 0 {{name=P{k+1} lab={nm}}}")
    cnt = {"l": 0}

    def label(x, y, net, rot=0):
        cnt["l"] += 1
        L.append(f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l{cnt['l']} lab={net}}}")

    def wire(x1, y1, x2, y2, net):
        L.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def device(i, x, y):
        nm, t, d, g, s_, b, w, l = devs[i]
        sym = "sg13g2_pr/sg13_lv_nmos.sym" if t == "n" else "sg13g2_pr/sg13_lv_pmos.sym"
        model = "sg13_lv_nmos" if t == "n" else "sg13_lv_pmos"
        L.append(f"C {{{sym}}} {x} {y} 0 0 {{name={nm} l={f(l)} w={f(w)} ng=1 m=1 model={model} spiceprefix=X}}")
        label(x + 20, y, b)          # body

    by_name = {title.split(":")[0]: (title, idxs, why) for title, idxs, why in groups}
    assert sorted(n for _, r in ROWS for n in r) == sorted(by_name), "every gate drawn once"
    for r, (section, names) in enumerate(ROWS):
        y = r * 900
        x = -1000
        L.append(f"T {{{section}}} {x - 40} {y - 330} 0 0 0.3 0.3 {{}}")
        notes = []
        prev_out = None   # (net, x, y) of the previous gate's output stub end
        for name in names:
            title, idxs, why = by_name[name]
            ps = [i for i in idxs if devs[i][1] == "p"]
            ns = [i for i in idxs if devs[i][1] == "n"]
            ins = [devs[i][3] for i in ns]
            out = devs[ns[0]][2]
            n = len(ns)
            # PMOS in series from vdd (first) to the output (last), drain of one on the source of the next
            for k, i in enumerate(ps):
                yk = y - 60 - 60 * (n - 1 - k)
                device(i, x, yk)
                if k == 0:
                    label(x + 20, yk - 30, "vdd")
                else:
                    label(x + 20, yk - 30, devs[i][4], 2)   # the inner node of the stack
            # NMOS side by side, sources on vss
            for j, i in enumerate(ns):
                device(i, x + 160 * j, y + 60)
                label(x + 160 * j + 20, y + 90, "vss")
            # output node: PMOS drain and NMOS drains, then the output stub
            wire(x + 20, y - 30, x + 20, y, out)
            for j in range(n):
                wire(x + 160 * j + 20, y, x + 160 * j + 20, y + 30, out)
                if j:
                    wire(x + 160 * (j - 1) + 20, y, x + 160 * j + 20, y, out)
            xo = x + 160 * (n - 1) + 80
            wire(x + 160 * (n - 1) + 20, y, xo, y, out)
            label(xo, y, out)
            # inputs: an inverter's gates joined by a wire from the left; a NOR's gates labelled
            if n == 1:
                a = ins[0]
                wire(x - 20, y - 60, x - 20, y, a)
                wire(x - 20, y, x - 20, y + 60, a)
                if prev_out and prev_out[0] == a:
                    wire(prev_out[1], y, x - 20, y, a)
                else:
                    wire(x - 60, y, x - 20, y, a)
                    label(x - 60, y, a, 2)
            else:
                for k, i in enumerate(ps):
                    label(x - 20, y - 60 - 60 * (n - 1 - k), devs[i][3], 2)
                for j, i in enumerate(ns):
                    label(x + 160 * j - 20, y + 60, devs[i][3], 2)
            sizes = ", ".join(f"{devs[i][0]} {f(devs[i][6])}/{f(devs[i][7])}" for i in idxs)
            L.append(f"T {{{name}}} {x - 40} {y - 90 - 60 * (n - 1) - 40} 0 0 0.2 0.2 {{}}")
            notes.append(f"{title}: {sizes}" + (f" -- {why}" if why else ""))
            prev_out = (out, xo, y)
            x = xo + 140
        L.append(f"T {{{chr(10).join(notes)}}} -1000 {y + 170} 0 0 0.16 0.16 {{}}")
    # wire loads
    for k, o in enumerate(OUTS):
        x = -1000 + k * 120
        y = -300
        L.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name=Cw_{o} model=cparasitic C={S['cw']}f spiceprefix=X}}")
        label(x, y - 30, o)
        label(x, y + 30, "vss")
    L.append(f"T {{wire load: {S['cw']} fF on each output (distribution across the core to about 10 switches)}} -1000 -380 0 0 0.2 0.2 {{}}")
    open(path, "w").write("\n".join(L) + "\n")


def expected():
    return {nm: (d, g, s, b, w, l, t) for (nm, t, d, g, s, b, w, l) in devs}


if __name__ == "__main__":
    from pathlib import Path
    write(str(Path(__file__).resolve().parent.parent / "clkgen.sch"))
    print(len(devs), "devices")
