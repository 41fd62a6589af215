#!/usr/bin/env python3
"""Ring bench: the oscillator core (ring + DAC + bias) on transistors at one corner and wire setting.

The deck is benches/ring.sp, a plain ngspice deck. Before each run this script writes ring_run.sp
in the run folder, which the deck includes: the corner's header (or a copy with the supply or the
temperature moved), the netlist, the band bits, the DAC bits, iint's start vi0, vprop's feed
through the pump's resistor (from vbref, or from a set voltage), the band pins' block and the
.tran line. Each band pin is driven by a kit INVx1 on vdd
whose input sits at the rail that gives the bit, with 0.5 fF*wire*cfac on the pin, as the logic
drives it; the tied block puts the pins at the rails. ck and ckb are each loaded by an inverter
like the next stage's input (4+4 fins, ~1 fF; the divide-by-2 presents 7 fins) and 0.5 fF*wire*cfac
of wire; vprop is fed from vbref through the pump's resistor (2 kohm*rfac) with the pump's ripple
capacitor (150 fF*cfac); the DAC's bits are tied to the rails.

Runs (73 or 74 a setting, one ngspice at a time):
- band 0 at DAC 0 once to find iint's start there, then every band at DAC code 0 and 255 (32
  runs): f_low_ghz, f_high_ghz, overlap_pct, margins;
- the band and code nearest 5.0 GHz, with driven pins and with tied pins from the same state and on
  the same time grid: band_pin_move_pct, the driven frequency against the tied one in % of the
  tied one (design review H2); ring current, duty, vbref, the bias probe;
- vprop moved through the pump's resistor to vbref +-10 mV (Kvp) and +-0.1 V (the +-Icp/2 trim
  chord), four runs;
- the corner's header with the supply moved 35 mV inside the specification's range (0.665-0.735 V)
  on each side that has room (tt both ways, ss upward, ff downward) and with the temperature moved
  10 C inside -40..125 C, same band and code: push_up_mhz_per_mv, push_dn_mhz_per_mv and
  drift_mhz_per_c are the frequency's slopes over those steps (push_mhz_per_mv is the larger in
  size, with its sign), drift_lsb_per_c the drift over the band's mean DAC LSB there, and
  track_up_c, track_dn_c how far the die may warm or cool before the code that holds 5 GHz reaches
  a DAC rail (linear in both);
- the carries (design review H1): at the 5 GHz point's band, each thermometer carry 16k-1 -> 16k
  (k = 1..15) and a step of the LSB alone (136 -> 137, dac_step_ctrl_lsb) as a pair of runs from
  the same state (same .ic and iint start, same stop time and time grid). A step is
  f(16k) - f(16k-1) in LSB of the band's mean step (f(255) - f(0))/255; dac_step_max_lsb and
  dac_step_min_lsb are the largest and smallest of the 15, dac_mid_step_lsb the 127 -> 128 one.
  Each run starts at its own code's operating point: a code stepped inside one transient leaves
  a tail of its step on the ring for about a nanosecond while the DAC's steered nodes settle, so
  the pair measures the static step that the rows hold.

Frequency: the ring is kicked by .ic (iint started near its mean, from the runs before, so that
nbias and vprop get no kick); the kick decays by about half a period on the DAC's output
capacitor and iint, by a part that depends on the code over about four. SKIP = 4 rising edges of
ck are dropped, then NPER = 2 periods are measured in the bands' runs and NPER_PAIR = 4 at the
5 GHz point and in the carries (their Kvp, chord, pushing and drift runs use f5's window, so that
their kick cancels against its), from ck's rising crossings at vdd/2, linearly interpolated, and
likewise from ck's falling crossings and ckb's rising and falling ones (N + 1 of each kind, one a
period, up to the window's last rising edge of ck): the period is the mean of the four, and a
step (the carries, the pins) the mean of the four steps.
The kinds fall at different phases of the time grid, whose error moves a crossing by tens of fs
at 3 ps steps and does not average out over a few periods: dac_step_err_lsb, the measurement's
own error, is the largest standard error of a step over its four kinds, over the 16 pairs.
Max step: 54 steps a period at the run's expected frequency in the bands, 60 at the 5 GHz point
and in the carries; >= 50 steps a measured period is checked. A run lasts 0.9 + SKIP + N periods
at 0.985 of its expected frequency (the bands' from the bands before it, the carries' from the
straight line through the band's ends); a run whose ring comes out slower is rerun once, set up
from what it showed.
Ring current: the ring's own supply, averaged over the measured periods. ibias_ua is the current
of an nmos_lvt nfin=2 l=42n mirror of nbias at vds = vdd/2 at the 5 GHz point; margin_low_pct and
margin_high_pct are how far band 0 at DAC 0 lies under 3.75 GHz and band 15 at DAC 255 above
5.0 GHz, in % of those limits; leg_drain_v is the mean drain voltage of the largest band leg (band
bit 3) at band 15, DAC 255, where the legs sit lowest.
A run that stops (ngspice's "timestep too small", an error line) fails the bench.

Prints only 'name = number' figures on stdout; the log goes to stderr, with each run's time points
and the bench's ngspice CPU. Exits non-zero when a run fails or a measurement is missing, before
printing any figure.
Environment (from signoff): SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, PDK_ROOT.
ngspice runs through benches/luce_bench.py, which voids a run on any error line of its log.
`python3 benches/ring.py --selftest` checks the measurements on signals with known answers.
"""
import math
import os
import re
import resource
import sys

import luce_bench as LB
from luce_bench import BenchError

SKIP = 4              # rising edges of ck dropped after the kick
NPER = 2              # periods measured in the bands' runs
NPER_PAIR = 4         # periods measured at the 5 GHz point (Kvp, chord, pushing, drift, the
                      # band pins) and in the carries, whose step is 3e-4 of the frequency
STEPS = 54            # time steps a period at the run's expected frequency (>= 50 are checked)
STEPS_5G = 60         # the same at the 5 GHz point and in the carries
F_MARGIN = 0.985      # a run lasts for its periods at this share of its expected frequency
FIRST_EDGE = 0.9      # periods from the kick to ck's first rising crossing, at most
F_TARGET = 5.0        # GHz: the half-rate clock at ratio 16
DV_KVP = 0.010        # V: vprop step each side for Kvp
DV_CHORD = 0.100      # V: vprop step each side for the trim chord
DV_PUSH = 0.035       # V: supply step for pushing, inside the supply range
DT_DRIFT = 10.0       # C: temperature step for drift, inside the temperature range
VDD_RANGE = (0.665, 0.735)   # V: the specification's supply, 0.7 V +-5 %
TEMP_RANGE = (-40.0, 125.0)  # C: the specification's temperature range
F_LOW_MAX = 3.75      # GHz: band 0 at DAC 0 must reach down to it (row range_low)
F_HIGH_MIN = 5.0      # GHz: band 15 at DAC 255 must reach up to it (row range_high)
CARRIES = [(16 * k - 1, 16 * k) for k in range(1, 16)]   # the thermometer carries 15->16 .. 239->240
MID_CARRY = (127, 128)                                   # the largest one, as dac_mid_step_lsb
CONTROL = (136, 137)  # a step of the LSB alone, run the same way: the ring's own 1-LSB step
DECK_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ring.sp")
RUN_FILE = "ring_run.sp"     # what the deck includes: written before each run
DATA_FILE = "ring.dat"       # what the deck writes


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def read_deck(path=DECK_FILE):
    with open(path) as f:
        return f.read()


DECK = read_deck()    # the plain deck; benches/doe.py adds mismatch to its load inverters


class ShortRun(BenchError):
    """The ring ran, but slower or faster than the run was set up for: f_seen [GHz] to rerun at,
    and f_step [GHz], if given, the frequency that sets the rerun's step."""
    def __init__(self, msg, f_seen, f_step=None):
        super().__init__(msg)
        self.f_seen = f_seen
        self.f_step = f_step


# --- measurements (pure functions, tested by --selftest) --------------------------------------

def check_samples(t, v):
    """Samples a measurement may use: as many times as values, all finite, time never backwards."""
    if len(t) != len(v):
        raise BenchError("%d times, %d values" % (len(t), len(v)))
    for k in range(len(t)):
        if not (math.isfinite(t[k]) and math.isfinite(v[k])):
            raise BenchError("non-finite sample at index %d" % k)
        if k and t[k] < t[k - 1]:
            raise BenchError("time runs backwards at index %d" % k)


def crossings(t, v, level):
    """Rising and falling crossings of v through level, linearly interpolated."""
    check_samples(t, v)
    rise, fall = [], []
    for k in range(1, len(t)):
        v0, v1 = v[k - 1], v[k]
        if v0 < level <= v1 or v0 >= level > v1:
            tc = t[k - 1] + (level - v0) * (t[k] - t[k - 1]) / (v1 - v0)
            (rise if v1 > v0 else fall).append(tc)
    return rise, fall


def mean_over(t, y, ta, tb):
    """Time average of the piecewise-linear y(t) over [ta, tb]."""
    check_samples(t, y)
    if not (t[0] <= ta < tb <= t[-1]):
        raise BenchError("averaging window %.4g-%.4g s outside the data" % (ta, tb))
    acc = 0.0
    for k in range(1, len(t)):
        lo, hi = max(t[k - 1], ta), min(t[k], tb)
        if hi <= lo:
            continue
        s = (y[k] - y[k - 1]) / (t[k] - t[k - 1])
        ylo = y[k - 1] + s * (lo - t[k - 1])
        yhi = y[k - 1] + s * (hi - t[k - 1])
        acc += (ylo + yhi) / 2 * (hi - lo)
    return acc / (tb - ta)


EDGES = ("ck_rise", "ck_fall", "ckb_rise", "ckb_fall")   # the crossings that time the ring


def measure(t, v, level, skip=SKIP, nper=NPER, vb=None):
    """Period, duty and window of the clock v(t) (ck), and of its neighbour vb(t) (ckb, one stage
    later) if given: nper periods after skip rising edges of v. The window runs from v's rising
    edge rise[skip] to rise[skip + nper]; each kind of crossing (v rising, v falling, vb rising,
    vb falling) gives a period from its nper + 1 crossings after rise[skip - 1] up to the
    window's end, one a period. Returns a dict: periods (kind -> s), period (their mean), duty
    (%, v high over the window), ta, tb, rise (v's rising crossings of the window). Raises
    ShortRun when the clock runs but too few edges came, BenchError when it does not run or a
    period holds other than one crossing of a kind."""
    if skip < 1:
        raise BenchError("skip %d: the crossings count from a rising edge before the window"
                         % skip)
    rise, fall = crossings(t, v, level)
    need = skip + nper + 1
    if len(rise) < need:
        msg = "%d rising edges, %d needed" % (len(rise), need)
        if len(rise) >= 3:                           # runs: its periods after the first
            f_seen = 1e-9 * (len(rise) - 2) / (rise[-1] - rise[1])
            raise ShortRun(msg, 0.9 * f_seen)
        raise BenchError(msg)
    ta, tb = rise[skip], rise[skip + nper]
    kinds = [("ck_rise", rise), ("ck_fall", fall)]
    if vb is not None:
        rb, fb = crossings(t, vb, level)
        kinds += [("ckb_rise", rb), ("ckb_fall", fb)]
    periods = {}
    for name, edges in kinds:
        picked = []
        for k in range(skip, skip + nper + 1):
            e = [x for x in edges if rise[k - 1] < x <= rise[k]]
            if len(e) != 1:
                raise BenchError("%d %s crossings in period %d" % (len(e), name, k - 1))
            picked.append(e[0])
        periods[name] = (picked[-1] - picked[0]) / nper
    high = 0.0
    for k in range(skip, skip + nper):
        fl = [x for x in fall if rise[k] < x < rise[k + 1]]
        if len(fl) != 1:
            raise BenchError("%d falling edges in period %d" % (len(fl), k))
        high += fl[0] - rise[k]
    return dict(periods=periods, period=sum(periods.values()) / len(periods),
                duty=100 * high / (tb - ta), ta=ta, tb=tb, rise=rise[skip:skip + nper + 1])


def least_overlap(f0, f255):
    """Least overlap of adjacent bands as a share of the band step, in %:
    min over k of (f_k(255) - f_k+1(0)) / (f_k+1(0) - f_k(0))."""
    if len(f0) != len(f255) or len(f0) < 2:
        raise BenchError("band lists of lengths %d and %d" % (len(f0), len(f255)))
    worst = None
    for k in range(len(f0) - 1):
        step = f0[k + 1] - f0[k]
        if step <= 0:
            raise BenchError("band %d at DAC 0 is not above band %d" % (k + 1, k))
        o = 100 * (f255[k] - f0[k + 1]) / step
        worst = o if worst is None else min(worst, o)
    return worst


def push_steps(vdd, dv=DV_PUSH, lo=VDD_RANGE[0], hi=VDD_RANGE[1]):
    """Signed supply steps of size dv that stay inside [lo, hi] from vdd: upward first."""
    eps = 1e-9
    if not lo - eps <= vdd <= hi + eps:
        raise BenchError("supply %.4g V outside %.4g-%.4g V" % (vdd, lo, hi))
    steps = [d for d in (dv, -dv) if lo - eps <= vdd + d <= hi + eps]
    if not steps:
        raise BenchError("no %.3g V step fits inside %.4g-%.4g V from %.4g V" % (dv, lo, hi, vdd))
    return steps


def drift_step(temp, dt=DT_DRIFT, lo=TEMP_RANGE[0], hi=TEMP_RANGE[1]):
    """The temperature step of size dt from temp that stays inside [lo, hi]: upward if it fits."""
    eps = 1e-9
    if not lo - eps <= temp <= hi + eps:
        raise BenchError("temperature %.4g C outside %.4g..%.4g C" % (temp, lo, hi))
    if temp + dt <= hi + eps:
        return dt
    if temp - dt >= lo - eps:
        return -dt
    raise BenchError("no %.3g C step fits inside %.4g..%.4g C" % (dt, lo, hi))


def margins(f_low, f_high, lo_max=F_LOW_MAX, hi_min=F_HIGH_MIN):
    """Range margins in %: band 0's distance under lo_max and band 15's above hi_min, each in %
    of its limit; negative when missed."""
    return 100 * (lo_max - f_low) / lo_max, 100 * (f_high - hi_min) / hi_min


def tracking(code, lsb_per_c, ncode=256):
    """How far (C) the die may warm and cool before the code that holds the frequency reaches a
    DAC rail: the code moves against the drift, so warming runs it towards 0 when the drift is
    positive. Returns (track_up_c, track_dn_c)."""
    if lsb_per_c == 0 or not math.isfinite(lsb_per_c):
        raise BenchError("no temperature drift measured")
    if not 0 <= code <= ncode - 1:
        raise BenchError("code %d outside 0..%d" % (code, ncode - 1))
    room_dn, room_up = code, ncode - 1 - code           # LSBs to code 0 and to the top code
    if lsb_per_c > 0:
        return room_dn / lsb_per_c, room_up / lsb_per_c
    return room_up / -lsb_per_c, room_dn / -lsb_per_c


def band_lsb_mhz(f0, f255, ncode=256):
    """The band's mean DAC step in MHz from its ends in GHz: (f(255) - f(0))/255."""
    if not f255 > f0:
        raise BenchError("band's top %.6g GHz not above its bottom %.6g GHz" % (f255, f0))
    return 1e3 * (f255 - f0) / (ncode - 1)


def step_lsb(f_lo, f_hi, lsb_mhz):
    """A code step in LSB of the band's mean step: f at the higher code less f at the lower
    one (GHz), over lsb_mhz."""
    if not lsb_mhz > 0:
        raise BenchError("mean step %.6g MHz" % lsb_mhz)
    return 1e3 * (f_hi - f_lo) / lsb_mhz


def pair_step(lo, hi, lsb_mhz):
    """A step between two runs of a pair, in LSB of lsb_mhz: the step that each kind of crossing
    gives (the kinds sample the time grid at different phases), their mean, and the mean's
    standard error (their sample deviation over the square root of their count), the
    measurement's own error. lo, hi: dicts with 'fk', kind -> frequency (GHz), the same kinds."""
    if sorted(lo["fk"]) != sorted(hi["fk"]) or len(lo["fk"]) < 2:
        raise BenchError("pair with kinds %s and %s" % (sorted(lo["fk"]), sorted(hi["fk"])))
    st = [step_lsb(lo["fk"][k], hi["fk"][k], lsb_mhz) for k in sorted(lo["fk"])]
    n = len(st)
    mean = sum(st) / n
    sd = math.sqrt(sum((x - mean) ** 2 for x in st) / (n - 1))
    return mean, sd / math.sqrt(n), dict(zip(sorted(lo["fk"]), st))


def run_plan(f_est, nper, skip=SKIP, steps=STEPS, margin=F_MARGIN, f_step=None,
             first=FIRST_EDGE):
    """Stop time and longest step (s) of a run expected at f_est GHz: the first rising edge comes
    within first periods of the kick, then skip + nper periods, all at margin * f_est (a ring
    slower than that is rerun); steps a period at f_step (f_est unless given)."""
    if not f_est > 0 or (f_step is not None and not f_step > 0):
        raise BenchError("expected frequency %.6g GHz (steps at %s)" % (f_est, f_step))
    tstop = (skip + nper + first) / (margin * f_est * 1e9)
    tmax = 1 / (steps * (f_step or f_est) * 1e9)
    return tstop, tmax


def band_guess(f0, f255, first=(2.3, 2.7)):
    """Expected frequencies (GHz) of the next band at DAC 0 and 255 from the bands measured so
    far: the first band's from first; then the last band's bottom plus the smaller of its last two
    steps (so that one odd step, as a planted fault makes, does not set up the next run; the step
    of band 0 to 1 taken as 6 % of band 0, the least over the corners), and its top as that
    bottom plus the last band's span."""
    if len(f0) != len(f255):
        raise BenchError("band lists of lengths %d and %d" % (len(f0), len(f255)))
    if not f0:
        return first
    steps = [f0[i + 1] - f0[i] for i in range(max(0, len(f0) - 3), len(f0) - 1)]
    step = min(steps) if steps else 0.06 * f0[-1]
    g0 = f0[-1] + step
    return g0, g0 + (f255[-1] - f0[-1])


def pin_move_pct(f_driven, f_tied):
    """The frequency with driven band pins against tied pins, in % of the tied one."""
    if not f_tied > 0:
        raise BenchError("tied-pin frequency %.6g GHz" % f_tied)
    return 100 * (f_driven - f_tied) / f_tied


def read_wrdata(path, ncols):
    """ngspice wrdata text: (x, y) pairs for each vector; returns t and the y columns."""
    t, cols = [], [[] for _ in range(ncols)]
    with open(path) as f:
        for line in f:
            c = line.split()
            if not c:
                continue
            try:
                v = [float(x) for x in c]
            except ValueError:
                raise BenchError("%s: unparsed line %r" % (path, line[:80]))
            if not all(math.isfinite(x) for x in v):
                raise BenchError("%s: non-finite value in %r" % (path, line[:80]))
            if len(v) != 2 * ncols:
                raise BenchError("%s: line with %d columns, %d expected" % (path, len(v), 2 * ncols))
            if t and v[0] < t[-1]:
                raise BenchError("%s: time runs backwards at %.6g s" % (path, v[0]))
            t.append(v[0])
            for j in range(ncols):
                cols[j].append(v[2 * j + 1])
    if len(t) < 2:
        raise BenchError("%s: no data" % path)
    return t, cols


# --- the bench ---------------------------------------------------------------------------------

KIT_INV = "INVx1_ASAP7_75t_R"   # the logic's band-pin driver (pins VSS VDD A Y)


def bit_list(code, n):
    """The bits of code, LSB first."""
    if not 0 <= code < (1 << n):
        raise BenchError("code %d outside 0..%d" % (code, (1 << n) - 1))
    return [(code >> i) & 1 for i in range(n)]


def pin_block(band, driven):
    """The band pins' lines of the run file. Driven: each pin from a kit INVx1 on vdd whose input
    sits at the rail that gives the bit (band bit high = input low = leg on), 0.5 fF*wire*cfac on
    the pin as on every net between blocks, the pin's .ic at its level; tied: the pins at the
    rails."""
    b = bit_list(band, 4)
    if not driven:
        return ["* band pins tied to the rails"] + [
            "vbt%d b%d 0 {b%d*vdd}" % (k, k, k) for k in range(4)]
    lines = ["* band pins driven by kit inverters, as the logic drives them"]
    for k in range(4):
        lines += ["vbin%d bin%d 0 {(1-b%d)*vdd}" % (k, k, k),
                  "xbdrv%d 0 vdd bin%d b%d %s" % (k, k, k, KIT_INV),
                  "cwb%d b%d 0 {cwire*wire*cfac}" % (k, k)]
    lines.append(".ic " + " ".join("v(b%d)={b%d*vdd}" % (k, k) for k in range(4)))
    return lines


def vprop_block(vprop_v):
    """vprop's feed through the pump's resistor: from vbref, or from a source at vprop_v (V).
    (An offset source between vbref and the resistor made gmin stepping meet a singular matrix at
    vprop and a bias node: ss at -30 C with the planted band-leg fault.)"""
    if vprop_v is None:
        return ["rprop vbref vprop {rpump*rfac}"]
    return ["vpset vpset 0 %.6f" % vprop_v, "rprop vpset vprop {rpump*rfac}"]


def run_file(name, header, netlist, kit, band, code, vi0, vprop_v, driven, tstop, tmax):
    """The text of ring_run.sp: what benches/ring.sp includes for one run."""
    b, d = bit_list(band, 4), bit_list(code, 8)
    lines = ["* ring bench run %s (written by benches/ring.py): band %d, DAC code %d, vprop from "
             "%s, band pins %s"
             % (name, band, code, "vbref" if vprop_v is None else "%.4f V" % vprop_v,
                "driven" if driven else "tied"),
             ".include %s" % header,
             ".include %s" % netlist,
             ".include %s" % kit,
             ".param " + " ".join("b%d=%d" % (k, x) for k, x in enumerate(b)),
             ".param " + " ".join("d%d=%d" % (k, x) for k, x in enumerate(d)),
             ".param vi0=%.5f" % vi0]
    lines += vprop_block(vprop_v)
    lines += pin_block(band, driven)
    lines.append(".tran %.4gp %.5gn 0 %.4gp" % (tmax * 1e12, tstop * 1e9, tmax * 1e12))
    return "\n".join(lines) + "\n"


class Bench:
    """The deck's runs at one corner. By default the corner that signoff hands the bench; another
    bench (benches/doe.py) may give its own folder, header (with its vdd), netlist, deck (the text
    of benches/ring.sp, changed) and the number of measured periods of the bands."""

    def __init__(self, folder=None, header=None, netlist=None, vdd=None, deck=DECK, nper=NPER,
                 driven=True):
        env = LB.Env()
        self.dir = folder or env.dir
        self.header = header or env.header
        self.netlist = netlist or env.netlist
        self.vdd = env.vdd if vdd is None else vdd
        self.deck, self.nper, self.driven = deck, nper, driven
        self.points = 0
        LB.spiceinit(self.dir)
        self.kit = LB.kit_cells(self.dir, self.netlist, [KIT_INV])
        with open(self.header) as f:
            text = f.read()
        m = re.search(r"(?m)^\.temp\s+(\S+)\s*$", text)
        mv = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
        if not m or not mv:
            raise BenchError("header %s: no '.param vdd=' and '.temp' line" % self.header)
        if abs(float(mv.group(1)) - self.vdd) > 1e-9:
            raise BenchError("header's vdd %s differs from SIGNOFF_VDD %g"
                             % (mv.group(1), self.vdd))
        self.temp = float(m.group(1))

    def variant(self, name, dvdd=0.0, dtemp=0.0):
        """A copy of the corner's header with vdd and the temperature moved: (path, vdd, temp)."""
        return LB.header_variant(self.header, self.vdd, self.dir, name, dvdd, dtemp)

    def run(self, name, band, code, f_est, vi0, vprop_v=None, header=None, vdd=None, nper=None,
            driven=None, steps=STEPS, f_step=None):
        """One operating point; f_est [GHz] sets stop time and step (steps a period), vi0
        [V] is iint's start, vprop_v [V] vprop's source (vbref if None); header and vdd, if given,
        replace the corner's (a supply or temperature variant). Returns a dict: f (GHz, the
        mean period's), fk (kind of crossing -> GHz), ring_ma, vbref, duty, viint, ibias_ua,
        vleg (V), edges. One rerun, set up from
        what was seen, when the ring ran slower than expected; a run that stops fails. nper:
        measured periods (the bench's by default); driven: band pins from kit inverters (the
        bench's choice by default) or tied; f_step: the frequency that sets the step, when the
        run's may lie well above f_est (the first run)."""
        kw = dict(header=header or self.header, vdd=self.vdd if vdd is None else vdd,
                  nper=self.nper if nper is None else nper,
                  driven=self.driven if driven is None else driven, steps=steps)
        try:
            return self.run_once(name, band, code, f_est, vi0, vprop_v, f_step=f_step, **kw)
        except ShortRun as e:
            log("%s: %s; rerun at %.3g GHz%s" % (name, e, e.f_seen, "" if e.f_step is None
                                                  else ", steps set at %.3g GHz" % e.f_step))
            return self.run_once(name, band, code, e.f_seen, vi0, vprop_v, f_step=e.f_step,
                                 **kw)

    def run_once(self, name, band, code, f_est, vi0, vprop_v, header=None, vdd=None, nper=NPER,
                 driven=True, steps=STEPS, f_step=None):
        tstop, tmax = run_plan(f_est, nper, steps=steps, f_step=f_step)
        text = run_file(name, header, self.netlist, self.kit, band, code, vi0, vprop_v, driven,
                        tstop, tmax)
        for fn in (RUN_FILE, name + ".run"):            # the one the deck reads, and its record
            with open(os.path.join(self.dir, fn), "w") as f:
                f.write(text)
        dat = os.path.join(self.dir, DATA_FILE)
        if os.path.exists(dat):
            os.remove(dat)
        out = LB.run(self.dir, name, self.deck)
        if not os.path.exists(dat):
            raise BenchError("%s: no data written" % name)
        os.replace(dat, os.path.join(self.dir, name + ".dat"))
        use = LB.rusage(out)
        self.points += use["points"]
        t, (ck, ckb, iv, vb, vi, ib, vl) = read_wrdata(os.path.join(self.dir, name + ".dat"), 7)
        if t[-1] < 0.99 * tstop:
            raise BenchError("%s: transient stopped at %.4g s of %.4g s" % (name, t[-1], tstop))
        try:
            m = measure(t, ck, vdd / 2, nper=nper, vb=ckb)
        except ShortRun:
            raise
        except BenchError as e:
            raise BenchError("%s: ck: %s" % (name, e))
        if m["period"] < 50 * tmax:                  # faster than expected: finer steps, and
            raise ShortRun("period %.4g ps under 50 steps of %.3g ps"   # time for a ring that
                           % (m["period"] * 1e12, tmax * 1e12),        # this run's kick sped
                           0.9e-9 / m["period"], 1e-9 / m["period"])   # up
        ta, tb = m["ta"], m["tb"]
        r = dict(f=1e-9 / m["period"], fk={k: 1e-9 / p for k, p in m["periods"].items()},
                 duty=m["duty"],
                 ring_ma=-1e3 * mean_over(t, iv, ta, tb), vbref=mean_over(t, vb, ta, tb),
                 viint=mean_over(t, vi, ta, tb), ibias_ua=-1e6 * mean_over(t, ib, ta, tb),
                 vleg=mean_over(t, vl, ta, tb), edges=m["rise"])
        spread = 1e6 * (max(r["fk"].values()) - min(r["fk"].values())) / r["f"]
        log("%-10s band %2d code %3d vprop %-7s f = %.6f GHz (kinds within %.0f ppm)  ring %.3f "
            "mA  vbref %.4f V  iint %.3f V  ibias %.2f uA  duty %.1f %%  (%d periods, pins %s, %d "
            "points, %.2f s)"
            % (name, band, code, "vbref" if vprop_v is None else "%.4f" % vprop_v, r["f"],
               spread, r["ring_ma"], r["vbref"], r["viint"],
               r["ibias_ua"], r["duty"], nper, "driven" if driven else "tied", use["points"],
               use["cpu_s"]))
        return r

    def bands(self, quiet=False):
        """Every band at DAC code 0 and 255 (32 runs, each set up for the frequency and started
        at the iint that the bands before it give): lists f0, f255 (GHz), v0, v255 (iint, V),
        and the largest leg's drain at band 15, DAC 255."""
        f0, f255, v0, v255 = [], [], [], []
        # band 0 at DAC 0 once first to find iint there (0.37 V at tt), from which every run
        # starts: a start 70 mV off slowed the first periods by several 0.1 %
        g0, _ = band_guess(f0, f255)
        if not quiet:
            log("band 0 at DAC 0: iint's start")
        w = self.run("b00_start", 0, 0, g0, 0.35, nper=1, f_step=1.3 * g0)  # 2.3-3.0 GHz over
        vi = w["viint"]                                                   # corners, crossings
        for k in range(16):
            if not quiet:
                log("band %d at DAC 0 and 255" % k)
            g0, g255 = band_guess(f0, f255)
            ra = self.run("b%02d_d000" % k, k, 0, w["f"] if not f0 else g0, vi)
            g255 = ra["f"] + (f255[-1] - f0[-1]) if f0 else 1.15 * ra["f"]
            # iint falls 11-19 mV from DAC 0 to 255 (ring bench, tt, ss, ff)
            vb = ra["viint"] + (v255[-1] - v0[-1] if f0 else -0.014)
            rb = self.run("b%02d_d255" % k, k, 255, g255, vb)
            vi = rb["viint"]
            f0.append(ra["f"])
            f255.append(rb["f"])
            v0.append(ra["viint"])
            v255.append(rb["viint"])
        return f0, f255, v0, v255, rb["vleg"]        # band 15, DAC 255: the legs sit lowest


def main():
    b = Bench()
    f0, f255, v0, v255, vleg = b.bands()
    figs = []
    for k in range(16):
        figs.append(("f_b%02d_d000_ghz" % k, f0[k]))
        figs.append(("f_b%02d_d255_ghz" % k, f255[k]))
    overlap = least_overlap(f0, f255)

    # the band whose DAC range holds 5 GHz nearest its middle (else the nearest range), and the
    # code that a straight line through its two ends gives
    def miss(k):
        lo, hi = f0[k], f255[k]
        if lo <= F_TARGET <= hi:
            return abs((F_TARGET - lo) / (hi - lo) - 0.5)
        return 1 + min(abs(F_TARGET - lo), abs(F_TARGET - hi))
    b5 = min(range(16), key=miss)
    c5 = max(0, min(255, round(255 * (F_TARGET - f0[b5]) / (f255[b5] - f0[b5]))))
    lsb = band_lsb_mhz(f0[b5], f255[b5])

    def on_line(code):
        """The band's frequency and iint at code, on the straight line through its ends."""
        x = code / 255
        return f0[b5] + x * (f255[b5] - f0[b5]), v0[b5] + x * (v255[b5] - v0[b5])

    # the 5 GHz point with driven and with tied pins, from the same state on the same grid
    log("the 5 GHz point: band %d, code %d; band pins driven and tied" % (b5, c5))
    fe, ve = on_line(c5)
    pair = dict(nper=NPER_PAIR, steps=STEPS_5G)
    r5 = b.run("at5g", b5, c5, fe, ve, **pair)
    rt = b.run("at5g_tied", b5, c5, fe, ve, driven=False, **pair)
    f5, viint, vbref = r5["f"], r5["viint"], r5["vbref"]
    pin_move = pin_move_pct(f5, rt["f"])
    log("band pins: %.6f GHz driven, %.6f GHz tied: %+.4f %% (kinds %s)"
        % (f5, rt["f"], pin_move, " ".join("%+.4f" % pin_move_pct(r5["fk"][k], rt["fk"][k])
                                           for k in sorted(r5["fk"]))))

    # the thermometer carries and the LSB alone: each pair from the same .ic and iint start, the
    # same stop time and grid, set from the line through the band's ends at the lower code
    log("carries at band %d (mean step %.4f MHz), %d periods a run" % (b5, lsb, NPER_PAIR))
    steps, errs = {}, []
    for lo, hi in CARRIES + [CONTROL]:
        fe, ve = on_line(lo)
        ra = b.run("cy_d%03d" % lo, b5, lo, fe, ve, **pair)
        rb = b.run("cy_d%03d" % hi, b5, hi, fe, ve, **pair)
        st, err, kinds = pair_step(ra, rb, lsb)
        errs.append(err)
        log("step %3d -> %3d: %+.5f MHz = %.3f +- %.3f LSB (%s)%s"
            % (lo, hi, 1e3 * (rb["f"] - ra["f"]), st, err,
               ", ".join("%s %.3f" % kv for kv in sorted(kinds.items())),
               "  [control: LSB alone]" if (lo, hi) == CONTROL else ""))
        steps[(lo, hi)] = st
    carry = [steps[p] for p in CARRIES]
    log("carry steps (LSB): " + " ".join("%.3f" % x for x in carry))
    log("measurement: largest standard error of a step over its four kinds of crossing = %.4f LSB"
        % max(errs))

    # Kvp and the trim chord: vprop moved through the pump's resistor
    aux = pair                                # the same window as f5's, so its kick cancels
    # iint starts 0.12 V a volt of vprop lower (ring bench, tt, band 10: faster, the ring draws
    # iint down), so that the kick stays the same as f5's
    kp = b.run("kvp_p", b5, c5, 1.01 * f5, viint - 0.12 * DV_KVP, vbref + DV_KVP, **aux)["f"]
    km = b.run("kvp_m", b5, c5, 0.98 * f5, viint + 0.12 * DV_KVP, vbref - DV_KVP, **aux)["f"]
    cp = b.run("chord_p", b5, c5, 1.05 * f5, viint - 0.12 * DV_CHORD, vbref + DV_CHORD,
               **aux)["f"]
    cm = b.run("chord_m", b5, c5, 0.9 * f5, viint + 0.12 * DV_CHORD, vbref - DV_CHORD,
               **aux)["f"]

    # supply pushing inside the supply range, each side that has room; vprop from vbref as above
    push = {}
    for dv in push_steps(b.vdd):
        side = "up" if dv > 0 else "dn"
        log("supply pushing: vdd %+.0f mV" % (1e3 * dv))
        hp, vp, _ = b.variant("push_" + side, dvdd=dv)
        fpush = b.run("push_" + side, b5, c5, 0.95 * f5, viint + 0.9 * dv, header=hp, vdd=vp,
                      **aux)["f"]                     # iint follows the supply (0.9 V/V:
                                                      # ring bench, tt, band 10)
        push[side] = (fpush - f5) / dv                    # GHz/V = MHz/mV
        log("push_%s: %.4f GHz at vdd %.4f V" % (side, fpush, vp))
    worst = max(push.values(), key=abs)

    # temperature drift inside the temperature range
    dt = drift_step(b.temp)
    log("temperature drift: %+.0f C" % dt)
    ht, _, temp2 = b.variant("drift", dtemp=dt)
    fdrift = b.run("drift", b5, c5, 0.95 * f5, viint, header=ht, **aux)["f"]
    drift = 1e3 * (fdrift - f5) / dt                      # MHz/C
    lsb_c = drift / lsb                                   # LSB/C
    track_up, track_dn = tracking(c5, lsb_c)
    log("drift: %.4f GHz at %.1f C" % (fdrift, temp2))
    m_low, m_high = margins(f0[0], f255[15])
    figs += [
        ("f_low_ghz", f0[0]),
        ("f_high_ghz", f255[15]),
        ("margin_low_pct", m_low),
        ("margin_high_pct", m_high),
        ("overlap_pct", overlap),
        ("kvp_ghz_v", (kp - km) / (2 * DV_KVP)),
        ("chord_ghz_v", (cp - cm) / (2 * DV_CHORD)),
        ("dac_lsb_mhz", lsb),
        ("dac_mid_step_lsb", steps[MID_CARRY]),
        ("dac_step_max_lsb", max(carry)),
        ("dac_step_min_lsb", min(carry)),
        ("dac_step_err_lsb", max(errs)),
        ("dac_step_ctrl_lsb", steps[CONTROL]),
        ("band_pin_move_pct", pin_move),
        ("ring_ma", r5["ring_ma"]),
        ("ibias_ua", r5["ibias_ua"]),
        ("band_5g", b5),
        ("code_5g", c5),
        ("f_5g_ghz", f5),
        ("ck_duty_pct", r5["duty"]),
        ("vbref_v", vbref),
        ("viint_5g_v", viint),
        ("leg_drain_v", vleg),
    ]
    figs += [("push_%s_mhz_per_mv" % side, push[side]) for side in ("up", "dn") if side in push]
    figs += [
        ("push_mhz_per_mv", worst),
        ("drift_mhz_per_c", drift),
        ("drift_lsb_per_c", lsb_c),
        ("track_up_c", track_up),
        ("track_dn_c", track_dn),
    ]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log("ngspice CPU: %.1f s, %d time points" % (cpu.ru_utime + cpu.ru_stime, b.points))
    for k, v in figs:
        print("%s = %.6g" % (k, v))


# --- self-test of the measurements ----------------------------------------------------------------

def selftest():
    """Known answers: a trapezoid clock of 200 ps, 40 % high, 20 ps edges, from 0 to 0.7 V,
    sampled every 3 ps from an offset of 37.41 ps, so that every crossing falls between two
    samples, at a fraction of the step that changes from period to period (200/3 is no integer);
    both samples lie on the linear edge, so the interpolated crossings are exact: the first rise
    at 172.59 ps and the first fall at 52.59 ps, to 0.1 fs. A factor in the interpolation moves
    them by up to a step, and rise and fall swapped trade them. Its inverse must read 60 %; a 2x
    slower one must read half the frequency; too few edges and a flat line must fail; the least
    overlap is found in either order; garbled, non-finite, short and time-reversed data must
    fail."""
    fails = []

    def SelfRaises(fn):
        try:
            fn()
        except BenchError:
            return True
        return False

    def check(name, ok):
        if not ok:
            fails.append(name)
        log("selftest %-40s %s" % (name, "ok" if ok else "FAIL"))

    def edge_clock(rises, falls, edge, n, dt=3e-12):
        """A clock from 0 to 0.7 V with linear edges of length edge starting at the given times."""
        t, v = [], []
        for i in range(n):
            x = i * dt
            y = 0.0
            for r, f in zip(rises, falls):
                if r <= x < f:
                    y = min(1.0, (x - r) / edge)
                elif f <= x < f + edge:
                    y = 1.0 - (x - f) / edge
            t.append(x)
            v.append(0.7 * y)
        return t, v

    def clock(period, high, edge, n, invert=False, dt=3e-12, off=37.41e-12):
        t, v = [], []
        for i in range(n):
            x = i * dt
            ph = math.fmod(x + off, period)          # offset: edges off the sample grid
            if ph < edge:
                y = ph / edge
            elif ph < high:
                y = 1.0
            elif ph < high + edge:
                y = 1.0 - (ph - high) / edge
            else:
                y = 0.0
            t.append(x)
            v.append(0.7 * (1 - y if invert else y))
        return t, v

    t, v = clock(200e-12, 80e-12, 20e-12, 3000)          # mid-swing crossings 10 and 90 ps: 40 %
    rise, fall = crossings(t, v, 0.35)
    check("first rise 172.59 ps (between samples)", abs(rise[0] - 172.59e-12) < 1e-16)
    check("first fall 52.59 ps (between samples)", abs(fall[0] - 52.59e-12) < 1e-16)
    check("rise 11 at 2172.59 ps", abs(rise[10] - 2172.59e-12) < 1e-16)
    m = measure(t, v, 0.35, skip=3, nper=4, vb=[0.7 - x for x in v])
    ta, tb = m["ta"], m["tb"]
    check("period 200 ps, every kind of crossing", all(abs(p - 200e-12) < 1e-17
          for p in m["periods"].values()) and sorted(m["periods"]) == sorted(EDGES)
          and abs(m["period"] - 200e-12) < 1e-17)
    check("duty 40 %", abs(m["duty"] - 40.0) < 1e-6)
    check("window from rise 3 (772.59 ps) to rise 7", abs(ta - 772.59e-12) < 1e-16
          and abs(tb - 1572.59e-12) < 1e-16 and len(m["rise"]) == 5)
    check("ck alone: two kinds", sorted(measure(t, v, 0.35)["periods"]) == ["ck_fall", "ck_rise"])
    t, v = clock(200e-12, 80e-12, 20e-12, 3000, invert=True)
    check("inverted clock: duty 60 %", abs(measure(t, v, 0.35)["duty"] - 60.0) < 1e-6)
    t, v = clock(400e-12, 160e-12, 40e-12, 3000)
    check("2x slower: period 400 ps", abs(measure(t, v, 0.35)["period"] - 400e-12) < 1e-17)
    check("mean of the clock = 0.7*duty", abs(mean_over(t, v, ta, tb) - 0.7 * 0.40) < 1e-3)
    # falls that drift by k^2 ps in period k: the falling window (periods 2..6) reads
    # (36 - 4)/4 = 8 ps longer than the rising one; a window one period late would read 10
    rises = [100e-12 + 200e-12 * k for k in range(12)]
    falls = [r + 60e-12 + 1e-12 * k * k for k, r in enumerate(rises)]
    t, v = edge_clock(rises, falls, 20e-12, 3000)
    tb_, vb_ = edge_clock([r + 100e-12 for r in rises], [r + 150e-12 for r in rises], 20e-12, 3000)
    m = measure(t, v, 0.35, skip=3, nper=4, vb=vb_)
    p = m["periods"]
    check("falling window of drifting falls: 208 ps against 200 for the others",
          abs(p["ck_rise"] - 200e-12) < 1e-16 and abs(p["ck_fall"] - 208e-12) < 1e-16
          and abs(p["ckb_rise"] - 200e-12) < 1e-16 and abs(p["ckb_fall"] - 200e-12) < 1e-16
          and abs(m["period"] - 202e-12) < 1e-16)
    t2, v2 = edge_clock(rises, falls, 20e-12, 3000)
    vb_[400:] = [0.0] * (len(vb_) - 400)             # ckb stops at 1.2 ns, inside the window
    check("a neighbour that stops in the window fails",
          SelfRaises(lambda: measure(t2, v2, 0.35, skip=3, nper=4, vb=vb_)))
    check("duty of drifting falls: 60 ps + (9+16+25+36)/4 of 200",
          abs(m["duty"] - 100 * (60 + 21.5) / 200) < 1e-6)
    t, v = clock(200e-12, 80e-12, 20e-12, 500)           # 7 edges: runs, too short
    try:
        measure(t, v, 0.35, skip=3, nper=4)
        check("too few edges: ShortRun", False)
    except ShortRun as e:
        check("too few edges: ShortRun", 4.0 < e.f_seen < 5.0)
    try:
        measure([i * 1e-12 for i in range(3000)], [0.1] * 3000, 0.35)
        check("flat line fails", False)
    except ShortRun:
        check("flat line fails", False)
    except BenchError:
        check("flat line fails", True)
    f0 = [1.0, 2.0, 3.0, 4.0]
    check("least overlap 50 % (first of 50, 80, 60)",
          abs(least_overlap(f0, [2.5, 3.8, 4.6, 5.0]) - 50.0) < 1e-9)
    check("least overlap 50 % (last of 80, 60, 50)",
          abs(least_overlap(f0, [2.8, 3.6, 4.5, 5.0]) - 50.0) < 1e-9)
    try:
        least_overlap([1.0, 0.9], [1.2, 1.0])
        check("bands out of order fail", False)
    except BenchError:
        check("bands out of order fail", True)
    path = os.path.join(os.environ.get("TMPDIR", "/tmp"), "ring_selftest_%d.dat" % os.getpid())
    with open(path, "w") as f:
        f.write("0 0.1 0 0.2\n1e-12 0.2 1e-12 nan?\n")
    try:
        read_wrdata(path, 2)
        check("garbled data fails", False)
    except BenchError:
        check("garbled data fails", True)
    with open(path, "w") as f:
        f.write("0 0.1 0 0.2\n1e-12 0.2 1e-12 nan\n")
    try:
        read_wrdata(path, 2)
        check("nan in data fails", False)
    except BenchError:
        check("nan in data fails", True)
    with open(path, "w") as f:
        f.write("0 0.1 0 0.2\n1e-12 0.2\n")
    try:
        read_wrdata(path, 2)
        check("short data line fails", False)
    except BenchError:
        check("short data line fails", True)
    with open(path, "w") as f:
        f.write("0 0.1 0 0.2\n2e-12 0.2 2e-12 0.3\n1e-12 0.3 1e-12 0.4\n")
    try:
        read_wrdata(path, 2)
        check("time running backwards fails", False)
    except BenchError:
        check("time running backwards fails", True)
    t, v = clock(200e-12, 80e-12, 20e-12, 3000)
    v[700] = float("nan")
    try:
        measure(t, v, 0.35)
        check("nan in a clock fails", False)
    except ShortRun:
        check("nan in a clock fails", False)
    except BenchError:
        check("nan in a clock fails", True)
    t[700], t[701] = t[701], t[700]
    v[700] = 0.35
    try:
        mean_over(t, v, 1e-9, 2e-9)
        check("time backwards in an average fails", False)
    except BenchError:
        check("time backwards in an average fails", True)
    check("push steps at 0.70 V: up and down", push_steps(0.70) == [DV_PUSH, -DV_PUSH])
    check("push steps at 0.665 V: up only", push_steps(0.665) == [DV_PUSH])
    check("push steps at 0.735 V: down only", push_steps(0.735) == [-DV_PUSH])
    for v in (0.66, 0.74):
        try:
            push_steps(v)
            check("supply %.3f V outside the range fails" % v, False)
        except BenchError:
            check("supply %.3f V outside the range fails" % v, True)
    try:
        push_steps(0.70, dv=0.1)
        check("no step that fits fails", False)
    except BenchError:
        check("no step that fits fails", True)
    check("drift step at 25 C: +10", drift_step(25.0) == DT_DRIFT)
    check("drift step at -40 C: +10", drift_step(-40.0) == DT_DRIFT)
    check("drift step at 125 C: -10", drift_step(125.0) == -DT_DRIFT)
    try:
        drift_step(130.0)
        check("temperature outside the range fails", False)
    except BenchError:
        check("temperature outside the range fails", True)
    ml, mh = margins(3.0, 6.0)
    check("margins 20 % and 20 %", abs(ml - 20.0) < 1e-9 and abs(mh - 20.0) < 1e-9)
    ml, mh = margins(4.125, 4.5)
    check("missed margins are negative", abs(ml + 10.0) < 1e-9 and abs(mh + 10.0) < 1e-9)
    check("tracking, positive drift: warming to code 0",
          tracking(100, 2.0) == (50.0, 77.5))
    check("tracking, negative drift: warming to code 255",
          tracking(100, -2.0) == (77.5, 50.0))
    try:
        tracking(100, 0.0)
        check("no drift fails", False)
    except BenchError:
        check("no drift fails", True)
    check("band's mean step: 255 MHz over 255 codes is 1 MHz",
          abs(band_lsb_mhz(4.0, 4.255) - 1.0) < 1e-12)
    try:
        band_lsb_mhz(4.255, 4.0)
        check("band ends swapped fail", False)
    except BenchError:
        check("band ends swapped fail", True)
    check("step 1.5 MHz over a 1.5 MHz LSB is 1 LSB (not 2, not -1)",
          abs(step_lsb(5.0, 5.0015, 1.5) - 1.0) < 1e-9)
    check("step with the pair swapped is negative", step_lsb(5.0015, 5.0, 1.5) < 0)
    check("step of 3 MHz over 1.5 MHz is 2 LSB", abs(step_lsb(5.0, 5.003, 1.5) - 2.0) < 1e-9)
    lo = dict(fk=dict(a=5.0, b=5.0, c=5.0, d=5.0))
    hi = dict(fk=dict(a=5.0015, b=5.0018, c=5.0015, d=5.0018))
    st, err, kinds = pair_step(lo, hi, 1.5)
    check("pair step: 1.0, 1.2, 1.0, 1.2 LSB: mean 1.1, standard error 0.0577",
          abs(kinds["a"] - 1.0) < 1e-9 and abs(kinds["b"] - 1.2) < 1e-9
          and abs(st - 1.1) < 1e-9 and abs(err - math.sqrt(0.04 / 3) / 2) < 1e-9)
    check("pair step with the runs swapped is negative, same error",
          pair_step(hi, lo, 1.5)[0] < 0 and abs(pair_step(hi, lo, 1.5)[1] - err) < 1e-9)
    check("pair of runs with other kinds fails",
          SelfRaises(lambda: pair_step(lo, dict(fk=dict(a=5.0, b=5.0)), 1.5)))
    tstop, tmax = run_plan(5.0, 4)
    check("run plan at 5 GHz: 8.9 periods at 0.985 of it, 54 steps a period",
          abs(tstop - 8.9 / (0.985 * 5e9)) < 1e-18 and abs(tmax - 1 / 2.7e11) < 1e-20)
    check("run plan, 60 steps a period and steps set at 6.5 GHz",
          abs(run_plan(5.0, 4, steps=60)[1] - 1 / 3e11) < 1e-20
          and abs(run_plan(5.0, 4, f_step=6.5)[1] - 1 / (54 * 6.5e9)) < 1e-20)
    check("run plan at 2.5 GHz: twice as long, steps twice as long",
          abs(run_plan(2.5, 4)[0] - 2 * tstop) < 1e-18
          and abs(run_plan(2.5, 4)[1] - 2 * tmax) < 1e-20)
    check("run plan at 0 GHz fails", SelfRaises(lambda: run_plan(0.0, 4)))
    check("band guess: the first band's from the first guess", band_guess([], []) == (2.3, 2.7))
    g0, g255 = band_guess([2.6], [3.1])
    check("band guess after band 0: +6 %, same span",
          abs(g0 - 2.756) < 1e-9 and abs(g255 - 3.256) < 1e-9)
    g0, g255 = band_guess([2.6, 2.8], [3.1, 3.35])
    check("band guess after two: the last step again, the last span",
          abs(g0 - 3.0) < 1e-9 and abs(g255 - 3.55) < 1e-9)
    g0, g255 = band_guess([2.6, 2.8, 6.0], [3.1, 3.35, 6.5])
    check("band guess after an odd step: the smaller of the last two",
          abs(g0 - 6.2) < 1e-9 and abs(g255 - 6.7) < 1e-9)
    check("band guess of lists of other lengths fails", SelfRaises(lambda: band_guess([2.6], [])))
    check("pin move: 5.05 against 5.0 GHz is +1 %", abs(pin_move_pct(5.05, 5.0) - 1.0) < 1e-9)
    check("pin move, order swapped, is negative", pin_move_pct(5.0, 5.05) < 0)
    drv = pin_block(9, True)
    check("driven band 9: four kit inverters, inputs at (1-b)*vdd, the pins' .ic",
          sum(1 for ln in drv if ln.startswith("xbdrv")) == 4
          and "vbin3 bin3 0 {(1-b3)*vdd}" in drv and "xbdrv0 0 vdd bin0 b0 %s" % KIT_INV in drv
          and drv[-1].startswith(".ic v(b0)={b0*vdd}"))
    check("tied band 9: the pins at b*vdd, no inverter",
          "vbt3 b3 0 {b3*vdd}" in pin_block(9, False)
          and not any(ln.startswith("xbdrv") for ln in pin_block(9, False)))
    text = run_file("cy_d137", "/h.spice", "/n.spice", "/k.sp", 9, 137, 0.31, None, True,
                    1.65e-9, 3e-12)
    check("run file: band 9 = 1001, code 137 = 10010001 (LSB first), vi0, vprop, the grid",
          ".param b0=1 b1=0 b2=0 b3=1" in text
          and ".param d0=1 d1=0 d2=0 d3=1 d4=0 d5=0 d6=0 d7=1" in text
          and ".param vi0=0.31000" in text and ".tran 3p 1.65n 0 3p" in text
          and "rprop vbref vprop {rpump*rfac}" in text
          and ".include /h.spice" in text and ".include /n.spice" in text)
    text = run_file("kvp_p", "/h.spice", "/n.spice", "/k.sp", 9, 137, 0.31, 0.3617, True,
                    1.65e-9, 3e-12)
    check("run file with vprop set: its source through the pump's resistor",
          "vpset vpset 0 0.361700" in text and "rprop vpset vprop {rpump*rfac}" in text
          and "rprop vbref" not in text)
    check("code 256 fails", SelfRaises(lambda: bit_list(256, 8)))
    used = set(re.findall(r"\b([bd][0-7]|vi0|rpump|cwire)\b", DECK))
    check("the deck uses every parameter the run file sets and defines those the run file uses",
          used >= {"b0", "b1", "b2", "b3", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7",
                   "vi0", "rpump", "cwire"}
          and re.search(r"(?m)^\.param rpump\s*=", DECK)
          and re.search(r"(?m)^\.param cwire\s*=", DECK))
    check("the deck includes the run file and writes the data file",
          (".include %s" % RUN_FILE) in DECK and ("wrdata %s" % DATA_FILE) in DECK)
    check("the deck has the four load inverters that benches/doe.py draws",
          len(re.findall(r"(?m)^nl[pn][12]\s", DECK)) == 4)
    check("carries: 15 pairs from 15->16 to 239->240, 127->128 among them",
          len(CARRIES) == 15 and CARRIES[0] == (15, 16) and CARRIES[-1] == (239, 240)
          and MID_CARRY in CARRIES)
    os.remove(path)
    log("selftest: %d failed" % len(fails))
    return 1 if fails else 0


if __name__ == "__main__":
    if sys.argv[1:] == ["--selftest"]:
        sys.exit(selftest())
    try:
        main()
    except BenchError as e:
        log("ring bench failed: %s" % e)
        sys.exit(1)
