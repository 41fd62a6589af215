#!/usr/bin/env python3
"""d_cosim smoke run: the integral path's RTL in ngspice, bridged into kit inverters.

    python3 benches/cosim/smoke.py [--corner tt|ss|ff]

Builds the Icarus image of benches/cosim/luce_ipath_cosim.sv with the product RTL into
build/cosim/, prepares build/cosim/smoke/ (the deck, .spiceinit, corner.sp with the corner's models
and params, kitcells.sp from tools/kitcells.py, stim.sp with one source a logic input made from the
rows of tests/cases/cosim/smoke.vec), runs benches/cosim/smoke.sp in ngspice, and runs the same
wrapper in Icarus alone with the same rows (tb_smoke_ref.sv) as the reference.

Fails (exit status 1) when a tool is missing, a build or a simulation fails or stops short, the
ngspice log holds an error, a code, gear or retimed decision read from the inverters a quarter
period after a rising edge of ref differs from the reference, or a bridged bit that moves in the
reference never moves at the inverter's output. Prints the codes, each bit's transitions and
ngspice's CPU time.
"""
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
OUT = os.path.join(ROOT, "build", "cosim")
RUN = os.path.join(OUT, "smoke")
DECK = os.path.join(ROOT, "benches", "cosim", "smoke.sp")
WRAPPER = os.path.join(ROOT, "benches", "cosim", "luce_ipath_cosim.sv")
REF_TB = os.path.join(ROOT, "benches", "cosim", "tb_smoke_ref.sv")
RTL = [os.path.join(ROOT, "rtl", f) for f in ("luce_accum.sv", "luce_dsm.sv", "luce_ipath.sv")]
IMAGE = "luce_ipath_cosim.vvp"
VEC = os.path.join(ROOT, "tests", "cases", "cosim", "smoke.vec")
# din[1:24] in order: the stimulus sources' node names in the deck (pg, the gear loaded with the
# preset, stays 0 here)
INPUTS = ["rst", "bb", "hold", "ld"] + [f"p{i}" for i in range(16)] + [f"f{i}" for i in range(3)] + ["pg"]

# The specification's corners: process, vdd, temperature, rfac = cfac; wire = 1.
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0),
    "ss": ("SS", 0.665, 125, 1.2),
    "ff": ("FF", 0.735, -40, 0.8),
}
BITS = ["y0", "y1", "y2", "y3", "y4", "y5", "y6", "y7", "ygear", "ybbq"]
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SmokeError(Exception):
    pass


def log(msg):
    print(msg, flush=True)


def run(cmd, cwd, out_file=None):
    res = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if out_file:
        with open(out_file, "w") as fh:
            fh.write(res.stdout + res.stderr)
    if res.returncode != 0:
        raise SmokeError(f"{' '.join(cmd)} failed ({res.returncode}):\n{res.stdout}{res.stderr}")
    return res.stdout


def number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def read_params(path):
    """The deck's numeric .params (tper, tedge, tbb)."""
    params = {}
    with open(path) as fh:
        for raw in fh:
            m = re.match(r"\.param\s+(\w+)\s*=\s*([^\s$]+)", raw, re.I)
            if m:
                params[m.group(1).lower()] = number(m.group(2))
    for name in ("tper", "tedge", "tbb"):
        if name not in params:
            raise SmokeError(f"deck: .param {name} missing")
    return params


def read_rows(path):
    """Stimulus rows: din[1:23] bits (rst_n bb hold load preset[0..15] f_lock[0..2])."""
    rows = []
    with open(path) as fh:
        for n, raw in enumerate(fh, 1):
            line = raw.split("#")[0].split()
            if not line:
                continue
            if len(line) != 6:
                raise SmokeError(f"{path}:{n}: want 6 columns, got {len(line)}")
            try:
                rst, bb, hold, load = (int(x) for x in line[:4])
                preset, flock = int(line[4], 16), int(line[5])
            except ValueError:
                raise SmokeError(f"{path}:{n}: can't read {raw.strip()}")
            if any(v not in (0, 1) for v in (rst, bb, hold, load)) or not 0 <= preset < 65536 \
                    or not 0 <= flock < 8:
                raise SmokeError(f"{path}:{n}: value out of range: {raw.strip()}")
            rows.append([rst, bb, hold, load] + [(preset >> i) & 1 for i in range(16)]
                        + [(flock >> i) & 1 for i in range(3)] + [0])
    if not rows or rows[0][0] != 0:
        raise SmokeError(f"{path}: no rows, or row 0 does not hold rst_n low")
    return rows


def write_stim(path, rows, p, vdd):
    """One PWL source a logic input: row k's value from tbb after rising edge k, tedge edges."""
    tper, tedge, tbb = p["tper"], p["tedge"], p["tbb"]
    with open(path, "w") as fh:
        fh.write(f"* stimulus from {os.path.relpath(VEC, ROOT)}, written by benches/cosim/smoke.py\n")
        fh.write(f".param tstop={(len(rows) + 1) * tper:.6g}\n")
        for j, name in enumerate(INPUTS):
            pts = [(0.0, rows[0][j])]
            for k in range(1, len(rows)):
                if rows[k][j] != rows[k - 1][j]:
                    t = (k + 0.5) * tper + tbb
                    pts += [(t, rows[k - 1][j]), (t + tedge, rows[k][j])]
            pwl = " ".join(f"{t:.6g} {v * vdd:g}" for t, v in pts)
            fh.write(f"V{name} {name} 0 pwl({pwl})\n")


def read_waves(path):
    with open(path) as fh:
        head = fh.readline().split()
        cols = {name: i for i, name in enumerate(head)}
        rows = [[float(x) for x in line.split()] for line in fh if line.strip()]
    want = ["time", "v(ref)"] + [f"v({b})" for b in BITS]
    for name in want:
        if name not in cols:
            raise SmokeError(f"{path}: no column {name} (has {head})")
    if not rows:
        raise SmokeError(f"{path}: no data")
    return {name: [r[cols[name]] for r in rows] for name in want}


def value_at(t, ts, vs, start):
    """Linear interpolation of vs at t; ts ascending; start is a search hint (returned updated)."""
    i = start
    while i + 1 < len(ts) and ts[i + 1] < t:
        i += 1
    if i + 1 >= len(ts):
        raise SmokeError(f"waveform ends before {t:.4g} s")
    t0, t1 = ts[i], ts[i + 1]
    v = vs[i] if t1 == t0 else vs[i] + (vs[i + 1] - vs[i]) * (t - t0) / (t1 - t0)
    return v, i


def crossings(vs, level):
    n, above = 0, vs[0] > level
    for v in vs:
        if (v > level) != above:
            n += 1
            above = not above
    return n


def main(argv):
    corner = "tt"
    if len(argv) == 3 and argv[1] == "--corner" and argv[2] in CORNERS:
        corner = argv[2]
    elif len(argv) != 1:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    proc, vdd, temp, fac = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    for tool in ("iverilog", "vvp", "ngspice"):
        if not shutil.which(tool):
            raise SmokeError(f"{tool} not found")
    models = os.path.join(pdk, "asap7", "models", "ngspice", f"7nm_{proc}.pm")
    osdi = os.path.join(pdk, "asap7", "models", "osdi", "bsimcmg.osdi")
    for f in (models, osdi):
        if not os.path.isfile(f):
            raise SmokeError(f"{f} not found")

    # ---- build: the Icarus image for d_cosim, and the reference ----
    os.makedirs(RUN, exist_ok=True)
    for f in os.listdir(RUN):
        os.remove(os.path.join(RUN, f))
    run(["iverilog", "-g2012", "-Wall", "-s", "luce_ipath_cosim", "-o", os.path.join(OUT, IMAGE),
         WRAPPER] + RTL, ROOT)
    shutil.copy(os.path.join(OUT, IMAGE), os.path.join(RUN, IMAGE))
    run(["iverilog", "-g2012", "-s", "tb_smoke_ref", "-o", os.path.join(RUN, "ref.vvp"),
         REF_TB, WRAPPER] + RTL, ROOT)
    run([sys.executable, os.path.join(ROOT, "tools", "kitcells.py"),
         os.path.join(RUN, "kitcells.sp"), "INVx1_ASAP7_75t_R"], ROOT)
    with open(os.path.join(RUN, "corner.sp"), "w") as fh:
        fh.write(f"* corner {corner}, written by benches/cosim/smoke.py\n"
                 f".include {models}\n"
                 f".param vdd={vdd} rfac={fac} cfac={fac} wire=1.0\n"
                 f".temp {temp}\n")
    with open(os.path.join(RUN, ".spiceinit"), "w") as fh:
        fh.write(f"set num_threads=1\nosdi {osdi}\n")
    shutil.copy(DECK, os.path.join(RUN, "smoke.sp"))

    # ---- stimulus and reference: the same rows in Icarus alone ----
    p = read_params(DECK)
    rows = read_rows(VEC)
    nrow = len(rows)
    write_stim(os.path.join(RUN, "stim.sp"), rows, p, vdd)
    with open(os.path.join(RUN, "rows.mem"), "w") as fh:
        for r in rows:
            fh.write("0" + "".join(str(b) for b in r) + "\n")     # din[0] (ref) made by the tb
    ps = lambda s: int(round(s * 1e12))
    tper, tedge, tbb = p["tper"], p["tedge"], p["tbb"]
    tref0 = tper / 2 + tedge / 2                     # rising edge 0 through vdd/2
    args = {"tper": ps(tper), "tref0": ps(tref0), "tin": ps(tbb + tedge / 2), "nrow": nrow,
            "rows": "rows.mem"}
    out = run(["vvp", "-n", "ref.vvp"] + [f"+{k}={v}" for k, v in args.items()], RUN)
    ref = []
    for line in out.splitlines():
        m = re.fullmatch(r"k (\d+) dac (\d+) gear (\d) bbq (\d)", line.strip())
        if m:
            ref.append(tuple(int(x) for x in m.groups()))
    ncyc = nrow + 1
    if len(ref) != ncyc:
        raise SmokeError(f"reference printed {len(ref)} cycles, want {ncyc}:\n{out}")

    # ---- ngspice with d_cosim ----
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    run(["ngspice", "-b", "-o", "ngspice.log", "smoke.sp"], RUN)
    wall = time.time() - wall
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(os.path.join(RUN, "ngspice.log"), errors="replace") as fh:
        text = fh.read()
    bad = [l for l in text.splitlines()
           if re.search(r"\berror\b|fatal|abort|too small|singular|unknown parameter|"
                        r"could not|can't|cannot|failed", l, re.I)]
    if bad:
        raise SmokeError("ngspice log:\n" + "\n".join(bad[:20]))
    waves = read_waves(os.path.join(RUN, "smoke_waves.txt"))
    ts = waves["time"]
    tstop = ncyc * tper
    if ts[-1] < 0.999 * tstop:
        raise SmokeError(f"transient stopped at {ts[-1]:.4g} s of {tstop:.4g} s")

    # ---- compare each cycle, a quarter period after each rising edge ----
    half = vdd / 2
    fails, rows, hint = 0, [], {b: 0 for b in BITS}
    for k in range(ncyc):
        t = tref0 + k * tper + tper / 4
        level = {}
        for b in BITS:
            v, hint[b] = value_at(t, ts, waves[f"v({b})"], hint[b])
            level[b] = 1 if v > half else 0          # the wrapper inverts, the inverter restores
        code = sum(level[f"y{i}"] << i for i in range(8))
        got = (k, code, level["ygear"], level["ybbq"])
        rows.append(f"  k {k:2d}  dac {code:3d} ref {ref[k][1]:3d}  gear {got[2]} ref {ref[k][2]}"
                    f"  bbq {got[3]} ref {ref[k][3]}")
        if got != ref[k]:
            fails += 1
            rows[-1] += "   MISMATCH"
    log(f"cosim smoke at {corner}: {ncyc} rising edges of ref, codes read from the kit inverters")
    for r in rows:
        log(r)

    # ---- every bridged bit that moves in the reference must move at the inverter ----
    ref_bits = {f"y{i}": [(r[1] >> i) & 1 for r in ref] for i in range(8)}
    ref_bits["ygear"] = [r[2] for r in ref]
    ref_bits["ybbq"] = [r[3] for r in ref]
    for b in BITS:
        want = sum(1 for a, c in zip(ref_bits[b], ref_bits[b][1:]) if a != c)
        seen = crossings(waves[f"v({b})"], half)
        ok = seen >= want and (want == 0 or seen > 0)
        log(f"  {b:6s} transitions at the inverter {seen:3d}, in the reference samples {want:3d}"
            + ("" if ok else "   NEVER MOVED" if seen == 0 else "   TOO FEW"))
        if want == 0:
            log(f"  {b}: does not move in the reference: the stimulus does not exercise it")
            fails += 1
        elif not ok:
            fails += 1
    points = len(ts)
    log(f"ngspice: {points} points to {ts[-1] * 1e9:.2f} ns; CPU {cpu:.1f} s, wall {wall:.1f} s")
    m = re.findall(r"^\s*(Total .*time.*=.*)$", text, re.M | re.I)
    for line in m:
        log(f"ngspice rusage: {line.strip()}")
    log(f"cosim smoke: {fails} failed")
    return 1 if fails else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except SmokeError as err:
        print(f"cosim smoke: FAILED: {err}", file=sys.stderr)
        sys.exit(1)
