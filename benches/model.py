#!/usr/bin/env python3
"""Model bench: Luce's blocks measured on transistors at one corner, written to the loop model's
parameter file (doc/model.md), and the loop model run on it (a signoff command bench).

At the corner that $SIGNOFF_HEADER sets, through the cells of $SIGNOFF_NETLIST (every figure from
the schematic; each block loaded by its next stage; static logic inputs tied to the rails or set
by bench sources, as the ring bench does):

1. Blocks
   - Ring core (bias, ring, DAC, buffer into 30 fF, /2 whose output drives an inverter like the
     counter's clock input; vprop fed from vbref through the pump's resistor with its ripple
     capacitor, the pump idle; the band pins driven by kit INVx1s, one a pin, input at the rail,
     as the logic drives them: design review H2): the frequency at ck of every band at DAC codes
     0 and 255, and at
     128 for bands 0, 15 and the 5 GHz point's band; the other bands' code-128 frequency is the
     mean of their codes 0 and 255 plus the bow (f128 - (f0 + f255)/2) interpolated linearly in
     band. Each run: SKIP + NPER ck periods after a kick-start (.ic) with iint started near its
     mean, max step T/50 and at most 2 ps.
   - The 5 GHz point (the band whose DAC reach holds 5 GHz nearest mid-code, the code from the
     quadratic through its three points): Kvp (vprop at vbref +-10 mV through the pump's
     resistor) and its curvature (+-0.1 V); bands 0 and 15 at code 128 from +-0.1 V alone, their
     Kvp the chord times the 5 GHz point's Kvp/chord; Kvp and curvature of the other bands linear
     in band between those three. With --write-params only (the logic bench's files; no figure of
     luce_model bench reads them): supply pushing as the ring bench measures it: the corner's
     header copied with the supply moved 35 mV on each side of the corner's supply that stays
     inside the specification's 0.665-0.735 V (tt both ways, ss upward, ff downward); the
     parameter file keeps the larger in size (tt) or the one side, and says so in a comment above
     the key (push_up_mhz_per_mv, push_dn_mhz_per_mv printed). Temperature drift over 10 C inside
     -40..125 C (upward where it fits), on a copy of the header too.
   - The DAC axis from the ring (design review H1, H4): the ring core at the 5 GHz point's band
     at each code of CARRY_CODES (0, each thermometer carry +-1 code, 255), each carry's pair
     started from one state; ring_axis builds the model's axis (the parameter file's dac_table)
     from them and the DAC's DC table (dac_dc_table); model_dac_step_max_lsb is its largest
     carry step (carry_steps).
   - The band switch (design review H9): the ring core at the 5 GHz point with band bit SW_BIT's
     INVx1 input stepped; switch_fit gives band_delay_s and band_tau_s.
   - Dividers: /2 and /6/7/8 at N = 12 clocked from a pulse through two inverters (the second as
     the ring's output stage), fb and fbb loading the StrongARM (clock low) and the PFD (held
     open): the delay
     from the /2's clock rising to fb rising, plus the ring's ck-rise-to-ckb-rise delay at the
     5 GHz point: the delay from the ck rise that starts the chain (ck rise -> ckb rise -> /2
     output rise -> fb rise) to fb's rise.
   - DAC: its output current at each of the 256 codes from the bias block, iint held at the
     ring's mean iint at the 5 GHz point (a held bias point: bench instrument), by a DC sweep of
     the code.
   - Pump: up and down currents for trim codes 0..15 and half's ratio at code 8, vprop held at
     the idle vbref by a source through 10 ohm (bench instrument, as in the cp bench).
   - PFD: ref and fb from kit inverters together, up/upb/dn/dnb loading the pump: delay, reset
     overlap, skew (pfd_skew_ps, of the outputs).
   - PFD and pump together (pump_charge): the net charge a reference cycle at zero phase error
     (cp_q0_fc) and its slope over the phase error (cp_q_gain_over_icp, over the pump's current),
     from cycles at fb - ref = 0 and +-E_Q. The parameter file's pfd_skew_s is the skew of the
     pump's current pulses that gives the model that charge (pump_skew_ps): the pump's own switch
     drivers and steering add charge that the PFD's outputs don't show.
   - StrongARM: flip skew (mean of the flips after q = 1 and after q = 0), at the mismatch loop's
     2 ps step and light loads; with --write-params only, the sigma of the flip over the fixed
     seeds SABB_SEEDS (benches/sabb_lib.py, sigma 10 mV/sqrt(nfin)), which the logic bench reads.
   - R and Cr from the pump's subcircuit (the corner's rfac, cfac); Rref from an AC run of vbref.
2. Noise at the 5 GHz point (estimates from simulated sensitivities and device noise: ngspice
   has no periodic noise analysis and its devices are silent in transient):
   - ISF: one transient of three copies of the ring core: a reference copy, one kicked at stage
     node n1 and one kicked at iint, ISF_K kicks each at phases spread over the cycle, one every
     ISF_M cycles, ISF_Q and 2*ISF_Q alternately (linearity: the two sets' mean and rms compared),
     at a max step of ISF_STEP.
     Each kick's phase shift is the change of the kicked copy's ck edges against the reference
     copy's. The kick is a current source into the node (a bench instrument). n2 and n3 take
     n1's ISF shifted by 2/3 and 1/3 of a cycle (the three stages are alike).
   - .noise of the ring core (bias, ring, DAC) frozen at NOISE_J bias points of the cycle (n1, n2,
     n3 and iint held at the reference copy's voltages by sources through 0 V ammeters, ck and ckb
     held too, vprop held at vbref: bench instruments); the ammeters' currents, weighted by each
     node's ISF through noiseless CCVSs, sum to the phase drive dphi/dt. White: the cycle mean of
     its PSD at 1 MHz less the flicker parts; flicker: per device, the cycle mean of its signed
     flicker amplitude (the ISF's DC), squared. ring_l1m_dbc is the 1/f^2 part at 1 MHz,
     ring_fc_hz the flicker over the white. No KLU in .noise.
   - vprop with the pump idle (R, vbref and the idle pump; vprop loading the ring's proportional
     device, the ring frozen), and the pump's output current noise with up and dn both on (trim
     8) less that of the idle pump (the resistor's and vbref's current into the held vprop), at
     1 MHz.
3. Writes the parameter file (format 2, doc/model.md; every key but BENCH_SKIPS, which only the
   logic bench reads) in $SIGNOFF_DIR, runs
   `build/model/luce_model bench` on it and prints its figures (MODEL_FIGURES: lock_us once for
   each ratio 12, 14, 16; peaking_db, the worst over every ratio, target position and modulation,
   and where it lies; bw_mhz, the bandwidth of least margin, with bw_min_mhz and bw_max_mhz and
   where they lie; relock_us and the jitter terms) and the block figures as `name = number`;
   cpu_s is the CPU of every process the bench started (ngspice, and the few meas and kit-cell
   calls) before the model's run, cpu_model_s the model's run, cpu_bench_s the bench's whole
   (its own process and every child). One ngspice run at a time (MODEL_JOBS sets another count);
   the log gives each run's wall time and CPU.

`python3 benches/model.py --write-params OUT` does 1 and 2 with every key (the logic bench's
files, tests/cases/model/params_CORNER.txt) and writes OUT only.
`measure_step(env)` (the agree bench) measures the blocks that `luce_model step` reads, for a
step file of parameters: the ring at the band that holds 5 GHz nearest mid-code only (band_pick),
no carries, band switch, noise or seeds.

`measure_and_run(env)` (env: luce_bench.Env) does 1 to 3 without printing and returns
(figures, params_path).
ngspice runs through benches/luce_bench.py; a run that fails on singular-matrix warnings on the
way to its operating point, or on 'timestep too small', runs once more with half the max step or
the other option set (Bench.run says which and why).
Exits non-zero when a simulation or a measurement fails, before printing any figure.
The log (stderr) names each run as it starts and ends and passes on the model's log as it runs;
with LUCE_PROGRESS set to a file, its lines (less the model's transfer tables) are also appended
there (make's main job shows that file on the terminal while signoff runs the bench).
`python3 benches/model.py --selftest` checks the bench's own arithmetic on known answers.
"""
import bisect
import concurrent.futures
import datetime
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import luce_bench as LB  # noqa: E402
import dacmm as DACMM  # noqa: E402
import ring as RING  # noqa: E402

BenchError = LB.BenchError
ROOT = LB.ROOT
MODEL = os.path.join(ROOT, "build", "model", "luce_model")

F_REF = 312.5e6
F_TARGET = 16 * F_REF           # 5.0 GHz
PAR = int(os.environ.get("MODEL_JOBS", "1"))   # ngspice runs at a time (one thread each): one, so
                                 # that signoff's workers fill the cores and no more; MODEL_JOBS
                                 # sets another count (the agree bench's too)
CODES = (0, 128, 255)            # DAC codes of the tables
MID_BANDS = (0, 15)              # bands run at code 128 besides the 5 GHz point's; the others'
                                 # code-128 frequency is the mean of codes 0 and 255 plus a bow
                                 # interpolated linearly in band from the bands run
CHORD_BANDS = (0, 15)            # bands whose Kvp and curvature come from vbref +-0.1 V alone
DV_KVP = 0.010                   # V: vprop step each side for Kvp
DV_CURV = 0.100                  # V: vprop step each side for the curvature
DVDD_PUSH = RING.DV_PUSH         # V: supply step for pushing, each side that stays inside the
                                 # specification's supply (RING.push_steps, as the ring bench)
DT_DRIFT = RING.DT_DRIFT         # C: temperature step for drift, inside the temperature range
                                 # (RING.drift_step: upward where it fits)
SKIP = 2                         # ck periods dropped after the kick-start of a frequency run
NPER = 3                         # ck periods measured (6 for the 5 GHz point's Kvp runs)
STEPS = 50                       # time steps a ck period at least (max step T/50) ...
TMAX = 2e-12                     # ... and never over 2 ps: at 3-9 ps the runs stopped at random
                                 # on 'timestep too small' at the bias block's enb node (at ff,
                                 # 3 ps: 14 of 35 runs; 2 ps: none of 16)
VI_TOL = 0.005                   # V: iint's start guess this far off its mean reruns the run
DVI_DV = -0.15                   # iint's move with vprop (V/V), for the start guess of a run. The
                                 # +-0.1 V runs moved it -0.09 to -0.1 V/V at tt, ss and ff (model
                                 # bench, 2026-12-24), so a run starts up to 6 mV off and some run
                                 # twice; with -0.095 fewer ran twice, but the chords' Kvp moved by
                                 # up to 2.4 % with their start (ss, band 15) and the peaking at ss
                                 # from 1.18 to 1.54 dB: the start guesses, and so each run's start,
                                 # are kept as they were
SABB_SEEDS = list(range(1, 17))  # 16 fixed seeds (the loop bench uses 32): the budget
ISF_K = 20                       # kicks a copy: ISF_Q and 2*ISF_Q alternately
ISF_M = 2                        # cycles between kicks
ISF_Q = 1e-15                    # C: kick charge (n1 and iint)
ISF_W = 2e-12                    # s: kick width (1 ps ramps, 1 ps flat: charge = I * 2 ps)
ISF_STEP = 2e-12                 # s: max step of the ISF run (100 steps a cycle; the kicks' pwl
                                 # corners are breakpoints, so each kick is stepped through at any
                                 # max step). At 1 ps (200 steps a cycle) the run cost twice the CPU:
                                 # on the same kicks at ss ring_l1m_dbc read -75.664 at 1 ps and
                                 # -75.684 at 2 ps, ring_fc_hz 246 500 and 246 400 (model bench's
                                 # runs of 2026-12-24)
ISF_SPREAD = 1.15                # cycles over which the kicks' phases are spread: the kicked copies
                                 # drift by up to ~0.13 cycle as the kicks add up
E_Q = 10e-12                     # s: phase error each side in the pump's charge run (about the
                                 # error that the loop holds after a 0.1 % reference step)
Q_STEP = "2p"                    # its max step (the loop runs' step; 1p moved q0 by 0.001 fC at tt)
Q_REST = 0.02e-15                # C: its two cycles at zero phase error agree this well (0.2 ps of Icp)
CARRY_CODES = [0] + [c for k in range(1, 16) for c in (16 * k - 1, 16 * k)] + [255]
                                 # the ring's codes for the DAC axis: each thermometer carry of the
                                 # 4+4 DAC +-1 code (15|16 ... 239|240, 127|128 among them) and
                                 # the ends; each pair started from one state (design review H1, H4)
SW_BIT = 3                       # the band pin stepped in the band switch run (b5 -> b5 ^ 8): the
                                 # largest leg's, the slowest (tt, with the ring's local band
                                 # drivers: T 242 ps against 158-163 ps for bit 0's pin)
SW_PRE = 8                       # ck periods before the pin's edge (the last 4 give the old line)
SW_POST = 2.5e-9                 # s run after the edge (the last SW_NEW periods give the new line)
SW_NEW = 4
SW_EDGE = 18e-12                 # s: the inverter input's edge (as the PFD decks' source edges)
NOISE_J = 16                     # bias points of the cycle for .noise
F_WHITE = 1e6                    # Hz: frequency at which the white parts are read
F_FLICK = 1e3                    # Hz: frequency at which the flicker parts are read


PROGRESS = os.environ.get("LUCE_PROGRESS")   # a file that also gets the log's lines (make's main
                                             # job sets it and shows the file as the bench runs)
_progress_lock = threading.Lock()


def cpu_children():
    """CPU seconds (user + system) of every finished child process so far."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def log(*a, progress=True):
    LB.log("model:", *a)
    if PROGRESS and progress:
        with _progress_lock, open(PROGRESS, "a") as f:
            f.write(" ".join(["model:"] + [str(x) for x in a]) + "\n")


# --- small measurements of the bench's own (checked by --selftest) ---------------------------

def crossings(t, v, level, rising=True):
    """Crossings of v through level in one direction, linearly interpolated."""
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[k - 1] + (t[k] - t[k - 1]) * a / (a - b))
    return out


def interp(t, v, x):
    """v(t) at x, linear; t ascending."""
    j = bisect.bisect_left(t, x)
    if j <= 0 or j >= len(t):
        raise BenchError("time %.4g outside the data" % x)
    return v[j - 1] + (v[j] - v[j - 1]) * (x - t[j - 1]) / (t[j] - t[j - 1])


def periodic_interp(xs, ys, x):
    """y at phase x (cycles) from samples at phases xs in [0, 1), linear and periodic."""
    pts = sorted(zip(xs, ys))
    px = [p[0] for p in pts]
    py = [p[1] for p in pts]
    x = x % 1.0
    j = bisect.bisect_right(px, x)
    if j == 0 or j == len(px):
        x0, y0 = px[-1] - (1.0 if j == 0 else 0.0), py[-1]
        x1, y1 = px[0] + (0.0 if j == 0 else 1.0), py[0]
    else:
        x0, y0, x1, y1 = px[j - 1], py[j - 1], px[j], py[j]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def kick_responses(tr, tk, kicks):
    """Edge shift of a kicked copy against the reference copy at each kick.

    tr, tk: rising ck edges of the reference and the kicked copy; kicks: kick times, ascending.
    Each kicked edge is paired with the nearest reference edge. The shift before a kick is read
    at the last pair whose kicked edge comes before it (an edge before the kick cannot have felt
    it), the shift after it at the last pair whose kicked edge comes before the next kick (or the
    last pair). The kick's phase is taken in the kicked copy's own cycle, which drifts from the
    reference's as the kicks add up. Returns [(kick time, phase (0..1), edge shift s)], s positive
    when the kick made the copy's edges later."""
    if len(tr) < 3 or len(tk) < 3:
        raise BenchError("too few edges")
    pairs = []
    for t in tk:
        j = bisect.bisect_left(tr, t)
        c = [tr[i] for i in (j - 1, j) if 0 <= i < len(tr)]
        pairs.append((t, t - min(c, key=lambda u: abs(u - t))))
    out = []
    for n, t0 in enumerate(kicks):
        t1 = kicks[n + 1] if n + 1 < len(kicks) else float("inf")
        before = [p for p in pairs if p[0] < t0]
        after = [p for p in pairs if t0 < p[0] < t1]
        if len(before) < 1 or len(after) < 2:
            raise BenchError("kick %d at %.4g s: too few edges around it" % (n, t0))
        e, nxt = before[-1][0], after[0][0]
        out.append((t0, (t0 - e) / (nxt - e), after[-1][1] - before[-1][1]))
    return out


def noise_terms(points, f_white, f_flick):
    """Phase drive PSDs from the frozen bias points.

    points: one dict per bias point (equally spaced over the cycle) with 'total_w' (the summed
    output PSD at f_white less the flicker parts), and 'dev': {device: (flicker PSD at f_flick,
    sign of its ISF weighting at that point)}. Returns (W, F): white PSD of dphi/dt
    ((rad/s)^2/Hz) and flicker coefficient F ((rad/s)^2, PSD = F/f), F summed over devices of
    (cycle mean of the signed amplitude)^2."""
    n = len(points)
    if n < 2:
        raise BenchError("too few bias points")
    w = sum(p["total_w"] for p in points) / n
    devs = set()
    for p in points:
        devs |= set(p["dev"])
    f = 0.0
    for d in devs:
        a = 0.0
        for p in points:
            s, sign = p["dev"].get(d, (0.0, 0.0))
            a += sign * math.sqrt(max(s, 0.0) * f_flick)
        f += (a / n) ** 2
    return w, f


# --- the ring's DAC axis and the band switch (checked by --selftest) --------------------------------

def parabola(y0, x1, y1, y2):
    """(a, b, c) of y = a + b x + c x^2 through (0, y0), (x1, y1), (1, y2)."""
    c = (y1 - y0 - x1 * (y2 - y0)) / (x1 * x1 - x1)
    return y0, y2 - y0 - c, c


def parabola_at(q, x):
    return q[0] + x * (q[1] + q[2] * x)


def parabola_inverse(q, y, near):
    """The x at which the parabola q reaches y, the root nearest `near`."""
    a, b, c = q[0] - y, q[1], q[2]
    if abs(c) < 1e-12 * max(abs(b), 1e-300):
        return -a / b
    d = b * b - 4 * a * c
    if d < 0:
        raise BenchError("the ring's frequency %.6g Hz lies beyond its parabola's vertex" % y)
    r = [(-b + sg * math.sqrt(d)) / (2 * c) for sg in (1, -1)]
    return min(r, key=lambda x: abs(x - near))


def ring_axis(dc, codes, hz):
    """The model's DAC axis (256 values, 0 at code 0, 1 at 255) from the ring's frequencies hz at
    the ascending codes (0, 128 and 255 among them) of one band: at each ring code the x at which
    the ring's parabola through its codes 0, 128 and 255 (at x = 0, dc[128], 1) reaches the ring's
    frequency; between two ring codes the DC table dc's shape, scaled to meet both. A carry step
    that the ring shows and the DC table does not is then the model's too."""
    if list(codes) != sorted(set(codes)) or not {0, 128, 255} <= set(codes) or len(hz) != len(codes):
        raise BenchError("ring codes %s: not ascending, or without 0, 128 and 255" % list(codes))
    k = {c: i for i, c in enumerate(codes)}
    q = parabola(hz[k[0]], dc[128], hz[k[128]], hz[k[255]])
    xm = {c: parabola_inverse(q, hz[i], dc[c]) for i, c in enumerate(codes)}
    axis = [0.0] * 256
    for ca, cb in zip(codes, codes[1:]):
        if not dc[cb] != dc[ca]:
            raise BenchError("the DC table is flat between codes %d and %d" % (ca, cb))
        for c in range(ca, cb + 1):
            axis[c] = xm[ca] + (dc[c] - dc[ca]) * (xm[cb] - xm[ca]) / (dc[cb] - dc[ca])
    return axis


def carry_steps(axis, q):
    """[(c, step)] for each thermometer carry c|c+1 (c = 16k - 1, k = 1..15): the frequency step
    f(axis[c + 1]) - f(axis[c]) on the parabola q (one band's ring curve in the axis), in LSB of the
    mean of the other 30 steps from code 16(k - 1) to 16(k + 1) - 1."""
    f = lambda c: parabola_at(q, axis[c])
    out = []
    for k in range(1, 16):
        c, lo, hi = 16 * k - 1, 16 * (k - 1), 16 * (k + 1) - 1
        step = f(c + 1) - f(c)
        mean = (f(hi) - f(lo) - step) / (hi - lo - 1)
        if not mean > 0:
            raise BenchError("the ring's mean step around code %d is not positive" % c)
        out.append((c, step / mean))
    return out


def line_fit(t, n):
    """Least-squares n = A + f t: (A, f)."""
    m = len(t)
    if m < 2:
        raise BenchError("a line needs two edges")
    tm, nm = sum(t) / m, sum(n) / m
    stt = sum((x - tm) ** 2 for x in t)
    f = sum((x - tm) * (y - nm) for x, y in zip(t, n)) / stt
    return nm - f * tm, f


def switch_fit(edges, t_e, n_old, n_new):
    """The band switch from the ring's rising edges (ascending times) and the time t_e of the band
    pin's drive edge: the old band's line from the n_old edges before t_e, the new band's from the
    last n_new edges; T = td + tau, where the two lines cross, less t_e (the phase the switch
    costs, over the frequency step, is that of an instant switch T late); then td (tau = T - td)
    fitted to the edges between by least squares over 201 values in [0, T]: the model's
    f = f_new + (f_old - f_new) g(t - t_e), g = 1 until td, then exp(-(t - t_e - td)/tau).
    Returns (T, td, tau, f_old, f_new, rms residual of the fit in cycles)."""
    pre = [t for t in edges if t < t_e][-n_old:]
    if len(pre) < n_old or len(edges) < n_old + n_new + 2:
        raise BenchError("band switch: too few edges (%d)" % len(edges))
    ids = list(range(len(edges)))
    i0 = edges.index(pre[0])
    a_o, f_o = line_fit(pre, ids[i0:i0 + n_old])
    a_n, f_n = line_fit(edges[-n_new:], ids[-n_new:])
    if not abs(f_o - f_n) > 1e-3 * f_o:
        raise BenchError("band switch: the ring moved by %.4g Hz only" % (f_n - f_o))
    T = (a_n - a_o) / (f_o - f_n) - t_e
    mid = [(t, i) for t, i in zip(edges, ids) if t > t_e and i < ids[-n_new]]

    def sse(td):
        tau = max(T - td, 0.0)
        e = 0.0
        for t, i in mid:
            sw = t - t_e
            model = a_o + f_o * t - (f_o - f_n) * (sw - band_switch_integral(td, tau, sw))
            e += (i - model) ** 2
        return e
    if T <= 0:
        return T, 0.0, 0.0, f_o, f_n, math.sqrt(sse(0.0) / max(len(mid), 1))
    best = min((T * j / 200 for j in range(201)), key=sse)
    return T, best, T - best, f_o, f_n, math.sqrt(sse(best) / max(len(mid), 1))


def band_switch_integral(td, tau, s):
    """G(s) = integral over 0..s of the switch's weight g (1 until td, then exp(-(s - td)/tau); 0
    after td when tau = 0): the model's own (model/src/loop.cpp, band_switch_integral)."""
    if s <= 0:
        return 0.0
    if s <= td:
        return s
    return td + (tau * (1 - math.exp(-(s - td) / tau)) if tau > 0 else 0.0)


# --- the corner --------------------------------------------------------------------------------

EXPR = re.compile(r"^\{?\s*([0-9.]+(?:e[-+]?\d+)?)\s*(meg|[fpnumkg])?\s*(?:\*\s*(rfac|cfac))?\s*\}?$",
                  re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9}


def subckt_lines(netlist, name):
    """Body lines of subcircuit `name` in the netlist (continuations joined)."""
    with open(netlist) as f:
        text = f.read()
    lines, inside = [], False
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and inside:
            lines[-1] += " " + s[1:]
            continue
        w = s.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == name.lower():
            inside = True
            lines.append(s)
            continue
        if inside and w[0].lower() == ".ends":
            return lines
        if inside and not s.startswith("*"):
            lines.append(s.split("$")[0].strip())
    raise BenchError("subcircuit %s not in %s" % (name, netlist))


def element_value(netlist, sub, kind, a, b, fac):
    """Value (with the corner's factor) and expression of the one element of kind R or C
    between nodes a and b in subcircuit sub."""
    found = []
    for l in subckt_lines(netlist, sub)[1:]:
        w = l.split()
        if w[0][:1].upper() == kind and len(w) >= 4 and {w[1].lower(), w[2].lower()} == {a, b}:
            found.append(w[3])
    if len(found) != 1:
        raise BenchError("%s: %d elements %s between %s and %s" % (sub, len(found), kind, a, b))
    m = EXPR.match(found[0])
    if not m:
        raise BenchError("%s: value %s not of the form {NUMBER*%s}" % (sub, found[0], kind))
    v = float(m.group(1)) * SCALE[(m.group(2) or "").lower() or None]
    if m.group(3):
        v *= fac[m.group(3).lower()]
    return v, found[0]


class Bench:
    def __init__(self, env):
        self.env = env
        self.dir = env.dir
        self.vdd = env.vdd
        LB.spiceinit(self.dir)
        # the pump and PFD decks drive their inputs through slvt kit inverters: with rvt ones (_R)
        # their operating points diverged (the pump deck's half step at tt, the PFD with the pump
        # at -40 C: NaN from the first Newton step, 'trouble with node' at the rvt cell or the bias)
        self.kit = LB.kit_cells(self.dir, env.netlist, ["INVx1_ASAP7_75t_SL", "INVx2_ASAP7_75t_SL"],
                                library="asap7sc7p5t_28_SL.sp")
        fac = {"rfac": env.rfac, "cfac": env.cfac}
        self.r_ohm, self.r_expr = element_value(env.netlist, "cp", "R", "vprop", "vbref", fac)
        self.cr_f, self.cr_expr = element_value(env.netlist, "cp", "C", "vprop", "vss", fac)
        self.lock = threading.Lock()
        self.nruns = 0
        self.fig = {}            # block figures printed by the bench

    def run(self, name, deck):
        """One ngspice run through the shared runner, and at most one more. The kit's models and
        this netlist make ngspice meet singular-matrix warnings on the way to an operating point
        at random (it then recovers by gmin stepping), fail an operating point now and then, and
        stop a transient on 'timestep too small' at some max steps and not at others (seen at the
        bias block's enb node). A failed run whose bad lines are only of these kinds runs once
        more: a transient stopped after its start with half the max step (as the ring bench
        does); any other with the other option set (10 Gohm and Newton first, for 1 Gohm and
        noopiter). A second failure fails the bench."""
        with self.lock:
            self.nruns += 1
            n = self.nruns
        log("run %s (ngspice run %d) started" % (name, n))
        t0, c0 = time.time(), cpu_children()
        try:
            text = LB.run(self.dir, name, deck)
            log("run %s: %.1f s wall%s" % (name, time.time() - t0,
                                           ", %.1f s CPU" % (cpu_children() - c0) if PAR == 1 else ""))
            return text
        except BenchError as e:
            first = str(e)
            with open(os.path.join(self.dir, name + ".log")) as f:
                bad = [l for l in f.read().splitlines() if LB.BAD_LINE.search(l)]
        known = re.compile(r"(?i)^warning: singular matrix|timestep too small|simulation\(s\) "
                           r"aborted|operating point could not be simulated|doanalyses|"
                           r"incomplete or empty netlist|no such vector")
        if not bad or not all(known.search(l.strip()) for l in bad) or \
                ".options rshunt=1e9 noopiter\n" not in deck:
            raise BenchError(first)
        tran = re.search(r"(?m)^tran (\S+) (\S+) 0 (\S+)( uic)?$", deck)
        late = any(re.search(r"(?i)timestep too small; time = ", l) for l in bad) and not any(
            re.search(r"(?i)initial timepoint|op failed|operating point", l) for l in bad)
        if late and tran and tran.group(1).endswith("p") and tran.group(3).endswith("p"):
            half = lambda x: "%.4gp" % (0.5 * float(x[:-1]))
            deck2 = deck.replace(tran.group(0), "tran %s %s 0 %s%s" % (
                half(tran.group(1)), tran.group(2), half(tran.group(3)), tran.group(4) or ""))
            how = "half the max step"
        else:
            deck2 = deck.replace(".options rshunt=1e9 noopiter\n", ".options rshunt=1e10\n")
            how = "10 Gohm, Newton first"
        log("%s: %s; again with %s, as %s_r" % (name, bad[0].strip()[:90], how, name))
        with self.lock:
            self.nruns += 1
        return LB.run(self.dir, name + "_r", deck2)

    def variant(self, name, dvdd=0.0, dtemp=0.0):
        """A copy of the corner's header with vdd and the temperature moved, as the ring bench
        makes it: (path, vdd, temp)."""
        return LB.header_variant(self.env.header, self.vdd, self.dir, name, dvdd, dtemp)

    def head(self, what, header=None):
        return ("* model bench run: %s (generated by benches/model.py)\n.include %s\n.include %s\n"
                "* rshunt, noopiter: nodes between two off devices (a DAC source behind its off\n"
                "* switch, the buffer's inner node) made the operating point's Newton attempts\n"
                "* singular at random; with 1 Gohm from each node to ground and straight to gmin\n"
                "* stepping, none of 47 decks was (1 Tohm and 10 Gohm left some). 1 Gohm draws\n"
                "* under 0.74 nA (2e-3 of the DAC's LSB at iint, 4e-5 of the bias current) and\n"
                "* its noise current is 1e-5 of a device's\n"
                ".options rshunt=1e9 noopiter\n"
                % (what, header or self.env.header, self.env.netlist))

    # --- ring core ---------------------------------------------------------------------------

    @staticmethod
    def band_pins(s, band, pin_src=None):
        """The band pins band0..3 (suffix s) from kit INVx1s as the logic drives them: each
        inverter's input at the rail opposite the bit (design review H2), or from pin_src's node
        for bit pin_src[0]; 0.5 fF*wire of wire on each pin, as on the nets between blocks."""
        out = ["* band pins from kit INVx1 (as the logic drives them), inputs at the rails"]
        for i in range(4):
            if pin_src is not None and pin_src[0] == i:
                src = pin_src[1]
            else:
                src = "0" if (band >> i) & 1 else "vdd"
            out += ["Xbp%d%s 0 vdd %s band%d%s INVx1_ASAP7_75t_SL" % (i, s, src, i, s),
                    "Cwb%d%s band%d%s 0 {0.5f*wire*cfac}" % (i, s, i, s)]
        return out

    def core(self, sfx, band, code, vsrc="vbref", vset="", pin_src=None):
        """Ring core cards, nodes suffixed with sfx (one copy of the core). The band pins are
        driven as the logic drives them: a kit INVx1 a pin, its input at the rail (design review
        H2); pin_src = (bit, node) drives that bit's inverter from node instead (the band switch
        run). The deck must include the kit's cells (self.kit)."""
        s = sfx
        bits = lambda v, n: " ".join("vdd" if (v >> i) & 1 else "0" for i in range(n))
        out = ["* ring core %s: bias, ring at band %d, DAC at code %d, buffer into 30 fF, /2"
               % (s or "", band, code),
               "Xbias%s vdd 0 vdd nbias%s pbias%s vbref%s bias" % (s, s, s, s),
               "* vprop from %s through the pump's resistor, with its ripple capacitor (pump idle)"
               % (vsrc + s),
               "Rprop%s %s%s vprop%s %s" % (s, vsrc, s, s, self.r_expr),
               "Cprop%s vprop%s 0 %s" % (s, s, self.cr_expr)]
        if vset:
            out.append(vset)
        out += self.band_pins(s, band, pin_src)
        out += ["Xring%s vdd 0 %s iint%s vprop%s nbias%s ck%s ckb%s ring"
                % (s, " ".join("band%d%s" % (i, s) for i in range(4)), s, s, s, s, s),
                "Xdac%s vdd 0 nbias%s %s iint%s dac" % (s, s, bits(code, 8), s),
                "Xbuf%s vdd 0 ck%s out%s buf" % (s, s, s),
                "Cser%s out%s 0 {30f*cfac}" % (s, s),
                "Xdiv2%s vdd 0 ckb%s c2%s c2b%s div2" % (s, s, s, s)]
        out += ["* c2's next stage: an inverter like the /6/7/8's clock input (7 + 7 fins)",
                "Nlp%s c2l%s c2%s vdd vdd pmos_lvt nfin=7 l=21n" % (s, s, s),
                "Nln%s c2l%s c2%s 0 0 nmos_lvt nfin=7 l=21n" % (s, s, s),
                "Cwl%s c2l%s 0 {0.15f*wire*cfac}" % (s, s)]
        out.append("* wire loads of the nets between blocks, as in the top level")
        for n in ("nbias", "pbias", "vbref", "iint", "vprop", "ck", "ckb", "c2", "c2b", "out"):
            out.append("Cw%s%s %s%s 0 {0.5f*wire*cfac}" % (n, s, n, s))
        return out

    def ic(self, sfx, vi0):
        """The kick-start: n1 low, n2 and n3 high, iint near its mean, and ck and ckb at the rails
        their inverters give from n1 and n2 (with the ring's local band drivers, ff, band 0 at
        vprop = vbref + 0.1 V, ckb left free made every Newton attempt on the way to the operating
        point singular at ckb, with 1 and with 10 Gohm; held, none)."""
        return ("v(xring%s.n1)=0 v(xring%s.n2)={vdd} v(xring%s.n3)={vdd} v(iint%s)=%.4f "
                "v(ck%s)={vdd} v(ckb%s)=0" % (sfx, sfx, sfx, sfx, vi0, sfx, sfx))

    def freq(self, name, band, code, f_est, vi0, dvp=None, dvdd=0.0, dtemp=0.0, nper=NPER,
             _again=True, skip=SKIP, rerun_vi=True):
        """One oscillator run: SKIP + nper ck periods after the kick-start, max step T/STEPS; with
        dvdd or dtemp, on a copy of the corner's header with the supply or the temperature moved
        (variant). Returns dict f, viint, vbref, ck_ckb (ck's rise to ckb's next rise, mean), dat.
        A run with too few periods, or (rerun_vi) whose iint start lay more than VI_TOL off its
        mean, runs once more from what it saw; skip periods are dropped before the nper measured."""
        vsrc, vset = "vbref", ""
        if dvp is not None:
            vsrc, vset = "vpset", "Vpset vpset 0 %.6f   $ vprop's set point (bench source)" % dvp
        per = 1.0 / f_est
        tmax = min(TMAX, per / STEPS)
        tstop = 0.05e-9 + (skip + nper + 1.5) * per
        header, vdd, temp = None, self.vdd, None
        if dvdd or dtemp:
            header, vdd, temp = self.variant(name, dvdd, dtemp)
        lines = [self.head("%s: band %d, code %d%s%s%s" % (
                     name, band, code, "" if dvp is None else ", vprop %.4f V" % dvp,
                     "" if not dvdd else ", vdd %+.0f mV (%.4g V)" % (dvdd * 1e3, vdd),
                     "" if not dtemp else ", %+g C (%g C)" % (dtemp, temp)), header),
                 ".include %s" % self.kit, "Vdd vdd 0 {vdd}"]
        lines += self.core("", band, code, vsrc, vset)
        lines += [".ic " + self.ic("", vi0),
                  ".control", "set wr_vecnames", "set wr_singlescale",
                  "tran %.4gp %.5gn 0 %.4gp" % (tmax * 1e12, tstop * 1e9, tmax * 1e12),
                  "wrdata %s.dat v(ck) v(ckb) v(iint) v(vbref)" % name,
                  ".endc", ".end"]
        dat = os.path.join(self.dir, name + ".dat")
        if os.path.exists(dat):
            os.remove(dat)
        self.run(name, "\n".join(lines) + "\n")
        thr = "%.6g" % (vdd / 2)
        allc = LB.meas("period", dat, "v(ck)", "--thr", thr)
        if allc["cycles"] < skip + nper:
            if not _again:
                raise BenchError("%s: %d ck cycles, %d needed" % (name, allc["cycles"], skip + nper))
            f_seen = 1e9 * allc["freq_ghz"]
            log("%s: %d cycles only; rerun at %.3f GHz" % (name, allc["cycles"], f_seen / 1e9))
            return self.freq(name, band, code, 0.97 * f_seen, vi0, dvp, dvdd, dtemp, nper, False,
                             skip, rerun_vi)
        p = LB.meas("period", dat, "v(ck)", "--thr", thr, "--last", nper)
        f = 1e9 * p["freq_ghz"]
        t_end = LB.meas("info", dat)["t_end_ns"] * 1e-9
        ta = t_end - nper / f
        vi = LB.meas("avg", dat, "v(iint)", "--from", "%.6g" % ta)["avg"]
        vb = LB.meas("avg", dat, "v(vbref)", "--from", "%.6g" % ta)["avg"]
        if abs(vi - vi0) > VI_TOL and _again and rerun_vi:
            log("%s: iint %.4f V against a start of %.4f V; rerun from it" % (name, vi, vi0))
            return self.freq(name, band, code, f, vi, dvp, dvdd, dtemp, nper, False, skip)
        t, (ck, ckb) = read_columns(dat, ["v(ck)", "v(ckb)"])
        e1, e2 = crossings(t, ck, float(thr)), crossings(t, ckb, float(thr))
        dl = [min(x for x in e2 if x > y) - y for y in e1 if y >= ta - 0.5 / f and y < e2[-1]]
        log("%-14s band %2d code %3d%s  f = %.5f GHz  iint %.4f V  vbref %.4f V"
            % (name, band, code, "" if dvp is None else " vprop %.4f" % dvp, f / 1e9, vi, vb))
        return {"f": f, "viint": vi, "vbref": vb, "ck_ckb": sum(dl) / len(dl), "dat": dat}

    def tables(self, pool):
        """f at codes 0 and 255 for the 16 bands and at 128 for MID_BANDS: two chains of bands,
        each run's iint start predicted from the runs before it."""
        res = {}

        def chain(bands, f_est, vi, dband):
            dcode = {}
            for b in bands:
                codes = [0, 255] if b not in MID_BANDS else [0, 128, 255]
                prev = None
                for c in codes:
                    if prev is not None:
                        vi = res[(b, prev)]["viint"] + dcode.get((prev, c), -4e-5 * (c - prev))
                    r = self.freq("tab_b%02d_c%03d" % (b, c), b, c, f_est, vi)
                    res[(b, c)] = r
                    if prev is not None:
                        dcode[(prev, c)] = r["viint"] - res[(b, prev)]["viint"]
                    f_est = r["f"] * (0.98 if c != 255 else 0.96)
                    prev = c
                if b - 1 in bands:       # this chain's own step (the other chain's runs
                                         # are there or not by the pool's count and timing)
                    dband = res[(b, 0)]["viint"] - res[(b - 1, 0)]["viint"]
                vi = res[(b, 0)]["viint"] + dband
                f_est = res[(b, 0)]["f"]
            return True

        futs = [pool.submit(chain, range(0, 8), 2.2e9, 0.32, -0.009),
                pool.submit(chain, range(8, 16), 4.2e9, 0.25, -0.006)]
        for fu in futs:
            fu.result()
        return res

    # --- the 5 GHz point and its neighbours ------------------------------------------------------

    @staticmethod
    def code_for(fs, target):
        """DAC code (0..255) giving target on the quadratic through (0, 128, 255)."""
        x = (0.0, 128.0, 255.0)

        def q(c):
            s = 0.0
            for i in range(3):
                li = 1.0
                for j in range(3):
                    if j != i:
                        li *= (c - x[j]) / (x[i] - x[j])
                s += fs[i] * li
            return s
        lo, hi = 0.0, 255.0
        for _ in range(60):
            mid = (lo + hi) / 2
            if q(mid) < target:
                lo = mid
            else:
                hi = mid
        return int(round((lo + hi) / 2))

    def band5(self, tab):
        """The band whose DAC reach holds 5 GHz nearest mid-code."""
        def miss(b):
            lo, hi = tab[(b, 0)]["f"], tab[(b, 255)]["f"]
            if lo <= F_TARGET <= hi:
                return abs((F_TARGET - lo) / (hi - lo) - 0.5)
            return 1 + min(abs(F_TARGET - lo), abs(F_TARGET - hi)) / 1e9
        b5 = min(range(16), key=miss)
        if miss(b5) >= 1:
            raise BenchError("no band's DAC reach holds %.3f GHz" % (F_TARGET / 1e9))
        return b5

    @staticmethod
    def mid_table(tab):
        """f at code 128 for every band: run where run, else the mean of codes 0 and 255 plus
        the bow (f128 - (f0 + f255)/2) interpolated in band."""
        bow = {b: tab[(b, 128)]["f"] - (tab[(b, 0)]["f"] + tab[(b, 255)]["f"]) / 2
               for b in range(16) if (b, 128) in tab}
        bw = interp_bands(bow)
        return [tab[(b, 128)]["f"] if (b, 128) in tab else
                (tab[(b, 0)]["f"] + tab[(b, 255)]["f"]) / 2 + bw[b] for b in range(16)], bow

    def kvp_full(self, band, code, f0, vi, vbref):
        """Kvp (+-10 mV) and curvature (+-0.1 V) at the 5 GHz point, 6 periods a run."""
        fs = {}
        for dv in (DV_KVP, -DV_KVP, DV_CURV, -DV_CURV):
            fs[dv] = self.freq("kvp5_dv%+04d" % round(dv * 1e3), band, code,
                               f0 * (0.97 if dv > -0.05 else 0.85), vi + DVI_DV * dv,
                               dvp=vbref + dv, nper=6)["f"]
        k1 = (fs[DV_KVP] - fs[-DV_KVP]) / (2 * DV_KVP)
        k2 = (fs[DV_CURV] + fs[-DV_CURV] - 2 * f0) / (2 * DV_CURV ** 2)
        chord = (fs[DV_CURV] - fs[-DV_CURV]) / (2 * DV_CURV)
        return k1, k2, chord

    def kvp_chord(self, band, f0, vi, vbref):
        """The +-0.1 V chord and curvature of a band at code 128."""
        fs = {}
        for dv in (DV_CURV, -DV_CURV):
            fs[dv] = self.freq("chord_b%02d_dv%+04d" % (band, round(dv * 1e3)), band, 128,
                               f0 * (0.97 if dv > 0 else 0.85), vi + DVI_DV * dv,
                               dvp=vbref + dv)["f"]
        return ((fs[DV_CURV] - fs[-DV_CURV]) / (2 * DV_CURV),
                (fs[DV_CURV] + fs[-DV_CURV] - 2 * f0) / (2 * DV_CURV ** 2))

    def carries(self, pool, band, f_of_code, vi_of_code):
        """The ring at band `band` at every code of CARRY_CODES (SKIP + NPER periods a run, as the
        tables), each carry's two codes started from one state (iint at the pair's mean code), so
        that the start's residue, which moves both alike, drops out of the carry's step. Returns
        the futures {code: future of freq's dict}."""
        groups, k = [], 0
        while k < len(CARRY_CODES):
            c = CARRY_CODES[k]
            if k + 1 < len(CARRY_CODES) and CARRY_CODES[k + 1] == c + 1:
                groups.append((c, c + 1))
                k += 2
            else:
                groups.append((c,))
                k += 1
        futs = {}
        for g in groups:
            vi = vi_of_code(sum(g) / len(g))
            for c in g:
                futs[c] = pool.submit(self.freq, "dax_b%02d_c%03d" % (band, c), band, c,
                                      0.98 * f_of_code(c), vi, rerun_vi=False)
        return futs

    def band_switch(self, band, code, f_old, f_new, vi):
        """How long a band switch takes on transistors: the ring core at (band, code), the pin of
        band bit SW_BIT driven by its kit INVx1 whose input steps (SW_EDGE, through the rail
        opposite) SW_PRE periods after the kick-start, to band ^ (1 << SW_BIT); SW_POST more run.
        The ck edges give switch_fit's T (from the inverter input's edge at vdd/2: the logic's
        edge), td and tau; the pin's own crossing of vdd/2 is logged."""
        bit = SW_BIT
        b_new = band ^ (1 << bit)
        per = 1.0 / f_old
        t_e = 0.05e-9 + SW_PRE * per
        tstop = t_e + SW_POST
        tmax = min(TMAX, min(per, 1.0 / f_new) / STEPS)
        v0 = "0" if (band >> bit) & 1 else "{vdd}"      # the inverter's input: the bit's opposite
        v1 = "0" if (b_new >> bit) & 1 else "{vdd}"
        ta, tb = t_e - SW_EDGE / 2, t_e + SW_EDGE / 2
        lines = [self.head("band switch: band %d -> %d (pin %d through its INVx1), code %d"
                           % (band, b_new, bit, code)),
                 ".include %s" % self.kit, "Vdd vdd 0 {vdd}",
                 "* the band pin's inverter input: the logic's edge (bench source, %.0f ps edge)"
                 % (SW_EDGE * 1e12),
                 "Vsw bsw 0 pwl(0 %s %.6gp %s %.6gp %s)" % (v0, ta * 1e12, v0, tb * 1e12, v1)]
        lines += self.core("", band, code, pin_src=(bit, "bsw"))
        lines += [".ic " + self.ic("", vi),
                  ".control", "set wr_vecnames", "set wr_singlescale",
                  "tran %.4gp %.5gn 0 %.4gp" % (tmax * 1e12, tstop * 1e9, tmax * 1e12),
                  "wrdata band_switch.dat v(ck) v(band%d)" % bit,
                  ".endc", ".end"]
        self.run("band_switch", "\n".join(lines) + "\n")
        t, (ck, pin) = read_columns(os.path.join(self.dir, "band_switch.dat"), ["v(ck)", "v(band%d)" % bit])
        h = self.vdd / 2
        edges = crossings(t, ck, h)
        pins = [x for x in crossings(t, pin, h, rising=bool((b_new >> bit) & 1)) if x > ta]
        if not pins:
            raise BenchError("band_switch: the pin never crossed vdd/2 after its edge")
        T, td, tau, fo, fn, rms = switch_fit(edges, t_e, 4, SW_NEW)
        log("band switch %d -> %d: ring %.5f -> %.5f GHz; pin at vdd/2 %.1f ps after the edge; "
            "T = %.1f ps (td %.1f ps, tau %.1f ps; fit rms %.4f cycles)"
            % (band, b_new, fo / 1e9, fn / 1e9, (pins[0] - t_e) * 1e12, T * 1e12, td * 1e12,
               tau * 1e12, rms))
        if not -5e-12 < T < SW_POST / 2:
            raise BenchError("band_switch: the switch's time %.1f ps is outside 0..%.0f ps"
                             % (T * 1e12, SW_POST / 2 * 1e12))
        self.fig["band_switch_ps"] = T * 1e12
        self.fig["band_switch_pin_ps"] = (pins[0] - t_e) * 1e12
        self.fig["band_switch_fit_rms_cycles"] = rms
        return max(T, 0.0), min(max(td, 0.0), max(T, 0.0)), max(tau, 0.0)

    def div_delay(self, f5):
        """The dividers' delay from the /2's clock (the ring's ckb) rising to fb rising, at N = 12
        (the shortest fb period; fb rises on the same path at every ratio, ip/div678.sp):
        div2 and div678 clocked from a pulse with 10 % edges through two inverters (the second as
        the ring's output stage), fb and fbb loading the StrongARM (clock low) and the PFD (held
        open). Run until
        fb has risen twice, 12 clock periods apart, from 0 V; the later edge is
        read (the dividers find their cycle from 0 V within 1.2 fb periods, div bench)."""
        nd = 12
        for periods in (2.3, 3.6):
            tstop = 0.25e-9 + periods * nd / f5
            lines = [self.head("dividers at N = 12 from a %.4f GHz clock" % (f5 / 1e9)),
                     "* the supply ramps up from 0 V in 100 ps and every node starts at 0 V (uic), "
                     "as in the div bench: with an operating point first, the dividers' dynamic "
                     "nodes left it unsolved at ss",
                     "Vdd vdd 0 pwl(0 0 100p {vdd})",
                     ".param fin=%.6g" % f5,
                     "* clock: a pulse with 10 %% edges through two inverters, the second sized as "
                     "the ring's output stage that drives ckb (14:2 fins, l = 20 nm)",
                     "Vck ckp 0 pulse(0 {vdd} {0.25/fin} {0.1/fin} {0.1/fin} {0.4/fin} {1/fin})",
                     "Nip1 cki ckp vdd vdd pmos_lvt nfin=4 l=20n",
                     "Nin1 cki ckp 0 0 nmos_lvt nfin=4 l=20n",
                     "Nip2 ckb cki vdd vdd pmos_lvt nfin=14 l=20n",
                     "Nin2 ckb cki 0 0 nmos_lvt nfin=2 l=20n",
                     "Cwi cki 0 {0.15f*wire*cfac}",
                     "Xdiv2 vdd 0 ckb c2 c2b div2",
                     "* /6/7/8 at N = 12 (sel1 sel0 = 00); fb into the StrongARM (clock low) and "
                     "the PFD (held open)",
                     "Xdiv678 vdd 0 c2 0 0 fb fbb div678",
                     "Xsa vdd 0 0 fb fbb sq sqb sabb",
                     "Xpfd vdd 0 0 fb vdd up upb dn dnb pfd"]
            for n in ("ckb", "c2", "c2b", "fb", "fbb", "sq", "sqb", "up", "upb", "dn", "dnb"):
                lines.append("Cw%s %s 0 {0.5f*wire*cfac}" % (n, n))
            lines += [".control", "set wr_vecnames", "set wr_singlescale",
                      "tran 1p %.5gn 0 3p uic" % (tstop * 1e9),
                      "wrdata div_delay.dat v(ckb) v(c2) v(fb)", ".endc", ".end"]
            self.run("div_delay", "\n".join(lines) + "\n")
            t, cols = read_columns(os.path.join(self.dir, "div_delay.dat"),
                                   ["v(ckb)", "v(c2)", "v(fb)"])
            h = self.vdd / 2
            ckb, c2, fb = (crossings(t, c, h) for c in cols)
            if len(fb) >= 2 and abs((fb[-1] - fb[-2]) * f5 - nd) < 0.05:
                break
            log("div_delay: fb edges %s over %.4g ns; a longer run" % (fb, tstop * 1e9))
        else:
            raise BenchError("div_delay: fb does not rise every %d clock periods: %s" % (nd, fb))
        tf = fb[-1]
        tc2 = max(x for x in c2 if x < tf)
        tckb = max(x for x in ckb if x < tc2)
        self.fig["div_c2_to_fb_ps"] = (tf - tc2) * 1e12
        return tf - tckb

    # --- DAC table ---------------------------------------------------------------------------------

    def dac_table(self, viint):
        """The DAC's output current at each code, from the bias block, iint held at the ring's mean
        iint at the 5 GHz point (a held bias point: bench instrument). One DC sweep of a code index
        in steps of DACMM.STEP, its bits in Gray code with one bit ramping between integers along
        the dacmm bench's ramp (benches/dacmm.py), so that each point starts from its neighbour's
        solution. Whole codes at once (all changing bits ramped together, one point a code) met a
        singular matrix in the segmented DAC's switch network at tt, and the rerun's table
        scattered by up to 0.15 LSB from step to step (Newton stopping within reltol of a far
        start). The integer points are the table."""
        step = DACMM.STEP
        deck = [self.head("DAC table: iint held at %.4f V" % viint),
                "Vdd vdd 0 {vdd}",
                "* bias, enabled (with nbias held by a source instead, the DAC's mirror node met "
                "singular matrices on the way)",
                "Xbias vdd 0 vdd nbias pbias vbref bias",
                "* the DAC's bits: the Gray-coded code index (bench sources)",
                "Vcode code 0 0", *DACMM.gray_funcs()]
        for k in range(8):
            deck.append("Bd%d d%d 0 V = {vdd}*lv(v(code),%d)" % (k, k, k))
        deck += ["Xdac vdd 0 nbias d0 d1 d2 d3 d4 d5 d6 d7 iint dac",
                 "* iint held at the ring's mean iint at the 5 GHz point (held bias point, bench "
                 "instrument); Vmi is its ammeter",
                 "Vhi hi 0 %.6f" % viint, "Vmi hi iint 0",
                 "Cwi iint 0 {0.5f*wire*cfac}", "Cwn nbias 0 {0.5f*wire*cfac}",
                 ".control", "set wr_vecnames", "set wr_singlescale",
                 "dc vcode 0 %.10g %.10g" % (255 + step / 2, step),
                 "wrdata dac_sweep.dat i(vmi)", ".endc", ".end"]
        self.run("dac_sweep", "\n".join(deck) + "\n")
        xs, ys = [], []
        with open(os.path.join(self.dir, "dac_sweep.dat")) as f:
            hd = f.readline().split()
            for l in f:
                if l.strip():
                    r = [float(x) for x in l.split()]
                    if len(r) != 2:
                        raise BenchError("dac_sweep: a row of %d values" % len(r))
                    xs.append(r[0])
                    ys.append(r[1])
        if len(hd) != 2:
            raise BenchError("dac_sweep: header %s" % hd)
        tab = DACMM.table_from_sweep(xs, ys)
        if len(tab) != 256 or not all(math.isfinite(x) for x in tab) or tab[255] <= tab[0]:
            raise BenchError("dac_table: no table, or the current at 255 is not above that at 0")
        # the code-0 current is taken off, so that the table reads 0 at code 0 and 1 at 255
        out = [(x - tab[0]) / (tab[255] - tab[0]) for x in tab]
        self.fig["dac_i255_ua"] = tab[255] * 1e6
        self.fig["dac_i0_over_i255"] = tab[0] / tab[255]
        steps = [out[c + 1] - out[c] for c in range(255)]
        lsb = 1.0 / 255
        self.fig["dac_dnl_max_lsb"] = max(abs(x / lsb - 1) for x in steps)
        self.fig["dac_step_min_lsb"] = min(steps) / lsb
        return out

    # --- pump ----------------------------------------------------------------------------------

    def pump_deck(self, body, what):
        lines = [self.head(what), ".include %s" % self.kit,
                 "* source stepping alone, as in the loop bench's state run: the pump's sweep of",
                 "* operating points met singular-matrix warnings at devices' internal nodes in gmin",
                 "* stepping (ss: xcp.gv, n.xcp.npsd#t), none with gminsteps=0",
                 ".options gminsteps=0",
                 "Vdd vdd 0 {vdd}",
                 "Xbias vdd 0 vdd nbias pbias vbref bias",
                 "* PFD-like up/dn: a source, a kit inverter to upb, a second to up (dn alike)",
                 "Vupi upi 0 0", "Xu1 0 vdd upi upb INVx2_ASAP7_75t_SL",
                 "Xu2 0 vdd upb up INVx2_ASAP7_75t_SL",
                 "Vdni dni 0 0", "Xd1 0 vdd dni dnb INVx2_ASAP7_75t_SL",
                 "Xd2 0 vdd dnb dn INVx2_ASAP7_75t_SL",
                 "* static controls from kit inverters (each source is the complement)",
                 "Vfu fun 0 {vdd}", "Xfu 0 vdd fun fup INVx1_ASAP7_75t_SL",
                 "Vfd fdnn 0 {vdd}", "Xfd 0 vdd fdnn fdn INVx1_ASAP7_75t_SL",
                 "Vhalf halfn 0 {vdd}", "Xh 0 vdd halfn half INVx1_ASAP7_75t_SL"]
        for k in range(4):
            lines += ["Vt%d t%dn 0 %s" % (k, k, "0" if k == 3 else "{vdd}"),
                      "Xt%d 0 vdd t%dn trim%d INVx1_ASAP7_75t_SL" % (k, k, k)]
        lines += ["Xcp vdd 0 up upb dn dnb fup fdn half trim0 trim1 trim2 trim3 nbias pbias vprop "
                  "vbref cp",
                  "Cwv vprop 0 {0.5f*wire*cfac}", "Cwb vbref 0 {0.5f*wire*cfac}",
                  "Cwn nbias 0 {0.5f*wire*cfac}", "Cwp pbias 0 {0.5f*wire*cfac}"]
        return lines + body

    def pump(self):
        body = ["* vprop held by a source through 10 ohm (bench instrument, as in the cp bench)",
                "Vhold vh 0 {vdd/2}", "Rh vh vprop 10",
                "* vprop's next stage: the ring's proportional device (as in ip/ring.sp: degenerated "
                "nmos, drain at a typical iint)",
                ".csparam vddc = {vdd}", ".csparam rfc = %.6g" % self.r_ohm,
                ".control",
                "* every vector lives in the const plot: each op's plot is read, then destroyed",
                "let iu = vector(16)", "let idn = vector(16)", "let s = vector(2)",
                "let vb = vector(2)", "let k = 0", "let x = 0", "let b0 = 0", "let b1 = 0",
                "let b2 = 0", "let b3 = 0",
                "alter rh = 1e12", "op", "let vb[0] = v(vbref)", "let vb[1] = v(vprop)",
                "destroy all", "let vb0 = vb[0]", "echo \"vb0 = $&vb0\"",
                "alter rh = 10", "alter vhold dc = vb0",
                "while k < 16",
                "  let b3 = floor(k/8)", "  let b2 = floor((k - 8*b3)/4)",
                "  let b1 = floor((k - 8*b3 - 4*b2)/2)", "  let b0 = k - 8*b3 - 4*b2 - 2*b1",
                "  alter vt0 dc = vddc*(1 - b0)", "  alter vt1 dc = vddc*(1 - b1)",
                "  alter vt2 dc = vddc*(1 - b2)", "  alter vt3 dc = vddc*(1 - b3)",
                "  op", "  let s[0] = i(vhold) + (v(vprop) - v(vbref))/rfc", "  destroy all",
                "  alter vupi dc = vddc", "  op",
                "  let iu[k] = i(vhold) + (v(vprop) - v(vbref))/rfc - s[0]", "  destroy all",
                "  alter vupi dc = 0", "  alter vdni dc = vddc", "  op",
                "  let idn[k] = s[0] - i(vhold) - (v(vprop) - v(vbref))/rfc", "  destroy all",
                "  alter vdni dc = 0",
                "  let x = iu[k]", "  echo \"icp_up_$&k = $&x\"",
                "  let x = idn[k]", "  echo \"icp_dn_$&k = $&x\"",
                "  let k = k + 1", "end",
                "alter vt0 dc = vddc", "alter vt1 dc = vddc", "alter vt2 dc = vddc",
                "alter vt3 dc = 0", "alter vhalf dc = 0", "op",
                "let s[0] = i(vhold) + (v(vprop) - v(vbref))/rfc", "destroy all",
                "alter vupi dc = vddc", "op",
                "let s[1] = i(vhold) + (v(vprop) - v(vbref))/rfc - s[0]", "destroy all",
                "let half_ratio = s[1]/iu[8]", "echo \"half_ratio = $&half_ratio\"",
                ".endc", ".end"]
        text = self.run("pump", "\n".join(self.pump_deck(body, "pump currents")) + "\n")
        up = [LB.value(text, "icp_up_%d" % k) for k in range(16)]
        dn = [LB.value(text, "icp_dn_%d" % k) for k in range(16)]
        half = LB.value(text, "half_ratio")
        if min(up + dn) <= 0:
            raise BenchError("pump: a current is not positive: %s %s" % (up, dn))
        self.fig["icp_up8_ua"] = up[8] * 1e6
        self.fig["icp_dn8_ua"] = dn[8] * 1e6
        self.fig["vprop_idle_vbref_v"] = LB.value(text, "vb0")
        return up, dn, half

    def pump_noise(self, viint):
        """vprop's noise with the pump idle; the pump's on-state output current noise; Rref."""
        ring_load = ["* vprop's next stage: the ring, frozen (stage nodes and iint held: bench "
                     "instruments), so that vprop drives the proportional device's gate",
                     *self.band_pins("", 9),
                     "Xring vdd 0 band0 band1 band2 band3 iint vprop nbias ck ckb ring",
                     "Vh1 hn1 0 %.4f" % (self.vdd * 0.5), "Vm1 hn1 xring.n1 0",
                     "Vh2 hn2 0 %.4f" % (self.vdd * 0.5), "Vm2 hn2 xring.n2 0",
                     "Vh3 hn3 0 %.4f" % (self.vdd * 0.5), "Vm3 hn3 xring.n3 0",
                     "Vhi hi 0 %.4f ac 1" % viint, "Vmi hi iint 0"]
        free = ring_load + [
            "Iac 0 vbref dc 0 ac 1   $ AC probe current into vbref for Rref (instrument)",
            ".control", "set sqrnoise", "op",
            "noise v(vprop) vhi dec 1 100k 10meg",
            "setplot noise1",
            "let s = onoise_spectrum", "let a0 = s[0]", "echo \"vn_100k = $&a0\"",
            "let a1 = s[1]", "echo \"vn_1m = $&a1\"", "let a2 = s[2]", "echo \"vn_10m = $&a2\"",
            "destroy all",
            "ac lin 1 1meg 1meg", "let z = mag(v(vbref))", "echo \"rref = $&z\"",
            ".endc", ".end"]
        text = self.run("vprop_noise", "\n".join(self.pump_deck(free, "vprop noise, pump idle"))
                        + "\n")
        vn = {k: LB.value(text, "vn_" + k) for k in ("100k", "1m", "10m")}
        rref = LB.value(text, "rref")
        held = ring_load + ["* vprop held at the idle vbref through the ammeter Vam; Hcp reads its "
                            "current (noiseless CCVS: instrument)",
                            "Vhold vh 0 {vdd/2}", "Vam vh vprop 0", "Hcp onz 0 Vam 1",
                            "Ronz onz 0 1e9",
                            ".csparam vddc = {vdd}",
                            ".control", "set sqrnoise",
                            "alter vhold dc = %.6f" % self.fig["vprop_idle_vbref_v"],
                            "op", "noise v(onz) vhi dec 1 100k 10meg", "setplot noise1",
                            "let s = onoise_spectrum", "let a0 = s[0]", "echo \"off_100k = $&a0\"",
                            "let a1 = s[1]", "echo \"off_1m = $&a1\"", "let a2 = s[2]", "echo \"off_10m = $&a2\"",
                            "alter vupi dc = vddc", "alter vdni dc = vddc",
                            "destroy all",
                            "op", "noise v(onz) vhi dec 1 100k 10meg", "setplot noise1",
                            "let s = onoise_spectrum", "let a0 = s[0]", "echo \"on_100k = $&a0\"",
                            "let a1 = s[1]", "echo \"on_1m = $&a1\"", "let a2 = s[2]", "echo \"on_10m = $&a2\"",
                            ".endc", ".end"]
        text = self.run("cp_noise", "\n".join(self.pump_deck(held, "pump output noise")) + "\n")
        cpn = {k: LB.value(text, "on_" + k) - LB.value(text, "off_" + k)
               for k in ("100k", "1m", "10m")}
        self.fig["vprop_noise_100k_v2_hz"] = vn["100k"]
        self.fig["vprop_noise_10m_v2_hz"] = vn["10m"]
        self.fig["cp_noise_100k_a2_hz"] = cpn["100k"]
        self.fig["cp_noise_10m_a2_hz"] = cpn["10m"]
        if min(vn.values()) <= 0 or min(cpn.values()) <= 0:
            raise BenchError("pump noise: a PSD is not positive: %s %s" % (vn, cpn))
        return vn["1m"], cpn["1m"], rref

    # --- PFD ---------------------------------------------------------------------------------------

    def pfd(self):
        t1 = 200e-12
        tr = 18e-12
        body = ["* ref and fb: kit inverters from 18 ps source edges, together at %.0f ps" % (t1 * 1e12),
                "Vrs rs 0 pwl(0 {vdd} %.4gp {vdd} %.4gp 0)" % (t1 * 1e12, (t1 + tr) * 1e12),
                "Vfs fs 0 pwl(0 {vdd} %.4gp {vdd} %.4gp 0)" % (t1 * 1e12, (t1 + tr) * 1e12),
                "Xdr 0 vdd rs ref INVx1_ASAP7_75t_SL", "Xdf 0 vdd fs fb INVx1_ASAP7_75t_SL",
                "* open: high for the first 60 ps (both flops at rest), then low",
                "Vos os 0 pwl(0 0 60p 0 78p {vdd})", "Xdo 0 vdd os open INVx1_ASAP7_75t_SL",
                "Cwr ref 0 {0.5f*wire*cfac}", "Cwf fb 0 {0.5f*wire*cfac}",
                "Cwo open 0 {0.5f*wire*cfac}",
                "Xpfd vdd 0 ref fb open up upb dn dnb pfd",
                "* the pump as the PFD's load (bias, trim 8, vprop to vbref through R inside)",
                "Xbias vdd 0 vdd nbias pbias vbref bias"]
        for k in range(4):
            body.append("Vt%d trim%d 0 %s" % (k, k, "{vdd}" if k == 3 else "0"))
        body += ["Vf0 fup 0 0", "Vf1 fdn 0 0", "Vf2 half 0 0",
                 "Xcp vdd 0 up upb dn dnb fup fdn half trim0 trim1 trim2 trim3 nbias pbias vprop "
                 "vbref cp"]
        for n in ("up", "upb", "dn", "dnb", "vprop", "vbref", "nbias", "pbias"):
            body.append("Cw%s %s 0 {0.5f*wire*cfac}" % (n, n))
        body += [".tran 0.5p 700p 0 1p",
                 ".meas tran tref when v(ref)={vdd/2} rise=1",
                 ".meas tran tfb when v(fb)={vdd/2} rise=1",
                 ".meas tran tur when v(up)={vdd/2} rise=1",
                 ".meas tran tdr when v(dn)={vdd/2} rise=1",
                 ".meas tran tuf when v(up)={vdd/2} fall=1",
                 ".meas tran tdf when v(dn)={vdd/2} fall=1",
                 ".end"]
        lines = [self.head("PFD delay, reset and skew"), ".include %s" % self.kit,
                 "Vdd vdd 0 {vdd}"] + body
        text = self.run("pfd", "\n".join(lines) + "\n")
        v = {k: LB.value(text, k) for k in ("tref", "tfb", "tur", "tdr", "tuf", "tdf")}
        if not (v["tref"] < v["tur"] < v["tuf"] and v["tfb"] < v["tdr"] < v["tdf"]):
            raise BenchError("pfd: edges out of order: %s" % v)
        delay = v["tur"] - v["tref"]
        self.fig["pfd_fb_dn_delay_ps"] = (v["tdr"] - v["tfb"]) * 1e12
        reset = min(v["tuf"], v["tdf"]) - max(v["tur"], v["tdr"])
        skew = v["tdr"] - v["tur"]
        return delay, reset, skew

    def pump_charge(self):
        """The net pump charge a reference cycle against the phase error at the PFD's inputs: the
        PFD driving the pump (bias, trim 8, vprop to vbref through R with Cr inside the pump), ref
        and fb from kit inverters as in pfd(), edges every reference period with fb - ref = 0, 0,
        0, +E_Q, -E_Q in cycles 0..4 (the loop closed 1.2 ns before the first). Cycle 0 is the
        flops' first after reset and is not used (at ff with wire loads doubled it gave -0.0593 fC
        against -0.0391 in cycle 1); cycles 1 and 2 must give one charge, within Q_REST: the pump
        at rest. The charge is the current through R over each cycle (meas charge, from ref's
        rising edge to the next; tau = R*Cr is a tenth of a cycle), the phase error meas phase's at
        vdd/2. Cycle 2 gives q0, the net charge at zero phase error (its e, a few fs, taken off at
        the slope g), and cycles 3 and 4 the slope g, the charge per second of phase error. q0 is what the
        pump's steering adds to or takes from the PFD's pulses (the pump's switch drivers set each
        current's window, ip/cp.sp). Returns (q0, g)."""
        t_ref = 1.0 / F_REF
        t0, tr = 1.7e-9, 18e-12          # edge 0 half a period after the run's start (meas phase)
        errs = [0.0, 0.0, 0.0, E_Q, -E_Q, 0.0]
        refs = [t0 + k * t_ref for k in range(len(errs))]
        fbs = [t + e for t, e in zip(refs, errs)]

        def src(edges):  # high at rest; falls at each edge (its inverter's output rises) and
            pts = ["0 {vdd}"]  # rises half a period later
            for t in edges:
                pts += ["%.6gp {vdd}" % (t * 1e12), "%.6gp 0" % ((t + tr) * 1e12),
                        "%.6gp 0" % ((t + t_ref / 2) * 1e12), "%.6gp {vdd}" % ((t + t_ref / 2 + tr) * 1e12)]
            return " ".join(pts)

        tstop = refs[-1] + 0.2e-9
        raw = os.path.join(self.dir, "pump_charge.raw")
        body = ["* ref and fb: kit inverters from 18 ps source edges, fb - ref = %s ps in cycles 0..%d"
                % (", ".join("%g" % (e * 1e12) for e in errs[:-1]), len(errs) - 2),
                "Vrs rs 0 pwl(%s)" % src(refs), "Vfs fs 0 pwl(%s)" % src(fbs),
                "Xdr 0 vdd rs ref INVx1_ASAP7_75t_SL", "Xdf 0 vdd fs fb INVx1_ASAP7_75t_SL",
                "* open: high for the first 0.5 ns (both flops at rest), then low",
                "Vos os 0 pwl(0 0 500p 0 518p {vdd})", "Xdo 0 vdd os open INVx1_ASAP7_75t_SL",
                "Cwr ref 0 {0.5f*wire*cfac}", "Cwf fb 0 {0.5f*wire*cfac}",
                "Cwo open 0 {0.5f*wire*cfac}",
                "Xpfd vdd 0 ref fb open up upb dn dnb pfd",
                "* the pump as in the loop: bias, trim 8, vprop to vbref through R and Cr inside",
                "Xbias vdd 0 vdd nbias pbias vbref bias"]
        for k in range(4):
            body.append("Vt%d trim%d 0 %s" % (k, k, "{vdd}" if k == 3 else "0"))
        body += ["Vf0 fup 0 0", "Vf1 fdn 0 0", "Vf2 half 0 0",
                 "Xcp vdd 0 up upb dn dnb fup fdn half trim0 trim1 trim2 trim3 nbias pbias vprop "
                 "vbref cp"]
        for n in ("up", "upb", "dn", "dnb", "vprop", "vbref", "nbias", "pbias"):
            body.append("Cw%s %s 0 {0.5f*wire*cfac}" % (n, n))
        body += [".control", "set filetype=binary",
                 "tran 0.5p %.6gn 0 %s" % (tstop * 1e9, Q_STEP),
                 "let ir = (v(vprop) - v(vbref)) / %.6g" % self.r_ohm,
                 "write %s v(ref) v(fb) ir" % raw, ".endc", ".end"]
        lines = [self.head("the pump's net charge a cycle against fb - ref"),
                 ".include %s" % self.kit, "Vdd vdd 0 {vdd}"] + body
        self.run("pump_charge", "\n".join(lines) + "\n")
        thr = "%.6g" % (self.vdd / 2)
        res = subprocess.run([LB.MEAS, "phase", raw, "v(ref)", "v(fb)", "--thr", thr,
                              "--last", str(len(errs) - 1), "--list"], capture_output=True, text=True)
        if res.returncode != 0:
            raise BenchError("pump_charge: meas phase failed: %s" % res.stderr.strip())
        e = [float(v) * 1e-12 for v in re.findall(r"(?m)^err_ps_\d+\s*=\s*(\S+)\s*$", res.stdout)]
        if len(e) != len(errs) - 1:             # the last edge only closes the last cycle's window
            raise BenchError("pump_charge: %d reference edges paired, %d expected" % (len(e), len(errs) - 1))
        q = []
        for k in range(len(errs) - 1):
            c = LB.meas("charge", raw, "ir", "v(ref)", "--thr", thr, "--from", "%.9g" % (refs[k] - 0.1e-9),
                        "--to", "%.9g" % (refs[k + 1] + 0.1e-9))
            if c["cycles"] != 1:
                raise BenchError("pump_charge: cycle %d: %d cycles in its window" % (k, c["cycles"]))
            q.append(c["q_mean_fc"] * 1e-15)
        if abs(q[1] - q[2]) > Q_REST:
            raise BenchError("pump_charge: cycles 1 and 2 (fb - ref %.2f and %.2f ps) give %.4f and %.4f fC: "
                             "the pump is not at rest" % (e[1] * 1e12, e[2] * 1e12, q[1] * 1e15, q[2] * 1e15))
        g = (q[3] - q[4]) / (e[3] - e[4])
        q0 = q[2] - g * e[2]
        log("pump_charge: e (ps) %s; q (fC) %s; q0 %.4f fC, g %.2f uA" % (
            " ".join("%.2f" % (x * 1e12) for x in e), " ".join("%.4f" % (x * 1e15) for x in q),
            q0 * 1e15, g * 1e6))
        return q0, g

    # --- StrongARM ---------------------------------------------------------------------------------

    def sabb(self, seeds=True):
        """The StrongARM's flip point: after q = 1 and after q = 0 (their mean is sabb_flip_s, their
        difference the hysteresis), at the mismatch loop's step and light loads; with seeds, also
        the flip over SABB_SEEDS (sigma: sabb_sigma_s, which only the logic bench reads). Returns
        (flip, sigma or None)."""
        import sabb_lib as SL
        log("StrongARM: flip point and hysteresis%s started"
            % (" and offset over %d seeds" % len(SABB_SEEDS) if seeds else ""))
        sub = os.path.join(self.dir, "sabb")
        os.makedirs(sub, exist_ok=True)
        r = SL.Runner(sub, self.env.header, self.env.netlist, self.vdd, LB.PDK)
        ps = 1e-12
        c0 = cpu_children()
        try:
            lo0, hi0, _ = SL.first_bracket(r)       # placed on the pin skew at zero source offset
            log("StrongARM: first bracket of source offsets %+.2f..%+.2f ps (%d runs); the flip point"
                % (lo0 / ps, hi0 / ps, r.nrun))
            (_, _, b0), = SL.flip_points(r, [{}], lo0, hi0, k=8, tol=6 * ps, load="light",
                                         tstep=SL.MISMATCH_TSTEP)
            lo, hi = b0[0] - 1 * ps, b0[1] + 1 * ps
            log("StrongARM: flip point within %.2f..%.2f ps (%d runs); after q = 1, then q = 0"
                % (b0[0] / ps, b0[1] / ps, r.nrun))
            (t1, _, _), = SL.flip_points(r, [{}], lo, hi, k=6, tol=0.05 * ps, history=1,
                                         load="light", tstep=SL.MISMATCH_TSTEP)
            (t0, _, b3), = SL.flip_points(r, [{}], lo, hi, k=6, tol=0.05 * ps, history=0,
                                          load="light", tstep=SL.MISMATCH_TSTEP)
            log("StrongARM: flips %.3f ps after q = 1, %.3f ps after q = 0 (%d runs)"
                % (t1 / ps, t0 / ps, r.nrun))
            offs = SL.offsets(r, (b3[0] + b3[1]) / 2, seeds=SABB_SEEDS, history=0) if seeds else None
        except SL.BenchError as e:
            raise BenchError("sabb: %s" % e)
        with self.lock:
            self.nruns += r.nrun
        log("StrongARM: done, %d runs%s" % (r.nrun, ", %.1f s CPU" % (cpu_children() - c0) if PAR == 1 else ""))
        self.fig["sabb_hysteresis_ps"] = (t1 - t0) / ps
        if offs is None:
            return (t0 + t1) / 2, None
        m, sd = SL.stats([x - t0 for _, x in offs])
        self.fig["sabb_offset_mean_ps"] = m / ps
        self.fig["sabb_seeds"] = len(offs)
        return (t0 + t1) / 2, sd

    # --- ISF ------------------------------------------------------------------------------------------

    def isf(self, band, code, f5, vi):
        """Kicks in one transient of three copies of the core: r (reference), a (kicks into n1),
        b (kicks into iint); ISF_Q and 2*ISF_Q alternately. Returns the ISF samples of n1 and
        iint, the bias points for .noise and the period."""
        T = 1.0 / f5
        t_s = 0.3e-9                                   # first slot: after the start-up
        slots = [t_s + (k * ISF_M + ISF_SPREAD * (k + 0.5) / ISF_K) * T for k in range(ISF_K)]
        qs = [ISF_Q * (1 if k % 2 == 0 else 2) for k in range(ISF_K)]
        tstop = t_s + (ISF_K * ISF_M + 1.5) * T
        lines = [self.head("ISF at the 5 GHz point: band %d, code %d, %d kicks a copy"
                           % (band, code, ISF_K)),
                 ".include %s" % self.kit, "Vdd vdd 0 {vdd}"]
        ics = []
        for sfx in ("r", "a", "b"):
            lines += self.core(sfx, band, code)
            ics.append(self.ic(sfx, vi))

        def pwl(times, amps):
            pts = ["0 0"]
            for t, a in zip(times, amps):
                pts.append("%.6ep 0 %.6ep %.6g %.6ep %.6g %.6ep 0" % (
                    (t - 1.5e-12) * 1e12, (t - 0.5e-12) * 1e12, a, (t + 0.5e-12) * 1e12, a,
                    (t + 1.5e-12) * 1e12))
            return "pwl(" + " ".join(pts) + ")"
        amps = [q / ISF_W for q in qs]
        lines += ["* kicks (bench instruments): current pulses into the node for %.3g s (1 ps "
                  "ramps), %.3g C and twice that alternately, centred on the slot times"
                  % (ISF_W, ISF_Q),
                  "Ika 0 xringa.n1 " + pwl(slots, amps),
                  "Ikb 0 iintb " + pwl(slots, amps),
                  ".ic " + " ".join(ics),
                  ".control", "set wr_vecnames", "set wr_singlescale",
                  "tran 0.5p %.5gn 0 %.4gp" % (tstop * 1e9, ISF_STEP * 1e12),
                  "wrdata isf.dat v(ckr) v(cka) v(ckb) v(xringr.n1) v(xringr.n2) "
                  "v(xringr.n3) v(iintr) v(ckbr)",
                  ".endc", ".end"]
        self.run("isf", "\n".join(lines) + "\n")
        return self.isf_analyse(slots, qs)

    def isf_analyse(self, slots, qs):
        t, cols = read_columns(os.path.join(self.dir, "isf.dat"),
                               ["v(ckr)", "v(cka)", "v(ckb)", "v(xringr.n1)", "v(xringr.n2)",
                                "v(xringr.n3)", "v(iintr)", "v(ckr)", "v(ckbr)"])
        h = self.vdd / 2
        er, ea, eb = (crossings(t, c, h) for c in cols[:3])
        per = (er[-1] - er[2]) / (len(er) - 3)
        rms = lambda xs: math.sqrt(sum(x * x for x in xs) / len(xs))
        out = []
        for tag, edges in (("n1", ea), ("iint", eb)):
            r = kick_responses(er, edges, slots)
            # phase advance per charge: h = -2 pi s / (T q)  [rad/C]
            hs = [(x, -2 * math.pi * sh / (per * q)) for (_, x, sh), q in zip(r, qs)]
            one = [p for p, q in zip(hs, qs) if q == ISF_Q]
            two = [p for p, q in zip(hs, qs) if q != ISF_Q]
            # linearity: the 2q kicks' h (per charge) against the q kicks': their cycle means
            # and rms (each set spans the cycle), and point by point against the q kicks' h
            # interpolated at the same phase (this one also holds the interpolation's error)
            x1, y1 = [p[0] for p in one], [p[1] for p in one]
            y2 = [p[1] for p in two]
            pts = rms([y - periodic_interp(x1, y1, x) for x, y in two]) / rms(y1)
            ys = [p[1] for p in hs]
            self.fig["isf_%s_lin_mean_pct" % tag] = 100 * (sum(y2) / len(y2) / (sum(y1) / len(y1)) - 1)
            self.fig["isf_%s_lin_rms_pct" % tag] = 100 * (rms(y2) / rms(y1) - 1)
            self.fig["isf_%s_lin_points_pct" % tag] = 100 * pts
            self.fig["isf_%s_rms_rad_per_fc" % tag] = rms(ys) * 1e-15
            self.fig["isf_%s_dc_rad_per_fc" % tag] = sum(ys) / len(ys) * 1e-15
            out.append(hs)
        self.fig["isf_q_fc"] = ISF_Q * 1e15
        self.fig["isf_kicks"] = ISF_K
        self.fig["isf_period_ps"] = per * 1e12
        # bias points: the reference copy's node voltages at NOISE_J phases of one late cycle
        e0 = er[-3]
        bias = []
        for j in range(NOISE_J):
            x = j / NOISE_J
            tj = e0 + x * per
            bias.append((x, [interp(t, c, tj) for c in cols[3:9]]))
        return out[0], out[1], bias, per

    # --- ring .noise at the cycle's bias points -------------------------------------------------

    def ring_noise(self, band, code, vbref, hn1, hii, bias):
        xs1, ys1 = [p[0] for p in hn1], [p[1] for p in hn1]
        xsi, ysi = [p[0] for p in hii], [p[1] for p in hii]
        lines = [self.head("ring noise: the core at band %d, code %d, frozen at %d bias points"
                           % (band, code, len(bias))),
                 ".include %s" % self.kit, "Vdd vdd 0 {vdd}",
                 "Xbias vdd 0 vdd nbias pbias vbref bias",
                 "* vprop held at vbref (a held bias point: its noise is the vprop term's)",
                 "Vvp vprop 0 %.6f" % vbref,
                 *self.band_pins("", band),
                 "Xring vdd 0 band0 band1 band2 band3 iint vprop nbias ck ckb ring",
                 "Xdac vdd 0 nbias %s iint dac"
                 % " ".join("vdd" if (code >> i) & 1 else "0" for i in range(8)),
                 "Cwn nbias 0 {0.5f*wire*cfac}", "Cwi iint 0 {0.5f*wire*cfac}",
                 "* stage nodes and iint held (bench instruments) through 0 V ammeters Vm*; the "
                 "noiseless CCVSs H* weight each ammeter's current by its node's ISF and sum: "
                 "v(o4) = dphi/dt",
                 "Vh1 h1 0 0 ac 1", "Vm1 h1 xring.n1 0",
                 "Vh2 h2 0 0", "Vm2 h2 xring.n2 0",
                 "Vh3 h3 0 0", "Vm3 h3 xring.n3 0",
                 "Vh4 h4 0 0", "Vm4 h4 iint 0",
                 "H1 o1 0 Vm1 1", "H2 o2 o1 Vm2 1", "H3 o3 o2 Vm3 1", "H4 o4 o3 Vm4 1",
                 "Ro o4 0 1e9",
                 "* ck and ckb held too (bench instruments, not weighted): the output inverters' "
                 "noise does not reach the ring's phase, and the buffer and /2 they drive do not "
                 "reach the held nodes (the /2's dynamic nodes and the open outputs had no "
                 "operating point of their own)",
                 "Vh5 h5 0 0", "Vm5 h5 ck 0", "Vh6 h6 0 0", "Vm6 h6 ckb 0",
                 ".control", "set sqrnoise", "set filetype=ascii"]
        hs = []
        for j, (x, v) in enumerate(bias):
            g = (periodic_interp(xs1, ys1, x), periodic_interp(xs1, ys1, x - 2.0 / 3.0),
                 periodic_interp(xs1, ys1, x - 1.0 / 3.0), periodic_interp(xsi, ysi, x))
            hs.append(g)
            for i in range(6):
                lines.append("alter vh%d dc = %.6f" % (i + 1, v[i]))
            for i in range(4):
                lines.append("alter h%d gain = %.6e" % (i + 1, g[i]))
            lines += ["noise v(o4) vh1 dec 1 %g %g 1" % (F_FLICK, F_WHITE),
                      "setplot noise1", "write noise_%02d.raw" % j, "destroy all"]
        lines += [".endc", ".end"]
        self.run("ring_noise", "\n".join(lines) + "\n")
        devs = device_nodes(self.env.netlist, {"xring": "ring", "xdac": "dac", "xbias": "bias"})
        points = []
        w_dev, f_dev = {}, {}
        for j in range(len(bias)):
            vecs = read_noise_raw(os.path.join(self.dir, "noise_%02d.raw" % j))
            freq = vecs["frequency"]
            iw = min(range(len(freq)), key=lambda i: abs(math.log(freq[i] / F_WHITE)))
            ifl = min(range(len(freq)), key=lambda i: abs(math.log(freq[i] / F_FLICK)))
            h = dict(zip(("xring.n1", "xring.n2", "xring.n3", "iint"), hs[j]))
            dev, flick_w = {}, 0.0
            for name, v in vecs.items():
                m = re.fullmatch(r"onoise_(.+)_1overf", name)
                if not m:
                    continue
                d = m.group(1)
                flick_w += v[iw]
                dev[d] = (v[ifl], device_sign(d, devs, h))
                f_dev[d] = f_dev.get(d, 0.0) + dev[d][1] * math.sqrt(max(v[ifl], 0.0))
            tot = vecs["onoise_spectrum"][iw]
            points.append({"total_w": tot - flick_w, "dev": dev})
            for name, v in vecs.items():
                m = re.fullmatch(r"onoise_([nr]\.[^_]+)", name)
                if m:
                    w_dev[m.group(1)] = w_dev.get(m.group(1), 0.0) + v[iw] - (
                        vecs.get(name + "_1overf", [0.0] * len(freq))[iw])
        W, F = noise_terms(points, F_WHITE, F_FLICK)
        n = len(bias)
        wb = sum(v for k, v in w_dev.items() if ".xbias." in k) / n
        fb = sum((v / n) ** 2 * F_FLICK for k, v in f_dev.items() if ".xbias." in k)
        self.fig["ring_white_bias_pct"] = 100 * wb / W
        self.fig["ring_flicker_bias_pct"] = 100 * fb / F
        self.fig["ring_l1m_nobias_dbc"] = 10 * math.log10((W - wb) / (2 * (2 * math.pi * 1e6) ** 2))
        top = sorted(w_dev.items(), key=lambda p: -p[1])[:8]
        log("largest white contributors (cycle mean of dphi/dt PSD, (rad/s)^2/Hz): " +
            ", ".join("%s %.3g" % (k, v / n) for k, v in top))
        topf = sorted(f_dev.items(), key=lambda p: -abs(p[1]))[:8]
        log("largest flicker contributors ((cycle mean of signed amplitude)^2 * f, (rad/s)^2): " +
            ", ".join("%s %.3g" % (k, (v / n) ** 2 * F_FLICK) for k, v in topf))
        return W, F


def device_nodes(netlist, inst):
    """{flattened device name (as ngspice's noise vectors spell it): (drain, source) with the
    top-level names of the probe nodes}, for the N devices of the given instances."""
    out = {}
    for x, sub in inst.items():
        for l in subckt_lines(netlist, sub)[1:]:
            w = l.split()
            if w[0][:1].upper() != "N" or len(w) < 5:
                continue
            def node(n):
                if sub == "ring" and n in ("n1", "n2", "n3"):
                    return "xring." + n
                if n == "iint" and sub in ("ring", "dac"):
                    return "iint"
                return None
            out["n.%s.%s" % (x, w[0].lower())] = (node(w[1]), node(w[3]))
    return out


def device_sign(d, devs, h):
    """Sign over the cycle of a device's flicker weighting: its noise current drain -> source
    moves the phase by (h_source - h_drain) where the terminals are held nodes; a device that
    touches none reaches the ring through iint (legs, DAC, bias, proportional device)."""
    dn = devs.get(d)
    if dn is None or (dn[0] is None and dn[1] is None):
        v = h["iint"]
    else:
        v = (h[dn[1]] if dn[1] else 0.0) - (h[dn[0]] if dn[0] else 0.0)
    return 1.0 if v > 0 else -1.0 if v < 0 else 0.0


def read_columns(path, names):
    """wrdata with wr_vecnames and wr_singlescale: time and the named columns."""
    with open(path) as f:
        head = f.readline().split()
        rows = [l.split() for l in f if l.strip()]
    if not head or head[0].lower() != "time":
        raise BenchError("%s: no names line" % path)
    idx = []
    for n in names:
        if n not in head:
            raise BenchError("%s: no column %s (has %s)" % (path, n, head))
        idx.append(head.index(n))
    t, cols = [], [[] for _ in names]
    for r in rows:
        if len(r) != len(head):
            raise BenchError("%s: a line of %d columns, %d expected" % (path, len(r), len(head)))
        vals = [float(x) for x in r]
        if not all(math.isfinite(x) for x in vals):
            raise BenchError("%s: non-finite value" % path)
        t.append(vals[0])
        for c, i in zip(cols, idx):
            c.append(vals[i])
    if len(t) < 10:
        raise BenchError("%s: no data" % path)
    return t, cols


def read_noise_raw(path):
    """An ASCII raw file of a noise1 plot: {vector name: values} (real)."""
    with open(path) as f:
        lines = f.read().splitlines()
    try:
        nv = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npt = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError):
        raise BenchError("%s: not an ASCII raw file" % path)
    names = [lines[iv + 1 + k].split()[1] for k in range(nv)]
    nums = " ".join(lines[ival + 1:]).split()
    if len(nums) != npt * (nv + 1):
        raise BenchError("%s: %d numbers for %d points of %d vectors" % (path, len(nums), npt, nv))
    vecs = {}
    for k, n in enumerate(names):
        if n in vecs:                 # ngspice repeats some component names: keep the first
            continue
        vecs[n] = [float(nums[p * (nv + 1) + 1 + k]) for p in range(npt)]
    if "frequency" not in vecs or "onoise_spectrum" not in vecs:
        raise BenchError("%s: no noise spectrum" % path)
    return vecs


# --- the whole measurement ---------------------------------------------------------------------

def pump_skew(q0, up, dn, reset):
    """The skew s of the model's down-current pulse against its up pulse (dn's rise minus up's for
    PFD edges that arrive together) that gives the measured net charge q0 a cycle at zero phase
    error: the model's pump delivers up*(reset + max(s, 0)) - dn*(reset + max(-s, 0))
    there, solved here for s. up, dn: the pump's currents at the trim of the charge run."""
    q_even = (up - dn) * reset           # the charge with the pulses aligned
    return (q0 - q_even) / up if q0 >= q_even else (q0 - q_even) / dn


def interp_bands(vals):
    """16 values, linear in band between the bands run ({band: value})."""
    bs = sorted(vals)
    out = []
    for b in range(16):
        if b in vals:
            out.append(vals[b])
            continue
        j = bisect.bisect_left(bs, b)
        b0, b1 = bs[max(j - 1, 0)], bs[min(j, len(bs) - 1)]
        if b0 == b1:
            out.append(vals[b0])
        else:
            out.append(vals[b0] + (vals[b1] - vals[b0]) * (b - b0) / (b1 - b0))
    return out


def measure(env, full=False):
    """Steps 1-2: the block figures and the parameter set. full: every key (the logic bench's
    files, `--write-params`); else the bench's (BENCH_SKIPS left out: supply pushing, temperature
    drift and the StrongARM's seeds, which no figure of luce_model bench reads). Returns (params,
    block figures, notes), notes {key: comment lines written above the key in the parameter
    file}."""
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    b = Bench(env)
    P = {}
    log("corner %s (%.3f V, %g C): the blocks on transistors, %d ngspice runs at a time%s; first the "
        "pump, PFD and pump charge, and the ring at DAC codes 0 and 255 of every band"
        % (env.corner, env.vdd, env.temp, PAR, "" if full else " (the bench's keys: no %s)"
           % ", ".join(BENCH_SKIPS)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=PAR) as pool:
        # blocks that need nothing from the ring come first in the queue's gaps
        f_pump = pool.submit(b.pump)
        f_pfd = pool.submit(b.pfd)
        f_q = pool.submit(b.pump_charge)
        tab = b.tables(pool)
        b5 = b.band5(tab)
        if (b5, 128) not in tab:
            tab[(b5, 128)] = b.freq("tab_b%02d_c128" % b5, b5, 128, tab[(b5, 0)]["f"],
                                    (tab[(b5, 0)]["viint"] + tab[(b5, 255)]["viint"]) / 2)
        log("ring tables done; the 5 GHz point is band %d" % b5)
        f128, bow = b.mid_table(tab)
        fs5 = [tab[(b5, 0)]["f"], tab[(b5, 128)]["f"], tab[(b5, 255)]["f"]]
        c5 = b.code_for(fs5, F_TARGET)
        vi_c5 = tab[(b5, 0)]["viint"] + (tab[(b5, 255)]["viint"] - tab[(b5, 0)]["viint"]) * c5 / 255
        p5 = b.freq("at5g", b5, c5, F_TARGET * 0.97, vi_c5)
        f5, vi5, vb5 = p5["f"], p5["viint"], p5["vbref"]
        up, dn, half = f_pump.result()          # pump_noise holds vprop at the idle vbref
        pfd = f_pfd.result()
        q0, qg = f_q.result()
        # supply pushing inside the specification's supply on each side of the corner's supply
        # that has room (tt both ways, ss upward, ff downward), drift inside its temperatures
        # (full only)
        dvs = RING.push_steps(env.vdd, DVDD_PUSH) if full else []
        dtemp = RING.drift_step(env.temp, DT_DRIFT) if full else None
        log("at the 5 GHz point (band %d, code %d, %.5f GHz): ISF, Kvp, %sdividers, DAC table, pump "
            "noise, StrongARM (%s), chords of bands %s"
            % (b5, c5, f5 / 1e9, "supply pushing (vdd %s mV), drift (%+g C), "
               % (" and ".join("%+.0f" % (1e3 * d) for d in dvs), dtemp) if full else "",
               "%d seeds" % len(SABB_SEEDS) if full else "flip point and hysteresis",
               " and ".join(str(k) for k in CHORD_BANDS)))
        jobs = {
            "isf": pool.submit(b.isf, b5, c5, f5, vi5),
            "kvp5": pool.submit(b.kvp_full, b5, c5, f5, vi5, vb5),
            "div": pool.submit(b.div_delay, f5),
            "dac": pool.submit(b.dac_table, vi5),
            "pn": pool.submit(b.pump_noise, vi5),
            "sabb": pool.submit(b.sabb, full),
        }
        if full:
            jobs["drift"] = pool.submit(b.freq, "drift", b5, c5, f5 * 0.97, vi5, dtemp=dtemp)
        for dv in dvs:
            side = "up" if dv > 0 else "dn"
            # iint's start: it followed the supply by 0.88 V/V each way at tt
            jobs["push_" + side] = pool.submit(b.freq, "push_" + side, b5, c5, f5 * (0.97 if dv > 0 else 0.95),
                                               vi5 + 0.88 * dv, dvdd=dv)
        for kb in CHORD_BANDS:
            r = tab[(kb, 128)]
            jobs["chord%d" % kb] = pool.submit(b.kvp_chord, kb, r["f"], r["viint"], r["vbref"])
        # the ring's own frequency at each carry's two codes, and a band switch (design review H1,
        # H4, H9): starts from the tables, linear in code
        lin = lambda band, key, c: tab[(band, 0)][key] + (tab[(band, 255)][key] - tab[(band, 0)][key]) * c / 255
        b_sw = b5 ^ (1 << SW_BIT)
        log("the ring at band %d at %d codes (each thermometer carry +-1 code) and a band switch "
            "%d -> %d at code %d" % (b5, len(CARRY_CODES), b5, b_sw, c5))
        fcar = b.carries(pool, b5, lambda c: lin(b5, "f", c), lambda c: lin(b5, "viint", c))
        jobs["switch"] = pool.submit(b.band_switch, b5, c5, f5, lin(b_sw, "f", c5), vi5)
        res = {k: j.result() for k, j in jobs.items()}
        car = {c: fu.result()["f"] for c, fu in fcar.items()}
        hn1, hii, bias, _ = res["isf"]
        log("ring noise: .noise at %d bias points of the cycle" % len(bias))
        W, F = b.ring_noise(b5, c5, vb5, hn1, hii, bias)
    k1, k2, chord = res["kvp5"]
    ratio = k1 / chord
    kv, kv2 = {b5: k1}, {b5: k2}
    for kb in CHORD_BANDS:
        ch, cv = res["chord%d" % kb]
        kv[kb], kv2[kb] = ch * ratio, cv
    vp_noise, cp_noise, rref = res["pn"]
    flip, sig = res["sabb"]
    l1m = 10 * math.log10(W / (2 * (2 * math.pi * 1e6) ** 2))
    fc = F / W
    div = p5["ck_ckb"] + res["div"]
    P["corner"] = env.corner
    P["vdd_v"] = env.vdd
    P["temp_c"] = env.temp
    P["f_ref_hz"] = F_REF
    P["ring_f0_hz"] = [tab[(k, 0)]["f"] for k in range(16)]
    P["ring_f128_hz"] = f128
    P["ring_f255_hz"] = [tab[(k, 255)]["f"] for k in range(16)]
    # the model's DAC axis from the ring's frequencies at the carries (ring_axis); the DC table
    # kept beside it
    dc = res["dac"]
    hz = [car[c] for c in CARRY_CODES]
    axis = ring_axis(dc, CARRY_CODES, hz)
    q_axis = parabola(tab[(b5, 0)]["f"], axis[128], f128[b5], tab[(b5, 255)]["f"])
    q_dc = parabola(tab[(b5, 0)]["f"], dc[128], f128[b5], tab[(b5, 255)]["f"])
    st_axis, st_dc = carry_steps(axis, q_axis), carry_steps(dc, q_dc)
    log("carry steps at band %d (LSB of the mean of the 30 steps around each), the model's axis "
        "(the ring's) / the DC table: %s" % (b5, ", ".join(
            "%d|%d %.2f/%.2f" % (c, c + 1, a, d) for (c, a), (_, d) in zip(st_axis, st_dc))))
    c_max, s_max = max(st_axis, key=lambda x: abs(x[1]))
    P["params_format"] = 2
    P["dac_table"] = axis
    P["dac_dc_table"] = dc
    P["dac_ring_band"] = b5
    P["dac_ring_codes"] = list(CARRY_CODES)
    P["dac_ring_hz"] = hz
    P["band_delay_s"], P["band_tau_s"] = res["switch"][1], res["switch"][2]
    b.fig["model_dac_step_max_lsb"] = s_max
    b.fig["model_dac_step_max_code"] = c_max
    b.fig["dac_dc_step_max_lsb"] = max((x[1] for x in st_dc), key=abs)
    b.fig["band_delay_ps"] = P["band_delay_s"] * 1e12
    b.fig["band_tau_ps"] = P["band_tau_s"] * 1e12
    P["kvp_hz_per_v"] = interp_bands(kv)
    P["kvp2_hz_per_v2"] = interp_bands(kv2)
    push = {}
    for dv in dvs:
        side = "up" if dv > 0 else "dn"
        push[side] = (res["push_" + side]["f"] - f5) / dv
    notes = {}
    if full:
        kept = max(push, key=lambda k: abs(push[k]))
        P["push_hz_per_v"] = push[kept]
        P["drift_hz_per_c"] = (res["drift"]["f"] - f5) / dtemp
        sides = {"up": "%.4g -> %.4g V" % (env.vdd, env.vdd + DVDD_PUSH),
                 "dn": "%.4g -> %.4g V" % (env.vdd, env.vdd - DVDD_PUSH)}
        notes = {
            "push_hz_per_v": [
                "push_hz_per_v: supply pushing at the 5 GHz point inside the specification's supply "
                "(%.3g-%.3g V), from the corner's supply %.4g V by %.0f mV on each side that stays "
                "inside it: %s." % (RING.VDD_RANGE[0], RING.VDD_RANGE[1], env.vdd, 1e3 * DVDD_PUSH,
                                    "; ".join("%s %.4g MHz/mV" % (sides[k], push[k] / 1e9) for k in sorted(push))),
                ("The larger in size of the two (%s) is kept." % sides[kept]) if len(push) > 1 else
                "The one side inside the range is kept."],
            "drift_hz_per_c": [
                "drift_hz_per_c: temperature drift at the 5 GHz point from %g C to %g C (inside -40..125 C)."
                % (env.temp, env.temp + dtemp)],
        }
    notes["dac_table"] = [
        "dac_table: the model's DAC axis: at each code of dac_ring_codes the x at which the ring's "
        "parabola through its codes 0, 128, 255 (at x = 0, dac_dc_table[128], 1) meets the ring's "
        "frequency dac_ring_hz (band dac_ring_band, band pins driven by kit INVx1s), the DC table's "
        "shape between them (benches/model.py ring_axis). Largest carry step: %.2f LSB at %d|%d "
        "(the DC table's largest: %.2f)." % (s_max, c_max, c_max + 1, b.fig["dac_dc_step_max_lsb"])]
    notes["dac_dc_table"] = [
        "dac_dc_table: the DAC's output current at each code over its current at 255 (less that at "
        "0), a DC sweep with iint held at the ring's mean iint at the 5 GHz point."]
    notes["band_delay_s"] = [
        "band_delay_s, band_tau_s: band %d -> %d at code %d, pin %d's kit INVx1 input stepped: the "
        "switch costs the phase of an instant switch %.1f ps late (band_switch_ps), fitted as a "
        "delay and a first-order settling (benches/model.py switch_fit)."
        % (b5, b5 ^ (1 << SW_BIT), c5, SW_BIT, b.fig["band_switch_ps"])]
    P["div_delay_s"] = div
    P["icp_up_a"] = up
    P["icp_dn_a"] = dn
    P["half_ratio"] = half
    # The PFD's delay and reset are its outputs' (pfd); the skew is that of the pump's current
    # pulses, from their net charge a cycle at zero phase error (pump_charge), which the
    # steering sets as much as the PFD does: the model's pulses then carry the pump's charge.
    icp8 = 0.5 * (up[8] + dn[8])
    if not 0.75 < qg / icp8 < 1.25:
        raise BenchError("pump_charge: %.2f uA of charge a cycle per second of phase error against a "
                         "pump current of %.2f uA: not the pump's law" % (qg * 1e6, icp8 * 1e6))
    P["pfd_delay_s"], P["pfd_reset_s"] = pfd[0], pfd[1]
    P["pfd_skew_s"] = pump_skew(q0, up[8], dn[8], pfd[1])
    P["r_ohm"], P["cr_f"], P["rref_ohm"] = b.r_ohm, b.cr_f, rref
    P["sabb_flip_s"] = flip
    if full:
        P["sabb_sigma_s"] = sig
    P["ring_l1m_dbc"] = l1m
    P["ring_fc_hz"] = fc
    P["vprop_noise_v2_hz"] = vp_noise
    P["cp_noise_a2_hz"] = cp_noise
    for key, v in P.items():
        for x in (v if isinstance(v, list) else [v]):
            if isinstance(x, float) and not math.isfinite(x):
                raise BenchError("parameter %s is not finite" % key)
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ru1.ru_utime + ru1.ru_stime) - (ru0.ru_utime + ru0.ru_stime)
    fig = dict(b.fig)
    fig.update({
        "f_low_ghz": tab[(0, 0)]["f"] / 1e9, "f_high_ghz": tab[(15, 255)]["f"] / 1e9,
        "f128_bow_max_mhz": max(abs(x) for x in bow.values()) / 1e6,
        "band_5g": b5, "code_5g": c5, "f_5g_ghz": f5 / 1e9, "viint_5g_v": vi5,
        "kvp_5g_ghz_v": k1 / 1e9, "chord_5g_ghz_v": chord / 1e9, "kvp2_5g_ghz_v2": k2 / 1e9,
        "kvp_b00_ghz_v": kv[0] / 1e9, "kvp_b15_ghz_v": kv[15] / 1e9,
        **({"push_mhz_mv": P["push_hz_per_v"] / 1e9, "drift_mhz_c": P["drift_hz_per_c"] / 1e6,
            **{"push_%s_mhz_per_mv" % k: v / 1e9 for k, v in push.items()}, "drift_dt_c": dtemp}
           if full else {}),
        "div_delay_ps": div * 1e12, "div_ck_to_ckb_ps": p5["ck_ckb"] * 1e12,
        "icp_trim_min_ratio": up[0] / up[8], "icp_trim_max_ratio": up[15] / up[8],
        "half_ratio": half,
        "pfd_delay_ps": pfd[0] * 1e12, "pfd_reset_ps": pfd[1] * 1e12, "pfd_skew_ps": pfd[2] * 1e12,
        "cp_q0_fc": q0 * 1e15, "cp_q_gain_over_icp": qg / icp8, "pump_skew_ps": P["pfd_skew_s"] * 1e12,
        "sabb_flip_ps": flip * 1e12, **({"sabb_sigma_ps": sig * 1e12} if full else {}),
        "r_ohm": b.r_ohm, "cr_ff": b.cr_f * 1e15, "rref_ohm": rref,
        "ring_l1m_dbc": l1m, "ring_fc_hz": fc,
        "ring_white_rad2_s": W, "ring_flicker_rad2_s2": F,
        "vprop_noise_v2_hz": vp_noise, "cp_noise_a2_hz": cp_noise,
        "ngspice_runs": b.nruns, "cpu_s": cpu,
    })
    return P, fig, notes


# --- the agree bench's blocks: what a step run started in lock reads ------------------------------

STEP_BAND_GUESS = 10             # the first band the agree bench's search runs: the 5 GHz point's
                                 # band of the model bench at tt and ss (10) and ff (11), 2026-12-24
STEP_VI_GUESS = {"tt": 0.314, "ss": 0.305, "ff": 0.339}
                                 # V: iint's start guess at that band, code 0 (the same runs; another
                                 # corner takes tt's); a guess more than VI_TOL off runs again
STEP_DVI_BAND = -0.0045          # iint's move a band up, and ...
STEP_DVI_CODE = -3.5e-5          # ... a code up (the same runs: 0.009 V over the 255 codes)
STEP_NEAR = 0.2                  # band_pick: within this of mid-reach, no neighbour can be nearer


def band_pick(reach, f=F_TARGET, near=STEP_NEAR):
    """The band search of the agree bench. reach: {band: (f at code 0, f at code 255)} of the bands
    run so far. Returns ("run", b), the band to run next, or ("done", b): the band whose reach holds
    f nearest mid-code (the model bench's band5), once the neighbour on the side where f lies off
    mid-code has been run too, or f lies within `near` of mid-reach (a neighbour's reach is shifted
    by the band step, 0.45-0.55 of a reach at tt, ss and ff: band_overlap 82-124 %, so it then holds
    f further from mid-code). A band outside 0..15 or a gap between the bands run raises."""
    if not reach:
        raise BenchError("band search: no band run")
    holds = {b: (f - lo) / (hi - lo) for b, (lo, hi) in reach.items() if lo <= f <= hi}
    if not holds:
        lo_b, hi_b = min(reach), max(reach)
        if f < reach[lo_b][0]:
            nb = lo_b - 1
        elif f > reach[hi_b][1]:
            nb = hi_b + 1
        else:
            raise BenchError("band search: %.4g Hz lies in a gap between the bands run" % f)
        if not 0 <= nb <= 15:
            raise BenchError("band search: no band reaches %.4g Hz" % f)
        return "run", nb
    best = min(holds, key=lambda b: (abs(holds[b] - 0.5), b))
    x = holds[best]
    side = best + 1 if x > 0.5 else best - 1      # higher bands run faster: f lies lower in b + 1
    if abs(x - 0.5) > near and 0 <= side <= 15 and side not in reach:
        return "run", side
    return "done", best


def measure_step(env):
    """The blocks that `luce_model step` reads, for the agree bench (STEP_KEYS): the ring at the
    band that holds 5 GHz nearest mid-code (band_pick, from STEP_BAND_GUESS) at codes 0, 128 and
    255, and at the code nearest 5 GHz on its quadratic (Kvp and curvature there, as kvp_full; the
    iint at which the DAC's DC table is swept; the ring's ck-to-ckb delay for div_delay_s); the
    DAC's DC table (the step file's DAC axis, format 1); the pump, the PFD and the pump's net
    charge; the StrongARM's flip point (no seeds); the dividers; Rref. No table of the other bands,
    no carries, band switch, noise or seeds. Returns (params, block figures, notes, band, code)."""
    c0 = cpu_children()
    b = Bench(env)
    log("corner %s (%.3f V, %g C): the blocks that a step run in lock reads, one ngspice run at a time"
        % (env.corner, env.vdd, env.temp))
    up, dn, half = b.pump()
    pfd = b.pfd()
    q0, qg = b.pump_charge()
    tab, reach = {}, {}
    vi_g = STEP_VI_GUESS.get(env.corner, STEP_VI_GUESS["tt"])
    vi_b = lambda band: vi_g + STEP_DVI_BAND * (band - STEP_BAND_GUESS)   # noqa: E731
    band, f_est = STEP_BAND_GUESS, 4.8e9
    while True:
        near = [k for k in reach if abs(k - band) == 1]
        vi = tab[(near[0], 0)]["viint"] + STEP_DVI_BAND * (band - near[0]) if near else vi_b(band)
        if near:
            f_est = tab[(near[0], 0)]["f"] * (1 + 0.04 * (band - near[0]))
        r0 = b.freq("st_b%02d_c000" % band, band, 0, 0.98 * f_est, vi)
        r255 = b.freq("st_b%02d_c255" % band, band, 255, 0.98 * r0["f"] * 1.06, r0["viint"] + STEP_DVI_CODE * 255)
        tab[(band, 0)], tab[(band, 255)] = r0, r255
        reach[band] = (r0["f"], r255["f"])
        what, band = band_pick(reach)
        if what == "done":
            break
    r0, r255 = tab[(band, 0)], tab[(band, 255)]
    r128 = b.freq("st_b%02d_c128" % band, band, 128, 0.98 * (r0["f"] + r255["f"]) / 2,
                  (r0["viint"] + r255["viint"]) / 2)
    fs = [r0["f"], r128["f"], r255["f"]]
    code = b.code_for(fs, F_TARGET)
    vi_c = r0["viint"] + (r255["viint"] - r0["viint"]) * code / 255
    pc = b.freq("st_center", band, code, F_TARGET * 0.97, vi_c)
    log("the start band %d (bands run: %s), code %d: %.5f GHz" % (band, sorted(reach), code, pc["f"] / 1e9))
    k1, k2, chord = b.kvp_full(band, code, pc["f"], pc["viint"], pc["vbref"])
    div = pc["ck_ckb"] + b.div_delay(pc["f"])
    dc = b.dac_table(pc["viint"])
    _, _, rref = b.pump_noise(pc["viint"])
    flip, _ = b.sabb(seeds=False)
    icp8 = 0.5 * (up[8] + dn[8])
    if not 0.75 < qg / icp8 < 1.25:
        raise BenchError("pump_charge: %.2f uA of charge a cycle per second of phase error against a "
                         "pump current of %.2f uA: not the pump's law" % (qg * 1e6, icp8 * 1e6))
    one = lambda v: [v if k == band else None for k in range(16)]   # noqa: E731
    P = {"corner": env.corner, "vdd_v": env.vdd, "temp_c": env.temp, "f_ref_hz": F_REF,
         "ring_f0_hz": one(fs[0]), "ring_f128_hz": one(fs[1]), "ring_f255_hz": one(fs[2]),
         "dac_table": dc, "kvp_hz_per_v": one(k1), "kvp2_hz_per_v2": one(k2), "div_delay_s": div,
         "icp_up_a": up, "icp_dn_a": dn, "half_ratio": half, "pfd_delay_s": pfd[0],
         "pfd_reset_s": pfd[1], "pfd_skew_s": pump_skew(q0, up[8], dn[8], pfd[1]),
         "r_ohm": b.r_ohm, "cr_f": b.cr_f, "rref_ohm": rref, "sabb_flip_s": flip}
    for key, v in P.items():
        for x in (v if isinstance(v, list) else [v]):
            if isinstance(x, float) and not math.isfinite(x):
                raise BenchError("parameter %s is not finite" % key)
    notes = {"dac_table": ["dac_table: the DAC's DC table (its current at each code over its current at "
                           "255, less that at 0), swept with iint held at the ring's mean iint at the "
                           "start code %d; the ring was run at codes 0, 128 and 255 of band %d only."
                           % (code, band)]}
    fig = dict(b.fig)
    fig.update({"band": band, "bands_run": len(reach), "code": code, "f_code_ghz": pc["f"] / 1e9,
                "kvp_ghz_v": k1 / 1e9, "kvp2_ghz_v2": k2 / 1e9, "chord_ghz_v": chord / 1e9,
                "div_delay_ps": div * 1e12, "icp_up8_ua": up[8] * 1e6, "icp_dn8_ua": dn[8] * 1e6,
                "pfd_delay_ps": pfd[0] * 1e12, "pfd_reset_ps": pfd[1] * 1e12, "cp_q0_fc": q0 * 1e15,
                "cp_q_gain_over_icp": qg / icp8, "pump_skew_ps": P["pfd_skew_s"] * 1e12,
                "sabb_flip_ps": flip * 1e12, "rref_ohm": rref, "ngspice_runs": b.nruns,
                "cpu_s": cpu_children() - c0})
    return P, fig, notes, band, code


KEYS = [("corner", 1), ("params_format", 1), ("vdd_v", 1), ("temp_c", 1), ("f_ref_hz", 1),
        ("ring_f0_hz", 16), ("ring_f128_hz", 16), ("ring_f255_hz", 16), ("dac_table", 256),
        ("dac_dc_table", 256), ("dac_ring_band", 1), ("dac_ring_codes", len(CARRY_CODES)),
        ("dac_ring_hz", len(CARRY_CODES)), ("band_delay_s", 1), ("band_tau_s", 1), ("kvp_hz_per_v", 16),
        ("kvp2_hz_per_v2", 16), ("push_hz_per_v", 1), ("drift_hz_per_c", 1), ("div_delay_s", 1),
        ("icp_up_a", 16), ("icp_dn_a", 16), ("half_ratio", 1), ("pfd_delay_s", 1),
        ("pfd_reset_s", 1), ("pfd_skew_s", 1), ("r_ohm", 1), ("cr_f", 1), ("rref_ohm", 1),
        ("sabb_flip_s", 1), ("sabb_sigma_s", 1), ("ring_l1m_dbc", 1), ("ring_fc_hz", 1),
        ("vprop_noise_v2_hz", 1), ("cp_noise_a2_hz", 1)]


# what each reader of a parameter file needs (model/src/params.cpp, Need): "all" (the logic bench's
# files: every key), "bench" (luce_model bench: every key but BENCH_SKIPS, which only the logic
# bench reads), "step" (luce_model step: STEP_KEYS in format 1, a per-band value None, written '-',
# for a band not run)
BENCH_SKIPS = ("push_hz_per_v", "drift_hz_per_c", "sabb_sigma_s")
STEP_KEYS = ("corner", "vdd_v", "temp_c", "f_ref_hz", "ring_f0_hz", "ring_f128_hz", "ring_f255_hz",
             "dac_table", "kvp_hz_per_v", "kvp2_hz_per_v2", "div_delay_s", "icp_up_a", "icp_dn_a",
             "half_ratio", "pfd_delay_s", "pfd_reset_s", "pfd_skew_s", "r_ohm", "cr_f", "rref_ohm",
             "sabb_flip_s")
BAND_KEYS = ("ring_f0_hz", "ring_f128_hz", "ring_f255_hz", "kvp_hz_per_v", "kvp2_hz_per_v2")


def write_params(path, P, title, notes=None, need="all"):
    """The parameter file (doc/model.md) for the reader `need`: "all", "bench" or "step" (above).
    A key that `need` reads and P lacks, a key P holds that the file can't (step: any but
    STEP_KEYS), a wrong count, or a None outside a step file's per-band keys raises."""
    if need not in ("all", "bench", "step"):
        raise BenchError("parameter file for %r: not all, bench or step" % need)
    keys = [(k, n) for k, n in KEYS if need != "step" or k in STEP_KEYS]
    if need == "step":
        extra = sorted(set(P) - set(STEP_KEYS))
        if extra:
            raise BenchError("a step file holds no %s" % ", ".join(extra))
    lines = ["# " + l for l in title]
    for key, n in keys:
        if key not in P:
            if need == "bench" and key in BENCH_SKIPS:
                continue
            raise BenchError("parameter %s is missing" % key)
        lines += ["# " + l for l in (notes or {}).get(key, [])]
        v = P[key]
        vals = v if isinstance(v, list) else [v]
        if len(vals) != n:
            raise BenchError("parameter %s has %d values, %d expected" % (key, len(vals), n))
        if any(x is None for x in vals) and not (need == "step" and key in BAND_KEYS):
            raise BenchError("parameter %s has a value not measured" % key)
        if key == "corner":
            lines.append("corner = %s" % v)
            continue
        fmt = ("%.8f" if key in ("dac_table", "dac_dc_table") else
               "%d" if key in ("params_format", "dac_ring_band", "dac_ring_codes") else
               "%.10g" if key == "dac_ring_hz" else "%.7g")
        lines.append("%s = %s" % (key, " ".join("-" if x is None else fmt % x for x in vals)))
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def dac_state():
    """ip/dac.sp against the last commit that touched it (read-only git)."""
    try:
        h = subprocess.run(["git", "log", "-1", "--format=%h", "--", "ip/dac.sp"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
        d = subprocess.run(["git", "diff", "--quiet", "--", "ip/dac.sp"], cwd=ROOT).returncode
    except OSError:
        return "ip/dac.sp: git not available to say which version"
    if d == 0:
        return "ip/dac.sp as committed in %s" % h
    return "ip/dac.sp with changes not yet committed (after %s)" % h


def title(env, how, need="all"):
    day = datetime.date.today().isoformat()
    scope = {"all": [],
             "bench": ["The model bench's file: every key but %s, which no figure of luce_model "
                       "bench reads (the logic bench's files, from --write-params, hold them)."
                       % ", ".join(BENCH_SKIPS)],
             "step": ["The agree bench's file for luce_model step (format 1): the keys that a run "
                      "started in lock reads, the ring at its start band only ('-': a band not "
                      "run); the DAC axis is the DAC's DC table (the ring was not run at the "
                      "carries)."]}[need]
    return ["Luce loop model parameters, corner %s (process %s, %.3f V, %g C, rfac %g, cfac %g, "
            "wire %g)." % (env.corner, env.process, env.vdd, env.temp, env.rfac, env.cfac, env.wire),
            "Generated on %s by %s." % (day, how),
            "From the schematic (transistors, pre-layout, estimated wire loads); %s." % dac_state(),
            *scope,
            *(["The noise keys are estimates from simulated sensitivities (ISF) and device noise "
               "(.noise), not a noise simulation."] if need != "step" else [])]


# luce_model bench's figures and how many times each is printed (lock_us once for each ratio, 12,
# 14 and 16; the transfer's figures once, the worst over ratios, target positions and amplitudes)
MODEL_FIGURES = (("lock_us", 3), ("peaking_db", 1), ("peaking_ratio", 1), ("peaking_acc_lsb", 1),
                 ("peaking_amp_ps", 1), ("bw_mhz", 1), ("bw_min_mhz", 1), ("bw_min_ratio", 1),
                 ("bw_min_acc_lsb", 1), ("bw_min_amp_ps", 1), ("bw_max_mhz", 1), ("bw_max_ratio", 1),
                 ("bw_max_acc_lsb", 1), ("bw_max_amp_ps", 1), ("land_err_max_lsb", 1),
                 ("relock_us", 1), ("jitter_ps", 1), ("jitter_ring_ps", 1), ("jitter_vprop_ps", 1),
                 ("jitter_cp_ps", 1), ("jitter_dac_ps", 1))


def check_model_figures(out):
    """out: (name, value) pairs as luce_model bench printed them; each of MODEL_FIGURES the times
    it names, and nothing else."""
    names = [k for k, _ in out]
    want = dict(MODEL_FIGURES)
    for k in names:
        if k not in want:
            raise BenchError("luce_model printed an unknown figure %s" % k)
    for k, n in MODEL_FIGURES:
        if names.count(k) != n:
            raise BenchError("luce_model printed %s %d times, %d expected" % (k, names.count(k), n))


def run_model(params):
    """`luce_model bench PARAMS`: its figures as (name, value) pairs in the order printed
    (MODEL_FIGURES). Its log (stderr) is passed on line by line as it runs."""
    if not os.path.exists(MODEL):
        raise BenchError("%s is not built" % MODEL)
    log("luce_model bench %s: the loop model from reset at 12, 14 and 16, the jitter transfer at "
        "four target positions and three amplitudes each, relock, jitter (its log follows)" % params)
    t0 = time.time()
    proc = subprocess.Popen([MODEL, "bench", params], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True)
    err = []
    for line in proc.stderr:             # its log, as it runs (the transfer tables not to PROGRESS)
        line = line.rstrip("\n")
        err.append(line)
        log("  " + line, progress=not line.lstrip().startswith("H("))
    stdout = proc.stdout.read()
    proc.wait()
    log("luce_model bench: %.1f s wall, exit %d" % (time.time() - t0, proc.returncode))
    if proc.returncode != 0:
        raise BenchError("luce_model bench failed: %s" % "\n".join(err)[-500:])
    out = []
    for line in stdout.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not m:
            raise BenchError("luce_model printed an unparsed line: %r" % line)
        try:
            x = float(m.group(2))
        except ValueError:
            raise BenchError("luce_model printed a non-number: %r" % line)
        if not math.isfinite(x):
            raise BenchError("luce_model printed a non-finite figure: %r" % line)
        out.append((m.group(1), x))
    check_model_figures(out)
    return out


def measure_and_run(env):
    """Steps 1-3 without printing: (figures, params_path). figures maps each name to its number;
    lock_us maps to a list [N=12, 14, 16]."""
    P, fig, notes = measure(env)
    path = os.path.join(env.dir, "params_%s.txt" % env.corner)
    write_params(path, P, title(env, "benches/model.py (the model bench) in %s" % env.dir, "bench"), notes,
                 "bench")
    figs = {}
    c0 = cpu_children()
    out = run_model(path)
    fig["cpu_model_s"] = cpu_children() - c0
    me = resource.getrusage(resource.RUSAGE_SELF)
    fig["cpu_bench_s"] = cpu_children() + me.ru_utime + me.ru_stime
    for k, v in out:
        if k in figs:
            figs[k] = (figs[k] if isinstance(figs[k], list) else [figs[k]]) + [v]
        else:
            figs[k] = v
    for k, v in fig.items():
        if k in figs:
            raise BenchError("figure %s printed twice" % k)
        figs[k] = v
    return figs, path


def print_figures(figs):
    """'name = number' lines; a list prints each of its values under the name."""
    for k, v in figs.items():
        for x in (v if isinstance(v, list) else [v]):
            print("%s = %.6g" % (k, x))


# --- self-test -----------------------------------------------------------------------------------

def selftest():
    fails = []

    def check(name, ok):
        if not ok:
            fails.append(name)
        log("selftest %-44s %s" % (name, "ok" if ok else "FAIL"))

    # crossings of a sampled ramp clock
    t = [i * 1e-12 for i in range(1000)]
    v = [0.7 * (((x * 1e12 + 13) % 100) / 100) for x in t]   # sawtooth, 100 ps, offset 13 ps
    up = crossings(t, v, 0.35)
    check("rising crossings of a sawtooth", len(up) == 10 and abs(up[0] - 37e-12) < 1e-15)
    dn = crossings(t, v, 0.35, rising=False)
    check("falling crossings (the wraps) of a sawtooth", len(dn) == 10 and 86e-12 < dn[0] < 87e-12)
    # kick responses: reference edges every 200 ps; kicked copy delayed by 0.3 ps after the
    # first kick and by a further -0.1 ps after the second
    tr = [100e-12 + 200e-12 * k for k in range(12)]
    kicks = [350e-12, 950e-12]
    tk = [x + (0.3e-12 if x > kicks[0] else 0) + (-0.1e-12 if x > kicks[1] else 0) for x in tr]
    r = kick_responses(tr, tk, kicks)
    check("kick shifts +0.3 and -0.1 ps", abs(r[0][2] - 0.3e-12) < 1e-18 and
          abs(r[1][2] + 0.1e-12) < 1e-18)
    check("kick phases in the kicked copy's cycle", abs(r[0][1] - 50 / 200.3) < 1e-9 and
          abs(r[1][1] - 49.7 / 199.9) < 1e-9)
    r2 = kick_responses(tr, tk[::-1][::-1], kicks[::-1][::-1])
    check("same in a copy of the lists", r2 == r)
    # periodic interpolation across the wrap
    check("periodic interpolation across the wrap",
          abs(periodic_interp([0.1, 0.5, 0.9], [1.0, 2.0, 3.0], 0.0) - 2.0) < 1e-12 and
          abs(periodic_interp([0.1, 0.5, 0.9], [1.0, 2.0, 3.0], 0.3) - 1.5) < 1e-12)
    # noise terms: flicker of one device with a sign that flips over half the cycle cancels;
    # one with a constant sign keeps its full amplitude
    pts = [{"total_w": 4.0, "dev": {"a": (1.0, 1.0 if j < 2 else -1.0), "b": (4.0, 1.0)}}
           for j in range(4)]
    w, f = noise_terms(pts, 1e6, 1.0)
    check("white mean 4, flicker 4 (a cancels, b = 2^2)", abs(w - 4.0) < 1e-12 and abs(f - 4.0) < 1e-12)
    # band interpolation
    iv = interp_bands({0: 0.0, 5: 5.0, 15: 25.0})
    check("band interpolation", abs(iv[3] - 3.0) < 1e-12 and abs(iv[10] - 15.0) < 1e-12)
    # code for a target on the quadratic
    check("code for a target (linear data)", Bench.code_for([0.0, 128.0, 255.0], 100.2) == 100)
    check("code for a target (reversed data order fails low)",
          Bench.code_for([0.0, 1.0, 2.0], 5.0) == 255)
    # the pump's skew from its net charge: aligned pulses give (up - dn)*reset; each ps of skew
    # lengthens the later source's pulse
    check("pump skew 0 for the aligned pulses' charge",
          abs(pump_skew((100e-6 - 98e-6) * 50e-12, 100e-6, 98e-6, 50e-12)) < 1e-18)
    check("pump skew +3 ps: up longer by 3 ps",
          abs(pump_skew(100e-6 * 53e-12 - 98e-6 * 50e-12, 100e-6, 98e-6, 50e-12) - 3e-12) < 1e-18)
    check("pump skew -2 ps: down longer by 2 ps",
          abs(pump_skew(100e-6 * 50e-12 - 98e-6 * 52e-12, 100e-6, 98e-6, 50e-12) + 2e-12) < 1e-18)
    # the ring's DAC axis: a DC table linear in code; the ring's "true" axis steps 4 LSB more at
    # 127|128, taken back over codes 112..127 (so 0, 128 and 255 stay on the DC table); a ring
    # curve quadratic in the axis
    dc = [c / 255 for c in range(256)]
    d = [(-4 / 255 * (c - 111) / 16 if 112 <= c <= 127 else 0.0) for c in range(256)]
    xt = [dc[c] + d[c] for c in range(256)]
    qt = (4.8e9, 0.42e9, -0.03e9)
    hz = [parabola_at(qt, xt[c]) for c in CARRY_CODES]
    check("parabola through three points",
          all(abs(parabola_at(parabola(1.0, 0.3, 2.0, 5.0), x) - y) < 1e-12
              for x, y in ((0, 1.0), (0.3, 2.0), (1, 5.0))))
    check("parabola inverse (the root near the guess)",
          abs(parabola_inverse(qt, parabola_at(qt, 0.37), 0.4) - 0.37) < 1e-12)
    ax = ring_axis(dc, CARRY_CODES, hz)
    check("ring axis meets the ring's axis at every code (DC shape between)",
          max(abs(a - b) for a, b in zip(ax, xt)) < 1e-12)
    ql = (4.8e9, 0.4e9, 0.0)
    st = dict(carry_steps(xt, ql))
    check("carry step 127|128: 5 LSB over the others' mean 0.875", abs(st[127] - 5 / 0.875) < 1e-9)
    check("carry step 31|32 of a linear stretch: 1 LSB", abs(st[31] - 1.0) < 1e-9 and len(st) == 15)
    check("carry steps of the DC table: all 1 LSB",
          all(abs(v - 1.0) < 1e-9 for _, v in carry_steps(dc, ql)))
    try:
        ring_axis(dc, CARRY_CODES[::-1], hz[::-1])
        check("ring axis refuses codes out of order", False)
    except BenchError:
        check("ring axis refuses codes out of order", True)
    try:
        ring_axis(dc, [c for c in CARRY_CODES if c != 128], [h for c, h in zip(CARRY_CODES, hz) if c != 128])
        check("ring axis refuses codes without 128", False)
    except BenchError:
        check("ring axis refuses codes without 128", True)
    try:
        ring_axis(dc, CARRY_CODES, hz[:-1])
        check("ring axis refuses a short list of frequencies", False)
    except BenchError:
        check("ring axis refuses a short list of frequencies", True)
    # the band switch from synthetic edges: 5.0 -> 4.8 GHz, delay 40 ps then tau 60 ps
    def edges_of(fo, fn, te, td, tau, tend):
        def n_at(t):
            sw = t - te
            return fo * t - ((fo - fn) * (sw - band_switch_integral(td, tau, sw)) if sw > 0 else 0.0)
        out, k = [], 1
        while True:
            lo, hi = 0.0, tend
            if n_at(hi) < k:
                return out
            for _ in range(80):
                mid = (lo + hi) / 2
                lo, hi = (mid, hi) if n_at(mid) < k else (lo, mid)
            out.append((lo + hi) / 2)
            k += 1
    e = edges_of(5e9, 4.8e9, 1.6e-9, 40e-12, 60e-12, 4.1e-9)
    T, td, tau, fo, fn, rms = switch_fit(e, 1.6e-9, 4, 4)
    check("switch: T = delay + tau = 100 ps", abs(T - 100e-12) < 0.05e-12)
    check("switch: delay 40 ps, tau 60 ps (not swapped)", abs(td - 40e-12) < 1.5e-12 and abs(tau - 60e-12) < 1.5e-12)
    check("switch: the two lines' frequencies", abs(fo - 5e9) < 1e3 and abs(fn - 4.8e9) < 1e3)
    e = edges_of(5e9, 5.2e9, 1.6e-9, 100e-12, 0.0, 4.1e-9)
    T, td, tau, _, _, _ = switch_fit(e, 1.6e-9, 4, 4)
    # (a tau of a few ps under a 100 ps delay moves the edges by under 1e-14 cycles: the edges
    # every 200 ps tell it from none only to a few ps)
    check("switch: a pure delay of 100 ps upward", abs(T - 100e-12) < 0.05e-12 and abs(td - 100e-12) < 5e-12)
    try:
        switch_fit(e[:6], 1.6e-9, 4, 4)
        check("switch: too few edges fail", False)
    except BenchError:
        check("switch: too few edges fail", True)
    # the model's figures: each as many times as named, nothing unknown
    good = [(k, 1.0) for k, n in MODEL_FIGURES for _ in range(n)]
    try:
        check_model_figures(good)
        check("model figures: the full set reads", True)
    except BenchError:
        check("model figures: the full set reads", False)
    for what, bad in (("a missing bw_mhz", [x for x in good if x[0] != "bw_mhz"]),
                      ("lock_us twice", [x for x in good if x[0] != "lock_us"] + [("lock_us", 1.0)] * 2),
                      ("an unknown figure", good + [("bw_amp_ps", 2.0)])):
        try:
            check_model_figures(bad)
            check("model figures: %s fails" % what, False)
        except BenchError:
            check("model figures: %s fails" % what, True)
    # the agree bench's band search: bands 4.6 + 0.2 b GHz at code 0, reaching 0.4 GHz more at 255
    rch = lambda b: (4.6e9 + 0.2e9 * b, 5.0e9 + 0.2e9 * b)   # noqa: E731
    check("band search: 5 GHz below band 10's reach runs band 9",
          band_pick({10: rch(10)}) == ("run", 9))
    check("band search: band 0 at mid-reach is done", band_pick({0: (4.8e9, 5.2e9)}) == ("done", 0))
    check("band search: near the top of band 0 runs band 1, then keeps the nearer mid-reach",
          band_pick({0: (4.55e9, 5.03e9)}) == ("run", 1)
          and band_pick({0: (4.55e9, 5.03e9), 1: (4.75e9, 5.23e9)}) == ("done", 1))
    check("band search: near the bottom of band 1 runs band 0 (order of the bands run kept)",
          band_pick({1: (4.97e9, 5.45e9)}) == ("run", 0)
          and band_pick({1: (4.97e9, 5.45e9), 0: (4.77e9, 5.25e9)}) == ("done", 0))
    try:
        band_pick({15: (4.0e9, 4.4e9)})
        check("band search: no band reaching 5 GHz fails", False)
    except BenchError:
        check("band search: no band reaching 5 GHz fails", True)
    try:
        band_pick({3: (4.0e9, 4.5e9), 4: (5.1e9, 5.5e9)})
        check("band search: a gap between the bands run fails", False)
    except BenchError:
        check("band search: a gap between the bands run fails", True)
    # parameter files for the three readers
    import tempfile
    full = {k: ([0.5] * n if n > 1 else 0.5) for k, n in KEYS}
    full["corner"], full["params_format"], full["dac_ring_band"] = "tt", 2, 9
    full["dac_ring_codes"] = list(CARRY_CODES)
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "p.txt")

        def writes(P, need):
            try:
                write_params(path, P, ["t"], None, need)
                with open(path) as f:
                    return f.read()
            except BenchError:
                return None
        bench = {k: v for k, v in full.items() if k not in BENCH_SKIPS}
        check("parameter file: every key for the logic bench", (writes(full, "all") or "").count(" = ") == len(KEYS))
        check("parameter file: the bench's leaves out push, drift, sigma",
              (writes(bench, "bench") or "push").find("push_hz_per_v") < 0 and writes(bench, "all") is None)
        step = {k: full[k] for k in STEP_KEYS}
        step["ring_f0_hz"] = [None] * 9 + [5e9] + [None] * 6
        txt = writes(step, "step") or ""
        check("parameter file: a step file writes '-' for a band not run, no format key",
              "ring_f0_hz = - - - - - - - - - 5e+09 - -" in txt and "params_format" not in txt)
        check("parameter file: '-' outside a step file's band keys fails",
              writes(dict(step, r_ohm=None), "step") is None and writes(dict(full, ring_f0_hz=step["ring_f0_hz"]), "all") is None)
        check("parameter file: a step file with a key it can't hold fails", writes(dict(step, ring_fc_hz=1.0), "step") is None)
    # element values
    m = EXPR.match("{2k*rfac}")
    check("value {2k*rfac}", m and float(m.group(1)) * SCALE[m.group(2)] == 2000.0)
    check("value {150f*cfac}", EXPR.match("{150f*cfac}").group(2) == "f")
    log("selftest: %d failed" % len(fails))
    return 1 if fails else 0


def main(argv):
    if argv[1:] == ["--selftest"]:
        return selftest()
    try:
        env = LB.Env()
        if len(argv) == 3 and argv[1] == "--write-params":
            P, fig, notes = measure(env, full=True)
            write_params(argv[2], P, title(env, "`python3 benches/model.py --write-params %s` with "
                                                "the SIGNOFF_* variables of corner %s as signoff "
                                                "sets them" % (argv[2], env.corner)), notes)
            for k, v in fig.items():
                log("%s = %.6g" % (k, v))
            return 0
        if len(argv) != 1:
            log("usage: model.py [--write-params OUT | --selftest]")
            return 2
        figs, _ = measure_and_run(env)
    except BenchError as e:
        log("failed: %s" % e)
        return 1
    print_figures(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
