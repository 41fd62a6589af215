#!/usr/bin/env python3
"""wire2: every corner bench with wire loads as estimated and doubled, and each row's margin at both

Runs `signoff sim` on every bench of the configuration that has corners (all but the benches in
SKIP, each with its reason) at tt, ss and ff, once with wire = 1 and once with wire = 2, each in its
own folder under --out. With --runs W:DIR (repeatable), the figures at wire W are read from DIR
instead (the folder of a `signoff run` or `signoff sim` of the same tree: DIR/spec/values.csv and
each bench's command.log or run.log; several folders at one wire add up, a bench found in two
fails), and that wire is not run.

Writes OUT/wire2.md: for each row of the limits that these benches feed, its worst figure at wire
1 and 2 over the row's own corners, the limit, the margin in % of the limit at both and its move;
then every figure that each bench printed at each corner, at wire 1 and 2. A missing figure, bench
folder or values file fails the run (exit 1), as does a signoff sim that fails.

usage: tools/wire2.py [--config signoff/luce.toml] [--out build/wire2] [--runs W:DIR ...] [-j 8]
                      [--tables-only]     (the tables from the runs already in OUT)
       tools/wire2.py --corner-config FILE  (only the configuration less its crossing rows)
       tools/wire2.py --selftest
"""
import argparse
import csv
import glob
import math
import os
import re
import subprocess
import sys
import tomllib

CORNERS = ("tt", "ss", "ff")
WIRES = (1.0, 2.0)
SKIP = {
    "bandstep": "one run at tt at 12 C, read by no row (make bandstep)",
    "doe": "its factorial holds wire load as a factor (make doe)",
}
FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+([-+0-9.eEinfa]+)\s*$")   # 'name = number',
                                                                    # a deck's .meas aligned too


class Wire2Error(Exception):
    pass


def say(*a):
    print("wire2:", *a, flush=True)


# --- configuration ------------------------------------------------------------------------------

def load_config(path):
    """(benches, rows): benches with corners in file order; rows are the [[spec]] tables of the
    configuration and its includes, each a dict."""
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    rows = list(cfg.get("spec", []))
    inc = cfg.get("include")
    for p in ([inc] if isinstance(inc, str) else inc or []):
        with open(p, "rb") as f:
            rows = list(tomllib.load(f).get("spec", [])) + rows
    benches = [b["name"] for b in cfg.get("bench", [])
               if "no_corners" not in b and b["name"] not in SKIP]
    return benches, rows


def corner_row(row):
    """A row held at the corners alone (no temperature, supply or passives of its own)."""
    at = row.get("at", {})
    return not any(k in at for k in ("temp", "vdd", "rfac", "cfac"))


def corner_config(text):
    """The configuration's text without its crossing rows ([[spec]] tables whose `at` sets temp,
    vdd, rfac or cfac): signoff sim runs a bench at every row's own settings as well as at the
    corners given, so with them the loop bench alone would run three times at each corner."""
    parts = re.split(r"(?m)^(?=\[)", text)
    keep = []
    for part in parts:
        if part.startswith("[[spec]]"):
            body = part[len("[[spec]]"):]
            try:
                row = tomllib.loads(body)
            except tomllib.TOMLDecodeError as e:
                raise Wire2Error("a [[spec]] table that does not parse: %s" % e)
            if not corner_row(row):
                continue
        keep.append(part)
    return "".join(keep)


# --- what a run left ----------------------------------------------------------------------------

def parse_where(where):
    """'tt wire=2.0' -> ('tt', {'wire': 2.0}); 'ss' -> ('ss', {})."""
    parts = where.split()
    if not parts:
        raise Wire2Error("empty 'where'")
    at = {}
    for p in parts[1:]:
        k, _, v = p.partition("=")
        if not _:
            raise Wire2Error("unparsed 'where': %r" % where)
        at[k] = float(v)
    return parts[0], at


def read_values(path, wire, out=None):
    """values.csv -> {row: {corner: [values]}} for the entries at this wire (an entry with no
    wire of its own is at the corner's wire = 1) and no other setting, added to out if given."""
    if not os.path.exists(path):
        raise Wire2Error("no values file %s" % path)
    out = {} if out is None else out
    with open(path, newline="") as f:
        rd = csv.DictReader(f)
        if rd.fieldnames is None or not {"row", "where", "value"} <= set(rd.fieldnames):
            raise Wire2Error("%s: not a values file (columns %s)" % (path, rd.fieldnames))
        for r in rd:
            corner, at = parse_where(r["where"])
            if set(at) - {"wire"} or abs(at.get("wire", 1.0) - wire) > 1e-9:
                continue
            if r["value"] == "":
                continue
            try:
                v = float(r["value"])
            except ValueError:
                raise Wire2Error("%s: unparsed value %r of row %s" % (path, r["value"], r["row"]))
            out.setdefault(r["row"], {}).setdefault(corner, []).append(v)
    return out


def bench_folder(spec_dirs, bench, corner, wire):
    """The run folder of a bench at a corner and wire, CORNER (wire 1 only) or CORNER_wire_W,
    in one of the spec folders."""
    base = " or ".join(os.path.join(d, bench) for d in spec_dirs)
    hits = []
    for d in [g for sd in spec_dirs for g in glob.glob(os.path.join(sd, bench, corner + "*"))]:
        name = os.path.basename(d)
        if name == corner and wire == 1.0:
            hits.append(d)
        m = re.fullmatch(re.escape(corner) + r"_wire_([0-9.]+)", name)
        if m and abs(float(m.group(1)) - wire) < 1e-9:
            hits.append(d)
    if len(hits) != 1:
        raise Wire2Error("%s at %s, wire %g: %d run folders under %s"
                         % (bench, corner, wire, len(hits), base))
    return hits[0]


def read_figures(folder):
    """Every 'name = number' line of a bench's output (command.log for a command bench, the
    deck's log for a deck); the last of a repeated name."""
    logs = [p for p in (os.path.join(folder, "command.log"), os.path.join(folder, "run.log"))
            if os.path.exists(p)]
    if not logs:
        raise Wire2Error("%s: no command.log or run.log" % folder)
    figs = {}
    with open(logs[0], errors="replace") as f:
        for line in f:
            m = FIG.match(line.strip())
            if m:
                try:
                    figs[m.group(1)] = float(m.group(2))
                except ValueError:
                    continue
    if not figs:
        raise Wire2Error("%s: no figure printed" % logs[0])
    return figs


# --- margins --------------------------------------------------------------------------------------

def worst(row, values):
    """The worst of a row's values against its limit(s): the largest for a max, the smallest for a
    min, the one nearest either end of a range."""
    lo, hi = row.get("min"), row.get("max")
    if not values:
        raise Wire2Error("row %s: no value" % row["name"])
    if lo is not None and hi is not None:
        return min(values, key=lambda v: min(v - lo, hi - v))
    if hi is not None:
        return max(values)
    return min(values)


def margin_pct(row, v):
    """How far v lies inside the row's limit, in % of the limit's size (None for a limit of 0)."""
    lo, hi = row.get("min"), row.get("max")
    ms = []
    if hi is not None:
        ms.append(None if hi == 0 else 100.0 * (hi - v) / abs(hi))
    if lo is not None:
        ms.append(None if lo == 0 else 100.0 * (v - lo) / abs(lo))
    ms = [m for m in ms if m is not None]
    return min(ms) if ms else None


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return "%g to %g" % (lo, hi)
    return ("<= %g" % hi) if hi is not None else (">= %g" % lo)


def row_worsts(rows, benches, vals):
    """[(row, [(value, corner, margin) at wire 1, at wire 2])] for the corner rows that these
    benches feed; vals[wire] = read_values(...)."""
    res = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in benches or not corner_row(row):
            continue
        corners = row.get("corners", list(CORNERS))
        cells = []
        for w in WIRES:
            got = vals[w].get(row["name"], {})
            pairs = [(v, c) for c in corners for v in got.get(c, [])]
            missing = [c for c in corners if c not in got]
            if missing:
                raise Wire2Error("row %s: no value at %s, wire %g"
                                 % (row["name"], ",".join(missing), w))
            v = worst(row, [p[0] for p in pairs])
            c = next(p[1] for p in pairs if p[0] == v)
            cells.append((v, c, margin_pct(row, v)))
        res.append((row, cells))
    return res


def fmt_margin(m):
    return "-" if m is None else "%.1f" % m


def row_table(rows, benches, vals):
    """Lines of the rows' table at wire 1 and 2, with the margin's move."""
    out = ["| row | limit | unit | worst at wire 1 (corner) | margin % | worst at wire 2 (corner) "
           "| margin % | move (points) |", "|---|---|---|---|---|---|---|---|"]
    for row, cells in row_worsts(rows, benches, vals):
        (v1, c1, m1), (v2, c2, m2) = cells
        mv = "" if m1 is None or m2 is None else "%+.1f" % (m2 - m1)
        out.append("| %s%s | %s | %s | %.4g (%s) | %s | %.4g (%s) | %s | %s |"
                   % (row["name"], " (stretch)" if row.get("stretch") else "", limit_text(row),
                      row.get("unit", ""), v1, c1, fmt_margin(m1), v2, c2, fmt_margin(m2), mv))
    return out


def margins_table(rows, benches, vals, thin=20.0):
    """Lines of the margins table (the README's): each row's worst over its corners and both wire
    loads, the limit and the margin; then the rows under `thin` % named."""
    out = ["| row | worst corner | figure | limit | margin % |", "|---|---|---|---|---|"]
    low = []
    for row, cells in row_worsts(rows, benches, vals):
        pick = [(cells[i], w) for i, w in enumerate(WIRES)]
        known = [p for p in pick if p[0][2] is not None]
        (v, c, m), w = min(known, key=lambda p: p[0][2]) if known else pick[0]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        out.append("| %s | %s, wire %g | %.4g %s | %s | %s |"
                   % (name, c, w, v, row.get("unit", ""), limit_text(row), fmt_margin(m)))
        if m is not None and m < thin:
            low.append(name)
    out += ["", "Rows with less than %g %% margin: %s." % (thin, ", ".join(low) if low else "none")]
    return out


def figure_table(bench, figs):
    """figs[wire][corner] = {name: value} -> lines, a figure a line, every corner at both wires."""
    names = []
    for w in WIRES:
        for c in CORNERS:
            for k in figs[w][c]:
                if k not in names:
                    names.append(k)
    head = "| %s | " % bench + " | ".join("%s w1 | %s w2" % (c, c) for c in CORNERS) + " |"
    out = [head, "|---" * (1 + 2 * len(CORNERS)) + "|"]
    for k in names:
        cells = []
        for c in CORNERS:
            for w in WIRES:
                v = figs[w][c].get(k)
                cells.append("-" if v is None else "%.5g" % v)
        out.append("| %s | %s |" % (k, " | ".join(cells)))
    return out


# --- runs -----------------------------------------------------------------------------------------

def sim(config, benches, wire, out, jobs):
    """signoff sim of the benches at the three corners and this wire, on the configuration less
    its crossing rows (corner_config), written beside the run's folder under the same name."""
    cdir = out.rstrip("/") + "-config"
    os.makedirs(cdir, exist_ok=True)
    cfile = os.path.join(cdir, os.path.basename(config))
    with open(config) as f:
        text = corner_config(f.read())
    with open(cfile, "w") as f:
        f.write(text)
    config = cfile
    cmd = ["signoff", "sim", config] + benches + ["--corner", ",".join(CORNERS),
                                                  "--at", "wire=%g" % wire, "-j", str(jobs),
                                                  "--out", out]
    say("running:", " ".join(cmd))
    with open(out.rstrip("/") + ".log", "w") as log:
        rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT)
    say("signoff sim at wire %g returned %d (its output: %s.log)" % (wire, rc, out.rstrip("/")))
    if rc != 0:
        raise Wire2Error("signoff sim at wire %g failed (exit %d)" % (wire, rc))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--config", default="signoff/luce.toml")
    ap.add_argument("--out", default="build/wire2")
    ap.add_argument("--runs", action="append", default=[], metavar="W:DIR",
                    help="figures at wire W from DIR, a signoff run/sim of this tree")
    ap.add_argument("-j", type=int, default=8)
    ap.add_argument("--tables-only", action="store_true")
    ap.add_argument("--selftest", action="store_true")
    ap.add_argument("--corner-config", metavar="FILE",
                    help="only write the configuration less its crossing rows to FILE")
    a = ap.parse_args()
    if a.selftest:
        return selftest()
    if a.corner_config:
        with open(a.config) as f:
            text = corner_config(f.read())
        os.makedirs(os.path.dirname(a.corner_config) or ".", exist_ok=True)
        with open(a.corner_config, "w") as f:
            f.write("# written by tools/wire2.py from %s: its crossing rows left out\n" % a.config + text)
        say("wrote", a.corner_config)
        return 0
    benches, rows = load_config(a.config)
    say("benches with corners:", " ".join(benches), "(left out: %s)"
        % "; ".join("%s, %s" % kv for kv in SKIP.items()))
    spec = {w: [] for w in WIRES}
    for r in a.runs:
        w, _, d = r.partition(":")
        try:
            w = float(w)
        except ValueError:
            raise Wire2Error("--runs %r: not W:DIR" % r)
        if w not in spec or not d:
            raise Wire2Error("--runs %r: wire must be 1 or 2, with a folder" % r)
        spec[w].append(os.path.join(d, "spec"))
        say("wire %g figures from %s" % (w, d))
    for w in WIRES:
        if spec[w]:
            continue
        d = os.path.join(a.out, "wire%g" % w)
        if not a.tables_only:
            os.makedirs(a.out, exist_ok=True)
            sim(a.config, benches, w, d, a.j)
        spec[w] = [os.path.join(d, "spec")]
    say("reading the rows' values and every bench's figures")
    vals = {}
    for w in WIRES:
        vals[w] = {}
        for sd in spec[w]:
            read_values(os.path.join(sd, "values.csv"), w, vals[w])
    lines = ["# Wire loads as estimated (wire 1) and doubled (wire 2)", "",
             "Written by tools/wire2.py from: " + "; ".join(
                 "wire %g: %s" % (w, ", ".join(spec[w])) for w in WIRES), "",
             "## Rows (worst over each row's own corners; margin in % of the limit)", ""]
    lines += row_table(rows, benches, vals)
    lines += ["", "## Margins (worst over each row's corners and both wire loads)", ""]
    lines += margins_table(rows, benches, vals)
    lines += ["", "## Every figure of every bench", ""]
    for b in benches:
        figs = {w: {c: read_figures(bench_folder(spec[w], b, c, w)) for c in CORNERS}
                for w in WIRES}
        lines += figure_table(b, figs) + [""]
    path = os.path.join(a.out, "wire2.md")
    os.makedirs(a.out, exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    say("wrote", path)
    return 0


# --- self-test ------------------------------------------------------------------------------------

def selftest():
    import tempfile
    bad = []

    def check(name, ok):
        print("%s %s" % ("ok  " if ok else "FAIL", name))
        if not ok:
            bad.append(name)

    def raises(name, fn):
        try:
            fn()
        except Wire2Error:
            check(name, True)
            return
        check(name, False)

    rmax = {"name": "r", "max": -35.0}
    rmin = {"name": "r", "min": 5.0}
    rrng = {"name": "r", "min": 5.0, "max": 12.0}
    check("worst of a max is the largest, both orders",
          worst(rmax, [-54.0, -40.0]) == -40.0 and worst(rmax, [-40.0, -54.0]) == -40.0)
    check("worst of a min is the smallest, both orders",
          worst(rmin, [6.0, 9.0]) == 6.0 and worst(rmin, [9.0, 6.0]) == 6.0)
    check("worst of a range is the one nearest an end",
          worst(rrng, [9.5, 6.0]) == 6.0 and worst(rrng, [6.0, 11.5]) == 11.5)
    check("margin of a max, negative limit: -42 against -35 is 20 %",
          abs(margin_pct(rmax, -42.0) - 20.0) < 1e-9)
    check("margin of a min: 6 against 5 is 20 % (not 40, not -20)",
          abs(margin_pct(rmin, 6.0) - 20.0) < 1e-9)
    check("margin of a range takes the nearer end: 11 in 5..12 is 8.33 %",
          abs(margin_pct(rrng, 11.0) - 100.0 / 12) < 1e-9)
    check("a figure over its max has a negative margin",
          margin_pct({"name": "r", "max": 10.0}, 11.0) < 0)
    check("limit 0 has no margin", margin_pct({"name": "r", "max": 0}, 0.0) is None)
    check("where with a wire", parse_where("tt wire=2.0") == ("tt", {"wire": 2.0}))
    raises("garbled where fails", lambda: parse_where("tt wire"))
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "values.csv")
        with open(p, "w") as f:
            f.write("row,where,value,unit,netlist\nspur,tt wire=2.0,-50,dBc,schematic\n"
                    "spur,tt,-52,dBc,schematic\nspur,ss temp=-40 wire=2.0,-1,dBc,schematic\n")
        v2, v1 = read_values(p, 2.0), read_values(p, 1.0)
        check("values at wire 2 only", v2 == {"spur": {"tt": [-50.0]}})
        check("an entry with no wire is wire 1", v1 == {"spur": {"tt": [-52.0]}})
        with open(p, "w") as f:
            f.write("row,where,value\nspur,tt,abc\n")
        raises("an unparsed value fails", lambda: read_values(p, 1.0))
        raises("a missing values file fails", lambda: read_values(os.path.join(d, "no.csv"), 1.0))
        os.makedirs(os.path.join(d, "loop", "tt_wire_2.0"))
        os.makedirs(os.path.join(d, "loop", "tt"))
        check("bench folder at wire 2", bench_folder([d], "loop", "tt", 2.0).endswith("tt_wire_2.0"))
        check("bench folder at wire 1 with no suffix", bench_folder([d], "loop", "tt", 1.0)
              .endswith(os.sep + "tt"))
        raises("no folder fails", lambda: bench_folder([d], "loop", "ss", 1.0))
        raises("a bench in two folders fails", lambda: bench_folder([d, d], "loop", "tt", 2.0))
        raises("a folder with no log fails", lambda: read_figures(os.path.join(d, "loop", "tt")))
        with open(os.path.join(d, "loop", "tt", "command.log"), "w") as f:
            f.write("band 3 f = 4.1 GHz\nspur_dbc = -54.7\npower_mw = 2.44\n"
                    "rise_ps             =  2.30318e+01\nvr_max = 1.9e-03 at=  3.5e-09\n")
        check("figures read, a .meas line too, one with at= not", read_figures(os.path.join(d, "loop", "tt"))
              == {"spur_dbc": -54.7, "power_mw": 2.44, "rise_ps": 23.0318})
        rows = [{"name": "spur", "figure": "loop.spur_dbc", "max": -35.0, "unit": "dBc"},
                {"name": "x", "figure": "loop.x", "max": 1.0, "at": {"temp": -40}}]
        vals = {1.0: {"spur": {"tt": [-52.0], "ss": [-50.0], "ff": [-51.0]}},
                2.0: {"spur": {"tt": [-49.0], "ss": [-48.0], "ff": [-47.0]}}}
        t = row_table(rows, ["loop"], vals)
        check("row table: worst corner and margins, crossing row left out",
              len(t) == 3 and "-50 (ss)" in t[2] and "-47 (ff)" in t[2] and "| 42.9 |" in t[2]
              and "| 34.3 |" in t[2] and "-8.6" in t[2])
        m = margins_table(rows, ["loop"], vals, thin=40.0)
        check("margins table: the worse wire's figure, a thin row named",
              "| spur | ff, wire 2 | -47 dBc | <= -35 | 34.3 |" in m
              and m[-1] == "Rows with less than 40 % margin: spur.")
        vals[2.0]["spur"] = {"tt": [-60.0], "ss": [-61.0], "ff": [-62.0]}
        m = margins_table(rows, ["loop"], vals, thin=40.0)
        check("margins table: wire 1 when it is the worse, none named",
              "| spur | ss, wire 1 | -50 dBc | <= -35 | 42.9 |" in m
              and m[-1].endswith("margin: none."))
        cfg = ('include = "x.toml"\n[[bench]]\nname = "loop"\n\n[[spec]]\nname = "a"\nfigure = "loop.x"\n'
               'max = 1\nat = {wire = [1.0, 2.0]}\n\n[[spec]]\nname = "b"\nfigure = "loop.x"\nmax = 1\n'
               'at = {temp = -40, vdd = 0.735}\n# a comment\n\n[[spec]]\nname = "c"\nfigure = "loop.y"\nmin = 0\n')
        kept = tomllib.loads(corner_config(cfg))
        check("corner config: the crossing row dropped, the others and the bench kept",
              [r["name"] for r in kept["spec"]] == ["a", "c"] and kept["bench"][0]["name"] == "loop"
              and kept["include"] == "x.toml")
        raises("corner config: a garbled row fails", lambda: corner_config(cfg.replace("max = 1\nat", "max = \nat")))
        del vals[2.0]["spur"]["ff"]
        raises("a corner with no value fails", lambda: row_table(rows, ["loop"], vals))
    print("%d failed" % len(bad))
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Wire2Error as e:
        print("wire2: FAIL: %s" % e, file=sys.stderr)
        sys.exit(1)
