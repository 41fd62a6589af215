#!/usr/bin/env python3
"""Tests of benches/sabb_lib.py's pure functions on signals with known answers: the wrdata reader,
crossing, value_at, stats, the per-cycle reading of a bench copy's waveforms (cycles_of), the
decision times (decision_times), the flip search's bracket logic (flip_points) and its first
bracket placed on the measured pin skew (first_bracket) on a synthetic decision with hysteresis in
place of ngspice, the divider's cone that drives fb and fbb (divider_cone, on ip/div678.sp) and
the deck's power-up start. Unusable input must raise BenchError.
Run: python3 tests/py/test_sabb_lib.py (plain unittest; no simulator)."""
import inspect
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import sabb_lib as L  # noqa: E402

PS = 1e-12
NAN = float("nan")


def pwl(points, grid):
    """A piecewise-linear wave through `points` (time, value), sampled on `grid`."""
    out, j = [], 1
    for x in grid:
        while j < len(points) - 1 and points[j][0] < x:
            j += 1
        (t0, v0), (t1, v1) = points[j - 1], points[j]
        out.append(v1 if t1 == t0 else v0 + (v1 - v0) * (x - t0) / (t1 - t0))
    return out


class Crossing(unittest.TestCase):
    t = [0, 10 * PS, 20 * PS, 30 * PS, 40 * PS]
    v = [0.0, 0.5, 1.0, 0.5, 0.0]

    def test_known_edges_and_direction(self):
        self.assertAlmostEqual(L.crossing(self.t, self.v, 0.3, True, 0, 1) / PS, 6, delta=1e-9)
        self.assertAlmostEqual(L.crossing(self.t, self.v, 0.3, False, 0, 1) / PS, 34, delta=1e-9)
        self.assertAlmostEqual(L.crossing(self.t, self.v, 0.8, True, 0, 1) / PS, 16, delta=1e-9)
        # The first in the window; none when the window starts after the edge's samples.
        self.assertIsNone(L.crossing(self.t, self.v, 0.3, True, 11 * PS, 1))
        self.assertIsNone(L.crossing(self.t, self.v, 0.3, False, 0, 25 * PS))
        self.assertIsNone(L.crossing(self.t, self.v, 1.5, True, 0, 1))

    def test_nan_and_backward_time_fail(self):
        v = list(self.v)
        v[1] = NAN  # before, the NaN silently hid the crossing at 6 ps
        with self.assertRaisesRegex(L.BenchError, "non-finite"):
            L.crossing(self.t, v, 0.3, True, 0, 1)
        t = list(self.t)
        t[2] = NAN
        with self.assertRaisesRegex(L.BenchError, "non-finite"):
            L.crossing(t, self.v, 0.3, True, 0, 1)
        t = [0, 20 * PS, 10 * PS, 30 * PS, 40 * PS]  # before, read a crossing at 12 ps
        with self.assertRaisesRegex(L.BenchError, "backwards"):
            L.crossing(t, self.v, 0.3, True, 0, 1)
        with self.assertRaisesRegex(L.BenchError, "non-finite level"):
            L.crossing(self.t, self.v, NAN, True, 0, 1)
        with self.assertRaisesRegex(L.BenchError, "non-finite level"):
            L.crossing(self.t, self.v, 0.3, True, NAN, 1)
        with self.assertRaisesRegex(L.BenchError, "differ in length"):
            L.crossing(self.t, self.v[:4], 0.3, True, 0, 1)
        with self.assertRaisesRegex(L.BenchError, "differ in length"):
            L.value_at(self.t, self.v[:4], 1 * PS)

    def test_value_at(self):
        self.assertAlmostEqual(L.value_at(self.t, self.v, 15 * PS), 0.75, delta=1e-12)
        self.assertAlmostEqual(L.value_at(self.t, self.v, 32 * PS), 0.4, delta=1e-12)
        self.assertEqual(L.value_at(self.t, self.v, 0), 0.0)
        self.assertEqual(L.value_at(self.t, self.v, 40 * PS), 0.0)
        self.assertEqual(L.value_at([0, 1, 1, 2], [0, 1, 3, 3], 1), 1)  # repeated time: the first
        with self.assertRaisesRegex(L.BenchError, "beyond the run"):
            L.value_at(self.t, self.v, 41 * PS)
        with self.assertRaisesRegex(L.BenchError, "before the run"):
            L.value_at(self.t, self.v, -1 * PS)
        with self.assertRaisesRegex(L.BenchError, "not finite"):
            L.value_at(self.t, self.v, NAN)
        v = list(self.v)
        v[2] = float("inf")
        with self.assertRaisesRegex(L.BenchError, "non-finite"):
            L.value_at(self.t, v, 15 * PS)
        with self.assertRaisesRegex(L.BenchError, "backwards"):
            L.value_at([0, 20 * PS, 10 * PS, 30 * PS, 40 * PS], self.v, 15 * PS)


class Stats(unittest.TestCase):
    def test_mean_and_sample_sigma(self):
        m, s = L.stats([1.0, 2.0, 3.0, 4.0])
        self.assertAlmostEqual(m, 2.5, delta=1e-15)
        self.assertAlmostEqual(s, math.sqrt(5.0 / 3.0), delta=1e-15)  # n - 1: 1.291, not 1.118
        m, s = L.stats([-3.0, 5.0])
        self.assertAlmostEqual(m, 1.0, delta=1e-15)
        self.assertAlmostEqual(s, math.sqrt(32.0), delta=1e-12)


class Reader(unittest.TestCase):
    def write(self, text):
        fd, path = tempfile.mkstemp(suffix=".data")
        with os.fdopen(fd, "w") as f:
            f.write(text)
        self.addCleanup(os.remove, path)
        return path

    @staticmethod
    def good_lines(n=12):
        return [" %.6e  %.6e  %.6e  %.6e" % (k * 1e-12, 0.1 * k, k * 1e-12, -0.05 * k)
                for k in range(n)]

    def test_reads_pairs(self):
        t, cols = L._read(self.write("\n".join(self.good_lines()) + "\n\n"), 2)
        self.assertEqual(len(t), 12)
        self.assertAlmostEqual(t[5], 5e-12, delta=1e-20)
        self.assertAlmostEqual(cols[0][7], 0.7, delta=1e-12)
        self.assertAlmostEqual(cols[1][7], -0.35, delta=1e-12)  # second vector, not the first

    def test_bad_files_fail(self):
        cases = {
            "nan": (5, " 5e-12 nan 5e-12 0.1"),
            "inf": (6, " 6e-12 0.1 6e-12 -inf"),
            "backwards": (7, " 1e-12 0.1 1e-12 0.2"),
            "time columns differ": (8, " 8e-12 0.1 9e-12 0.2"),
            "has 3 numbers": (9, " 9e-12 0.1 9e-12"),
            "unparsed": (3, " 3e-12 0.1 3e-12 0.2x"),
        }
        for want, (k, line) in cases.items():
            lines = self.good_lines()
            lines[k] = line
            with self.assertRaisesRegex(L.BenchError, want):
                L._read(self.write("\n".join(lines) + "\n"), 2)
        with self.assertRaisesRegex(L.BenchError, "no waveform"):
            L._read(self.write("\n".join(self.good_lines(5)) + "\n"), 2)
        with self.assertRaises(OSError):
            L._read("/nonexistent/sabb.data", 2)


def copy_waves(cycles, vdd=0.7, dt=0.5 * PS):
    """Waveforms of one bench copy. cycles: per cycle (fb crossing less the clk source edge,
    q after the cycle, clk pin to a/b's decision, clk pin to q's move or None for a held q).
    clk's pin crosses vdd/2 5 ps after the source edge; fb rises in 20 ps, fbb falls in 20 ps
    2 ps after it (fb - fbb crosses 1 ps after fb's vdd/2 point); the losing one of a, b falls
    in 10 ps, reaching vdd/2 (a - b = -+vdd/2) at the given time; q and qb swap in 4 ps."""
    n = len(cycles)
    grid = [k * dt for k in range(int(round((L.T0 + n * L.PERIOD) / dt)) + 1)]
    clk, fb, fbb, a, b, q = [(0, 0)], [(0, 0)], [(0, vdd)], [(0, vdd)], [(0, vdd)], [(0, 0)]
    qnow = 0
    for k, (sk, qnew, tsa, tq) in enumerate(cycles):
        ts = L.T0 + k * L.PERIOD
        tc = ts + 5 * PS
        clk += [(tc - 5 * PS, 0), (tc + 5 * PS, vdd), (ts + 160 * PS, vdd), (ts + 170 * PS, 0)]
        fb += [(ts + sk - 10 * PS, 0), (ts + sk + 10 * PS, vdd), (ts + 200 * PS, vdd),
               (ts + 220 * PS, 0)]
        fbb += [(ts + sk - 8 * PS, vdd), (ts + sk + 12 * PS, 0), (ts + 200 * PS, 0),
                (ts + 220 * PS, vdd)]
        lose = a if qnew == 1 else b
        keep = b if qnew == 1 else a
        lose += [(tc + tsa - 5 * PS, vdd), (tc + tsa + 5 * PS, 0), (ts + 165 * PS, 0),
                 (ts + 175 * PS, vdd)]
        keep += [(tc + tsa - 5 * PS, vdd)]
        if tq is None:
            assert qnew == qnow
        else:
            assert qnew != qnow
            q += [(tc + tq - 2 * PS, qnow * vdd), (tc + tq + 2 * PS, qnew * vdd)]
        qnow = qnew
    end = grid[-1] + 1 * PS
    for w in (clk, fb, fbb, a, b, q):
        w.append((end, w[-1][1]))
    qv = pwl(q, grid)
    return grid, [pwl(clk, grid), pwl(fb, grid), pwl(fbb, grid), qv, [vdd - x for x in qv],
                  pwl(a, grid), pwl(b, grid)]


class Cycles(unittest.TestCase):
    def test_known_cycles(self):
        # q: 0 -> 1 (moves, 24 ps), held 1 (a/b at 12 ps), 1 -> 0 (moves, 22 ps), held 0.
        spec = [(3 * PS, 1, 10 * PS, 24 * PS), (-2 * PS, 1, 12 * PS, None),
                (7 * PS, 0, 9 * PS, 22 * PS), (6 * PS, 0, 30 * PS, None)]
        t, sigs = copy_waves(spec)
        cyc = L.cycles_of(t, sigs, 4, 0.7, "test")
        self.assertEqual([c[1] for c in cyc], [1, 1, 0, 0])
        for c, (sk, _, tsa, tq) in zip(cyc, spec):
            self.assertAlmostEqual(c[0] / PS, (sk + 1 * PS - 5 * PS) / PS, delta=1e-6)  # skew
            self.assertAlmostEqual(c[3] / PS, 12, delta=1e-6)   # fb 20-80 %: 0.6 * 20 ps
            self.assertAlmostEqual(c[4] / PS, 12, delta=1e-6)
            self.assertAlmostEqual(c[5] / PS, -2, delta=1e-6)   # fb before fbb
            self.assertAlmostEqual(c[6] / PS, (sk - 5 * PS) / PS, delta=1e-6)
            self.assertAlmostEqual(c[7] / PS, tsa / PS, delta=1e-6)
            if tq is None:
                self.assertIsNone(c[2])
            else:
                self.assertAlmostEqual(c[2] / PS, tq / PS, delta=1e-6)

    def test_late_q_is_read_and_timed(self):
        # q moves 170 ps after clk (past SAMPLE, a/b decided at 60 ps): read at the cycle's end,
        # its clk-to-q returned as it is
        spec = [(3 * PS, 1, 10 * PS, 24 * PS), (1 * PS, 0, 60 * PS, 170 * PS)]
        t, sigs = copy_waves(spec)
        cyc = L.cycles_of(t, sigs, 2, 0.7, "test")
        self.assertEqual([c[1] for c in cyc], [1, 0])
        self.assertAlmostEqual(cyc[1][2] / PS, 170, delta=1e-6)
        self.assertAlmostEqual(cyc[1][7] / PS, 60, delta=1e-6)

    def test_undecided_fail(self):
        spec = [(3 * PS, 1, 10 * PS, 24 * PS), (-2 * PS, 1, 12 * PS, None)]
        t, sigs = copy_waves(spec)
        # a/b still apart by less than vdd/2 at the sample time in the held cycle (q held)
        a = list(sigs[5])
        k0 = int(round((L.T0 + L.PERIOD + 5 * PS + L.SAMPLE - 20 * PS) / (t[1] - t[0])))
        for j in range(k0, k0 + 60):
            a[j] = 0.5
        with self.assertRaisesRegex(L.BenchError, "cycle 1: StrongARM outputs"):
            L.cycles_of(t, sigs[:5] + [a, sigs[6]], 2, 0.7, "test")
        # a/b against q: swapped
        with self.assertRaisesRegex(L.BenchError, "cycle 0: StrongARM outputs .* against q = 1"):
            L.cycles_of(t, sigs[:5] + [sigs[6], sigs[5]], 2, 0.7, "test")
        # q/qb undecided: qb stuck at vdd/2
        with self.assertRaisesRegex(L.BenchError, "cycle 0: q/qb undecided"):
            L.cycles_of(t, sigs[:4] + [[0.35] * len(t)] + sigs[5:], 2, 0.7, "test")
        # a missing fb edge
        with self.assertRaisesRegex(L.BenchError, "test cycle 0: a clk or fb/fbb crossing is missing"):
            L.cycles_of(t, [sigs[0], [0.0] * len(t)] + sigs[2:], 2, 0.7, "test")


class DecisionTimes(unittest.TestCase):
    @staticmethod
    def cyc(q, dec, sa):
        return (0.0, q, dec, 0.0, 0.0, 0.0, 0.0, sa)

    def test_held_cycles_count_both_orders(self):
        # Two cycles move q (latch delays 14 and 15 ps); the held ones get a/b + 15 ps.
        moved = [self.cyc(1, 24 * PS, 10 * PS), self.cyc(0, 27 * PS, 12 * PS)]
        slow_held = self.cyc(1, None, 20 * PS)    # 35 ps: the worst
        fast_held = self.cyc(0, None, 9 * PS)     # 24 ps
        for cycles in (moved + [slow_held, fast_held], [fast_held, slow_held] + moved[::-1]):
            decs, latch, held = L.decision_times(cycles)
            self.assertAlmostEqual(latch / PS, 15, delta=1e-9)
            self.assertEqual(held, 2)
            self.assertAlmostEqual(max(decs) / PS, 35, delta=1e-9)
            self.assertEqual(len(decs), 4)
        # A moved cycle as the worst, in both orders.
        cycles = moved + [self.cyc(0, 40 * PS, 30 * PS), fast_held]
        for cs in (cycles, cycles[::-1]):
            decs, latch, held = L.decision_times(cs)
            self.assertAlmostEqual(max(decs) / PS, 40, delta=1e-9)
            self.assertEqual(held, 1)

    def test_no_moved_cycle_fails(self):
        with self.assertRaisesRegex(L.BenchError, "latch's delay is unknown"):
            L.decision_times([self.cyc(1, None, 10 * PS)])


class FakeRunner:
    """In place of ngspice: a decision with a flip point and hysteresis. q = 1 when the skew
    (source offset + shift, 1 ps unless given) lies below the flip, which is flip + h/2 after q = 1 and flip - h/2
    after q = 0 (each copy's flip from its dv; q = 0 before the first cycle)."""

    def __init__(self, h, shift=1 * PS, flip=3.3 * PS):
        self.h, self.shift, self.flip, self.nrun = h, shift, flip, 0

    def run(self, copies, load="flop", tstep="1p"):
        self.nrun += 1
        out = []
        for dv, seq in copies:
            qp, cyc = 0, []
            for off in seq:
                skew = off + self.shift
                q = 1 if skew < dv.get("flip", self.flip) + (self.h / 2 if qp else -self.h / 2) else 0
                cyc.append((skew, q, 20 * PS, 0.0, 0.0, 0.0, 0.0, 10 * PS))
                qp = q
            out.append(cyc)
        return out


class FlipPoints(unittest.TestCase):
    def test_flip_after_each_decision(self):
        r = FakeRunner(0.4 * PS)
        for history, want in ((0, 3.1), (1, 3.5)):
            (f, cyc, b), = L.flip_points(r, [{"flip": 3.3 * PS}], -15 * PS, 25 * PS, k=6,
                                         tol=0.05 * PS, history=history)
            self.assertLessEqual(b[3] - b[2], 0.05 * PS)
            self.assertTrue(b[2] < want * PS <= b[3])
            self.assertAlmostEqual(f / PS, want, delta=0.025)
            self.assertTrue(all(c[1] == (1 if c[0] < b[2] + 1e-18 else 0) for c in cyc))

    def test_copies_both_orders(self):
        r = FakeRunner(0.0)
        for flips in ((2.0, 5.0), (5.0, 2.0)):
            res = L.flip_points(r, [{"flip": x * PS} for x in flips], -15 * PS, 25 * PS, k=[4, 5],
                                tol=0.1 * PS, history=0)
            for (f, _, b), x in zip(res, flips):
                self.assertTrue(b[2] < x * PS <= b[3])
                self.assertAlmostEqual(f / PS, x, delta=0.05)

    def test_sweep_with_opposite_presets(self):
        # Offsets -2 .. 6 ps in 0.5 ps steps (skews -1 .. 7 ps, mid 3 ps). Below the middle each
        # test follows q = 0 (flip 3.15 ps), from it on q = 1 (flip 3.45 ps): the bracket is
        # (3.0, 3.5) ps of skew, the flip 3.25 ps; the 17 test cycles come back, no preset.
        r = FakeRunner(0.3 * PS)
        (f, cyc, b), = L.flip_points(r, [{"flip": 3.3 * PS}], -2 * PS, 6 * PS, step=0.5 * PS,
                                     history="opposite")
        self.assertAlmostEqual(b[2] / PS, 3.0, delta=1e-9)
        self.assertAlmostEqual(b[3] / PS, 3.5, delta=1e-9)
        self.assertAlmostEqual(f / PS, 3.25, delta=1e-9)
        self.assertEqual(len(cyc), 17)
        self.assertEqual([round(c[0] / PS, 6) for c in cyc], [-1 + 0.5 * j for j in range(17)])
        self.assertEqual(r.nrun, 1)

    def test_flip_outside_the_bracket_fails(self):
        r = FakeRunner(0.0)
        with self.assertRaisesRegex(L.BenchError, "flip not inside the bracket"):
            L.flip_points(r, [{"flip": 30 * PS}], -15 * PS, 25 * PS, k=6, tol=0.05 * PS)
        with self.assertRaisesRegex(L.BenchError, "flip not inside the bracket"):
            L.flip_points(r, [{"flip": -20 * PS}], -15 * PS, 25 * PS, k=6, tol=0.05 * PS)

    def test_no_convergence_fails(self):
        with self.assertRaisesRegex(L.BenchError, "did not converge in 12 rounds"):
            L.flip_points(FakeRunner(0.0), [{"flip": 3.3 * PS}], -15 * PS, 25 * PS, k=2, tol=0)

    def test_first_bracket_on_the_pin_skew(self):
        # The pin skew at zero source offset +16.6 ps (the old drivers at ss with wire loads
        # doubled): the source bracket -15 .. +25 ps held no flip; the one placed on the measured
        # pin skew does, and the flip comes out at the pins.
        r = FakeRunner(0.0, shift=16.6 * PS, flip=-0.9 * PS)
        with self.assertRaisesRegex(L.BenchError, "flip not inside the bracket"):
            L.flip_points(r, [{}], -15 * PS, 25 * PS, k=8, tol=6 * PS)
        lo, hi, s0 = L.first_bracket(r)
        self.assertAlmostEqual(s0 / PS, 16.6, delta=1e-9)
        self.assertAlmostEqual(lo / PS, -L.PIN_SPAN / PS - 16.6, delta=1e-9)
        self.assertAlmostEqual(hi / PS, L.PIN_SPAN / PS - 16.6, delta=1e-9)
        (f, _, b), = L.flip_points(r, [{}], lo, hi, k=8, tol=0.05 * PS)
        self.assertTrue(b[2] < -0.9 * PS <= b[3])
        self.assertAlmostEqual(f / PS, -0.9, delta=0.03)

    def test_offset_at_corner_signature(self):
        # benches/loop.py calls it so.
        self.assertEqual(list(inspect.signature(L.offset_at_corner).parameters),
                         ["workdir", "header", "netlist", "vdd", "pdk_root", "log"])


class LinearRunner(FakeRunner):
    """FakeRunner whose flip is 3.3 ps plus a first-order sum over the devices' threshold shifts
    (SENS, s/V) and, with `curve`, a second-order term in dvn1 (s/V^2)."""
    SENS = {"dvn1": 0.1e-12 / 0.005, "dvn2": -0.1e-12 / 0.005, "dvn3": 0.03e-12 / 0.007,
            "dvn4": -0.02e-12 / 0.007, "dvp5": 0.01e-12 / 0.007, "dvp6": -0.015e-12 / 0.007,
            "dvp7": 0.04e-12 / 0.007, "dvn8": -0.04e-12 / 0.007, "dvp9": 0.005e-12 / 0.007,
            "dvn10": -0.005e-12 / 0.007}

    def __init__(self, curve=0.0):
        super().__init__(0.0)
        self.curve = curve

    def run(self, copies, load="flop", tstep="1p"):
        out = []
        for dv, seq in copies:
            flip = 3.3 * PS + sum(self.SENS[p] * v for p, v in dv.items()) + self.curve * dv.get("dvn1", 0.0) ** 2
            out += super().run([({"flip": flip}, seq)], load, tstep)
        return out


class LinearOffsets(unittest.TestCase):
    def test_sensitivities_and_seeds(self):
        # flips of each device moved 3 sigma alone give back SENS; each seed's offset is the sum
        t0 = 3.3 * PS
        flips = {p: t0 + s * L.LIN_STEP * L.SIGMA_1FIN / math.sqrt(L.MISMATCH_NFIN[p])
                 for p, s in LinearRunner.SENS.items()}
        offs, sens = L.linear_offsets(flips, t0)
        for p in LinearRunner.SENS:
            self.assertAlmostEqual(sens[p] / LinearRunner.SENS[p], 1.0, delta=1e-9)
        self.assertEqual([s for s, _ in offs], L.SEEDS)
        for s, x in offs[:5]:
            want = sum(LinearRunner.SENS[p] * v for p, v in L.draw(s).items())
            self.assertAlmostEqual(x / PS, want / PS, delta=1e-9)
        # a device missing, or a flip that is not a number, fails
        bad = dict(flips)
        del bad["dvn3"]
        with self.assertRaisesRegex(L.BenchError, "dvn3"):
            L.linear_offsets(bad, t0)
        bad = dict(flips, dvp5=NAN)
        with self.assertRaisesRegex(L.BenchError, "dvp5"):
            L.linear_offsets(bad, t0)

    def test_check_seeds_are_the_extreme_draws(self):
        z = lambda s: sum((v * math.sqrt(L.MISMATCH_NFIN[p]) / L.SIGMA_1FIN) ** 2 for p, v in L.draw(s).items())
        chk = L.check_seeds()
        self.assertEqual(len(chk), L.LIN_CHECK)
        self.assertTrue(min(z(s) for s in chk) >= max(z(s) for s in L.SEEDS if s not in chk))

    def test_offset_from_a_linear_and_a_curved_flip(self):
        # through flip_points on the synthetic decision: the linear offset matches the seeds' own
        # statistics; a curved flip (dvn1^2 term, 0.5 ps at 2.5 sigma) fails the check
        r = LinearRunner()
        t0 = L.flip_points(r, [{}], -15 * PS, 25 * PS, k=[8, 6], tol=0.05 * PS, load="light", history=0)[0][0]
        params = sorted(L.MISMATCH_NFIN)
        dvs = [{p: L.LIN_STEP * L.SIGMA_1FIN / math.sqrt(L.MISMATCH_NFIN[p])} for p in params]
        fl = L.flip_points(r, dvs, t0 - 2 * PS, t0 + 2 * PS, k=[4, 5], tol=0.15 * PS, load="light", history=0)
        offs, _ = L.linear_offsets({p: f[0] for p, f in zip(params, fl)}, t0)
        m, sd = L.stats([x for _, x in offs])
        true = [sum(LinearRunner.SENS[p] * v for p, v in L.draw(s).items()) for s in L.SEEDS]
        m0, sd0 = L.stats(true)
        self.assertAlmostEqual(m / PS, m0 / PS, delta=0.02)
        self.assertAlmostEqual(sd / sd0, 1.0, delta=0.1)
        curved = LinearRunner(curve=0.5e-12 / (2.5 * 0.005) ** 2)
        chk = L.check_seeds()
        fl = L.flip_points(curved, [L.draw(s) for s in chk], t0 - 2 * PS, t0 + 2 * PS, k=[4, 5], tol=0.15 * PS,
                           load="light", history=0)
        offs_c, _ = L.linear_offsets({p: t0 + LinearRunner.SENS[p] * L.LIN_STEP * L.SIGMA_1FIN
                                      / math.sqrt(L.MISMATCH_NFIN[p]) for p in params}, t0)
        misfit = max(abs(f[0] - t0 - dict(offs_c)[s]) for s, f in zip(chk, fl))
        d1 = max(abs(L.draw(s)["dvn1"]) for s in chk)
        self.assertGreater(misfit, 0.5 * curved.curve * d1 ** 2 - 0.1 * PS)

    def test_offset_linear_signature(self):
        # benches/loop.py calls it so.
        self.assertEqual(list(inspect.signature(L.offset_linear).parameters),
                         ["workdir", "header", "netlist", "vdd", "pdk_root", "log"])


class DividerCone(unittest.TestCase):
    DIV = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "ip", "div678.sp")

    def text(self):
        with open(self.DIV) as f:
            return f.read()

    def test_toggle_and_output_stage(self):
        out = L.divider_cone(self.text())
        devs = [ln.split() for ln in out.splitlines() if ln[:1] == "N"]
        self.assertIn(".subckt div678_fbout vdd vss qb_ fb fbb", out)
        # the toggle flop T (9 devices) and the output stage with its cross-coupled pair (10)
        self.assertEqual(len(devs), 19)
        nets = {n for d in devs for n in d[1:4]}
        self.assertEqual(nets - {"vdd", "vss", "qb_", "fb", "fbb", "xt", "xtb", "a3", "b3", "pt1",
                                 "nt1", "nt2"}, set())
        self.assertTrue(any(d[1] == "fb" for d in devs) and any(d[1] == "fbb" for d in devs))
        self.assertRegex(out, r"left out: Npw3 \(xtb\), Nnw3 \(xtb\)")
        self.assertIn("Cw23 xt vss {0.15f*wire*cfac}", out)

    def test_wrong_clock_or_cell_fails(self):
        with self.assertRaisesRegex(L.BenchError, "reaches the port"):
            L.divider_cone(self.text(), clock="nokit_clock")
        with self.assertRaisesRegex(L.BenchError, "no subcircuit div9"):
            L.divider_cone(self.text(), cell="div9")


class Deck(unittest.TestCase):
    def test_power_up_start(self):
        text, save = L.deck("h.sp", "n.sp", "k.sp", "d.sp", [({"dvn1": 0.001}, [0.0, 1 * PS])], 0.7,
                            L.T0 + 2 * L.PERIOD, "x.data", load="light", tstep="2p")
        self.assertIn("Vdd vdd 0 pwl(0 0 100.0000p 0.7)", text)
        self.assertRegex(text, r"(?m)^tran 2p \S+ uic$")
        self.assertNotRegex(text, r"(?mi)^\.(op|nodeset|ic)\b")
        self.assertIn(".options method=gear", text)
        self.assertIn("Xdv0 vdd 0 qk0 fb0 fbb0 div678_fbout", text)
        self.assertIn("Xpf0 0 vdd fb0 0 vdd setn pq0 DFFASRHQNx1_ASAP7_75t_SL", text)
        self.assertIn("Xsa0 vdd 0 clk0 fb0 fbb0 q0 qb0 sabb dvn1=0.001", text)
        self.assertEqual(len(save), 7)


if __name__ == "__main__":
    unittest.main(verbosity=2)
