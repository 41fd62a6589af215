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
  fbskew_ps                the bench's fb - fbb vdd/2 crossing skew at the flip (rise vs fall of
                           its drivers)
  fb_edge_ps               fb's 20-80 % rise time at the pin
  decision_ps              worst clk-to-q (or qb) over the 0.5 ps sweep, the cycles nearest the flip
  load_shift_ps            flip after q = 0 with the flops' D pins as q/qb loads less that with the
                           light loads (a kit INVx1 each) that the flips above and the loop use
  step_shift_ps            the light-load flip at the mismatch loop's 2 ps step less that at 1 ps
                           (the loop's seeds are read against the former)
  sigma_mv_1fin            threshold sigma of a one-fin device used for the draws (10 mV)
  offset_mean_ps, offset_sigma_ps, offset_3sigma_ps
                           flip skew of each of 32 fixed seeds less the nominal (light loads),
                           as time
  aperture_plus_3sigma_ps  worst |t50 + offset mean +- 3 sigma| + half the hysteresis: what the
                           loop's static phase error gets from this block (half the divider's
                           fb/fbb skew comes on top)
Search: one transient tests several skews, one clk cycle each (sabb_lib.flip_points): a coarse
bracket; the 0.5 ps sweep around the flip (each point after a preset cycle of the opposite
decision, so that q changes and gives a decision time); then a k-ary bisection to 0.05 ps, not a
full sweep. The decision depends a little on the one before (hysteresis), so the flips after q = 1
and after q = 0 are found apart (tests ordered so that each follows the decision wanted). The
mismatch loop bisects all 32 seeds, 8 bench copies a deck, to 0.15 ps, at a 2 ps time step and
with light loads (each shortcut checked: load_shift_ps, step_shift_ps).
Exits non-zero when a simulation fails or a crossing, decision or measure is missing.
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

    # 1. coarse bracket of the flip, in source offsets
    (f0, cyc0, b0), = L.flip_points(r, [{}], -15 * ps, 25 * ps, k=8, tol=6 * ps, load="light")
    # 2. the 0.5 ps sweep around it (1 ps margin each side); each point follows a preset cycle
    #    of the opposite decision, so that q changes and gives a decision time
    lo, hi = b0[0] - 1 * ps, b0[1] + 1 * ps
    (f1, cyc1, b1), = L.flip_points(r, [{}], lo, hi, step=0.5 * ps, history="opposite")
    decs = [c[2] for c in cyc1 if c[2] is not None]
    if len(decs) < len(cyc1) // 2:
        log("too few decisions in the sweep: %d of %d cycles" % (len(decs), len(cyc1)))
        return 1
    for c in sorted(cyc1):
        log("sweep skew %+7.2f ps  q=%d  decision %s" % (
            c[0] / ps, c[1], "%.1f ps" % (c[2] / ps) if c[2] is not None else "-"))
    # 3. bisect after each decision (hysteresis), light loads at 1 ps; after q = 0 also with the
    #    flops (the load check) and light at the mismatch loop's 2 ps step (its reference)
    lo, hi = b1[0] - 0.5 * ps, b1[1] + 0.5 * ps
    (t1, cyc2, b2), = L.flip_points(r, [{}], lo, hi, k=6, tol=0.05 * ps, history=1, load="light")
    (t0, cyc3, b3), = L.flip_points(r, [{}], lo, hi, k=6, tol=0.05 * ps, history=0, load="light")
    (t0f, _, _), = L.flip_points(r, [{}], lo, hi, k=6, tol=0.05 * ps, history=0)
    (t0l, _, _), = L.flip_points(r, [{}], lo, hi, k=6, tol=0.05 * ps, load="light", history=0,
                                 tstep=L.MISMATCH_TSTEP)
    t50 = (t0 + t1) / 2
    at = min(cyc3, key=lambda c: abs(c[0] - t0))
    center = (b3[0] + b3[1]) / 2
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
           ("fb_edge_ps", at[3] / ps), ("decision_ps", max(decs) / ps),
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
