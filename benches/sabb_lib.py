"""StrongARM bang-bang detector (sabb): flip point, decision time and mismatch offset, as time.

Importable: the loop bench can call offsets() (with a Runner at its own corner) for the StrongARM's
mismatch offset.

Definitions (all at the sabb's pins, crossings at vdd/2):
  skew      = t(fb = fbb, fb rising) - t(clk rises through vdd/2); fb early is negative. The fb/fbb
              crossing is the differential input's zero; fb's own vdd/2 crossing, where the loop
              reads its phase, lies half the divider's fb/fbb skew (fb's rise against fbb's fall,
              printed on its own) from it.
  flip skew = the skew at which the decision flips: q = 1 below it, q = 0 above it (t50, the
              aperture delay). Found by testing several skews in one transient, one clk cycle each,
              and narrowing the bracket (a k-ary bisection), not by a full sweep.
  decision  = clk rising to the first of q, qb crossing vdd/2 towards its new value in that cycle.
              A cycle whose decision equals the one the SR latch held moves neither q nor qb;
              every cycle is also timed at the StrongARM's outputs a, b before the latch
              (sa decision: a - b reaching -vdd/2 for q = 1, +vdd/2 for q = 0), and the bench
              gives such a cycle the sa decision plus the latch's delay (see benches/sabb.py).

Bench circuit (one copy of the sabb for each mismatch draw in a deck), started from power-up
(every node at 0 V, the supply ramped in T_RAMP; no operating point is solved, see deck()):
  clk       kit INVx1 driven by an 18 ps source edge, 0.5 fF of wire between blocks;
  fb, fbb   from the divider's own devices, as in the loop: the toggle flop T of div678 and its
            output stage (fb and fbb from one latch, the cross-coupled pair), taken from div678's
            netlist (divider_cone()) and clocked on its clock net qb_ by a kit INVxp67 (2 + 2
            fins, as div678's own qb_ inverter) from a source edge; T toggles at each rise of
            qb_, so each test cycle gives qb_ two pulses (fb's rise, then its fall);
            0.5 fF of wire each, and fb also clocks the PFD's fb flop (the kit
            DFFASRHQNx1_ASAP7_75t_SL, D low, set by a SETN pulse each cycle as the PFD's reset
            does);
  q, qb     each loads a kit DFFHQNx1's D pin (the retiming flop), or a kit INVx1 (light), and
            0.5 fF of wire.
A test is placed by its source offset; the search works on the skew it measures at the pins
(pin_skew0(): the pin skew at zero source offset, from which every bracket is placed).
The kit cells are read from the kit's SPICE (with its parasitics) and their devices renamed for
the BSIM-CMG OSDI model. Mismatch: threshold offsets delvtrand drawn with sigma = 10 mV/sqrt(nfin)
for the input pair, both latch pairs and the two input inverters, from fixed seeds.
"""
import bisect
import itertools
import math
import operator
import os
import random
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import luce_bench as lb  # noqa: E402  (puts tools/ on the path)
import kitcells  # noqa: E402

SIGMA_1FIN = 0.010                     # V: threshold sigma of a one-fin device (the specification's)
# mismatch parameters of the sabb subcircuit and the fin count of the device each one shifts
MISMATCH_NFIN = {"dvn1": 4, "dvn2": 4, "dvn3": 2, "dvn4": 2, "dvp5": 2, "dvp6": 2,
                 "dvp7": 2, "dvn8": 2, "dvp9": 2, "dvn10": 2}
SEEDS = list(range(1, 33))              # the 32 fixed seeds of the mismatch loop
PFD_FLOP = "DFFASRHQNx1_ASAP7_75t_SL"   # the PFD's fb flop (ip/pfd.sp), a load on fb
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVxp67_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", PFD_FLOP]
# q/qb loads: "flop" = a kit DFFHQNx1 D pin each (the retiming flop); "light" = a kit INVx1 each,
# whose input is the same 3 + 3 fins of rvt gate as the flop's D pin, with 2 devices against 24
# (for the flips and the mismatch loop; the bench prints the flip skew's shift between the two)
DIV_CELL = "div678"                     # fb and fbb come from this block's toggle and output stage
DIV_CLOCK = "qb_"                       # ... clocked on this net of it (the toggle flop's clock)

PERIOD = 290e-12        # one test a cycle: clk high 160 ps (decision), low 130 ps (precharge)
CLK_HIGH = 160e-12
T_RAMP = 100e-12        # the supply's ramp from 0 V (power-up)
T_SET = 150e-12         # qb_ is held high through the ramp until then (the toggle evaluating:
                        # b3 has no pull-up, so the toggle's pmos charges xt with the supply and fb
                        # starts high); qb_ then falls (precharge) and one pulse at T_FALL0 takes fb
                        # low before the first cycle. From 0 V with qb_ low through the ramp the
                        # start raced: at ff, 125 C, 0.665 V xt charged before b3's precharge
                        # turned its pmos off, fb rose at 107 ps, and the first pulse left runts
                        # on fb and fbb (loop bench's offset step at that crossing, doc/failures.md)
T_FALL0 = 200e-12       # that pulse's qb_ source edge (fb falls about QB_LEAD after it)
T0 = 450e-12            # first clk source edge: fb low for about 130 ps or more before the first
                        # cycle's rise, whose qb_ edge comes as early as T0 - 115 ps (bracket ends)
TR_CLK = 18e-12         # source edges
QB_LEAD = 60e-12        # qb_'s source edge leads the fb edge it makes by about this (clk's
                        # source-to-pin delay less qb_'s source-to-fb; pin_skew0() measures the rest)
QB_HIGH = 50e-12        # qb_ pulse width: the toggle evaluates while qb_ is high, and
                        # precharges while it is low (at least 30 ps left at the bracket's ends)
FB_FALL = 180e-12       # fb falls this long after its cycle's clk source edge (clk low); fb is
                        # then low for 45 ps or more before the next cycle's rise (ss edges)
SETN_AT = 100e-12       # the PFD flop's SETN pulse (50 ps) this long after the clk source edge:
                        # it sets the flop while fb is high, as the PFD's reset does in the loop
PIN_SPAN = 20e-12       # first bracket: pin skews -20 .. +20 ps (the flip lies within 1 ps of 0)
METHOD = "gear"         # integration method: under trap a mismatch deck stopped at ff (-40 C;
                        # "timestep too small" in a test at the flip, as fb clocked the PFD's
                        # slvt flop while the StrongARM decided; that deck ran with either of
                        # them removed, with the flop's devices lvt, or under Gear). sabb bench
                        # at tt, 125 C, 0.665 V: offset_sigma_ps 0.166 (trap), 0.168 (Gear);
                        # step_shift_ps 0.05 (trap), 0.24 (Gear); at ff -0.29 (Gear)
MISMATCH_TSTEP = "2p"    # the mismatch loop's time step (the bench's step_shift_ps checks it)
PRESET = 12e-12         # a preset cycle's skew lies this far outside the bracket
SAMPLE = 150e-12        # a - b must stand decided this long after the clk pin edge (clk still
                        # high): the decision limit
Q_END = 5e-12           # q/qb are read this long before the next cycle's clk source edge
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# a simulation failed, or a crossing or measure that the bench needs is missing: the benches' one
# error class, so that the loop bench stops on it as on its own
BenchError = lb.BenchError


def kit_text(names, pdk_root, have=()):
    """Subcircuits of the kit cells `names` (with their parasitic subcircuits), M -> N devices,
    by tools/kitcells.py, the project's one reader of the kit's cell netlist: cells ending in _SL
    from the kit's SL netlist, the others from its R netlist; cells in `have` (upper case, already
    in the bench's netlist) are left out."""
    out = []
    for lib in ("R", "SL"):
        want = [n for n in names if n.rsplit("_", 1)[-1] == lib and n.upper() not in have]
        if not want:
            continue
        src = os.path.join(pdk_root, "asap7", "netlist", "asap7sc7p5t_28_%s.sp" % lib)
        try:
            out += kitcells.extract(src, want)
        except (OSError, ValueError, KeyError) as err:
            raise BenchError("kit cells from %s: %s" % (src, err))
    return "\n".join(out) + "\n"


def _subckts_in(path):
    """Upper-case names of the subcircuits that a netlist file defines."""
    with open(path) as f:
        return {m.upper() for m in re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", f.read())}


def divider_cone(text, cell=DIV_CELL, clock=DIV_CLOCK, outs=("fb", "fbb")):
    """The devices of subcircuit `cell` (in netlist text) that make its outputs `outs` from its
    net `clock`: every device whose channel touches a net of the cone, starting from the outputs
    and following channels and gates back to the supply ports and `clock`; with the capacitors
    on the cone's nets and the clock net. Gates on the cone's nets of devices outside it are
    left out (the generated text names them). Returned as the subcircuit `<cell>_fbout vdd vss <clock> <outs>` (one
    text). The cone must not reach another port of the cell (else the clock net is not the one
    named) and must hold a device driving each output."""
    lines, cur, body, ports = [], None, None, None
    for raw in text.splitlines():
        st = raw.strip()
        if not st or st.startswith("*"):
            continue
        if st.startswith("+"):
            if lines:
                lines[-1] += " " + st[1:].strip()
            continue
        lines.append(re.split(r"\s\$", st, maxsplit=1)[0])
    for ln in lines:
        w = ln.split()
        if w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            cur = [x for x in w[2:] if "=" not in x]
            body = []
        elif cur is not None and w[0].lower() == ".ends":
            ports = cur
            break
        elif cur is not None:
            body.append(w)
    if ports is None:
        raise BenchError("no subcircuit %s in the netlist" % cell)
    if len(ports) < 2 or any(o not in ports for o in outs):
        raise BenchError("%s: ports %s lack the supplies or %s" % (cell, ports, ", ".join(outs)))
    rails = set(ports[:2])
    devs = [w for w in body if w[0][:1].upper() in "NM"]
    net, keep = set(outs), []
    grow = True
    while grow:
        grow = False
        for w in devs:
            if w in keep or not (w[1] in net or w[3] in net):
                continue
            keep.append(w)
            for n in (w[1], w[2], w[3]):
                if n not in rails and n != clock and n not in net:
                    net.add(n)
                    grow = True
    reach = (net & set(ports)) - set(outs)
    if reach:
        raise BenchError("%s: the cone of %s from %s reaches the port(s) %s: no net %s clocks "
                         "the output latch" % (cell, ", ".join(outs), clock, ", ".join(sorted(reach)), clock))
    for o in outs:
        if not any(w[1] == o or w[3] == o for w in keep):
            raise BenchError("%s: no device drives %s" % (cell, o))
    caps = [w for w in body if w[0][:1].upper() == "C" and (w[1] in net | {clock} or w[2] in net | {clock})]
    name = "%s_fbout" % cell
    # gates on the cone's nets of devices outside it (their channels are the cell's other nets)
    left = ["%s (%s)" % (w[0], w[2]) for w in devs if w not in keep and w[2] in net]
    out = ["* %s: %s's devices from %s to %s (%d devices), generated by benches/sabb_lib.py"
           % (name, cell, clock, " ".join(outs), len(keep)),
           "* gate loads outside the cone, left out: %s" % (", ".join(left) or "none"),
           ".subckt %s %s %s %s %s" % (name, ports[0], ports[1], clock, " ".join(outs))]
    out += [" ".join(w) for w in keep + caps] + [".ends %s" % name]
    return "\n".join(out) + "\n"


def write_spiceinit(workdir, pdk_root):
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
        f.write("osdi %s\n" % os.path.join(pdk_root, "asap7", "models", "osdi", "bsimcmg.osdi"))


def draw(seed):
    """Mismatch of one seed: {param: volts}, sigma = 10 mV/sqrt(nfin)."""
    rng = random.Random(seed)
    return {p: rng.gauss(0.0, SIGMA_1FIN / math.sqrt(n)) for p, n in sorted(MISMATCH_NFIN.items())}


def _ps(t):
    return "%.4fp" % (t * 1e12)


def _pwl(points):
    return " ".join("%s %.6g" % (_ps(t), v) for t, v in points)


def deck(header, netlist, kitfile, divfile, copies, vdd, stop, datafile, load="flop", tstep="1p"):
    """A deck with one bench copy for each entry of `copies`: (dv dict, list of source offsets).

    It starts from power-up: every node at 0 V (uic) and the supply ramped over T_RAMP. No
    operating point is solved: with clk low the SR latch holds (a = b = vdd) and has two states
    and a middle point between them. At tt, 125 C, 0.665 V Newton and dynamic gmin stepping
    failed, true gmin stepping met singular matrices (at a node named ...n16#t: with four
    terminals given, ngspice so names a device's internal drain node, here the latch's N16), and
    source stepping settled at the middle (q = qb = 0.325 V); a .nodeset of q and qb gave the
    same middle. The divider's toggle, too, holds xt only dynamically while qb_ is low.
    qb_ is held high (the toggle evaluating) through the supply's ramp, so that the toggle starts
    with xt high (fb high), then one qb_ pulse takes fb low before the first cycle (T_SET,
    T_FALL0); each copy's first cycle is a preset."""
    lines = ["* sabb bench (generated by benches/sabb_lib.py)",
             ".include %s" % header, ".include %s" % netlist, ".include %s" % kitfile,
             ".include %s" % divfile,
             "Vdd vdd 0 pwl(0 0 %s %.6g)" % (_ps(T_RAMP), vdd)]
    ncyc = max(len(c[1]) for c in copies)
    # clk source (inverted: a kit inverter drives the pin), and the PFD flops' SETN (inverted)
    pts, sp = [(0, vdd)], [(0, 0)]
    for k in range(ncyc):
        t = T0 + k * PERIOD
        pts += [(t, vdd), (t + TR_CLK, 0), (t + CLK_HIGH, 0), (t + CLK_HIGH + TR_CLK, vdd)]
        sp += [(t + SETN_AT, 0), (t + SETN_AT + TR_CLK, vdd), (t + SETN_AT + 50e-12, vdd),
               (t + SETN_AT + 50e-12 + TR_CLK, 0)]
    lines += ["Vcs cs 0 pwl(%s)" % _pwl(pts), "Vsn sn 0 pwl(%s)" % _pwl(sp),
              "Xds 0 vdd sn setn INVx1_ASAP7_75t_R"]
    save = []
    for i, (dv, offs) in enumerate(copies):
        # qb_ source (inverted): for cycle k at offset d, a qb_ pulse QB_LEAD before fb's wanted
        # rise (clk's source edge + d), and one QB_LEAD before its fall (FB_FALL)
        qp = [(0, 0), (T_SET, 0), (T_SET + TR_CLK, vdd)]
        t = T_FALL0
        qp += [(t, vdd), (t + TR_CLK, 0), (t + QB_HIGH, 0), (t + QB_HIGH + TR_CLK, vdd)]
        for k, d in enumerate(offs):
            for t in (T0 + k * PERIOD + d - QB_LEAD, T0 + k * PERIOD + FB_FALL - QB_LEAD):
                qp += [(t, vdd), (t + TR_CLK, 0), (t + QB_HIGH, 0), (t + QB_HIGH + TR_CLK, vdd)]
        lines += ["Vqs%d qs%d 0 pwl(%s)" % (i, i, _pwl(qp)),
                  "Xdc%d 0 vdd cs clk%d INVx1_ASAP7_75t_R" % (i, i),
                  "Xdq%d 0 vdd qs%d qk%d INVxp67_ASAP7_75t_R" % (i, i, i),
                  "Xdv%d vdd 0 qk%d fb%d fbb%d %s_fbout" % (i, i, i, i, DIV_CELL),
                  # the PFD's fb flop: CLK D RESETN SETN QN as in ip/pfd.sp
                  "Xpf%d 0 vdd fb%d 0 vdd setn pq%d %s" % (i, i, i, PFD_FLOP)]
        for n in ("clk", "fb", "fbb", "q", "qb"):
            lines.append("Cw%s%d %s%d 0 {0.5f*wire*cfac}" % (n, i, n, i))
        par = " ".join("%s=%.6g" % (p, v) for p, v in sorted(dv.items()))
        lines.append("Xsa%d vdd 0 clk%d fb%d fbb%d q%d qb%d sabb %s" % (i, i, i, i, i, i, par))
        # loads: the retiming flop's D pin on q, the same on qb; their clocks held low
        if load == "flop":
            lines += ["Xlq%d 0 vdd 0 q%d nq%d DFFHQNx1_ASAP7_75t_R" % (i, i, i),
                      "Xlb%d 0 vdd 0 qb%d nb%d DFFHQNx1_ASAP7_75t_R" % (i, i, i)]
        elif load == "light":
            lines += ["Xlq%d 0 vdd q%d nq%d INVx1_ASAP7_75t_R" % (i, i, i),
                      "Xlb%d 0 vdd qb%d nb%d INVx1_ASAP7_75t_R" % (i, i, i)]
        else:
            raise BenchError("unknown load %r" % load)
        # a, b: the StrongARM's outputs before the SR latch (time every decision, q changing or not)
        save += ["v(clk%d)" % i, "v(fb%d)" % i, "v(fbb%d)" % i, "v(q%d)" % i, "v(qb%d)" % i,
                 "v(xsa%d.a)" % i, "v(xsa%d.b)" % i]
    lines += [".options method=%s" % METHOD,
              ".control",
              "tran %s %s uic" % (tstep, _ps(stop)),
              "wrdata %s %s" % (datafile, " ".join(save)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", save


def _read(datafile, nsig):
    """wrdata columns: (time, value) pairs for each vector. Every number must be finite, every
    pair's time the same, and time must never run backwards (equal times are allowed)."""
    t, cols = [], [[] for _ in range(nsig)]
    with open(datafile) as f:
        for n, line in enumerate(f, 1):
            w = line.split()
            if not w:
                continue
            try:
                vals = [float(x) for x in w]
            except ValueError:
                raise BenchError("unparsed line %d in %s: %r" % (n, datafile, line))
            if len(vals) != 2 * nsig:
                raise BenchError("line %d in %s has %d numbers, not %d: %r"
                                 % (n, datafile, len(vals), 2 * nsig, line))
            if not all(math.isfinite(x) for x in vals):
                raise BenchError("non-finite number at line %d in %s: %r" % (n, datafile, line))
            if any(vals[2 * j] != vals[0] for j in range(nsig)):
                raise BenchError("time columns differ at line %d in %s: %r" % (n, datafile, line))
            if t and vals[0] < t[-1]:
                raise BenchError("time runs backwards at line %d in %s (%.6g after %.6g)"
                                 % (n, datafile, vals[0], t[-1]))
            t.append(vals[0])
            for j in range(nsig):
                cols[j].append(vals[2 * j + 1])
    if len(t) < 10:
        raise BenchError("no waveform in %s" % datafile)
    return t, cols


def _check_samples(t, v):
    """Whole vectors, as crossing() and value_at() read them: the same length (2 or more), every
    sample finite, time never running backwards (the searches bisect it). Fast: sums and
    comparisons in C; the loop that names the point runs only on a failure."""
    if len(t) != len(v) or len(t) < 2:
        raise BenchError("time and vector differ in length or hold under 2 samples")
    if not (math.isfinite(sum(t)) and math.isfinite(sum(v))):
        k = next(k for k in range(len(t)) if not (math.isfinite(t[k]) and math.isfinite(v[k])))
        raise BenchError("non-finite sample at point %d (time %r, value %r)" % (k, t[k], v[k]))
    if any(map(operator.gt, t, itertools.islice(t, 1, None))):
        k = next(k for k in range(1, len(t)) if t[k] < t[k - 1])
        raise BenchError("time runs backwards at point %d (%.6g after %.6g)" % (k, t[k], t[k - 1]))


def crossing(t, v, level, rising, t_from, t_to):
    """First crossing of `level` in the given direction within [t_from, t_to], interpolated.
    None when there is none; a non-finite sample, level or bound, or time running backwards,
    raises BenchError."""
    _check_samples(t, v)
    if not all(math.isfinite(x) for x in (level, t_from, t_to)):
        raise BenchError("crossing: a non-finite level or window")
    for j in range(max(1, bisect.bisect_left(t, t_from)), len(t)):
        if t[j - 1] > t_to:
            break
        a, b = v[j - 1] - level, v[j] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return t[j - 1] + (t[j] - t[j - 1]) * a / (a - b)
    return None


def value_at(t, v, tx):
    """v at time tx, interpolated; tx must lie within the run."""
    _check_samples(t, v)
    if not math.isfinite(tx):
        raise BenchError("value_at: time is not finite")
    if tx < t[0]:
        raise BenchError("time %.3g before the run" % tx)
    for j in range(max(1, bisect.bisect_left(t, tx)), len(t)):
        if t[j] >= tx:
            if t[j] == t[j - 1]:
                return v[j]
            return v[j - 1] + (v[j] - v[j - 1]) * (tx - t[j - 1]) / (t[j] - t[j - 1])
    raise BenchError("time %.3g beyond the run" % tx)


def cycles_of(t, sigs, ncycles, vdd, label):
    """The cycle results of one bench copy (see Runner.run) from its waveforms
    sigs = (clk, fb, fbb, q, qb, a, b), cycle k's clk source edge at T0 + k * PERIOD."""
    clk, fb, fbb, q, qb, a, b = sigs
    half = vdd / 2
    dif = [x - y for x, y in zip(fb, fbb)]
    dab = [x - y for x, y in zip(a, b)]
    cyc = []
    for k in range(ncycles):
        ts = T0 + k * PERIOD
        tc = crossing(t, clk, half, True, ts, ts + PERIOD / 2)
        tf = crossing(t, fb, half, True, ts - PERIOD / 4, ts + PERIOD / 2)
        tx = crossing(t, dif, 0.0, True, ts - PERIOD / 4, ts + PERIOD / 2)
        tg = crossing(t, fbb, half, False, ts - PERIOD / 4, ts + PERIOD / 2)
        f2 = crossing(t, fb, 0.2 * vdd, True, ts - PERIOD / 4, ts + PERIOD / 2)
        f8 = crossing(t, fb, 0.8 * vdd, True, ts - PERIOD / 4, ts + PERIOD / 2)
        g8 = crossing(t, fbb, 0.8 * vdd, False, ts - PERIOD / 4, ts + PERIOD / 2)
        g2 = crossing(t, fbb, 0.2 * vdd, False, ts - PERIOD / 4, ts + PERIOD / 2)
        if None in (tc, tf, tx, tg, f2, f8, g8, g2):
            raise BenchError("%s cycle %d: a clk or fb/fbb crossing is missing" % (label, k))
        # q/qb at the cycle's end (the SR latch holds them through precharge): near the flip the
        # latch can still be moving at SAMPLE (ss with wire loads doubled: q rose through vdd/2
        # about 130 ps after clk in a test at the flip, while a - b had decided by 60 ps)
        tend = ts + PERIOD - Q_END
        vq = value_at(t, q, tend)
        vb = value_at(t, qb, tend)
        if not ((vq > 0.7 * vdd and vb < 0.3 * vdd) or (vq < 0.3 * vdd and vb > 0.7 * vdd)):
            raise BenchError("%s cycle %d: q/qb undecided at the cycle's end, %.0f ps after clk "
                             "(q %.3f V, qb %.3f V)" % (label, k, (tend - tc) * 1e12, vq, vb))
        d = [x for x in (crossing(t, q, half, vq > half, tc, tend),
                         crossing(t, qb, half, vb > half, tc, tend))
             if x is not None]
        dec = min(d) - tc if d else None
        # the StrongARM's decision: a - b reaches -vdd/2 (q = 1) or +vdd/2 (q = 0); at SAMPLE it
        # must stand beyond that on the side of q
        qhigh = vq > half
        vab = value_at(t, dab, tc + SAMPLE)
        if not (vab < -half if qhigh else vab > half):
            raise BenchError("%s cycle %d: StrongARM outputs a - b = %.3f V %.0f ps after clk, "
                             "undecided or against q = %d"
                             % (label, k, vab, SAMPLE * 1e12, 1 if qhigh else 0))
        tsa = crossing(t, dab, -half if qhigh else half, not qhigh, tc, tc + SAMPLE)
        if tsa is None:
            raise BenchError("%s cycle %d: a - b already %.3f V at clk (not precharged)"
                             % (label, k, value_at(t, dab, tc)))
        cyc.append((tx - tc, 1 if qhigh else 0, dec, f8 - f2, g2 - g8, tf - tg, tf - tc,
                    tsa - tc))
    return cyc


class Runner:
    """Runs the bench decks in `workdir` at the corner that `header` sets, through the benches'
    shared ngspice runner (benches/luce_bench.py)."""

    def __init__(self, workdir, header, netlist, vdd, pdk_root, log=None):
        self.workdir, self.header, self.netlist, self.vdd = workdir, header, netlist, vdd
        self.log = log
        have = _subckts_in(netlist)
        self.kitfile = os.path.join(workdir, "sabb_kit.spice")
        with open(self.kitfile, "w") as f:
            f.write("* kit cells for the sabb bench, from the kit's SPICE, devices renamed M -> N\n")
            f.write(kit_text(KIT_CELLS, pdk_root, have))
        # fb and fbb: the divider's cone from the bench's netlist (the loop's)
        if DIV_CELL.upper() not in have:
            raise BenchError("%s holds no %s: the bench needs the divider's cell" % (netlist, DIV_CELL))
        src = netlist
        with open(src) as f:
            cone = divider_cone(f.read())
        self.divfile = os.path.join(workdir, "sabb_div.spice")
        with open(self.divfile, "w") as f:
            f.write("* from %s\n" % src)
            f.write(cone)
        write_spiceinit(workdir, pdk_root)
        self.nrun = 0
        self.cpu = 0.0

    def run(self, copies, load="flop", tstep="1p"):
        """copies: [(dv, [source offsets])]. Returns, per copy, a list of cycle results
        (skew_s, q, decision_s or None, fb 20-80 % edge_s, fbb 80-20 % edge_s,
        fb - fbb vdd/2 crossing skew_s, fb's own vdd/2 crossing - clk's_s, sa_decision_s), where
        skew is the fb/fbb crossing point (fb = fbb) less clk's vdd/2 crossing; decision_s is clk
        to q or qb crossing vdd/2 towards its new value, None when q held the previous decision;
        sa_decision_s, in every cycle, is clk to the StrongARM's outputs a, b (before the SR
        latch) standing vdd/2 apart on the side of the decision (a low: q = 1).
        A cycle fails when a/b are undecided at SAMPLE, q/qb at the cycle's end, or a/b disagree
        with q. A clk-to-q over SAMPLE is returned as it is (the sabb bench prints the worst)."""
        self.nrun += 1
        name = "sabb_run%03d" % self.nrun
        ncyc = max(len(c[1]) for c in copies)
        stop = T0 + ncyc * PERIOD
        datafile = os.path.join(self.workdir, name + ".data")
        text, save = deck(self.header, self.netlist, self.kitfile, self.divfile, copies, self.vdd,
                          stop, datafile, load, tstep)
        if os.path.exists(datafile):
            os.remove(datafile)
        r0 = os.times()
        try:
            lb.run(self.workdir, name, text)
        finally:
            r1 = os.times()
            self.cpu += r1.children_user - r0.children_user + r1.children_system - r0.children_system
        if not os.path.exists(datafile):
            raise BenchError("ngspice run %s wrote no %s" % (name, datafile))
        t, cols = _read(datafile, len(save))
        os.remove(datafile)     # waveforms are not kept
        results = [cycles_of(t, cols[7 * i:7 * i + 7], len(offs), self.vdd,
                             "%s copy %d" % (name, i)) for i, (_, offs) in enumerate(copies)]
        if self.log:
            self.log("%s: %d copies x %d cycles, cpu so far %.1f s"
                     % (name, len(copies), ncyc, self.cpu))
        return results


def decision_times(cycles):
    """Decision time of every cycle (Runner.run's tuples): clk-to-q where q changed;
    where it held, clk to the StrongARM's outputs a, b (index 7) plus the SR latch's delay, the
    largest clk-to-q less clk-to-a/b over the cycles whose q changed. Returns (times, latch delay,
    number held). Fails when no cycle changed q (no latch delay to add)."""
    moved = [c for c in cycles if c[2] is not None]
    if not moved:
        raise BenchError("no sweep cycle changed q: the latch's delay is unknown")
    latch = max(c[2] - c[7] for c in moved)
    decs = [c[2] if c[2] is not None else c[7] + latch for c in cycles]
    return decs, latch, len(cycles) - len(moved)


def flip_points(runner, dvs, lo, hi, k=6, tol=0.06e-12, step=None, load="flop", history=0,
                tstep="1p"):
    """Flip skew of each mismatch draw in `dvs`, all copies in one deck per round.

    The bracket [lo, hi] of source offsets must hold the flip: q = 1 at lo, 0 at hi (checked).
    Each round tests k offsets (k: a number, or one for each round) inside every copy's bracket
    and keeps the sub-bracket where q changes; stops when the bracket is narrower than tol (in
    skew at the pins). With step given,
    one round tests a full sweep lo, lo+step, ... hi instead (the 0.5 ps sweep).
    The decision depends a little on the one before it (hysteresis): history = 0 or 1 gives the
    flip after a decision q = history (tests ordered so, after one preset cycle far outside the
    bracket); with history = "opposite", each test follows a preset to the side opposite the one
    that it is expected on (from the bracket's middle), so that q changes and gives a decision time.
    Returns per copy: (flip skew at the pins, the list of all cycles run, in order)."""
    n = len(dvs)
    br = [[lo, hi, None, None] for _ in range(n)]     # offsets, and their measured skews
    allcyc = [[] for _ in range(n)]
    first = True
    for rnd in range(12):
        plans = []
        for b in br:
            if step is not None and first:
                m = int(round((b[1] - b[0]) / step))
                offs = [b[0] + j * step for j in range(m + 1)]
            else:
                kr = k if isinstance(k, int) else k[min(rnd, len(k) - 1)]
                offs = [b[0] + (b[1] - b[0]) * (j + 1) / (kr + 1) for j in range(kr)]
                if first:
                    offs = [b[0]] + offs + [b[1]]
            plans.append(offs)
        runs, tests = [], []
        for b, offs in zip(br, plans):
            if history == "opposite":
                mid = (b[0] + b[1]) / 2
                seq = []
                for off in offs:
                    seq += [b[1] + PRESET if off < mid else b[0] - PRESET, off]
                tests.append((seq[1::2], 2))
            else:
                # history 0: one preset q = 0, then the tests from the highest skew down. Every
                # test above the flip follows a q = 0; every one below it gives q = 1 whatever came
                # before, since a q = 1 before only moves the flip later (hysteresis). History 1
                # is the mirror image.
                order = sorted(offs, reverse=(history == 0))
                seq = [b[1] + PRESET if history == 0 else b[0] - PRESET] + order
                tests.append((order, 1))
            runs.append(seq)
        res = runner.run([(dv, seq) for dv, seq in zip(dvs, runs)], load, tstep)
        for i, ((offs, every), cyc) in enumerate(zip(tests, res)):
            cyc = cyc[1::2] if every == 2 else cyc[1:]
            allcyc[i] += cyc
            pts = sorted(zip(offs, cyc), key=lambda p: p[0])
            if first:
                if pts[0][1][1] != 1 or pts[-1][1][1] != 0:
                    raise BenchError("copy %d: flip not inside the bracket (q = %d at %.1f ps, "
                                     "%d at %.1f ps)" % (i, pts[0][1][1], pts[0][0] * 1e12,
                                                         pts[-1][1][1], pts[-1][0] * 1e12))
                br[i][2], br[i][3] = pts[0][1][0], pts[-1][1][0]
            # new bracket: last q = 1 before the first q = 0 (the decision is monotonic in skew)
            prev = (br[i][0], br[i][2])
            for off, c in pts:
                if c[1] == 0:
                    if off < br[i][1]:
                        br[i][1], br[i][3] = off, c[0]
                    break
                prev = (off, c[0])
            if prev[0] > br[i][0]:
                br[i][0], br[i][2] = prev
        first = False
        if step is not None or all(b[3] - b[2] <= tol for b in br):
            break
    else:
        raise BenchError("flip points did not converge in 12 rounds: %s" % br)
    return [((b[2] + b[3]) / 2, allcyc[i], b) for i, b in enumerate(br)]


def offsets(runner, center, half_span=2e-12, seeds=SEEDS, per_deck=8, tol=0.15e-12,
            history=0, tstep=MISMATCH_TSTEP):
    """Flip skew of each seed's mismatch draw (light q/qb loads, tstep), bracket = center (a source
    offset near the nominal flip) +- half_span; k-ary bisection to tol (4 tests, then 5: two
    rounds from +-2 ps to 0.13 ps). Returns [(seed, skew_s)].
    Compare with a nominal flip_points run of the same load, history and tstep."""
    out = []
    for j in range(0, len(seeds), per_deck):
        group = seeds[j:j + per_deck]
        fl = flip_points(runner, [draw(s) for s in group], center - half_span, center + half_span,
                         k=[4, 5], tol=tol, load="light", history=history, tstep=tstep)
        out += [(s, f[0]) for s, f in zip(group, fl)]
    return out


def stats(xs):
    m = sum(xs) / len(xs)
    s = math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))
    return m, s


def pin_skew0(runner, load="light", tstep="1p"):
    """The skew at the pins at zero source offset: the second of two cycles (the first follows
    power-up). The drivers' delays differ by corner and wire load (fb through the divider's
    toggle and output stage, clk through a kit inverter), so every search starts from it."""
    (cyc,) = runner.run([({}, [0.0, 0.0])], load, tstep)
    return cyc[1][0]


def first_bracket(runner, span=PIN_SPAN, load="light", tstep="1p"):
    """Source offsets whose pin skews are about -span and +span (pin skew moves with the source
    offset at a slope near 1: 1.08 at ss with wire loads doubled, sabb bench log); and the pin
    skew at zero offset."""
    s0 = pin_skew0(runner, load, tstep)
    return -span - s0, span - s0, s0


def nominal_flip(r, log=None):
    """The nominal flip (after q = 0, light loads, at the mismatch step) and the centre of its last
    bracket, from the first bracket placed on the measured pin skew (first_bracket)."""
    ps = 1e-12
    lo, hi, s0 = first_bracket(r)
    if log:
        log("sabb offset: pin skew %+.2f ps at zero source offset; first bracket %+.1f .. %+.1f ps "
            "of source offset" % (s0 / ps, lo / ps, hi / ps))
    # all at the mismatch loop's step, which moves the flip (see METHOD)
    (_, _, b0), = flip_points(r, [{}], lo, hi, k=8, tol=6 * ps, load="light", tstep=MISMATCH_TSTEP)
    (t0, _, b1), = flip_points(r, [{}], b0[0], b0[1], k=[8, 6], tol=0.05 * ps, load="light",
                               history=0, tstep=MISMATCH_TSTEP)
    return t0, (b1[0] + b1[1]) / 2


def offset_at_corner(workdir, header, netlist, vdd, pdk_root=None, log=None):
    """The StrongARM's mismatch offset at the corner that `header` sets, for the loop bench: in ps,
    |mean| + 3 sigma of the 32 seeds' flips less the nominal flip (after q = 0, light loads, at the
    mismatch step). The nominal flip itself and the hysteresis are left out: the loop's own
    transistor run already holds them. Works in workdir/sabb_offset (its own .spiceinit). The
    first bracket is placed on the pin skew measured at zero source offset (first_bracket)."""
    sub = os.path.join(workdir, "sabb_offset")
    os.makedirs(sub, exist_ok=True)
    r = Runner(sub, header, netlist, vdd, pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"), log)
    ps = 1e-12
    t0, centre = nominal_flip(r, log)
    offs = offsets(r, centre, history=0)
    m, sd = stats([x - t0 for _, x in offs])
    if log:
        log("sabb offset: nominal flip %+.3f ps; seeds' mean %+.3f ps, sigma %.3f ps; %d runs, "
            "%.0f s of CPU" % (t0 / ps, m / ps, sd / ps, r.nrun, r.cpu))
    return (abs(m) + 3 * sd) / ps


LIN_STEP = 4.0          # each device's threshold moved by this many of its sigmas to read its
                        # sensitivity (the seeds' draws lie within about 2.5 sigma)
LIN_CHECK = 2           # seeds run whole beside the sensitivities: the most extreme draws
LIN_SPAN = 0.8e-12      # the sensitivities' bracket: the nominal flip +- this (source offset); two
                        # rounds of 5 tests read each flip to 0.045 ps; a flip outside it is read
                        # again from +-2 ps in three rounds
LIN_TOL = 0.2e-12       # a checked seed's flip against its linear prediction: more fails (the flips
                        # are read to 0.045 ps and the sensitivities scale that by about 1)


def linear_offsets(flips, t0, seeds=SEEDS, step=LIN_STEP):
    """Each seed's flip less the nominal t0, as the first-order sum over the devices of the seed's
    threshold draw times the device's sensitivity: flips[p] is the flip with device p's threshold
    moved by step sigmas alone. Returns [(seed, offset_s)] and the sensitivities (s/V)."""
    sens = {}
    for p, n in sorted(MISMATCH_NFIN.items()):
        if p not in flips or not math.isfinite(flips[p]):
            raise BenchError("no usable flip for device %s's sensitivity" % p)
        sens[p] = (flips[p] - t0) / (step * SIGMA_1FIN / math.sqrt(n))
    return [(s, sum(sens[p] * v for p, v in draw(s).items())) for s in seeds], sens


def check_seeds(seeds=SEEDS, n=LIN_CHECK):
    """The n seeds whose draws lie farthest out (the largest sum of squared draws in sigmas): the
    linear offset is checked against them."""
    z = lambda s: sum((v / (SIGMA_1FIN / math.sqrt(MISMATCH_NFIN[p]))) ** 2 for p, v in draw(s).items())  # noqa: E731
    return sorted(seeds, key=lambda s: (-z(s), s))[:n]


def offset_linear(workdir, header, netlist, vdd, pdk_root=None, log=None):
    """The StrongARM's mismatch offset as offset_at_corner defines it (|mean| + 3 sigma of the 32
    fixed seeds' flips less the nominal flip, ps), each seed's flip taken to first order from the
    flip's sensitivity to each of the ten devices' thresholds (one copy each, moved LIN_STEP
    sigmas), with the LIN_CHECK most extreme seeds run whole in the same decks: a checked seed
    more than LIN_TOL from its prediction fails. Returns (offset ps, mean ps, sigma ps, the
    checked seeds' largest misfit ps). Works in workdir/sabb_offset."""
    sub = os.path.join(workdir, "sabb_offset")
    os.makedirs(sub, exist_ok=True)
    r = Runner(sub, header, netlist, vdd, pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"), log)
    ps = 1e-12
    t0, centre = nominal_flip(r, log)
    params = sorted(MISMATCH_NFIN)
    chk = check_seeds()
    dvs = [{p: LIN_STEP * SIGMA_1FIN / math.sqrt(MISMATCH_NFIN[p])} for p in params] + [draw(s) for s in chk]
    try:
        fl = flip_points(r, dvs, centre - LIN_SPAN, centre + LIN_SPAN, k=[5, 5], tol=0.05 * ps, load="light",
                         history=0, tstep=MISMATCH_TSTEP)
    except BenchError as ex:
        if "not inside the bracket" not in str(ex):
            raise
        if log:
            log("sabb offset (linear): %s; again from +-2 ps" % ex)
        fl = flip_points(r, dvs, centre - 2 * ps, centre + 2 * ps, k=[4, 5, 5], tol=0.05 * ps, load="light",
                         history=0, tstep=MISMATCH_TSTEP)
    offs, sens = linear_offsets({p: f[0] for p, f in zip(params, fl)}, t0)
    pred = dict(offs)
    misfit = max(abs(f[0] - t0 - pred[s]) for s, f in zip(chk, fl[len(params):]))
    m, sd = stats([x for _, x in offs])
    if log:
        log("sabb offset (linear): nominal flip %+.3f ps; sensitivities %s ps/mV; seeds' mean %+.3f ps, "
            "sigma %.3f ps; seeds %s run whole: largest misfit %.3f ps; %d runs, %.0f s of CPU"
            % (t0 / ps, " ".join("%s %+.4f" % (p, sens[p] * 1e-3 / ps) for p in params), m / ps, sd / ps,
               " ".join(map(str, chk)), misfit / ps, r.nrun, r.cpu))
    if misfit > LIN_TOL:
        raise BenchError("the StrongARM's flip is not linear in its devices' thresholds: a seed run whole "
                         "lies %.3f ps from its first-order prediction (over %.2f ps)" % (misfit / ps, LIN_TOL / ps))
    return (abs(m) + 3 * sd) / ps, m / ps, sd / ps, misfit / ps
