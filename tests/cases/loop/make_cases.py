#!/usr/bin/env python3
"""Writes the loop bench's self-test inputs in this folder (python3 make_cases.py): small
piecewise-linear logic signals, 0 to 0.7 V with 10 ps edges, whose edge counts, gear cycle and DAC
mean code are known by construction (README.md)."""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 0.7
EDGE = 10e-12
T_END = 4.6e-9


def level(t, edges, start=0):
    """A logic signal that starts at `start` and toggles at each time in edges (ramps centred)."""
    v = start
    for te in edges:
        a, b = te - EDGE / 2, te + EDGE / 2
        if t >= b:
            v = 1 - v
        elif t > a:
            frac = (t - a) / EDGE
            return VDD * (v + (1 - 2 * v) * frac)
    return VDD * v


def grid(edge_lists):
    pts = {0.0, T_END}
    for es in edge_lists:
        for te in es:
            pts.update((te - EDGE / 2, te + EDGE / 2))
    return sorted(pts)


def write_wrdata(name, cols):
    """cols: [(name, edges, start)]; one time column (wr_singlescale) with names (wr_vecnames)."""
    ts = grid([c[1] for c in cols])
    with open(os.path.join(HERE, name), "w") as f:
        f.write(" ".join(["time"] + [c[0] for c in cols]) + "\n")
        for t in ts:
            f.write(" ".join([f"{t:.6e}"] + [f"{level(t, e, s):.6e}" for _, e, s in cols]) + "\n")


ns = 1e-9
ref = []
for k in range(5):                      # rising at 0.2 + k ns, falling half a period later
    ref += [(0.2 + k) * ns, (0.7 + k) * ns]
write_wrdata("bits_wrdata.txt", [
    ("v(ref)", ref, 0),
    ("v(n0)", [], 0),                                   # flat
    ("v(n1)", [3.25 * ns], 0),                          # one rise, after the ref edge at 3.2 ns
    ("v(n2)", [1.5 * ns, 2.5 * ns], 0),                 # rise, fall
    ("v(n3)", [0.6 * ns, 1.6 * ns, 2.6 * ns], 0),       # rise, fall, rise
    ("v(n1b)", [3.26 * ns], 1),                         # n1 inverted: one fall
])
# DAC codes 5, 6, 5, 6 (bits c2 c1 c0 = 101, 110, 101, 110), each 1 ns from 0.1 ns
chg = [1.1 * ns, 2.1 * ns, 3.1 * ns]
write_wrdata("codes_wrdata.txt", [
    ("v(c0)", chg, 1),
    ("v(c1)", chg, 0),
    ("v(c2)", [], 1),
])
# a garbled copy: one row loses a column
with open(os.path.join(HERE, "bits_wrdata.txt")) as f:
    rows = f.read().splitlines()
rows[5] = " ".join(rows[5].split()[:-1])
with open(os.path.join(HERE, "garbled_wrdata.txt"), "w") as f:
    f.write("\n".join(rows) + "\n")


def write_vcd(name, changes):
    """changes: [(time_fs, {node: value})]; nodes q1 q2 q3, each 0 at the start. Named .txt:
    the repository ignores *.vcd as simulation output."""
    ids = {"q1": "!", "q2": '"', "q3": "#"}
    with open(os.path.join(HERE, name), "w") as f:
        f.write("$timescale 1 fs $end\n")
        for n, c in ids.items():
            f.write(f"$var wire 1 {c} {n} $end\n")
        f.write("$enddefinitions $end\n$dumpvars\n")
        f.write("".join(f"0{c}\n" for c in ids.values()) + "$end\n")
        for t, vals in changes:
            f.write(f"#{t}\n" + "".join(f"{v}{ids[n]}\n" for n, v in vals.items()))


write_vcd("logic_vcd.txt", [(600000, {"q3": 1}), (1500000, {"q2": 1}), (1600000, {"q3": 0}),
                        (2500000, {"q2": 0}), (2600000, {"q3": 1}), (3250000, {"q1": 1})])
write_vcd("logic_x_vcd.txt", [(1000000, {"q1": "x"}), (3250000, {"q1": 1})])
