#!/usr/bin/env python3
"""Loop bench: Luce's whole loop on transistors at one corner (a signoff command bench).

Every analog block is transistors (ip/luce.sp over the cells in $SIGNOFF_NETLIST); the integral
path's logic is the product RTL (rtl/luce_ipath.sv) in ngspice's d_cosim (Icarus), whose DAC bits
reach the DAC through kit inverters at transistor level. Ratio 16: 5.0 GHz from 312.5 MHz.

1. Presets: an open-loop sweep of nearby bands on a deck of bias, ring, DAC, buffer and the /2
   (its next stages) at DAC 0 and 255, then the DAC code interpolated and checked.
2. Phase run: the whole loop held open (PFD reset, accumulator held at the preset) for a few
   reference cycles, to read where fb's rising edges fall; then the pump forced up and down at
   Icp/2 by fup, fdn and half (the trim windows), whose frequencies give G on transistors.
3. Closed-loop run: the same start, with the reference placed so that fb lags it by 50 ps when
   the loop closes; settles, then holds 16 reference cycles that are measured with meas/.
4. The StrongARM's offset from its own mismatch loop over 32 fixed seeds at this corner
   (benches/sabb_lib.py; delvtrand sigma = 10 mV/sqrt(nfin)).

Prints only 'name = number' figures on stdout (the log goes to stderr), after every run has
succeeded; exits non-zero when a simulation or a measurement fails, or when a DAC bit that the
logic moved never moved at the DAC's input (the bridge trap of d_cosim).
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()                       # signoff starts commands in the project's root
DIR = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ["SIGNOFF_VDD"])
RFAC = float(os.environ.get("SIGNOFF_RFAC", "1"))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MEAS = os.path.join(ROOT, "build", "meas", "meas")

sys.path.insert(0, os.path.join(ROOT, "benches"))

F_REF = 312.5e6
T_REF = 1.0 / F_REF
RATIO = 16                               # sel1 sel0 = 10: /2 then /8
F_TARGET = RATIO * F_REF                 # 5.0 GHz
PHASE_ERR = 50e-12                       # fb lags ref by this when the loop closes
N_SETTLE = 16                            # cycles to settle: 0.84^16 of 50 ps is 3.1 ps at G = 0.16
N_HOLD = 16                              # cycles measured
ICP = 100e-6                             # pump current at trim 8 (ip/cp.sp)
R_PROP = 2e3 * RFAC                      # pump resistor, vprop to vbref (ip/cp.sp)
TRIM = 8                                 # pump trim code, 1.0 x Icp
F_LOCK = 7                               # F after the gear shift
BAND_GUESS = 8                           # first band tried by the preset sweep
MAX_STEP = "2p"                          # 100 steps a cycle at 5 GHz
KIT = None                               # the bench's kit cells, written into DIR by main()


def log(*a):
    print(*a, file=sys.stderr, flush=True)


class BenchError(Exception):
    pass


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def spiceinit():
    with open(os.path.join(DIR, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
        f.write(f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")


BENCH_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]   # the bench's and the logic's drivers


def kit_cells():
    """The kit cells that the bench itself uses (drivers), unless the blocks already brought them."""
    with open(NETLIST) as f:
        have = set(re.findall(r"(?mi)^\.subckt\s+(\S+)", f.read()))
    want = [c for c in BENCH_CELLS if c not in have]
    out = os.path.join(DIR, "kitcells.sp")
    if not want:
        open(out, "w").close()
        return out
    res = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "kitcells.py"), out, *want],
                         capture_output=True, text=True)
    if res.returncode != 0:
        raise BenchError("tools/kitcells.py failed: " + res.stderr.strip())
    return out


def ngspice(name, deck):
    """Run a deck in batch in DIR; return its log. Any error line voids the run."""
    path = os.path.join(DIR, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    res = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=DIR, capture_output=True, text=True)
    text = res.stdout + res.stderr
    with open(os.path.join(DIR, name + ".log"), "w") as f:
        f.write(text)
    bad = [l for l in text.splitlines()
           if re.search(r"(?i)\berror\b|doanalyses|aborted|singular matrix|timestep too small", l)]
    if res.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed: " + "; ".join(bad[:3] or [f"exit {res.returncode}"]))
    return text


def meas_value(text, name):
    m = re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        raise BenchError(f"measure {name} missing")
    return float(m.group(1))


def run_meas(*args):
    res = subprocess.run([MEAS, *args], capture_output=True, text=True)
    if res.returncode != 0:
        raise BenchError(f"meas {' '.join(args[:1])} failed: {res.stderr.strip()}")
    out = {}
    for line in res.stdout.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eEinfa]+)\s*", line)
        if not m:
            raise BenchError(f"meas printed an unparsed line: {line!r}")
        out[m.group(1)] = float(m.group(2))
    return out


# --- 1. presets: the ring, DAC and bias with the buffer and /2 as loads ------------------------
CORE = """* luce preset sweep at {corner}: ring band {band}, DAC code {code}, loaded by buffer and /2
.include {header}
.include {netlist}
.include {kit}
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vdd nbias pbias vbref bias
* vprop at vbref through the pump's resistor and ripple capacitor, as the pump leaves it when idle
Rprop vbref vprop {{2k*rfac}}
Cprop vprop 0 {{150f*cfac}}
Xring vdd 0 {bands} iint vprop nbias ck ckb ring
{drivers}
Xdac vdd 0 nbias {dnodes} iint dac
Xbuf vdd 0 ck out buf
Cload out 0 {{30f*cfac}}
Xdiv2 vdd 0 ckb c2 c2b div2
.options method=trap klu
.tran 1p 7.5n 0 {maxstep} uic
* measured after the bias and iint have settled from power-up (3 ns), over 12 periods
.meas tran ta when v(ck)={{vdd/2}} td=3n rise=1
.meas tran tb when v(ck)={{vdd/2}} td=3n rise=13
.meas tran fghz param='12/(tb-ta)/1e9'
.end
"""


def drivers(code):
    """DAC bits as the loop drives them: each through a kit inverter from its complement."""
    lines = []
    for k, b in enumerate(bits(code, 8)):
        lines.append(f"Xdrv{k} 0 vdd {'0' if b else 'vdd'} d{k} INVx1_ASAP7_75t_R")
    return "\n".join(lines)


def core_freq(band, code):
    deck = CORE.format(corner=CORNER, band=band, code=code, header=HEADER, netlist=NETLIST, kit=KIT,
                       bands=" ".join("vdd" if b else "0" for b in bits(band, 4)),
                       drivers=drivers(code), dnodes=" ".join(f"d{k}" for k in range(8)),
                       maxstep=MAX_STEP)
    text = ngspice(f"preset_b{band:02d}_c{code:03d}", deck)
    f = meas_value(text, "fghz") * 1e9
    log(f"preset sweep: band {band} code {code}: {f/1e9:.4f} GHz")
    return f


def find_presets():
    """Nearby bands at DAC 0 and 255: the band whose reach holds the target nearest mid-code."""
    target = F_TARGET
    band, seen, tried = BAND_GUESS, {}, 0
    while tried < 6:
        tried += 1
        lo, hi = core_freq(band, 0), core_freq(band, 255)
        seen[band] = (lo, hi)
        if lo < target < hi:
            break
        # the DAC spans about 1.7 band steps (ip/ring.sp): estimate the bands to move
        steps = (target - (lo + hi) / 2) / ((hi - lo) / 1.7)
        step = max(1, round(steps)) if target > hi else min(-1, round(steps))
        band = min(15, max(0, band + step))
        if band in seen:
            raise BenchError(f"no band reaches {target/1e9} GHz: seen {seen}")
    else:
        raise BenchError(f"preset sweep found no band for {target/1e9} GHz: {seen}")
    lo, hi = seen[band]
    code = round(255 * (target - lo) / (hi - lo))
    # bands overlap: where the code lies in the outer quarter, the neighbour may hold the target
    # nearer mid-code, leaving the integral path room both ways
    nb = band + 1 if code > 191 else band - 1 if code < 64 else None
    if nb is not None and 0 <= nb <= 15:
        lo2, hi2 = seen.get(nb) or (core_freq(nb, 0), core_freq(nb, 255))
        seen[nb] = (lo2, hi2)
        if lo2 < target < hi2:
            code2 = round(255 * (target - lo2) / (hi2 - lo2))
            if abs(code2 - 128) < abs(code - 128):
                band, code, lo, hi = nb, code2, lo2, hi2
    f = core_freq(band, code)
    # one secant step from the checked point
    slope = (hi - lo) / 255
    code2 = min(255, max(0, code + round((target - f) / slope)))
    if code2 != code:
        f = core_freq(band, code2)
        code = code2
    return band, code, f, slope


# --- 2./3. the whole loop --------------------------------------------------------------------
LOOP = """* luce loop at {corner}: 5.0 GHz from 312.5 MHz (N = 16), band {band}, DAC preset {code}
* {what}
.include {header}
.include {netlist}
.include {kit}
.include {root}/ip/luce.sp
.param tref={tref} tclose={tclose} tedge=20p
Vdd vdd 0 {{vdd}}
* the bench's own drivers (reference source, logic controls) run on vddb, outside the IP's power
Vddb vddb 0 {{vdd}}

* reference: 20 ps edges through 100 ohm into two kit inverters (a real source impedance and edge);
* its rising edges from number {kshift} on are moved by {shift_ps} ps (the phase error placed at closing)
Vrefs refs 0 pwl({refpwl})
Rrefs refs refa 100
Xref1 0 vddb refa refb INVx2_ASAP7_75t_R
Xref2 0 vddb refb ref INVx2_ASAP7_75t_R

* loop controls from the logic (kit inverter pairs): open until tclose, then closed; fup, fdn and
* half force the pump up and down at Icp/2 while the loop is open (the trim windows)
Vopens opens 0 pwl(0 {{vdd}} {{tclose}} {{vdd}} {{tclose+20p}} 0)
Xop1 0 vddb opens opena INVx1_ASAP7_75t_R
Xop2 0 vddb opena open INVx1_ASAP7_75t_R
Vfups fups 0 pwl({fuppwl})
Xfu1 0 vddb fups fupa INVx1_ASAP7_75t_R
Xfu2 0 vddb fupa fup INVx1_ASAP7_75t_R
Vfdns fdns 0 pwl({fdnpwl})
Xfd1 0 vddb fdns fdna INVx1_ASAP7_75t_R
Xfd2 0 vddb fdna fdn INVx1_ASAP7_75t_R
Vhalfs halfs 0 pwl({halfpwl})
Xha1 0 vddb halfs halfa INVx1_ASAP7_75t_R
Xha2 0 vddb halfa half INVx1_ASAP7_75t_R

* the IP: pump at trim {trim} (forced and halved only in the trim windows); band {band}; ratio 16 (sel1 sel0 = 10)
Xl vdd 0 vdd ref open fup fdn half {trims} {bands} d0 d1 d2 d3 d4 d5 d6 d7 0 vdd out fb fbb bb bbb vprop luce
Cload out 0 {{30f*cfac}}

* integral path logic (rtl/luce_ipath.sv) in Icarus: preset loaded under reset, held until tclose
Vrst rst 0 pwl(0 0 1n 0 {{1n+20p}} {{vdd}})
Vhold hold 0 pwl(0 {{vdd}} {{tclose}} {{vdd}} {{tclose+20p}} 0)
Vld ld 0 pwl(0 {{vdd}} 4.4n {{vdd}} {{4.4n+20p}} 0)
.model adcb adc_bridge(in_low={{0.5*vdd-1m}} in_high={{0.5*vdd+1m}} rise_delay=1p fall_delay=1p)
Ain [ref rst bb hold ld {pnodes} {fnodes} pg]
+   [ref_d rst_d bb_d hold_d ld_d {pdig} {fdig} pg_d] adcb
.model luce_ipath d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=5e-12
Aipath [ref_d rst_d bb_d hold_d ld_d {pdig} {fdig} pg_d]
+      [q0 q1 q2 q3 q4 q5 q6 q7 qgear qbbq] luce_ipath
* the logic's output flops, inverted into the bridge and restored by one kit inverter a bit
.model dacb dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=2p t_fall=2p)
Aout [q0 q1 q2 q3 q4 q5 q6 q7] [a0 a1 a2 a3 a4 a5 a6 a7] dacb
{dacdrv}
{consts}
.options method=trap klu
{meas}
.control
set filetype=binary
save v(ref) v(fb) v(fbb) v(out) v(vprop) v(xl.vbref) v(bb) {dsave} {asave} i(vdd)
tran 1p {tstop} 0 {maxstep} uic
let ir = (v(vprop) - v(xl.vbref)) / {rprop}
write {raw} v(ref) v(fb) v(fbb) v(out) v(vprop) v(xl.vbref) v(bb) ir {dsave} {asave} i(vdd)
rusage all
.endc
.end
"""


def ref_pwl(tstop, kshift, shift):
    """A 312.5 MHz reference with 20 ps edges, its rising edges k >= kshift moved by shift."""
    pts, k, edge = ["0 0"], 0, 20e-12
    while True:
        t0 = k * T_REF + (shift if k >= kshift else 0.0)
        if t0 > tstop:
            break
        pts += [f"{t0:.6e} 0", f"{t0 + edge:.6e} {{vdd}}", f"{t0 + T_REF / 2:.6e} {{vdd}}",
                f"{t0 + T_REF / 2 + edge:.6e} 0"]
        k += 1
    pts = pts[1:] if pts[1].startswith("0.000000e+00") else pts
    return "\n+ ".join(" ".join(pts[i:i + 4]) for i in range(0, len(pts), 4))


def window_pwl(windows):
    """A logic control high over each (start, end) window, 20 ps edges; low otherwise."""
    pts = ["0 0"]
    for a, b in windows:
        pts += [f"{a:.6e} 0", f"{a + 20e-12:.6e} {{vdd}}", f"{b:.6e} {{vdd}}", f"{b + 20e-12:.6e} 0"]
    return " ".join(pts)


def loop_deck(band, code, what, kshift, shift, tclose, tstop, raw, meas="", trim=()):
    """trim: ((up_from, up_to), (down_from, down_to)) windows forcing the pump at Icp/2."""
    pre = code << 8
    pbits, fbits = bits(pre, 16), bits(F_LOCK, 3)
    consts = []
    for k, b in enumerate(pbits):
        consts.append(f"Vp{k} p{k} 0 {'{vdd}' if b else '0'}")
    for k, b in enumerate(fbits):
        consts.append(f"Vf{k} f{k} 0 {'{vdd}' if b else '0'}")
    consts.append("Vpg pg 0 0")
    dacdrv = "\n".join(f"Xdrv{k} 0 vdd a{k} d{k} INVx1_ASAP7_75t_R" for k in range(8))
    return LOOP.format(
        corner=CORNER, band=band, code=code, what=what, header=HEADER, netlist=NETLIST, root=ROOT, kit=KIT,
        tref=T_REF, tclose=tclose, trim=TRIM, tstop=f"{tstop*1e9:.4f}n", maxstep=MAX_STEP, raw=raw,
        refpwl=ref_pwl(tstop, kshift, shift), kshift=kshift, shift_ps=f"{shift*1e12:.2f}",
        fuppwl=window_pwl(trim[:1]), fdnpwl=window_pwl(trim[1:2]),
        halfpwl=window_pwl([(trim[0][0] - 0.1e-9, trim[1][1] + 0.1e-9)] if trim else []),
        trims=" ".join("vdd" if b else "0" for b in bits(TRIM, 4)),
        bands=" ".join("vdd" if b else "0" for b in bits(band, 4)),
        pnodes=" ".join(f"p{k}" for k in range(16)), fnodes=" ".join(f"f{k}" for k in range(3)),
        pdig=" ".join(f"p{k}_d" for k in range(16)), fdig=" ".join(f"f{k}_d" for k in range(3)),
        vvp=os.path.join(DIR, "luce_ipath_cosim.vvp"), dacdrv=dacdrv, meas=meas, rprop=R_PROP, consts="\n".join(consts),
        dsave=" ".join(f"v(d{k})" for k in range(8)), asave=" ".join(f"v(a{k})" for k in range(8)))


def build_logic():
    src = [os.path.join(ROOT, p) for p in ("benches/cosim/luce_ipath_cosim.sv", "rtl/luce_accum.sv",
                                          "rtl/luce_dsm.sv", "rtl/luce_ipath.sv")]
    res = subprocess.run(["iverilog", "-g2012", "-s", "luce_ipath_cosim", "-o",
                          os.path.join(DIR, "luce_ipath_cosim.vvp"), *src], capture_output=True, text=True)
    if res.returncode != 0:
        raise BenchError("iverilog failed: " + res.stderr.strip())


def edge_count(raw, vec, edge, win=("--from", "3n")):
    """Rising (or falling) edges of a logic node; 0 or 1 when it never makes a whole period."""
    res = subprocess.run([MEAS, "period", raw, vec, "--thr", f"{VDD/2}", *edge, *win],
                         capture_output=True, text=True)
    if res.returncode == 0:
        return int(float(re.search(r"cycles\s*=\s*([0-9.eE+]+)", res.stdout).group(1))) + 1
    if "edges" in res.stderr or "too few" in res.stderr:
        return 0
    raise BenchError(f"meas period {vec} failed: {res.stderr.strip()}")


def rusage(text):
    out = {}
    for key, pat in (("cpu_s", r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)"),
                     ("points", r"Transient timepoints\s*=\s*(\d+)"),
                     ("iterations", r"Transient iterations\s*=\s*(\d+)")):
        m = re.search(pat, text)
        if not m:
            raise BenchError(f"ngspice printed no {key}")
        out[key] = float(m.group(1))
    return out


def main():
    global KIT
    spiceinit()
    KIT = kit_cells()
    build_logic()
    band, code, f_pre, slope = find_presets()
    log(f"presets: band {band}, code {code}: {f_pre/1e9:.5f} GHz; DAC LSB {slope/1e6:.3f} MHz")

    # phase run: the loop held open throughout, the reference unshifted. After the fb edge that
    # places the closed run (the first after 2 cycles), the pump is forced up, then down, at
    # Icp/2 (the trim windows): the ring's frequency each way gives the proportional gain
    # G = (f+ - f-)/f that the trim sets, on transistors
    t_up, t_dn, t_end = 10e-9, 15e-9, 20e-9     # vprop: 5 R*Cr = 1.5 ns; the pump replica ~2 ns
    text = ngspice("phase", loop_deck(band, code, "phase run: held open, pump forced up then down", 0, 0.0,
                                      1.0, t_end, "phase.raw",
                                      meas=".meas tran tfb when v(fb)={vdd/2} td=6.4n rise=1\n"
                                      ".meas tran tref when v(ref)={vdd/2} rise=2",
                                      trim=((t_up, t_dn), (t_dn, t_end))))
    t_fb = meas_value(text, "tfb")       # an fb edge of the open run, before the trim windows
    if not 6.4e-9 < t_fb < t_up - 0.2e-9:
        raise BenchError(f"phase run: fb edge at {t_fb*1e9:.3f} ns is not before the trim windows")
    fwd = os.path.join(DIR, "phase.raw")
    f_up = run_meas("period", fwd, "v(out)", "--thr", f"{VDD/2}", "--from", f"{t_up + 2e-9:.6g}",
                    "--to", f"{t_dn:.6g}")["freq_ghz"]
    f_dn = run_meas("period", fwd, "v(out)", "--thr", f"{VDD/2}", "--from", f"{t_dn + 2e-9:.6g}",
                    "--to", f"{t_end:.6g}")["freq_ghz"]
    log(f"trim windows: pump forced up {f_up:.4f} GHz, down {f_dn:.4f} GHz")
    # ref's delay from its source's rising edge to the detector input (second edge, clear of t = 0)
    d_ref = meas_value(text, "tref") - T_REF
    # the closed run repeats the phase run up to the loop's closing, half a cycle before that fb
    # edge; from the source edge that the detectors compare with it on, ref moves so that fb
    # lags it by PHASE_ERR there
    t_close = t_fb - T_REF / 2
    s_target = t_fb - PHASE_ERR - d_ref
    kshift = round(s_target / T_REF)
    shift = s_target - kshift * T_REF
    if shift < -T_REF / 2 + 50e-12:      # keep the shortened cycle longer than half a period
        kshift, shift = kshift - 1, shift + T_REF
    log(f"phase run: fb edge {t_fb*1e9:.4f} ns, ref delay {d_ref*1e12:.2f} ps; ref edges from "
        f"number {kshift} moved by {shift*1e12:.2f} ps; loop closes at {t_close*1e9:.4f} ns")

    t_stop = t_fb + (N_SETTLE + N_HOLD) * T_REF + 0.5e-9
    text = ngspice("loop", loop_deck(band, code, "closed-loop run", kshift, shift, t_close, t_stop,
                                     "loop.raw"))
    ru = rusage(text)
    raw = os.path.join(DIR, "loop.raw")
    win = ["--from", f"{t_stop - N_HOLD * T_REF - 0.5e-9:.6g}"]
    thr = ["--thr", f"{VDD/2}"]
    ph = run_meas("phase", raw, "v(ref)", "v(fb)", *thr, "--last", str(N_HOLD))
    step = run_meas("phase", raw, "v(ref)", "v(fb)", *thr, "--from", f"{t_close:.6g}", "--last",
                    str(N_SETTLE + N_HOLD - 1), "--settle", "5p")
    tie = run_meas("tie", raw, "v(out)", *thr, *win)
    spur = run_meas("spur", raw, "v(out)", *thr, "--f0", f"{F_TARGET}", "--fref", f"{F_REF}", *win)
    pwr = run_meas("avg", raw, "i(vdd)", *win)
    # net pump charge a reference cycle: the current through R (vprop to vbref) over each cycle
    qn = run_meas("charge", raw, "ir", "v(ref)", *thr, "--icp", f"{ICP}", *win)
    # every DAC bit that the logic moved must have moved at the DAC's input: rising edges of the
    # bridge's (inverted) output against falling edges at the DAC's input
    for k in range(8):
        na = edge_count(raw, f"v(a{k})", [])
        nd = edge_count(raw, f"v(d{k})", ["--falling"])
        if na != nd:
            raise BenchError(f"DAC bit {k}: the logic moved it {na} times, the DAC's input {nd}")
    if edge_count(raw, "v(d0)", ["--falling"], ["--from", f"{t_close:.6g}"]) < 1:
        raise BenchError("the DAC's LSB never moved in the closed loop: the integral path did not act")

    import sabb_lib
    off = sabb_lib.offset_at_corner(DIR, HEADER, NETLIST, VDD)

    figures = {
        "lock_err_ps": ph["lock_err_ps"],
        "spe_mean_ps": ph["spe_ps"],
        "sabb_offset_3sigma_ps": off,
        "spe_ps": abs(ph["spe_ps"]) + off,
        "step_peak_ps": step["err_peak_ps"],
        "settle_ns": step["settle_ns"],
        "spur_dbc": spur["spur_dbc"],
        "qnet_over_icp_ps": qn["e_mean_ps"],
        "power_mw": -pwr["avg"] * VDD * 1e3,
        "tie_pp_ps": tie["tie_pp_ps"],
        "trim_up_ghz": f_up,
        "trim_dn_ghz": f_dn,
        "g_trim": (f_up - f_dn) * 1e9 / F_TARGET,
        "preset_band": band,
        "preset_code": code,
        "preset_ghz": f_pre / 1e9,
        "dac_lsb_mhz": slope / 1e6,
        "cpu_s": ru["cpu_s"],
        "points": ru["points"],
        "iterations": ru["iterations"],
        "slice20_cpu_s": ru["cpu_s"] * 20e-9 / t_stop,
        "sim_ns": t_stop * 1e9,
    }
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        log(f"loop bench: {e}")
        sys.exit(1)
