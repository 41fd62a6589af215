#!/usr/bin/env python3
"""Loop bench: Luce's whole loop on transistors at one corner, shown in lock (a signoff command bench).

Every analog block is transistors (ip/luce.sp over the cells in $SIGNOFF_NETLIST); the integral
path's logic is the product RTL (rtl/luce_ipath.sv) in ngspice's d_cosim (Icarus), whose DAC bits
and gear reach the bench through kit inverters at transistor level. Ratio 16: 5.0 GHz from 312.5 MHz.

0. Start: every deck starts by power-up (all nodes from 0 V, uic). The bias and DAC alone from
   power-up to rest (2 us, the state run) give the DAC's settling: the time after which its
   current stays within 1 % of its rest (dac_settle_ns). Edge counts and the preset sweep's
   measurement start after it (t_quiet_ns); the loop decks, whose logic loads the DAC preset at
   ref's first edge after reset, close after the DAC has settled in a second state run with that
   load (dac_load_settle_ns), and the pump with it (t_settled_ns). A DAC that does not settle
   within T_DAC_MAX of power-up, or of the load, stops the bench. nbias is checked at its rest at the end of each run.
1. Presets: an open-loop sweep of nearby bands on a deck of bias, ring, DAC, buffer and the /2
   (its next stages) at DAC 0 and 255, then the DAC code interpolated and checked (the swept code).
   Here and in every loop deck the band pins are driven as the logic's flops drive them, each
   by a kit inverter (INVx1_ASAP7_75t_R) from the rail: the ring's frequency depends on how its
   band pins are driven (design review H2; doc/failures.md), so a sweep with tied pins would
   give presets for a ring that the loop does not run.
2. Phase run: the whole loop held open (PFD reset, accumulator held at the DAC preset, which lies
   DAC_OFFSET LSB below the swept code) until the bias, the DAC and the pump's replica loop have
   settled from power-up, to read where fb's first rising edge after t_settled + T_REF/2 falls
   (wherever it falls: fb's period is not the reference's while the preset is off). Trim run:
   the same deck, with the pump forced up and then down at Icp/2 by fup, fdn and half (the trim
   windows) from just after that measured edge, at trim code 8 (the logic's at reset); their
   frequencies give G (g_trim), and the logic's rule (rtl/luce_seq.sv) the trim code that the
   closed run uses (trim_code: (6 + code) * G near 14 * 0.16; count difference trim_diff over
   256 cycles). At the fixed code 8 the crossing ss with R and C -20 % had G = 0.135, and the
   gear shifted at cycle 72 of 80 (doc/failures.md).
3. Pump current: the pump and bias alone at vprop = vbref at that trim code, up and then down
   steered into vprop (icp_ua, the unit of the net pump charge a cycle).
4. Closed-loop run: the same start, with the reference placed so that fb lags it by 50 ps when
   the loop closes, N_CLOSED (96) reference cycles after closing. The integral path takes the DAC
   offset back at F = 2, shifts gear after four reversals (gear_cycle, read from the logic's gear
   output), loading the midpoint of its last two reversal values, and runs on at F = 7. The held
   cycles (design review C3): the DAC's code over each cycle from the shift on is read from the
   logic's record (the code set at the shift's edge, the midpoint, is the first); its final value
   (acc_end) is its mean over the run's last 16 cycles, acc_shift its mean over the 16 from the
   shift; the 16 held cycles are the first 16 after the shift from which the DAC's 16-cycle mean
   lies within +-0.5 LSB of the final value and stays there to the run's end (held_from_cycle;
   at worst the last 16). Fewer than 16 cycles at F = 7 leaves no such window and stops the bench.
   Over the held cycles, measured with meas/: the static phase error (spe_mean_ps, the mean of
   their errors; spe_ps adds the StrongARM's offset), spur, TIE, power, net pump charge over the
   pump current measured in 2., and the DAC's mean code read from its input bits (dac_mean,
   which must agree with the logic's record within 0.05 LSB; dac_err_lsb against the swept code).
   lock_err_ps is the peak |error| over the run's last 16 cycles, as its rows state
   (lock_err_held_ps over the held ones); spe_last16_mean_ps the mean error over the last 16.
   settle_ns: from the first cycle after closing to the first from which the phase error stays
   within +-5 ps of the last 16 cycles' mean.
5. The StrongARM's offset from its own mismatch loop over 32 fixed seeds at this corner
   (benches/sabb_lib.py; delvtrand sigma = 10 mV/sqrt(nfin)), its fb and fbb driven by the
   divider's own toggle and output stage and loaded as in the loop, its first bracket placed on
   the pin skew it measures.

Prints only 'name = number' figures on stdout (the log goes to stderr), after every run has
succeeded; exits non-zero when a simulation or a measurement fails, when the gear never shifts
or leaves fewer than 16 cycles at F = 7 (no held window), or when the edges of a DAC bit or the gear differ in count
between the logic, the bridge and the kit inverter's output (the bridge trap of d_cosim).
dac_err_lsb is printed for its row (within 1 LSB, design review B1), with a note on stderr
when it lies outside.

Time step: the loop runs at a 2 ps maximum step. At tt a 3 ps step gave lock figures within 0.5 ps
of it (lock_err_ps 4.45 against 4.86, spe_mean_ps 4.09 against 4.50) for 0.75 times the CPU, but
aborted at ff 54 ns into the closed loop, and a 4 ps step aborted at tt right after the preset's
load; both stopped with "timestep too small" after singular-matrix warnings at a node of a kit
flop in the PFD named ...#t (with four terminals given, ngspice names a BSIM-CMG device's internal
drain node so, not its thermal node: in a one-device run that node sits at the drain's voltage)
(loop bench runs of 2026-12-22, schematic, previous blocks). The preset sweep's bias aborted at
4 ps as well.

    python3 benches/loop.py [--max-step 2p]     the bench (signoff sets the environment)
    python3 benches/loop.py --selftest          edge counts, the VCD reader and its codes, the
                                                bridge check, the gear's cycle, the DAC mean, the
                                                held window and settling on the cases in
                                                tests/cases/loop/ and known code sequences
"""
import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import luce_bench as lb                  # noqa: E402
from luce_bench import BenchError, log   # noqa: E402
import sabb_lib                          # noqa: E402

ROOT = lb.ROOT
F_REF = 312.5e6
T_REF = 1.0 / F_REF
RATIO = 16                               # sel1 sel0 = 10: /2 then /8
F_TARGET = RATIO * F_REF                 # 5.0 GHz
PHASE_ERR = 50e-12                       # fb lags ref by this when the loop closes
DAC_OFFSET = 6                           # LSB between the DAC preset and the swept code (at least 6)
DAC_SIDE = -1                            # the preset below (-1) or above (+1) the swept code
T_PUMP = 9e-9                            # held open at least until then: the pump's replica loop
                                         # and vbref settle from power-up by about 8.5 ns at tt
                                         # (vbref 14 mV high at 5 ns, the ring 69 MHz fast)
N_CLOSED = 96                            # reference cycles after closing: the run's length; the
                                         # gear shifts at cycle 48-66 over corners and crossings
                                         # (66 at ss with R and C -20 %), and 16 held cycles at
                                         # F = 7 must follow (80 left none there)
N_HOLD = 16                              # the held cycles, measured; all at F = 7, the DAC settled
TRIM = 8                                 # pump trim code at reset, 1.0 x Icp: the trim windows' code
W_TRIM = 256                             # the logic's trim window (reference cycles) and its target
TRIM_TGT = 41                            # count difference round(0.16 * W_TRIM) (rtl/luce_seq.sv)
F_LOCK = 7                               # F after the gear shift
BAND_GUESS = 8                           # first band tried by the preset sweep
MAX_STEP = "2p"                          # loop runs: 100 steps a ring cycle (header: 3p and 4p abort)
PRESET_SPAN = 7e-9                       # the preset sweep's run past t_quiet: 13 rises of a ring
                                         # down to 1.85 GHz
PRESET_STEP = "2p"                       # preset sweep and pump current (4p aborted at tt in the bias)
T_RESET = 3e-9                           # edge counts start no earlier: the logic's reset (1 ns)
                                         # and the supplies' start are over
T_DAC_MAX = 10e-9                        # the DAC's settling budget (architecture, dac row: within
                                         # 1 % 10 ns after power-up); a slower DAC stops the bench
DAC_TOL = 0.01                           # settled: the DAC's current within 1 % of its rest
T_DAC_MARGIN = 0.5e-9                    # after the DAC's settling: iint, the stages' 192-fin
                                         # sources, follows the DAC's current within tens of ps
                                         # (estimate), so the ring is at its rate well before this
T_LOAD = T_REF + 50e-12                  # the logic loads its preset at ref's first rising edge
                                         # after reset (ref source edge at T_REF; 50 ps for ref's
                                         # two kit inverters, the logic's 5 ps and the DAC's kit
                                         # drivers)
FB_WAIT = 1.5 * T_REF                    # the phase run's fb edge must come within this after
                                         # t_settled + T_REF/2 (a ring 33 % slow: far outside the
                                         # presets' reach); none stops the bench
TRIM_GAP = 0.2e-9                        # the trim windows start this long after that fb edge
T_CODE = 0.1e-9                          # the DAC's code is settled this long after ref's edge
SETTLE_TOL = 5e-12                       # settling: into +-5 ps of the final cycles' mean
DAC_HELD_TOL = 0.5                       # the held cycles: the DAC's mean within +-0.5 LSB of its
                                         # final value (design review C3)
DAC_MEAN_AGREE = 0.05                    # the DAC's mean from its input bits against the logic's
                                         # record over the held cycles (LSB)
T_GATE = 2e-6                            # the bias and DAC's run from power-up to rest
BENCH_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]   # the bench's and the logic's drivers
CASES = os.path.join(ROOT, "tests", "cases", "loop")


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


# --- measurements on the runs' files (tested by --selftest) ------------------------------------

def edge_count(raw, vec, thr, falling=False, t_from=None, t_to=None):
    """Rising (or falling) crossings of vec through thr in [t_from, t_to], counted exactly: 0, 1,
    2, ... meas period gives cycles + 1 edges from two edges on; below two it fails and names the
    count, which is read here. Any other failure raises."""
    args = [lb.MEAS, "period", raw, vec, "--thr", f"{thr:.6g}"]
    if falling:
        args.append("--falling")
    if t_from is not None:
        args += ["--from", f"{t_from:.9g}"]
    if t_to is not None:
        args += ["--to", f"{t_to:.9g}"]
    res = subprocess.run(args, capture_output=True, text=True)
    if res.returncode == 0:
        m = re.search(r"(?m)^cycles\s*=\s*([0-9.eE+]+)\s*$", res.stdout)
        if not m:
            raise BenchError(f"meas period {vec}: no cycles line")
        return int(round(float(m.group(1)))) + 1
    m = re.search(r"too few edges: (\d+), need at least 2", res.stderr)
    if m and int(m.group(1)) < 2:
        return int(m.group(1))
    raise BenchError(f"meas period {vec} failed: {res.stderr.strip()}")


def first_rise(raw, vec, thr, t_from, t_to, tol=0.02e-12):
    """The first rising crossing of vec through thr in [t_from, t_to], to within tol: bracketed by
    exact edge counts (edge_count), the middle of the last bracket. None when there is none."""
    if edge_count(raw, vec, thr, False, t_from, t_to) == 0:
        return None
    lo, hi = t_from, t_to
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        if edge_count(raw, vec, thr, False, t_from, mid) > 0:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def settle_time(raw, vec, rest, tol, t_from, t_to, res=5e-12):
    """The time after which vec stays within rest * (1 +- tol) up to t_to: the last crossing of
    either level in [t_from, t_to], to within res (edge counts, each way); t_from when there is
    none and vec lies inside there. vec must lie inside the band over the end of the window."""
    levels = (rest * (1 - tol), rest * (1 + tol))
    lo_lv, hi_lv = sorted(levels)

    def crossings(a):
        return sum(edge_count(raw, vec, lv, f, a, t_to) for lv in levels for f in (False, True))

    end = lb.meas("avg", raw, vec, "--from", f"{t_to - 1e-9:.9g}", "--to", f"{t_to:.9g}")["avg"]
    if not lo_lv < end < hi_lv:
        raise BenchError(f"{vec} ends at {end:.6g}, outside {lo_lv:.6g} .. {hi_lv:.6g}")
    if crossings(t_from) == 0:
        v0 = lb.meas("avg", raw, vec, "--from", f"{t_from:.9g}", "--to", f"{t_from + res:.9g}")["avg"]
        if not lo_lv < v0 < hi_lv:
            raise BenchError(f"{vec} never crosses into {lo_lv:.6g} .. {hi_lv:.6g} after {t_from:.3g} s")
        return t_from
    lo, hi = t_from, t_to                  # a crossing in [lo, t_to], none in [hi, t_to]
    while hi - lo > res:
        mid = 0.5 * (lo + hi)
        if crossings(mid) > 0:
            lo = mid
        else:
            hi = mid
    return hi


def dac_budget(t_set, t_from, what):
    """The DAC's settling t_set (from power-up) against its budget: T_DAC_MAX after t_from (power-up,
    or the logic's load). Over it raises: the bench does not guess a start for a DAC that does
    not settle."""
    if t_set > t_from + T_DAC_MAX:
        raise BenchError(f"the DAC settles within {DAC_TOL*100:.0f} % of its current {t_set*1e9:.2f} ns after "
                         f"power-up ({what}), over its {T_DAC_MAX*1e9:.0f} ns budget"
                         + (f" after {t_from*1e9:.2f} ns" if t_from else ""))
    return t_set


def trim_windows(t_fb, t_fb0):
    """The trim windows from the measured fb edge t_fb, the first after t_fb0: the pump forced up
    from TRIM_GAP after it for 5 ns, then down for 5 ns (vprop: 5 R*Cr = 1.5 ns; the pump's replica
    about 2 ns). The edge must lie in [t_fb0, t_fb0 + FB_WAIT]."""
    if t_fb is None or not t_fb0 <= t_fb <= t_fb0 + FB_WAIT:
        raise BenchError(f"phase run: no fb edge within {FB_WAIT*1e9:.1f} ns after {t_fb0*1e9:.4f} ns"
                         + ("" if t_fb is None else f" (one at {t_fb*1e9:.4f} ns)"))
    t_up = t_fb + TRIM_GAP
    return (t_up, t_up + 5e-9), (t_up + 5e-9, t_up + 10e-9)


def _vcd_events(path, names):
    """The logic's own record (ngspice eprvcd): yields (t, node, value) for each change of a named
    node, in file order, value one of 0 1 x z. A node missing from the file, an unreadable line or
    a bad time raises."""
    scale = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise BenchError(f"VCD {path}: {e}")
    m = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not m:
        raise BenchError(f"VCD {path}: no $timescale")
    unit = int(m.group(1)) * scale[m.group(2)]
    ids = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        ids[code] = name
    for n in names:
        if n not in ids.values():
            raise BenchError(f"VCD {path}: no node {n}")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise BenchError(f"VCD {path}: no $enddefinitions")
    want = set(names)
    t = 0.0
    for line in body[1].splitlines()[1:]:
        line = line.strip()
        if not line or line in ("$dumpvars", "$end") or line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                t = int(line[1:]) * unit
            except ValueError:
                raise BenchError(f"VCD {path}: bad time {line!r}")
            continue
        v, code = line[0], line[1:]
        if v not in "01xXzZ" or code not in ids:
            raise BenchError(f"VCD {path}: unreadable line {line!r}")
        if ids[code] in want:
            yield t, ids[code], v.lower()


def vcd_transitions(path, names, t_from, t_to):
    """The logic's own record (ngspice eprvcd): for each named digital node, its (rises, falls)
    between 0 and 1 with t_from <= t <= t_to. A node missing from the file, an unknown value
    inside the window or an unreadable line raises."""
    level = {n: None for n in names}
    count = {n: [0, 0] for n in names}
    for t, n, v in _vcd_events(path, names):
        inside = t_from <= t <= t_to
        if v not in "01":
            if inside:
                raise BenchError(f"VCD {path}: {n} unknown at {t*1e9:.4f} ns")
            level[n] = None
            continue
        if inside and level[n] is not None and level[n] != v:
            count[n][0 if v == "1" else 1] += 1
        level[n] = v
    return {n: tuple(count[n]) for n in names}


def vcd_codes(path, names, times, inverted=False):
    """The code that the named nodes (LSB first) of the logic's record hold at each of `times`
    (ascending): each node's last value at or before the time; inverted: each bit read inverted
    (the logic hands its outputs out inverted). A node unknown or never set at a time raises."""
    if list(times) != sorted(times):
        raise BenchError("vcd_codes: times not ascending")
    level = {n: None for n in names}
    out = []

    def code_now(ts):
        c = 0
        for k, n in enumerate(names):
            if level[n] not in ("0", "1"):
                raise BenchError(f"VCD {path}: {n} unknown or unset at {ts*1e9:.4f} ns")
            b = int(level[n]) ^ (1 if inverted else 0)
            c |= b << k
        return c

    for t, n, v in _vcd_events(path, names):
        while len(out) < len(times) and times[len(out)] < t:
            out.append(code_now(times[len(out)]))
        level[n] = v
    while len(out) < len(times):
        out.append(code_now(times[len(out)]))
    return out


def held_window(codes, n_hold, tol):
    """The held cycles (design review C3): codes are the DAC's codes, one a cycle, from the first
    cycle after the gear shift to the run's last. The final value is their mean over the last
    n_hold cycles; the held window is the first n_hold cycles from which the DAC's n_hold-cycle
    mean lies within +-tol of it and stays there: the smallest i such that the mean of
    codes[j:j + n_hold] is within tol of the final value for every j from i to the last window.
    Returns (i, final value, the held window's mean); None when there are fewer than n_hold
    codes (the gear shifted too late)."""
    if len(codes) < n_hold:
        return None
    final = sum(codes[-n_hold:]) / n_hold
    means = [sum(codes[j:j + n_hold]) / n_hold for j in range(len(codes) - n_hold + 1)]
    i = len(means)
    while i > 0 and abs(means[i - 1] - final) <= tol:
        i -= 1
    # the last window is the final value itself, so i < len(means)
    return i, final, means[i]


def check_bridges(raw, vcd, pairs, vdd, t_from, t_to):
    """Every logic output that moved moved as often, each way, at the bridge's output and at the
    kit inverter that restores it. pairs: (logic node, bridge vector, inverter output vector).
    Returns {logic node: edges}; raises on the first bit that differs."""
    logic = vcd_transitions(vcd, [p[0] for p in pairs], t_from, t_to)
    out = {}
    for q, a, d in pairs:
        up, dn = logic[q]
        a_r = edge_count(raw, a, vdd / 2, False, t_from, t_to)
        a_f = edge_count(raw, a, vdd / 2, True, t_from, t_to)
        d_r = edge_count(raw, d, vdd / 2, False, t_from, t_to)
        d_f = edge_count(raw, d, vdd / 2, True, t_from, t_to)
        if (a_r, a_f) != (up, dn) or (d_f, d_r) != (up, dn):
            raise BenchError(f"{q}: the logic moved it {up} up and {dn} down; the bridge's output {a} "
                             f"rose {a_r} and fell {a_f} times, the inverter's output {d} fell {d_f} "
                             f"and rose {d_r} times")
        out[q] = up + dn
    return out


def dac_mean(raw, dvecs, vdd, t_from, t_to):
    """The DAC's mean code over [t_from, t_to] from its input bits (LSB first): each bit's time
    average over vdd, weighted. Over whole code periods it is the mean of the codes."""
    return sum((1 << k) * lb.meas("avg", raw, d, "--from", f"{t_from:.9g}", "--to", f"{t_to:.9g}")["avg"] / vdd
               for k, d in enumerate(dvecs))


def gear_cycle(raw, ref, gear, vdd, t_from, tol=0.25e-9):
    """The reference cycle after t_from at whose rising edge the gear shifted: the count of ref's
    rising edges from t_from up to the gear's rising edge. The gear's edge is bracketed to within
    tol (less than a reference period less the logic's delay) by edge counts, then ref's edges up
    to the bracket's end are counted. None when the gear never rose; raises when it moved again."""
    n = edge_count(raw, gear, vdd / 2, False, t_from)
    if n == 0:
        return None
    nf = edge_count(raw, gear, vdd / 2, True, t_from)
    if n != 1 or nf != 0:
        raise BenchError(f"the gear moved more than once after closing ({n} rising, {nf} falling edges)")
    lo, hi = t_from, float(lb.meas("info", raw)["t_end_ns"]) * 1e-9
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        if edge_count(raw, gear, vdd / 2, False, t_from, mid) == 1:
            hi = mid
        else:
            lo = mid
    return edge_count(raw, ref, vdd / 2, False, t_from, hi)


def phase_list(raw, vdd, t_from, n):
    """fb - ref (s) at each of the n reference edges from t_from (meas phase --list); exactly n."""
    res = subprocess.run([lb.MEAS, "phase", raw, "v(ref)", "v(fb)", "--thr", f"{vdd/2:.6g}", "--from",
                          f"{t_from:.9g}", "--last", str(n), "--list"], capture_output=True, text=True)
    if res.returncode != 0:
        raise BenchError(f"meas phase failed: {res.stderr.strip()}")
    errs = [float(v) * 1e-12 for v in re.findall(r"(?m)^err_ps_\d+\s*=\s*(\S+)\s*$", res.stdout)]
    if len(errs) != n:
        raise BenchError(f"meas phase listed {len(errs)} reference edges from {t_from*1e9:.3f} ns, {n} expected")
    return errs


def settle_index(errs, tol, n_final):
    """The first index from which every |err - final mean| <= tol (final mean: the last n_final
    errors, design review B2); None when the last error lies outside."""
    if len(errs) < n_final + 1:
        raise BenchError(f"{len(errs)} cycles: too few for a final mean of {n_final}")
    mean = sum(errs[-n_final:]) / n_final
    k = len(errs)
    while k > 0 and abs(errs[k - 1] - mean) <= tol:
        k -= 1
    return None if k == len(errs) else k


# --- decks ---------------------------------------------------------------------------------

CORE = """* luce preset sweep at {corner}: ring band {band}, DAC code {code}, loaded by buffer and /2
.include {header}
.include {netlist}
.include {kit}
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vdd nbias pbias vbref bias
* vprop at vbref through the pump's resistor and ripple capacitor, as the pump leaves it when idle
Rprop vbref vprop {{2k*rfac}}
Cprop vprop 0 {{150f*cfac}}
Xring vdd 0 {bands} iint vprop nbias ck ckb ring
{drivers}
Xdac vdd 0 nbias {dnodes} iint dac
Xbuf vdd 0 ck out buf
Cload out 0 {{30f*cfac}}
Xdiv2 vdd 0 ckb c2 c2b div2
{start}
.tran 1p {tstop} 0 {maxstep}{uic}
* measured after the bias and the DAC have settled from power-up ({tq}), over 12 periods; the run
* lasts 7 ns more so that a ring down to 1.85 GHz is measured (ff with R and C +20 % at band 8,
* code 0 gave fewer than 13 rises in 4.5 ns)
.meas tran ta when v(ck)={{vdd/2}} td={tq} rise=1
.meas tran tb when v(ck)={{vdd/2}} td={tq} rise=13
.meas tran fghz param='12/(tb-ta)/1e9'
.meas tran nbias_end avg v(nbias) from={tn0} to={tn1}
.end
"""

STATE = """* luce bias and DAC from power-up to rest at {corner}: DAC code {what}
* The DAC's settling: its current (i(idac)) against its rest. iint is held through 10 ohm near the
* ring's mean. Gear: under trap the DAC's current through the 10 ohm rang +-1.7 % at rest (ss);
* 10 Gohm from each node to ground (70 pA at most): without it Gear's power-up stopped at the
* bias's enb node at ff (timestep too small at 53 ps). The 50 ps maximum step reads the settling
* within the 10 ns budget to a fraction of a step.
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vdd nbias pbias vbref bias
{bits}
Xdac vdd 0 nbias d0 d1 d2 d3 d4 d5 d6 d7 iint dac
Vh vh 0 {{vdd/3}}
Rh vh iint 10
.options method=gear klu rshunt=1e10
.control
set filetype=binary
tran 10p {tstop} 0 50p uic
let idac = -i(vh)
write {raw} all
rusage all
.endc
.end
"""


ICP = """* luce pump current at {corner}: trim {trim}, half low, vprop held near vbref
* The pump and bias alone, powered up from 0 (a transient: the kit cells' operating point is
* ill-posed at rest); up and dn come as from the PFD (a source, a kit inverter to the complement,
* a second to the pulse), every control from a kit inverter. vprop is held through 10 ohm at
* vbref's rest ({vhold:.4f} V, from the bias-and-DAC state run); the pump's current is the change
* of the hold source's current plus the change of the current in R (vbref moves by Icp*Rref when
* a current leaves the dump),
* from the idle window (both currents dumped) to the window with up, then dn, steered into vprop.
.include {header}
.include {netlist}
.include {kit}
Vdd vdd 0 {{vdd}}
Xb vdd 0 vdd nbias pbias vbref bias
Vupi upi 0 pwl(0 0 {t1:.4e} 0 {t1e:.4e} {{vdd}} {t2:.4e} {{vdd}} {t2e:.4e} 0)
Xu1 0 vdd upi upb INVx2_ASAP7_75t_R
Xu2 0 vdd upb up INVx2_ASAP7_75t_R
Vdni dni 0 pwl(0 0 {t2:.4e} 0 {t2e:.4e} {{vdd}} {t3:.4e} {{vdd}})
Xd1 0 vdd dni dnb INVx2_ASAP7_75t_R
Xd2 0 vdd dnb dn INVx2_ASAP7_75t_R
Vctl ctln 0 {{vdd}}
Xfu 0 vdd ctln fup INVx1_ASAP7_75t_R
Xfd 0 vdd ctln fdn INVx1_ASAP7_75t_R
Xha 0 vdd ctln half INVx1_ASAP7_75t_R
{trimdrv}
Xcp vdd 0 up upb dn dnb fup fdn half trim0 trim1 trim2 trim3 nbias pbias vprop vbref cp
* vprop: the ring's starving gate (estimate) and the wire between blocks; the hold source
Cvp vprop 0 {{2.5f*cfac}}
Vhold vh 0 {vhold:.6f}
Rh vh vprop 10
.options method=trap klu
.control
set filetype=binary
save i(vhold) v(vprop) v(vbref)
tran 1p {t3:.4e} 0 {maxstep} uic
let iv = i(vhold) + (v(vprop) - v(vbref))/{rprop}
let dv = v(vprop) - v(vbref)
write {raw} iv dv
rusage all
.endc
.end
"""

LOOP = """* luce loop at {corner}: 5.0 GHz from 312.5 MHz (N = 16), band {band}, accumulator preset {acc}
* {what}
.include {header}
.include {netlist}
.include {kit}
.include {root}/ip/luce.sp
.param tclose={tclose}
Vdd vdd 0 {{vdd}}
* the bench's own drivers (reference source, logic controls) run on vddb, outside the IP's power
Vddb vddb 0 {{vdd}}

* reference: 20 ps edges through 100 ohm into two kit inverters (a real source impedance and edge);
* {refnote}
Vrefs refs 0 pwl({refpwl})
Rrefs refs refa 100
Xref1 0 vddb refa refb INVx2_ASAP7_75t_R
Xref2 0 vddb refb ref INVx2_ASAP7_75t_R

* loop controls from the logic (kit inverter pairs): open until tclose, then closed; fup, fdn and
* half force the pump up and down at Icp/2 while the loop is open (the trim windows)
Vopens opens 0 pwl(0 {{vdd}} {{tclose}} {{vdd}} {{tclose+20p}} 0)
Xop1 0 vddb opens opena INVx1_ASAP7_75t_R
Xop2 0 vddb opena open INVx1_ASAP7_75t_R
Vfups fups 0 pwl({fuppwl})
Xfu1 0 vddb fups fupa INVx1_ASAP7_75t_R
Xfu2 0 vddb fupa fup INVx1_ASAP7_75t_R
Vfdns fdns 0 pwl({fdnpwl})
Xfd1 0 vddb fdns fdna INVx1_ASAP7_75t_R
Xfd2 0 vddb fdna fdn INVx1_ASAP7_75t_R
Vhalfs halfs 0 pwl({halfpwl})
Xha1 0 vddb halfs halfa INVx1_ASAP7_75t_R
Xha2 0 vddb halfa half INVx1_ASAP7_75t_R

* the IP: pump at trim {trim} (forced and halved only in the trim windows); band {band}; ratio 16 (sel1 sel0 = 10)
Xl vdd 0 vdd ref open fup fdn half {trims} {bands} d0 d1 d2 d3 d4 d5 d6 d7 0 vdd out fb fbb bb bbb vprop luce
Cload out 0 {{30f*cfac}}

* integral path logic (rtl/luce_ipath.sv) in Icarus: preset (and gear {pgear}) loaded under reset,
* held until tclose
Vrst rst 0 pwl(0 0 1n 0 {{1n+20p}} {{vdd}})
Vhold hold 0 pwl(0 {{vdd}} {{tclose}} {{vdd}} {{tclose+20p}} 0)
Vld ld 0 pwl(0 {{vdd}} 4.4n {{vdd}} {{4.4n+20p}} 0)
.model adcb adc_bridge(in_low={{0.5*vdd-1m}} in_high={{0.5*vdd+1m}} rise_delay=1p fall_delay=1p)
Ain [ref rst bb hold ld {pnodes} {fnodes} pg{xin}]
+   [ref_d rst_d bb_d hold_d ld_d {pdig} {fdig} pg_d{xdig}] adcb
.model luce_ipath d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=5e-12
Aipath [ref_d rst_d bb_d hold_d ld_d {pdig} {fdig} pg_d{xdig}]
+      [q0 q1 q2 q3 q4 q5 q6 q7 qgear qbbq{xq}] luce_ipath
* the logic's output flops, inverted into the bridge and restored by one kit inverter a bit;
* the gear (inverted, as the logic hands it out) into one more bridge and inverter, read here
.model dacb dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=2p t_fall=2p)
Aout [q0 q1 q2 q3 q4 q5 q6 q7 qgear{xq}] [a0 a1 a2 a3 a4 a5 a6 a7 agear{xa}] dacb
{dacdrv}{xlines}
Xgdrv 0 vddb agear gear INVx1_ASAP7_75t_R
Cgear gear 0 {{1f*cfac}}
{consts}
{start}
{meas}
.control
set filetype=binary
save v(ref) v(fb) v(fbb) v(out) v(vprop) v(xl.vbref) v(bb) v(agear) v(gear) {dsave} {asave} i(vdd) v(xl.nbias){xsave}
tran 1p {tstop} 0 {maxstep}{uic}
let ir = (v(vprop) - v(xl.vbref)) / {rprop}
write {raw} v(ref) v(fb) v(fbb) v(out) v(vprop) v(xl.vbref) v(bb) v(agear) v(gear) ir {dsave} {asave} i(vdd) v(xl.nbias){xsave}
eprvcd q0 q1 q2 q3 q4 q5 q6 q7 qgear{xq} > {vcd}
rusage all
.endc
.end
"""


# Every deck starts by power-up: every node from 0 V (uic), the DAC settled (state run) before the
# bench measures. (A start from an operating point solved from the bias and DAC at rest, kept for a
# DAC that settled in about 1 us, failed at every corner and was dropped: the DAC's budget is 10 ns
# from power-up, and a slower DAC stops the bench.)
START_POWERUP = """* start: power-up, every node from 0 V (the DAC within 1 % of its rest {t_dac:.2f} ns after it)
.options method=trap klu"""


def band_drivers(band):
    """The band pins b0..b3 at `band`, each driven by a kit inverter (INVx1_ASAP7_75t_R, on the
    IP's supply) from the rail, as the logic's output flops drive them: never tied to a rail (the
    ring's frequency depends on it, design review H2)."""
    return ("* the band pins, each from a kit inverter as the logic's flops drive them\n"
            + "\n".join(f"Xbdrv{k} 0 vdd {'0' if b else 'vdd'} b{k} INVx1_ASAP7_75t_R"
                        for k, b in enumerate(bits(band, 4))))


def pwl_rows(pts):
    return "\n+ ".join(" ".join(pts[i:i + 4]) for i in range(0, len(pts), 4))


def landing_off(length, step):
    """How far a level of this length lies from where ngspice's steps from the level's first
    corner land, in maximum steps (0 on a landing .. 0.25): after a corner ngspice steps either
    0.1, 0.2, 0.4 and 0.8 of the maximum step and then whole ones, landing (k + 1/2) steps on, or
    whole steps straight away, landing k steps on. A corner on a landing is reached by that sum of
    steps a few hundred ulps short, and ngspice then forces a step of that length, which Newton
    cannot solve: the run stops ("timestep too small"; at k + 1/2: the agree bench's phase step,
    1555 ps = 777.5 steps of 2 ps; at k: the loop bench at ss with wire loads doubled, a rise
    3.8e-20 s after the last point of 790 whole steps)."""
    frac = (length / step) % 1.0
    return min(frac, abs(frac - 0.5), 1.0 - frac)


def fall_start(rise_end, next_rise, step, edge=20e-12):
    """Where a reference pulse's falling edge starts: near half-way between its rising edges, moved
    by at most half a maximum step so that each level lies as far as it can from the landings of
    ngspice's steps (landing_off: a quarter step when the period less two edges is a whole number
    of steps). Design failures, the agree bench and the loop bench at the crossings."""
    mid = 0.5 * (rise_end - edge + next_rise)

    def score(j):
        tf = mid + j * step / 40
        return min(landing_off(tf - rise_end, step), landing_off(next_rise - tf - edge, step)), -abs(j)
    return mid + max(range(-20, 21), key=score) * step / 40


def ref_pwl(rises, tstop, step):
    """The reference source: a rising edge (20 ps) at each time in rises, falling about half-way
    to the next (fall_start, for the maximum step `step`); low before the first. Times are written
    to 13 digits and the falls placed from the times as written."""
    edge = 20e-12
    w = lambda t: float(f"{t:.12e}")    # noqa: E731  a time as the deck holds it
    pts = ["0 0"] if rises[0] > 0 else []
    for k, t0 in enumerate(rises):
        if t0 > tstop:
            break
        t0 = w(t0)
        nxt = w(rises[k + 1]) if k + 1 < len(rises) else t0 + T_REF
        tf = w(fall_start(w(t0 + edge), nxt, step, edge))
        pts += [f"{t0:.12e} 0", f"{w(t0 + edge):.12e} {{vdd}}", f"{tf:.12e} {{vdd}}", f"{w(tf + edge):.12e} 0"]
    return pwl_rows(pts)


def trim_code(f_up, f_dn, cur=TRIM, w=W_TRIM, tgt=TRIM_TGT, f_target=None):
    """The pump trim code that the logic sets from its trim windows (rtl/luce_seq.sv, S_TRIM_DN and
    S_TRIM_SET): the count difference diff = count up - count down of fb at ratio 16 over w reference
    cycles is w * (f_up - f_dn) / f_target, whole; (6 + new) = ((6 + cur) * tgt + diff // 2) // diff,
    held to 0..15; no positive difference gives 15 (the most current). Returns (code, diff)."""
    f_target = F_TARGET if f_target is None else f_target
    diff = round(w * (f_up - f_dn) / f_target)
    if diff <= 0:
        return 15, diff
    dv = ((6 + cur) * tgt + diff // 2) // diff
    return (0 if dv < 6 else 15 if dv > 21 else dv - 6), diff


def seconds(step):
    """A maximum step as the decks write it ("2p") in seconds."""
    return float(step[:-1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9}[step[-1]]


def window_pwl(windows):
    """A logic control high over each (start, end) window, 20 ps edges; low otherwise."""
    pts = ["0 0"]
    for a, b in windows:
        pts += [f"{a:.6e} 0", f"{a + 20e-12:.6e} {{vdd}}", f"{b:.6e} {{vdd}}", f"{b + 20e-12:.6e} 0"]
    return " ".join(pts)


class Loop:
    """The corner's loop decks and runs, in env.dir (shared by the loop and agree benches)."""

    def __init__(self, env, max_step=MAX_STEP):
        self.env = env
        self.vdd = env.vdd
        self.rprop = 2e3 * env.rfac
        self.max_step = max_step
        self._state = {}
        lb.spiceinit(env.dir)
        self.kit = lb.kit_cells(env.dir, env.netlist, BENCH_CELLS)
        self.vvp = os.path.join(env.dir, "luce_ipath_cosim.vvp")
        src = [os.path.join(ROOT, p) for p in ("benches/cosim/luce_ipath_cosim.sv", "rtl/luce_accum.sv",
                                              "rtl/luce_dsm.sv", "rtl/luce_ipath.sv")]
        res = subprocess.run(["iverilog", "-g2012", "-s", "luce_ipath_cosim", "-o", self.vvp, *src],
                             capture_output=True, text=True)
        if res.returncode != 0:
            raise BenchError("iverilog failed: " + res.stderr.strip())

    def run(self, name, deck):
        return lb.run(self.env.dir, name, deck)

    def cosim_arg(self, vvp):
        """The Icarus image as d_cosim's sim_args names it: relative to the run folder, where
        ngspice runs, since ngspice lowercases the deck's text and an absolute path with a capital
        letter in it (a project cloned to /tmp/tmp.AbC) would name no file, leaving the logic
        unconnected."""
        rel = os.path.relpath(vvp, self.env.dir)
        if rel != rel.lower():
            raise BenchError(f"the Icarus image {rel} has a capital letter, which ngspice lowercases")
        return rel

    def path(self, name):
        return os.path.join(self.env.dir, name)

    # -- the bias and the DAC from power-up to rest: the DAC's settling, and the bench's times --
    def dac_state(self, code, code0=None):
        """The bias and DAC alone from power-up to T_GATE (STATE deck) at DAC code `code`, or at
        code0 until T_LOAD and `code` after (as the logic loads its preset): (nbias at rest, the
        DAC's current at rest, the DAC's settling: the time from power-up after which its current
        stays within DAC_TOL of its rest). Every node of the bias and DAC must be at rest (1 mV)
        from T_GATE / 2 on: a DAC still moving there stops the bench."""
        key = (code, code0)
        if key not in self._state:
            name = f"state_c{code:03d}" + ("" if code0 is None else f"_from{code0:03d}")
            raw = self.path(name + ".raw")
            if code0 is None:
                what = f"{code} from power-up"
                bits_ = "\n".join(f"Vd{k} d{k} 0 {'{vdd}' if b else '0'}" for k, b in enumerate(bits(code, 8)))
            else:
                what = f"{code0} from power-up, {code} from {T_LOAD*1e9:.3f} ns (the logic's load)"
                bits_ = "\n".join(
                    f"Vd{k} d{k} 0 pwl(0 {v0} {T_LOAD:.6e} {v0} {T_LOAD + 20e-12:.6e} {v1})"
                    for k, (v0, v1) in enumerate(zip(["{vdd}" if b else "0" for b in bits(code0, 8)],
                                                     ["{vdd}" if b else "0" for b in bits(code, 8)])))
            self.run(name, STATE.format(corner=self.env.corner, what=what, header=self.env.header,
                                        netlist=self.env.netlist, bits=bits_, tstop=f"{T_GATE:.4e}", raw=raw))
            res = subprocess.run([lb.MEAS, "info", raw], capture_output=True, text=True)
            if res.returncode != 0:
                raise BenchError(f"meas info {name}: {res.stderr.strip()}")
            names = [n for n in res.stderr.split()
                     if re.fullmatch(r"v\((nbias|pbias|xbias\.[\w.]+|xdac\.[\w.]+)\)", n)]
            if not any(n.startswith("v(xdac.") for n in names) or "v(nbias)" not in names:
                raise BenchError(f"{name}: no node of the DAC, or no nbias, in the run")
            if "i(idac)" not in res.stderr.split():
                raise BenchError(f"{name}: no i(idac) (the DAC's current) in the run")
            avg = lambda n, a, b: lb.meas("avg", raw, n, "--from", f"{a:.6g}", "--to", f"{b:.6g}")["avg"]
            for n in names:
                rest = avg(n, T_GATE - 0.1e-6, T_GATE)
                half = avg(n, T_GATE / 2 - 0.1e-6, T_GATE / 2)
                if abs(rest - half) > 1e-3:
                    raise BenchError(f"{name}: {n} still moves after {T_GATE/2*1e6:.1f} us "
                                     f"({half*1e3:.1f} mV, then {rest*1e3:.1f} mV): the DAC does not settle")
            i_rest = avg("i(idac)", T_GATE - 0.1e-6, T_GATE)
            if not i_rest > 0:
                raise BenchError(f"{name}: the DAC gives no current at rest ({i_rest:.3g} A)")
            t_set = settle_time(raw, "i(idac)", i_rest, DAC_TOL, 0.0, T_GATE)
            log(f"bias and DAC, code {what}: DAC current {i_rest*1e6:.2f} uA at rest, "
                f"within {DAC_TOL*100:.0f} % of it from {t_set*1e9:.3f} ns")
            self._state[key] = (avg("v(nbias)", T_GATE - 0.1e-6, T_GATE), i_rest, t_set,
                                avg("v(vbref)", T_GATE - 0.1e-6, T_GATE))
        return self._state[key]

    @property
    def t_dac(self):
        """The DAC's settling from power-up at mid-code (the logic's reset code); over T_DAC_MAX it
        stops the bench."""
        return dac_budget(self.dac_state(128)[2], 0.0, "code 128")

    @property
    def t_quiet(self):
        """Edge counts and the preset sweep's measurement start here: after the reset and the DAC."""
        return max(T_RESET, self.t_dac + T_DAC_MARGIN)

    def t_settled(self, code):
        """The loop decks close after this: the pump and vbref at rest (T_PUMP) and the DAC settled
        after the logic loads `code` at T_LOAD (its settling over T_DAC_MAX after the load stops
        the bench)."""
        t = dac_budget(self.dac_state(code, 128)[2], T_LOAD, f"code {code} loaded")
        return max(T_PUMP, t + T_DAC_MARGIN)

    def start(self):
        """The start lines of a deck (START_POWERUP) and the tran's uic flag."""
        return START_POWERUP.format(t_dac=self.t_dac * 1e9), " uic"

    def check_rest(self, v, code, where):
        """The bias (nbias) at its rest at the end of a run (within 2 mV): not in its off state."""
        v0 = self.dac_state(128)[0]              # nbias does not depend on the code
        if abs(v - v0) > 2e-3:
            raise BenchError(f"{where}: nbias is at {v*1e3:.1f} mV, not at its rest {v0*1e3:.1f} mV")

    # -- presets: the ring, DAC and bias with the buffer and /2 as loads --
    def core_freq(self, band, code):
        """The ring's frequency at band and DAC code (CORE deck), each point run once."""
        key = ("core", band, code)
        if key not in self._state:
            self._state[key] = self._core_freq(band, code)
        return self._state[key]

    def _core_freq(self, band, code):
        drv = "\n".join(f"Xdrv{k} 0 vdd {'0' if b else 'vdd'} d{k} INVx1_ASAP7_75t_R"
                        for k, b in enumerate(bits(code, 8)))
        drv += "\n" + band_drivers(band)
        bands = " ".join(f"b{k}" for k in range(4))
        st, uic = self.start()
        tq = self.t_quiet
        deck = CORE.format(corner=self.env.corner, band=band, code=code, header=self.env.header,
                           netlist=self.env.netlist, kit=self.kit,
                           bands=bands, drivers=drv,
                           dnodes=" ".join(f"d{k}" for k in range(8)), maxstep=PRESET_STEP,
                           start=st, uic=uic, tq=f"{tq*1e9:.4f}n", tstop=f"{(tq + PRESET_SPAN)*1e9:.4f}n",
                           tn0=f"{(tq + PRESET_SPAN - 1.5e-9)*1e9:.4f}n",
                           tn1=f"{(tq + PRESET_SPAN - 0.5e-9)*1e9:.4f}n")
        text = self.run(f"preset_b{band:02d}_c{code:03d}", deck)
        self.check_rest(lb.value(text, "nbias_end"), code, f"preset sweep at band {band} code {code}")
        f = lb.value(text, "fghz") * 1e9
        log(f"preset sweep: band {band} code {code}: {f/1e9:.4f} GHz")
        return f

    def find_presets(self):
        """Nearby bands at DAC 0 and 255: the band whose reach holds the target nearest mid-code."""
        target = F_TARGET
        band, seen, tried = BAND_GUESS, {}, 0
        while tried < 6:
            tried += 1
            lo, hi = self.core_freq(band, 0), self.core_freq(band, 255)
            seen[band] = (lo, hi)
            if lo < target < hi:
                break
            # the DAC spans about 1.7 band steps (ip/ring.sp): estimate the bands to move
            steps = (target - (lo + hi) / 2) / ((hi - lo) / 1.7)
            step = max(1, round(steps)) if target > hi else min(-1, round(steps))
            band = min(15, max(0, band + step))
            if band in seen:
                raise BenchError(f"no band reaches {target/1e9} GHz: seen {seen}")
        else:
            raise BenchError(f"preset sweep found no band for {target/1e9} GHz: {seen}")
        lo, hi = seen[band]
        code = round(255 * (target - lo) / (hi - lo))
        # bands overlap: where the code lies in the outer quarter, the neighbour may hold the
        # target nearer mid-code, leaving the integral path room both ways
        nb = band + 1 if code > 191 else band - 1 if code < 64 else None
        if nb is not None and 0 <= nb <= 15:
            lo2, hi2 = seen.get(nb) or (self.core_freq(nb, 0), self.core_freq(nb, 255))
            seen[nb] = (lo2, hi2)
            if lo2 < target < hi2:
                code2 = round(255 * (target - lo2) / (hi2 - lo2))
                if abs(code2 - 128) < abs(code - 128):
                    band, code, lo, hi = nb, code2, lo2, hi2
        f = self.core_freq(band, code)
        # one secant step from the checked point
        slope = (hi - lo) / 255
        code2 = min(255, max(0, code + round((target - f) / slope)))
        if code2 != code:
            f = self.core_freq(band, code2)
            code = code2
        return band, code, f, slope

    # -- the pump's current at vprop = vbref, a trim code, half low --
    def pump_current(self, code=TRIM):
        """Up and down currents (A) at trim `code`, half low, vprop held at vbref's rest: each the mean over
        the last ns of its 3 ns window against the idle window's (bias settled by 4 ns)."""
        trimdrv = "\n".join(f"Vt{k} t{k}n 0 {0 if b else '{vdd}'}\nXt{k} 0 vdd t{k}n trim{k} INVx1_ASAP7_75t_R"
                            for k, b in enumerate(bits(code, 4)))
        t1, t2, t3 = 7e-9, 10e-9, 13e-9
        raw = self.path("icp.raw")
        self.run("icp", ICP.format(corner=self.env.corner, trim=code, header=self.env.header,
                                   netlist=self.env.netlist, kit=self.kit, trimdrv=trimdrv, rprop=self.rprop,
                                   t1=t1, t1e=t1 + 20e-12, t2=t2, t2e=t2 + 20e-12, t3=t3,
                                   maxstep=PRESET_STEP, raw=raw, vhold=self.dac_state(128)[3]))
        avg = lambda v, a, b: lb.meas("avg", raw, v, "--from", f"{a:.6g}", "--to", f"{b:.6g}")["avg"]
        i0, iu, idn = avg("iv", t1 - 1e-9, t1), avg("iv", t2 - 1e-9, t2), avg("iv", t3 - 1e-9, t3)
        dv = [avg("dv", t - 1e-9, t) for t in (t1, t2, t3)]
        up, dn = iu - i0, i0 - idn
        if not (up > 0 and dn > 0):
            raise BenchError(f"pump currents not positive: up {up}, dn {dn}")
        log(f"pump at vprop - vbref = {dv[0]*1e3:.1f} mV (idle), {dv[1]*1e3:.1f} (up), {dv[2]*1e3:.1f} (dn), "
            f"trim {code}: up {up*1e6:.2f} uA, down {dn*1e6:.2f} uA")
        return up, dn

    # -- the whole loop --
    def loop_deck(self, band, acc, what, rises, refnote, tclose, tstop, raw, pgear=0, meas="", trim=(),
                  max_step=None, logic=None, tcode=TRIM):
        """acc: the accumulator's 8.8 preset (DAC code << 8 for a whole code); pgear: the gear
        loaded with it; rises: the reference source's rising edges; trim: ((up_from, up_to),
        (down_from, down_to)) windows forcing the pump at Icp/2 while the loop is open; tcode: the
        pump's trim code. logic: for
        another d_cosim wrapper of the integral path with more pins (benches/bandstep.py), a dict
        of vvp (its image), bands (the IP's band pins' nodes), and xin, xdig, xq, xa, xsave (the
        further input nodes, their digital nodes, outputs, bridged outputs and saved vectors, each
        a string starting with a space) and xlines (its drivers and sources, starting with a newline);
        None: luce_ipath_cosim, the band pins each driven by a kit inverter from the rail, as the
        logic's flops drive them (band_drivers)."""
        x = {"xin": "", "xdig": "", "xq": "", "xa": "", "xsave": "", "xlines": ""}
        if logic:
            x.update({k: logic[k] for k in x})
            bands = logic["bands"]
        else:
            x["xlines"] = "\n" + band_drivers(band)
            bands = " ".join(f"b{k}" for k in range(4))
        start, uic = self.start()
        consts = [f"Vp{k} p{k} 0 {'{vdd}' if b else '0'}" for k, b in enumerate(bits(acc, 16))]
        consts += [f"Vf{k} f{k} 0 {'{vdd}' if b else '0'}" for k, b in enumerate(bits(F_LOCK, 3))]
        consts.append(f"Vpg pg 0 {'{vdd}' if pgear else '0'}")
        dacdrv = "\n".join(f"Xdrv{k} 0 vdd a{k} d{k} INVx1_ASAP7_75t_R" for k in range(8))
        return LOOP.format(
            corner=self.env.corner, band=band, acc=f"{acc >> 8}+{acc & 255}/256", what=what,
            header=self.env.header, netlist=self.env.netlist, root=ROOT, kit=self.kit,
            tclose=f"{tclose:.6e}", trim=tcode, tstop=f"{tstop*1e9:.4f}n", maxstep=max_step or self.max_step,
            raw=raw, vcd=os.path.splitext(raw)[0] + ".vcd", refnote=refnote,
            refpwl=ref_pwl(rises, tstop, seconds(max_step or self.max_step)), pgear=pgear,
            fuppwl=window_pwl(trim[:1]), fdnpwl=window_pwl(trim[1:2]),
            halfpwl=window_pwl([(trim[0][0] - 0.1e-9, trim[1][1] + 0.1e-9)] if trim else []),
            trims=" ".join("vdd" if b else "0" for b in bits(tcode, 4)),
            bands=bands,
            pnodes=" ".join(f"p{k}" for k in range(16)), fnodes=" ".join(f"f{k}" for k in range(3)),
            pdig=" ".join(f"p{k}_d" for k in range(16)), fdig=" ".join(f"f{k}_d" for k in range(3)),
            vvp=self.cosim_arg(logic["vvp"] if logic else self.vvp), dacdrv=dacdrv, **x, meas=meas, rprop=self.rprop, consts="\n".join(consts),
            start=start, uic=uic,
            dsave=" ".join(f"v(d{k})" for k in range(8)), asave=" ".join(f"v(a{k})" for k in range(8)))

    def check_logic(self, name, t_to):
        """The bridge trap: each DAC bit and the gear moved alike in the logic, at the bridge and at
        the kit inverter, from T_RESET (the supplies and the logic's reset are over; the preset's
        load at T_LOAD is inside, the DAC's settling does not bear on it) to t_to. Returns the
        DAC bits' and the gear's edge counts."""
        raw = self.path(name + ".raw")
        self.check_rest(lb.meas("avg", raw, "v(xl.nbias)", "--from", f"{t_to - 1e-9:.9g}",
                                "--to", f"{t_to:.9g}")["avg"], 128, f"run {name}")
        pairs = [(f"q{k}", f"v(a{k})", f"v(d{k})") for k in range(8)] + [("qgear", "v(agear)", "v(gear)")]
        return check_bridges(self.path(name + ".raw"), self.path(name + ".vcd"), pairs, self.vdd,
                             T_RESET, t_to)


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main(max_step):
    env = lb.Env()
    lp = Loop(env, max_step)
    vdd = env.vdd
    log(f"loop bench at {env.corner}: max step {max_step}, {N_CLOSED} cycles closed")
    band, code, f_pre, slope = lp.find_presets()
    log(f"presets: band {band}, swept code {code}: {f_pre/1e9:.5f} GHz; DAC LSB {slope/1e6:.3f} MHz")
    # the DAC preset lies DAC_OFFSET LSB to DAC_SIDE of the swept code (the other side near a rail)
    side = DAC_SIDE if 16 <= code + DAC_SIDE * DAC_OFFSET <= 239 else -DAC_SIDE
    preset = code + side * DAC_OFFSET

    # the bias, the DAC and the pump at rest before the loop closes: the DAC's settling from
    # power-up (mid-code) and after the logic loads the preset
    t_settled = lp.t_settled(preset)
    log(f"DAC settled {lp.t_dac*1e9:.3f} ns after power-up (code 128), "
        f"{lp.dac_state(preset, 128)[2]*1e9:.3f} ns with the preset {preset} loaded at {T_LOAD*1e9:.2f} ns: "
        f"edge counts from {lp.t_quiet*1e9:.3f} ns, the loop held open until {t_settled*1e9:.3f} ns")

    # phase run: the loop held open throughout at the DAC preset, the reference unshifted, until
    # the first fb edge half a cycle after t_settled (so that the loop closes at rest), wherever
    # it falls: with the preset off, fb's period is not the reference's
    t_fb0 = t_settled + T_REF / 2
    plain = lambda t: [k * T_REF for k in range(int(t / T_REF) + 2)]
    t_a = t_fb0 + FB_WAIT + 0.1e-9
    lp.run("phase", lp.loop_deck(band, preset << 8, "phase run: held open", plain(t_a), "312.5 MHz, unshifted",
                                 1.0, t_a, "phase.raw"))
    praw = lp.path("phase.raw")
    t_fb = first_rise(praw, "v(fb)", vdd / 2, t_fb0, t_fb0 + FB_WAIT)
    # trim run: the same deck, the pump forced up, then down, at Icp/2 from just after that fb
    # edge (the trim windows): the ring's frequency each way gives the proportional gain
    # G = (f+ - f-)/f that the trim sets
    (t_up, t_dn), (_, t_end) = trim_windows(t_fb, t_fb0)
    lp.run("trim", lp.loop_deck(band, preset << 8, "trim run: held open, pump forced up then down",
                                plain(t_end), "312.5 MHz, unshifted", 1.0, t_end, "trim.raw",
                                trim=((t_up, t_dn), (t_dn, t_end))))
    traw = lp.path("trim.raw")
    f_up = lb.meas("period", traw, "v(out)", "--thr", vdd / 2, "--from", f"{t_up + 2e-9:.6g}",
                   "--to", f"{t_dn:.6g}")["freq_ghz"]
    f_dn = lb.meas("period", traw, "v(out)", "--thr", vdd / 2, "--from", f"{t_dn + 2e-9:.6g}",
                   "--to", f"{t_end:.6g}")["freq_ghz"]
    log(f"trim windows from {t_up*1e9:.4f} ns: pump forced up {f_up:.4f} GHz, down {f_dn:.4f} GHz")
    # the pump's trim as the logic sets it from the same windows (G near 0.16); the closed run and
    # the pump's current are at that code
    g_trim = (f_up - f_dn) * 1e9 / F_TARGET
    tcode, tdiff = trim_code(f_up * 1e9, f_dn * 1e9)
    log(f"trim: count difference {tdiff} over {W_TRIM} cycles at trim {TRIM} (G {g_trim:.4f}); "
        f"the logic's trim code {tcode}")
    icp_up, icp_dn = lp.pump_current(tcode)
    icp = 0.5 * (icp_up + icp_dn)
    # ref's delay from its source's rising edge to the detector input (second edge, clear of t = 0)
    t_ref2 = first_rise(praw, "v(ref)", vdd / 2, T_REF / 2, 1.5 * T_REF)
    if t_ref2 is None:
        raise BenchError("phase run: no second reference edge")
    d_ref = t_ref2 - T_REF
    # the closed run repeats the phase run up to the loop's closing, half a cycle before that fb
    # edge; from the source edge that the detectors compare with it on, ref moves so that fb
    # lags it by PHASE_ERR there
    t_close = t_fb - T_REF / 2
    s_target = t_fb - PHASE_ERR - d_ref
    kshift = round(s_target / T_REF)
    shift = s_target - kshift * T_REF
    if shift < -T_REF / 2 + 50e-12:      # keep the shortened cycle longer than half a period
        kshift, shift = kshift - 1, shift + T_REF
    log(f"phase run: fb edge {t_fb*1e9:.4f} ns, ref delay {d_ref*1e12:.2f} ps; ref edges from "
        f"number {kshift} moved by {shift*1e12:.2f} ps; loop closes at {t_close*1e9:.4f} ns")

    # closed-loop run: N_CLOSED reference edges at the detector after closing (e[1] .. e[N])
    rises = [k * T_REF + (shift if k >= kshift else 0.0) for k in range(kshift + N_CLOSED + 2)]
    e = [r + d_ref for r in rises[kshift:]]            # e[0]: the first edge after closing
    e = [None] + e                                      # e[k]: k-th edge after closing
    t_stop = e[N_CLOSED] + T_REF / 2 + 0.05e-9
    text = lp.run("loop", lp.loop_deck(band, preset << 8, "closed-loop run", rises,
                                       f"its rising edges from number {kshift} on are moved by "
                                       f"{shift*1e12:.2f} ps (fb lags by 50 ps at closing)",
                                       t_close, t_stop, "loop.raw", tcode=tcode))
    ru = lb.rusage(text)
    raw = lp.path("loop.raw")
    thr = ["--thr", f"{vdd/2}"]

    # the logic against the bridges and the DAC's input, bit by bit, then the gear
    moves = lp.check_logic("loop", t_stop - 0.1e-9)
    if moves["q0"] < 2:
        raise BenchError("the DAC's LSB hardly moved: the integral path did not act")
    g = gear_cycle(raw, "v(ref)", "v(gear)", vdd, t_close)
    if g is None:
        raise BenchError(f"the gear never shifted in {N_CLOSED} cycles after closing: no F = 7 cycles to measure")
    # the DAC's code over each pair from the gear shift on: pair e[j] is acted on by the code set
    # at e[j - 1]; the code set at e[g] is the shift's midpoint load, the first at F = 7
    pairs = list(range(g + 1, N_CLOSED + 1))
    codes = vcd_codes(lp.path("loop.vcd"), [f"q{k}" for k in range(8)],
                      [e[j - 1] + T_CODE for j in pairs], inverted=True) if pairs else []
    hw = held_window(codes, N_HOLD, DAC_HELD_TOL)
    if hw is None:
        raise BenchError(f"the gear shifted at cycle {g} of {N_CLOSED}: {len(codes)} cycles at F = {F_LOCK}, "
                         f"fewer than the {N_HOLD} held cycles; no window where the DAC has settled")
    i_held, acc_end, held_code = hw
    acc_shift = sum(codes[:N_HOLD]) / N_HOLD
    first_held = pairs[i_held]                          # the held pairs: e[first_held] .. e[last_held]
    last_held = first_held + N_HOLD - 1
    log(f"gear shifted at reference cycle {g} after closing; DAC mean code {acc_shift:.3f} over the "
        f"{N_HOLD} cycles from it, {acc_end:.3f} over the last {N_HOLD} (final value); held cycles "
        f"{first_held}..{last_held} (mean {held_code:.3f}, within +-{DAC_HELD_TOL} LSB of it from there on)")

    # the held cycles: the codes set at e[first_held - 1] .. e[last_held - 1] act over them
    t_h0 = e[first_held - 1] + T_CODE
    t_h1 = e[last_held] + T_CODE
    win = ["--from", f"{t_h0:.9g}", "--to", f"{t_h1:.9g}"]
    t_from = t_close - T_REF / 2 + 0.1e-9             # keeps e[1] (50 ps before the half cycle)
    ph = lb.meas("phase", raw, "v(ref)", "v(fb)", *thr, "--from", f"{t_from:.9g}", "--last", N_HOLD)
    if ph["cycles"] != N_CLOSED:
        raise BenchError(f"meas phase paired {ph['cycles']:.0f} reference edges after closing, {N_CLOSED} expected")
    errs = phase_list(raw, vdd, t_from, N_CLOSED)      # errs[j - 1]: the error at e[j]
    held = errs[first_held - 1:last_held]
    spe_held = sum(held) / N_HOLD
    k_settle = settle_index(errs, SETTLE_TOL, N_HOLD)
    if k_settle is None:
        raise BenchError(f"the phase error is not within +-5 ps of the last {N_HOLD} cycles' mean at the run's end")
    tie = lb.meas("tie", raw, "v(out)", *thr, *win)
    spur = lb.meas("spur", raw, "v(out)", *thr, "--f0", F_TARGET, "--fref", F_REF, *win)
    pwr = lb.meas("avg", raw, "i(vdd)", *win)
    # net pump charge a reference cycle: the current through R (vprop to vbref) over each cycle,
    # over the pump's current measured at this corner
    qn = lb.meas("charge", raw, "ir", "v(ref)", *thr, "--icp", icp, *win)
    dm = dac_mean(lp.path("loop.raw"), [f"v(d{k})" for k in range(8)], vdd, t_h0, t_h1)
    if abs(dm - held_code) > DAC_MEAN_AGREE:
        raise BenchError(f"held cycles: the DAC's mean code {dm:.3f} from its input bits, {held_code:.3f} from "
                         f"the logic's record: more than {DAC_MEAN_AGREE} LSB apart")
    log(f"held cycles: DAC mean code {dm:.3f} (swept {code}, preset {preset})")
    if abs(dm - code) > 1.0:
        log(f"note: dac_err_lsb = {dm - code:+.3f}: the DAC's mean code over the held cycles lies more "
            f"than 1 LSB off the swept code (design review B1 asks for 1 LSB)")

    off = sabb_lib.offset_at_corner(env.dir, env.header, env.netlist, vdd, log=log)

    lb.figures({
        "lock_err_ps": ph["lock_err_ps"],
        "lock_err_held_ps": max(abs(x) for x in held) * 1e12,
        "spe_mean_ps": spe_held * 1e12,
        "sabb_offset_3sigma_ps": off,
        "spe_ps": abs(spe_held) * 1e12 + off,
        "spe_last16_mean_ps": ph["spe_ps"],
        "step_peak_ps": max(errs, key=abs) * 1e12,
        "settle_ns": k_settle * T_REF * 1e9,
        "gear_cycle": g,
        "held_from_cycle": first_held,
        "held_from_ns": (first_held - 1) * T_REF * 1e9,
        "acc_shift": acc_shift,
        "acc_end": acc_end,
        "dac_mean": dm,
        "dac_err_lsb": dm - code,
        "dac_preset_off_lsb": preset - code,
        "spur_dbc": spur["spur_dbc"],
        "icp_ua": icp * 1e6,
        "icp_up_ua": icp_up * 1e6,
        "icp_dn_ua": icp_dn * 1e6,
        "qnet_over_icp_ps": qn["e_mean_ps"],
        "power_mw": -pwr["avg"] * vdd * 1e3,
        "tie_pp_ps": tie["tie_pp_ps"],
        "trim_up_ghz": f_up,
        "trim_dn_ghz": f_dn,
        "g_trim": g_trim,
        "trim_code": tcode,
        "trim_diff": tdiff,
        "preset_band": band,
        "preset_code": code,
        "preset_ghz": f_pre / 1e9,
        "dac_lsb_mhz": slope / 1e6,
        "dac_lsb_moves": moves["q0"],
        "max_step_ps": float(max_step.rstrip("p")),
        "cycles_closed": N_CLOSED,
        "cpu_s": ru["cpu_s"],
        "points": ru["points"],
        "iterations": ru["iterations"],
        "slice20_cpu_s": ru["cpu_s"] * 20e-9 / t_stop,
        "sim_ns": t_stop * 1e9,
        "cpu_bench_s": cpu_children(),
        "dac_settle_ns": lp.t_dac * 1e9,
        "dac_load_settle_ns": lp.dac_state(preset, 128)[2] * 1e9,
        "t_quiet_ns": lp.t_quiet * 1e9,
        "t_settled_ns": t_settled * 1e9,
        "fb_edge_ns": t_fb * 1e9,
    })


# --- self-test ------------------------------------------------------------------------------

def selftest():
    """Known answers on the cases in tests/cases/loop/ (README there): exact edge counts 0, 1, 2
    and 3 each way, the bridge check failing on a bit that moved once in the logic and never at
    the DAC (and on one that moved twice against once), the gear's cycle, the DAC's mean code of
    a known sequence, the logic's record read as codes, the held window on known code sequences, fb's edge just past one reference period and the trim windows after it,
    the DAC's settling and its budget, a VCD with an unknown value and a garbled data file
    failing."""
    st = lb.SelfTest(52)
    check, raises = st.check, st.raises

    c = lambda name: os.path.join(CASES, name)
    wr, vcd, vdd = c("bits_wrdata.txt"), c("logic_vcd.txt"), 0.7
    # v(n0) flat, v(n1) one rise, v(n2) rise and fall, v(n3) rise fall rise; v(n1b) one fall
    for vec, r, f in (("v(n0)", 0, 0), ("v(n1)", 1, 0), ("v(n2)", 1, 1), ("v(n3)", 2, 1), ("v(n1b)", 0, 1)):
        check(f"edges {vec}: {r} rising", lambda: edge_count(wr, vec, vdd / 2) == r)
        check(f"edges {vec}: {f} falling", lambda: edge_count(wr, vec, vdd / 2, True) == f)
    check("edges in a window: v(n3) after 2.5 ns rises once", lambda: edge_count(wr, "v(n3)", vdd / 2, False, 2.5e-9) == 1)
    check("logic record: q1 up 1, q2 up 1 down 1, q3 2 up 1 down",
          lambda: vcd_transitions(vcd, ["q1", "q2", "q3"], 0, 1) == {"q1": (1, 0), "q2": (1, 1), "q3": (2, 1)})
    good = [("q1", "v(n1)", "v(n1b)")]
    check("bridge check passes a bit that moved once at both", lambda: check_bridges(wr, vcd, good, vdd, 0, 1) == {"q1": 1})
    check("bridge check fails: moved once in the logic, flat at the DAC",
          lambda: raises(lambda: check_bridges(wr, vcd, [("q1", "v(n1)", "v(n0)")], vdd, 0, 1)))
    check("bridge check fails: moved once in the logic, flat at the bridge",
          lambda: raises(lambda: check_bridges(wr, vcd, [("q1", "v(n0)", "v(n1b)")], vdd, 0, 1)))
    check("bridge check fails: moved twice in the logic, once at both",
          lambda: raises(lambda: check_bridges(wr, vcd, [("q2", "v(n1)", "v(n1b)")], vdd, 0, 1)))
    check("gear cycle: the gear rises after the 3rd ref edge from 0.5 ns",
          lambda: gear_cycle(wr, "v(ref)", "v(n1)", vdd, 0.5e-9) == 3)
    check("gear cycle: none for a flat gear", lambda: gear_cycle(wr, "v(ref)", "v(n0)", vdd, 0.5e-9) is None)
    check("gear cycle fails when the gear moves twice", lambda: raises(lambda: gear_cycle(wr, "v(ref)", "v(n2)", vdd, 0.5e-9)))
    # codes 5, 6, 5, 6 over four 1 ns periods: mean 5.5; the first two alone: 5.5; one: 5
    dv = [f"v(c{k})" for k in range(3)]
    check("DAC mean of 5 6 5 6 is 5.5", lambda: abs(dac_mean(c("codes_wrdata.txt"), dv, vdd, 0.1e-9, 4.1e-9) - 5.5) < 1e-3)
    check("DAC mean of the first code is 5", lambda: abs(dac_mean(c("codes_wrdata.txt"), dv, vdd, 0.1e-9, 1.0e-9) - 5.0) < 1e-3)
    # the logic's record read as codes: q1 q2 q3 as bits 0..2; at 1, 2, 3 and 4 ns they hold
    # 001 (q3), 010 (q2), 100 ... read LSB first: 4, 2, 4, 5; inverted 3, 5, 3, 2; a change at
    # the sampling time itself counts (q2 falls at 2.5 ns)
    qs = ["q1", "q2", "q3"]
    check("logic record codes at 1, 2, 3, 4 ns: 4 2 4 5",
          lambda: vcd_codes(vcd, qs, [1e-9, 2e-9, 3e-9, 4e-9]) == [4, 2, 4, 5])
    check("logic record codes inverted: 3 5 3 2",
          lambda: vcd_codes(vcd, qs, [1e-9, 2e-9, 3e-9, 4e-9], inverted=True) == [3, 5, 3, 2])
    check("logic record code at a change's own time takes it: 2.5 ns gives 0",
          lambda: vcd_codes(vcd, qs, [2.5e-9]) == [0])
    check("logic record code with an unknown bit fails",
          lambda: raises(lambda: vcd_codes(c("logic_x_vcd.txt"), ["q1"], [1.0e-9])))
    # the held window (design review C3): final value the last 16 codes' mean, window the first
    # 16 from which every 16-cycle mean stays within +-0.5 LSB of it
    w1 = [104] * 8 + [101] * 40            # window k: 101 + 3 (8 - k) / 16, within 0.5 from k = 6
    check("held window: 104 x 8 then 101 x 40 starts at 6, final 101",
          lambda: held_window(w1, 16, 0.5) == (6, 101.0, 101.375))
    w2 = [100] * 16 + [102] * 16 + [101] * 16   # in at 4 .. 12, out from 13, in (to stay) at 24
    check("held window: enters at 4, leaves, stays from 24",
          lambda: held_window(w2, 16, 0.5)[0] == 24)
    w3 = [101, 102] * 20                    # dithered at 101.5 from the start
    check("held window: a dither about the final value holds from 0", lambda: held_window(w3, 16, 0.5)[0] == 0)
    w4 = [150 - k for k in range(40)]       # a ramp of 1 LSB a cycle: each window 1 LSB from the next
    check("held window: a ramp holds only at the last window", lambda: held_window(w4, 16, 0.5)[0] == 24)
    check("held window: exactly 16 codes give the only window", lambda: held_window(w1[:16], 16, 0.5)[0] == 0)
    check("held window: none with fewer than 16 codes", lambda: held_window(w1[:15], 16, 0.5) is None)
    # settling into +-5 ps of the last 16 errors' mean (0 here): index 3 holds 6 ps, so 4
    errs = [50e-12, 20e-12, -9e-12, 6e-12, 4e-12, -2e-12] + [0.0] * 16
    check("settling: first index after the last error over 5 ps is 4", lambda: settle_index(errs, 5e-12, 16) == 4)
    check("settling: none when the last error is outside", lambda: settle_index(errs + [9e-12], 5e-12, 16) is None)
    shifted = [e + 3e-12 for e in errs]
    check("settling is against the final mean (all moved 3 ps)", lambda: settle_index(shifted, 5e-12, 16) == 4)
    check("settling: too few errors fail", lambda: raises(lambda: settle_index(errs[:16], 5e-12, 16)))
    # fb's edge just past one reference period (design review C9): the phase run's edge after
    # 10.6 ns is at 13.8018 ns, and the trim windows start after it
    fl = c("fb_late_wrdata.txt")
    t_fb0 = 10.6e-9
    late = lambda: first_rise(fl, "v(fb)", vdd / 2, t_fb0, t_fb0 + FB_WAIT)
    check("fb edge after 10.6 ns: 13.8018 ns, one period and 2 ps on", lambda: abs(late() - 13.8018e-9) < 0.05e-12)
    check("trim windows start after that edge",
          lambda: trim_windows(late(), t_fb0)[0][0] > late() and trim_windows(late(), t_fb0)[1][1] > late() + 10e-9)
    check("fb edge after 10.5 ns: 10.5998 ns", lambda: abs(first_rise(fl, "v(fb)", vdd / 2, 10.5e-9, 12e-9) - 10.5998e-9) < 0.05e-12)
    check("no fb edge in 13.81 .. 15.0 ns", lambda: first_rise(fl, "v(fb)", vdd / 2, 13.81e-9, 15.0e-9) is None)
    check("trim windows fail without an fb edge", lambda: raises(lambda: trim_windows(None, t_fb0)))
    check("trim windows fail for an edge past FB_WAIT", lambda: raises(lambda: trim_windows(t_fb0 + FB_WAIT + 1e-12, t_fb0)))
    check("the second reference edge at 3.2 ns", lambda: abs(first_rise(fl, "v(ref)", vdd / 2, T_REF / 2, 1.5 * T_REF) - 3.2e-9) < 0.05e-12)
    # the DAC's settling: the last exit from 1 % of its rest
    ds = c("dac_settle_wrdata.txt")
    settle = lambda v: settle_time(ds, v, 45e-6, DAC_TOL, 0.0, 40e-9)
    check("DAC settling: 1 % from 3.2174 ns (ringing)", lambda: abs(settle("i(idac)") - 3.2174e-9) < 6e-12)
    check("DAC settling: 1 % from 11.88 ns (a slow ramp)", lambda: abs(settle("i(slow)") - 11.88e-9) < 6e-12)
    check("DAC budget passes 3.2 ns from power-up", lambda: dac_budget(settle("i(idac)"), 0.0, "case") < T_DAC_MAX)
    check("DAC budget fails 11.88 ns from power-up", lambda: raises(lambda: dac_budget(settle("i(slow)"), 0.0, "case")))
    check("DAC budget passes 11.88 ns after a load at 3.25 ns", lambda: dac_budget(settle("i(slow)"), T_LOAD, "case") > 0)
    check("DAC settling fails against a rest it does not reach",
          lambda: raises(lambda: settle_time(ds, "i(idac)", 40e-6, DAC_TOL, 0.0, 40e-9)))
    check("VCD with an unknown value in the window fails",
          lambda: raises(lambda: vcd_transitions(c("logic_x_vcd.txt"), ["q1"], 0, 1)))
    check("garbled data file fails", lambda: raises(lambda: edge_count(c("garbled_wrdata.txt"), "v(n1)", vdd / 2)))
    check("missing vector fails", lambda: raises(lambda: edge_count(wr, "v(nope)", vdd / 2)))
    # the logic's trim rule (rtl/luce_seq.sv): G = 0.16 keeps code 8; G 0.135 (ss with R and C
    # -20 %, trim 8) needs 21 % more current: diff 35 -> 16 -> code 10; unequal windows both ways;
    # a weak G saturates at 15, a strong one bottoms out, no gain gives 15
    g = lambda gain: (5.0e9 * (1 + gain / 2), 5.0e9 * (1 - gain / 2))      # noqa: E731
    check("trim: G 0.16 keeps code 8", lambda: trim_code(*g(0.16)) == (8, 41))
    check("trim: G 0.1348 gives code 10 (diff 35)", lambda: trim_code(*g(0.1348)) == (10, 35))
    check("trim: G 0.1714 gives code 7 (diff 44)", lambda: trim_code(*g(0.1714)) == (7, 44))
    check("trim: G 0.32 gives code 1, G 0.08 gives 15",
          lambda: trim_code(*g(0.32)) == (1, 82) and trim_code(*g(0.08))[0] == 15)
    check("trim: down faster than up (no gain) gives 15", lambda: trim_code(4.9e9, 5.1e9)[0] == 15)
    return st.result()


if __name__ == "__main__":
    args = sys.argv[1:]
    if args == ["--selftest"]:
        sys.exit(selftest())
    step = MAX_STEP
    if args[:1] == ["--max-step"] and len(args) == 2 and re.fullmatch(r"\d+(\.\d+)?p", args[1]):
        step = args[1]
    elif args:
        log("usage: loop.py [--max-step Np] | --selftest")
        sys.exit(2)
    try:
        main(step)
    except BenchError as ex:
        log(f"loop bench: {ex}")
        sys.exit(1)
