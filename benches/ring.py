#!/usr/bin/env python3
"""Ring bench: the oscillator core (ring + DAC + bias) on transistors at one corner and wire setting.

Each band is run at DAC code 0 and 255; the band and code nearest 5.0 GHz is then run with vprop
fed from vbref through the pump's resistor (2 kohm*rfac, with the pump's ripple capacitor
150 fF*cfac), at the DAC's thermometer carries, and with vprop moved through the
same resistor to vbref +-10 mV (Kvp) and vbref +-0.1 V (the +-Icp/2 trim chord). DAC bits are
tied to the rails; each band pin is driven by a kit INVx1 (on vdd, its input at the rail that
gives the bit, 0.5 fF*wire*cfac on the pin) as the logic drives it, and the 5 GHz point is run
once more with the band pins tied to the rails: band_pin_move_pct is the driven frequency against
the tied one, in % of the tied one (design review H2). ck and ckb are each loaded by an inverter like the next stage's input
(4+4 fins, ~1 fF; the divide-by-2 presents 7 fins) and 0.5 fF*wire*cfac of wire.

Frequency: rising crossings of ck at vdd/2, linearly interpolated, over 10 periods after the
first 2 (the ring is kicked by .ic, with iint started at the previous run's mean, so nbias and
vprop get no start-up kick: at band 15, tt, the second and later periods then agree within
0.01 %). Max step min(3 ps, T/60); >= 50 steps a measured period is checked.
Ring current: the ring's own supply, averaged over the same 10 periods.

At the 5 GHz point the bench also runs the corner's header with the supply moved 35 mV inside the
specification's range (0.665-0.735 V) on each side of the corner's supply that has room (tt both
ways, ss upward, ff downward) and with the temperature moved 10 C inside -40..125 C, same band and
code: push_up_mhz_per_mv, push_dn_mhz_per_mv and drift_mhz_per_c are the frequency's slopes over
those steps (push_mhz_per_mv is the larger in size, with its sign), drift_lsb_per_c the drift over
the band's mean DAC LSB there, and track_up_c, track_dn_c how far the die may warm or cool before
the code that holds 5 GHz reaches a DAC rail (linear in both).
Bias and margins: ibias_ua is the current of an nmos_lvt nfin=2 l=42n mirror of nbias at
vds = vdd/2 (the reference that every mirror sees) at the 5 GHz point; margin_low_pct and
margin_high_pct are how far band 0 at DAC 0 lies under 3.75 GHz and band 15 at DAC 255 above
5.0 GHz, in % of those limits; leg_drain_v is the mean drain voltage of the largest band leg (band
bit 3) at band 15, DAC 255, where the legs sit lowest.
Carries (design review H1): at the 5 GHz point's band, each thermometer carry 16k-1 -> 16k
(k = 1..15) is a pair of runs started from the same state (same .ic and iint start, same stop
time and step, set from the band's bottom) over NPER_CARRY periods; a step is f(16k) - f(16k-1)
in LSB of the band's mean step (f(255) - f(0))/255. dac_step_max_lsb and dac_step_min_lsb are the
largest and smallest of the 15, dac_mid_step_lsb the 127 -> 128 one. The measurement's own error:
each pair's step over the first and the second half of its window (they see different settling
and time steps); dac_step_err_lsb is the largest half-difference. A step of the LSB alone
(136 -> 137, dac_step_ctrl_lsb) is run the same way. Every step is logged.
A run that stops (ngspice's "timestep too small", an error line) fails the bench.

Prints only 'name = number' figures on stdout; the log goes to stderr. Exits non-zero when a run
fails or a measurement is missing, before printing any figure.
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

T_START = 0.05e-9     # s of start-up after the kick, before the first period counted below
SKIP = 2              # rising edges of ck dropped after the kick
NPER = 10             # periods measured
F_TARGET = 5.0        # GHz: the half-rate clock at ratio 16
DV_KVP = 0.010        # V: vprop step each side for Kvp
DV_CHORD = 0.100      # V: vprop step each side for the trim chord
DV_PUSH = 0.035       # V: supply step for pushing, inside the supply range
DT_DRIFT = 10.0       # C: temperature step for drift, inside the temperature range
VDD_RANGE = (0.665, 0.735)   # V: the specification's supply, 0.7 V +-5 %
TEMP_RANGE = (-40.0, 125.0)  # C: the specification's temperature range
F_LOW_MAX = 3.75      # GHz: band 0 at DAC 0 must reach down to it (row range_low)
F_HIGH_MIN = 5.0      # GHz: band 15 at DAC 255 must reach up to it (row range_high)
NPER_CARRY = 30       # periods measured in each carry run: the two halves of the window agree
                      # to well under 0.1 LSB (dac_step_err_lsb)
CARRIES = [(16 * k - 1, 16 * k) for k in range(1, 16)]   # the thermometer carries 15->16 .. 239->240
MID_CARRY = (127, 128)                                   # the largest one, as dac_mid_step_lsb
CONTROL = (136, 137)  # a step of the LSB alone, run the same way: the ring's own 1-LSB step


def log(*a):
    print(*a, file=sys.stderr, flush=True)


class ShortRun(BenchError):
    """The ring ran, but slower or faster than the run was set up for: f_seen [GHz] to rerun at."""
    def __init__(self, msg, f_seen):
        super().__init__(msg)
        self.f_seen = f_seen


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


def measure(t, v, level, skip=SKIP, nper=NPER):
    """Period, duty and window of the clock v(t): NPER periods after SKIP rising edges.
    Returns (period_s, duty_pct, ta, tb). Raises ShortRun when the clock runs but too few
    edges came, BenchError when it does not run."""
    rise, fall = crossings(t, v, level)
    need = skip + nper + 1
    if len(rise) < need:
        msg = "%d rising edges, %d needed" % (len(rise), need)
        if len(rise) >= skip + 2:
            f_seen = 1e-9 * (len(rise) - skip - 1) / (rise[-1] - rise[skip])
            raise ShortRun(msg, 0.9 * f_seen)
        raise BenchError(msg)
    ta, tb = rise[skip], rise[skip + nper]
    high = 0.0
    for k in range(skip, skip + nper):
        fl = [x for x in fall if rise[k] < x < rise[k + 1]]
        if len(fl) != 1:
            raise BenchError("%d falling edges in period %d" % (len(fl), k))
        high += fl[0] - rise[k]
    return (tb - ta) / nper, 100 * high / (tb - ta), ta, tb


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


def window_freq(edges, a, b):
    """Frequency (GHz) over the periods a..b of a list of rising edges (s): (b - a)/span."""
    if not 0 <= a < b < len(edges):
        raise BenchError("periods %d..%d outside %d edges" % (a, b, len(edges)))
    return 1e-9 * (b - a) / (edges[b] - edges[a])


def half_steps(e_lo, e_hi, lsb_mhz):
    """A pair's step measured over the first and the second half of its window, in LSB: the
    halves see different settling and different time steps, so their difference bounds the
    whole window's own error (about half of it)."""
    n = min(len(e_lo), len(e_hi)) - 1
    if n < 2:
        raise BenchError("%d periods: no halves" % n)
    h = n // 2
    return (step_lsb(window_freq(e_lo, 0, h), window_freq(e_hi, 0, h), lsb_mhz),
            step_lsb(window_freq(e_lo, h, 2 * h), window_freq(e_hi, h, 2 * h), lsb_mhz))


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

DECK = """* ring bench run {name}: ring + dac + bias at band {band}, DAC code {code}
.include {header}
.include {netlist}
* supplies: the ring alone on vddr, so its current is measured; bias and DAC on vdd
vdd  vdd  0 {{vdd}}
vddr vddr 0 {{vdd}}
* bias, enabled
xbias vdd 0 vdd nbias pbias vbref bias
* vprop: from {vsrc} through the pump's resistor, with its ripple capacitor
rprop {vsrc} vprop {{2k*rfac}}
cprop vprop 0 {{150f*cfac}}
{vset}
* the oscillator core; DAC bits tied to the rails, band pins {pins}
.include {kit}
{drivers}
xring vddr 0 {bands} iint vprop nbias ck ckb ring
xdac  vdd 0 nbias {dbits} iint dac
* next stages: ck -> buffer input, ckb -> divide-by-2 clock input
nlp1 ckl  ck  vdd vdd pmos_lvt nfin=4 l=20n
nln1 ckl  ck  0   0   nmos_lvt nfin=4 l=20n
nlp2 ckbl ckb vdd vdd pmos_lvt nfin=4 l=20n
nln2 ckbl ckb 0   0   nmos_lvt nfin=4 l=20n
* wire loads of the nets between blocks, as in the top level
cwck   ck    0 {{0.5f*wire*cfac}}
cwckb  ckb   0 {{0.5f*wire*cfac}}
cwiint iint  0 {{0.5f*wire*cfac}}
cwvp   vprop 0 {{0.5f*wire*cfac}}
cwnb   nbias 0 {{0.5f*wire*cfac}}
cwvb   vbref 0 {{0.5f*wire*cfac}}
{bandwires}
cwl1   ckl   0 {{0.15f*wire*cfac}}
cwl2   ckbl  0 {{0.15f*wire*cfac}}
* what the load inverters drive in turn (~1 fF): unloaded, their sub-ps edges stopped ff runs
cll1   ckl   0 {{1f*cfac}}
cll2   ckbl  0 {{1f*cfac}}
* probe of the bias: a 2-fin mirror of nbias at vds = vdd/2 (instrument: 0.2 fF more on nbias)
vmb    mb    0 {{vdd/2}}
nmb    mb    nbias 0 0 nmos_lvt nfin=2 l=42n
* kick: an odd ring has no consistent state with these levels; iint starts near its running mean
* (from the previous run), or its jump would couple into nbias and vprop and settle for ~1 ns
.ic v(xring.n1)=0 v(xring.n2)={{vdd}} v(xring.n3)={{vdd}} v(iint)={vi0:.4f}
+ {gates}
* rshunt: nodes between two off devices (a DAC source behind its off switch, a leg's thermal
* node) made the operating point's matrix singular (ff at 125 C, 0.665 V: Nb0's thermal node and
* iint; ff with wire loads doubled: the DAC's m2); 1 Gohm from each node to ground draws under
* 0.74 nA, 2e-3 of the DAC's LSB at iint. noopiter: the first plain Newton attempt from the .ic
* state met a singular matrix at ck's and ckb's inverters and at the bias probe (ff at -40 C, ss
* with R -20 %, tt at 0.735 V, with the segmented DAC); straight to gmin stepping, none does
.options rshunt=1e9 noopiter
.control
tran {tmax} {tstop} 0 {tmax}
wrdata {name}.dat v(ck) i(vddr) v(vbref) v(iint) i(vmb) v(xring.m3)
.endc
.end
"""


def bits(code, n):
    return " ".join("vdd" if (code >> i) & 1 else "0" for i in range(n))


KIT_INV = "INVx1_ASAP7_75t_R"   # the logic's band-pin driver (pins VSS VDD A Y)


def band_pins(band, driven):
    """The ring's band pins: (the four nets on xring, the driver lines, the pins' wire loads).
    Driven: each pin from a kit INVx1 on vdd whose input sits at the rail that gives the bit
    (band bit high = leg on), with 0.5 fF*wire*cfac on the pin as every net between blocks;
    tied: the pins at the rails."""
    if not driven:
        return bits(band, 4), "* band pins tied to the rails", "* (no band pin nets)"
    drv = "\n".join("xbdrv%d 0 vdd %s b%d %s" % (k, "0" if (band >> k) & 1 else "vdd", k, KIT_INV)
                    for k in range(4))
    wires = "\n".join("cwb%d b%d 0 {0.5f*wire*cfac}" % (k, k) for k in range(4))
    return " ".join("b%d" % k for k in range(4)), drv, wires


DAC_INV = ("d0n", "d1n", "d2n", "d3n", "en", "cn", "bn", "an")   # the DAC's inverted bits 0..7


def gate_ic(band, driven, code):
    """The kick's .ic beyond the ring's stage nodes: every logic node at the level the kick, the
    band and the DAC code give, so that gmin stepping starts from a consistent state. ck = not n1
    and ckb = not n2 (n1 = 0, n2 = vdd), the load inverters' outputs ckl and ckbl, the band pins
    b_k where the kit inverters drive them, the ring's band drivers q_k (low for a set bit) and
    switch gates g_k (high for a set bit), and the DAC's bit inverters (low for a set bit). Left to
    the operating point, gmin stepping met singular matrices at xring.g2 and iint (ff, R and C
    +20 %, band 9 at DAC 255), at the bias probe's internal drain nmb#di (ff, the drift run at
    -30 C) and, with mismatch drawn (benches/doe.py), at xdac.d3n (band 4, DAC 255)."""
    on = lambda k: (band >> k) & 1
    ic = ["v(ck)={vdd} v(ckb)=0 v(ckl)=0 v(ckbl)={vdd}"]
    if driven:
        ic.append(" ".join("v(b%d)=%s" % (k, "{vdd}" if on(k) else "0") for k in range(4)))
    ic.append(" ".join("v(xring.q%d)=%s v(xring.g%d)=%s"
                       % (k, "0" if on(k) else "{vdd}", k, "{vdd}" if on(k) else "0")
                       for k in range(4)))
    ic.append(" ".join("v(xdac.%s)=%s" % (n, "0" if (code >> k) & 1 else "{vdd}")
                       for k, n in enumerate(DAC_INV)))
    return "\n+ ".join(ic)


class Bench:
    """The deck's runs at one corner. By default the corner that signoff hands the bench; another
    bench (benches/doe.py) may give its own folder, header (with its vdd), netlist, a deck made
    from DECK, and the number of measured periods."""

    def __init__(self, folder=None, header=None, netlist=None, vdd=None, deck=DECK, nper=NPER,
                 driven=True):
        env = LB.Env()
        self.dir = folder or env.dir
        self.header = header or env.header
        self.netlist = netlist or env.netlist
        self.vdd = env.vdd if vdd is None else vdd
        self.deck, self.nper, self.driven = deck, nper, driven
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
            driven=None):
        """One operating point; f_est [GHz] sets stop time and step, vi0 [V] is iint's start;
        header and vdd, if given, replace the corner's (a supply or temperature variant).
        Returns a dict: f (GHz), ring_ma, vbref, duty, viint, ibias_ua, vleg (V). One rerun, set
        up from what was seen, when the ring ran at another speed than guessed; a run that
        stops fails. nper: measured periods (the bench's by default); driven: band pins from
        kit inverters (the bench's choice by default) or tied."""
        kw = dict(header=header or self.header, vdd=self.vdd if vdd is None else vdd,
                  nper=self.nper if nper is None else nper,
                  driven=self.driven if driven is None else driven)
        try:
            return self.run_once(name, band, code, f_est, vi0, vprop_v, **kw)
        except ShortRun as e:
            log("%s: %s; rerun at %.3g GHz" % (name, e, e.f_seen))
            return self.run_once(name, band, code, e.f_seen, vi0, vprop_v, **kw)

    def run_once(self, name, band, code, f_est, vi0, vprop_v, header=None, vdd=None, nper=NPER,
                 driven=True):
        # start-up, the first edge (within a period), SKIP dropped and NPER measured periods, at
        # a frequency no higher than f_est (a run that comes out short is rerun)
        tstop = T_START + (SKIP + nper + 1) / (f_est * 1e9)
        # >= 60 steps a period at f_est, never over 3 ps (>= 50 a measured period is checked)
        tmax = min(3e-12, 1 / (60 * f_est * 1e9))
        if vprop_v is None:
            vsrc, vset = "vbref", ""
        else:
            vsrc, vset = "vpset", "vpset vpset 0 %.6f" % vprop_v
        pins, drivers, bandwires = band_pins(band, driven)
        deck = self.deck.format(name=name, band=band, code=code, header=header,
                           netlist=self.netlist, vsrc=vsrc, vset=vset, bands=pins,
                           pins="driven by kit inverters" if driven else "tied to the rails",
                           kit=self.kit, drivers=drivers, bandwires=bandwires,
                           gates=gate_ic(band, driven, code), dbits=bits(code, 8), vi0=vi0, tmax="%.4gp" % (tmax * 1e12),
                           tstop="%.4gn" % (tstop * 1e9))
        dat = os.path.join(self.dir, name + ".dat")
        if os.path.exists(dat):
            os.remove(dat)
        LB.run(self.dir, name, deck)
        if not os.path.exists(dat):
            raise BenchError("%s: no data written" % name)
        t, (ck, iv, vb, vi, ib, vl) = read_wrdata(dat, 6)
        if t[-1] < 0.99 * tstop:
            raise BenchError("%s: transient stopped at %.4g s of %.4g s" % (name, t[-1], tstop))
        try:
            period, duty, ta, tb = measure(t, ck, vdd / 2, nper=nper)
        except ShortRun:
            raise
        except BenchError as e:
            raise BenchError("%s: ck: %s" % (name, e))
        if period < 50 * tmax:                       # faster than guessed: finer steps
            raise ShortRun("period %.4g ps under 50 steps of %.3g ps"
                           % (period * 1e12, tmax * 1e12), 1e-9 / period)
        r = dict(f=1e-9 / period, duty=duty, ring_ma=-1e3 * mean_over(t, iv, ta, tb),
                 vbref=mean_over(t, vb, ta, tb), viint=mean_over(t, vi, ta, tb),
                 ibias_ua=-1e6 * mean_over(t, ib, ta, tb), vleg=mean_over(t, vl, ta, tb),
                 edges=crossings(t, ck, vdd / 2)[0][SKIP:SKIP + nper + 1])
        log("%-10s band %2d code %3d vprop %-7s f = %.6f GHz  ring %.3f mA  vbref %.4f V  "
            "iint %.3f V  ibias %.2f uA  duty %.1f %%  (%d periods, pins %s)"
            % (name, band, code, "vbref" if vprop_v is None else "%.4f" % vprop_v, r["f"],
               r["ring_ma"], r["vbref"], r["viint"], r["ibias_ua"], duty, nper,
               "driven" if driven else "tied"))
        return r


    def bands(self, quiet=False):
        """Every band at DAC code 0 and 255 (32 runs, each started from the last one's frequency
        and iint): lists f0, f255 (GHz), v0, v255 (iint, V), and the largest leg's drain at
        band 15, DAC 255."""
        f0, f255, v0, v255 = [], [], [], []
        f_prev = 2.2                                 # GHz: a first guess; a short run is rerun
        vi = 0.30                                    # V: iint's first guess (0.31 V at tt, band 0)
        for k in range(16):
            if not quiet:
                log("band %d at DAC 0 and 255" % k)
            ra = self.run("b%02d_d000" % k, k, 0, f_prev, vi)
            rb = self.run("b%02d_d255" % k, k, 255, ra["f"], ra["viint"])
            vi = rb["viint"]
            f0.append(ra["f"])
            f255.append(rb["f"])
            v0.append(ra["viint"])
            v255.append(rb["viint"])
            f_prev = ra["f"]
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
    vmid = (v0[b5] + v255[b5]) / 2
    log("the 5 GHz point: band %d, code %d; DAC carry; Kvp and the trim chord" % (b5, c5))
    r5 = b.run("at5g", b5, c5, f0[b5], vmid)
    f5, viint, vbref = r5["f"], r5["viint"], r5["vbref"]
    lsb = band_lsb_mhz(f0[b5], f255[b5])
    ft = b.run("at5g_tied", b5, c5, f5, viint, driven=False)["f"]
    pin_move = pin_move_pct(f5, ft)
    log("band pins: %.6f GHz driven, %.6f GHz tied: %+.4f %%" % (f5, ft, pin_move))

    # the thermometer carries: each pair from the same .ic and iint start, the same stop time and
    # step (set from band b5's bottom, under every code's frequency), NPER_CARRY periods each
    log("carries at band %d (mean step %.4f MHz), %d periods a run" % (b5, lsb, NPER_CARRY))
    steps, errs = {}, []
    for lo, hi in CARRIES + [CONTROL]:
        ra = b.run("cy_d%03d" % lo, b5, lo, f0[b5], vmid, nper=NPER_CARRY)
        rb = b.run("cy_d%03d" % hi, b5, hi, f0[b5], vmid, nper=NPER_CARRY)
        st = step_lsb(ra["f"], rb["f"], lsb)
        h1, h2 = half_steps(ra["edges"], rb["edges"], lsb)
        errs.append(abs(h1 - h2) / 2)
        log("step %3d -> %3d: %+.5f MHz = %.3f LSB (halves %.3f, %.3f)%s"
            % (lo, hi, 1e3 * (rb["f"] - ra["f"]), st, h1, h2,
               "  [control: LSB alone]" if (lo, hi) == CONTROL else ""))
        steps[(lo, hi)] = st
    carry = [steps[p] for p in CARRIES]
    log("carry steps (LSB): " + " ".join("%.3f" % x for x in carry))
    log("measurement: largest half-window disagreement / 2 = %.4f LSB" % max(errs))
    kp = b.run("kvp_p", b5, c5, f5, viint, vbref + DV_KVP)["f"]
    km = b.run("kvp_m", b5, c5, 0.98 * f5, viint, vbref - DV_KVP)["f"]
    cp = b.run("chord_p", b5, c5, f5, viint, vbref + DV_CHORD)["f"]
    cm = b.run("chord_m", b5, c5, 0.9 * f5, viint, vbref - DV_CHORD)["f"]

    # supply pushing inside the supply range, each side that has room; vprop from vbref as above
    push = {}
    for dv in push_steps(b.vdd):
        side = "up" if dv > 0 else "dn"
        log("supply pushing: vdd %+.0f mV" % (1e3 * dv))
        hp, vp, _ = b.variant("push_" + side, dvdd=dv)
        fpush = b.run("push_" + side, b5, c5, f5, viint, header=hp, vdd=vp)["f"]
        push[side] = (fpush - f5) / dv                    # GHz/V = MHz/mV
        log("push_%s: %.4f GHz at vdd %.4f V" % (side, fpush, vp))
    worst = max(push.values(), key=abs)

    # temperature drift inside the temperature range
    dt = drift_step(b.temp)
    log("temperature drift: %+.0f C" % dt)
    ht, _, temp2 = b.variant("drift", dtemp=dt)
    fdrift = b.run("drift", b5, c5, f5, viint, header=ht)["f"]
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
    log("ngspice CPU: %.1f s" % (cpu.ru_utime + cpu.ru_stime))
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

    def check(name, ok):
        if not ok:
            fails.append(name)
        log("selftest %-40s %s" % (name, "ok" if ok else "FAIL"))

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
    per, duty, ta, tb = measure(t, v, 0.35)
    check("period 200 ps", abs(per - 200e-12) < 1e-17)
    check("duty 40 %", abs(duty - 40.0) < 1e-6)
    t, v = clock(200e-12, 80e-12, 20e-12, 3000, invert=True)
    check("inverted clock: duty 60 %", abs(measure(t, v, 0.35)[1] - 60.0) < 1e-6)
    t, v = clock(400e-12, 160e-12, 40e-12, 3000)
    check("2x slower: period 400 ps", abs(measure(t, v, 0.35)[0] - 400e-12) < 1e-17)
    check("mean of the clock = 0.7*duty", abs(mean_over(t, v, ta, tb) - 0.7 * 0.40) < 1e-3)
    t, v = clock(200e-12, 80e-12, 20e-12, 500)           # 7 edges: runs, too short
    try:
        measure(t, v, 0.35)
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
    ed = [k * 200e-12 for k in range(11)]
    check("window of 10 periods of 200 ps: 5 GHz", abs(window_freq(ed, 0, 10) - 5.0) < 1e-12)
    ed2 = [k * 200e-12 if k <= 4 else 800e-12 + (k - 4) * 100e-12 for k in range(9)]
    check("window halves: 5 and 10 GHz, in order",
          abs(window_freq(ed2, 0, 4) - 5.0) < 1e-12 and abs(window_freq(ed2, 4, 8) - 10.0) < 1e-12)
    e_lo = [k * 200e-12 for k in range(9)]
    e_hi = [k * 199.94e-12 for k in range(5)] + [4 * 199.94e-12 + k * 199.97e-12 for k in range(1, 5)]
    h1, h2 = half_steps(e_lo, e_hi, 1.5)
    want1 = 1e3 * (1 / 199.94e-12 - 1 / 200e-12) * 1e-9 / 1.5
    want2 = 1e3 * (1 / 199.97e-12 - 1 / 200e-12) * 1e-9 / 1.5
    check("half steps: %.3f and %.3f LSB, in order" % (want1, want2),
          abs(h1 - want1) < 1e-6 and abs(h2 - want2) < 1e-6)
    check("pin move: 5.05 against 5.0 GHz is +1 %", abs(pin_move_pct(5.05, 5.0) - 1.0) < 1e-9)
    check("pin move, order swapped, is negative", pin_move_pct(5.0, 5.05) < 0)
    p, dr, w = band_pins(9, True)
    check("driven band 9: inputs 0, vdd, vdd, 0 (bit high = input low)",
          [ln.split()[3] for ln in dr.splitlines()] == ["0", "vdd", "vdd", "0"]
          and p == "b0 b1 b2 b3")
    check("tied band 9: vdd 0 0 vdd", band_pins(9, False)[0] == "vdd 0 0 vdd")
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
