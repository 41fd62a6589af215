#!/usr/bin/env python3
"""logic: the control logic's benches (no corners).

1. The self-checking logic bench around the loop model (model/logic_bench.cpp), with the
   parameters fitted at tt, ss and ff (tests/cases/model/params_CORNER.txt): cold starts, a target
   no band reaches, targets between DAC codes, the top band at ss, a ratio change while running,
   a frequency offset to a rail, supply steps and a temperature drift through a rail, band steps
   with the loop closed and the band legs' mismatch, supply steps and DAC carries in lock at
   F = 9, the reference stopping, the worst DAC fold, random starts.
2. The logic's Icarus reset test (tests/rtl/reset.sh).

Prints `failures = N` (failed checks of the logic bench that its list of known misses,
tests/cases/model/logic_misses.txt, does not name), `listed_misses = N` (those it names, printed
with their reasons on stderr), `checks = N` (the logic bench's checks), `first_step_near_ps = X`
and `first_step_far_ps = X` (the largest |phase error| of the first closed-loop band step after
calibration toward the rail nearer to the calibrated code, whose step calibration measures, and
toward the far one, learned in service: the band-step cases over the legs at 0, +-1 and +-3 sigma
and the three corners' fits; model) and `unknown_outputs = N` (outputs left unknown after reset).
Exits non-zero when either could not run (a build that fails, a crash, a missing file or a missing
figure), never with a figure of zero in its place.
  python3 benches/logic.py [--params-dir DIR]
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "model")


def step(msg):
    print(f"logic: {msg}", file=sys.stderr, flush=True)


def run(cmd, **kw):
    """Runs cmd; returns (exit status, stdout); its stderr goes to ours."""
    p = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=sys.stderr, text=True, **kw)
    return p.returncode, p.stdout


def figure(text, name):
    """The value of `name = N` in text, or None."""
    m = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.M)
    return int(m[-1]) if m else None


def figure_real(text, name):
    """The value of `name = X` (a decimal number) in text, or None."""
    m = re.findall(rf"^{name} = (-?\d+(?:\.\d+)?)\s*$", text, re.M)
    return float(m[-1]) if m else None


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params-dir", help="folder of params_{tt,ss,ff}.txt (default tests/cases/model)")
    args = ap.parse_args()
    ok = True

    step("building the loop model and the logic bench (Verilator, cmake)")
    rc, _ = run(["cmake", "-DCMAKE_BUILD_TYPE=Release", "-DCMAKE_CXX_FLAGS_RELEASE=-O2",
                 "-S", "model", "-B", BUILD])
    if rc == 0:
        rc, _ = run(["cmake", "--build", BUILD, "--target", "logic_bench", "-j", "2"])
    failures = listed = checks = None
    steps = {}
    if rc != 0:
        step("the build failed")
    else:
        step("running the logic bench around the model")
        cmd = [os.path.join(BUILD, "logic_bench")]
        if args.params_dir:
            cmd += ["--params-dir", args.params_dir]
        rc, out = run(cmd)
        failures = figure(out, "failures")
        listed = figure(out, "listed_misses")
        checks = figure(out, "checks")
        for side in ("near", "far"):
            steps[side] = figure_real(out, f"first_step_{side}_ps")
        if rc != 0 or failures is None or listed is None or checks is None or None in steps.values():
            step(f"the logic bench could not run (exit {rc}), or a figure is missing")
            failures = None

    step("running the logic's Icarus reset test")
    env = dict(os.environ)
    if os.environ.get("SIGNOFF_DIR"):
        env["RTL_BUILD"] = os.path.join(os.environ["SIGNOFF_DIR"], "rtl")
    rc_reset, out = run(["bash", "tests/rtl/reset.sh"], env=env)
    unknown = figure(out, "unknown_outputs")
    if unknown is None:
        step(f"the reset test could not run (exit {rc_reset})")

    if failures is None or unknown is None:
        ok = False
    if failures is not None:
        print(f"failures = {failures}")
        print(f"listed_misses = {listed}")
        print(f"checks = {checks}")
        for side in ("near", "far"):
            print(f"first_step_{side}_ps = {steps[side]:.1f}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
