#!/usr/bin/env python3
"""Tests of benches/logic.py's reading of the logic bench's figures: a count and a decimal figure
with known answers, the last of two lines taken, and a missing, garbled or unit-suffixed line read
as missing (the bench then cannot run, never a zero).
Run: python3 tests/py/test_logic.py (plain unittest)."""
import importlib.util
import os
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
spec = importlib.util.spec_from_file_location("logic_bench_py", os.path.join(ROOT, "benches", "logic.py"))
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


class Figures(unittest.TestCase):
    def test_known(self):
        out = "failures = 0\nchecks = 598\nfirst_step_near_ps = 23.0\nfirst_step_far_ps = 303.7\n"
        self.assertEqual(logic.figure(out, "checks"), 598)
        self.assertEqual(logic.figure_real(out, "first_step_near_ps"), 23.0)
        self.assertEqual(logic.figure_real(out, "first_step_far_ps"), 303.7)
        self.assertEqual(logic.figure_real("x_ps = -4\n", "x_ps"), -4.0)

    def test_last_line(self):
        self.assertEqual(logic.figure_real("a = 1.5\na = 2.5\n", "a"), 2.5)
        self.assertEqual(logic.figure_real("a = 2.5\na = 1.5\n", "a"), 1.5)

    def test_missing_or_garbled(self):
        self.assertIsNone(logic.figure_real("first_step_far_ps = 303.7\n", "first_step_near_ps"))
        self.assertIsNone(logic.figure_real("first_step_near_ps = nan\n", "first_step_near_ps"))
        self.assertIsNone(logic.figure_real("first_step_near_ps = 23.0 ps\n", "first_step_near_ps"))
        self.assertIsNone(logic.figure_real("first_step_near_ps =\n", "first_step_near_ps"))
        self.assertIsNone(logic.figure_real("xfirst_step_near_ps = 1.0\n", "first_step_near_ps"))
        self.assertIsNone(logic.figure("checks = 5.5\n", "checks"))


if __name__ == "__main__":
    unittest.main()
