#!/usr/bin/env python3
"""Agreement bench: the loop model against the transistors at one corner (a signoff command bench).

1. The model bench's work (benches/model.py, measure_and_run): the blocks measured through
   $SIGNOFF_NETLIST at this corner, written to the model's parameter file, and the model run.
2. The start point, from the model bench's own ring table (no sweep): the band whose DAC reach
   holds 5.0 GHz nearest mid-code and the whole DAC code nearest it, then one transistor check
   (the whole loop held open at that state, benches/loop.py's deck, until the bias and the
   pump's replica loop have settled from power-up): the ring's frequency there and where fb's
   rising edges fall. Where the check lies more than half an LSB off 5.0 GHz, one
   secant step of the code and another check (three at most; from the second on, the LSB that
   the checks measured). The start is a whole code (fraction 0), so the delta-sigma holds its
   reset state and both runs start it alike.
3. Two transistor runs of the corner's whole loop (every block transistors, the integral path's RTL
   in d_cosim), in parallel (AGREE_JOBS=1: one after the other), each started in lock at F = 7 (the
   gear loaded with the preset), band, accumulator, trim 8, vprop at vbref (the pump idle while
   held), and reference edge 0 placed so that fb's edge follows it by the StrongARM's flip point
   (sabb_flip_s of the parameter file) when the loop closes half a cycle before it. From edge 1 on:
   the reference 50 ps earlier (phase step), or its frequency 0.1 % higher (frequency step). N_STEP
   cycles each, at the loop bench's maximum step (2 ps). A run that ngspice stops fails the bench,
   with the time, step and node of the stop in the log; no run is repeated at a finer step (Design
   failures, the agree bench: the reference's falling edges are placed off the times ngspice's
   steps land on).
4. `luce_model step` replays each from the same state (band, acc, trim, and f_hz = the ring's
   frequency that the transistor check measured), with the same step and cycle count; the phase
   step also with the DAC's LSB 5 % smaller and larger (--lsb-vary; design review B2).

Compared, on the phase error fb - ref at the detector for each reference cycle after the step
(transistors: meas phase; model: its err_ps_K; index 0 is edge 1), the loop's response (design
review C8), not the injected step:
- peak_err_pct, phase step: the peak (signed, largest |err|) from index 1 on, the cycles after the
  pump and the DAC have acted on the step (index 0, the step itself, is printed, not compared);
- peak_err_pct, frequency step: its peak over all cycles;
- settle_err_pct: the phase step's settling into +-5 ps of each run's own final mean (the run's last
  16 cycles; design review B2), from edge 1 to where the deviation crosses the band's edge for the
  last time, linear between the last cycle outside and the first inside for good (so within the
  3.2 ns cycle). settle_quantum_ns is the figure's resolution: what a change of E_RES (1 fs, the
  resolution the errors are read to) in either of those two errors moves it by, the larger run's.
Each is |model - transistors| / |transistors| * 100. Settling into +-2 ps is printed where both
runs reach it; the model's own settle_ns and its LSB +-5 % figures count whole cycles.

Prints only 'name = number' on stdout, after every run has succeeded: peak_err_pct twice (phase
step, then frequency step), settle_err_pct, the raw figures of both (peaks, the injected step,
settling and its quantum, final means), the model's settling with its LSB moved +-5 %, the start,
and the CPU of each part (the model bench's work, the checks, each step run, the whole bench). The
model bench's own figures go to the log. The run's folder keeps agree_trace.txt: the start and the
transistors' errors of both runs (the self-test's recorded case is a copy, tests/cases/agree/).
Exits non-zero when a run fails or a measurement can't be made (never settles, too few cycles,
an unparsed line, a logic bit that moved unlike its bridge, the gear leaving F = 7).
`python3 benches/agree.py --selftest` checks the start's table arithmetic, the reference edges,
the reading of the model's output, the comparison and its interpolation on known answers, and on
the recorded transistor runs at tt (tests/cases/agree/): the model as fitted within the 20 % limit,
the model with its pump current at 0.4x (icp_up_a and icp_dn_a scaled in a copy of the parameter
file) outside it.
"""
import concurrent.futures
import math
import os
import re
import resource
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
PHASE_STEP = 50e-12                      # reference edges this much earlier from edge 1 on
FREQ_STEP = 1e-3                         # reference frequency x (1 + this) from edge 1 on
N_STEP = 40                              # cycles after the step, each run (the plan allows 70):
                                         # the model settles the phase step into +-5 ps by cycle
                                         # 13 and +-2 ps by 17 at tt, ss and ff (luce_model step
                                         # on the committed parameter files), so the final mean
                                         # (cycles 24..39) is taken after it; each cycle more is
                                         # about 19 CPU-s a run at tt
N_FINAL = 16                             # cycles of the final mean
SETTLE_TOL = 5e-12
SETTLE_TOL2 = 2e-12
E_RES = 1e-15                            # the per-cycle errors' resolution as read here: the
                                         # model prints 6 significant digits (1 fs under 100 ps),
                                         # meas 9; the settling figure's quantum is taken from it
LIMIT_PCT = 20.0                         # the specification's limit of model_peak and model_settle
                                         # (the self-test's 0.4x pump must exceed it)
CASES = os.path.join(lb.ROOT, "tests", "cases", "agree")
TRACE = "agree_trace.txt"                # in the run's folder: the start and the transistors' errors
STEP_JOBS = int(os.environ.get("AGREE_JOBS", "2"))   # the two step runs side by side, or one
                                         # after the other (AGREE_JOBS=1)
MAX_CHECKS = 3                           # held-open checks of the start code at most
T_SETTLED = 16e-9                        # held open until then, the ring's frequency measured
                                         # from here: the pump's replica loop and vbref settle
                                         # from power-up by about 8.5 ns at tt (the loop bench's
                                         # 9 ns) but at ss vbref was still 12 mV high at 9 ns and
                                         # within 0.1 mV of its rest from 14 ns (this bench's
                                         # check run at ss, 2026-12-22)
T_CHECK = 24e-9                          # the held-open check run's length


def read_keys(path, words=()):
    """A `key = numbers` file (the model's parameter file, a trace) as {key: [numbers]}, the keys in
    words kept as one word each; comments after '#'. An unreadable line or a non-number raises."""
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
            out[k] = [float(x) for x in v.split()]
        except ValueError:
            raise BenchError(f"{path}:{n}: {k} holds a non-number")
    return out


def read_params(path):
    """The model's parameter file as {key: [numbers]} (the corner's name kept as a word)."""
    out = read_keys(path, ("corner",))
    for k, n in (("ring_f0_hz", 16), ("ring_f128_hz", 16), ("ring_f255_hz", 16), ("dac_table", 256),
                 ("sabb_flip_s", 1)):
        if len(out.get(k, [])) != n:
            raise BenchError(f"{path}: {k} wants {n} values")
    return out


def table_freq(P, band, code):
    """The ring's frequency at (band, code) from the model bench's table: the parabola through
    codes 0, 128 and 255 in the DAC's current (dac_table), which is what moves the ring."""
    x, x1 = P["dac_table"][code], P["dac_table"][128]
    f0, f1, f2 = P["ring_f0_hz"][band], P["ring_f128_hz"][band], P["ring_f255_hz"][band]
    # Lagrange through (0, f0), (x1, f1), (1, f2)
    return (f0 * (x - x1) * (x - 1) / (x1 * 1.0) + f1 * x * (x - 1) / (x1 * (x1 - 1))
            + f2 * x * (x - x1) / (1.0 - x1))


def start_from_table(P):
    """(band, code, lsb_hz): the band whose reach holds the target nearest mid-code, the code
    whose table frequency lies nearest it, and the table's LSB there."""
    best = None
    for b in range(16):
        lo, hi = P["ring_f0_hz"][b], P["ring_f255_hz"][b]
        if not lo < F_TARGET < hi:
            continue
        code = min(range(256), key=lambda c: abs(table_freq(P, b, c) - F_TARGET))
        if best is None or abs(code - 128) < abs(best[1] - 128):
            best = (b, code)
    if best is None:
        raise BenchError("no band of the model's ring table reaches 5.0 GHz")
    b, c = best
    lsb = (table_freq(P, b, min(255, c + 1)) - table_freq(P, b, max(0, c - 1))) / (min(255, c + 1) - max(0, c - 1))
    if not lsb > 0:
        raise BenchError(f"the table's DAC LSB at band {b}, code {c} is not positive")
    return b, c, lsb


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


def ref_rises(t_fb, flip, d_ref, phase):
    """(rises, k0): the reference source's rising edges for a step run and the index of edge 0.
    Edge 0 reaches the detector (d_ref after the source) flip before fb's edge t_fb; the edges
    before it keep the nominal period from t = 0 (the cycle before edge 0 is shortened, to no
    less than half a period less 50 ps); from edge 1 on, N_STEP + 1 edges: 50 ps earlier than
    the nominal period puts them (phase step), or at the period over 1 + FREQ_STEP (frequency
    step)."""
    s0 = t_fb - flip - d_ref
    k0 = round(s0 / T_REF)
    if s0 - k0 * T_REF < -T_REF / 2 + 50e-12:
        k0 -= 1
    if k0 < 1:
        raise BenchError(f"fb's edge at {t_fb*1e9:.4f} ns leaves no reference cycle before edge 0")
    rises = [k * T_REF for k in range(k0)] + [s0]
    if phase:
        rises += [s0 + k * T_REF - PHASE_STEP for k in range(1, N_STEP + 2)]
    else:
        rises += [s0 + T_REF + k * T_REF / (1 + FREQ_STEP) for k in range(0, N_STEP + 1)]
    return rises, k0


def parse_step(text):
    """`luce_model step`'s stdout: its err_ps_K for K = 0..N_STEP-1 (s) and every figure. An
    unparsed line, a missing or non-finite error raises."""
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
    for k in range(N_STEP):
        if f"err_ps_{k}" not in figs:
            raise BenchError(f"luce_model step printed no err_ps_{k}")
        if not math.isfinite(figs[f"err_ps_{k}"]):
            raise BenchError(f"luce_model step printed err_ps_{k} = {figs[f'err_ps_{k}']}")
        errs.append(figs[f"err_ps_{k}"] * 1e-12)
    return errs, figs


class Transistors:
    """The corner's transistor runs, on benches/loop.py's deck."""

    def __init__(self, env, max_step):
        self.lp = L.Loop(env, max_step)
        self.vdd = env.vdd

    def check(self, name, band, code):
        """The loop held open at (band, code << 8, gear at F = 7): the ring's frequency and the first fb edge a half cycle after T_SETTLED
        (where the runs close), ref's delay to the detector, the run's CPU."""
        lp = self.lp
        # the loop bench's own hold for this code (the DAC's settling after the logic's load, the
        # pump's): this bench holds longer, and fails where that is not so
        t_need = lp.t_settled(code)
        if t_need > T_SETTLED:
            raise BenchError(f"{name}: the DAC and pump settle by {t_need*1e9:.2f} ns at code {code}, after "
                             f"this bench's hold of {T_SETTLED*1e9:.0f} ns")
        plain = [k * T_REF for k in range(int(T_CHECK / T_REF) + 2)]
        text = lp.run(name, lp.loop_deck(band, code << 8, "agreement check: held open at the start state",
                                         plain, "312.5 MHz, unshifted", 1.0, T_CHECK, name + ".raw", pgear=1,
                                         meas=f".meas tran tfb when v(fb)={{vdd/2}} td={(T_SETTLED + T_REF / 2)*1e9:.4f}n rise=1\n"
                                         ".meas tran tref when v(ref)={vdd/2} rise=2"))
        f = lb.meas("period", lp.path(name + ".raw"), "v(out)", "--thr", self.vdd / 2, "--from", T_SETTLED,
                    "--to", T_CHECK)["freq_ghz"] * 1e9
        t_fb, d_ref = lb.value(text, "tfb"), lb.value(text, "tref") - T_REF
        vb = [lb.meas("avg", lp.path(name + ".raw"), "v(xl.vbref)", "--from", a, "--to", a + 1e-9)["avg"]
              for a in (T_SETTLED - 1e-9, T_CHECK - 1e-9)]
        if abs(vb[1] - vb[0]) > 1e-3:
            raise BenchError(f"{name}: vbref still moves after {T_SETTLED*1e9:.0f} ns ({vb[0]*1e3:.1f} mV, "
                             f"then {vb[1]*1e3:.1f} mV): the start would not be at rest")
        log(f"check at band {band} code {code}: ring {f/1e9:.5f} GHz, fb edge {t_fb*1e9:.4f} ns")
        return f, t_fb, d_ref, lb.rusage(text)["cpu_s"]

    def step_run(self, name, band, code, start, flip, phase):
        """Closed half a cycle before reference edge 0, whose detector edge lies flip before fb's
        edge; the step from edge 1 on. start: the check's (f, t_fb, d_ref). Returns (errors for
        edges 1..N_STEP, CPU s, the ring's frequency at the start that this run had)."""
        lp = self.lp
        f, t_fb, d_ref = start
        rises, k0 = ref_rises(t_fb, flip, d_ref, phase)
        s0 = rises[k0]
        if phase:
            note = f"edge {k0} placed at fb's edge less the flip point, then {PHASE_STEP*1e12:.0f} ps earlier"
        else:
            note = f"edge {k0} placed at fb's edge less the flip point, then {FREQ_STEP*100:.2f} % faster"
        e0 = s0 + d_ref
        e_last = rises[k0 + N_STEP] + d_ref
        t_close = t_fb - T_REF / 2
        t_stop = e_last + T_REF / 2 + 0.05e-9
        deck = lp.loop_deck(band, code << 8, "agreement run: " + note, rises, note, t_close, t_stop,
                            name + ".raw", pgear=1)
        try:
            text = lp.run(name, deck)
        except BenchError as ex:
            # a stop of ngspice's step control fails the bench (no rerun at a finer step): its time
            # and node go to the log in the bench's words (signoff reads ngspice's own error line in
            # a command bench's output as a voided run; the run's log keeps it)
            if "timestep too small" not in str(ex).lower():
                raise
            raise BenchError(stop_cause(name, lp.path(name + ".log"))) from None
        raw = lp.path(name + ".raw")
        moves = lp.check_logic(name, t_stop - 0.1e-9)
        if moves["qgear"] != 1:
            raise BenchError(f"{name}: the gear moved {moves['qgear']} times (loaded once, then held at F = 7)")
        res = subprocess.run([lb.MEAS, "phase", raw, "v(ref)", "v(fb)", "--thr", f"{self.vdd/2:.6g}",
                              "--from", f"{e0 + 0.1e-9:.9g}", "--last", str(N_STEP), "--list"],
                             capture_output=True, text=True)
        if res.returncode != 0:
            raise BenchError(f"{name}: meas phase failed: {res.stderr.strip()}")
        errs = [float(v) * 1e-12 for v in re.findall(r"(?m)^err_ps_\d+\s*=\s*(\S+)\s*$", res.stdout)]
        if len(errs) != N_STEP:
            raise BenchError(f"{name}: {len(errs)} cycles paired after the step, {N_STEP} expected")
        log(f"{name}: closed at {t_close*1e9:.4f} ns; err 0..3 = " +
            ", ".join(f"{x*1e12:.2f}" for x in errs[:4]) + " ps")
        return errs, lb.rusage(text)["cpu_s"], f


def model_step(params, band, code, f_hz, phase):
    """luce_model step from the same state: its err_ps_K for K = 0..N_STEP-1 (s) and all figures
    (the phase step with --lsb-vary: settle_ns_lsb_m5 and settle_ns_lsb_p5 too)."""
    step = ["--phase-step", f"{PHASE_STEP:.6g}", "--lsb-vary"] if phase else ["--freq-step", f"{FREQ_STEP:.6g}"]
    cmd = [MODEL, "step", params, "--start", f"band={band},acc={code << 8},trim={L.TRIM},f_hz={f_hz:.9g}",
           *step, "--cycles", str(N_STEP)]
    if not os.path.exists(MODEL):
        raise BenchError(f"{MODEL} is not built")
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0:
        raise BenchError("luce_model step failed: " + res.stderr.strip()[-400:])
    return parse_step(res.stdout)


def settle_time(errs, tol):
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
    return (k - 1 + x) * T_REF, T_REF * E_RES / abs(d0 - d1)


def compare(tp, mp, tf, mf):
    """The comparison of the transistors' errors (tp: phase step, tf: frequency step) with the
    model's (mp, mf), each for edges 1..N_STEP (index 0: edge 1, the phase step's injected error):
    ([phase, frequency] peak_err_pct, figures). The loop's response is compared: the phase step's
    peak (signed error of largest magnitude) from index 1 on, the frequency step's peak over all,
    and the phase step's settling into +-5 ps of each run's own final mean (settle_time,
    interpolated within the cycle). A transistor peak under 1 ps, a run that never settles or a
    transistor run settled from its first cycle raises."""
    out = {}
    for name, t_errs, m_errs, first in (("phase", tp, mp, 1), ("freq", tf, mf, 0)):
        if len(t_errs) != N_STEP or len(m_errs) != N_STEP:
            raise BenchError(f"{name} step: {len(t_errs)} and {len(m_errs)} cycles, {N_STEP} expected")
        pt, pm = peak(t_errs[first:]), peak(m_errs[first:])
        if abs(pt) < 1e-12:
            raise BenchError(f"{name} step: the transistors' peak is {pt*1e12:.3f} ps, too small to compare")
        out[name] = (pt, pm, abs(pm - pt) / abs(pt) * 100)
    st, sm = settle_time(tp, SETTLE_TOL), settle_time(mp, SETTLE_TOL)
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
        "tr_freq_final_mean_ps": sum(tf[-N_FINAL:]) / N_FINAL * 1e12,
        "model_freq_final_mean_ps": sum(mf[-N_FINAL:]) / N_FINAL * 1e12,
    }
    s2_t, s2_m = settle_time(tp, SETTLE_TOL2), settle_time(mp, SETTLE_TOL2)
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
    for k in ("corner", "params_sha256", "band", "code", "n_step", "phase_f_hz", "freq_f_hz"):
        if k not in out:
            raise BenchError(f"{path}: no {k}")
    if out["n_step"] != [N_STEP]:
        raise BenchError(f"{path}: n_step {out['n_step']}, this bench compares {N_STEP}")
    for k in ("phase_err_ps", "freq_err_ps"):
        if len(out.get(k, [])) != N_STEP:
            raise BenchError(f"{path}: {k} wants {N_STEP} values")
        out[k] = [x * 1e-12 for x in out[k]]
    return out


def write_trace(path, corner, params, band, code, f_p, f_f, tp, tf):
    """The start and the transistors' errors of both runs, for the self-test's recorded case."""
    with open(path, "w") as f:
        f.write(f"# agree bench at {corner}: the start of both step runs and the transistors' phase error fb - ref\n"
                f"# at the detector, edges 1..{N_STEP} after the step (ps); written by benches/agree.py\n")
        f.write(f"corner = {corner}\nparams_sha256 = {sha256(params)}\nband = {band}\ncode = {code}\n"
                f"n_step = {N_STEP}\nphase_f_hz = {f_p:.9g}\nfreq_f_hz = {f_f:.9g}\n")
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
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main():
    env = lb.Env()
    import model as M
    c0 = cpu_children()
    mfigs, params = M.measure_and_run(env)
    cpu_model_bench = cpu_children() - c0
    log("model bench: " + ", ".join(f"{k} {v}" for k, v in sorted(mfigs.items())))
    P = read_params(params)
    flip = P["sabb_flip_s"][0]

    tr = Transistors(env, L.MAX_STEP)
    band, code, lsb = start_from_table(P)
    log(f"start from the model's table: band {band}, code {code} ({table_freq(P, band, code)/1e9:.5f} GHz, "
        f"LSB {lsb/1e6:.3f} MHz); flip point {flip*1e12:.2f} ps")
    f, t_fb, d_ref, cpu_check = tr.check("check1", band, code)
    checks, seen = 1, {code: f}
    # secant steps of the code while the ring lies over half an LSB off: the table's LSB first,
    # then the one the checks measured; MAX_CHECKS runs at most
    while abs(f - F_TARGET) > 0.5 * lsb and checks < MAX_CHECKS:
        nxt = min(255, max(0, code + round((F_TARGET - f) / lsb)))
        if nxt == code or nxt in seen:
            break
        f2, t_fb2, d_ref2, cpu2 = tr.check(f"check{checks + 1}", band, nxt)
        cpu_check += cpu2
        checks += 1
        lsb_seen = (f2 - f) / (nxt - code)
        if lsb_seen > 0:
            lsb = lsb_seen
        code, f, t_fb, d_ref = nxt, f2, t_fb2, d_ref2
        seen[code] = f
    log(f"start: band {band}, acc {code << 8} ({code}.0), ring {f/1e9:.5f} GHz "
        f"({(f - F_TARGET)/lsb:+.2f} LSB off 5.0 GHz)")

    with concurrent.futures.ThreadPoolExecutor(max_workers=STEP_JOBS) as pool:
        jobs = {name: pool.submit(tr.step_run, name, band, code, (f, t_fb, d_ref), flip, ph)
                for name, ph in (("phase_step", True), ("freq_step", False))}
        (tp, cpu_p, f_p), (tf, cpu_f, f_f) = jobs["phase_step"].result(), jobs["freq_step"].result()
    mp, mpf = model_step(params, band, code, f_p, True)
    mf, _ = model_step(params, band, code, f_f, False)

    for name, t_errs, m_errs in (("phase", tp, mp), ("freq", tf, mf)):
        log(f"{name} step, err (ps) transistors / model:")
        log("  " + " ".join(f"{a*1e12:.1f}/{b*1e12:.1f}" for a, b in zip(t_errs, m_errs)))
    peaks, figs = compare(tp, mp, tf, mf)
    # the model's own settle_ns counts whole cycles (as its settle_ns_lsb_m5 and _p5 do)
    log(f"model: settle_ns {mpf.get('settle_ns', float('nan')):.4f} in whole cycles, "
        f"{figs['model_settle_ns']:.4f} interpolated here; settling quantum {figs['settle_quantum_ns']*1e3:.3f} ps")
    write_trace(os.path.join(env.dir, TRACE), env.corner, params, band, code, f_p, f_f, tp, tf)
    for k in ("settle_ns_lsb_m5", "settle_ns_lsb_p5"):
        if k not in mpf:
            raise BenchError(f"luce_model step printed no {k}")
        figs["model_" + k] = mpf[k]
    # peak_err_pct twice: the phase step's, then the frequency step's (the row judges both)
    for x in peaks:
        print(f"peak_err_pct = {x:.6g}")
    figs.update({
        "start_band": band,
        "start_code": code,
        "start_f_ghz": f / 1e9,
        "phase_start_f_ghz": f_p / 1e9,
        "freq_start_f_ghz": f_f / 1e9,
        "start_off_lsb": (f - F_TARGET) / lsb,
        "flip_ps": flip * 1e12,
        "checks": checks,
        "step_cycles": N_STEP,
        "max_step_ps": L.seconds(L.MAX_STEP) * 1e12,
        "cpu_model_bench_s": cpu_model_bench,
        "cpu_check_s": cpu_check,
        "cpu_tr_phase_s": cpu_p,
        "cpu_tr_freq_s": cpu_f,
        "cpu_bench_s": cpu_children(),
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
    """The comparison on the recorded transistor runs at tt: the trace and the parameter file that
    run used (tests/cases/agree/, copied from the run by make_trace.py), luce_model step replayed
    from the trace's start as fitted and with the pump current at 0.4x."""
    import tempfile
    trace_path, params = os.path.join(CASES, "trace_tt.txt"), os.path.join(CASES, "params_tt.txt")
    res = {}

    def run(params_path):
        tr = read_trace(trace_path)
        band, code = int(tr["band"][0]), int(tr["code"][0])
        mp, _ = model_step(params_path, band, code, tr["phase_f_hz"][0], True)
        mf, _ = model_step(params_path, band, code, tr["freq_f_hz"][0], False)
        peaks, figs = compare(tr["phase_err_ps"], mp, tr["freq_err_ps"], mf)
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
    a linear DAC; the start on a synthetic table (the band nearest mid-code); settling against
    the final mean; the reference edges of both steps; the model's output read, and refused when
    a line is unparsed or an error missing or not finite; the comparison on made-up runs; a
    parameter file with a missing key or a non-number fails."""
    import tempfile
    st = lb.SelfTest(52)
    check, raises = st.check, st.raises

    lin = [c / 255 for c in range(256)]
    # bands 4.6 + 0.2 b GHz at code 0, spanning 0.36 GHz, linear in the DAC's current
    P = {"dac_table": lin, "ring_f0_hz": [4.6e9 + 0.2e9 * b for b in range(16)],
         "ring_f128_hz": [4.6e9 + 0.2e9 * b + 0.36e9 * lin[128] for b in range(16)],
         "ring_f255_hz": [4.96e9 + 0.2e9 * b for b in range(16)], "sabb_flip_s": [0.0]}
    check("table: code 128 gives ring_f128", lambda: abs(table_freq(P, 3, 128) - P["ring_f128_hz"][3]) < 1)
    check("table: linear DAC, code 64 on the line",
          lambda: abs(table_freq(P, 3, 64) - (5.2e9 + 0.36e9 * 64 / 255)) < 1)
    # 5.0 GHz lies inside band 1 (4.8-5.16 GHz: code 141.7) only; band 2 starts at it
    check("start: band 1, code 142, LSB 1.41 MHz", lambda: start_from_table(P)[:2] == (1, 142)
          and abs(start_from_table(P)[2] - 0.36e9 / 255) < 1)
    errs = [50e-12, 20e-12, 7e-12, 4e-12] + [2e-12] * 16
    check("settling: index 3 against the final mean 2 ps", lambda: settle_index(errs, 5e-12) == 3)
    check("peak: signed, largest magnitude", lambda: peak([3e-12, -9e-12, 8e-12]) == -9e-12)
    # reference edges: edge 0 flip before fb's edge at the detector, then the step
    t_fb, flip, d_ref = 10.695e-9, 0.05e-12, 22e-12
    r, k0 = ref_rises(t_fb, flip, d_ref, True)
    check("rises: edge 0 at fb less flip and ref's delay", lambda: abs(r[k0] - (t_fb - flip - d_ref)) < 1e-18)
    check("rises: the cycle before edge 0 over half a period", lambda: r[k0] - r[k0 - 1] > T_REF / 2 - 50e-12)
    check("rises: phase step, edge 1 50 ps early, then the period",
          lambda: abs(r[k0 + 1] - r[k0] - (T_REF - PHASE_STEP)) < 1e-18
          and abs(r[k0 + 2] - r[k0 + 1] - T_REF) < 1e-18 and len(r) == k0 + N_STEP + 2)
    r, k0 = ref_rises(t_fb, flip, d_ref, False)
    check("rises: frequency step, edge 1 on time, then T/(1 + X)",
          lambda: abs(r[k0 + 1] - r[k0] - T_REF) < 1e-18
          and abs(r[k0 + 2] - r[k0 + 1] - T_REF / (1 + FREQ_STEP)) < 1e-18 and len(r) == k0 + N_STEP + 2)
    check("rises: fb's edge before the first period fails", lambda: raises(lambda: ref_rises(1e-9, 0, 0, True)))
    # the reference source as the deck writes it (benches/loop.py, ref_pwl): no level lasts
    # k or (k + 1/2) maximum steps, where ngspice's steps from the previous corner land (the phase
    # step's shortened cycle, fall at half-way: 1555 ps = 777.5 steps of 2 ps, the run that
    # stopped; the loop bench's levels of 790 whole steps, a run that stopped at a rise)
    h = L.seconds(L.MAX_STEP)

    def levels_off(rises):
        times = [float(x) for x in re.findall(r"([-+0-9.]+e[-+]\d+) (?:0|\{vdd\})", L.ref_pwl(rises, 1.0, h))]
        lv = [b - a for a, b in zip(times[1:], times[2:])]      # from the first rise on
        return min(L.landing_off(x, h) for x in lv if x > 100e-12)
    for ph in (True, False):
        r, k0 = ref_rises(21.2e-9 + 0.37e-12, 1.1e-12, 22e-12, ph)
        # a period of P steps lets both levels lie 0.25 - d/2 off, d = P's distance from a whole
        # or half number of steps (0.125 at worst), less the fall's 1/40-step grid
        check(f"reference source, {'phase' if ph else 'frequency'} step: every level 0.11 step or more off the landings",
              lambda: levels_off(r) >= 0.11)
    check("reference source: steady cycles' levels a quarter step off the landings",
          lambda: abs(levels_off([k * T_REF + 0.37e-12 for k in range(12)]) - 0.25) < 1e-6)
    check("landing: the shortened cycle's half-way fall (777.5 steps) and 790 whole steps lie on landings",
          lambda: L.landing_off((T_REF - PHASE_STEP) / 2 - 20e-12, h) < 1e-6
          and L.landing_off(1580e-12, h) < 1e-6 and abs(L.landing_off(790.25 * h, h) - 0.25) < 1e-6)
    # the model's output
    good = "".join(f"err_ps_{k} = {50.0 * 0.8 ** k:.6g}\n" for k in range(N_STEP)) + "peak_ps = 50\n"
    check("model output: errors read in s", lambda: abs(parse_step(good)[0][1] - 40e-12) < 1e-18)
    check("model output: an unparsed line fails", lambda: raises(lambda: parse_step(good + "step: done\n")))
    check("model output: a missing error fails",
          lambda: raises(lambda: parse_step(good.replace(f"err_ps_{N_STEP - 1} ", "err_qs "))))
    check("model output: a nan error fails", lambda: raises(lambda: parse_step(good.replace("err_ps_3 = ", "err_ps_3 = nan\nx = "))))
    # the comparison on made-up runs whose last 16 cycles are 0 (final mean 0): the transistors
    # leave +-5 ps between index 6 (6 ps) and 7 (4 ps), at 6.5 cycles; the model, its injected
    # step 80 ps (not compared) and its response 10 % over from index 1, between 7 (6 ps) and 8
    # (4 ps), at 7.5 cycles: settle_err_pct 100/6.5; the quantum 3.2 ns * 1 fs / 2 ps = 1.6 ps
    tail = [0.0] * (N_STEP - 10)
    tp = [x * 1e-12 for x in (50, 35, 24.5, 17.15, 12.0, 8.4, 6, 4, 2, 1)] + tail
    mp = [80e-12] + [x * 1.1 for x in tp[1:7]] + [6e-12, 4e-12, 2e-12] + tail
    tf = [13e-12 * (1 - 0.7 ** (k + 1)) for k in range(N_STEP)]
    mf = [x * 1.1 for x in tf]
    pk, fg = compare(tp, mp, tf, mf)
    check("compare: phase peak from index 1 (35 ps), 10 % and 10 %",
          lambda: abs(pk[0] - 10) < 1e-9 and abs(pk[1] - 10) < 1e-9 and abs(fg["tr_phase_peak_ps"] - 35) < 1e-9)
    check("compare: settling 6.5 and 7.5 cycles, 15.4 %",
          lambda: abs(fg["tr_settle_ns"] - 6.5 * T_REF * 1e9) < 1e-9
          and abs(fg["model_settle_ns"] - 7.5 * T_REF * 1e9) < 1e-9
          and abs(fg["settle_err_pct"] - 100 / 6.5) < 1e-9)
    check("compare: settling quantum 1.6 ps", lambda: abs(fg["settle_quantum_ns"] - 1.6e-3) < 1e-12)
    neg = [x * 1e-12 for x in (50, 20, -9, -7, -3, -1)] + [0.0] * (N_STEP - 6)
    check("settling: from below, -7 then -3 ps: 3.5 cycles",
          lambda: abs(settle_time(neg, SETTLE_TOL)[0] - 3.5 * T_REF) < 1e-18)
    check("compare: a run that never settles fails",
          lambda: raises(lambda: compare([50e-12 * (-1) ** k for k in range(N_STEP)], mp, tf, mf)))
    check("compare: a transistor peak under 1 ps fails",
          lambda: raises(lambda: compare(tp, mp, [0.5e-12] * N_STEP, mf)))
    # the recorded transistor runs at tt (tests/cases/agree/): the model as fitted within the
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
    return st.result()


if __name__ == "__main__":
    if sys.argv[1:] == ["--selftest"]:
        sys.exit(selftest())
    try:
        main()
    except BenchError as ex:
        log(f"agree bench: {ex}")
        sys.exit(1)
