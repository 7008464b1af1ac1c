"""The biquad as drawn: its capacitor counts and switches read from the core netlist, an ideal charge
simulation of that netlist, and the closed-form transfer function that the core's header states.

With ideal switches and OTAs of infinite gain, each clock phase joins the nodes that closed switches
connect into groups. A group holding vcmi, an input port or an OTA input is at a known voltage (an OTA
holds its inputs at vcmi); the voltage of every other group is unknown. The charge on the capacitor
plates of each floating group and of each OTA-input group is what those plates held at the end of the
previous phase; the OTA's output group is what that charge balance solves for. Voltages are taken
relative to vcmi.
"""
import re
from pathlib import Path

import numpy as np

CORE = Path(__file__).resolve().parent.parent / "spice" / "core.sp"
PHASE_OF = {"p1": 1, "p1d": 1, "p2": 2, "p2d": 2, "rst": 0}


class NetlistError(ValueError):
    """The core netlist can't be read as a biquad of caps, tgs and two OTAs."""


def read_core(path=CORE):
    """(counts, caps, switches, otas) of the core: counts {param: int}; caps [(top, bottom, units)];
    switches [(a, b, phase)]; otas [(inp, inn, outp, outn)]."""
    text = Path(path).read_text()
    counts = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([0-9.]+)(?=\s|$)", line):
                counts[name.lower()] = float(value)
    body = re.search(r"^\.subckt\s+jialf_core\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise NetlistError(f"{path}: no .subckt jialf_core")
    caps, switches, otas = [], [], []
    for line in body.group(1).splitlines():
        words = line.split("*", 1)[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((w for w in words[1:] if "=" not in w and w in ("cap_cmim", "tg", "ota", "cparasitic")), None)
        if model == "cap_cmim":
            units = re.search(r"m=\{(\w+)\}", line)
            if not units or units.group(1) not in counts:
                raise NetlistError(f"a cap without a unit count: {line.strip()}")
            caps.append((words[1], words[2], counts[units.group(1)]))
        elif model == "tg":
            a, b, gate = words[1], words[2], words[3]
            if gate not in PHASE_OF:
                raise NetlistError(f"a switch on an unknown phase {gate}: {line.strip()}")
            switches.append((a, b, PHASE_OF[gate]))
        elif model == "ota":
            otas.append(tuple(words[3:7]))
    if len(otas) != 2 or not caps or not switches:
        raise NetlistError(f"{path}: {len(otas)} OTAs, {len(caps)} caps, {len(switches)} switches")
    return {k: int(v) for k, v in counts.items() if v == int(v)}, caps, switches, otas


def coefficients(counts):
    """a, b, c, d of the header's equations from the unit counts."""
    return (counts["n1"] / counts["na"], counts["n12"] / counts["nb"], counts["n3"] / counts["na"],
            counts["n4"] / counts["nb"])


def closed_form(f_over_fs, counts):
    """H(z) = a*b*z / (z^2 - (2 - d - b*c)*z + (1 - d)) at f/fs, of the sampled output."""
    a, b, c, d = coefficients(counts)
    z = np.exp(2j * np.pi * np.asarray(f_over_fs, float))
    return a * b * z / (z**2 - (2 - d - b * c) * z + (1 - d))


def poles(counts=None):
    """The natural modes of the sampled output: the roots of the closed form's denominator, z^2 - (2 - d - b*c)*z
    + (1 - d), one of the conjugate pair (positive imaginary part). counts: the core's unit counts (read from
    spice/core.sp when not given)."""
    a, b, c, d = coefficients(read_core()[0] if counts is None else counts)
    roots = np.roots([1.0, -(2 - d - b * c), 1 - d])
    return [z for z in roots if z.imag > 0] or list(roots)


def simulate(vin, path=CORE):
    """Ideal charge simulation of the netlist: vin[n] (differential) sampled in phase 1 of period n;
    returns (V1, V2), OTA1's and OTA2's differential outputs at the end of phase 2 of each period."""
    _, caps, switches, otas = read_core(path)
    nodes = sorted({n for top, bottom, _ in caps for n in (top, bottom)} | {n for a, b, _ in switches for n in (a, b)}
                   | {n for ota in otas for n in ota})
    index = {n: i for i, n in enumerate(nodes)}
    charge = np.zeros(len(caps))          # charge on each cap's top plate, C*(v_top - v_bottom)
    volts = np.zeros(len(nodes))
    out1, out2 = [], []
    for x in np.asarray(vin, float):
        for phase in (1, 2):
            parent = list(range(len(nodes)))

            def root(i):
                while parent[i] != i:
                    parent[i] = parent[parent[i]]
                    i = parent[i]
                return i
            for a, b, p in switches:
                if p == phase:
                    parent[root(index[a])] = root(index[b])
            group = [root(i) for i in range(len(nodes))]
            known = {group[index["vcmi"]]: 0.0}
            if phase == 1:
                known[group[index["inp"]]] = x / 2
                known[group[index["inn"]]] = -x / 2
            for inp, inn, _, _ in otas:
                known[group[index[inp]]] = 0.0
                known[group[index[inn]]] = 0.0
            held = {group[index[n]] for ota in otas for n in ota[:2]}
            driven = {group[index[n]] for ota in otas for n in ota[2:]}
            plated = {group[index[n]] for top, bottom, _ in caps for n in (top, bottom)}
            free = sorted({g for g in plated if g not in known})
            balance = sorted(({g for g in plated if g not in known} - driven) | held)
            column = {g: i for i, g in enumerate(free)}
            row = {g: i for i, g in enumerate(balance)}
            if len(free) != len(balance):
                raise NetlistError(f"phase {phase}: {len(free)} unknown voltages against {len(balance)} charge balances")
            matrix, rhs = np.zeros((len(free), len(free))), np.zeros(len(free))
            for k, (top, bottom, units) in enumerate(caps):
                for plate, other, sign in ((top, bottom, 1), (bottom, top, -1)):
                    g, h = group[index[plate]], group[index[other]]
                    if g not in row:
                        continue
                    r = row[g]
                    rhs[r] += sign * charge[k]
                    for node, s in ((g, 1), (h, -1)):
                        if node in column:
                            matrix[r, column[node]] += s * units
                        else:
                            rhs[r] -= s * units * known[node]
            try:
                solved = np.linalg.solve(matrix, rhs) if free else []
            except np.linalg.LinAlgError:
                raise NetlistError(f"phase {phase}: the charge balances are singular (a node floats with no cap)") from None
            level = {g: solved[column[g]] if g in column else known.get(g, 0.0) for g in set(group)}
            volts = np.array([level[group[i]] for i in range(len(nodes))])
            for k, (top, bottom, units) in enumerate(caps):
                charge[k] = units * (volts[index[top]] - volts[index[bottom]])
        (_, _, p1, n1), (_, _, p2, n2) = otas
        out1.append(volts[index[p1]] - volts[index[n1]])
        out2.append(volts[index[p2]] - volts[index[n2]])
    return np.array(out1), np.array(out2)
