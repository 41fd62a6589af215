#!/usr/bin/env python3
"""Tests of benches/loop.py's measurements for the specification's two runs, on known answers and
unusable input: the ring's load on vprop copied from ip/ring.sp (vprop_load), the ring runs'
segments and whole-cycle windows, the linear solver, the phase-domain ring's fit and its readings
(fit_ring, ring_model, fit_params, swept_code), the reference's placement for a closed run
(closing), the transistor run's count (ring_per_fb) and correction sign (pump_slope), and, through
the meas command on tests/cases/loop/ring_fb_wrdata.txt, the rises of a vector, the dividers'
delay and fb's delay after its emission. Unusable input must raise BenchError.
Run: python3 tests/py/test_loop.py (plain unittest; the meas command must be built)."""
import math
import os
import sys
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop as L  # noqa: E402

PS, NS = 1e-12, 1e-9
NAN = float("nan")
CASE = os.path.join(ROOT, "tests", "cases", "loop", "ring_fb_wrdata.txt")


def model_points(fc=5.0e9, ki=4.9e12, ki2=3e15, kv=4.7e9, kv2=5e9, kv3=-20e9, i0=40e-6, v0=0.35, di=2.5e-6):
    """Six ring points as the fit run reads them, from a known model."""
    pts = []
    for dx, dy in ((0, -L.FIT_DVT), (0, 0), (-di, 0), (di * 1.05, 0), (0, L.FIT_DVP), (0, L.FIT_DVT)):
        f = fc + ki * dx + ki2 * dx * dx + kv * dy + kv2 * dy * dy + kv3 * dy ** 3
        pts.append((i0 + dx, v0 + dy, f))
    return pts


class VpropLoad(unittest.TestCase):
    def ring(self):
        with open(os.path.join(ROOT, "ip", "ring.sp")) as f:
            return f.read()

    def test_the_rings_proportional_device(self):
        out = L.vprop_load(self.ring())
        self.assertIn(".subckt ring_vprop vdd vss iint vprop", out)
        names = [ln.split()[0] for ln in out.splitlines() if ln and not ln.startswith(("*", "."))]
        self.assertEqual(sorted(names), ["Cw8", "Npr", "Rpr"])
        self.assertIn("Npr iint vprop sp vss nmos_lvt nfin=93 l=42n", out)

    def test_unusable_netlists_fail(self):
        with self.assertRaisesRegex(L.BenchError, "no subcircuit"):
            L.vprop_load(self.ring().replace(".subckt ring", ".subckt rong"))
        with self.assertRaisesRegex(L.BenchError, "no device's gate"):
            L.vprop_load(self.ring().replace("Npr iint vprop sp", "Npr iint nbias sp"))
        # the degeneration returned to a port other than the supplies: not the ring's load alone
        with self.assertRaisesRegex(L.BenchError, "reaches"):
            L.vprop_load(self.ring().replace("Rpr sp   vss", "Rpr sp   nbias"))


class Segments(unittest.TestCase):
    def test_times_and_windows(self):
        sw, win, end = L.segment_times(7 * NS, 3, wait=2 * NS)
        self.assertEqual(len(sw), 5)
        self.assertAlmostEqual(sw[0] / NS, 7 + 2.5)
        self.assertAlmostEqual(sw[1] / NS, 7 + 2.5 + 4.5)
        self.assertAlmostEqual(win[0][0] / NS, 7)
        self.assertAlmostEqual(win[1][0] / NS, 9.5 + 2)
        self.assertAlmostEqual(win[2][1] / NS, 7 + 2.5 + 2 * 4.5)
        self.assertAlmostEqual(end / NS, win[2][1] / NS)
        for n in (0, 7):
            with self.assertRaises(L.BenchError):
                L.segment_times(7 * NS, n)

    def test_whole_cycles(self):
        self.assertAlmostEqual(L.whole_cycles(1 * NS, 0.2 * NS, 3.55 * NS) / NS, 3.4)
        with self.assertRaises(L.BenchError):
            L.whole_cycles(1 * NS, 0.2 * NS, 1.1 * NS)
        with self.assertRaises(L.BenchError):
            L.whole_cycles(1 * NS, NAN, 3 * NS)


class Fit(unittest.TestCase):
    def test_solve(self):
        x = L.solve([[2, 1, 0], [1, 3, 1], [0, 1, 4]], [4, 10, 14])
        for a, b in zip(x, [1, 2, 3]):
            self.assertAlmostEqual(a, b, delta=1e-12)
        with self.assertRaisesRegex(L.BenchError, "singular"):
            L.solve([[1, 2], [2, 4]], [1, 2])

    def test_known_model_comes_back(self):
        fit = L.fit_ring(model_points())
        for k, want in (("fc", 5.0e9), ("ki", 4.9e12), ("ki2", 3e15), ("kv", 4.7e9), ("kv2", 5e9), ("kv3", -20e9)):
            self.assertAlmostEqual(fit[k] / want, 1.0, delta=1e-6, msg=k)
        self.assertAlmostEqual(fit["ic"], 40e-6)
        self.assertAlmostEqual(fit["vpc"], 0.35)
        # the model's reading: 1 uA and 10 mV from the centre
        f = L.ring_model(fit, 41e-6, 0.36)
        self.assertAlmostEqual(f, 5.0e9 + 4.9e12 * 1e-6 + 3e15 * 1e-12 + 4.7e9 * 0.01 + 5e9 * 1e-4 - 20e9 * 1e-6,
                               delta=1.0)
        prm = L.fit_params(fit)
        self.assertAlmostEqual(prm["fc"], 5.0)
        self.assertAlmostEqual(prm["ki"], 4.9e-3)        # GHz/uA
        self.assertAlmostEqual(prm["kv"], 4.7)           # GHz/V
        self.assertAlmostEqual(prm["ic"], 40.0)          # uA

    def test_unusable_points_fail(self):
        pts = model_points()
        for bad in ([pts[0][:2] + (NAN,)] + pts[1:], [pts[0][:2] + (-1.0,)] + pts[1:], pts[:5],
                    [(0.0,) + pts[0][1:]] + pts[1:]):
            with self.assertRaises(L.BenchError):
                L.fit_ring(bad)
        # codes too close (the DAC's current does not spread), vprop not at the fit's offsets
        with self.assertRaisesRegex(L.BenchError, "too close"):
            L.fit_ring(model_points(di=1e-12))
        swapped = [pts[5]] + pts[1:5] + [pts[0]]
        with self.assertRaisesRegex(L.BenchError, "offsets"):
            L.fit_ring(swapped)
        # a ring that slows with the DAC's current, or with vprop
        with self.assertRaisesRegex(L.BenchError, "does not rise"):
            L.fit_ring(model_points(ki=-4.9e12, ki2=0))
        with self.assertRaisesRegex(L.BenchError, "does not rise"):
            L.fit_ring(model_points(kv=-4.7e9, kv2=0, kv3=0))

    def test_swept_code(self):
        # linear: 5.0 GHz at 0.3 MHz per 0.1 uA... the ring 1.51 MHz an LSB of 0.31 uA, fc 4.997 GHz
        # at code 128: 5.0 GHz lies 0.003/0.00151 = 1.9868 codes up
        fit = {"fc": 4.997e9, "ic": 39.68e-6, "ki": 1.51e6 / 0.31e-6, "ki2": 0.0}
        c = L.swept_code(fit, [128, 120, 136], [39.68e-6, 39.68e-6 - 8 * 0.31e-6, 39.68e-6 + 8 * 0.31e-6])
        self.assertAlmostEqual(c, 128 + 0.003e9 / 1.51e6, delta=1e-6)
        # the same with the outer codes given in the other order of currents fails: the DAC falls
        with self.assertRaisesRegex(L.BenchError, "does not rise"):
            L.swept_code(fit, [128, 120, 136], [39.68e-6, 39.68e-6 + 8 * 0.31e-6, 39.68e-6 - 8 * 0.31e-6])
        # a quadratic: the root nearest the centre
        fq = dict(fit, ki2=1e16)
        c2 = L.swept_code(fq, [128, 120, 136], [39.68e-6, 39.68e-6 - 8 * 0.31e-6, 39.68e-6 + 8 * 0.31e-6])
        x = (c2 - 128) * 0.31e-6
        self.assertAlmostEqual(fq["fc"] + fq["ki"] * x + fq["ki2"] * x * x, 5.0e9, delta=1.0)
        with self.assertRaisesRegex(L.BenchError, "never reaches"):
            L.swept_code(dict(fit, ki2=-1e21), [128, 120, 136],
                         [39.68e-6, 39.68e-6 - 8 * 0.31e-6, 39.68e-6 + 8 * 0.31e-6])


class Closing(unittest.TestCase):
    def test_fb_lags_by_err_at_the_first_edge(self):
        t_fb, d_ref, err = 12.9083 * NS, 23.6 * PS, 50 * PS
        rises, e, t_close, k, shift = L.closing(t_fb, d_ref, err, 10)
        self.assertAlmostEqual(t_close / NS, t_fb / NS - L.T_REF / 2 / NS)
        self.assertAlmostEqual((t_fb - e[1]) / PS, 50.0, delta=1e-6)      # fb lags ref by err
        self.assertAlmostEqual((e[2] - e[1]) / NS, L.T_REF / NS)
        self.assertEqual(len(e), 10 + 3)
        self.assertTrue(all(b > a for a, b in zip(rises, rises[1:])))
        self.assertGreater(e[1], t_close)                                  # after closing
        # fb leading: err negative
        _, e2, _, _, _ = L.closing(t_fb, d_ref, -3 * PS, 10)
        self.assertAlmostEqual((t_fb - e2[1]) / PS, -3.0, delta=1e-6)


class Count(unittest.TestCase):
    def test_sixteen(self):
        fbs = [10 * NS + k * 3.2 * NS for k in range(10)]
        self.assertAlmostEqual(L.ring_per_fb(fbs, 0.2 * NS), 16.0)

    def test_a_cycle_lost_or_gained_fails(self):
        for per in (3.2 / 15, 3.2 / 17):
            fbs = [10 * NS + k * 3.2 * NS for k in range(10)]
            with self.assertRaises(L.BenchError):
                L.ring_per_fb(fbs, per * NS)
        with self.assertRaises(L.BenchError):
            L.ring_per_fb([10 * NS], 0.2 * NS)
        with self.assertRaises(L.BenchError):
            L.ring_per_fb([10 * NS, 13.2 * NS], 0.0)
        with self.assertRaises(L.BenchError):
            L.ring_per_fb([10 * NS, 13.2 * NS], NAN)


class Correction(unittest.TestCase):
    errs = [2.41, 1.52, 0.68, 0.88, 1.15, 2.07, 2.53, 1.62, 2.35]      # ps, a transistor run at tt

    def test_slope_one_and_its_sign(self):
        q = [e + 0.6 for e in self.errs]                                    # a pump that returns the lag
        self.assertAlmostEqual(L.pump_slope(self.errs, q), 1.0, delta=1e-9)
        self.assertAlmostEqual(L.pump_slope(self.errs, [0.5 * e for e in self.errs]), 0.5, delta=1e-9)
        # swapped: a pump that pushes a lagging fb further gives a negative slope
        self.assertAlmostEqual(L.pump_slope(self.errs, [-e for e in self.errs]), -1.0, delta=1e-9)
        # the same pairs in the other order give the same slope
        self.assertAlmostEqual(L.pump_slope(self.errs[::-1], q[::-1]), 1.0, delta=1e-9)

    def test_undecided_or_garbled_fails(self):
        with self.assertRaisesRegex(L.BenchError, "spread"):
            L.pump_slope([1.0] * 9, [1.6] * 9)
        with self.assertRaises(L.BenchError):
            L.pump_slope(self.errs, self.errs[:-1])
        with self.assertRaises(L.BenchError):
            L.pump_slope(self.errs[:2], self.errs[:2])
        with self.assertRaises(L.BenchError):
            L.pump_slope(self.errs[:-1] + [NAN], self.errs)


class Waveforms(unittest.TestCase):
    def test_rises_and_the_dividers_delay(self):
        fbs = L.rises(CASE, "v(fb)", 0.35, 0.0, 4.4 * NS)
        self.assertEqual(len(fbs), 2)
        for t, want in zip(fbs, (0.7613, 3.9613)):
            self.assertAlmostEqual(t / NS, want, delta=0.05e-3)
        self.assertAlmostEqual(L.last_rise(CASE, "v(ck)", 0.35, 0.0, 0.76 * NS) / NS, 0.7, delta=0.05e-3)
        self.assertIsNone(L.last_rise(CASE, "v(ckflat)", 0.35, 0.0, 4 * NS))
        d, spread = L.div_delay(CASE, 0.7, 5e9, 0.0, 4.4 * NS)
        self.assertAlmostEqual(d / PS, 61.3, delta=0.05)
        self.assertLess(spread / PS, 0.05)

    def test_delay_after_emission(self):
        fbs = [0.7613 * NS, 3.9613 * NS]
        offs = L.emit_offsets(CASE, fbs, 0.0, [5e9, 5e9])
        for o in offs:
            self.assertAlmostEqual(o / PS, 661.3, delta=0.1)
        # phid one cycle on: 200 ps less, at both
        offs = L.emit_offsets(CASE, fbs, 1.0, [5e9, 5e9])
        self.assertAlmostEqual(offs[0] / PS, 461.3, delta=0.1)
        self.assertAlmostEqual(offs[1] - offs[0], 0.0, delta=0.1 * PS)

    def test_unusable_input_fails(self):
        with self.assertRaisesRegex(L.BenchError, "no fb rise"):
            L.div_delay(CASE, 0.7, 5e9, 1.0 * NS, 2.0 * NS)
        with self.assertRaisesRegex(L.BenchError, "no ck rise"):
            L.div_delay(CASE, 0.7, 5e9, 0.0, 4.4 * NS, ck="v(ckflat)")
        with self.assertRaises(L.BenchError):
            L.rises(CASE, "v(nope)", 0.35, 0.0, 4 * NS)
        with self.assertRaises(L.BenchError):
            L.value_at(os.path.join(ROOT, "tests", "cases", "loop", "garbled_wrdata.txt"), "v(n1)", 1 * NS)


if __name__ == "__main__":
    unittest.main(verbosity=2)
