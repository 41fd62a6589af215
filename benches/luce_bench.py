"""luce_bench: the one ngspice runner and measurement caller that Luce's bench scripts share.

A bench script imports it, calls setup() once, writes its decks with run(), and reads figures
through meas() (the C++ library's command, build/meas/meas). Every run writes NAME.sp and NAME.log
in the bench's folder; an error line in the log, a non-zero exit or an ngspice abort (the kit's
models abort with exit 0) voids the run with BenchError.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MEAS = os.path.join(ROOT, "build", "meas", "meas")
sys.path.insert(0, os.path.join(ROOT, "tools"))

BAD_LINE = re.compile(r"(?i)\berror\b|doanalyses|aborted|singular matrix|timestep too small")


class BenchError(Exception):
    """A simulation or a measurement that the bench needs failed."""


def log(*a):
    print(*a, file=sys.stderr, flush=True)


class Env:
    """What signoff hands a command bench: its folder, header, netlist and corner."""

    def __init__(self):
        try:
            self.dir = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as e:
            raise BenchError(f"not run by signoff: {e.args[0]} is not set")
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.process = os.environ.get("SIGNOFF_PROCESS", self.corner)
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
        self.rfac = float(os.environ.get("SIGNOFF_RFAC", "1"))
        self.cfac = float(os.environ.get("SIGNOFF_CFAC", "1"))
        self.wire = float(os.environ.get("SIGNOFF_WIRE", "1"))


def spiceinit(folder):
    """One thread a run, and the kit's BSIM-CMG model."""
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
        f.write(f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")


def kit_cells(folder, netlist, names, out="kitcells.sp", library=None):
    """The kit cells `names` that the netlist does not already bring, as a file in folder; library
    names the kit's cell netlist (e.g. "asap7sc7p5t_28_SL.sp"; tools/kitcells.py's rvt one if
    None)."""
    with open(netlist) as f:
        have = {n.lower() for n in re.findall(r"(?mi)^\.subckt\s+(\S+)", f.read())}
    want = [c for c in names if c.lower() not in have]
    path = os.path.join(folder, out)
    if not want:
        open(path, "w").close()
        return path
    kit = ["--kit", os.path.join(PDK, "asap7", "netlist", library)] if library else []
    res = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "kitcells.py"), path, *want, *kit],
                         capture_output=True, text=True)
    if res.returncode != 0:
        raise BenchError("tools/kitcells.py failed: " + res.stderr.strip())
    return path


def run(folder, name, deck):
    """Run a deck in batch in folder; return its log. Any error line voids the run."""
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(deck)
    res = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    text = res.stdout + res.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(text)
    bad = [l for l in text.splitlines() if BAD_LINE.search(l)]
    if res.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed: " + "; ".join(bad[:3] or [f"exit {res.returncode}"]))
    return text


def value(text, name):
    """A 'name = number' line of an ngspice log (.meas, print, echo)."""
    m = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        raise BenchError(f"measure {name} missing")
    return float(m.group(1))


def meas(*args):
    """The meas command; its 'name = number' lines as a dict. A failure or odd line raises."""
    res = subprocess.run([MEAS, *map(str, args)], capture_output=True, text=True)
    if res.returncode != 0:
        raise BenchError(f"meas {args[0]} failed: {res.stderr.strip()}")
    out = {}
    for line in res.stdout.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not m:
            raise BenchError(f"meas printed an unparsed line: {line!r}")
        out[m.group(1)] = float(m.group(2))
    return out


def rusage(text):
    """CPU seconds, time points and iterations of a transient, from 'rusage all'."""
    out = {}
    for key, pat in (("cpu_s", r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)"),
                     ("points", r"Transient timepoints\s*=\s*(\d+)"),
                     ("iterations", r"Transient iterations\s*=\s*(\d+)")):
        m = re.search(pat, text)
        if not m:
            raise BenchError(f"ngspice printed no {key}")
        out[key] = float(m.group(1))
    return out


def figures(pairs):
    """Print figures as signoff reads them: 'name = number', one a line, on stdout."""
    for k, v in pairs.items():
        print(f"{k} = {v:.6g}")


class SelfTest:
    """A bench's self-test on known answers: check() runs one case and logs it, a BenchError
    raised inside counting as a failure; raises() is true when its callable raises BenchError;
    result() logs the count and gives the exit status (0 only when every case passed)."""

    def __init__(self, width=52):
        self.fails = []
        self.width = width

    def check(self, name, ok):
        """ok: a callable whose truth is the test."""
        try:
            res = bool(ok())
        except BenchError as ex:
            log(f"  (raised: {ex})")
            res = False
        if not res:
            self.fails.append(name)
        log("selftest %-*s %s" % (self.width, name, "ok" if res else "FAIL"))

    @staticmethod
    def raises(fn):
        try:
            fn()
        except BenchError as ex:
            log(f"  (raised: {ex})")
            return True
        return False

    def result(self):
        log(f"selftest: {len(self.fails)} failed" + (": " + ", ".join(self.fails) if self.fails else ""))
        return 1 if self.fails else 0


def header_variant(header, vdd0, folder, name, dvdd=0.0, dtemp=0.0):
    """A copy of a corner's header (SIGNOFF_HEADER) in folder with vdd and the temperature moved
    (supply pushing and drift inside the specification's ranges): (path, vdd, temp). A header
    without exactly one '.param vdd=' and a '.temp' line raises."""
    with open(header) as f:
        text = f.read()
    vdd = vdd0 + dvdd
    text, nv = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", ".param vdd=%.6g" % vdd, text)
    m = re.search(r"(?m)^\.temp\s+(\S+)\s*$", text)
    if nv != 1 or not m:
        raise BenchError("header %s: no single '.param vdd=' and '.temp' line" % header)
    temp = float(m.group(1)) + dtemp
    text = text[:m.start()] + ".temp %.6g" % temp + text[m.end():]
    path = os.path.join(folder, name + "_header.spice")
    with open(path, "w") as f:
        f.write(text)
    return path, vdd, temp
