#!/usr/bin/env python3
"""Tests of the logic bench's supply-step figures (design review K10): the recovery measure of
model/logic_bench.cpp on made-up traces with known answers (logic_bench --selftest: a decay in
either sign, a loss, no phase), and benches/logic.py's reading of the figures: a complete set is
read, a missing or garbled one is no set. Needs build/model/logic_bench (make build); without it
the test fails. Run: python3 tests/py/test_logic_supply.py (plain unittest)."""
import importlib.util
import os
import subprocess
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
BENCH = os.path.join(ROOT, "build", "model", "logic_bench")

spec = importlib.util.spec_from_file_location("logic", os.path.join(ROOT, "benches", "logic.py"))
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def full_set(worst=0.502):
    lines = [f"supply_step_recover_us = {worst:.4f}"]
    for i, case in enumerate(logic.SUPPLY_CASES):
        lines += [f"{case}_peak_ps = {10.0 + i:.4f}", f"{case}_recover_us = {0.1 * i:.4f}",
                  f"{case}_losses = {i % 2:.4f}"]
    return "failures = 0\n" + "\n".join(lines) + "\n"


class SupplyFigures(unittest.TestCase):
    def test_recovery_measure_known_answers(self):
        self.assertTrue(os.path.isfile(BENCH), f"{BENCH} is missing (make build)")
        p = subprocess.run([BENCH, "--selftest"], capture_output=True, text=True, timeout=60)
        self.assertEqual(p.returncode, 0, p.stderr)
        self.assertIn("selftest_misses = 0", p.stdout)
        self.assertEqual(p.stderr.count("ok   recovery selftest"), 5, p.stderr)

    def test_complete_set_read(self):
        f = logic.supply_figures(full_set())
        self.assertEqual(len(f), 1 + 3 * 12)
        self.assertAlmostEqual(f["supply_step_recover_us"], 0.502)
        self.assertAlmostEqual(f["supply_ss_m10_peak_ps"], 10.0 + logic.SUPPLY_CASES.index("supply_ss_m10"))

    def test_missing_figure(self):
        text = full_set().replace("supply_ff_m10_losses", "supply_ff_m10_lossez")
        self.assertIsNone(logic.supply_figures(text))

    def test_garbled_figure(self):
        text = full_set().replace("supply_step_recover_us = 0.5020", "supply_step_recover_us = nan")
        self.assertIsNone(logic.supply_figures(text))


if __name__ == "__main__":
    unittest.main()
