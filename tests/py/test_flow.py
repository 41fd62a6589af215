#!/usr/bin/env python3
"""Tests of flow/flow.py's reading of a finished flow, with a stand-in for the stock flow's
Makefile and for openroad (no flow is run): the worst slack of the slow and fast corners, taken
in both orders, and the router's violation count; a missing tool folder, a failed step, a missing
result, an unreadable or incomplete router report, an empty Liberty list, and a missing or
garbled line of the timing report must each end the bench with a non-zero exit and its reason.
fb's clock-tree skew: the largest of report_clock_latency's skew lines, in both orders, and past
the SDC's allowance (100 ps) it sets the worst setup slack; a report without it fails.
Run: python3 tests/py/test_flow.py (plain unittest)."""
import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
FLOW = os.path.join(ROOT, "flow", "flow.py")

# The stand-in flow: the final report's log (the target flow.py builds) writes what FAKE_MODE
# asks; print-NAME prints a Liberty list.
MAKEFILE = """\
R := $(WORK_HOME)/results/asap7/luce_ctrl/base
L := $(WORK_HOME)/logs/asap7/luce_ctrl/base
SLOW_LIB_FILES = $(FAKE_SLOW_LIBS)
FAST_LIB_FILES = fast.lib
$(L)/6_report.log:
\t@test "$(FAKE_MODE)" != fail
\t@mkdir -p $(R) $(L)
\t@test "$(FAKE_MODE)" = noodb || touch $(R)/6_final.odb
\t@touch $(R)/6_final.spef
\t@printf '%s' '$(FAKE_ROUTE)' > $(L)/5_2_route.json
print-%:
\t@echo "$*: $($*)"
"""

# The stand-in openroad: the corner is told by its Liberty list, its lines by FAKE_<CORNER>.
OPENROAD = """#!/bin/sh
case "$LUCE_LIBS" in *slow*) printf '%b' "$FAKE_SLOW" ;; *) printf '%b' "$FAKE_FAST" ;; esac
"""


def latency(rise, fall):
    """report_clock_latency's two sections for fb, with these skews (ps)."""
    sec = ("rise -> rise" if rise is not None else "") + "\\n    min     max\\n" \
          f"    0.0     0.0 source latency\\n---------------\\n   40.0    70.0 latency\\n           {rise} skew\\n\\n"
    return "Clock fb\\n" + sec + f"fall -> fall\\n    min     max\\n---------------\\n           {fall} skew\\n"


def lines(setup, hold, skew=(31.5, 18.0)):
    return (f"luce setup {setup}\\n" + (latency(*skew) if skew else "") +
            f"luce hold {hold}\\nluce cells 6230\\nluce area 826.34\\n")


class FlowReading(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        d = self.tmp.name
        self.home = os.path.join(d, "orfs")
        os.makedirs(self.home)
        with open(os.path.join(self.home, "Makefile"), "w") as f:
            f.write(MAKEFILE)
        self.bin = os.path.join(d, "bin")
        os.makedirs(self.bin)
        tool = os.path.join(self.bin, "openroad")
        with open(tool, "w") as f:
            f.write(OPENROAD)
        os.chmod(tool, 0o755)
        self.run_dir = os.path.join(d, "run")

    def tearDown(self):
        self.tmp.cleanup()

    def flow(self, mode="ok", route=None, slow=None, fast=None, slow_libs="slow.lib",
             home=True):
        env = dict(os.environ, PATH=self.bin + os.pathsep + os.environ["PATH"],
                   FAKE_MODE=mode, FAKE_SLOW_LIBS=slow_libs,
                   FAKE_ROUTE=json.dumps({"detailedroute__route__drc_errors": 0})
                   if route is None else route,
                   FAKE_SLOW=lines(0.0221, 0.0631) if slow is None else slow,
                   FAKE_FAST=lines(0.1941, 0.0191) if fast is None else fast)
        if home:
            env["FLOW_HOME"] = self.home
        else:
            env.pop("FLOW_HOME", None)
        p = subprocess.run([sys.executable, FLOW, self.run_dir], env=env,
                           capture_output=True, text=True, timeout=120)
        return p.returncode, p.stdout + p.stderr

    def figure(self, out, name):
        for line in out.splitlines():
            if line.startswith(f"{name} = "):
                return float(line.split("=")[1])
        self.fail(f"no {name} in:\n{out}")

    def test_worst_of_both_corners(self):
        rc, out = self.flow()
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(self.figure(out, "setup_slack_ns"), 0.0221)  # slow is worse
        self.assertAlmostEqual(self.figure(out, "hold_slack_ns"), 0.0191)   # fast is worse
        self.assertEqual(self.figure(out, "route_violations"), 0)
        self.assertEqual(self.figure(out, "cells"), 6230)

    def test_worst_taken_in_the_other_order(self):
        rc, out = self.flow(slow=lines(0.30, -0.004), fast=lines(-0.12, 0.05))
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(self.figure(out, "setup_slack_ns"), -0.12)
        self.assertAlmostEqual(self.figure(out, "hold_slack_ns"), -0.004)

    def test_fb_skew_read(self):
        rc, out = self.flow(slow=lines(0.30, 0.05, (18.0, 42.5)), fast=lines(0.30, 0.05, (12.0, 9.0)))
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(self.figure(out, "fb_skew_ps"), 42.5)
        self.assertAlmostEqual(self.figure(out, "gray_skew_margin_ns"), 0.0575)
        self.assertAlmostEqual(self.figure(out, "setup_slack_ns"), 0.0575)   # under 0.30
        rc, out = self.flow(slow=lines(0.30, 0.05, (9.0, 12.0)), fast=lines(0.30, 0.05, (42.5, 18.0)))
        self.assertAlmostEqual(self.figure(out, "fb_skew_ps"), 42.5)

    def test_fb_skew_past_its_allowance(self):
        rc, out = self.flow(fast=lines(0.1941, 0.0191, (130.0, 20.0)))
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(self.figure(out, "setup_slack_ns"), -0.030)

    def test_no_latency_report(self):
        self.assert_fails("no fb clock latency report", slow=lines(0.1, 0.1, None))

    def test_violations_read(self):
        rc, out = self.flow(route=json.dumps({"detailedroute__route__drc_errors": 7}))
        self.assertEqual(rc, 0, out)
        self.assertEqual(self.figure(out, "route_violations"), 7)

    def assert_fails(self, why, **kw):
        rc, out = self.flow(**kw)
        self.assertNotEqual(rc, 0, out)
        self.assertIn("flow: FAILED", out)
        self.assertIn(why, out)
        for name in ("setup_slack_ns", "hold_slack_ns", "route_violations"):
            self.assertNotIn(f"{name} = ", out)

    def test_no_flow_home(self):
        self.assert_fails("FLOW_HOME", home=False)

    def test_failed_step(self):
        self.assert_fails("exited", mode="fail")

    def test_missing_result(self):
        self.assert_fails("missing", mode="noodb")

    def test_router_report_without_its_count(self):
        self.assert_fails("has no detailedroute__route__drc_errors", route=json.dumps({"x": 1}))

    def test_garbled_router_report(self):
        self.assert_fails("could not be read", route="{not json")

    def test_empty_liberty_list(self):
        self.assert_fails("SLOW_LIB_FILES", slow_libs="")

    def test_missing_line(self):
        self.assert_fails("no 'hold' line", slow="luce setup 0.1\\n" + latency(20.0, 10.0) + "luce cells 1\\nluce area 1\\n")

    def test_garbled_line(self):
        self.assert_fails("unreadable 'setup' line", fast=lines("nan-ish", 0.05))

    def test_slack_not_a_number(self):
        self.assert_fails("unreadable 'hold' line", slow=lines(0.1, "nan"))

    def test_error_in_timing_report(self):
        self.assert_fails("reports an error", fast="[ERROR STA-0001] no design\\n" + lines(0.1, 0.1))


if __name__ == "__main__":
    unittest.main()
