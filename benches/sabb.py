#!/usr/bin/env python3
"""sabb bench (signoff command bench, cell sabb): aperture, decision time and mismatch offset of the
StrongARM bang-bang detector at the corner that $SIGNOFF_HEADER sets.

Prints on stdout, one `name = number` a line (nothing else; progress goes to stderr):
  t50_ps                   flip skew, nominal: fb (the fb/fbb crossing) - clk at which q flips;
                           the mean of the flips after a decision q = 1 and after q = 0 (q/qb
                           loaded by the light loads: see load_shift_ps)
  t50_after1_ps, t50_after0_ps, hysteresis_ps
                           the two flips and their difference (the decision before shifts it)
  t50_fb_ps                the same flip, read at fb's own vdd/2 crossing
  fbskew_ps                fb - fbb vdd/2 crossing skew at the flip: the divider's own (fb and fbb
                           come from div678's toggle and output stage, loaded as in the loop)
  fb_edge_ps               fb's 20-80 % rise time at the pin
  pin_skew0_ps             the pin skew at zero source offset, on which the searches are placed
  decision_ps              worst clk-to-q (or qb) over every cycle of the 0.5 ps sweep, the cycles
                           nearest the flip. A cycle whose decision equals the one the SR latch
                           held moves neither q nor qb; it is timed at the StrongARM's outputs
                           a, b before the latch (a - b reaching vdd/2 on the decision's side)
                           plus latch_ps
  decision_sa_ps           worst clk to a - b reaching vdd/2 over every cycle of the sweep
  latch_ps                 the SR latch's delay: the largest clk-to-q less clk-to-a/b over the
                           sweep's cycles whose q changed
  held_cycles, sweep_cycles
                           sweep cycles whose q held (timed through a, b), and all sweep cycles
  load_shift_ps            flip after q = 0 with the flops' D pins as q/qb loads less that with the
                           light loads (a kit INVx1 each) that the flips above and the loop use
  step_shift_ps            the light-load flip at the mismatch loop's 2 ps step less that at 1 ps
                           (the loop's seeds are read against the former)
  sigma_mv_1fin            threshold sigma of a one-fin device used for the draws (10 mV)
  offset_mean_ps, offset_sigma_ps, offset_3sigma_ps
                           flip skew of each of 32 fixed seeds less the nominal (light loads),
                           as time
  aperture_plus_3sigma_ps  worst |t50 + offset mean +- 3 sigma| + half the hysteresis: what the
                           loop's static phase error gets from this block, at the fb/fbb
                           crossing (fb's own crossing, where the loop reads phase, lies half
                           fbskew_ps from it: t50_fb_ps)
Search: one transient tests several skews, one clk cycle each (sabb_lib.flip_points): the pin
skew at zero source offset, then a coarse bracket of pin skews -20 .. +20 ps from it; the 0.5 ps
sweep around the flip (each point after a preset cycle of the decision opposite the one
expected, so that q changes in most cycles; those where it does not are timed at a, b); then a
k-ary bisection to 0.05 ps, not a full sweep. The decision depends a little on the one before
(hysteresis), so the flips after q = 1 and after q = 0 are found apart (tests ordered so that each follows the decision wanted). The
mismatch loop bisects all 32 seeds, 8 bench copies a deck, to 0.15 ps, at a 2 ps time step and
with light loads (each shortcut checked: load_shift_ps, step_shift_ps).
Each deck starts from power-up (no operating point: the SR latch holds two states while clk is
low) and integrates with Gear (sabb_lib.METHOD). Exits non-zero when a simulation fails or a
crossing, decision or measure is missing, when the StrongARM's a/b are undecided at the 150 ps
sample, q/qb at the cycle's end, or a/b disagree with q; a clk-to-q over 150 ps shows in
decision_ps.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sabb_lib as L  # noqa: E402


def log(msg):
    print("sabb: " + msg, file=sys.stderr)


def main():
    env = os.environ
    try:
        workdir, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd = float(env["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        log("missing or bad signoff environment: %s" % e)
        return 2
    pdk_root = env.get("PDK_ROOT", "/opt/pdk")
    for f in (header, netlist):
        if not os.path.isfile(f):
            log("missing file %s" % f)
            return 2
    r = L.Runner(workdir, header, netlist, vdd, pdk_root, log=log)
    ps = 1e-12

    # 1. coarse bracket of the flip: source offsets placed on the pin skew at zero offset
    lo, hi, s0 = L.first_bracket(r)
    log("pin skew %+.2f ps at zero source offset; first bracket %+.1f .. %+.1f ps of source offset"
        % (s0 / ps, lo / ps, hi / ps))
    (f0, cyc0, b0), = L.flip_points(r, [{}], lo, hi, k=8, tol=6 * ps, load="light")
    # 2. the 0.5 ps sweep around it (1 ps margin each side); each point follows a preset cycle
    #    of the decision opposite the one expected; a cycle whose q holds anyway (near the flip)
    #    is timed at a, b plus the latch's delay (sabb_lib.decision_times)
    lo, hi = b0[0] - 1 * ps, b0[1] + 1 * ps
    (f1, cyc1, b1), = L.flip_points(r, [{}], lo, hi, step=0.5 * ps, history="opposite")
    decs, latch, held = L.decision_times(cyc1)
    for c, dec in sorted(zip(cyc1, decs)):
        log("sweep skew %+7.2f ps  q=%d  clk-to-q %s  clk-to-a/b %.1f ps  decision %.1f ps" % (
            c[0] / ps, c[1], "%.1f ps" % (c[2] / ps) if c[2] is not None else "held",
            c[7] / ps, dec / ps))
    log("decision: %d of %d sweep cycles held q, timed at a/b + the latch's %.1f ps"
        % (held, len(cyc1), latch / ps))
    # 3. bisect after each decision (hysteresis), light loads at 1 ps; after q = 0 also with the
    #    flops (the load check) and light at the mismatch loop's 2 ps step (its reference)
    lo, hi = b1[0] - 0.5 * ps, b1[1] + 0.5 * ps
    (t1, cyc2, b2), = L.flip_points(r, [{}], lo, hi, k=6, tol=0.05 * ps, history=1, load="light")
    (t0, cyc3, b3), = L.flip_points(r, [{}], lo, hi, k=6, tol=0.05 * ps, history=0, load="light")
    (t0f, _, _), = L.flip_points(r, [{}], lo, hi, k=6, tol=0.05 * ps, history=0)
    # (the step moves the flip, step_shift_ps under Gear 0.24 at tt, 125 C, 0.665 V and -0.29 at
    # ff; the sweep's bracket widened by 0.5 ps held no flip at ff, so this one is 3 ps wider each
    # side, and the seeds are searched around its flip)
    (t0l, _, b4), = L.flip_points(r, [{}], lo - 3 * ps, hi + 3 * ps, k=[8, 6], tol=0.05 * ps,
                                  load="light", history=0, tstep=L.MISMATCH_TSTEP)
    t50 = (t0 + t1) / 2
    at = min(cyc3, key=lambda c: abs(c[0] - t0))
    center = (b4[0] + b4[1]) / 2
    # 4. mismatch loop: 32 fixed seeds, sigma = 10 mV/sqrt(nfin) (sabb_lib.SIGMA_1FIN, draw()),
    #    each seed's flip after q = 0, light loads, less the nominal flip of the same kind
    offs = L.offsets(r, center, history=0)
    for s, x in offs:
        log("seed %2d flip skew %+6.2f ps" % (s, x / ps))
    m, sd = L.stats([x - t0l for _, x in offs])
    worst = max(abs(t50 + m + 3 * sd), abs(t50 + m - 3 * sd)) + abs(t1 - t0) / 2
    log("%d ngspice runs, %.0f s of CPU" % (r.nrun, r.cpu))

    out = [("t50_ps", t50 / ps), ("t50_after1_ps", t1 / ps), ("t50_after0_ps", t0 / ps),
           ("hysteresis_ps", (t1 - t0) / ps), ("t50_fb_ps", at[6] / ps), ("fbskew_ps", at[5] / ps),
           ("fb_edge_ps", at[3] / ps), ("pin_skew0_ps", s0 / ps), ("decision_ps", max(decs) / ps),
           ("decision_sa_ps", max(c[7] for c in cyc1) / ps), ("latch_ps", latch / ps),
           ("held_cycles", held), ("sweep_cycles", len(cyc1)),
           ("load_shift_ps", (t0f - t0) / ps), ("step_shift_ps", (t0l - t0) / ps),
           ("sigma_mv_1fin", L.SIGMA_1FIN * 1e3),
           ("offset_mean_ps", m / ps), ("offset_sigma_ps", sd / ps),
           ("offset_3sigma_ps", 3 * sd / ps), ("aperture_plus_3sigma_ps", worst / ps)]
    for name, v in out:
        print("%s = %.4g" % (name, v))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except L.BenchError as e:
        log("failed: %s" % e)
        sys.exit(1)
