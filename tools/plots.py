#!/usr/bin/env python3
"""Luce's plots for the README and datasheet (PNG, small), from runs the benches leave behind.

    python3 tools/plots.py tuning OUT.png LABEL=FIGURES [LABEL=FIGURES ...]
        tuning curves: each band's frequency at DAC codes 0 and 255, from the ring bench's
        printed figures (f_bNN_d000_ghz, f_bNN_d255_ghz; 'name = value' lines, as in the
        command.log of each ring run), one panel a corner
    python3 tools/plots.py lock OUT.png RAW [LABEL]
        lock transient: fb - ref at the detector inputs, each reference cycle, of a loop run's
        raw file (benches/loop.py writes loop.raw), read by the meas library's CLI

Every figure in the plots is the schematic's (transistors, pre-layout). Needs matplotlib.
The committed plots in doc/plots/ were made by this script; doc/plots/README.md says from which runs.
"""
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEAS = os.path.join(ROOT, "build", "meas", "meas")


def figures(path):
    out = {}
    with open(path) as f:
        for line in f:
            m = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def tuning(out, pairs):
    fig, axes = plt.subplots(1, len(pairs), figsize=(3.2 * len(pairs), 3.0), sharey=True)
    axes = axes if len(pairs) > 1 else [axes]
    for ax, (label, path) in zip(axes, pairs):
        fig_ = figures(path)
        for b in range(16):
            lo, hi = fig_.get(f"f_b{b:02d}_d000_ghz"), fig_.get(f"f_b{b:02d}_d255_ghz")
            if lo is None or hi is None:
                sys.exit(f"plots: {path} lacks band {b}")
            ax.plot([0, 255], [lo, hi], lw=1)
        ax.axhspan(3.75, 5.0, color="0.9", zorder=0)
        ax.set_title(label, fontsize=9)
        ax.set_xlabel("DAC code")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("ring frequency (GHz)")
    fig.suptitle("Luce tuning: 16 bands over the DAC (schematic; shaded: 3.75-5.0 GHz)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def lock(out, raw, label):
    res = subprocess.run([MEAS, "phase", raw, "v(ref)", "v(fb)", "--list", "--last", "1000000"],
                         capture_output=True, text=True)
    if res.returncode != 0:
        # fewer pairs than asked: take every pair the run has
        m = re.search(r"(\d+) paired", res.stderr)
        if not m:
            sys.exit("plots: meas phase failed: " + res.stderr.strip())
        res = subprocess.run([MEAS, "phase", raw, "v(ref)", "v(fb)", "--list", "--last", m.group(1)],
                             capture_output=True, text=True)
        if res.returncode != 0:
            sys.exit("plots: meas phase failed: " + res.stderr.strip())
    errs = [(int(k), float(v)) for k, v in re.findall(r"err_ps_(\d+)\s*=\s*([-+0-9.eE]+)", res.stdout)]
    errs.sort()
    # drop the pairs before the loop closed, where ref and fb are not yet in phase
    while errs and abs(errs[0][1]) > 200:
        errs.pop(0)
    fig, ax = plt.subplots(figsize=(5.0, 2.8))
    ax.plot([k for k, _ in errs], [e for _, e in errs], "o-", ms=3, lw=1)
    ax.axhline(0, color="0.5", lw=0.8)
    ax.axhspan(-20, 20, color="0.92", zorder=0)
    ax.set_xlabel("reference cycle")
    ax.set_ylabel("fb - ref (ps)")
    ax.set_title(f"Luce lock from presets, 50 ps phase error ({label}; transistors, schematic)", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(argv):
    if len(argv) >= 3 and argv[0] == "tuning":
        pairs = [a.split("=", 1) for a in argv[2:]]
        if any(len(p) != 2 for p in pairs):
            sys.exit("plots: tuning takes LABEL=FILE arguments")
        tuning(argv[1], pairs)
    elif len(argv) in (3, 4) and argv[0] == "lock":
        lock(argv[1], argv[2], argv[3] if len(argv) == 4 else "tt")
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
