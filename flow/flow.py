#!/usr/bin/env python3
"""luce_ctrl through the kit's stock OpenROAD flow (ASAP7), then its routed timing.

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` from the project's sources in its
own folder ($SIGNOFF_DIR/flow, or the folder given) up to the final report, which writes
6_final.odb and extracts 6_final.spef (not `finish`: its GDS merge is read by no row), then reads
the routed design in openroad with one library corner loaded at a time, slow then fast, the
project's SDC with propagated clocks and a 5 % derate early and late. Prints
route_violations, setup_slack_ns and hold_slack_ns (the worst of both corners), each corner's
worst slacks, the cell count and area, and the flow's CPU. The SDC holds fb's Gray bus into ref's
domain to 1500 ps less an allowance for fb's clock-tree skew (data path only); the routed fb
tree's latency spread (report_clock_latency) is printed as fb_skew_ps, and the allowance less
that spread, when it is the smaller, is the worst setup slack (the bus's bits would then spread
past 1500 ps). Any failed step, missing report or unread line exits non-zero.

Usage: python3 flow/flow.py [RUN_FOLDER]
"""
import json
import math
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "luce_ctrl.sdc")
NUM_CORES = 3         # three threads: CI runs the flow and then its fault's flow one after the
                      # other, and the router on one thread took two and a half times the wall time
DERATE = 0.05

# repair after the clock tree (POST_CTS_TCL): the SDC again with the clocks propagated
POST_CTS = """set ::clock_tree_built 1
source $::env(LUCE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
"""

# the routed design at one corner: CORNER's Liberty alone, the SDC, the extracted parasitics
STA = """foreach lib $::env(LUCE_LIBS) {{ read_liberty $lib }}
read_db {odb}
set ::clock_tree_built 1
source $::env(LUCE_SDC)
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}
report_checks -path_delay max -fields {{slew cap}} -digits 1
report_checks -path_delay min -fields {{slew cap}} -digits 1
report_check_types -max_slew -max_capacitance -violators
puts "luce setup [expr {{[sta::worst_slack_cmd max] * 1.0e9}}]"
report_clock_latency -clock fb -digits 1
puts "luce hold [expr {{[sta::worst_slack_cmd min] * 1.0e9}}]"
set n 0
set a 0.0
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {{
    set m [$inst getMaster]
    if {{[$m getType] eq "CORE"}} {{
        incr n
        set a [expr {{$a + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}}]
    }}
}}
puts "luce cells $n"
puts "luce area $a"
"""


def fail(msg):
    print(f"flow: FAILED: {msg}", flush=True)
    sys.exit(1)


def run(cmd, log, env, cwd):
    """Run cmd with its output in log; return the children's CPU (user + sys, s)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if rc != 0:
        with open(log) as f:
            tail = f.readlines()[-30:]
        sys.stdout.write("".join(tail))
        fail(f"{' '.join(cmd[:3])} ... exited {rc} (log {log})")
    return cpu


def main():
    run_dir = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        fail("no run folder: give one or set SIGNOFF_DIR")
    run_dir = os.path.abspath(os.path.join(run_dir, "flow") if len(sys.argv) <= 1 else run_dir)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME does not hold the flow's Makefile")
    os.makedirs(run_dir, exist_ok=True)
    post_cts = os.path.join(run_dir, "post_cts.tcl")
    with open(post_cts, "w") as f:
        f.write(POST_CTS)

    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    sub = os.path.join("asap7", "luce_ctrl", "base")
    results = os.path.join(run_dir, "results", sub)
    logs = os.path.join(run_dir, "logs", sub)
    make = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={run_dir}", "FLOW_VARIANT=base", f"NUM_CORES={NUM_CORES}",
            f"POST_CTS_TCL={post_cts}", os.path.join(logs, "6_report.log")]
    t0 = time.time()
    cpu = run(make, os.path.join(run_dir, "flow.log"), env, run_dir)
    print(f"flow: stock flow done in {time.time() - t0:.0f} s wall, {cpu:.0f} s CPU "
          f"(user + sys, {NUM_CORES} cores)", flush=True)

    odb = os.path.join(results, "6_final.odb")
    spef = os.path.join(results, "6_final.spef")
    for p in (odb, spef):
        if not os.path.isfile(p):
            fail(f"missing {p}")

    # routing violations: the detailed router's count after its last iteration
    route_json = os.path.join(logs, "5_2_route.json")
    key = "detailedroute__route__drc_errors"
    if not os.path.isfile(route_json):
        fail(f"missing {route_json}")
    try:
        with open(route_json) as f:
            metrics = json.load(f)
        violations = int(metrics[key]) if isinstance(metrics, dict) and key in metrics else None
    except (ValueError, TypeError):
        fail(f"{route_json} could not be read")
    if violations is None:
        fail(f"{route_json} has no {key}")

    # the platform's Liberty lists, as the flow's own make expands them
    libs = {}
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES"):
        out = subprocess.run(make[:4] + [f"WORK_HOME={run_dir}", f"print-{name}"], env=env,
                             cwd=run_dir, capture_output=True, text=True)
        m = re.search(rf"^{name}: (.+)$", out.stdout, re.M)
        if out.returncode != 0 or not m or not m.group(1).split():
            fail(f"could not read {name} from the flow's Makefile")
        libs[name] = m.group(1).split()

    slack = {}
    fb_skew = {}
    cells = area = None
    for corner, name in (("slow", "SLOW_LIB_FILES"), ("fast", "FAST_LIB_FILES")):
        tcl = os.path.join(run_dir, f"sta_{corner}.tcl")
        with open(tcl, "w") as f:
            f.write(STA.format(odb=odb, spef=spef, early=1 - DERATE, late=1 + DERATE))
        log = os.path.join(run_dir, f"sta_{corner}.log")
        cenv = dict(env, LUCE_LIBS=" ".join(libs[name]), LUCE_SDC=SDC)
        run(["openroad", "-no_init", "-no_splash", "-exit", tcl], log, cenv, run_dir)
        text = open(log).read()
        for bad in ("[ERROR", "Error:"):
            if bad in text:
                fail(f"{log} reports an error")
        # fb's latency spread over its sinks: the largest 'skew' line of report_clock_latency
        skews = re.findall(r"^\s+(-?\d+(?:\.\d+)?) skew\s*$", text, re.M)
        if not skews:
            fail(f"no fb clock latency report in {log}")
        fb_skew[corner] = max(float(x) for x in skews)
        vals = {}
        for k in ("setup", "hold", "cells", "area"):
            m = re.search(rf"^luce {k} (\S+)$", text, re.M)
            if not m:
                fail(f"no '{k}' line in {log}")
            try:
                vals[k] = float(m.group(1))
            except ValueError:
                vals[k] = float("nan")
            if not math.isfinite(vals[k]):
                fail(f"unreadable '{k}' line in {log}: {m.group(0)}")
        slack[corner] = (vals["setup"], vals["hold"])
        cells, area = int(vals["cells"]), vals["area"]
        print(f"flow: {corner}: worst setup slack {vals['setup']:.4f} ns, worst hold slack "
              f"{vals['hold']:.4f} ns, fb tree skew {fb_skew[corner]:.1f} ps (5 % derate, log {log})")

    # the SDC's allowance for fb's launch skew on the Gray bus
    m = re.search(r"^set fb_launch_skew (\S+)", open(SDC).read(), re.M)
    if not m:
        fail(f"no fb_launch_skew in {SDC}")
    allowance = float(m.group(1))
    skew_margin_ns = (allowance - max(fb_skew.values())) / 1000.0

    print(f"cells = {cells}")
    print(f"area_um2 = {area:.2f}")
    print(f"setup_slow_ns = {slack['slow'][0]:.4f}")
    print(f"setup_fast_ns = {slack['fast'][0]:.4f}")
    print(f"hold_slow_ns = {slack['slow'][1]:.4f}")
    print(f"hold_fast_ns = {slack['fast'][1]:.4f}")
    print(f"fb_skew_ps = {max(fb_skew.values()):.1f}")
    print(f"gray_skew_margin_ns = {skew_margin_ns:.4f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min([s[0] for s in slack.values()] + [skew_margin_ns]):.4f}")
    print(f"hold_slack_ns = {min(s[1] for s in slack.values()):.4f}")


if __name__ == "__main__":
    main()
