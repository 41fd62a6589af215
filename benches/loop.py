#!/usr/bin/env python3
"""Loop bench: Luce's loop at one corner, in the specification's two runs (a signoff command bench).

The specification (The check) lets two runs stand for the whole loop on transistors where that
would take over 30 minutes a corner: a settling run with a phase-domain ring and dividers, fitted
to their own runs at this corner, and ten reference cycles on transistors alone, started in lock.
The whole transistor lock from preset (below, --full) costs 32-36 CPU-minutes a corner; this bench
runs the two runs. Ratio 16: 5.0 GHz from 312.5 MHz. Every deck is a plain ngspice deck in benches/
(loop_ring.sp, loop_settle.sp, loop_tran.sp), run in the bench's folder through luce_bench's runner
after the bench writes its included files there (loop_corner.sp: the corner's header, the cells,
the kit cells, ip/luce.sp and two cones copied from the cells; loop_ringset.sp, loop_set.sp,
loop_tset.sp: the parameters it chooses; loop_ref.sp: the reference's edges), each kept again
under the run's name. Every deck starts by power-up (all nodes from 0 V, uic).

0. The bias and DAC alone from power-up (state runs, T_GATE_RUNS = 0.4 us) give the DAC's settling
   at mid-code and after the logic loads a preset, as in --full (0. below).
1. Ring runs (loop_ring.sp; the ring, DAC, bias, buffer into 30 fF and div2 on transistors, band
   pins and DAC bits each from a kit inverter, vprop at vbref through the pump's R and Cr plus an
   offset; up to six segments of code and vprop offset in one run, each read over whole ring
   cycles after SEG_WAIT or 10 R*Cr): the band as --full chooses it, from one run of DAC 0 and
   255 a band tried; then the fit run at that band around the interpolated code c: c at vbref -
   100 mV, c, c - 8, c + 8 at vbref, c at vbref + 10 and + 100 mV, with div678 and its loads (the
   StrongARM's inputs, the PFD's fb flop) for the dividers' delay (div_delay_ps: fb's rise after
   the ring's last rise before it, over the segments at vbref, the ring near 5.0 GHz). The phase-domain ring is the fit f = fc + ki x + ki2 x^2 + kv y +
   kv2 y^2 + kv3 y^3 (x the DAC's current less its current at c, y vprop less vbref: the loop's
   codes and the trim windows' +-Icp/2 swing; kvp_ghz_v, kvp_chord_ghz_v), with iint held where
   the ring holds it (its mean at c and its slope against the DAC's current). The swept code
   (preset_code) is where the fit gives 5.0 GHz; the DAC preset lies DAC_OFFSET below it.
   The settling run (loop_settle.sp): bias, DAC, PFD, pump, StrongARM, the reference's and the
   logic's kit drivers on transistors, the logic the product RTL in d_cosim; the ring is the fit,
   its phase phi integrated (trapezoidal) from its frequency, which reads the DAC's current and
   vprop (loaded by the ring's own proportional device); the dividers emit fb where phi crosses a
   multiple of 16 (sensed by a switch whose step control lands a time point within about 1e-5 of
   a cycle after it), bridged into the logic domain and back into a kit inverter on xt, from which
   div678's own output latch gives fb and fbb, fb placed the dividers' delay after the ring's edge.
   No buffer; the maximum step is SETTLE_STEP. Its phase run, trim run (the trim windows, G and
   the logic's trim code from phi's frequency each way) and closed run follow --full's 2. and 4.:
   from the DAC preset and fb lagging by 50 ps, N_CLOSED cycles, the gear shift, the held cycles
   and settling as there. From it: lock_err_ps, lock_err_held_ps, spe_mean_ps, spe_ps (with the
   StrongARM's offset, 5.), spur_dbc (the ring's edges from phi over the held cycles: the spur
   needs the held cycles, which only this run has), settle_ns, step_peak_ps, gear_cycle,
   held_from_cycle, acc_shift, acc_end, dac_mean, dac_err_lsb, qnet_over_icp_ps, g_trim,
   trim_code, trim_up_ghz, trim_dn_ghz, ring_held_ghz (the ring's mean over the held cycles),
   emit_drift_ps (the spread of fb's delay after its emission over the run; over EMIT_DRIFT_MAX
   stops the bench). The phase-domain ring against the transistor ring at the settled point: a
   ring run at the code nearest the held mean code and at the held mean vprop, against the fit at
   that run's own DAC current and vprop (ring_fit_err_lsb, in DAC LSB; over FIT_AGREE_LSB stops
   the bench).
2. The transistor run (loop_tran.sp, as --full's deck): the whole loop on transistors at the
   settled band and trim code, the logic's accumulator preset to the held mean code (8.8) with
   the gear shifted (F = 7), a phase run to find fb's edge, then closed with fb lagging ref by the
   held cycles' mean error, N_TRAN cycles. tr_fb_count: fb edges paired one to one with the N_TRAN
   reference edges (meas phase fails on a missing or extra one); tr_ring_per_fb: the ring's cycles
   a fb cycle (out's period against fb's; more than 0.01 from 16 stops the bench); tr_pump_slope:
   the correction's sign, the slope of each cycle's net pump charge (as ps of the pump's current)
   against that cycle's phase error (1 for a pump that returns a lagging fb's lag; not positive
   stops the bench; the ring's frequency rises with vprop on transistors, kv > 0 in the fit, so a
   positive slope is a correction of the right sign); tr_lock_err_ps, tr_spe_mean_ps. power_mw and
   tie_pp_ps come from this run, over its N_TRAN cycles after closing: the ring and the buffer,
   which the settling run leaves out, draw most of the power and make the output's edges.
3. The pump current (icp_ua), as --full's 3.
4. (--full's closed-loop run is not run.)
5. The StrongARM's offset (sabb_offset_3sigma_ps; benches/sabb_lib.py, offset_linear): as --full's
   5. defines it, |mean| + 3 sigma over the 32 fixed seeds, each seed's flip taken to first order
   from the flip's sensitivity to each of the ten devices' thresholds (one copy each), the two
   most extreme seeds run whole beside them as a check (sabb_lin_misfit_ps; over 0.2 ps stops the
   bench): 12 bench copies in place of 32. At tt (runs of 2026-12-24, this tree): 0.370 ps
   (mean -0.004, sigma 0.122) against 0.350 ps (mean +0.002, sigma 0.116) from the 32 seeds run
   whole, a 6 % difference within the 32-seed sigma's own sampling error (13 %).

Prints only 'name = number' figures on stdout (the log goes to stderr), after every run has
succeeded; exits non-zero when a simulation or measurement fails or a check above stops it.

    python3 benches/loop.py                     the two runs (signoff sets the environment)
    python3 benches/loop.py --full [--max-step 2p]
                                                the whole transistor lock from preset (make loop;
                                                bench loopfull), below
    python3 benches/loop.py --selftest          the measurements on known answers (below)

--full: Luce's whole loop on transistors at one corner, shown in lock. Every analog block is
transistors (ip/luce.sp over the cells in $SIGNOFF_NETLIST); the integral path's logic is the
product RTL (rtl/luce_ipath.sv) in ngspice's d_cosim (Icarus), whose DAC bits and gear reach the
bench through kit inverters at transistor level.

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

--selftest: edge counts, the VCD reader and its codes, the bridge check, the gear's cycle, the DAC
mean, the held window and settling on the cases in tests/cases/loop/ and known code sequences; and
the two runs' measurements (tests/py/test_loop.py holds more).
"""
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

    def __init__(self, env, max_step=MAX_STEP, t_gate=T_GATE):
        self.env = env
        self.t_gate = t_gate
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
        """The bias and DAC alone from power-up to t_gate (STATE deck) at DAC code `code`, or at
        code0 until T_LOAD and `code` after (as the logic loads its preset): (nbias at rest, the
        DAC's current at rest, the DAC's settling: the time from power-up after which its current
        stays within DAC_TOL of its rest). Every node of the bias and DAC must be at rest (1 mV)
        from t_gate / 2 on: a DAC still moving there stops the bench. t_gate: T_GATE (the agree
        and bandstep benches, and --full), or the two-run bench's shorter T_GATE_RUNS."""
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
            tg = self.t_gate
            self.run(name, STATE.format(corner=self.env.corner, what=what, header=self.env.header,
                                        netlist=self.env.netlist, bits=bits_, tstop=f"{tg:.4e}", raw=raw))
            res = subprocess.run([lb.MEAS, "info", raw], capture_output=True, text=True)
            if res.returncode != 0:
                raise BenchError(f"meas info {name}: {res.stderr.strip()}")
            names = [n for n in res.stderr.split()
                     if re.fullmatch(r"v\((nbias|pbias|xbias\.[\w.]+|xdac\.[\w.]+)\)", n)]
            if not any(n.startswith("v(xdac.") for n in names) or "v(nbias)" not in names:
                raise BenchError(f"{name}: no node of the DAC, or no nbias, in the run")
            if "i(idac)" not in res.stderr.split():
                raise BenchError(f"{name}: no i(idac) (the DAC's current) in the run")
            w = min(0.1e-6, tg / 8)              # the rest's windows: 100 ns of a 2 us run
            avg = lambda n, a, b: lb.meas("avg", raw, n, "--from", f"{a:.6g}", "--to", f"{b:.6g}")["avg"]
            for n in names:
                rest = avg(n, tg - w, tg)
                half = avg(n, tg / 2 - w, tg / 2)
                if abs(rest - half) > 1e-3:
                    raise BenchError(f"{name}: {n} still moves after {tg/2*1e6:.2f} us "
                                     f"({half*1e3:.1f} mV, then {rest*1e3:.1f} mV): the DAC does not settle")
            i_rest = avg("i(idac)", tg - w, tg)
            if not i_rest > 0:
                raise BenchError(f"{name}: the DAC gives no current at rest ({i_rest:.3g} A)")
            t_set = settle_time(raw, "i(idac)", i_rest, DAC_TOL, 0.0, tg)
            log(f"bias and DAC, code {what}: DAC current {i_rest*1e6:.2f} uA at rest, "
                f"within {DAC_TOL*100:.0f} % of it from {t_set*1e9:.3f} ns")
            self._state[key] = (avg("v(nbias)", tg - w, tg), i_rest, t_set, avg("v(vbref)", tg - w, tg))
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

    # -- the two-run bench: its three decks (benches/loop_ring.sp, loop_settle.sp, loop_tran.sp) --
    def write_corner(self):
        """loop_corner.sp, which every deck of the two runs includes: the corner's header, the cells,
        the kit cells, ip/luce.sp, and the two cones copied from the cells' netlist: div678's output
        latch from xt (benches/sabb_lib.py, divider_cone) and the ring's load on vprop (vprop_load)."""
        with open(self.env.netlist) as f:
            text = f.read()
        kit = lb.kit_cells(self.env.dir, self.env.netlist, RUN_CELLS)
        cone = sabb_lib.divider_cone(text, clock=DIV_CELL_FB)
        with open(self.path("loop_corner.sp"), "w") as f:
            f.write(f"* the corner {self.env.corner} for the loop bench's decks, written by benches/loop.py\n"
                    f".include {self.env.header}\n.include {self.env.netlist}\n.include {kit}\n"
                    f".include {os.path.join(ROOT, 'ip', 'luce.sp')}\n" + cone + vprop_load(text))

    def _deck(self, path, name, params, ref=None, outs=()):
        """Run one of the bench's plain decks as `name`: params into its set file (the first element
        of params), ref (rises, tstop, step) into loop_ref.sp, then the deck's own output files
        (outs) renamed to name.raw, name.vcd. Returns the log."""
        setfile, prm = params
        text = f"* written by benches/loop.py for run {name}\n" + "".join(
            f".param {k}={v:.12g}\n" if isinstance(v, float) else f".param {k}={v}\n" for k, v in prm.items())
        files = [(setfile, text)]
        if ref is not None:
            rises_, tstop, step = ref
            files.append(("loop_ref.sp", f"* the reference's source for run {name}, written by benches/loop.py\n"
                                         f"Vrefs refs 0 pwl({ref_pwl(rises_, tstop, step)})\n"))
        for fname, body in files:                 # and a copy of each under the run's name
            for fpath in (self.path(fname), self.path(f"{name}_{fname}")):
                with open(fpath, "w") as f:
                    f.write(body)
        for o in outs:
            if os.path.exists(self.path(o)):
                os.remove(self.path(o))
        with open(path) as f:
            text = self.run(name, f.read())
        for o in outs:
            if not os.path.exists(self.path(o)):
                raise BenchError(f"run {name} wrote no {o}")
            os.replace(self.path(o), self.path(name + os.path.splitext(o)[1]))
        return text

    @property
    def seg_wait(self):
        """A ring run's wait after each switch: SEG_WAIT, or 10 time constants of vprop's R*Cr."""
        return max(SEG_WAIT, 10 * 2e3 * self.env.rfac * 150e-15 * self.env.cfac)

    def ring_run(self, name, band, segs, withdiv=False):
        """The ring at `band` over segments [(code, vprop offset)] (loop_ring.sp), from power-up;
        the first segment read from t_quiet. Returns, per segment, a dict of f (Hz, at ck), i (the
        DAC's current, A), viint, vprop, vbref (V, means), and the raw file's path."""
        t_q = self.t_quiet
        sw, windows, tstop = segment_times(t_q, len(segs), self.seg_wait)
        full = list(segs) + [segs[-1]] * (6 - len(segs))
        prm = {"band": band, "withdiv": 1 if withdiv else 0, "tstop": f"{tstop*1e9:.4f}n"}
        for k, (c, v) in enumerate(full, 1):
            if not 0 <= c <= 255:
                raise BenchError(f"ring run {name}: code {c} outside the DAC's 0..255")
            prm[f"code{k}"], prm[f"vofs{k}"] = c, float(v)
        for k, t in enumerate(sw, 2):
            prm[f"sw{k}"] = f"{t*1e9:.4f}n"
        text = self._deck(RING_DECK, name, ("loop_ringset.sp", prm), outs=("loop_ring.raw",))
        raw = self.path(name + ".raw")
        self.check_rest(lb.meas("avg", raw, "v(nbias)", "--from", f"{tstop - 1e-9:.9g}",
                                "--to", f"{tstop:.9g}")["avg"], 128, f"ring run {name}")
        out = []
        for (c, v), (a, b) in zip(segs, windows):
            # the means over whole ring cycles: iint, and the DAC's current through Ro, ripple at
            # the ring's frequency (about +-100 uA at the ammeter)
            t0 = first_rise(raw, "v(ck)", self.vdd / 2, a, b)
            per = lb.meas("period", raw, "v(ck)", "--thr", self.vdd / 2, "--from", f"{a:.9g}", "--to", f"{b:.9g}")
            if t0 is None or per["cycles"] < 8:
                raise BenchError(f"ring run {name}: fewer than 8 ring cycles in segment {c}")
            win = ("--from", f"{t0:.12g}", "--to", f"{whole_cycles(t0, per['period_ps'] * 1e-12, b):.12g}")
            pt = {"code": c, "vofs": v, "f": per["freq_ghz"] * 1e9}
            for key, vec in (("i", "i(vsn)"), ("viint", "v(iint)"), ("vprop", "v(vprop)"), ("vbref", "v(vbref)")):
                pt[key] = lb.meas("avg", raw, vec, *win)["avg"]
            log(f"ring run {name}: band {band} code {c} vprop {v*1e3:+.1f} mV: {pt['f']/1e9:.5f} GHz, "
                f"DAC {pt['i']*1e6:.3f} uA, iint {pt['viint']*1e3:.1f} mV, vprop {pt['vprop']*1e3:.2f} mV")
            out.append(pt)
        ru = lb.rusage(text)
        log(f"ring run {name}: {tstop*1e9:.2f} ns, {ru['cpu_s']:.1f} s of CPU, {ru['points']:.0f} points")
        return out, raw

    def find_band(self):
        """The band whose reach (DAC 0 and 255, one ring run each) holds the target nearest mid-code,
        as find_presets chooses it: (band, code by interpolation, DAC LSB in Hz)."""
        target = F_TARGET
        band, seen, tried = BAND_GUESS, {}, 0
        while tried < 6:
            tried += 1
            (lo, hi), _ = self.ring_run(f"band_b{band:02d}", band, [(0, 0.0), (255, 0.0)])
            lo, hi = lo["f"], hi["f"]
            seen[band] = (lo, hi)
            if lo < target < hi:
                break
            steps = (target - (lo + hi) / 2) / ((hi - lo) / 1.7)
            step = max(1, round(steps)) if target > hi else min(-1, round(steps))
            band = min(15, max(0, band + step))
            if band in seen:
                raise BenchError(f"no band reaches {target/1e9} GHz: seen {seen}")
        else:
            raise BenchError(f"the band search found no band for {target/1e9} GHz: {seen}")
        lo, hi = seen[band]
        code = round(255 * (target - lo) / (hi - lo))
        nb = band + 1 if code > 191 else band - 1 if code < 64 else None
        if nb is not None and 0 <= nb <= 15:
            if nb not in seen:
                (a, b), _ = self.ring_run(f"band_b{nb:02d}", nb, [(0, 0.0), (255, 0.0)])
                seen[nb] = (a["f"], b["f"])
            lo2, hi2 = seen[nb]
            if lo2 < target < hi2:
                code2 = round(255 * (target - lo2) / (hi2 - lo2))
                if abs(code2 - 128) < abs(code - 128):
                    band, code, lo, hi = nb, code2, lo2, hi2
        return band, code, (hi - lo) / 255

    def fit_at(self, band, code):
        """The fit run at band around code: c at vbref - FIT_DVT (from power-up), c, c - FIT_DCODE
        and c + FIT_DCODE at vbref, c at vbref + FIT_DVP and + FIT_DVT: (fit, points, swept code)."""
        c = min(255 - FIT_DCODE, max(FIT_DCODE, code))
        segs = [(c, -FIT_DVT), (c, 0.0), (c - FIT_DCODE, 0.0), (c + FIT_DCODE, 0.0), (c, FIT_DVP), (c, FIT_DVT)]
        pts, raw = self.ring_run(f"fit_b{band:02d}_c{c:03d}", band, segs, withdiv=True)
        fit = fit_ring([(p["i"], p["vprop"], p["f"]) for p in pts])
        # the dividers' delay over the segments at vbref (codes c - 8 .. c + 8, the ring within
        # 0.3 % of 5.0 GHz): fb's rise after the ring's last rise before it
        sw, windows, _ = segment_times(self.t_quiet, len(segs), self.seg_wait)
        self.d_div = div_delay(raw, self.vdd, pts[1]["f"], windows[1][0], windows[3][1])
        log(f"the dividers' delay (ck's rise to fb's): {self.d_div[0]*1e12:.2f} ps "
            f"(spread {self.d_div[1]*1e12:.2f} ps) at band {band}, codes {c - FIT_DCODE}..{c + FIT_DCODE}")
        sc = swept_code(fit, [c, c - FIT_DCODE, c + FIT_DCODE], [pts[1]["i"], pts[2]["i"], pts[3]["i"]])
        # iint as the ring holds it: its mean at c, and its slope against the DAC's current
        fit["viint"] = pts[1]["viint"]
        fit["riint"] = max(0.0, -(pts[3]["viint"] - pts[2]["viint"]) / (pts[3]["i"] - pts[2]["i"]))
        log(f"ring fit at band {band}: f = {fit['fc']/1e9:.5f} GHz + {fit['ki']*1e-15:.5f} GHz/uA x "
            f"+ {fit['ki2']*1e-21:.3g} GHz/uA^2 x^2 + {fit['kv']*1e-9:.3f} GHz/V y + {fit['kv2']*1e-9:.3f} "
            f"GHz/V^2 y^2 + {fit['kv3']*1e-9:.3f} GHz/V^3 y^3 (x = I - {fit['ic']*1e6:.3f} uA, y = vprop - "
            f"{fit['vpc']*1e3:.2f} mV); iint {fit['viint']*1e3:.2f} mV through {fit['riint']:.1f} ohm; "
            f"5 GHz at code {sc:.2f}")
        return fit, pts, sc

    def settle_run(self, name, fit, band, tcode, acc, rises, tstop, tclose=1.0, trim=(), phid=0.0, pgear=0):
        """The settling run (loop_settle.sp) as `name`: the phase-domain ring of `fit` at `band`,
        the pump at trim tcode, the logic's preset acc (8.8) and gear pgear, the reference's rising
        edges `rises`, closed at tclose (1 s: never), trim windows as in loop_deck. Returns the log."""
        prm = {"band": band, "tcode": tcode, "acc": acc, "pgear": pgear, "tclose": f"{tclose:.9e}",
               "phid": phid, "viint": fit["viint"], "riint": fit["riint"],
               "tstop": f"{tstop*1e9:.4f}n", "maxstep": SETTLE_STEP}
        prm.update(fit_params(fit))
        if trim:
            (a, b), (_, c) = trim
            prm.update({"tup": f"{a:.9e}", "tdn": f"{b:.9e}", "tend": f"{c:.9e}"})
        else:
            prm.update({"tup": 1, "tdn": 2, "tend": 3})
        return self._deck(SETTLE_DECK, name, ("loop_set.sp", prm), (rises, tstop, seconds(SETTLE_STEP)),
                          ("loop_settle.raw", "loop_settle.vcd"))

    def tran_run(self, name, band, tcode, acc, pgear, rises, tstop, tclose=1.0):
        """The transistor run (loop_tran.sp) as `name`: the whole loop on transistors at `band`, trim
        tcode, the logic's preset acc (8.8) and gear pgear, closed at tclose (1 s: never)."""
        prm = {"band": band, "tcode": tcode, "acc": acc, "pgear": pgear, "tclose": f"{tclose:.9e}",
               "tstop": f"{tstop*1e9:.4f}n"}
        return self._deck(TRAN_DECK, name, ("loop_tset.sp", prm), (rises, tstop, seconds(MAX_STEP)),
                          ("loop_tran.raw", "loop_tran.vcd"))

    def check_run_logic(self, name, t_to, nbias="v(nbias)"):
        """check_logic for the two runs' decks (their nbias vector named alone)."""
        raw = self.path(name + ".raw")
        self.check_rest(lb.meas("avg", raw, nbias, "--from", f"{t_to - 1e-9:.9g}", "--to", f"{t_to:.9g}")["avg"],
                        128, f"run {name}")
        pairs = [(f"q{k}", f"v(a{k})", f"v(d{k})") for k in range(8)] + [("qgear", "v(agear)", "v(gear)")]
        return check_bridges(raw, self.path(name + ".vcd"), pairs, self.vdd, T_RESET, t_to)


# --- the specification's two runs (the bench; --full is the whole transistor lock above) ---------

T_GATE_RUNS = 0.4e-6                     # the two-run bench's bias-and-DAC state runs: the rest read
                                         # over 0.35-0.4 us and held from 0.15-0.2 us; every run of
                                         # the bench lasts under 0.35 us
RING_DECK = os.path.join(HERE, "loop_ring.sp")
SETTLE_DECK = os.path.join(HERE, "loop_settle.sp")
TRAN_DECK = os.path.join(HERE, "loop_tran.sp")
RUN_CELLS = BENCH_CELLS + ["INVxp33_ASAP7_75t_R"]   # + the phase-domain divider's driver of xt
SETTLE_STEP = "80p"                      # the settling run's maximum step: 0.4 of a ring cycle, so
                                         # that phi's sawtooth is read between its wraps (50 ps gave
                                         # the same errors within 0.15 ps, at tt)
N_TRAN = 10                              # the transistor run's reference cycles after closing
FIT_DCODE = 8                            # the ring fit's codes: c - 8, c, c + 8 (the settling run
                                         # moves from c - 6 to its settled code near c)
FIT_DVP = 10e-3                          # and vprop 10 mV above vbref at c (Kvp)
FIT_DVT = 0.1                            # and 100 mV either side (the trim windows' +-Icp/2 swing)
SEG_WAIT = 2e-9                          # a ring run's segment: the code and vprop settle for at
                                         # least this and 10 R*Cr (vprop: 4.5e-5 of its step), then
SEG_MEAS = 2.5e-9                        # 11 or more ring cycles are read
FIT_AGREE_LSB = 0.5                      # the phase-domain ring against the transistor ring at the
                                         # settled point: more than this (DAC LSB) stops the bench
EMIT_DRIFT_MAX = 0.5e-12                 # the spread of fb's delay after its emission over the
                                         # closed run: more stops the bench
DIV_CELL_FB = "xt"                       # div678's net whose inverters give fb and fbb
START_TOL = 1e-12                        # the transistor run's first error against where its phase
                                         # run placed it (the same deck until closing)
START_TOL_SETTLE = 20e-12                # the settling run's: its phase run is at trim code 8, the
                                         # closed run at the logic's (7 at tt moved fb 3.5 ps by 12 ns)


def _netlist_lines(text):
    """The netlist's lines, continuations joined and $ comments dropped, split into words."""
    lines = []
    for raw in text.splitlines():
        st = raw.strip()
        if not st or st.startswith("*"):
            continue
        if st.startswith("+"):
            if lines:
                lines[-1] += " " + st[1:].strip()
            continue
        lines.append(re.split(r"\s\$", st, maxsplit=1)[0])
    return [ln.split() for ln in lines]


def vprop_load(text, cell="ring", gate="vprop", hold="iint"):
    """The ring's load on vprop, from the netlist's text, as the subcircuit `ring_vprop vdd vss iint
    vprop`: the devices of `cell` whose gate is `gate`, and every device and capacitor on their
    other channel nets (all but `hold` and the supplies), which must reach no other port. Raises
    when the cell, the ports or a gated device are missing."""
    ports, body = None, None
    for w in _netlist_lines(text):
        if w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            ports, body = [x for x in w[2:] if "=" not in x], []
        elif body is not None and w[0].lower() == ".ends":
            break
        elif body is not None:
            body.append(w)
    if body is None:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    if len(ports) < 2 or gate not in ports or hold not in ports:
        raise BenchError(f"{cell}: ports {ports} lack the supplies, {gate} or {hold}")
    rails = set(ports[:2])
    gated = [w for w in body if w[0][:1].upper() == "N" and len(w) > 4 and w[2] == gate]
    if not gated:
        raise BenchError(f"{cell}: no device's gate is {gate}")
    inner = {n for w in gated for n in (w[1], w[3])} - rails - {hold}
    keep = list(gated)
    for w in body:
        if w in keep:
            continue
        nodes = (w[1], w[3]) if w[0][:1].upper() == "N" else (w[1], w[2]) if w[0][:1].upper() in "RC" else ()
        if set(nodes) & inner:
            keep.append(w)
            if w[0][:1].upper() == "N" and ({w[1], w[2], w[3]} - inner - rails - {hold}):
                raise BenchError(f"{cell}: {w[0]} on {gate}'s load reaches {w[1]} {w[2]} {w[3]}")
    reach = {n for w in keep for n in ((w[1], w[2], w[3]) if w[0][:1].upper() == "N" else (w[1], w[2]))}
    if (reach & set(ports)) - rails - {gate, hold}:
        raise BenchError(f"{cell}: {gate}'s load reaches the ports {sorted((reach & set(ports)) - rails - {gate, hold})}")
    out = [f"* ring_vprop: {cell}'s devices on {gate} ({len(keep)} elements), generated by benches/loop.py",
           f".subckt ring_vprop {ports[0]} {ports[1]} {hold} {gate}"]
    out += [" ".join(w) for w in keep] + [".ends ring_vprop"]
    return "\n".join(out) + "\n"


def segment_times(t_q, n, wait=None):
    """A ring run of n segments (1..6): the switching times sw2..sw6 (those past the run lie beyond
    its end), each segment's window read ([t_q, sw2] for the first, [swk + wait, sw(k+1)] after)
    and the run's end."""
    wait = SEG_WAIT if wait is None else wait
    if not 1 <= n <= 6:
        raise BenchError(f"a ring run has 1 to 6 segments, not {n}")
    sw = [None, None, t_q + SEG_MEAS]
    for _ in range(2, 7):
        sw.append(sw[-1] + wait + SEG_MEAS)
    windows = [(t_q, sw[2])] + [(sw[k] + wait, sw[k + 1]) for k in range(2, n + 1)]
    return sw[2:7], windows, sw[n + 1]


def solve(a, b):
    """The linear system a x = b (a square, lists) by Gaussian elimination with partial pivoting;
    a singular system raises."""
    n = len(b)
    m = [list(map(float, row)) + [float(v)] for row, v in zip(a, b)]
    for c in range(n):
        p = max(range(c, n), key=lambda r: abs(m[r][c]))
        scale = max(abs(x) for x in m[p][:n]) or 1.0
        if abs(m[p][c]) < 1e-12 * scale:
            raise BenchError("the ring fit's points do not determine it (singular system)")
        m[c], m[p] = m[p], m[c]
        for r in range(n):
            if r != c:
                k = m[r][c] / m[c][c]
                m[r] = [x - k * y for x, y in zip(m[r], m[c])]
    return [m[r][n] / m[r][r] for r in range(n)]


def fit_ring(points):
    """The phase-domain ring's fit from six transistor ring points (DAC current I in A, vprop in V,
    frequency in Hz), in the fit run's order: code c at vprop - FIT_DVT, then c, c - FIT_DCODE and
    c + FIT_DCODE at vbref, then c at + FIT_DVP and + FIT_DVT. f = fc + ki*x + ki2*x^2 + kv*y +
    kv2*y^2 + kv3*y^3, x = I - ic, y = vprop - vpc, centred on the second point (c at vbref): the
    DAC's current near the loop's codes, and vprop over the trim windows' swing. Raises on a garbled
    point (not finite, not positive), on currents or vprop too close to fit, and on a fit that
    does not rise with the DAC's current or with vprop (at vbref and across the swing)."""
    if len(points) != 6:
        raise BenchError(f"the ring fit needs 6 points, not {len(points)}")
    for i, v, f in points:
        if not all(math.isfinite(x) for x in (i, v, f)) or i <= 0 or f <= 0:
            raise BenchError(f"ring fit: unusable point I = {i!r} A, vprop = {v!r} V, f = {f!r} Hz")
    i0, v0 = points[1][0], points[1][1]
    xs = [i - i0 for i, _, _ in points]
    ys = [v - v0 for _, v, _ in points]
    span = abs(xs[3] - xs[2])
    if span < 1e-3 * i0 or min(abs(xs[2]), abs(xs[3])) < 0.25 * span:
        raise BenchError("ring fit: the points' DAC currents lie too close to fit")
    if not (ys[0] < -0.5 * FIT_DVT and 0.5 * FIT_DVP < ys[4] < 0.5 * FIT_DVT < ys[5]):
        raise BenchError(f"ring fit: vprop at {[round(y * 1e3, 2) for y in ys]} mV from vbref, not the fit's offsets")
    xn, yn = span / 2, FIT_DVT                 # the unknowns scaled to order one
    rows = [[1.0, x / xn, (x / xn) ** 2, y / yn, (y / yn) ** 2, (y / yn) ** 3] for x, y in zip(xs, ys)]
    c = solve(rows, [f for _, _, f in points])
    fit = {"fc": c[0], "ic": i0, "vpc": v0, "ki": c[1] / xn, "ki2": c[2] / xn ** 2,
           "kv": c[3] / yn, "kv2": c[4] / yn ** 2, "kv3": c[5] / yn ** 3}
    slope = lambda y: fit["kv"] + 2 * fit["kv2"] * y + 3 * fit["kv3"] * y * y       # noqa: E731
    if not (fit["ki"] > 0 and min(slope(-FIT_DVT), slope(0.0), slope(FIT_DVT)) > 0):
        raise BenchError(f"ring fit: f does not rise with the DAC's current and vprop "
                         f"(df/dI {fit['ki']:.4g} Hz/A, df/dvprop {slope(-FIT_DVT):.4g}, {slope(0.0):.4g}, "
                         f"{slope(FIT_DVT):.4g} Hz/V at vbref - {FIT_DVT*1e3:.0f} mV, vbref, + {FIT_DVT*1e3:.0f} mV)")
    return fit


def ring_model(fit, i, vp):
    """The phase-domain ring's frequency (Hz) at DAC current i (A) and vprop vp (V)."""
    x, y = i - fit["ic"], vp - fit["vpc"]
    return fit["fc"] + fit["ki"] * x + fit["ki2"] * x * x + fit["kv"] * y + fit["kv2"] * y * y + fit["kv3"] * y ** 3


def fit_params(fit):
    """The fit as the settling deck's parameters: GHz, uA and V."""
    return {"fc": fit["fc"] * 1e-9, "ic": fit["ic"] * 1e6, "ki": fit["ki"] * 1e-15,
            "ki2": fit["ki2"] * 1e-21, "kv": fit["kv"] * 1e-9, "kv2": fit["kv2"] * 1e-9,
            "kv3": fit["kv3"] * 1e-9, "vpc": fit["vpc"]}


def swept_code(fit, codes, currents, target=None):
    """The DAC code (fractional) at which the fitted ring runs at target at vprop = vpc: the current
    from the quadratic (the root nearest the fit's centre), the code from the DAC's current per
    code between the fit's outer codes. codes, currents: the fit's three codes and their currents."""
    target = F_TARGET if target is None else target
    (c0, c1, c2), (i0, i1, i2) = codes, currents
    lsb = (i2 - i1) / (c2 - c1)
    if not lsb > 0:
        raise BenchError(f"the DAC's current does not rise with its code ({i1} A at {c1}, {i2} A at {c2})")
    a, b, c = fit["ki2"], fit["ki"], fit["fc"] - target
    if abs(a) * (abs(c) / b) ** 2 < 1e-6 * abs(c) + 1e-300:
        x = -c / b
    else:
        disc = b * b - 4 * a * c
        if disc < 0:
            raise BenchError("the fitted ring never reaches the target")
        roots = [(-b + sg * math.sqrt(disc)) / (2 * a) for sg in (1, -1)]
        x = min(roots, key=abs)
    return c0 + (x + fit["ic"] - i0) / lsb


def rises(raw, vec, thr, t_from, t_to, tol=0.02e-12):
    """Every rising crossing of vec through thr in [t_from, t_to], each to within tol (first_rise)."""
    out, t = [], t_from
    n = edge_count(raw, vec, thr, False, t_from, t_to)
    while len(out) < n:
        x = first_rise(raw, vec, thr, t, t_to, tol)
        if x is None:
            raise BenchError(f"{vec}: {n} rises counted in the window, {len(out)} found")
        out.append(x)
        t = x + tol
    return out


def last_rise(raw, vec, thr, t_from, t_to, tol=0.02e-12):
    """The last rising crossing of vec through thr in [t_from, t_to], to within tol; None if none."""
    if edge_count(raw, vec, thr, False, t_from, t_to) == 0:
        return None
    lo, hi = t_from, t_to                 # a rise in [lo, t_to]; none in [hi, t_to]
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        if edge_count(raw, vec, thr, False, mid, t_to) > 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def div_delay(raw, vdd, f_ring, t_from, t_to, ck="v(ck)"):
    """The dividers' delay: fb's rise less the last rise of ck before it, over every fb rise in
    [t_from, t_to] (their mean, and the spread). Fails with no fb rise, or a ck rise missing."""
    fbs = rises(raw, "v(fb)", vdd / 2, t_from, t_to)
    if not fbs:
        raise BenchError(f"no fb rise in {t_from*1e9:.3f} .. {t_to*1e9:.3f} ns: the dividers' delay is unread")
    ds = []
    for tf in fbs:
        tc = last_rise(raw, ck, vdd / 2, tf - 1.5 / f_ring, tf)
        if tc is None:
            raise BenchError(f"no ck rise within 1.5 ring cycles before fb's rise at {tf*1e9:.4f} ns")
        ds.append(tf - tc)
    return sum(ds) / len(ds), max(ds) - min(ds)


def whole_cycles(t0, period, t_to):
    """The end of the whole cycles of `period` from t0 that fit before t_to."""
    if not (period > 0 and t_to > t0 + period):
        raise BenchError(f"no whole cycle of {period!r} s between {t0!r} and {t_to!r} s")
    return t0 + math.floor((t_to - t0) / period) * period


def ring_per_fb(fb_rises, out_period, ratio=RATIO, tol=0.01):
    """The ring's cycles in one fb cycle: fb's mean period over its rises against out's period.
    More than tol from `ratio` (a cycle lost or gained in the dividers), fewer than two fb rises
    or a period that is not positive raises."""
    if len(fb_rises) < 2 or not out_period > 0:
        raise BenchError(f"ring cycles a fb cycle: {len(fb_rises)} fb rises, out's period {out_period!r}")
    r = (fb_rises[-1] - fb_rises[0]) / (len(fb_rises) - 1) / out_period
    if not abs(r - ratio) <= tol:
        raise BenchError(f"{r:.4f} ring cycles a fb cycle, not {ratio}")
    return r


def value_at(raw, vec, t, dt=1e-15):
    """vec at time t (its mean over [t, t + dt])."""
    return lb.meas("avg", raw, vec, "--from", f"{t:.12g}", "--to", f"{t + dt:.12g}")["avg"]


def emit_offsets(raw, fbs, phid, freqs):
    """How long after its emission (phi - phid a multiple of 16) fb rises: at each fb rise t, phi(t)
    - phid modulo 16, unwrapped from the first rise's, in seconds at the ring's frequency there
    (freqs, Hz). Constant but for the edge's own delay; their spread is the emitter's error."""
    out, prev = [], None
    for t, f in zip(fbs, freqs):
        fr = (value_at(raw, "v(phi)", t) - phid) % 16.0
        if prev is not None:
            fr += 16.0 * round((prev - fr) / 16.0)
        prev = fr
        out.append(fr / f)
    return out


def pump_slope(errs, charges):
    """The proportional path's sign on transistors: the least-squares slope of each cycle's net pump
    charge (as ps of the pump's current) against that cycle's phase error (fb - ref, ps); positive
    when a lagging fb pumps up. Raises when the errors do not spread (the slope is undecided)."""
    n = len(errs)
    if n != len(charges) or n < 3:
        raise BenchError(f"pump slope: {n} errors against {len(charges)} charges")
    if not all(math.isfinite(x) for x in list(errs) + list(charges)):
        raise BenchError("pump slope: a value is not finite")
    me, mq = sum(errs) / n, sum(charges) / n
    sxx = sum((e - me) ** 2 for e in errs)
    if sxx < n * (0.1e-12) ** 2:
        raise BenchError(f"pump slope: the phase errors spread by {math.sqrt(sxx / n)*1e12:.3f} ps rms, "
                         "too little to read the correction's sign")
    return sum((e - me) * (q - mq) for e, q in zip(errs, charges)) / sxx


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main_full(max_step):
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
        "start_err_ps": errs[0] * 1e12,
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


def closing(t_fb, d_ref, err, n):
    """The reference's rising edges (at the source) for a run that closes half a cycle before the
    measured fb edge t_fb, with fb lagging ref by err there, and n compared edges after closing:
    (rises, e, t_close, kshift, shift), e[k] the k-th detector edge after closing (e[0] unused)."""
    t_close = t_fb - T_REF / 2
    s_target = t_fb - err - d_ref
    kshift = round(s_target / T_REF)
    shift = s_target - kshift * T_REF
    if shift < -T_REF / 2 + 50e-12:      # keep the shortened cycle longer than half a period
        kshift, shift = kshift - 1, shift + T_REF
    rises_ = [k * T_REF + (shift if k >= kshift else 0.0) for k in range(kshift + n + 2)]
    e = [None] + [r + d_ref for r in rises_[kshift:]]
    return rises_, e, t_close, kshift, shift


def phase_start(lp, raw, t_fb0, wait, what):
    """fb's first rise after t_fb0 (within wait) and ref's delay from its source to the detector."""
    vdd = lp.vdd
    t_fb = first_rise(raw, "v(fb)", vdd / 2, t_fb0, t_fb0 + wait)
    if t_fb is None:
        raise BenchError(f"{what}: no fb edge within {wait*1e9:.2f} ns after {t_fb0*1e9:.4f} ns")
    t_ref2 = first_rise(raw, "v(ref)", vdd / 2, T_REF / 2, 1.5 * T_REF)
    if t_ref2 is None:
        raise BenchError(f"{what}: no second reference edge")
    return t_fb, t_ref2 - T_REF


def main():
    """The two runs (module docstring): the settling run with the phase-domain ring and dividers,
    then ten reference cycles on transistors from its settled state."""
    env = lb.Env()
    lp = Loop(env, MAX_STEP, T_GATE_RUNS)
    vdd = env.vdd
    thr = ["--thr", f"{vdd/2}"]
    log(f"loop bench at {env.corner}: settling run ({N_CLOSED} cycles closed, phase-domain ring and "
        f"dividers, {SETTLE_STEP} maximum step), then {N_TRAN} cycles on transistors ({MAX_STEP})")
    lp.write_corner()
    cpu = {}                                     # CPU (s) of each part of the bench
    mark = [cpu_children()]

    def spent(part):
        now = cpu_children()
        cpu[part] = cpu.get(part, 0.0) + now - mark[0]
        mark[0] = now

    # 0./1. the ring: its band, then the fit run around the code that holds 5.0 GHz
    band, code0, _ = lp.find_band()
    fit, fpts, sc = lp.fit_at(band, code0)
    if abs(sc - min(255 - FIT_DCODE, max(FIT_DCODE, code0))) > FIT_DCODE:
        log(f"the swept code {sc:.2f} lies outside the fit's codes: the fit run again around it")
        fit, fpts, sc = lp.fit_at(band, round(sc))
    d_div = lp.d_div[0]
    code = round(sc)
    lsb_hz = fit["ki"] * (fpts[3]["i"] - fpts[2]["i"]) / (2 * FIT_DCODE)
    side = DAC_SIDE if 16 <= code + DAC_SIDE * DAC_OFFSET <= 239 else -DAC_SIDE
    preset = code + side * DAC_OFFSET
    t_settled = lp.t_settled(preset)
    log(f"presets: band {band}, swept code {code} ({sc:.2f}), DAC preset {preset}; DAC LSB {lsb_hz/1e6:.3f} MHz; "
        f"the loop held open until {t_settled*1e9:.3f} ns")

    spent("ring_cpu_s")                          # the state runs, the band and fit runs
    # 1. phase run on the phase-domain deck: fb's first edge half a cycle after t_settled; then
    # phid, where fb is emitted in the ring's phase, placed so that the ring's edge precedes fb by
    # the dividers' delay
    t_fb0 = t_settled + T_REF / 2
    plain = lambda t: [k * T_REF for k in range(int(t / T_REF) + 2)]     # noqa: E731
    t_a = t_fb0 + FB_WAIT + 0.1e-9
    lp.settle_run("s_phase", fit, band, TRIM, preset << 8, plain(t_a), t_a)
    praw = lp.path("s_phase.raw")
    t_fb, d_ref = phase_start(lp, praw, t_fb0, FB_WAIT, "settling phase run")
    f_fb = value_at(praw, "v(fr)", t_fb) * 1e9
    d_emit = ((value_at(praw, "v(phi)", t_fb) % 16.0)) / f_fb      # fb after the emission at phid = 0
    if not 0 < d_emit < 0.2e-9:
        raise BenchError(f"settling phase run: fb rose {d_emit*1e12:.1f} ps after its emission, not within 200 ps")
    phid = ((d_div - d_emit) * f_fb) % 1.0
    # with phid, fb's edges in the runs below come phid ring cycles later (the loop still open)
    t_fb += phid / f_fb
    log(f"settling phase run: fb {d_emit*1e12:.2f} ps after its emission, the dividers' delay "
        f"{d_div*1e12:.2f} ps: phid = {phid:.4f}, fb's edge then at {t_fb*1e9:.4f} ns; ref delay {d_ref*1e12:.2f} ps")
    # trim run: the pump forced up, then down, at Icp/2 from just after that fb edge; the ring's
    # frequency each way (from phi) gives G and the logic's trim code
    (t_up, t_dn), (_, t_end) = trim_windows(t_fb, t_fb0)
    lp.settle_run("s_trim", fit, band, TRIM, preset << 8, plain(t_end), t_end, trim=((t_up, t_dn), (t_dn, t_end)),
                  phid=phid)
    traw = lp.path("s_trim.raw")
    f_up = lb.meas("period", traw, "ring", "--thr", 0.5, "--from", f"{t_up + 2e-9:.6g}", "--to", f"{t_dn:.6g}")["freq_ghz"]
    f_dn = lb.meas("period", traw, "ring", "--thr", 0.5, "--from", f"{t_dn + 2e-9:.6g}", "--to", f"{t_end:.6g}")["freq_ghz"]
    g_trim = (f_up - f_dn) * 1e9 / F_TARGET
    tcode, tdiff = trim_code(f_up * 1e9, f_dn * 1e9)
    log(f"trim windows from {t_up*1e9:.4f} ns: up {f_up:.4f} GHz, down {f_dn:.4f} GHz: G {g_trim:.4f}, "
        f"count difference {tdiff}, the logic's trim code {tcode}")
    spent("settle_prep_cpu_s")                   # the phase and trim runs
    icp_up, icp_dn = lp.pump_current(tcode)
    icp = 0.5 * (icp_up + icp_dn)
    spent("icp_cpu_s")

    # 1. the settling run: fb lags ref by PHASE_ERR at closing, N_CLOSED cycles
    rises_, e, t_close, kshift, shift = closing(t_fb, d_ref, PHASE_ERR, N_CLOSED)
    t_stop = e[N_CLOSED] + T_REF / 2 + 0.05e-9
    text = lp.settle_run("settle", fit, band, tcode, preset << 8, rises_, t_stop, tclose=t_close, phid=phid)
    ru_s = lb.rusage(text)
    raw = lp.path("settle.raw")
    moves = lp.check_run_logic("settle", t_stop - 0.1e-9)
    if moves["q0"] < 2:
        raise BenchError("the DAC's LSB hardly moved: the integral path did not act")
    g = gear_cycle(raw, "v(ref)", "v(gear)", vdd, t_close)
    if g is None:
        raise BenchError(f"the gear never shifted in {N_CLOSED} cycles after closing: no F = 7 cycles to measure")
    pairs = list(range(g + 1, N_CLOSED + 1))
    codes = vcd_codes(lp.path("settle.vcd"), [f"q{k}" for k in range(8)],
                      [e[j - 1] + T_CODE for j in pairs], inverted=True) if pairs else []
    hw = held_window(codes, N_HOLD, DAC_HELD_TOL)
    if hw is None:
        raise BenchError(f"the gear shifted at cycle {g} of {N_CLOSED}: {len(codes)} cycles at F = {F_LOCK}, "
                         f"fewer than the {N_HOLD} held cycles")
    i_held, acc_end, held_code = hw
    acc_shift = sum(codes[:N_HOLD]) / N_HOLD
    first_held = pairs[i_held]
    last_held = first_held + N_HOLD - 1
    log(f"gear shifted at cycle {g}; DAC mean code {acc_shift:.3f} over the {N_HOLD} cycles from it, "
        f"{acc_end:.3f} over the last {N_HOLD}; held cycles {first_held}..{last_held} (mean {held_code:.3f})")
    t_h0, t_h1 = e[first_held - 1] + T_CODE, e[last_held] + T_CODE
    win = ["--from", f"{t_h0:.9g}", "--to", f"{t_h1:.9g}"]
    t_from = t_close - T_REF / 2 + 0.1e-9
    ph = lb.meas("phase", raw, "v(ref)", "v(fb)", *thr, "--from", f"{t_from:.9g}", "--last", N_HOLD)
    if ph["cycles"] != N_CLOSED:
        raise BenchError(f"meas phase paired {ph['cycles']:.0f} reference edges after closing, {N_CLOSED} expected")
    errs = phase_list(raw, vdd, t_from, N_CLOSED)
    if abs(errs[0] - PHASE_ERR) > START_TOL_SETTLE:
        raise BenchError(f"the settling run's first error {errs[0]*1e12:.2f} ps, not the {PHASE_ERR*1e12:.0f} ps "
                         f"its phase run placed")
    held = errs[first_held - 1:last_held]
    spe_held = sum(held) / N_HOLD
    k_settle = settle_index(errs, SETTLE_TOL, N_HOLD)
    if k_settle is None:
        raise BenchError(f"the phase error is not within +-5 ps of the last {N_HOLD} cycles' mean at the run's end")
    spur = lb.meas("spur", raw, "ring", "--thr", 0.5, "--f0", F_TARGET, "--fref", F_REF, *win)
    f_held = lb.meas("period", raw, "ring", "--thr", 0.5, *win)["freq_ghz"] * 1e9
    qn = lb.meas("charge", raw, "i(ir)", "v(ref)", *thr, "--icp", icp, *win)
    dm = dac_mean(raw, [f"v(d{k})" for k in range(8)], vdd, t_h0, t_h1)
    if abs(dm - held_code) > DAC_MEAN_AGREE:
        raise BenchError(f"held cycles: the DAC's mean code {dm:.3f} from its input bits, {held_code:.3f} from "
                         f"the logic's record: more than {DAC_MEAN_AGREE} LSB apart")
    i_held = lb.meas("avg", raw, "i(idac)", *win)["avg"]
    vp_held = lb.meas("avg", raw, "v(vprop)", *win)["avg"]
    vb_held = lb.meas("avg", raw, "v(vbref)", *win)["avg"]
    # the emitter against phi over the closed run (every 8th cycle)
    js = list(range(1, N_CLOSED + 1, 8)) + [N_CLOSED]
    fbs = [e[j] + errs[j - 1] for j in js]
    offs = emit_offsets(raw, fbs, phid, [value_at(raw, "v(fr)", t) * 1e9 for t in fbs])
    drift = max(offs) - min(offs)
    if drift > EMIT_DRIFT_MAX:
        raise BenchError(f"fb's delay after its emission spread by {drift*1e12:.3f} ps over the run")
    log(f"held cycles: DAC mean code {dm:.3f} (swept {code}, preset {preset}); DAC {i_held*1e6:.3f} uA, vprop "
        f"{vp_held*1e3:.2f} mV ({(vp_held - vb_held)*1e3:+.2f} mV from vbref); ring {f_held/1e9:.6f} GHz; "
        f"emitter drift {drift*1e12:.3f} ps")

    spent("settle_cpu_s")
    # 1. the phase-domain ring against the transistor ring at the settled point: the ring run at
    # the code nearest the held mean and at the held mean vprop, against the fit at that run's
    # own DAC current and vprop
    c_ag = min(255, max(0, round(dm)))
    (apt,), _ = lp.ring_run(f"agree_c{c_ag:03d}", band, [(c_ag, vp_held - vb_held)])
    f_mod = ring_model(fit, apt["i"], apt["vprop"])
    agree_lsb = (f_mod - apt["f"]) / lsb_hz
    log(f"the settled point: the transistor ring {apt['f']/1e9:.6f} GHz at code {c_ag}, vprop {apt['vprop']*1e3:.2f} mV, "
        f"DAC {apt['i']*1e6:.3f} uA; the phase-domain ring there {f_mod/1e9:.6f} GHz: {agree_lsb:+.3f} LSB")
    if abs(agree_lsb) > FIT_AGREE_LSB:
        raise BenchError(f"the phase-domain ring lies {agree_lsb:+.3f} LSB from the transistor ring at the "
                         f"settled point, over {FIT_AGREE_LSB} LSB")
    spent("ring_cpu_s")
    # 2. the transistor run: started in lock at the settled band, trim, accumulator (the held mean
    # code, gear at F = 7) and phase error (the held mean)
    acc_t = round(held_code * 256)
    t_settled_t = lp.t_settled(acc_t >> 8)
    t_fb0t = t_settled_t + T_REF / 2
    t_at = t_fb0t + 1.1 * T_REF + 0.1e-9
    lp.tran_run("t_phase", band, tcode, acc_t, 1, plain(t_at), t_at)
    t_fbt, d_reft = phase_start(lp, lp.path("t_phase.raw"), t_fb0t, 1.1 * T_REF, "transistor phase run")
    rises_t, et, t_closet, _, _ = closing(t_fbt, d_reft, spe_held, N_TRAN)
    t_stopt = t_closet + N_TRAN * T_REF + 0.05e-9
    text_t = lp.tran_run("tran", band, tcode, acc_t, 1, rises_t, t_stopt, tclose=t_closet)
    ru_t = lb.rusage(text_t)
    rawt = lp.path("tran.raw")
    lp.check_run_logic("tran", t_stopt - 0.1e-9, nbias="v(xl.nbias)")
    t_fromt = t_closet - T_REF / 2 + 0.1e-9
    pht = lb.meas("phase", rawt, "v(ref)", "v(fb)", *thr, "--from", f"{t_fromt:.9g}", "--last", N_TRAN)
    if pht["cycles"] != N_TRAN:
        raise BenchError(f"transistor run: {pht['cycles']:.0f} fb edges paired with the {N_TRAN} reference edges")
    errs_t = phase_list(rawt, vdd, t_fromt, N_TRAN)
    if abs(errs_t[0] - spe_held) > START_TOL:
        raise BenchError(f"the transistor run's first error {errs_t[0]*1e12:.2f} ps, not the {spe_held*1e12:.2f} ps "
                         f"its phase run placed")
    wt = ["--from", f"{t_closet:.9g}", "--to", f"{t_closet + N_TRAN * T_REF:.9g}"]
    pwr = lb.meas("avg", rawt, "i(vdd)", *wt)
    tie = lb.meas("tie", rawt, "v(out)", *thr, *wt)
    per_out = lb.meas("period", rawt, "v(out)", *thr, *wt)["period_ps"]
    ratio = ring_per_fb([et[j] + errs_t[j - 1] for j in range(1, N_TRAN + 1)], per_out * 1e-12)
    # the net pump charge of each cycle from e[j] to e[j + 1] (the pulse that e[j] starts), as ps of
    # the pump's current, against that cycle's phase error
    qs = [lb.meas("charge", rawt, "i(ir)", "v(ref)", *thr, "--icp", icp, "--from", f"{et[j] - 0.1e-9:.9g}",
                  "--to", f"{et[j + 1] + 0.1e-9:.9g}")["e_mean_ps"] for j in range(1, N_TRAN)]
    slope = pump_slope([x * 1e12 for x in errs_t[:N_TRAN - 1]], qs)
    if not slope > 0:
        raise BenchError(f"transistor run: the pump's net charge falls as fb lags (slope {slope:.3f}): "
                         f"the proportional path corrects the wrong way")
    log("transistor run: errors " + " ".join(f"{x*1e12:+.2f}" for x in errs_t) + " ps; pump charges "
        + " ".join(f"{q:+.2f}" for q in qs) + " ps")

    spent("tr_cpu_s")
    off, off_mean, off_sigma, off_misfit = sabb_lib.offset_linear(env.dir, env.header, env.netlist, vdd, log=log)

    spent("sabb_cpu_s")
    lb.figures({
        "lock_err_ps": ph["lock_err_ps"],
        "lock_err_held_ps": max(abs(x) for x in held) * 1e12,
        "spe_mean_ps": spe_held * 1e12,
        "sabb_offset_3sigma_ps": off,
        "sabb_offset_mean_ps": off_mean,
        "sabb_offset_sigma_ps": off_sigma,
        "sabb_lin_misfit_ps": off_misfit,
        "spe_ps": abs(spe_held) * 1e12 + off,
        "spe_last16_mean_ps": ph["spe_ps"],
        "step_peak_ps": max(errs, key=abs) * 1e12,
        "start_err_ps": errs[0] * 1e12,
        "settle_ns": k_settle * T_REF * 1e9,
        "gear_cycle": g,
        "held_from_cycle": first_held,
        "acc_shift": acc_shift,
        "acc_end": acc_end,
        "dac_mean": dm,
        "dac_err_lsb": dm - code,
        "spur_dbc": spur["spur_dbc"],
        "qnet_over_icp_ps": qn["e_mean_ps"],
        "ring_held_ghz": f_held / 1e9,
        "ring_fit_err_lsb": agree_lsb,
        "emit_drift_ps": drift * 1e12,
        "div_delay_ps": d_div * 1e12,
        "icp_ua": icp * 1e6,
        "trim_up_ghz": f_up,
        "trim_dn_ghz": f_dn,
        "g_trim": g_trim,
        "trim_code": tcode,
        "preset_band": band,
        "preset_code": code,
        "dac_lsb_mhz": lsb_hz / 1e6,
        "kvp_ghz_v": fit["kv"] / 1e9,
        "kvp_chord_ghz_v": (ring_model(fit, fit["ic"], fit["vpc"] + FIT_DVT)
                            - ring_model(fit, fit["ic"], fit["vpc"] - FIT_DVT)) / (2 * FIT_DVT) / 1e9,
        "settle_run_cpu_s": ru_s["cpu_s"],
        "settle_slice20_cpu_s": ru_s["cpu_s"] * 20e-9 / t_stop,
        "settle_points": ru_s["points"],
        "power_mw": -pwr["avg"] * vdd * 1e3,
        "tie_pp_ps": tie["tie_pp_ps"],
        "tr_fb_count": pht["cycles"],
        "tr_ring_per_fb": ratio,
        "tr_lock_err_ps": pht["lock_err_ps"],
        "tr_start_err_ps": errs_t[0] * 1e12,
        "tr_spe_mean_ps": sum(errs_t) / N_TRAN * 1e12,
        "tr_pump_slope": slope,
        "tr_run_cpu_s": ru_t["cpu_s"],
        "tr_slice20_cpu_s": ru_t["cpu_s"] * 20e-9 / t_stopt,
        "tr_sim_ns": (t_stopt + t_at) * 1e9,
        **cpu,
        "cpu_bench_s": cpu_children(),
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
    # the two runs (tests/py/test_loop.py holds more): the ring's fit from six points of a known
    # model, its reading and the code of 5.0 GHz; garbled points fail
    mp = lambda dx, dy: 5.0e9 + 4.9e12 * dx + 3e15 * dx * dx + 4.7e9 * dy + 5e9 * dy * dy - 20e9 * dy ** 3  # noqa: E731
    pts = [(40e-6 + dx, 0.35 + dy, mp(dx, dy)) for dx, dy in
           ((0, -FIT_DVT), (0, 0), (-2.5e-6, 0), (2.6e-6, 0), (0, FIT_DVP), (0, FIT_DVT))]
    fit = lambda: fit_ring(pts)                                                     # noqa: E731
    check("ring fit: a known model comes back (kv 4.7 GHz/V, ki 4.9 MHz/uA)",
          lambda: abs(fit()["kv"] / 4.7e9 - 1) < 1e-6 and abs(fit()["ki"] / 4.9e12 - 1) < 1e-6)
    check("ring fit: its reading 1 uA and 10 mV on", lambda: abs(ring_model(fit(), 41e-6, 0.36) - mp(1e-6, 0.01)) < 1.0)
    check("ring fit: a point not a number fails",
          lambda: raises(lambda: fit_ring([pts[0][:2] + (float("nan"),)] + pts[1:])))
    check("ring fit: a ring slowing with vprop fails",
          lambda: raises(lambda: fit_ring([(i, v, 1e10 - f) for i, v, f in pts])))
    lin = {"fc": 4.997e9, "ic": 39.68e-6, "ki": 1.51e6 / 0.31e-6, "ki2": 0.0}
    check("swept code: 3 MHz short at 1.51 MHz an LSB lies 1.987 codes up",
          lambda: abs(swept_code(lin, [128, 120, 136], [39.68e-6, 37.2e-6, 42.16e-6]) - 129.98675) < 1e-4)
    # the count and the correction's sign
    fbs = [10e-9 + k * T_REF for k in range(10)]
    check("count: 16 ring cycles a fb cycle", lambda: abs(ring_per_fb(fbs, T_REF / 16) - 16) < 1e-9)
    check("count: 15 or 17 fail", lambda: raises(lambda: ring_per_fb(fbs, T_REF / 15))
          and raises(lambda: ring_per_fb(fbs, T_REF / 17)))
    es = [2.41, 1.52, 0.68, 0.88, 1.15, 2.07, 2.53, 1.62, 2.35]
    check("correction: a pump returning the lag has slope 1", lambda: abs(pump_slope(es, [e + 0.6 for e in es]) - 1) < 1e-9)
    check("correction: a reversed pump has slope -1", lambda: abs(pump_slope(es, [-e for e in es]) + 1) < 1e-9)
    check("correction: errors that do not spread fail", lambda: raises(lambda: pump_slope([1.0] * 9, es)))
    # the dividers' delay and fb's delay after its emission on a known ck, fb and phi
    rf = c("ring_fb_wrdata.txt")
    check("dividers' delay: fb 61.3 ps after ck", lambda: abs(div_delay(rf, vdd, 5e9, 0.0, 4.4e-9)[0] - 61.3e-12) < 0.05e-12)
    check("dividers' delay: no fb rise in the window fails", lambda: raises(lambda: div_delay(rf, vdd, 5e9, 1.0e-9, 2.0e-9)))
    check("dividers' delay: no ck rise before fb fails",
          lambda: raises(lambda: div_delay(rf, vdd, 5e9, 0.0, 4.4e-9, ck="v(ckflat)")))
    check("emission: fb 661.3 ps after phi's multiple of 16, at both rises",
          lambda: all(abs(o - 661.3e-12) < 0.1e-12 for o in emit_offsets(rf, [0.7613e-9, 3.9613e-9], 0.0, [5e9, 5e9])))
    return st.result()


if __name__ == "__main__":
    args = sys.argv[1:]
    if args == ["--selftest"]:
        sys.exit(selftest())
    try:
        if args[:1] == ["--full"]:
            step = MAX_STEP
            if args[1:2] == ["--max-step"] and len(args) == 3 and re.fullmatch(r"\d+(\.\d+)?p", args[2]):
                step = args[2]
            elif len(args) != 1:
                log("usage: loop.py [--full [--max-step Np] | --selftest]")
                sys.exit(2)
            main_full(step)
        elif args:
            log("usage: loop.py [--full [--max-step Np] | --selftest]")
            sys.exit(2)
        else:
            main()
    except BenchError as ex:
        log(f"loop bench: {ex}")
        sys.exit(1)
