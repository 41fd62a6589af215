#!/usr/bin/env python3
"""DAC mismatch bench (signoff command bench, cells dac and bias): the DAC alone at DC, 40 seeds.

Set-up: the bias block makes nbias; the DAC's bits come from bench sources through 1 kohm (a kit
inverter's output resistance; at DC it carries no current); iint is held by a voltage source at
the ring's iint at its 5 GHz point (IINT_V, ring bench, by corner), and that source's current is
the DAC's output. Mismatch: every device of the dac and bias subcircuits gets its own delvtrand
drawn with sigma = 10 mV/sqrt(nfin), from random.Random(seed), seeds 1..40, plus a nominal run
(seed 0: none). The bench appends the draws to a copy of each subcircuit, so no device is left
out.

One deck a seed: a DC sweep of a code index n = 0..255 in steps of 1/64. The bits follow the Gray
code of n, so between two integers one bit ramps across the whole step and the rest stay at the
rails; the DAC's table is read at the integer points (all bits at a rail). The kit's models give
Newton no step limiting: a whole code jumping at once fails to converge. The ramp is slow
around mid-rail, where the DAC's bit inverters switch, and faster near the rails: a bit stands
at 1/2 + A (w - 1/2) + (4 - 4A)(w - 1/2)^3 of vdd at the fraction w of a step (A = RAMP_A = 0.1;
0 and 1 at the ends). Linear ramps at 1/32 made Newton fail at 98 points of a sweep (tt, seed 18)
and the gmin stepping that followed warn of a singular matrix (at the DAC's pd node, at an
inverter's output); a pure cubic (A = 0) at 1/64 ran clean at tt but failed at each upward ramp
of d0 at ff (the inverter's steeper transfer at -40 C), 35-86 points a sweep, with a
singular-matrix warning at the dump rail's level-shift node in seed 29. With A = 0.1 the
sweeps ran without that warning; a few at ff and at ss with -40 C needed gmin stepping at later
points (up to 29 times a sweep). The integer points of a shaped and a linear sweep agree within
3e-11 A (1e-4 LSB).
The sweep's first point starts from the seed's own operating point at code 0: a run before the
sweep (dc_sNN_op) finds it by an op under ngspice's noopiter (dynamic gmin stepping from the
start), and its node voltages become the sweep's .nodeset lines (the devices' internal nodes,
named with '#', are left free). A DC sweep's first point is otherwise a cold start, Newton from
every device at zero bias: that failed at the first point of every sweep (tt, ss, ff, ss at
-40 C, ff at 125 C), where gmin stepping then found the point, and at ss (125 C) in seed 28 the
first factorisation of the cold matrix met a singular pivot, at the bit-1 inverter's output
xdac.d1n (at code 0 it sits at vdd, 0.66497 V), which voids the run. That pivot is a matter of
rounding, not of the node: the warning went away with the draw of any one of six devices (Ni1,
Nj1, Na1b, Nb1b, Nc1b, Nu1b; the last two not on d1n) set to zero, or with pivrel 1e-2, or with
rshunt 1e8 or 1e10. From the nodesets the first point converges without gmin stepping, and seed
28's sweep at ss lies within 1.9e-12 A (2e-5 LSB) of the cold-started one at every point. A run
that fails fails the bench: no seed is run again.
ngspice's rshunt (1 Gohm from every node to ground) keeps nodes between off fins from making the
matrix singular; it draws <= 0.74 nA a node, < 0.003 LSB of the output at any code. itl2 = 200
lets Newton try longer before stepping. Two decks run at once (JOBS; DACMM_JOBS in the
environment sets another count).

Prints, one `name = number` a line on stdout (progress on stderr):
  lsb_ua, ped_ua             nominal: mean LSB (I255 - I0)/255, and I0 (the DAC's current at code 0)
  nominal_dnl_lsb            nominal: largest |DNL|
  worst_dnl_lsb              largest |DNL| over every seed and code; DNL_k = step_k/LSB - 1,
                             LSB the seed's own (I255 - I0)/255
  worst_seed                 the seed that holds it
  min_step_lsb               the most negative (or least positive) step of any seed
  carry_sigma_lsb            largest sigma over the 40 seeds of any carry step's error (codes
                             k - 1 -> k, k even: every step that switches more than bit 0)
  carry_3sigma_lsb           3 * carry_sigma_lsb
  carry_mean_lsb             largest |mean| of any carry step's error (systematic part)
  seg_sigma_lsb_K            sigma of segment step K (code 16K - 1 -> 16K: one thermometer unit
                             in, the 15 LSB of binary units out), K = 1..15
  bin_sigma_lsb_B            largest sigma over the 16 segments of the binary carry into B
                             (code 16K + B - 1 -> 16K + B), B = 2, 4, 8
  nonmono_pct                share of seeds with any step below zero
  settle_ns                  nominal: from the bits' edge (127 -> 128 and back, kit inverters with
                             10 ps source edges) to |i(iint) - I_DC(code)| < 0.25 LSB for the rest
                             of the 3.2 ns reference cycle, the slower of the two (the whole
                             cycle if never)
  settle_resid_lsb           the larger |i(iint) - I_DC(code)| at the end of those cycles; the
                             transient runs at reltol 1e-4 (at ngspice's default 1e-3 a DAC with
                             large unit gates showed 0.3-0.5 LSB of integration error) under
                             Gear's rule (under the trapezoidal rule the current of the source
                             that holds iint rings from step to step)
  glitch_lsb                 the larger |integral of (i(iint) - I_DC(code))| over the cycle after
                             each of those edges (meas avg), over I_lsb*T_REF: the charge an edge
                             adds to the ring's node, in LSBs held for one reference cycle
  glitch_pair_lsb            the same integral over both cycles, signed: the net charge of one
                             127 -> 128 -> 127 pair. A dither between the two codes with a share f
                             <= 1/2 of 128s makes f such pairs a cycle, so the mean current gains
                             f*glitch_pair_lsb LSB; at or below -1 it would fall as f rises (the
                             dithered transfer folds at the carry)
  powerup_settle_ns          nominal: the bias and the DAC from power-up (every node from 0 V, the
                             supply and the bias's enable at vdd from t = 0, the code's bits from
                             kit inverters powered by the same supply), the time from which
                             i(iint) stays within 1 % of the DC table's current at that code up to
                             POWERUP_T; the slower of codes 128 and 255 (each also on stderr); the
                             whole window if never
Every run writes the worst seed's table, I(code)/I(255) for codes 0..255 one a line, into its
folder as dac_worst_seed.txt; --write-worst FILE writes it to FILE as well.
Environment (from signoff): SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD,
SIGNOFF_CORNER, PDK_ROOT; DACMM_JOBS (optional). `python3 benches/dacmm.py --selftest` checks the arithmetic.
"""
import concurrent.futures
import datetime
import math
import os
import random
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import luce_bench as lb  # noqa: E402

SEEDS = list(range(1, 41))
SIGMA_1FIN = 0.010                  # V: delvtrand sigma of a one-fin device
IINT_V = {"tt": 0.24, "ss": 0.20, "ff": 0.28}   # V: ring's iint at 5 GHz (ring bench viint_5g_v)
STEP = 1 / 64                       # code-index step of the DC sweep
RAMP_A = 0.1                        # a ramping bit's slope at mid-step (see ramp())
RSHUNT = 1e9                        # ohm: ngspice's shunt from every node to ground (see below)
JOBS = int(os.environ.get("DACMM_JOBS", "2"))   # decks run at once
T_REF = 3.2e-9                      # s: reference cycle
R_SRC = 1000                        # ohm: source resistance of each bit
SETTLE_TOL = 0.25                   # LSB: settled within this of the DC table's value
SEG = 16                            # LSB: a thermometer unit of d7..d4
BIN_CARRIES = (2, 4, 8)             # binary carries inside a segment: into d1, d2, d3
POWERUP_CODES = (128, 255)          # codes of the power-up runs
POWERUP_T = 30e-9                   # s: the power-up runs' length
POWERUP_TOL = 0.01                  # of the rest current: settled from power-up
WORST_FILE = "dac_worst_seed.txt"   # the worst seed's table, in the run's folder


class BenchError(lb.BenchError):
    pass


# --- arithmetic on tables (tested by --selftest) --------------------------------------------------

def gray(n):
    return n ^ (n >> 1)


def ramp(w):
    """The fraction of vdd of a ramping bit at the fraction w of its code step (the DC deck's
    .func wt): 0 at 0, 1 at 1, slope RAMP_A at 1/2."""
    x = w - 0.5
    return 0.5 + RAMP_A * x + (4 - 4 * RAMP_A) * x ** 3


def subckt(text, name):
    """The lines of .subckt NAME ... .ends from a netlist, continuations joined, comments gone."""
    lines, out, inside = [], [], False
    for raw in text.splitlines():
        s = raw.split("$")[0].rstrip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    for s in lines:
        w = s.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == name:
            inside = True
        if inside:
            out.append(s)
            if w[0].lower() == ".ends":
                return out
    raise BenchError("netlist has no complete subcircuit %s" % name)


def with_mismatch(lines, name, rng, shift=None):
    """A copy of a subcircuit named NAME with delvtrand on every device (N...) line (none when
    rng is None: the nominal copy). shift, if given, is called with each device line's words and
    returns a delvtrand (V) added to the device's draw (benches/doe.py: the process shift)."""
    out, ndev = [], 0
    for s in lines:
        w = s.split()
        if w[0].lower() == ".subckt":
            w[1] = name
            s = " ".join(w)
        elif w[0][0] in "Nn":
            m = re.search(r"(?i)\bnfin\s*=\s*(\d+)", s)
            if not m or "delvtrand" in s.lower():
                raise BenchError("device line without nfin or with its own delvtrand: %s" % s)
            if rng is not None or shift is not None:
                d = rng.gauss(0.0, SIGMA_1FIN / math.sqrt(int(m.group(1)))) if rng else 0.0
                s += " delvtrand=%.6e" % (d + (shift(w) if shift else 0.0))
                ndev += 1
        out.append(s)
    return out, ndev


def table_from_sweep(xs, ys):
    """I(code) for codes 0..255 from the sweep's (index, current) rows at integer indices."""
    if len(xs) != len(ys) or not xs:
        raise BenchError("sweep with %d and %d values" % (len(xs), len(ys)))
    tab = [None] * 256
    prev = -1.0
    for x, y in zip(xs, ys):
        if not (math.isfinite(x) and math.isfinite(y)):
            raise BenchError("non-finite value in the sweep at index %g" % x)
        if x <= prev:
            raise BenchError("sweep index not increasing at %g" % x)
        prev = x
        n = round(x)
        if abs(x - n) < 1e-4 and 0 <= n <= 255:
            tab[gray(n)] = y
    miss = [c for c in range(256) if tab[c] is None]
    if miss:
        raise BenchError("%d codes missing from the sweep (first %d)" % (len(miss), miss[0]))
    return tab


def steps_lsb(tab):
    """Each step I(k) - I(k-1), k = 1..255, in the table's own mean LSB."""
    lsb = (tab[255] - tab[0]) / 255
    if not lsb > 0:
        raise BenchError("full scale %.4g A not above code 0" % (tab[255] - tab[0]))
    return [(tab[k] - tab[k - 1]) / lsb for k in range(1, 256)]


def stats(tables):
    """Figures over a list of seed tables (see the module's docstring); index 0 of steps is k=1."""
    steps = [steps_lsb(t) for t in tables]
    dnl = [max(abs(s - 1) for s in st) for st in steps]
    worst = max(range(len(tables)), key=lambda i: dnl[i])
    sig = [statistics.pstdev([st[k - 1] for st in steps]) for k in range(1, 256)]
    mu = [statistics.fmean([st[k - 1] for st in steps]) - 1 for k in range(1, 256)]
    carry = [k for k in range(2, 256, 2)]
    out = {
        "worst_dnl_lsb": dnl[worst],
        "worst_index": worst,
        "min_step_lsb": min(min(st) for st in steps),
        "carry_sigma_lsb": max(sig[k - 1] for k in carry),
        "carry_mean_lsb": max(abs(mu[k - 1]) for k in carry),
        "nonmono_pct": 100.0 * sum(1 for st in steps if min(st) < 0) / len(steps),
    }
    out["carry_3sigma_lsb"] = 3 * out["carry_sigma_lsb"]
    for K in range(1, 256 // SEG):
        out["seg_sigma_lsb_%d" % K] = sig[SEG * K - 1]
    for B in BIN_CARRIES:
        out["bin_sigma_lsb_%d" % B] = max(sig[SEG * K + B - 1] for K in range(256 // SEG))
    return out


def read_rows(path, ncols):
    """wrdata text: (x, y) pairs a vector; x must not run backwards, no value may be non-finite."""
    xs, cols = [], [[] for _ in range(ncols)]
    with open(path) as f:
        for line in f:
            c = line.split()
            if not c:
                continue
            try:
                v = [float(x) for x in c]
            except ValueError:
                raise BenchError("%s: unparsed line %r" % (path, line[:80]))
            if len(v) != 2 * ncols or not all(math.isfinite(x) for x in v):
                raise BenchError("%s: bad line %r" % (path, line[:80]))
            if xs and v[0] < xs[-1]:
                raise BenchError("%s: x runs backwards at %g" % (path, v[0]))
            xs.append(v[0])
            for j in range(ncols):
                cols[j].append(v[2 * j + 1])
    if len(xs) < 2:
        raise BenchError("%s: no data" % path)
    return xs, cols


def settle_time(t, i, t_edge, t_end, target, tol):
    """(time from t_edge after which |i - target| stays below tol up to t_end, |i - target| at
    t_end). A current never inside tol gives the whole window."""
    fin = None
    for k in range(len(t) - 1, -1, -1):
        if t[k] <= t_end:
            fin = i[k]
            break
    if fin is None or t[0] > t_edge:
        raise BenchError("no samples over %g-%g s" % (t_edge, t_end))
    last_out = t_edge
    for k in range(len(t)):
        if t_edge <= t[k] <= t_end and abs(i[k] - target) >= tol:
            last_out = t[k]
    return last_out - t_edge, abs(fin - target)


def excess_charge(path, vec, t_from, t_to, target):
    """Integral of (vec - target) over t_from..t_to, from meas avg over that span (which must lie
    inside the data: meas info's t_end_ns)."""
    info = lb.meas("info", path)
    if "t_end_ns" not in info or t_from < 0 or t_to > info["t_end_ns"] * 1e-9 * (1 + 1e-9):
        raise BenchError("%s: %g-%g s lies outside the data" % (path, t_from, t_to))
    avg = lb.meas("avg", path, vec, "--from", "%.6e" % t_from, "--to", "%.6e" % t_to)
    if "avg" not in avg:
        raise BenchError("meas avg printed no avg")
    return (avg["avg"] - target) * (t_to - t_from)


# --- decks ---------------------------------------------------------------------------------------

def gray_funcs():
    """The .func lines of a DC deck's code index v(code): lv(c, k), bit k's level (0..1) of the
    Gray-coded index c, one bit ramping between integers along ramp() (the model bench's DAC
    table sweeps the same way)."""
    return [
        "* code index and its Gray-coded bits: one bit ramps between integer indices",
        ".func bt(n,k) {floor(n/pow(2,k)) - 2*floor(n/pow(2,k+1))}",
        ".func gb(n,k) {bt(n,k) + bt(n,k+1) - 2*bt(n,k)*bt(n,k+1)}",
        "* a ramping bit: slow around mid-rail, where the DAC's inverters switch (see ramp())",
        ".func cw(x) {0.5 + %g*x + %g*x*x*x}" % (RAMP_A, 4 - 4 * RAMP_A),
        ".func wt(c) {cw(c - floor(c) - 0.5)}",
        ".func lv(c,k) {gb(floor(c),k) + (gb(floor(c)+1,k) - gb(floor(c),k))*wt(c)}"]


def nodesets(text):
    """(node, volts) from an op run's `print all` (one `name = value` a line): every node voltage
    but the devices' internal nodes ('#' in the name); branch currents carry '#branch'."""
    out = []
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.match(r"^\s*(\S+) = (\S+)\s*$", line)
        if not m:
            raise BenchError("op values: unparsed line %r" % line[:80])
        try:
            v = float(m.group(2))
        except ValueError:
            raise BenchError("op values: unparsed value %r" % line[:80])
        if not math.isfinite(v):
            raise BenchError("op values: %s is not finite" % m.group(1))
        if "#" not in m.group(1):
            out.append((m.group(1), v))
    if not out:
        raise BenchError("op values: no node voltage")
    return out


def dc_deck(env, subs, iint_v, step=STEP, start=None, op_out=None):
    """The sweep deck, started from the nodesets start; or with op_out, the deck of the run that
    finds them (an op at code 0 whose values go to the file op_out)."""
    if op_out:
        tail = ["* dynamic gmin stepping from the start: Newton from every device at zero bias fails here",
                ".option rshunt=%g itl2=200 noopiter" % RSHUNT,
                ".control", "op", "set numdgt=12", "print all > %s" % op_out]
    else:
        start = start or []
        tail = ["* start from the operating point at code 0 (a cold start may meet a singular pivot)"]
        tail += [".nodeset " + " ".join("v(%s)=%.13g" % nv for nv in start[k:k + 6])
                 for k in range(0, len(start), 6)]
        tail += [".option rshunt=%g itl2=200" % RSHUNT,
                 ".control",
                 "dc vcode 0 %.10g %.10g" % (255 + step / 2, step),   # past 255: the sum of steps falls short
                 "wrdata dc.dat -i(viint)"]
    bits = []
    for k in range(8):
        bits.append("bg%d g%d 0 v=%g*lv(v(code),%d)" % (k, k, env.vdd, k))
        bits.append("rg%d g%d d%d %d" % (k, k, k, R_SRC))
    return "\n".join([
        "* dac mismatch bench: DC sweep of the Gray-coded code index",
        ".include %s" % env.header,
        *subs,
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 vdd nbias pbias vbref bias_mm",
        "vcode code 0 0",
        *gray_funcs(),
        *bits,
        "* iint held at the ring's bias; the source's current is the DAC's output",
        "viint iint 0 %g" % iint_v,
        "xdac vdd 0 nbias d0 d1 d2 d3 d4 d5 d6 d7 iint dac_mm",
        *tail,
        ".endc",
        ".end", ""])


def bit_driver(k, source):
    """Bit k from a bench source through a kit inverter (the logic's driver), with the wire of a
    net between blocks; the source gives the inverted level."""
    return ["vs%d s%d 0 %s" % (k, k, source),
            "xi%d 0 vdd s%d d%d INVx1_ASAP7_75t_R" % (k, k, k),
            "cw%d d%d 0 {0.5f*wire*cfac}" % (k, k)]

def settle_deck(env, subs, kitfile, iint_v):
    """127 -> 128 at 1 ns, back at 4.2 ns; kit inverters drive the bits."""
    lines = ["* dac settling: code 127 <-> 128 through kit inverters",
             ".include %s" % env.header, ".include %s" % kitfile, *subs,
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 vdd nbias pbias vbref bias_mm"]
    t1, t2, e = 1e-9, 1e-9 + T_REF, 10e-12
    for k in range(8):
        lo, hi = (0.0, env.vdd) if k < 7 else (env.vdd, 0.0)   # 127 then 128, inverted by the driver
        lines += bit_driver(k, "pwl(0 %g %.4e %g %.4e %g %.4e %g %.4e %g)"
                            % (lo, t1, lo, t1 + e, hi, t2, hi, t2 + e, lo))
    lines += ["viint iint 0 %g" % iint_v,
              "xdac vdd 0 nbias d0 d1 d2 d3 d4 d5 d6 d7 iint dac_mm",
              "* tight tolerances: large gate charges leave LSB-sized integration error at the defaults;",
              "* Gear's rule: under the trapezoidal rule i(viint) rings from step to step",
              ".option reltol=1e-4 chgtol=1e-16 method=gear",
              ".control",
              "tran 2p %.4e 0 5p" % (t2 + T_REF),
              "wrdata tr.dat -i(viint)",
              ".endc", ".end", ""]
    return "\n".join(lines), t1, t2


def powerup_deck(env, subs, kitfile, iint_v, code, out):
    """The bias and the DAC from power-up at one code: every node from 0 V (uic), the supply and
    the bias's enable at vdd from t = 0, the bits from kit inverters on the same supply."""
    lines = ["* dac from power-up at code %d: bias enabled from t = 0, bits through kit inverters" % code,
             ".include %s" % env.header, ".include %s" % kitfile, *subs,
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 vdd nbias pbias vbref bias_mm"]
    for k in range(8):
        lines += bit_driver(k, "%g" % (0.0 if (code >> k) & 1 else env.vdd))   # inverted
    lines += ["viint iint 0 %g" % iint_v,
              "xdac vdd 0 nbias d0 d1 d2 d3 d4 d5 d6 d7 iint dac_mm",
              ".option reltol=1e-4 chgtol=1e-16 method=gear",
              ".control",
              "tran 5p %.4e 0 20p uic" % POWERUP_T,
              "wrdata %s -i(viint)" % out,
              ".endc", ".end", ""]
    return "\n".join(lines)


# --- the bench -----------------------------------------------------------------------------------

def main(argv):
    write_worst = None
    if argv[:1] == ["--write-worst"] and len(argv) == 2:
        write_worst = argv[1]
    elif argv:
        raise BenchError("usage: dacmm.py [--write-worst FILE] | --selftest")
    env = lb.Env()
    if env.corner not in IINT_V:
        raise BenchError("no iint bias for corner %s" % env.corner)
    iint_v = IINT_V[env.corner]
    lb.spiceinit(env.dir)
    with open(env.netlist) as f:
        net = f.read()
    dac, bias = subckt(net, "dac"), subckt(net, "bias")

    def one(seed):
        rng = random.Random(seed) if seed else None
        d, nd = with_mismatch(dac, "dac_mm", rng)
        b, nb = with_mismatch(bias, "bias_mm", rng)
        lb.log("dacmm: seed %d (%d dac and %d bias devices drawn)" % (seed, nd, nb))
        name = "dc_s%02d" % seed
        op_txt = os.path.join(env.dir, name + "_op.txt")
        if os.path.exists(op_txt):
            os.remove(op_txt)                      # never a value from an earlier run
        lb.run(env.dir, name + "_op", dc_deck(env, d + b, iint_v, op_out=name + "_op.txt"))
        with open(op_txt) as f:
            start = nodesets(f.read())
        lb.run(env.dir, name, dc_deck(env, d + b, iint_v, start=start).replace("dc.dat", name + ".dat"))
        xs, (ys,) = read_rows(os.path.join(env.dir, name + ".dat"), 1)
        return table_from_sweep(xs, ys), (d, b)

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        done = dict(zip([0] + SEEDS, pool.map(one, [0] + SEEDS)))
    tables = {s: done[s][0] for s in done}
    nominal = done[0][1]
    nom = tables[0]
    st = stats([tables[s] for s in SEEDS])
    worst_seed = SEEDS[st.pop("worst_index")]
    lsb = (nom[255] - nom[0]) / 255

    lb.log("dacmm: settling 127 <-> 128 and power-up at codes %s, nominal"
           % ", ".join(map(str, POWERUP_CODES)))
    kit = lb.kit_cells(env.dir, env.netlist, ["INVx1_ASAP7_75t_R"])
    deck, t1, t2 = settle_deck(env, nominal[0] + nominal[1], kit, iint_v)
    decks = [("settle", deck)]
    for code in POWERUP_CODES:
        name = "powerup_%d" % code
        decks.append((name, powerup_deck(env, nominal[0] + nominal[1], kit, iint_v, code, name + ".dat")))
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        list(pool.map(lambda nd: lb.run(env.dir, *nd), decks))

    path = os.path.join(env.dir, "tr.dat")
    t, (i,) = read_rows(path, 1)
    up = settle_time(t, i, t1, t2, nom[128], SETTLE_TOL * lsb)
    dn = settle_time(t, i, t2, t2 + T_REF, nom[127], SETTLE_TOL * lsb)
    settle, resid = max(up[0], dn[0]), max(up[1], dn[1]) / lsb
    q_up = excess_charge(path, "1", t1, t2, nom[128])
    q_dn = excess_charge(path, "1", t2, t2 + T_REF, nom[127])
    lb.log("dacmm: edge charge 127 -> 128 %.3f fC, 128 -> 127 %.3f fC (LSB*T_REF = %.3f fC)"
           % (q_up * 1e15, q_dn * 1e15, lsb * T_REF * 1e15))
    t_pu = []
    for code in POWERUP_CODES:
        t, (i,) = read_rows(os.path.join(env.dir, "powerup_%d.dat" % code), 1)
        if not 0 <= t[0] < 1e-12:
            raise BenchError("power-up run at code %d starts at %g s" % (code, t[0]))
        tp, res = settle_time(t, i, t[0], POWERUP_T, nom[code], POWERUP_TOL * nom[code])
        lb.log("dacmm: power-up at code %d: within %g %% of %.3f uA from %.2f ns (%.3f %% off at %g ns)"
               % (code, 100 * POWERUP_TOL, 1e6 * nom[code], 1e9 * tp, 100 * res / nom[code],
                  1e9 * POWERUP_T))
        t_pu.append(tp)

    figs = {"lsb_ua": 1e6 * lsb, "ped_ua": 1e6 * nom[0],
            "nominal_dnl_lsb": max(abs(s - 1) for s in steps_lsb(nom))}
    figs.update(st)
    figs["worst_seed"] = worst_seed
    figs["settle_ns"] = 1e9 * settle
    figs["settle_resid_lsb"] = resid
    figs["glitch_lsb"] = max(abs(q_up), abs(q_dn)) / (lsb * T_REF)
    figs["glitch_pair_lsb"] = (q_up + q_dn) / (lsb * T_REF)
    figs["powerup_settle_ns"] = 1e9 * max(t_pu)
    tab = tables[worst_seed]
    for path in [os.path.join(env.dir, WORST_FILE)] + ([write_worst] if write_worst else []):
        with open(path, "w") as f:
            f.write("# generated by benches/dacmm.py (each run writes it into its folder as %s;\n"
                    "# --write-worst FILE writes it to FILE too)\n" % WORST_FILE)
            f.write("# corner %s, seed %d (the worst |DNL| of seeds 1-40), %s\n"
                    % (env.corner, worst_seed, datetime.date.today().isoformat()))
            f.write("# DAC current at code 0..255 over that at 255, one a line (code 0 reads %.4f:\n"
                    "# the pedestal and leakage); iint held at %.2f V\n" % (tab[0] / tab[255], iint_v))
            for c in range(256):
                f.write("%.7f\n" % (tab[c] / tab[255]))
        lb.log("dacmm: wrote %s" % path)
    lb.figures(figs)


# --- self-test -----------------------------------------------------------------------------------

def selftest():
    fails = []

    def check(name, ok):
        if not ok:
            fails.append(name)
        lb.log("selftest %-40s %s" % (name, "ok" if ok else "FAIL"))

    def fails_with(fn, *a):
        try:
            fn(*a)
        except BenchError:
            return True
        return False

    ideal = [1e-6 * (5 + c) for c in range(256)]
    st = stats([ideal, ideal])
    check("ideal table: DNL 0", st["worst_dnl_lsb"] < 1e-9 and st["nonmono_pct"] == 0)
    bent = list(ideal)
    for c in range(128, 256):
        bent[c] -= 2.5e-6                          # 127 -> 128 falls by 1.5 LSB (scaled)
    s = steps_lsb(bent)
    lsb = (bent[255] - bent[0]) / 255 * 1e6
    check("fold at 128: step -1.5 uA/LSB", abs(s[127] - (-1.5 / lsb)) < 1e-9)
    st = stats([ideal, bent])
    check("fold at 128: one seed of two non-monotonic", st["nonmono_pct"] == 50.0)
    check("fold at 128: worst is the second", st["worst_index"] == 1)
    check("fold at 128: seg 8 sigma = half the spread",
          abs(st["seg_sigma_lsb_8"] - abs(s[127] - 1) / 2) < 1e-9)
    check("fold at 128: min step", abs(st["min_step_lsb"] - min(s)) < 1e-12)
    check("15 segment steps and 3 binary carries printed",
          sorted(k for k in st if k.startswith(("seg_", "bin_")))
          == sorted(["seg_sigma_lsb_%d" % K for K in range(1, 16)]
                    + ["bin_sigma_lsb_%d" % B for B in (2, 4, 8)]))
    bump = list(ideal)
    for c in range(16 * 5 + 8, 256):
        bump[c] += 0.4e-6                          # the carry into d3 of segment 5 gains 0.4 uA
    sb, si = steps_lsb(bump), steps_lsb(ideal)
    st = stats([ideal, bump])
    check("binary carry into 8: sigma of segment 5's",
          abs(st["bin_sigma_lsb_8"] - abs(sb[16 * 5 + 7] - si[16 * 5 + 7]) / 2) < 1e-9
          and st["bin_sigma_lsb_4"] < 0.01 and st["seg_sigma_lsb_5"] < 0.01)
    w = [k / 1000 for k in range(1001)]
    r = [ramp(x) for x in w]
    check("ramp: rails at the ends, rising",
          abs(r[0]) < 1e-12 and abs(r[-1] - 1) < 1e-12 and all(b >= a for a, b in zip(r, r[1:])))
    n = round(1 / STEP)
    mid = sum(1 for k in range(n) if abs(ramp(k / n) - 0.5) <= 0.02)
    check("ramp: a quarter of a step's points within 0.02 of mid-rail", mid >= n // 4)
    xs = [k * STEP for k in range(int(255 / STEP) + 1)]
    ys = [ideal[gray(math.floor(x))] if abs(x - round(x)) > 1e-9 else ideal[gray(round(x))]
          for x in xs]
    check("Gray sweep gives the table back", table_from_sweep(xs, ys) == ideal)
    check("missing code fails", fails_with(table_from_sweep, xs[:-8], ys[:-8]))
    ys2 = list(ys)
    ys2[40] = float("nan")
    check("nan in sweep fails", fails_with(table_from_sweep, xs, ys2))
    check("index backwards fails", fails_with(table_from_sweep, xs[::-1], ys[::-1]))
    check("flat table fails", fails_with(steps_lsb, [1e-6] * 256))
    path = os.path.join(os.environ.get("TMPDIR", "/tmp"), "dacmm_selftest_%d.dat" % os.getpid())
    for text, label in (("0 1\n1 nan\n", "nan in data fails"), ("0 1\n2 1\n1 1\n", "x backwards fails"),
                        ("0 1\n1 x\n", "garbled data fails"), ("0 1 2\n", "short line fails")):
        with open(path, "w") as f:
            f.write(text)
        check(label, fails_with(read_rows, path, 1))
    os.remove(path)
    t = [k * 1e-12 for k in range(1000)]
    i = [1.0 - math.exp(-(x - 100e-12) / 50e-12) if x > 100e-12 else 0.0 for x in t]
    st_, res_ = settle_time(t, i, 100e-12, 999e-12, 1.0, 1e-3)
    check("settle of a 50 ps exponential to 1e-3: 345 ps", abs(st_ - 345e-12) < 2e-12 and res_ < 1e-3)
    check("never settled: the whole window", settle_time(t, i, 100e-12, 999e-12, 2.0, 0.1)[0] > 898e-12)
    i2 = [1.0 + 0.5 * math.exp(-x / 100e-12) * math.cos(x / 30e-12) for x in t]
    st_, _ = settle_time(t, i2, 0.0, 999e-12, 1.0, 0.01)
    check("ringing settle to 1 %: last excursion", 300e-12 < st_ < 400e-12
          and all(abs(y - 1) < 0.01 for x, y in zip(t, i2) if x > st_))
    if os.path.exists(lb.MEAS):
        with open(path, "w") as f:
            for x in range(0, 3001):
                f.write("%.6e %.9e\n" % (x * 1e-12, 2e-6 + (1e-6 if 1000 <= x < 1500 else 0.0)))
        q = excess_charge(path, "1", 0.5e-9, 2.5e-9, 2e-6)
        check("excess charge through meas avg: 1 uA for 0.5 ns", abs(q - 0.5e-15) < 0.01e-15)
        check("excess charge beyond the data fails", fails_with(excess_charge, path, "1", 0.0, 5e-9, 0.0))
        os.remove(path)
    else:
        check("meas built (%s)" % lb.MEAS, False)
    op = ("bg0#branch = 4.083010075054e-12\nn.xbias.nn1#t = 4.268719562533e-01\n"
          "xdac.d1n = 6.649695502412e-01\n\nnbias = 3.606890622145e-01\n")
    ns = nodesets(op)
    check("op values: node voltages only, '#' names left out",
          ns == [("xdac.d1n", 0.6649695502412), ("nbias", 0.3606890622145)])
    check("op values: unparsed line fails", fails_with(nodesets, op + "Note: no data\n"))
    check("op values: nan fails", fails_with(nodesets, op + "xdac.db = nan\n"))
    check("op values: none fails", fails_with(nodesets, "viint#branch = -1e-6\n"))

    class FakeEnv:
        header, vdd = "header.spice", 0.7
    sweep = dc_deck(FakeEnv, [], 0.24, start=ns + [("n%d" % k, 0.1) for k in range(5)])
    opdeck = dc_deck(FakeEnv, [], 0.24, op_out="x_op.txt")
    check("sweep deck: every node set, no noopiter",
          ".nodeset v(xdac.d1n)=0.6649695502412 v(nbias)=0.3606890622145" in sweep
          and "v(n4)=0.1" in sweep and sweep.count(".nodeset") == 2
          and "noopiter" not in sweep and "\ndc vcode 0 " in sweep)
    check("op deck: op under noopiter, values printed, no sweep",
          "noopiter" in opdeck and "\nop\n" in opdeck and "print all > x_op.txt" in opdeck
          and ".nodeset" not in opdeck and "dc vcode" not in opdeck)
    net = ".subckt dac a b\nN1 a b 0 0 nmos_lvt nfin=4 l=20n $ x\n+ \nC1 a 0 1f\n.ends dac\n"
    d, n = with_mismatch(subckt(net, "dac"), "dac_mm", random.Random(1))
    check("mismatch copy: one device drawn", n == 1 and "delvtrand=" in d[1] and d[0].split()[1] == "dac_mm")
    lb.log("selftest: %d failed" % len(fails))
    return 1 if fails else 0


if __name__ == "__main__":
    if sys.argv[1:] == ["--selftest"]:
        sys.exit(selftest())
    try:
        main(sys.argv[1:])
    except lb.BenchError as e:
        lb.log("dacmm bench failed: %s" % e)
        sys.exit(1)
