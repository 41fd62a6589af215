#!/usr/bin/env python3
"""Writes the loop bench's self-test inputs in this folder (python3 make_cases.py): small
piecewise-linear logic signals, 0 to 0.7 V with 10 ps edges, whose edge counts, gear cycle, DAC
mean code, fb edge and trim windows are known by construction, and piecewise-linear DAC currents
whose settling is known (README.md)."""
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
    pts = {0.0}
    for es in edge_lists:
        for te in es:
            pts.update((te - EDGE / 2, te + EDGE / 2))
    return sorted(pts)


def write_wrdata(name, cols, t_end=T_END):
    """cols: [(name, edges, start)]; one time column (wr_singlescale) with names (wr_vecnames)."""
    ts = sorted(set(grid([c[1] for c in cols])) | {t_end})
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
# fb's edge just past one reference period (design review C9): ref rises at 3.2k ns; fb, with a
# period of 3.2020 ns, rises at 10.5998 ns, just before the phase run's 10.6 ns, and next at
# 13.8018 ns, 2 ps after one reference period more; each falls half its period later
T_LATE = 17.2 * ns
ref_late = []
for k in range(6):
    ref_late += [3.2 * k * ns, (3.2 * k + 1.6) * ns]
fb_late = []
for k in range(-2, 2):
    te = 10.5998 * ns + k * 3.2020 * ns
    fb_late += [te, te + 1.6010 * ns]
write_wrdata("fb_late_wrdata.txt", [("v(ref)", ref_late[1:], 1), ("v(fb)", fb_late, 0)], T_LATE)

# the ring's ck at 5 GHz, rising at 0.1 + 0.2k ns, and fb rising 61.3 ps after its 4th and 20th
# rises (0.7613 and 3.9613 ns: one fb period of 16 ring cycles), falling 1.6 ns later; phi, the
# ring's phase in cycles, a whole number at each ck rise; ckflat never moves (no ck before fb)
T_RING = 4.4 * ns
ck = []
for k in range(21):
    ck += [(0.1 + 0.2 * k) * ns, (0.2 + 0.2 * k) * ns]
fbr = [0.7613 * ns, 2.3613 * ns, 3.9613 * ns]        # rise, fall, rise
write_wrdata("ring_fb_wrdata.txt", [("v(ck)", ck, 0), ("v(fb)", fbr, 0), ("v(ckflat)", [], 0)], T_RING)
with open(os.path.join(HERE, "ring_fb_wrdata.txt")) as f:
    rows = f.read().splitlines()
with open(os.path.join(HERE, "ring_fb_wrdata.txt"), "w") as f:
    f.write(rows[0] + " v(phi)\n")
    for r in rows[1:]:
        t = float(r.split()[0])
        f.write(f"{r} {(t - 0.1 * ns) / (0.2 * ns):.9e}\n")


def write_pwl(name, cols):
    """cols: [(name, [(t, value), ...])], each linear between its points and flat after the last,
    on the union of all points."""
    ts = sorted({t for _, pts in cols for t, _ in pts})

    def at(pts, t):
        for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return pts[-1][1]
    with open(os.path.join(HERE, name), "w") as f:
        f.write(" ".join(["time"] + [c[0] for c in cols]) + "\n")
        for t in ts:
            f.write(" ".join([f"{t:.6e}"] + [f"{at(p, t):.6e}" for _, p in cols]) + "\n")


# DAC currents from power-up (45 uA at rest): i(idac) rings 1.03, 0.985, 1.008 of its rest at 2, 3
# and 4 ns and is at rest from 5 ns: it leaves 1 % of its rest last on its way up through 0.99,
# at 3 + 0.005/0.023 = 3.2174 ns. i(slow) ramps to its rest at 12 ns: 1 % at 11.88 ns.
I_REST = 45e-6
write_pwl("dac_settle_wrdata.txt", [
    ("i(idac)", [(0.0, 0.0), (2 * ns, 1.03 * I_REST), (3 * ns, 0.985 * I_REST), (4 * ns, 1.008 * I_REST),
                 (5 * ns, I_REST), (40 * ns, I_REST)]),
    ("i(slow)", [(0.0, 0.0), (12 * ns, I_REST), (40 * ns, I_REST)]),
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
