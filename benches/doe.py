#!/usr/bin/env python3
"""DOE bench: the ring's range by design-of-experiments-assisted Monte Carlo (make doe; a signoff
command bench, cells ring, dac and bias, that no row reads).

The deck is the ring bench's (benches/ring.py: DECK and Bench, imported): ring, DAC and bias, ck
and ckb loaded by the next stages' input inverters, wire loads 0.5 fF*wire*cfac. One run of the
deck is every band 0..15 at DAC code 0 and 255 (32 transients, Bench.bands): f_low (band 0,
DAC 0), f_high (band 15, DAC 255) and the least overlap of adjacent bands as a share of the band
step (ring.least_overlap).

Factorial (the seed paper on process-variation-aware VCO design, sections V and VI): two levels of
five factors, 2^5 = 32 trials, on the tt models with R and C at nominal (rfac = cfac = 1):
  vdd    supply 0.665 / 0.735 V (0.7 V -5 % / +5 %)
  vtn    NMOS threshold shift: the kit's ff / ss shift against tt (KIT_SHIFT)
  vtp    PMOS threshold shift: the kit's ff / ss shift against tt (KIT_SHIFT)
  temp   -40 / 125 C
  wire   wire loads 1x / 2x
The low level (-) of vtn and vtp is the ff shift, the high level (+) the ss shift, each device
taking its own type's and length's shift as delvtrand (a positive delvtrand lowers |Vt| of NMOS
and PMOS alike, measured by --kit-shifts), added to its mismatch draw. Every device of the ring,
dac and bias subcircuits and the bench's four load inverters gets it; the bias probe nmb
(a bench instrument) gets neither shift nor mismatch.
Five mismatch replicates a trial, each with its own fixed seed (trial t, replicate r:
seed 1 + 5t + r), delvtrand drawn with sigma = 10 mV/sqrt(nfin) on every device as
benches/dacmm.py draws it (with_mismatch, imported). 160 runs of the deck.

Plain Monte Carlo: the same deck with the five factors drawn from a Gaussian each, about the
middle of the factorial's two levels, with the levels at +-2 sigma (the seed paper, section VI),
one draw for all NMOS types and one for all PMOS types (each type's shift at the draw's point
between its own ff and ss shift), untruncated, plus the mismatch draw, from
random.Random(seed), seeds 1001..1160: 160 runs.

Statistics per band at DAC 0 and 255 (the seed paper, section V): mu = mean of the 32 trials'
means, sigma = mean of the 32 trials' replicate sigmas (sample sigma, n - 1), c_v = sigma/mu;
the pooled sample sigma of all 160 runs; each factor's main effect (mean of the runs at + minus
mean of the runs at -, MHz); the plain run's mu and sample sigma and the factorial's error against
them (%). Worst trial: the trial whose worst replicate has the least margin, the margin of a run
being the least of (3.75 GHz - f_low)/3.75 GHz, (f_high - 5.0 GHz)/5.0 GHz and (overlap - 20 %)/20 %,
each in % of its limit; it must cover the band (margin >= 0).

Each run of the deck goes to a pool of DOE_JOBS workers (default 5; --jobs N), each in its own
folder w<k> under $SIGNOFF_DIR, one ngspice thread each. Every finished run is one JSON line of
runs.jsonl there (written as it ends); a run that fails is recorded with its trial, seed and error,
counts in failed_runs, keeps its decks and logs in failed_seed<seed>/ there, and makes the bench
exit 1 after its tables and figures. Tables (markdown)
go to doe_tables.md in $SIGNOFF_DIR; `make doe` copies it and runs.jsonl to build/doe/.

    python3 benches/doe.py                  the bench (signoff sets the environment)
    python3 benches/doe.py --tables FILE    the tables and figures again from a runs.jsonl
    python3 benches/doe.py --kit-shifts     the kit's threshold shifts (DC decks, in $TMPDIR)
    python3 benches/doe.py --selftest       known-answer checks of the arithmetic
Environment: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, PDK_ROOT; DOE_JOBS;
DOE_NPER, the periods measured (NPER; another count only to compare counts);
DOE_ONLY=i,j,... runs only those runs of the plan (0-159 the factorial's, trial-major, 160-319
the plain ones; a trial of the set-up, without statistics);
LUCE_PROGRESS, a file that also gets each finished run's line.
"""
import concurrent.futures
import itertools
import json
import math
import multiprocessing
import os
import random
import re
import resource
import shutil
import statistics
import sys
import tempfile
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import luce_bench as LB  # noqa: E402
import ring as RING  # noqa: E402
from dacmm import subckt, with_mismatch  # noqa: E402
from luce_bench import BenchError  # noqa: E402

# --- the factors ------------------------------------------------------------------------------
FACTORS = ("vdd", "vtn", "vtp", "temp", "wire")
VDD_LEVELS = (0.665, 0.735)          # V: 0.7 V -5 % / +5 %
TEMP_LEVELS = (-40.0, 125.0)         # C: the specification's range
WIRE_LEVELS = (1.0, 2.0)             # wire loads as estimated and doubled
# The kit's threshold shift against tt (mV; + raises |Vt|), by device type and length (l = 20 nm,
# and 42 nm for every longer device), at 25 C, |vds| = 0.7 V, constant current |Id| = 300 nA a
# fin: `python3 benches/doe.py --kit-shifts` on 2026-12-23 (doc/doe.md). The bench measures them
# again at its start and stops if one moved by more than KIT_TOL.
KIT_SHIFT = {
    # (model, l nm): (ff - tt, ss - tt)
    ("nmos_lvt", 20): (-12.89, +15.55), ("nmos_lvt", 42): (-12.52, +14.79),
    ("nmos_slvt", 20): (-12.74, +15.41), ("nmos_slvt", 42): (-12.35, +14.61),
    ("nmos_rvt", 20): (-13.13, +15.77), ("nmos_rvt", 42): (-12.83, +15.10),
    ("pmos_lvt", 20): (-9.75, +10.65), ("pmos_lvt", 42): (-7.94, +8.86),
}
KIT_TOL = 0.02                       # mV
KIT_ITH = 300e-9                     # A a fin: the constant-current threshold's current
KIT_VDS = 0.70                       # V: |vds| of the threshold decks (tt's supply)
KIT_TEMP = 25.0                      # C
KIT_STEP = 0.0005                    # V: the gate sweep's step
DELVT_CHECK = 0.010                  # V: delvtrand of the sign check

# --- the runs ---------------------------------------------------------------------------------
REPLICATES = 5
MC_RUNS = 160
MC_SEED0 = 1001
NPER = 6                             # periods measured a transient after the ring bench's
                                     # SKIP (the ring bench's bands: 2). With the ring bench's
                                     # earlier window (2 dropped, 10 measured), trial 0, seed 1,
                                     # all 32 transients, 6 against 10: largest move +0.030 %
                                     # (band 8, DAC 255), 0.63 of the CPU; 4 moved it +0.056 %
                                     # (the DAC-255 runs settle slowest; doc/doe.md)
JOBS = int(os.environ.get("DOE_JOBS", "5"))
NPER = int(os.environ.get("DOE_NPER", NPER))    # another count only to compare counts
F_LOW_MAX, F_HIGH_MIN, OVERLAP_MIN = RING.F_LOW_MAX, RING.F_HIGH_MIN, 20.0
TABLES = "doe_tables.md"
RUNS = "runs.jsonl"
PROGRESS = os.environ.get("LUCE_PROGRESS")


def log(*a):
    LB.log(*a)
    if PROGRESS:
        with open(PROGRESS, "a") as f:
            print(*a, file=f)


# --- design and levels (tested by --selftest) -------------------------------------------------

def design():
    """The 2^5 full factorial in standard order: row t has factor j at +1 when bit j of t is
    set (vdd the fastest-changing column), else -1."""
    return [tuple(1 if (t >> j) & 1 else -1 for j in range(len(FACTORS))) for t in range(32)]


def kit_shift(model, l_nm, level):
    """The threshold shift (V, + raises |Vt|) of a device type at a level: -1 the ff shift, +1
    the ss shift, and between them linearly (the plain run's draws: 0 is the middle)."""
    key = (model, 20 if l_nm <= 20 else 42)
    if key not in KIT_SHIFT:
        raise BenchError("no kit shift for %s l=%gn" % (model, l_nm))
    ff, ss = KIT_SHIFT[key]
    return 1e-3 * ((ss + ff) / 2 + level * (ss - ff) / 2)


def levels(x):
    """Factor values for coded levels x (5 numbers, -1 and +1 the factorial's levels; a plain
    run's draws are Gaussian with sigma 1/2): vdd V, vtn and vtp coded, temp C, wire."""
    def at(lv, c):
        return (lv[0] + lv[1]) / 2 + c * (lv[1] - lv[0]) / 2
    return {"vdd": at(VDD_LEVELS, x[0]), "vtn": x[1], "vtp": x[2],
            "temp": at(TEMP_LEVELS, x[3]), "wire": at(WIRE_LEVELS, x[4])}


def delvt_of(vtn, vtp):
    """shift() for with_mismatch: a device line's words -> delvtrand (V) of the process shift.
    A positive delvtrand lowers |Vt| of NMOS and PMOS (--kit-shifts checks it), so a shift that
    raises |Vt| enters with its sign turned."""
    def shift(w):
        model = next((x.lower() for x in w if re.fullmatch(r"(?i)[np]mos_\w+", x)), None)
        m = next((re.fullmatch(r"(?i)l=([0-9.]+)n", x) for x in w
                  if re.fullmatch(r"(?i)l=([0-9.]+)n", x)), None)
        if model is None or m is None:
            raise BenchError("device line without a model or l=...n: %s" % " ".join(w))
        lvl = vtn if model.startswith("n") else vtp
        return -kit_shift(model, float(m.group(1)), lvl)
    return shift


def plan():
    """Every run: the factorial's 32 trials x REPLICATES, then MC_RUNS plain runs. Each a dict:
    kind, trial (factorial) or index (plain), rep, seed, x (coded levels)."""
    runs = []
    for t, x in enumerate(design()):
        for r in range(REPLICATES):
            runs.append({"kind": "fact", "trial": t, "rep": r, "seed": 1 + REPLICATES * t + r,
                         "x": list(x)})
    for i in range(MC_RUNS):
        seed = MC_SEED0 + i
        rng = random.Random(seed)
        runs.append({"kind": "mc", "index": i, "seed": seed,
                     "x": [rng.gauss(0.0, 0.5) for _ in FACTORS]})
    return runs


# --- statistics (tested by --selftest) --------------------------------------------------------

def run_margin(f_low, f_high, overlap):
    """The least margin of a run, in % of its limit (negative: missed), and which one."""
    m = {"f_low": 100 * (F_LOW_MAX - f_low) / F_LOW_MAX,
         "f_high": 100 * (f_high - F_HIGH_MIN) / F_HIGH_MIN,
         "overlap": 100 * (overlap - OVERLAP_MIN) / OVERLAP_MIN}
    k = min(m, key=m.get)
    return m[k], k


def worst_trial(fact):
    """fact: {trial: [run records]}. The trial whose worst replicate has the least margin:
    (trial, its worst run, margin %, which limit)."""
    best = None
    for t in sorted(fact):
        for r in fact[t]:
            m, k = run_margin(r["f_low"], r["f_high"], r["overlap"])
            if best is None or m < best[2]:
                best = (t, r, m, k)
    if best is None:
        raise BenchError("no factorial run to choose a worst trial from")
    return best


def main_effect(rows, j):
    """rows: (coded levels, value). Mean of the values at +1 of factor j minus the mean at -1."""
    hi = [v for x, v in rows if x[j] > 0]
    lo = [v for x, v in rows if x[j] < 0]
    if not hi or not lo:
        raise BenchError("factor %s has runs at only one level" % FACTORS[j])
    return statistics.fmean(hi) - statistics.fmean(lo)


def doe_stats(trials):
    """trials: {trial: [values of its replicates]}. The seed paper's estimate: mu = mean of the
    trials' means, sigma = mean of the trials' sample sigmas; c_v = sigma/mu; and the pooled
    sample sigma of every value."""
    means, sigmas, every = [], [], []
    for t in sorted(trials):
        v = trials[t]
        if len(v) < 2:
            raise BenchError("trial %d has %d replicate(s): no sigma" % (t, len(v)))
        means.append(statistics.fmean(v))
        sigmas.append(statistics.stdev(v))
        every += v
    mu, sigma = statistics.fmean(means), statistics.fmean(sigmas)
    return {"mu": mu, "sigma": sigma, "cv": sigma / mu, "pooled": statistics.stdev(every)}


def check_record(rec):
    """A run's record from runs.jsonl, with every figure that the statistics read; a missing,
    non-finite or out-of-order figure raises."""
    need = ("kind", "seed", "x", "ok")
    for k in need:
        if k not in rec:
            raise BenchError("run record without %s: %r" % (k, str(rec)[:120]))
    if rec["kind"] not in ("fact", "mc") or len(rec["x"]) != len(FACTORS):
        raise BenchError("run record of unknown kind or levels: %r" % str(rec)[:120])
    if rec["kind"] == "fact" and not ("trial" in rec and "rep" in rec):
        raise BenchError("factorial run record without trial and rep: %r" % str(rec)[:120])
    if not rec["ok"]:
        if not rec.get("why"):
            raise BenchError("failed run record without its reason: %r" % str(rec)[:120])
        return rec
    for k in ("f0", "f255"):
        v = rec.get(k)
        if not isinstance(v, list) or len(v) != 16:
            raise BenchError("run record (seed %s): %s is not 16 figures" % (rec["seed"], k))
        if not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0 for f in v):
            raise BenchError("run record (seed %s): %s holds a non-finite or non-positive figure"
                             % (rec["seed"], k))
    rec["f_low"], rec["f_high"] = rec["f0"][0], rec["f255"][15]
    rec["overlap"] = RING.least_overlap(rec["f0"], rec["f255"])
    return rec


def read_runs(path):
    """runs.jsonl: one JSON object a line; a garbled line raises."""
    out = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            try:
                rec = json.loads(line)
            except ValueError:
                raise BenchError("%s:%d: unparsed line %r" % (path, n, line[:80]))
            if not isinstance(rec, dict):
                raise BenchError("%s:%d: not a run record" % (path, n))
            out.append(check_record(rec))
    if not out:
        raise BenchError("%s: no runs" % path)
    return out


def analyse(recs):
    """Tables (markdown text) and figures (name, value) from the run records."""
    ok = [r for r in recs if r["ok"]]
    bad = [r for r in recs if not r["ok"]]
    fact = {}
    for r in ok:
        if r["kind"] == "fact":
            fact.setdefault(r["trial"], []).append(r)
    mc = [r for r in ok if r["kind"] == "mc"]
    if not fact:
        raise BenchError("no factorial run recorded")
    cols = [(k, c) for k in range(16) for c in (0, 255)]

    def val(r, k, c):
        return r["f0" if c == 0 else "f255"][k]
    st, eff, mcs = {}, {}, {}
    rows_all = [r for t in fact for r in fact[t]]
    for k, c in cols:
        st[k, c] = doe_stats({t: [val(r, k, c) for r in fact[t]] for t in fact})
        rows = [(r["x"], val(r, k, c)) for r in rows_all]
        eff[k, c] = [1e3 * main_effect(rows, j) for j in range(len(FACTORS))]
        if len(mc) >= 2:
            v = [val(r, k, c) for r in mc]
            mcs[k, c] = (statistics.fmean(v), statistics.stdev(v))
    wt, wr, wm, wk = worst_trial(fact)
    lv = levels(wr["x"])
    figs = []
    md = []
    md.append("# DOE-assisted Monte Carlo of the ring core (generated by benches/doe.py)\n")
    md.append("%d runs recorded of the plan's %d: %d factorial (%d trials with a run that "
              "finished), %d plain; %d failed.\n"
              % (len(recs), len(plan()), sum(1 for r in recs if r["kind"] == "fact"), len(fact),
                 sum(1 for r in recs if r["kind"] == "mc"), len(bad)))
    md.append("## Frequency per band: factorial estimate (mu, sigma, c_v) and pooled sigma\n")
    md.append("| band | DAC 0: mu (GHz) | sigma (MHz) | c_v | pooled sigma (MHz) "
              "| DAC 255: mu (GHz) | sigma (MHz) | c_v | pooled sigma (MHz) |")
    md.append("|---|---|---|---|---|---|---|---|---|")
    for k in range(16):
        a, b = st[k, 0], st[k, 255]
        md.append("| %d | %.4f | %.1f | %.4f | %.1f | %.4f | %.1f | %.4f | %.1f |"
                  % (k, a["mu"], 1e3 * a["sigma"], a["cv"], 1e3 * a["pooled"],
                     b["mu"], 1e3 * b["sigma"], b["cv"], 1e3 * b["pooled"]))
    md.append("\n## Main effects (MHz): mean at + minus mean at -\n")
    md.append("Levels: vdd 0.665/0.735 V; vtn, vtp the kit's ff/ss shift; temp -40/125 C; "
              "wire 1/2.\n")
    if len(fact) < 32:
        md.append("Only %d of the 32 trials ran: the set is not balanced, and each main effect "
                  "below mixes in the other factors.\n" % len(fact))
    ovrows = [(r["x"], r["overlap"]) for r in rows_all]
    ov_eff = [main_effect(ovrows, j) for j in range(len(FACTORS))]
    md.append("Least overlap of adjacent bands (% of a step, points): "
              + ", ".join("%s %+.1f" % (f, e) for f, e in zip(FACTORS, ov_eff)) + ".\n")
    md.append("| band | DAC | " + " | ".join(FACTORS) + " |")
    md.append("|---|---|" + "---|" * len(FACTORS))
    for k, c in cols:
        md.append("| %d | %d | " % (k, c) + " | ".join("%+.1f" % e for e in eff[k, c]) + " |")
    md.append("\n## Plain Monte Carlo (%d runs) and the factorial estimate's error\n" % len(mc))
    if not mcs:
        md.append("Too few plain runs recorded to compare.\n")
    md.append("| band | DAC | MC mu (GHz) | MC sigma (MHz) | MC c_v | DOE mu error (%) "
              "| DOE sigma error (%) | pooled sigma error (%) |")
    md.append("|---|---|---|---|---|---|---|---|")
    errs_mu, errs_sig = [], []
    for k, c in cols:
        if not mcs:
            break
        m, s = mcs[k, c]
        e_mu = 100 * (st[k, c]["mu"] - m) / m
        e_sig = 100 * (st[k, c]["sigma"] - s) / s
        e_pool = 100 * (st[k, c]["pooled"] - s) / s
        errs_mu.append(e_mu)
        errs_sig.append(e_sig)
        md.append("| %d | %d | %.4f | %.1f | %.4f | %+.2f | %+.1f | %+.1f |"
                  % (k, c, m, 1e3 * s, s / m, e_mu, e_sig, e_pool))
    md.append("\n## Trials: levels, mean and worst replicate\n")
    md.append("| trial | vdd (V) | vtn | vtp | temp (C) | wire | runs | f_low mean (GHz) "
              "| f_high mean (GHz) | overlap mean (%) | worst margin (%) | limit |")
    md.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
    sign = {1: "ss", -1: "ff"}
    for t in sorted(fact):
        rs = fact[t]
        x = rs[0]["x"]
        lvt = levels(x)
        ms = [run_margin(r["f_low"], r["f_high"], r["overlap"]) for r in rs]
        m = min(ms)
        md.append("| %d | %.3f | %s | %s | %.0f | %.0f | %d | %.4f | %.4f | %.1f | %.1f | %s |"
                  % (t, lvt["vdd"], sign[x[1]], sign[x[2]], lvt["temp"], lvt["wire"], len(rs),
                     statistics.fmean(r["f_low"] for r in rs),
                     statistics.fmean(r["f_high"] for r in rs),
                     statistics.fmean(r["overlap"] for r in rs), m[0], m[1]))
    md.append("\n## Least overlap of each adjacent band pair over the factorial's runs\n")
    md.append("| bands | least overlap (%) | trial | seed |")
    md.append("|---|---|---|---|")
    for k in range(15):
        def ov(r):
            return 100 * (r["f255"][k] - r["f0"][k + 1]) / (r["f0"][k + 1] - r["f0"][k])
        r = min(rows_all, key=ov)
        md.append("| %d-%d | %.1f | %d | %d |" % (k, k + 1, ov(r), r["trial"], r["seed"]))
    md.append("\n## Worst trial\n")
    md.append("Trial %d (vdd %.3f V, vtn %s, vtp %s, %.0f C, wire %.0fx), seed %d: f_low %.4f GHz, "
              "f_high %.4f GHz, overlap %.1f %%; least margin %.1f %% of the %s limit; %s.\n"
              % (wt, lv["vdd"], sign[wr["x"][1]], sign[wr["x"][2]], lv["temp"], lv["wire"],
                 wr["seed"], wr["f_low"], wr["f_high"], wr["overlap"], wm, wk,
                 "covers the band" if wm >= 0 else "DOES NOT cover the band"))
    if bad:
        md.append("\n## Failed runs\n")
        md.append("| kind | trial/index | seed | why |")
        md.append("|---|---|---|---|")
        for r in bad:
            md.append("| %s | %s | %d | %s |" % (r["kind"], r.get("trial", r.get("index")),
                                               r["seed"], r["why"].replace("|", "/")))
    cpu = [r["cpu_s"] for r in ok if "cpu_s" in r]
    if cpu:
        md.append("\nngspice CPU: %.0f s over %d runs (%.1f s a run of the deck).\n"
                  % (sum(cpu), len(cpu), statistics.fmean(cpu)))
    for name, (k, c) in (("f_low", (0, 0)), ("f_high", (15, 255))):
        s = st[k, c]
        figs += [(name + "_mu_ghz", s["mu"]), (name + "_sigma_mhz", 1e3 * s["sigma"]),
                 (name + "_cv", s["cv"]), (name + "_pooled_sigma_mhz", 1e3 * s["pooled"])]
        if mcs:
            figs += [(name + "_mc_mu_ghz", mcs[k, c][0]), (name + "_mc_sigma_mhz", 1e3 * mcs[k, c][1])]
        figs += [("%s_effect_%s_mhz" % (name, f), e) for f, e in zip(FACTORS, eff[k, c])]
    figs += [("overlap_effect_%s_pct" % f, e) for f, e in zip(FACTORS, ov_eff)]
    figs += [("worst_trial", wt), ("worst_seed", wr["seed"]), ("worst_margin_pct", wm),
             ("worst_f_low_ghz", wr["f_low"]), ("worst_f_high_ghz", wr["f_high"]),
             ("worst_overlap_pct", wr["overlap"]), ("worst_vdd_v", lv["vdd"]),
             ("worst_vtn_level", wr["x"][1]), ("worst_vtp_level", wr["x"][2]),
             ("worst_temp_c", lv["temp"]), ("worst_wire", lv["wire"]),
             ("covers", 1 if wm >= 0 else 0)]
    if mcs:
        figs += [("mu_err_max_pct", max(errs_mu, key=abs)),
                 ("sigma_err_max_pct", max(errs_sig, key=abs)),
                 ("mu_err_mean_abs_pct", statistics.fmean(abs(e) for e in errs_mu)),
                 ("sigma_err_mean_abs_pct", statistics.fmean(abs(e) for e in errs_sig))]
    figs += [("runs", len(recs)), ("failed_runs", len(bad))]
    if cpu:
        figs += [("cpu_s", sum(cpu)), ("cpu_per_run_s", statistics.fmean(cpu))]
    return "\n".join(md) + "\n", figs


# --- the kit's threshold shifts ----------------------------------------------------------------

KIT_DEVICES = [("nmos_lvt", 20), ("nmos_lvt", 42), ("nmos_slvt", 20), ("nmos_slvt", 42),
               ("nmos_rvt", 20), ("nmos_rvt", 42), ("pmos_lvt", 20), ("pmos_lvt", 42)]


def kit_deck(corner, out):
    """DC deck: every type of KIT_DEVICES at nfin=1 and |vds| = KIT_VDS, its |vgs| swept from 0
    to KIT_VDS; and nmos_lvt and pmos_lvt at l=42n with delvtrand = +DELVT_CHECK."""
    devs = KIT_DEVICES + [("nmos_lvt", 42, DELVT_CHECK), ("pmos_lvt", 42, DELVT_CHECK)]
    lines = ["* kit threshold shifts: constant-current threshold at %s" % corner,
             ".include %s/asap7/models/ngspice/7nm_%s.pm" % (LB.PDK, corner.upper()),
             ".temp %g" % KIT_TEMP,
             "vg g 0 0", "vs vs 0 %g" % KIT_VDS,
             "* the PMOS gate sits |vgs| under the source",
             "egp gp 0 vs g 1"]
    vecs = []
    for i, d in enumerate(devs):
        model, l = d[0], d[1]
        extra = " delvtrand=%g" % d[2] if len(d) > 2 else ""
        if model.startswith("n"):
            lines += ["vd%d d%d 0 %g" % (i, i, KIT_VDS),
                      "N%d d%d g 0 0 %s nfin=1 l=%dn%s" % (i, i, model, l, extra)]
        else:
            lines += ["vd%d d%d 0 0" % (i, i),
                      "N%d d%d gp vs vs %s nfin=1 l=%dn%s" % (i, i, model, l, extra)]
        vecs.append("i(vd%d)" % i)
    lines += [".control", "dc vg 0 %g %g" % (KIT_VDS, KIT_STEP),
              "wrdata %s %s" % (out, " ".join(vecs)), ".endc", ".end", ""]
    return "\n".join(lines), len(devs)


def threshold(vg, i, ith=KIT_ITH):
    """The gate voltage where |i| first reaches ith, linearly interpolated."""
    for k in range(1, len(vg)):
        a, b = abs(i[k - 1]), abs(i[k])
        if a < ith <= b:
            return vg[k - 1] + (ith - a) * (vg[k] - vg[k - 1]) / (b - a)
    raise BenchError("current never reaches %.3g A" % ith)


def measure_kit(folder):
    """Thresholds (V) of each device of kit_deck at tt, ss and ff: {corner: [vt...]}."""
    LB.spiceinit(folder)
    vt = {}
    for corner in ("tt", "ss", "ff"):
        deck, n = kit_deck(corner, "kit_%s.dat" % corner)
        LB.run(folder, "kit_%s" % corner, deck)
        t, cols = RING.read_wrdata(os.path.join(folder, "kit_%s.dat" % corner), n)
        vt[corner] = [threshold(t, c) for c in cols]
    return vt


def kit_shifts(folder):
    """The shifts (mV) {(model, l): (ff - tt, ss - tt)} and the delvtrand check: the threshold
    change (mV) of nmos_lvt and pmos_lvt l=42n at tt for delvtrand = +DELVT_CHECK."""
    vt = measure_kit(folder)
    n = len(KIT_DEVICES)
    sh = {d: (1e3 * (vt["ff"][i] - vt["tt"][i]), 1e3 * (vt["ss"][i] - vt["tt"][i]))
          for i, d in enumerate(KIT_DEVICES)}
    sign = {"nmos_lvt": 1e3 * (vt["tt"][n] - vt["tt"][KIT_DEVICES.index(("nmos_lvt", 42))]),
            "pmos_lvt": 1e3 * (vt["tt"][n + 1] - vt["tt"][KIT_DEVICES.index(("pmos_lvt", 42))])}
    return sh, sign, vt


def check_kit(folder):
    """The kit's shifts measured again against KIT_SHIFT, and delvtrand's sign: raises if either
    moved."""
    sh, sign, _ = kit_shifts(folder)
    for d, (ff, ss) in sh.items():
        if abs(ff - KIT_SHIFT[d][0]) > KIT_TOL or abs(ss - KIT_SHIFT[d][1]) > KIT_TOL:
            raise BenchError("kit shift of %s l=%dn is now ff %+.2f, ss %+.2f mV, not %+.1f, %+.1f"
                             % (d[0], d[1], ff, ss, *KIT_SHIFT[d]))
    for m, dv in sign.items():
        if abs(dv + 1e3 * DELVT_CHECK) > 0.5:
            raise BenchError("delvtrand = +%g mV moves %s's |Vt| by %+.2f mV, not -%g"
                             % (1e3 * DELVT_CHECK, m, dv, 1e3 * DELVT_CHECK))
    return sh, sign


# --- one run of the deck ----------------------------------------------------------------------

LOADS = re.compile(r"(?m)^(nl[pn][12]\s.*)$")    # the bench's load inverters in ring.DECK


def bench_deck(rng, shift):
    """ring.DECK with delvtrand on its four load inverters (mismatch and shift); the probe nmb,
    an instrument, keeps none."""
    found = LOADS.findall(RING.DECK)
    if len(found) != 4:
        raise BenchError("ring.DECK has %d load inverters, 4 expected" % len(found))
    new, n = with_mismatch(found, "", rng, shift)
    it = iter(new)
    return LOADS.sub(lambda m: next(it), RING.DECK), n


def header_for(header, vdd0, folder, lv):
    """A copy of the corner's header at the run's vdd, temperature and wire."""
    with open(header) as f:
        text = f.read()
    m = re.search(r"(?m)^\.temp\s+(\S+)\s*$", text)
    if not m:
        raise BenchError("header %s: no .temp line" % header)
    path, vdd, temp = LB.header_variant(header, vdd0, folder, "doe", lv["vdd"] - vdd0,
                                        lv["temp"] - float(m.group(1)))
    with open(path) as f:
        text = f.read()
    text, n = re.subn(r"(?m)^\.param\s+wire\s*=\s*\S+\s*$", ".param wire=%.6g" % lv["wire"], text)
    if n != 1:
        raise BenchError("header %s: no single '.param wire=' line" % header)
    with open(path, "w") as f:
        f.write(text)
    return path, float("%.6g" % vdd)                 # as header_variant wrote it


_WORKER = {}


def worker_init(slots):
    _WORKER["dir"] = os.path.join(os.environ["SIGNOFF_DIR"], "w%d" % slots.get())
    os.makedirs(_WORKER["dir"], exist_ok=True)


def one_run(job):
    """One run of the deck at a job's levels and seed, in this worker's folder: its record."""
    folder = _WORKER["dir"]
    rec = {k: job[k] for k in job}
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    try:
        env = LB.Env()
        lv = levels(job["x"])
        rec["levels"] = lv
        rng = random.Random(job["seed"])
        if job["kind"] == "mc":
            for _ in FACTORS:                        # the factors' draws come first (plan())
                rng.gauss(0.0, 0.5)
        shift = delvt_of(lv["vtn"], lv["vtp"])
        with open(env.netlist) as f:
            net = f.read()
        subs, ndev = [], 0
        for cell in ("ring", "dac", "bias"):
            lines = subckt(net, cell)
            new, n = with_mismatch(lines, cell, rng, shift)
            if n != sum(1 for s in lines if s.split()[0][0] in "Nn"):
                raise BenchError("%s: %d of its devices drawn" % (cell, n))
            subs += new
            ndev += n
        netlist = os.path.join(folder, "cells_mm.sp")
        with open(netlist, "w") as f:
            f.write("* ring, dac and bias with this run's delvtrand (benches/doe.py)\n")
            f.write("\n".join(subs) + "\n")
        deck, nl = bench_deck(rng, shift)
        header, vdd = header_for(env.header, env.vdd, folder, lv)
        b = RING.Bench(folder=folder, header=header, netlist=netlist, vdd=vdd, deck=deck,
                       nper=NPER)
        f0, f255, _, _, _ = b.bands(quiet=True)
        rec.update(ok=True, f0=f0, f255=f255, devices=ndev + nl)
    except BenchError as e:
        rec.update(ok=False, why=str(e))
    except Exception as e:                           # a crash is a failed run, never a skip
        rec.update(ok=False, why="%s: %s" % (type(e).__name__, e))
    if not rec["ok"]:                                # keep its decks and logs: the next run
        keep = os.path.join(os.path.dirname(folder), "failed_seed%d" % job["seed"])
        os.makedirs(keep, exist_ok=True)             # in this folder overwrites them
        for fn in os.listdir(folder):
            if fn.endswith((".sp", ".log", ".spice")):
                shutil.copy(os.path.join(folder, fn), keep)
        rec["kept"] = os.path.basename(keep)
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    rec["cpu_s"] = (c1.ru_utime + c1.ru_stime) - (c0.ru_utime + c0.ru_stime)
    rec["wall_s"] = time.time() - t0
    rec["worker"] = os.path.basename(folder)
    return rec


def describe(rec):
    who = ("trial %2d rep %d" % (rec["trial"], rec["rep"]) if rec["kind"] == "fact"
           else "plain %3d" % rec["index"])
    if not rec["ok"]:
        return "%s seed %4d FAILED: %s" % (who, rec["seed"], rec["why"])
    ov = RING.least_overlap(rec["f0"], rec["f255"])
    return ("%s seed %4d  f_low %.4f  f_high %.4f GHz  overlap %.1f %%  cpu %.0f s"
            % (who, rec["seed"], rec["f0"][0], rec["f255"][15], ov, rec["cpu_s"]))


def main():
    env = LB.Env()
    if env.process != "tt" or env.rfac != 1 or env.cfac != 1:
        raise BenchError("the factorial runs on the tt models with rfac = cfac = 1, not %s "
                         "(rfac %g, cfac %g)" % (env.process, env.rfac, env.cfac))
    log("doe: the kit's threshold shifts, measured again against KIT_SHIFT")
    kdir = os.path.join(env.dir, "kit")
    os.makedirs(kdir, exist_ok=True)
    sh, sign = check_kit(kdir)
    for d, (ff, ss) in sh.items():
        log("doe: %s l=%dn: ff %+.2f mV, ss %+.2f mV" % (d[0], d[1], ff, ss))
    jobs = plan()
    only = os.environ.get("DOE_ONLY")
    if only:
        try:
            jobs = [jobs[int(i)] for i in only.split(",")]
        except (ValueError, IndexError):
            raise BenchError("DOE_ONLY=%s: not a list of run indices 0..%d" % (only, len(jobs) - 1))
    log("doe: %d runs of the deck, %d workers, %d periods a transient" % (len(jobs), JOBS, NPER))
    out = os.path.join(env.dir, RUNS)
    open(out, "w").close()
    recs = []
    t0 = time.time()
    ctx = multiprocessing.get_context("fork")
    slots = ctx.Queue()
    for k in range(JOBS):
        slots.put(k)
    with concurrent.futures.ProcessPoolExecutor(JOBS, mp_context=ctx, initializer=worker_init,
                                                initargs=(slots,)) as pool:
        for rec in pool.map(one_run, jobs):
            with open(out, "a") as f:
                f.write(json.dumps(rec) + "\n")
            recs.append(check_record(rec))
            log("doe: %3d/%d %s  (%.0f min)" % (len(recs), len(jobs), describe(rec),
                                                 (time.time() - t0) / 60))
    if only:
        bad = sum(1 for r in recs if not r["ok"])
        log("doe: DOE_ONLY=%s: %d runs, %d failed; no statistics from a partial set" % (only, len(recs), bad))
        LB.figures({"runs": len(recs), "failed_runs": bad,
                    "cpu_s": sum(r["cpu_s"] for r in recs)})
        return 1 if bad else 0
    md, figs = analyse(recs)
    with open(os.path.join(env.dir, TABLES), "w") as f:
        f.write(md)
    log("doe: tables in %s" % os.path.join(env.dir, TABLES))
    figs = [("kit_%s_l%d_%s_mv" % (d[0], d[1], c), v) for d, p in sh.items()
            for c, v in zip(("ff", "ss"), p)] + figs
    LB.figures(dict(figs))
    return 1 if any(not r["ok"] for r in recs) else 0


def tables_from(path):
    """Tables and figures from a recorded run; exit 1 when a run failed or the plan's runs are
    not all there (a partial set: its tables say how many ran)."""
    recs = read_runs(path)
    md, figs = analyse(recs)
    sys.stdout.write(md)
    LB.figures(dict(figs))
    if len(recs) < len(plan()):
        log("doe: %d of the plan's %d runs recorded" % (len(recs), len(plan())))
        return 1
    return 1 if any(not r["ok"] for r in recs) else 0


# --- self-test ----------------------------------------------------------------------------------

def selftest():
    T = LB.SelfTest()
    d = design()
    T.check("design: 32 unique rows", lambda: len(d) == 32 and len(set(d)) == 32)
    T.check("design: each factor balanced 16/16",
            lambda: all(sum(1 for x in d if x[j] > 0) == 16 and sum(1 for x in d if x[j] < 0) == 16
                        for j in range(5)))
    T.check("design: columns orthogonal",
            lambda: all(sum(x[i] * x[j] for x in d) == 0
                        for i, j in itertools.combinations(range(5), 2)))
    # a made-up response: 4 GHz + 30 MHz*vdd - 70 MHz*temp (coded), the other factors none
    rows = [(x, 4.0 + 0.030 * x[0] - 0.070 * x[3]) for x in d]
    T.check("main effect of vdd: +60 MHz", lambda: abs(1e3 * main_effect(rows, 0) - 60) < 1e-9)
    T.check("main effect of temp: -140 MHz", lambda: abs(1e3 * main_effect(rows, 3) + 140) < 1e-9)
    T.check("main effect of wire: 0", lambda: abs(main_effect(rows, 4)) < 1e-12)
    T.check("one-level factor fails",
            lambda: T.raises(lambda: main_effect([(x, 1.0) for x in d if x[1] > 0], 1)))
    # replicates m - a, m, m, m, m + a: sample sigma a/sqrt(2); a = 10*sqrt(2) MHz in 16 trials,
    # 30*sqrt(2) in the other 16: sigma = 20 MHz; means 4.0 and 5.0 GHz: mu = 4.5, c_v = 0.02/4.5
    trials = {}
    for t in range(32):
        m, a = (4.0, 0.010 * math.sqrt(2)) if t < 16 else (5.0, 0.030 * math.sqrt(2))
        trials[t] = [m - a, m, m, m, m + a]
    s = doe_stats(trials)
    T.check("mu = mean of the trials' means: 4.5 GHz", lambda: abs(s["mu"] - 4.5) < 1e-12)
    T.check("sigma = mean of the trials' sigmas: 20 MHz", lambda: abs(s["sigma"] - 0.020) < 1e-12)
    T.check("c_v = 0.020/4.5", lambda: abs(s["cv"] - 0.020 / 4.5) < 1e-12)
    # pooled: 160 values about 4.5; squares: per trial 2*a^2 + 5*0.25
    ss = 16 * (2 * 0.0002 + 1.25) + 16 * (2 * 0.0018 + 1.25)
    T.check("pooled sigma over every value", lambda: abs(s["pooled"] - math.sqrt(ss / 159)) < 1e-12)
    T.check("a trial of one replicate fails", lambda: T.raises(lambda: doe_stats({0: [1.0]})))
    # worst trial: trial A's worst run misses f_high by less than trial B's misses f_low; B's mean
    # is better than A's, but its worst replicate is worse; either order of the trials and runs
    def rec(flo, fhi, seed):
        """A run whose bands start at flo, 0.2 GHz apart, overlapping by 50 %; band 15 at 255 fhi."""
        a = [flo + 0.2 * k for k in range(16)]
        b = [f + 0.3 for f in a]
        b[15] = fhi
        return check_record({"kind": "fact", "trial": 0, "rep": 0, "seed": seed,
                             "x": [1] * 5, "ok": True, "f0": a, "f255": b})
    A = [rec(3.0, 5.50, 1), rec(3.0, 5.05, 2)]      # worst replicate: f_high 1 % over 5.0 GHz
    C = [rec(3.0, 5.80, 5), rec(3.0, 4.95, 6)]      # worst replicate: f_high 1 % under
    for order in ((A, C), (C, A)):
        w = worst_trial(dict(enumerate(order)))
        T.check("worst trial: the one whose replicate misses f_high, order %s"
                % ("A C" if order[0] is A else "C A"),
                lambda w=w, i=order.index(C): w[0] == i and w[1]["seed"] == 6
                and w[3] == "f_high" and abs(w[2] + 1.0) < 1e-9)
    A2 = [rec(3.0, 5.50, 1), rec(3.0, 5.10, 2)]     # worst: f_high 2 % over
    B = [rec(2.4, 5.80, 3), rec(3.7125, 5.80, 4)]   # better mean, worst: f_low 1 % under 3.75
    for order in ((A2, B), (B, A2)):
        w = worst_trial(dict(enumerate(order)))
        T.check("worst trial: f_low 1 %% before f_high 2 %%, order %s"
                % ("A B" if order[0] is A2 else "B A"),
                lambda w=w, i=order.index(B): w[0] == i and w[1]["seed"] == 4
                and w[3] == "f_low" and abs(w[2] - 1.0) < 1e-9)
    low = rec(3.0, 5.8, 7)
    low["f255"][7] = low["f0"][8] + 0.2 * 0.15      # bands 7-8 overlap by 15 %
    low = check_record(low)
    w = worst_trial({0: A2, 1: [low]})
    T.check("worst trial: overlap 15 % (-25 % of its limit) is the least margin",
            lambda: w[0] == 1 and w[3] == "overlap" and abs(w[2] + 25.0) < 1e-9)
    f0 = [2.5 + 0.2 * k for k in range(16)]
    f255 = [f + 0.3 for f in f0]
    # run records: missing and garbled figures fail
    good = {"kind": "mc", "index": 0, "seed": 1001, "x": [0.1] * 5, "ok": True,
            "f0": list(f0), "f255": list(f255)}
    T.check("a whole record passes", lambda: check_record(dict(good))["overlap"] > 49.9)
    for label, mod in (("missing f255", lambda r: r.pop("f255")),
                       ("15 figures", lambda r: r["f0"].pop()),
                       ("nan figure", lambda r: r["f0"].__setitem__(3, float("nan"))),
                       ("text figure", lambda r: r["f255"].__setitem__(3, "4.1")),
                       ("zero figure", lambda r: r["f0"].__setitem__(3, 0.0)),
                       ("missing seed", lambda r: r.pop("seed")),
                       ("failed without reason", lambda r: r.__setitem__("ok", False)),
                       ("bands out of order", lambda r: r["f0"].__setitem__(5, 1.0))):
        r = json.loads(json.dumps(good))
        mod(r)
        T.check("record with %s fails" % label, lambda r=r: T.raises(lambda: check_record(r)))
    path = os.path.join(tempfile.gettempdir(), "doe_selftest_%d.jsonl" % os.getpid())
    with open(path, "w") as f:
        f.write(json.dumps(good) + "\n" + json.dumps(good)[:-9] + "\n")
    T.check("garbled runs line fails", lambda: T.raises(lambda: read_runs(path)))
    with open(path, "w") as f:
        f.write("\n")
    T.check("empty runs file fails", lambda: T.raises(lambda: read_runs(path)))
    os.remove(path)
    # levels and shifts
    lv = levels([-1, -1, 1, 1, -1])
    T.check("levels: vdd 0.665, temp 125, wire 1",
            lambda: abs(lv["vdd"] - 0.665) < 1e-12 and lv["temp"] == 125 and lv["wire"] == 1)
    T.check("plain draw at 0: vdd 0.7, temp 42.5, wire 1.5",
            lambda: (lambda v: abs(v["vdd"] - 0.7) < 1e-12 and abs(v["temp"] - 42.5) < 1e-12
                     and abs(v["wire"] - 1.5) < 1e-12)(levels([0] * 5)))
    sh = delvt_of(1, -1)
    T.check("ss NMOS l=20n: delvtrand = -(ss shift)",
            lambda: abs(sh("Nn1 a b c d nmos_slvt nfin=4 l=20n".split()) + 1e-3 * KIT_SHIFT[("nmos_slvt", 20)][1]) < 1e-12)
    T.check("ff PMOS l=84n takes the 42 nm shift: delvtrand = -(ff shift) > 0",
            lambda: abs(sh("Np4 a b c d pmos_lvt nfin=1 l=84n".split()) + 1e-3 * KIT_SHIFT[("pmos_lvt", 42)][0]) < 1e-12
            and sh("Np4 a b c d pmos_lvt nfin=1 l=84n".split()) > 0)
    T.check("unknown device type fails",
            lambda: T.raises(lambda: sh("Nx a b c d nmos_hvt nfin=1 l=20n".split())))
    deck, n = bench_deck(random.Random(3), sh)
    T.check("load inverters drawn, probe left out",
            lambda: n == 4 and len(re.findall(r"(?m)^nl[pn][12]\s.*delvtrand=", deck)) == 4
            and "delvtrand" not in next(l for l in deck.splitlines() if l.startswith("nmb")))
    p = plan()
    T.check("plan: 160 factorial runs, 160 plain, seeds unique",
            lambda: sum(1 for r in p if r["kind"] == "fact") == 160
            and sum(1 for r in p if r["kind"] == "mc") == 160 and len({r["seed"] for r in p}) == 320)
    xs = [r["x"] for r in p if r["kind"] == "mc"]
    T.check("plan: plain draws have sigma near 1/2 (levels at 2 sigma)",
            lambda: all(0.4 < statistics.stdev(x[j] for x in xs) < 0.6 for j in range(5)))
    vg = [k * 0.001 for k in range(701)]
    ids = [1e-9 * math.exp((v - 0.2) / 0.03) * 300 for v in vg]     # 300 nA at 0.2 V
    T.check("threshold at 300 nA: 0.2 V", lambda: abs(threshold(vg, ids) - 0.2) < 2e-5)
    T.check("a current that never reaches it fails",
            lambda: T.raises(lambda: threshold(vg, [1e-9] * len(vg))))
    return T.result()


if __name__ == "__main__":
    args = sys.argv[1:]
    try:
        if args == ["--selftest"]:
            sys.exit(selftest())
        if len(args) == 2 and args[0] == "--tables":
            sys.exit(tables_from(args[1]))
        if args == ["--kit-shifts"]:
            d = tempfile.mkdtemp(prefix="doe_kit_")
            sh, sign, vt = kit_shifts(d)
            for i, dev in enumerate(KIT_DEVICES):
                print("%-9s l=%dn: Vt tt %.4f V, ff - tt %+.2f mV, ss - tt %+.2f mV"
                      % (dev[0], dev[1], vt["tt"][i], *sh[dev]))
            for m, dv in sign.items():
                print("%s l=42n at tt, delvtrand = +%g mV: Vt moves %+.2f mV"
                      % (m, 1e3 * DELVT_CHECK, dv))
            print("decks and logs in %s" % d)
            sys.exit(0)
        if args and args[0] == "--jobs" and len(args) == 2:
            JOBS = int(args[1])
        elif args:
            raise BenchError("usage: doe.py [--jobs N] | --tables FILE | --kit-shifts | --selftest")
        sys.exit(main())
    except BenchError as e:
        log("doe bench failed: %s" % e)
        sys.exit(1)
