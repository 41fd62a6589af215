#!/usr/bin/env python3
"""Agreement bench: the loop model against the transistors at one corner (a signoff command bench).

1. The blocks that a step run started in lock reads, measured through $SIGNOFF_NETLIST at this
   corner (benches/model.py, measure_step): the ring at the band whose DAC reach holds 5.0 GHz
   nearest mid-code (a band search from band 10) at codes 0, 128 and 255, and Kvp and its
   curvature at the code nearest 5.0 GHz; the DAC's DC table; the pump, the PFD and the pump's
   net charge; the StrongARM's flip point; the dividers; Rref. They go to a step file of the
   model's parameters (format 1: the DC table is the DAC axis; '-' for the bands not run), which
   `luce_model step` reads. The bandwidth, jitter and lock-time blocks are the model bench's, not
   this bench's.
2. The start: that band and the whole DAC code whose table frequency lies nearest 5.0 GHz (fraction
   0, so that the delta-sigma holds its reset state).
3. One transistor run of the corner's whole loop (every block transistors, the integral path's
   RTL in d_cosim; benches/loop.py's deck), held open at the start (F = 7, the gear loaded with the
   preset; trim 8; the pump idle) until T_SETTLED, when the bias, the pump's replica loop and the
   DAC have settled from power-up, and on to T_STOP, where ngspice pauses: the bench (at_stop, run
   by ngspice through `shell`) reads the ring's frequency over T_SETTLED..T_STOP (at rest: its two
   halves within REST_LSB of the table's LSB; vbref still within 1 mV) and fb's last edge, and
   sets the reference and the loop's controls for the rest of the run (`alter` of their pwl
   sources, then `resume`): the loop closes half a cycle before reference edge 0, whose detector
   edge lies the StrongARM's flip point (sabb_flip_s) before fb's edge; from edge 0 on the
   reference runs at the ring's frequency over 16, so that the loop starts in lock at the held
   code (the ring at the start code lies up to a few LSB off 5.0 GHz: 0.36 at tt and 1.72 at ss on
   2026-12-24, against the model's table; the held-open check runs and the code's secant steps
   that used to bring it within half an LSB are gone, and the model gets the same reference);
   from edge 1 on the reference is 50 ps earlier (phase step) for N_PHASE cycles, and from edge
   N_PHASE + 1 on (that edge on time) its frequency 0.1 % higher (frequency step) for N_FREQ
   cycles. The reference before the pause is the plain 312.5 MHz; every source keeps its past. At the loop bench's
   maximum step (2 ps); a run that ngspice stops fails the bench, with the time, step and node of
   the stop in the log; no run is repeated at a finer step.
4. `luce_model step` replays the same from the same state (band, acc, trim, and f_hz = the ring's
   frequency that the run measured; the step file's f_ref_hz is the run's reference, rewritten
   after the run): the phase step, then the frequency step from index N_PHASE;
   also with the DAC's LSB 5 % smaller and larger (--lsb-vary; design review B2).

Compared, on the phase error fb - ref at the detector for each reference cycle after the step
(transistors: meas phase; model: its err_ps_K; index 0 is edge 1), the loop's response (design
review C8), not the injected step:
- peak_err_pct, phase step: the peak (signed, largest |err|) of its cycles from index 1 on, the
  cycles after the pump and the DAC have acted on the step (index 0, the step itself, is printed,
  not compared);
- peak_err_pct, frequency step: its peak over its N_FREQ cycles;
- settle_err_pct: the phase step's settling into +-5 ps of each run's own final mean (its last
  N_FINAL phase-step cycles; design review B2), from edge 1 to where the deviation crosses the
  band's edge for the last time, linear between the last cycle outside and the first inside for
  good (so within the 3.2 ns cycle). settle_quantum_ns is the figure's resolution: what a change of
  E_RES (1 fs, the resolution the errors are read to) in either of those two errors moves it by,
  the larger run's.
Each is |model - transistors| / |transistors| * 100. Settling into +-2 ps is printed where both
runs reach it; the model's own settle_ns and its LSB +-5 % figures count whole cycles.

Prints only 'name = number' on stdout, after every run has succeeded: peak_err_pct twice (phase
step, then frequency step), settle_err_pct, the raw figures of both (peaks, the injected step,
settling and its quantum, final means), the model's settling with its LSB moved +-5 %, the start,
and the CPU of each part (the blocks, the transistor run, the whole bench). The blocks' figures go
to the log. The run's folder keeps agree_trace.txt: the start and the transistors' errors (the
self-test's recorded case is a copy, tests/cases/agree/).
Exits non-zero when a run fails or a measurement can't be made (never settles, too few cycles,
an unparsed line, a logic bit that moved unlike its bridge, the gear leaving F = 7, a ring not at
rest at the pause).
`python3 benches/agree.py --selftest` checks the start's table arithmetic, the reference edges and
the pwl that continues a source's past, the reading of the model's output, the comparison and its
interpolation on known answers, and on the recorded transistor run at tt (tests/cases/agree/): the
model as fitted within the 20 % limit, the model with its pump current at 0.4x (icp_up_a and
icp_dn_a scaled in a copy of the parameter file) outside it.
"""
import json
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import luce_bench as lb                  # noqa: E402
from luce_bench import BenchError, log   # noqa: E402
import loop as L                         # noqa: E402

MODEL = os.path.join(lb.ROOT, "build", "model", "luce_model")
T_REF = L.T_REF
F_TARGET = L.F_TARGET
RATIO = 16                               # fb's period: 16 ring periods (ratio 16)
PHASE_STEP = 50e-12                      # reference edges this much earlier from edge 1 on
FREQ_STEP = 1e-3                         # reference frequency x (1 + this) after the phase step
N_PHASE = 18                             # cycles of the phase step: settling into +-5 ps of the
                                         # final mean of its cycles 14..17 took 10.2 (model 9.8)
                                         # cycles at tt and 10.8 (10.6) at ss (this bench's runs of
                                         # 2026-12-24): 3 cycles' margin before that window
N_FINAL = 4                              # cycles of the phase step's final mean (14..17)
N_FREQ = 12                              # cycles of the frequency step: its error came within
                                         # 5 ps of its plateau by cycle 5 at tt and ss (the same
                                         # runs), so these hold the rise and the plateau's first 7
                                         # cycles; its peak is read over them
SETTLE_TOL = 5e-12
SETTLE_TOL2 = 2e-12
E_RES = 1e-15                            # the per-cycle errors' resolution as read here: the
                                         # model prints 6 significant digits (1 fs under 100 ps),
                                         # meas 9; the settling figure's quantum is taken from it
LIMIT_PCT = 20.0                         # the specification's limit of model_peak and model_settle
                                         # (the self-test's 0.4x pump must exceed it)
CASES = os.path.join(lb.ROOT, "tests", "cases", "agree")
TRACE = "agree_trace.txt"                # in the run's folder: the start and the transistors' errors
T_SETTLED = 16e-9                        # held open until then, the ring's frequency measured
                                         # from here: the pump's replica loop and vbref settle
                                         # from power-up by about 8.5 ns at tt (the loop bench's
                                         # 9 ns) but at ss vbref was still 12 mV high at 9 ns and
                                         # within 0.1 mV of its rest from 14 ns (this bench's
                                         # check run at ss, 2026-12-22)
W_FREQ = 1.6e-9                          # the ring's frequency over at least this after T_SETTLED
                                         # (8 periods; a period's mean is read to about 1e-5)
STOP_PHASE = 0.8                         # the pause, in a reference cycle: the plain reference
                                         # is low there (its fall lies near half-way)
CLOSE_GAP = 0.1e-9                       # the loop closes at least this after the pause
REST_LSB = 0.1                           # the ring at rest at the pause: its frequency over the
                                         # two halves of T_SETTLED..T_STOP within this of an LSB
VBREF_TOL = 1e-3                         # V: vbref at rest: its mean over the ns before
                                         # T_SETTLED and before T_STOP within this
MAX_OFF_LSB = 5.0                        # the ring at the start code within this of 5.0 GHz (the
                                         # loop deck's ring ran 0.36 LSB fast of the model's table
                                         # at tt and 1.72 at ss, 2026-12-24): a gross miss fails
NAME = "steps"                           # the transistor run's files: steps.sp, .log, .raw, .vcd


def t_stop_plan():
    """The pause: the first STOP_PHASE of a reference cycle at least W_FREQ after T_SETTLED."""
    k = math.ceil((T_SETTLED + W_FREQ) / T_REF - STOP_PHASE)
    return (k + STOP_PHASE) * T_REF


def read_keys(path, words=()):
    """A `key = numbers` file (the model's parameter file, a trace) as {key: [numbers]}, the keys in
    words kept as one word each, a '-' (not measured) as None; comments after '#'. An unreadable
    line or a non-number raises."""
    out = {}
    try:
        with open(path) as f:
            lines = f.readlines()
    except OSError as e:
        raise BenchError(f"{path}: {e.strerror}")
    for n, line in enumerate(lines, 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        m = re.fullmatch(r"(\w+)\s*=\s*(.+)", line)
        if not m:
            raise BenchError(f"{path}:{n}: unreadable line")
        k, v = m.groups()
        if k in words:
            out[k] = v.strip()
            continue
        try:
            out[k] = [None if x == "-" else float(x) for x in v.split()]
        except ValueError:
            raise BenchError(f"{path}:{n}: {k} holds a non-number")
    return out


def read_params(path, band=None):
    """The model's parameter file as {key: [numbers]} (the corner's name kept as a word); the keys
    this bench reads must be there, the ring's at `band` (or at every band) measured."""
    out = read_keys(path, ("corner",))
    for k, n in (("ring_f0_hz", 16), ("ring_f128_hz", 16), ("ring_f255_hz", 16), ("dac_table", 256),
                 ("sabb_flip_s", 1)):
        if len(out.get(k, [])) != n:
            raise BenchError(f"{path}: {k} wants {n} values")
        vals = out[k] if band is None or n != 16 else [out[k][band]]
        if any(x is None for x in vals):
            raise BenchError(f"{path}: {k} has a band not measured" + ("" if band is None else f" ({band})"))
    return out


def table_freq(P, band, code):
    """The ring's frequency at (band, code) from the parameter file's table: the parabola through
    codes 0, 128 and 255 in the DAC axis (dac_table), which is what moves the ring."""
    x, x1 = P["dac_table"][code], P["dac_table"][128]
    f0, f1, f2 = P["ring_f0_hz"][band], P["ring_f128_hz"][band], P["ring_f255_hz"][band]
    # Lagrange through (0, f0), (x1, f1), (1, f2)
    return (f0 * (x - x1) * (x - 1) / (x1 * 1.0) + f1 * x * (x - 1) / (x1 * (x1 - 1))
            + f2 * x * (x - x1) / (1.0 - x1))


def start_code(P, band):
    """(code, lsb_hz): the whole code whose table frequency at `band` lies nearest 5.0 GHz, and the
    table's LSB there. A band whose reach does not hold 5.0 GHz raises."""
    lo, hi = P["ring_f0_hz"][band], P["ring_f255_hz"][band]
    if not lo < F_TARGET < hi:
        raise BenchError(f"band {band} reaches {lo/1e9:.4f}..{hi/1e9:.4f} GHz, not 5.0 GHz")
    c = min(range(256), key=lambda k: abs(table_freq(P, band, k) - F_TARGET))
    lsb = (table_freq(P, band, min(255, c + 1)) - table_freq(P, band, max(0, c - 1))) / (min(255, c + 1) - max(0, c - 1))
    if not lsb > 0:
        raise BenchError(f"the table's DAC LSB at band {band}, code {c} is not positive")
    return c, lsb


STOP = re.compile(r"(?i)timestep too small; time = ([-+0-9.eE]+), timestep = ([-+0-9.eE]+)"
                  r"(?:: trouble with node \"?([^\"\s]+))?")


def stop_cause(name, log_path):
    """A stop of ngspice's step control in the bench's words: when, the step it reached, the node."""
    try:
        with open(log_path) as f:
            m = STOP.search(f.read())
    except OSError:
        m = None
    if not m:
        return f"{name}: ngspice stopped on a too small time step ({name}.log)"
    t, dt, node = m.groups()
    return (f"{name}: ngspice stopped on a too small time step at {float(t)*1e9:.4f} ns (step {float(dt):.3g} s"
            + (f", node {node}" if node else "") + f"; {name}.log): the bench fails, no run is repeated")


def settle_index(errs, tol):
    return L.settle_index(errs, tol, N_FINAL)


def peak(errs):
    return max(errs, key=abs)


# --- the reference and the controls after the pause ---------------------------------------------

def step_rises(s0, t_ref):
    """The reference's rising edges from edge 0 (s0) on, at the period t_ref (the lock's): edges
    1..N_PHASE + 1 PHASE_STEP earlier than that period puts them; from edge N_PHASE + 2 on
    (N_FREQ - 1 more) at the period over 1 + FREQ_STEP, so that edge N_PHASE + 1 (index N_PHASE) is
    the frequency step's first, on time. N_PHASE + N_FREQ + 1 edges in all."""
    rises = [s0] + [s0 + k * t_ref - PHASE_STEP for k in range(1, N_PHASE + 2)]
    last = rises[-1]
    rises += [last + k * t_ref / (1 + FREQ_STEP) for k in range(1, N_FREQ)]
    return rises


def edge0(t_fb, flip, d_ref, t_pause):
    """(s0, k0): edge 0 of the source, whose detector edge (d_ref after it) lies flip before fb's
    edge t_fb, and the index of the last plain edge k0 - 1 before it (edges k * T_REF, k < k0): the
    cycle before edge 0 is shortened, to no less than half a period less 50 ps, and starts before
    the pause or after it."""
    s0 = t_fb - flip - d_ref
    k0 = round(s0 / T_REF)
    if s0 - k0 * T_REF < -T_REF / 2 + 50e-12:
        k0 -= 1
    if s0 <= t_pause or k0 < 1:
        raise BenchError(f"edge 0 at {s0*1e9:.4f} ns does not come after the pause at {t_pause*1e9:.4f} ns")
    return s0, k0


def parse_pwl(text, vdd):
    """The points of a deck's `pwl(...)` (continuation lines joined), {vdd} read as vdd: [(t, v)]."""
    words = text.replace("{vdd}", repr(vdd)).split()
    if len(words) % 2:
        raise BenchError("a pwl with an odd count of numbers")
    try:
        pts = [(float(words[i]), float(words[i + 1])) for i in range(0, len(words), 2)]
    except ValueError:
        raise BenchError("a pwl with a non-number")
    if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise BenchError("a pwl whose times do not increase")
    return pts


def deck_pwl(deck, source):
    """The points of `source pos neg pwl(...)` in a deck, as the text inside the parentheses."""
    m = re.search(rf"(?ms)^{re.escape(source)}\s+\S+\s+\S+\s+pwl\((.*?)\)\s*$", deck)
    if not m:
        raise BenchError(f"the deck has no pwl source {source}")
    return " ".join(l.lstrip("+ ") for l in m.group(1).splitlines())


def continued_pwl(past, t_pause, rises, vdd, step, edge=20e-12):
    """A reference pwl that keeps the points of `past` before t_pause (where it must stand low, off
    its corners by 2 ps at least: the source's past is not changed) and then rises at each time of
    `rises` (each after t_pause), 20 ps edges, falling about half-way to the next (L.fall_start)."""
    keep = [p for p in past if p[0] < t_pause]
    later = [p for p in past if p[0] >= t_pause]
    low = keep and keep[-1][1] == 0.0 and (not later or later[0][1] == 0.0)
    if not low or keep[-1][0] > t_pause - 2e-12 or (later and later[0][0] < t_pause + 2e-12):
        raise BenchError(f"the reference does not stand low at the pause ({t_pause*1e9:.4f} ns)")
    if rises[0] <= t_pause + 2e-12:
        raise BenchError("a rising edge before the pause")
    pts = list(keep)
    for k, r in enumerate(rises):
        nxt = rises[k + 1] if k + 1 < len(rises) else r + T_REF
        tf = L.fall_start(r + edge, nxt, step, edge)
        pts += [(r, 0.0), (r + edge, vdd), (tf, vdd), (tf + edge, 0.0)]
    if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise BenchError("the continued reference's times do not increase")
    return pts


def pwl_vector(pts):
    return "[ " + " ".join(f"{t:.13e} {v:.6g}" for t, v in pts) + " ]"


def crossings(t, v, level):
    """Rising crossings of v through level, linearly interpolated."""
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if a < 0 <= b:
            out.append(t[k - 1] + (t[k] - t[k - 1]) * a / (a - b))
    return out


def read_wrdata(path, names):
    """wrdata with wr_vecnames and wr_singlescale: time and the named columns. A missing column, a
    short or non-finite row raises."""
    try:
        with open(path) as f:
            head = f.readline().split()
            rows = [l.split() for l in f if l.strip()]
    except OSError as e:
        raise BenchError(f"{path}: {e.strerror}")
    if not head or head[0].lower() != "time" or any(n not in head for n in names):
        raise BenchError(f"{path}: columns {head}, {names} wanted")
    idx = [head.index(n) for n in names]
    t, cols = [], [[] for _ in names]
    for r in rows:
        if len(r) != len(head):
            raise BenchError(f"{path}: a row of {len(r)} values")
        vals = [float(x) for x in r]
        if not all(math.isfinite(x) for x in vals):
            raise BenchError(f"{path}: a non-finite value")
        t.append(vals[0])
        for c, i in zip(cols, idx):
            c.append(vals[i])
    return t, cols


def mean_over(t, v, a, b):
    """The time average of v over [a, b] (trapezoids on the samples inside)."""
    pts = [(x, y) for x, y in zip(t, v) if a <= x <= b]
    if len(pts) < 2:
        raise BenchError(f"no samples over {a*1e9:.3f}..{b*1e9:.3f} ns")
    s = sum((q[0] - p[0]) * (p[1] + q[1]) / 2 for p, q in zip(pts, pts[1:]))
    return s / (pts[-1][0] - pts[0][0])


def period_over(edges, a, b):
    """The mean period of the rising edges inside [a, b] (first to last)."""
    e = [x for x in edges if a <= x <= b]
    if len(e) < 3:
        raise BenchError(f"{len(e)} edges over {a*1e9:.3f}..{b*1e9:.3f} ns")
    return (e[-1] - e[0]) / (len(e) - 1)


def plan_after_pause(t, ref, fb, out, vbref, vdd, plan):
    """What the bench sets at the pause, from the run's data up to it (read_wrdata's columns): the
    ring at rest (its frequency over the two halves of T_SETTLED..t_pause within REST_LSB of the
    table's LSB, vbref within VBREF_TOL), its frequency f, fb's next edge t_fb after the pause
    that leaves CLOSE_GAP before closing half a cycle before it, ref's delay d_ref from the source
    to the detector (the last plain edge before the pause), edge 0 and the rises after the pause.
    plan: t_pause, flip, lsb_hz. Returns a dict of them (s), raising where the ring is not at rest."""
    h = vdd / 2
    tp = plan["t_pause"]
    e_out, e_fb, e_ref = crossings(t, out, h), crossings(t, fb, h), crossings(t, ref, h)
    mid = (T_SETTLED + tp) / 2
    p1, p2 = period_over(e_out, T_SETTLED, mid), period_over(e_out, mid, tp)
    f = 1 / period_over(e_out, T_SETTLED, tp)
    drift = abs(1 / p2 - 1 / p1) / plan["lsb_hz"]
    if drift > REST_LSB:
        raise BenchError(f"the ring moved {drift:.3f} LSB between the two halves of "
                         f"{T_SETTLED*1e9:.1f}..{tp*1e9:.3f} ns: not at rest at the pause")
    vb = [mean_over(t, vbref, a - 1e-9, a) for a in (T_SETTLED, tp)]
    if abs(vb[1] - vb[0]) > VBREF_TOL:
        raise BenchError(f"vbref still moves after {T_SETTLED*1e9:.0f} ns ({vb[0]*1e3:.1f} mV, then "
                         f"{vb[1]*1e3:.1f} mV): the start would not be at rest")
    fb_last = [x for x in e_fb if x < tp]
    if not fb_last:
        raise BenchError("no fb edge before the pause")
    t_fb, t_fb_per = fb_last[-1], RATIO / f
    while t_fb - T_REF / 2 < tp + CLOSE_GAP:
        t_fb += t_fb_per
    k_last = math.floor((tp - 0.1e-9) / T_REF)
    seen = [x for x in e_ref if k_last * T_REF < x < tp]
    if not seen:
        raise BenchError(f"no reference edge at the detector after the source's edge at {k_last*T_REF*1e9:.2f} ns")
    d_ref = seen[0] - k_last * T_REF
    s0, k0 = edge0(t_fb, plan["flip"], d_ref, tp)
    off = (f - F_TARGET) / plan["lsb_hz"]
    if abs(off) > MAX_OFF_LSB:
        raise BenchError(f"the ring runs {off:+.2f} LSB off 5.0 GHz at the start code: more than {MAX_OFF_LSB} "
                         "LSB, not the start the table chose")
    t_lock = RATIO / f                    # the reference's period from edge 0 on: in lock at the start
    plain = [k * T_REF for k in range(k0) if k * T_REF > tp]
    rises = plain + step_rises(s0, t_lock)
    t_close = t_fb - T_REF / 2
    t_end = rises[-1] + d_ref + T_REF / 2 + 0.05e-9
    return {"f_hz": f, "off_lsb": off, "t_ref": t_lock, "drift_lsb": drift, "vbref_v": vb, "t_fb": t_fb,
            "d_ref": d_ref, "s0": s0, "k0": k0, "t_close": t_close, "t_end": t_end, "rises": rises}


def at_stop(plan_path):
    """Run by ngspice at the pause (`shell`): reads the plan (JSON: t_pause, flip, lsb_hz, vdd,
    step, and the file names), the run's data up to the pause, writes the ngspice script that sets
    the reference, open and hold for the rest of the run (alter of their pwl), stops the run at its
    end and writes the record (JSON) for the bench. On a failure the script quits ngspice with
    exit 3 and the record holds the reason."""
    with open(plan_path) as f:
        plan = json.load(f)
    script, record = plan["script"], plan["record"]
    try:
        t, (ref, fb, out, vbref) = read_wrdata(plan["data"], ["v(ref)", "v(fb)", "v(out)", "v(xl.vbref)"])
        a = plan_after_pause(t, ref, fb, out, vbref, plan["vdd"], plan)
        vdd = plan["vdd"]
        pts = continued_pwl(parse_pwl(plan["ref_pwl"], vdd), plan["t_pause"], a["rises"], vdd, plan["step"])
        ctl = [(0.0, vdd), (a["t_close"], vdd), (a["t_close"] + 20e-12, 0.0)]
        lines = ["*ng_script",
                 "* the agree bench at the pause: the reference and the loop's controls from here on",
                 f"alter @vrefs[pwl] = {pwl_vector(pts)}",
                 f"alter @vopens[pwl] = {pwl_vector(ctl)}",
                 f"alter @vhold[pwl] = {pwl_vector(ctl)}",
                 f"set agree_end = {a['t_end']:.6e}",
                 "echo agree: the run goes on to its end"]
        a["ok"] = True
    except (BenchError, OSError, ValueError, KeyError) as ex:
        lines = ["*ng_script", f"echo agree: at the pause: {str(ex).replace(chr(10), ' ')}", "quit 3"]
        a = {"ok": False, "reason": str(ex)}
    with open(record, "w") as f:
        json.dump(a, f)
    with open(script, "w") as f:
        f.write("\n".join(lines) + "\n")
    return 0 if a["ok"] else 1


def paused_deck(deck, t_pause, t_end_max, vdd, plan_name):
    """The loop deck with the pause: wrdata of ref, fb, out and vbref at t_pause, the bench's script
    (at_stop, through the plan file), the script it writes sourced (it sets the sources and the
    variable agree_end), the pause replaced by a stop at agree_end, then resume. t_end_max is the
    tran's stop, past the latest end the pause can set."""
    tran = re.search(r"(?m)^tran 1p (\S+) 0 (\S+)( uic)?$", deck)
    if not tran:
        raise BenchError("the loop deck has no tran line of the expected form")
    ctl = "\n".join([
        "set wr_vecnames", "set wr_singlescale",
        f"stop when time > {t_pause:.6e}",
        f"tran 1p {t_end_max*1e9:.4f}n 0 {tran.group(2)}{tran.group(3) or ''}",
        f"wrdata {NAME}_pause.dat v(ref) v(fb) v(out) v(xl.vbref)",
        f"shell {sys.executable} {plan_name}_at_stop.py",
        f"source {NAME}_resume.ngs",
        "delete all",
        "stop when time > $agree_end",      # a stop set inside the sourced script is not kept
        "resume"])
    return deck.replace(tran.group(0), ctl)


PAUSE_LINE = "doAnalyses: pause requested"   # ngspice's line at each pause (stop when ...)


def run_paused(folder, name, deck):
    """A deck that pauses twice (at the pause and at its end), as luce_bench.run runs a deck: NAME.sp
    and NAME.log in folder; an error line, an abort or a non-zero exit voids the run. ngspice's own
    line at a pause (PAUSE_LINE, which names doAnalyses) is the one bad-looking line let through,
    and it must come exactly twice."""
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(deck)
    res = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    text = res.stdout + res.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(text)
    why = paused_log_fault(text, res.returncode)
    if why:
        raise BenchError(f"ngspice run {name} failed: {why}")
    return text


def paused_log_fault(text, rc):
    """Why a paused run's log voids it (None: it doesn't): a non-zero exit, a bad line of
    luce_bench's (but PAUSE_LINE), or other than two pauses."""
    lines = text.splitlines()
    bad = [l.strip() for l in lines if lb.BAD_LINE.search(l) and l.strip() != PAUSE_LINE]
    if rc != 0 or bad:
        return "; ".join(bad[:3] or [f"exit {rc}"])
    pauses = sum(1 for l in lines if l.strip() == PAUSE_LINE)
    if pauses != 2:
        return f"paused {pauses} times, 2 expected (the pause and the end)"
    return None


class Transistors:
    """The corner's transistor run, on benches/loop.py's deck."""

    def __init__(self, env, max_step):
        self.lp = L.Loop(env, max_step)
        self.env = env
        self.vdd = env.vdd

    def run(self, band, code, flip, lsb_hz):
        """The held-open start, the pause, the phase step and the frequency step in one run.
        Returns (phase errors (N_PHASE), frequency errors (N_FREQ), the record of the pause, CPU s)."""
        lp, d = self.lp, self.env.dir
        t_pause = t_stop_plan()
        # the latest end: fb's edge up to 1.5 reference cycles and CLOSE_GAP after the pause
        t_end_max = t_pause + CLOSE_GAP + 1.5 * T_REF + (N_PHASE + N_FREQ) * T_REF + T_REF + 0.1e-9
        plain = [k * T_REF for k in range(int(t_end_max / T_REF) + 2)]
        deck = lp.loop_deck(band, code << 8, "agreement run: held open, then closed in lock; a phase step, "
                            "then a frequency step (the reference set at the pause)", plain,
                            "312.5 MHz until the pause at %.4f ns, then set by the bench" % (t_pause * 1e9),
                            1.0, t_end_max, NAME + ".raw", pgear=1)
        plan = {"t_pause": t_pause, "flip": flip, "lsb_hz": lsb_hz, "vdd": self.vdd,
                "step": L.seconds(lp.max_step), "ref_pwl": deck_pwl(deck, "Vrefs"),
                "data": os.path.join(d, NAME + "_pause.dat"), "script": os.path.join(d, NAME + "_resume.ngs"),
                "record": os.path.join(d, NAME + "_pause.json")}
        with open(os.path.join(d, NAME + "_plan.json"), "w") as f:
            json.dump(plan, f)
        with open(os.path.join(d, NAME + "_at_stop.py"), "w") as f:
            f.write("# written by benches/agree.py: the bench's step at the pause of its transistor run\n"
                    f"import sys\nsys.path.insert(0, {HERE!r})\nimport agree\n"
                    f"sys.exit(agree.at_stop({os.path.join(d, NAME + '_plan.json')!r}))\n")
        # until the pause's script replaces it: a run whose script never ran quits at once
        with open(plan["script"], "w") as f:
            f.write("*ng_script\necho agree: the pause's script did not run\nquit 3\n")
        for p in (plan["record"], plan["data"]):
            if os.path.exists(p):
                os.remove(p)
        c0 = cpu_children()
        try:
            text = run_paused(d, NAME, paused_deck(deck, t_pause, t_end_max, self.vdd, NAME))
        except BenchError as ex:
            if "timestep too small" in str(ex).lower():
                raise BenchError(stop_cause(NAME, lp.path(NAME + ".log"))) from None
            rec = read_record(plan["record"])
            if rec is not None and not rec.get("ok"):
                raise BenchError(f"{NAME}: at the pause: {rec.get('reason')}") from None
            raise
        cpu = cpu_children() - c0
        rec = read_record(plan["record"])
        if rec is None or not rec.get("ok"):
            raise BenchError(f"{NAME}: the pause wrote no plan for the rest of the run")
        if "agree: the run goes on to its end" not in text:
            raise BenchError(f"{NAME}: the pause's script did not run")
        raw = lp.path(NAME + ".raw")
        t_raw_end = lb.meas("info", raw)["t_end_ns"] * 1e-9
        if t_raw_end < rec["t_end"] - 0.01e-9:
            raise BenchError(f"{NAME}: the run ended at {t_raw_end*1e9:.3f} ns, before {rec['t_end']*1e9:.3f} ns")
        moves = lp.check_logic(NAME, rec["t_end"] - 0.1e-9)
        if moves["qgear"] != 1:
            raise BenchError(f"{NAME}: the gear moved {moves['qgear']} times (loaded once, then held at F = 7)")
        e0 = rec["s0"] + rec["d_ref"]
        n = N_PHASE + N_FREQ
        res = subprocess.run([lb.MEAS, "phase", raw, "v(ref)", "v(fb)", "--thr", f"{self.vdd/2:.6g}",
                              "--from", f"{e0 + 0.1e-9:.9g}", "--last", str(n), "--list"],
                             capture_output=True, text=True)
        if res.returncode != 0:
            raise BenchError(f"{NAME}: meas phase failed: {res.stderr.strip()}")
        errs = [float(v) * 1e-12 for v in re.findall(r"(?m)^err_ps_\d+\s*=\s*(\S+)\s*$", res.stdout)]
        if len(errs) != n:
            raise BenchError(f"{NAME}: {len(errs)} cycles paired after the step, {n} expected")
        # edge 0 itself: the start in lock (fb flip after ref at the detector)
        log(f"{NAME}: paused at {t_pause*1e9:.4f} ns (ring {rec['f_hz']/1e9:.5f} GHz, moved "
            f"{rec['drift_lsb']:.3f} LSB over the window; ref's delay {rec['d_ref']*1e12:.2f} ps); "
            f"closed at {rec['t_close']*1e9:.4f} ns; edge 0 at {rec['s0']*1e9:.4f} ns; err 0..3 = "
            + ", ".join(f"{x*1e12:.2f}" for x in errs[:4]) + f" ps; frequency step from index {N_PHASE}: "
            + ", ".join(f"{x*1e12:.2f}" for x in errs[N_PHASE:N_PHASE + 4]) + " ps")
        return errs[:N_PHASE], errs[N_PHASE:], rec, cpu


def read_record(path):
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError):
        return None


def model_step(params, band, code, f_hz):
    """luce_model step from the same state, the phase step and then the frequency step from index
    N_PHASE, with --lsb-vary: (phase errors, frequency errors) in s and every figure."""
    cmd = [MODEL, "step", params, "--start", f"band={band},acc={code << 8},trim={L.TRIM},f_hz={f_hz:.9g}",
           "--phase-step", f"{PHASE_STEP:.6g}", "--freq-step", f"{FREQ_STEP:.6g}", "--freq-from", str(N_PHASE),
           "--cycles", str(N_PHASE + N_FREQ), "--final", str(N_FINAL), "--lsb-vary"]
    if not os.path.exists(MODEL):
        raise BenchError(f"{MODEL} is not built")
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0:
        raise BenchError("luce_model step failed: " + res.stderr.strip()[-400:])
    errs, figs = parse_step(res.stdout, N_PHASE + N_FREQ)
    return errs[:N_PHASE], errs[N_PHASE:], figs


def parse_step(text, n):
    """`luce_model step`'s stdout: its err_ps_K for K = 0..n-1 (s) and every figure. An unparsed
    line, a missing or non-finite error raises."""
    figs = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*", line)
        if not m:
            raise BenchError(f"luce_model step printed an unparsed line: {line!r}")
        try:
            figs[m.group(1)] = float(m.group(2))
        except ValueError:
            raise BenchError(f"luce_model step printed a non-number: {line!r}")
    errs = []
    for k in range(n):
        if f"err_ps_{k}" not in figs:
            raise BenchError(f"luce_model step printed no err_ps_{k}")
        if not math.isfinite(figs[f"err_ps_{k}"]):
            raise BenchError(f"luce_model step printed err_ps_{k} = {figs[f'err_ps_{k}']}")
        errs.append(figs[f"err_ps_{k}"] * 1e-12)
    return errs, figs


def settle_time(errs, tol, t_ref=T_REF):
    """(settling, quantum) of a phase step in s, from edge 1 (index 0): the last cycle outside
    +-tol of the run's final mean and the first of those inside it for good, and linear between
    them to where the deviation crosses the band's edge; the quantum is what an error change of
    E_RES moves it by (T_REF * E_RES / the deviation's change over that cycle). None when the run
    never settles; (0, 0) when it is inside from index 0."""
    k = settle_index(errs, tol)
    if k is None:
        return None
    if k == 0:
        return 0.0, 0.0
    mean = sum(errs[-N_FINAL:]) / N_FINAL
    d0, d1 = errs[k - 1] - mean, errs[k] - mean       # |d0| > tol >= |d1|
    edge = math.copysign(tol, d0)
    x = (d0 - edge) / (d0 - d1)
    return (k - 1 + x) * t_ref, t_ref * E_RES / abs(d0 - d1)


def compare(tp, mp, tf, mf, t_ref=T_REF):
    """The comparison of the transistors' errors (tp: phase step, N_PHASE cycles; tf: frequency
    step, N_FREQ) with the model's (mp, mf), index 0 of each the step's first edge (the phase step's
    injected error): ([phase, frequency] peak_err_pct, figures). The loop's response is compared:
    the phase step's peak (signed error of largest magnitude) from index 1 on, the frequency step's
    peak over all its cycles, and the phase step's settling into +-5 ps of each run's own final
    mean (settle_time, interpolated within the cycle of t_ref). A wrong count, a transistor peak under 1 ps,
    a run that never settles or a transistor run settled from its first cycle raises."""
    out = {}
    for name, t_errs, m_errs, first, n in (("phase", tp, mp, 1, N_PHASE), ("freq", tf, mf, 0, N_FREQ)):
        if len(t_errs) != n or len(m_errs) != n:
            raise BenchError(f"{name} step: {len(t_errs)} and {len(m_errs)} cycles, {n} expected")
        pt, pm = peak(t_errs[first:]), peak(m_errs[first:])
        if abs(pt) < 1e-12:
            raise BenchError(f"{name} step: the transistors' peak is {pt*1e12:.3f} ps, too small to compare")
        out[name] = (pt, pm, abs(pm - pt) / abs(pt) * 100)
    st, sm = settle_time(tp, SETTLE_TOL, t_ref), settle_time(mp, SETTLE_TOL, t_ref)
    if st is None or sm is None:
        raise BenchError(f"the phase step never settles into +-5 ps of its final mean "
                         f"(transistors: {'no' if st is None else 'yes'}, model: {'no' if sm is None else 'yes'})")
    if st[0] == 0:
        raise BenchError("the transistors' phase step is inside +-5 ps of its final mean from the first cycle")
    (s_t, q_t), (s_m, q_m) = st, sm
    figs = {
        "settle_err_pct": abs(s_m - s_t) / s_t * 100,
        "phase_peak_err_pct": out["phase"][2],
        "freq_peak_err_pct": out["freq"][2],
        "tr_phase_peak_ps": out["phase"][0] * 1e12,
        "model_phase_peak_ps": out["phase"][1] * 1e12,
        "tr_phase_step_ps": tp[0] * 1e12,
        "model_phase_step_ps": mp[0] * 1e12,
        "tr_freq_peak_ps": out["freq"][0] * 1e12,
        "model_freq_peak_ps": out["freq"][1] * 1e12,
        "tr_settle_ns": s_t * 1e9,
        "model_settle_ns": s_m * 1e9,
        "settle_quantum_ns": max(q_t, q_m) * 1e9,
        "tr_final_mean_ps": sum(tp[-N_FINAL:]) / N_FINAL * 1e12,
        "model_final_mean_ps": sum(mp[-N_FINAL:]) / N_FINAL * 1e12,
        "tr_freq_start_ps": tf[0] * 1e12,
        "model_freq_start_ps": mf[0] * 1e12,
    }
    s2_t, s2_m = settle_time(tp, SETTLE_TOL2, t_ref), settle_time(mp, SETTLE_TOL2, t_ref)
    if s2_t is not None and s2_m is not None:
        figs["tr_settle2_ns"] = s2_t[0] * 1e9
        figs["model_settle2_ns"] = s2_m[0] * 1e9
    else:
        log(f"settling into +-2 ps: transistors {'not reached' if s2_t is None else 'reached'}, "
            f"model {'not reached' if s2_m is None else 'reached'}; not printed")
    return [out["phase"][2], out["freq"][2]], figs


def read_trace(path):
    """A trace the bench wrote (TRACE, or its copy in tests/cases/agree/): {key: [numbers]} with
    params_sha256 kept as a word; the errors in s. A missing key, a wrong count or an unreadable
    line raises."""
    out = read_keys(path, ("corner", "params_sha256"))
    for k in ("corner", "params_sha256", "band", "code", "n_phase", "n_freq", "n_final", "f_hz"):
        if k not in out:
            raise BenchError(f"{path}: no {k}")
    for k, n in (("n_phase", N_PHASE), ("n_freq", N_FREQ), ("n_final", N_FINAL)):
        if out[k] != [n]:
            raise BenchError(f"{path}: {k} {out[k]}, this bench compares {n}")
    for k, n in (("phase_err_ps", N_PHASE), ("freq_err_ps", N_FREQ)):
        if len(out.get(k, [])) != n or None in out[k]:
            raise BenchError(f"{path}: {k} wants {n} values")
        out[k] = [x * 1e-12 for x in out[k]]
    return out


def write_trace(path, corner, params, band, code, f_hz, tp, tf):
    """The start and the transistors' errors, for the self-test's recorded case."""
    with open(path, "w") as f:
        f.write(f"# agree bench at {corner}: the start of the step run and the transistors' phase error fb - ref\n"
                f"# at the detector, edges 1..{N_PHASE} after the phase step and the {N_FREQ} edges after the\n"
                f"# frequency step (ps); written by benches/agree.py\n")
        f.write(f"corner = {corner}\nparams_sha256 = {sha256(params)}\nband = {band}\ncode = {code}\n"
                f"n_phase = {N_PHASE}\nn_freq = {N_FREQ}\nn_final = {N_FINAL}\nf_hz = {f_hz:.9g}\n")
        f.write("phase_err_ps = " + " ".join(f"{x*1e12:.6f}" for x in tp) + "\n")
        f.write("freq_err_ps = " + " ".join(f"{x*1e12:.6f}" for x in tf) + "\n")


def sha256(path):
    """sha256 of a file's bytes (the recorded case's parameter file is a byte copy of the run's)."""
    import hashlib
    try:
        with open(path, "rb") as f:
            return hashlib.sha256(f.read()).hexdigest()
    except OSError as e:
        raise BenchError(f"{path}: {e.strerror}")


def cpu_children():
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def cpu_self():
    import resource
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


def main():
    env = lb.Env()
    import model as M
    c0 = cpu_children()
    P, bfig, notes, band, _ = M.measure_step(env)
    params = os.path.join(env.dir, "params_step_%s.txt" % env.corner)
    M.write_params(params, P, M.title(env, "benches/agree.py (the agree bench) in %s" % env.dir, "step"),
                   notes, "step")
    cpu_blocks = cpu_children() - c0
    log("blocks: " + ", ".join(f"{k} {v:.6g}" for k, v in sorted(bfig.items())))
    Pr = read_params(params, band)
    flip = Pr["sabb_flip_s"][0]
    code, lsb = start_code(Pr, band)
    log(f"start from the table: band {band}, code {code} ({table_freq(Pr, band, code)/1e9:.5f} GHz, "
        f"LSB {lsb/1e6:.3f} MHz); flip point {flip*1e12:.2f} ps")
    tr = Transistors(env, L.MAX_STEP)
    tp, tf, rec, cpu_run = tr.run(band, code, flip, lsb)
    f, t_ref = rec["f_hz"], rec["t_ref"]
    log(f"start: band {band}, acc {code << 8} ({code}.0), ring {f/1e9:.5f} GHz ({(f - F_TARGET)/lsb:+.2f} LSB "
        f"off 5.0 GHz); the reference from edge 0 on at {1/t_ref/1e6:.4f} MHz, the ring's over {RATIO}")
    # the model's reference: the run's from edge 0 on (in lock at the start)
    P["f_ref_hz"] = 1 / t_ref
    notes["f_ref_hz"] = ["f_ref_hz: the transistor run's reference from edge 0 on, the ring's frequency at the "
                         "start code (measured at the run's pause) over %d, so that the loop starts in lock "
                         "(5.0 GHz over %d is %.6g Hz)" % (RATIO, RATIO, F_TARGET / RATIO)]
    M.write_params(params, P, M.title(env, "benches/agree.py (the agree bench) in %s" % env.dir, "step"),
                   notes, "step")
    mp, mf, mfig = model_step(params, band, code, f)
    for name, t_errs, m_errs in (("phase", tp, mp), ("freq", tf, mf)):
        log(f"{name} step, err (ps) transistors / model:")
        log("  " + " ".join(f"{a*1e12:.1f}/{b*1e12:.1f}" for a, b in zip(t_errs, m_errs)))
    peaks, figs = compare(tp, mp, tf, mf, t_ref)
    log(f"model: settle_ns {mfig.get('settle_ns', float('nan')):.4f} in whole cycles, "
        f"{figs['model_settle_ns']:.4f} interpolated here; settling quantum {figs['settle_quantum_ns']*1e3:.3f} ps")
    write_trace(os.path.join(env.dir, TRACE), env.corner, params, band, code, f, tp, tf)
    for k in ("settle_ns_lsb_m5", "settle_ns_lsb_p5"):
        if k not in mfig:
            raise BenchError(f"luce_model step printed no {k}")
        figs["model_" + k] = mfig[k]
    # peak_err_pct twice: the phase step's, then the frequency step's (the row judges both)
    for x in peaks:
        print(f"peak_err_pct = {x:.6g}")
    figs.update({
        "start_band": band,
        "start_code": code,
        "start_f_ghz": f / 1e9,
        "start_off_lsb": (f - F_TARGET) / lsb,
        "ref_mhz": 1 / t_ref / 1e6,
        "start_drift_lsb": rec["drift_lsb"],
        "flip_ps": flip * 1e12,
        "phase_cycles": N_PHASE,
        "freq_cycles": N_FREQ,
        "final_cycles": N_FINAL,
        "max_step_ps": L.seconds(L.MAX_STEP) * 1e12,
        "ngspice_runs_blocks": bfig["ngspice_runs"],
        "cpu_blocks_s": cpu_blocks,
        "cpu_tr_run_s": cpu_run,
        "cpu_bench_s": cpu_children() + cpu_self(),
    })
    lb.figures(figs)


def scaled_params(src, dst, keys, factor):
    """A copy of the parameter file src at dst with every value of `keys` times factor (the
    self-test's model with a weaker pump: icp_up_a and icp_dn_a)."""
    seen = set()
    try:
        with open(src) as f:
            lines = f.readlines()
    except OSError as e:
        raise BenchError(f"{src}: {e.strerror}")
    with open(dst, "w") as g:
        for line in lines:
            m = re.match(r"\s*(\w+)\s*=\s*([^#]*)", line)
            if m and m.group(1) in keys:
                vals = [float(x) * factor for x in m.group(2).split()]
                line = f"{m.group(1)} = " + " ".join(f"{v:.9g}" for v in vals) + "\n"
                seen.add(m.group(1))
            g.write(line)
    if seen != set(keys):
        raise BenchError(f"{src}: no {', '.join(sorted(set(keys) - seen))}")


def recorded(check):
    """The comparison on the recorded transistor run at tt: the trace and the parameter file that
    run used (tests/cases/agree/, copied from the run by make_trace.py), luce_model step replayed
    from the trace's start as fitted and with the pump current at 0.4x."""
    import tempfile
    trace_path, params = os.path.join(CASES, "trace_tt.txt"), os.path.join(CASES, "params_tt.txt")
    res = {}

    def run(params_path):
        tr = read_trace(trace_path)
        band, code = int(tr["band"][0]), int(tr["code"][0])
        mp, mf, _ = model_step(params_path, band, code, tr["f_hz"][0])
        t_ref = 1 / read_keys(params_path, ("corner",))["f_ref_hz"][0]
        peaks, figs = compare(tr["phase_err_ps"], mp, tr["freq_err_ps"], mf, t_ref)
        worst = max(peaks + [figs["settle_err_pct"]])
        log(f"  peak_err_pct {peaks[0]:.2f} (phase), {peaks[1]:.2f} (frequency), settle_err_pct "
            f"{figs['settle_err_pct']:.2f} (settling {figs['tr_settle_ns']:.3f} ns transistors, "
            f"{figs['model_settle_ns']:.3f} ns model)")
        return worst

    check("recorded tt: the trace's parameter file is the one copied",
          lambda: read_trace(trace_path)["params_sha256"] == sha256(params))
    check(f"recorded tt: the model as fitted within {LIMIT_PCT:.0f} %",
          lambda: res.setdefault("nominal", run(params)) <= LIMIT_PCT)
    with tempfile.TemporaryDirectory() as d:
        weak = os.path.join(d, "params_icp04.txt")
        check(f"recorded tt: the pump at 0.4x fails the {LIMIT_PCT:.0f} % limit",
              lambda: (scaled_params(params, weak, ("icp_up_a", "icp_dn_a"), 0.4)
                       or res.setdefault("weak", run(weak)) > LIMIT_PCT))


def selftest():
    """Known answers: the table's parabola through its three codes and a straight line through
    a linear DAC; the start code on a synthetic table; settling against the final mean; the
    reference edges of the steps and the pwl that keeps a source's past; the pause's reading of
    the ring, fb and ref on synthetic waveforms, and its refusal of a ring or vbref still moving;
    the pause's script on a failure; the paused log's check; the model's output read, and refused
    when a line is unparsed or an error missing or not finite; the comparison on made-up runs; a
    parameter file with a missing key, a non-number or the start band not measured fails."""
    import tempfile
    st = lb.SelfTest(56)
    check, raises = st.check, st.raises

    lin = [c / 255 for c in range(256)]
    # bands 4.6 + 0.2 b GHz at code 0, spanning 0.36 GHz, linear in the DAC's current
    P = {"dac_table": lin, "ring_f0_hz": [4.6e9 + 0.2e9 * b for b in range(16)],
         "ring_f128_hz": [4.6e9 + 0.2e9 * b + 0.36e9 * lin[128] for b in range(16)],
         "ring_f255_hz": [4.96e9 + 0.2e9 * b for b in range(16)], "sabb_flip_s": [0.0]}
    check("table: code 128 gives ring_f128", lambda: abs(table_freq(P, 3, 128) - P["ring_f128_hz"][3]) < 1)
    check("table: linear DAC, code 64 on the line",
          lambda: abs(table_freq(P, 3, 64) - (5.2e9 + 0.36e9 * 64 / 255)) < 1)
    # 5.0 GHz lies inside band 1 (4.8-5.16 GHz: code 141.7); band 2 starts at it
    check("start: band 1, code 142, LSB 1.41 MHz", lambda: start_code(P, 1)[0] == 142
          and abs(start_code(P, 1)[1] - 0.36e9 / 255) < 1)
    check("start: a band that does not reach 5.0 GHz fails", lambda: raises(lambda: start_code(P, 5)))
    errs = [50e-12, 20e-12, 7e-12, 4e-12] + [2e-12] * N_FINAL
    check("settling: index 3 against the final mean 2 ps", lambda: settle_index(errs, 5e-12) == 3)
    check("peak: signed, largest magnitude", lambda: peak([3e-12, -9e-12, 8e-12]) == -9e-12)
    # the pause: in the plain reference's low level, after T_SETTLED + W_FREQ
    tp = t_stop_plan()
    check("pause: after the frequency window, in a low level of the plain reference",
          lambda: T_SETTLED + W_FREQ <= tp < T_SETTLED + W_FREQ + T_REF and abs((tp / T_REF) % 1 - STOP_PHASE) < 1e-9)
    # edge 0 and the steps
    t_fb, flip, d_ref = 21.695e-9, 0.05e-12, 22e-12
    s0, k0 = edge0(t_fb, flip, d_ref, 18.56e-9)
    t_lock = T_REF * 0.9996                    # a ring 0.04 % fast: the lock's reference period
    r = step_rises(s0, t_lock)
    check("rises: edge 0 at fb less flip and ref's delay; the cycle before it over half a period",
          lambda: abs(s0 - (t_fb - flip - d_ref)) < 1e-18 and s0 - (k0 - 1) * T_REF > T_REF / 2 - 50e-12
          and s0 - (k0 - 1) * T_REF < 1.5 * T_REF)
    check("rises: edge 1 50 ps early, then the lock's period, to edge N_PHASE + 1",
          lambda: abs(r[1] - r[0] - (t_lock - PHASE_STEP)) < 1e-18 and abs(r[2] - r[1] - t_lock) < 1e-18
          and abs(r[N_PHASE + 1] - (s0 + (N_PHASE + 1) * t_lock - PHASE_STEP)) < 1e-18)
    check("rises: then T/(1 + X), N_PHASE + N_FREQ edges after edge 0",
          lambda: abs(r[N_PHASE + 2] - r[N_PHASE + 1] - t_lock / (1 + FREQ_STEP)) < 1e-18
          and len(r) == N_PHASE + N_FREQ + 1)
    check("rises: edge 0 before the pause fails", lambda: raises(lambda: edge0(18.5e-9, 0, 0, 18.56e-9)))
    # a level of the reference lies off the landings of ngspice's steps (benches/loop.py, ref_pwl)
    h = L.seconds(L.MAX_STEP)
    past = parse_pwl(L.ref_pwl([k * T_REF for k in range(12)], 40e-9, h).replace("\n+", " "), 0.7)
    pts = continued_pwl(past, tp, [k * T_REF for k in range(k0) if k * T_REF > tp] + r, 0.7, h)
    check("continued pwl: the past kept to the pause, then the new rises",
          lambda: pts[:len([p for p in past if p[0] < tp])] == [p for p in past if p[0] < tp]
          and any(abs(p[0] - s0) < 1e-18 and p[1] == 0.0 for p in pts))
    lv = [b[0] - a[0] for a, b in zip(pts, pts[1:]) if a[1] == b[1] and b[0] - a[0] > 100e-12 and a[0] > tp]
    check("continued pwl: every new level 0.11 step or more off the landings",
          lambda: min(L.landing_off(x, h) for x in lv) >= 0.11)
    check("continued pwl: a pause in a high level fails",
          lambda: raises(lambda: continued_pwl(past, 17.0e-9, r, 0.7, h)))
    check("continued pwl: a rise before the pause fails",
          lambda: raises(lambda: continued_pwl(past, tp, [tp - 1e-12] + r, 0.7, h)))

    # the pause's reading on synthetic waveforms sampled at 1 ps: the ring at 5.0004 GHz (out), fb
    # rising every 16 of its periods from 0.6 ns, ref at the detector 22 ps after k*T_REF
    def square(t, per, t0):      # 20 ps linear edges: a rising crossing of 0.35 V at t0 + 10 ps
        u = (t - t0) % per
        return 0.7 * min(u / 20e-12, 1.0) if u < per / 2 else 0.7 * max(1.0 - (u - per / 2) / 20e-12, 0.0)

    def waves(f_out, df_late=0.0, vb_late=0.0):
        ts = [k * 1e-12 for k in range(int(tp / 1e-12) + 1)]
        out, fb, ref, vb = [], [], [], []
        for t in ts:
            f = f_out + (df_late if t > (T_SETTLED + tp) / 2 else 0.0)
            out.append(square(t, 1 / f, 0.013e-9))
            fb.append(square(t, RATIO / f_out, 0.59e-9))
            ref.append(square(t, T_REF, 12e-12))
            vb.append(0.35 + (vb_late if t > tp - 1e-9 else 0.0))
        return ts, ref, fb, out, vb
    plan = {"t_pause": tp, "flip": 1e-12, "lsb_hz": 1.4e6}
    ts, ref, fb, out, vb = waves(5.0004e9)
    a = plan_after_pause(ts, ref, fb, out, vb, 0.7, plan)
    tfb0 = 0.6e-9 + RATIO / 5.0004e9 * math.ceil((tp + CLOSE_GAP + T_REF / 2 - 0.6e-9) / (RATIO / 5.0004e9))
    check("pause: the ring's frequency, ref's delay 22 ps, the reference's period 16 of the ring's",
          lambda: abs(a["f_hz"] / 5.0004e9 - 1) < 2e-6 and abs(a["d_ref"] - 22e-12) < 0.5e-12
          and abs(a["t_ref"] * a["f_hz"] - RATIO) < 1e-9 and abs(a["off_lsb"] - 0.4e6 / 1.4e6) < 0.01)
    check("pause: a ring 6 LSB off 5.0 GHz fails",
          lambda: raises(lambda: plan_after_pause(*waves(5.0084e9), 0.7, plan)))
    check("pause: fb's next edge that leaves the gap before closing",
          lambda: abs(a["t_fb"] - tfb0) < 1e-12 and a["t_close"] >= tp + CLOSE_GAP
          and a["t_close"] < tp + CLOSE_GAP + RATIO / 5.0004e9)
    check("pause: edge 0 flip and ref's delay before fb; the run's end after the last edge",
          lambda: abs(a["s0"] - (a["t_fb"] - 1e-12 - a["d_ref"])) < 1e-18 and a["t_end"] > a["rises"][-1])
    check("pause: a ring that moved 1 LSB between the halves fails",
          lambda: raises(lambda: plan_after_pause(*waves(5.0004e9, df_late=1.4e6), 0.7, plan)))
    check("pause: vbref 2 mV off its value at T_SETTLED fails",
          lambda: raises(lambda: plan_after_pause(*waves(5.0004e9, vb_late=2e-3), 0.7, plan)))
    with tempfile.TemporaryDirectory() as d:
        # the pause's script from a run's data (wrdata columns) and the deck's reference
        ts, ref, fb, out, vb = waves(5.0004e9)
        with open(os.path.join(d, "w.dat"), "w") as f:
            f.write("time v(ref) v(fb) v(out) v(xl.vbref)\n")
            f.writelines(f"{x:.12e} {a:.6f} {b:.6f} {c:.6f} {e:.6f}\n" for x, a, b, c, e in zip(ts, ref, fb, out, vb))
        ref_text = L.ref_pwl([k * T_REF for k in range(60)], 190e-9, h).replace("\n+", " ")
        pl = {"t_pause": tp, "flip": 1e-12, "lsb_hz": 1.4e6, "vdd": 0.7, "step": h, "ref_pwl": ref_text,
              "data": os.path.join(d, "w.dat"), "script": os.path.join(d, "s.ngs"), "record": os.path.join(d, "r.json")}
        with open(os.path.join(d, "plan.json"), "w") as f:
            json.dump(pl, f)
        rc = at_stop(os.path.join(d, "plan.json"))
        rec, scr = read_record(pl["record"]), open(pl["script"]).read()
        check("pause's script: the reference, open and hold altered, the run stopped at its end",
              lambda: rc == 0 and rec["ok"] and scr.startswith("*ng_script\n")
              and all(f"alter @{x}[pwl] = [" in scr for x in ("vrefs", "vopens", "vhold"))
              and f"set agree_end = {rec['t_end']:.6e}" in scr and "quit" not in scr
              and abs(rec["t_fb"] - tfb0) < 1e-12)
    with tempfile.TemporaryDirectory() as d:
        pl = {"t_pause": tp, "flip": 1e-12, "lsb_hz": 1.4e6, "vdd": 0.7, "step": 2e-12, "ref_pwl": "0 0",
              "data": os.path.join(d, "none.dat"), "script": os.path.join(d, "s.ngs"),
              "record": os.path.join(d, "r.json")}
        with open(os.path.join(d, "plan.json"), "w") as f:
            json.dump(pl, f)
        rc = at_stop(os.path.join(d, "plan.json"))
        check("pause's script: no data quits ngspice, the record says why",
              lambda: rc == 1 and "quit 3" in open(pl["script"]).read() and not read_record(pl["record"])["ok"])
    deck = "* x\n.control\ntran 1p 30.0000n 0 2p uic\nwrite a.raw\n.endc\n.end\n"
    pd = paused_deck(deck, tp, 150e-9, 0.7, NAME)
    check("paused deck: the pause, its data, the script, resume",
          lambda: all(x in pd for x in (f"stop when time > {tp:.6e}", "tran 1p 150.0000n 0 2p uic",
                                         f"wrdata {NAME}_pause.dat", f"{NAME}_at_stop.py", f"source {NAME}_resume.ngs",
                                         "delete all\nstop when time > $agree_end\nresume\nwrite a.raw")))
    check("paused deck: a deck without its tran line fails", lambda: raises(lambda: paused_deck("* x\n", tp, 1e-7, 0.7, NAME)))
    good_log = f"x\n{PAUSE_LINE}\ny\n{PAUSE_LINE}\n"
    check("paused log: two pauses pass", lambda: paused_log_fault(good_log, 0) is None)
    check("paused log: one pause, an error line or an exit fail",
          lambda: paused_log_fault(f"{PAUSE_LINE}\n", 0) and paused_log_fault(good_log + "Error: x\n", 0)
          and paused_log_fault(good_log, 3))
    # the model's output
    n = N_PHASE + N_FREQ
    good = "".join(f"err_ps_{k} = {50.0 * 0.8 ** k:.6g}\n" for k in range(n)) + "peak_ps = 50\n"
    check("model output: errors read in s", lambda: abs(parse_step(good, n)[0][1] - 40e-12) < 1e-18)
    check("model output: an unparsed line fails", lambda: raises(lambda: parse_step(good + "step: done\n", n)))
    check("model output: a missing error fails",
          lambda: raises(lambda: parse_step(good.replace(f"err_ps_{n - 1} ", "err_qs "), n)))
    check("model output: a nan error fails",
          lambda: raises(lambda: parse_step(good.replace("err_ps_3 = ", "err_ps_3 = nan\nx = "), n)))
    # the comparison on made-up runs whose last N_FINAL phase cycles are 0 (final mean 0): the
    # transistors leave +-5 ps between index 6 (6 ps) and 7 (4 ps), at 6.5 cycles; the model, its
    # injected step 80 ps (not compared) and its response 10 % over from index 1, between 7 (6 ps)
    # and 8 (4 ps), at 7.5 cycles: settle_err_pct 100/6.5; the quantum 3.2 ns * 1 fs / 2 ps = 1.6 ps
    tail = [0.0] * (N_PHASE - 10)
    tp_ = [x * 1e-12 for x in (50, 35, 24.5, 17.15, 12.0, 8.4, 6, 4, 2, 1)] + tail
    mp_ = [80e-12] + [x * 1.1 for x in tp_[1:7]] + [6e-12, 4e-12, 2e-12] + tail
    tf_ = [13e-12 * (1 - 0.7 ** (k + 1)) for k in range(N_FREQ)]
    mf_ = [x * 1.1 for x in tf_]
    pk, fg = compare(tp_, mp_, tf_, mf_)
    check("compare: phase peak from index 1 (35 ps), 10 % and 10 %",
          lambda: abs(pk[0] - 10) < 1e-9 and abs(pk[1] - 10) < 1e-9 and abs(fg["tr_phase_peak_ps"] - 35) < 1e-9)
    check("compare: settling 6.5 and 7.5 cycles, 15.4 %",
          lambda: abs(fg["tr_settle_ns"] - 6.5 * T_REF * 1e9) < 1e-9
          and abs(fg["model_settle_ns"] - 7.5 * T_REF * 1e9) < 1e-9
          and abs(fg["settle_err_pct"] - 100 / 6.5) < 1e-9)
    check("compare: settling quantum 1.6 ps", lambda: abs(fg["settle_quantum_ns"] - 1.6e-3) < 1e-12)
    neg = [x * 1e-12 for x in (50, 20, -9, -7, -3, -1)] + [0.0] * (N_PHASE - 6)
    check("settling: from below, -7 then -3 ps: 3.5 cycles",
          lambda: abs(settle_time(neg, SETTLE_TOL)[0] - 3.5 * T_REF) < 1e-18)
    check("compare: a run that never settles fails",
          lambda: raises(lambda: compare([50e-12 * (-1) ** k for k in range(N_PHASE)], mp_, tf_, mf_)))
    check("compare: a transistor peak under 1 ps fails",
          lambda: raises(lambda: compare(tp_, mp_, [0.5e-12] * N_FREQ, mf_)))
    check("compare: the frequency step's cycles miscounted fail",
          lambda: raises(lambda: compare(tp_, mp_, tf_ + [1e-12], mf_ + [1e-12])))
    # the recorded transistor run at tt (tests/cases/agree/): the model as fitted within the
    # limit on every figure, the model with its pump current at 0.4x outside it on one at least
    recorded(check)
    with tempfile.TemporaryDirectory() as d:
        bad = os.path.join(d, "p.txt")
        with open(bad, "w") as f:
            f.write("corner = tt\nring_f0_hz = " + " 1" * 16 + "\n")
        check("parameter file without ring_f128_hz fails", lambda: raises(lambda: read_params(bad)))
        with open(bad, "w") as f:
            f.write("corner = tt\nsabb_flip_s = 1e-12 x\n")
        check("parameter file with a non-number fails", lambda: raises(lambda: read_params(bad)))
        band_line = lambda b: " ".join("5e9" if k == b else "-" for k in range(16))   # noqa: E731
        with open(bad, "w") as f:
            f.write("corner = tt\n" + "".join(f"{k} = {band_line(9)}\n" for k in ("ring_f0_hz", "ring_f128_hz", "ring_f255_hz"))
                    + "dac_table = " + " ".join("%.6f" % x for x in lin) + "\nsabb_flip_s = 1e-12\n")
        check("step file: the start band measured reads, another band fails",
              lambda: read_params(bad, 9)["ring_f0_hz"][9] == 5e9 and raises(lambda: read_params(bad, 8)))
    return st.result()


if __name__ == "__main__":
    if sys.argv[1:] == ["--selftest"]:
        sys.exit(selftest())
    try:
        main()
    except BenchError as ex:
        log(f"agree bench: {ex}")
        sys.exit(1)
