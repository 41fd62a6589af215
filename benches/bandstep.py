#!/usr/bin/env python3
"""Band step with the loop closed, on transistors (make bandstep; a signoff command bench that no
row reads).

The loop bench's deck (benches/loop.py): every analog block is transistors, the integral path is
the product RTL (rtl/luce_ipath.sv) in ngspice's d_cosim (Icarus). Here it is wrapped by
benches/cosim/luce_bandstep_cosim.sv, which stands in for the sequencer's band step (design review
C4, E2): a band register clocked by ref and, on one reference edge, the band moved one step and
the accumulator loaded with its own value moved by the band step (acc - step when the new band
is faster), at F = 2. The band bits, like the DAC's, leave the logic's flops through d_cosim's
bridge and one kit inverter each (INVx1_ASAP7_75t_R) into the ring's band switches: real edges,
no ideal switch.

1. Bands, in one of two ways, every ring run with its band pins driven by kit inverters as the
   loop's are (benches/loop.py, band_drivers):
   - BANDSTEP_PAIR unset or 'auto': the loop bench's
     preset sweep (the band holding 5.0 GHz nearest mid-code), then its neighbours at DAC 0 and
     255: the rail band is the neighbour holding 5.0 GHz within RAIL_NEAR LSB of a DAC rail (none
     stops the bench, naming each neighbour's code). The temperature puts a band near its rail
     (make bandstep's BANDSTEP_TEMP, found with this sweep).
   - BANDSTEP_PAIR = 'A:B' (make bandstep: 11:10 at tt and 12 C, one band bit; 12:11 and 11:12
     at ss, where three band bits change): the step's start is forced, not found at a
     temperature. Bands A and B at DAC 0 and 255 must both hold 5.0 GHz (else the bench stops,
     naming their reach); the loop starts in band A at the code that holds 5.0 GHz there,
     wherever it lies, and the step loads the accumulator moved by the two bands' difference at
     5.0 GHz, the aim of the step that calibration measures from two settled codes.
     At ss no pair with four bits changing holds 5.0 GHz in the specification's ranges (band 7
     falls far short of it), and the lowest supply (0.665 V) slows the ring most. The bench's
     sweep of bands 11 and 12 at DAC 0 and 255 at ss and 0.665 V, at -40, 10, 60, 65 and 125 C,
     found the ring slowest at 10 C, faster both colder and hotter, and band 12 holding 5.0 GHz
     within RAIL_NEAR of DAC 0 at 65 C (band 11 in its middle): the step 12 -> 11 that a warming
     ring takes in service (make bandstep's BANDSTEP_SS_DOWN_AT). At none of those temperatures
     does band 11 hold it within RAIL_NEAR of DAC 255: the step 11 -> 12 runs forced, at 10 C,
     where band 11 holds it nearest its top (BANDSTEP_SS_UP_AT).
     The figures are the bench's log's (doc/crossings.md, Band step with the loop closed).
   In both bands the code that gives 5.0 GHz is found to a fraction of a LSB (open-loop ring runs
   at whole codes, the target bracketed and interpolated); the band step is their difference
   (step_lsb), rounded to whole LSB for the logic (step_loaded_lsb), as a table entry would be.
2. The loop in the start ("rail") band: the DAC preset is the rail band's code, the gear loaded with it
   (F = 7 from the start, as the agree bench starts in lock, design review B2), the loop held open
   until the bias, DAC and pump have settled, fb's edge read in a phase run, then closed with fb
   in phase with ref. N_PRE reference cycles closed in the rail band (pre_mean_ps, pre_peak_ps
   over the last 16 of them; acc_before, the DAC's mean code over them), then the step on the
   reference edge e[N_PRE] (the bench's step request rises half a cycle before it), then N_POST
   (80) closed cycles.
3. Printed, TAG being CORNER_A_B (e.g. ss_12_11): the largest |phase error| after the step
   (peak_ps_TAG, signed, and its cycle peak_cycle_TAG), the cycles from the step to the first
   cycle from which |phase error| stays within +-5 ps to the run's end (return_cycles_TAG;
   return_ns), the same against the last 16 cycles' mean (settle_rel_cycles), the code loaded at
   the step (code_loaded), the DAC's mean code over the last 16 cycles (acc_end), the step learned
   from the run (acc_before - acc_end, as the logic would learn it) and the preset's error against
   it (preset_err_lsb), the cycle after the step at which the gear shifts again, and how long
   after the step's reference edge at the detector the changed band pins, their band switches'
   gates (GATE) and the changed DAC input bits crossed vdd/2 (first and last of each;
   gates_after_dac_ps: the last gate's crossing less the last DAC bit's).

Fails (exit 1, after printing what was measured) when the phase error is not within +-5 ps at
the run's end; stops earlier when a run or a measurement fails, when the band or the DAC's code
does not change on the step's edge in the logic's record, when a band bit at the bridge or the kit
inverter moves other than as the logic moved it, or when the gear does not drop at the step.

    python3 benches/bandstep.py              the bench (signoff sets the environment)
    python3 benches/bandstep.py --selftest   the wrapper's Icarus self-check
                                             (tests/cases/bandstep/tb_bandstep_cosim.sv)
                                             the rail band's choice on known sweeps, the
                                             crossing times and BANDSTEP_PAIR's reading
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import luce_bench as lb                  # noqa: E402
from luce_bench import BenchError, log   # noqa: E402
import loop as L                         # noqa: E402

ROOT = lb.ROOT
T_REF = L.T_REF
F_TARGET = L.F_TARGET
N_PRE = 24                               # closed cycles in the rail band before the step
N_POST = 80                              # closed cycles after the step
RET_TOL = 5e-12                          # return: within +-5 ps
RAIL_NEAR = 32                           # the rail band's code lies within this many LSB of a rail
WRAP = "benches/cosim/luce_bandstep_cosim.sv"
IPATH_SRC = ["rtl/luce_accum.sv", "rtl/luce_dsm.sv", "rtl/luce_ipath.sv"]
TB = os.path.join(ROOT, "tests", "cases", "bandstep", "tb_bandstep_cosim.sv")
PAIR_ENV = "BANDSTEP_PAIR"               # 'A:B' forces the step's bands (make bandstep's ss steps)
GATE = "v(xl.xring.g{k})"                # band bit k's switch gate, driven inside the ring (ip/ring.sp)


def choose_rail(band, reach, target=F_TARGET, near=RAIL_NEAR):
    """The rail band: among band's neighbours (reach: {band: (f at DAC 0, f at DAC 255)}), the one
    holding target within `near` LSB of a DAC rail (code by linear interpolation), the nearer to
    its rail if both do. The step goes from the rail band to `band`. Returns (rail band, its code
    estimate, down): down = 1 when `band` is the faster of the two, so that the code moves down.
    None when neither neighbour does; each one's reason is logged."""
    best = None
    for nb in (band - 1, band + 1):
        if nb not in reach:
            continue
        lo, hi = reach[nb]
        c = 255 * (target - lo) / (hi - lo)
        if not 0 <= c <= 255:
            log(f"band {nb} holds {target/1e9:.4f} GHz at no DAC code (code {c:.1f} by interpolation)")
            continue
        d = min(c, 255 - c)
        if d > near:
            log(f"band {nb} holds {target/1e9:.4f} GHz at code {c:.1f}, {d:.1f} LSB from a rail (over {near})")
            continue
        if best is None or d < best[3]:
            best = (nb, c, 1 if band > nb else 0, d)
    return None if best is None else best[:3]


def frac_code(lp, band, lo, hi, target=F_TARGET, tries=3):
    """The DAC code (a fraction of a LSB) at which band runs at target (lo, hi: its frequencies at
    DAC 0 and 255, which must hold it): the nearest measured codes below and above the target
    bracket it; each try runs the ring (Loop.core_freq) at the code interpolated inside the bracket
    and at its neighbour on the target's side, until the bracket is one code wide; then linear
    between its ends. Raises when that takes more than `tries`."""
    if not lo <= target < hi:
        raise BenchError(f"band {band}: {target/1e9} GHz outside its reach {lo/1e9:.4f}..{hi/1e9:.4f} GHz")
    pts = {0: lo, 255: hi}

    def bracket():
        b = max((c for c in pts if pts[c] <= target), key=lambda c: (c, 0))
        a = min(c for c in pts if pts[c] > target and c > b)
        return b, a

    for _ in range(tries + 1):
        b, a = bracket()
        if a - b == 1:
            return b + (target - pts[b]) / (pts[a] - pts[b])
        if _ == tries:
            break
        k = b + round((target - pts[b]) / (pts[a] - pts[b]) * (a - b))
        k = min(a - 1, max(b + 1, k))
        pts[k] = lp.core_freq(band, k)
        side = k + 1 if pts[k] <= target else k - 1
        if side not in pts:
            pts[side] = lp.core_freq(band, side)
    raise BenchError(f"band {band}: {target/1e9} GHz not bracketed by neighbouring codes in {tries} tries: "
                     + ", ".join(f"{c}: {f/1e9:.5f}" for c, f in sorted(pts.items())))


def first_cross(raw, vec, thr, falling, t0, t1, tol=0.5e-12):
    """The first crossing of vec through thr in [t0, t1] (rising, or falling), to within tol; None
    when there is none."""
    if L.edge_count(raw, vec, thr, falling, t0, t1) == 0:
        return None
    lo, hi = t0, t1
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        if L.edge_count(raw, vec, thr, falling, t0, mid) > 0:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def crossings(raw, vecs, vdd, t0, t1, t_edge):
    """For each (vector, new level) the first crossing of vdd/2 towards the new level (rising for
    1) in [t0, t1], less t_edge. A vector that does not cross raises."""
    out = []
    for vec, lv in vecs:
        t = first_cross(raw, vec, vdd / 2, not lv, t0, t1)
        if t is None:
            raise BenchError(f"{vec} did not cross vdd/2 {'up' if lv else 'down'} within half a cycle of the step's edge")
        out.append(t - t_edge)
    return out


def parse_pair(text):
    """BANDSTEP_PAIR: empty or 'auto' (None: the mid-code band and its rail neighbour), or 'A:B',
    the step from band A to its neighbour B. Anything else raises."""
    text = text.strip()
    if text in ("", "auto"):
        return None
    m = re.fullmatch(r"(\d{1,2}):(\d{1,2})", text)
    if not m:
        raise BenchError(f"{PAIR_ENV}={text!r}: neither 'auto' nor 'A:B'")
    a, b = int(m.group(1)), int(m.group(2))
    if not (0 <= a <= 15 and 0 <= b <= 15 and abs(a - b) == 1):
        raise BenchError(f"{PAIR_ENV}={text!r}: a step between neighbouring bands 0..15 is asked for")
    return a, b


def return_index(errs, tol):
    """The count of errors before the first from which every |err| <= tol to the end (0: all
    within); None when the last lies outside."""
    k = len(errs)
    while k > 0 and abs(errs[k - 1]) <= tol:
        k -= 1
    return None if k == len(errs) else k


def main():
    env = lb.Env()
    lp = L.Loop(env, L.MAX_STEP)
    vdd = env.vdd
    vvp = os.path.join(env.dir, "luce_bandstep_cosim.vvp")
    res = subprocess.run(["iverilog", "-g2012", "-s", "luce_bandstep_cosim", "-o", vvp,
                          os.path.join(ROOT, WRAP), *[os.path.join(ROOT, p) for p in IPATH_SRC]],
                         capture_output=True, text=True)
    if res.returncode != 0:
        raise BenchError("iverilog failed: " + res.stderr.strip())
    log(f"band-step bench at {env.corner}, {env.temp:g} C, {vdd:g} V: max step {lp.max_step}, {N_PRE} cycles closed "
        f"in the rail band, then the step and {N_POST} cycles")

    # 1. bands: the pair named by BANDSTEP_PAIR, or the mid-code band and its rail neighbour; the
    # codes and the step. Every ring run drives the band pins through kit inverters, as the loop
    # here does (benches/loop.py, band_drivers)
    pair = parse_pair(os.environ.get(PAIR_ENV, ""))
    if pair is None:
        band, code, f_pre, slope = lp.find_presets()
        log(f"presets: band {band}, swept code {code}: {f_pre/1e9:.5f} GHz")
        reach = {}
        for nb in (band - 1, band + 1):
            if 0 <= nb <= 15:
                reach[nb] = (lp.core_freq(nb, 0), lp.core_freq(nb, 255))
        pick = choose_rail(band, reach)
        if pick is None:
            raise BenchError(f"no neighbour of band {band} holds {F_TARGET/1e9} GHz within {RAIL_NEAR} LSB of a DAC "
                             f"rail at {env.corner}, {env.temp:g} C: "
                             + "; ".join(f"band {b}: {lo/1e9:.4f}..{hi/1e9:.4f} GHz" for b, (lo, hi) in reach.items()))
        rail, _, down = pick
        c_rail = frac_code(lp, rail, *reach[rail])
        c_new = frac_code(lp, band, lp.core_freq(band, 0), lp.core_freq(band, 255))
    else:
        rail, band = pair
        down = 1 if band > rail else 0
        reach = {b: (lp.core_freq(b, 0), lp.core_freq(b, 255)) for b in pair}
        for b, (lo, hi) in reach.items():
            log(f"band {b}: {lo/1e9:.4f} GHz at DAC 0, {hi/1e9:.4f} at 255")
        c_rail = frac_code(lp, rail, *reach[rail])
        c_new = frac_code(lp, band, *reach[band])
    tag = f"{env.corner}_{rail}_{band}"
    step = c_rail - c_new                          # > 0 when band is the faster (down = 1)
    step_int = round(abs(step))
    if (step > 0) != bool(down) or not 0 < step_int < 256:
        raise BenchError(f"band step {step:.2f} LSB from band {rail} to {band}: not the expected sign or size")
    preset = round(c_rail)
    log(f"rail band {rail}: 5.0 GHz at code {c_rail:.2f}; band {band} at {c_new:.2f}: step {step:+.2f} LSB, "
        f"loaded as {'-' if down else '+'}{step_int}; the loop starts at code {preset} in band {rail}")

    # 2. the loop: settled start, phase run, closed run with the step
    t_settled = lp.t_settled(preset)
    bits = lambda v, n: L.bits(v, n)
    xin = (" " + " ".join(f"ba{k}" for k in range(4)) + " " + " ".join(f"bn{k}" for k in range(4))
           + " " + " ".join(f"s{k}" for k in range(8)) + " sdn sreq")
    lv = lambda b: "{vdd}" if b else "0"

    def logic(t_req):
        lines = [f"Vba{k} ba{k} 0 {lv(b)}" for k, b in enumerate(bits(rail, 4))]
        lines += [f"Vbn{k} bn{k} 0 {lv(b)}" for k, b in enumerate(bits(band, 4))]
        lines += [f"Vs{k} s{k} 0 {lv(b)}" for k, b in enumerate(bits(step_int, 8))]
        lines.append(f"Vsdn sdn 0 {lv(down)}")
        if t_req is None:
            lines.append("Vsreq sreq 0 0")
        else:
            lines.append(f"Vsreq sreq 0 pwl(0 0 {t_req:.6e} 0 {t_req + 20e-12:.6e} {{vdd}})")
        lines += [f"Xbdrv{k} 0 vdd ab{k} b{k} INVx1_ASAP7_75t_R" for k in range(4)]
        return {
            "vvp": vvp, "bands": " ".join(f"b{k}" for k in range(4)),
            "xin": xin, "xdig": " " + " ".join(f"{n}_d" for n in xin.split()),
            "xq": " " + " ".join(f"qb{k}" for k in range(4)),
            "xa": " " + " ".join(f"ab{k}" for k in range(4)),
            "xsave": " " + " ".join(f"v(ab{k}) v(b{k})" for k in range(4))
                     + "".join(f" {GATE.format(k=k)}" for k in range(4) if GATE.format(k=k) != f"v(b{k})"),
            "xlines": "\n* the band register's flops (luce_bandstep_cosim), bridged and restored by one kit "
                      "inverter a bit,\n* into the ring's band switches; the band pair, the step and the "
                      "step request as constants\n" + "\n".join(lines),
        }

    t_fb0 = t_settled + T_REF / 2
    plain = lambda t: [k * T_REF for k in range(int(t / T_REF) + 2)]
    t_a = t_fb0 + L.FB_WAIT + 0.1e-9
    lp.run("phase", lp.loop_deck(rail, preset << 8, "band-step phase run: held open", plain(t_a),
                                 "312.5 MHz, unshifted", 1.0, t_a, "phase.raw", pgear=1, logic=logic(None)))
    def check_start(name, t):
        """The logic loaded the preset and holds the rail band at t (its own record): a wrapper
        whose inputs did not arrive leaves the DAC at mid-code and the band wrong."""
        v = lp.path(name + ".vcd")
        got = (L.vcd_codes(v, [f"q{k}" for k in range(8)], [t], inverted=True)[0],
               L.vcd_codes(v, [f"qb{k}" for k in range(4)], [t], inverted=True)[0])
        if got != (preset, rail):
            raise BenchError(f"run {name}: the logic holds DAC code {got[0]} and band {got[1]} at {t*1e9:.3f} ns, "
                             f"not the preset {preset} and band {rail}")

    check_start("phase", t_fb0)
    praw = lp.path("phase.raw")
    t_fb = L.first_rise(praw, "v(fb)", vdd / 2, t_fb0, t_fb0 + L.FB_WAIT)
    if t_fb is None:
        raise BenchError(f"phase run: no fb edge within {L.FB_WAIT*1e9:.1f} ns after {t_fb0*1e9:.4f} ns")
    t_ref2 = L.first_rise(praw, "v(ref)", vdd / 2, T_REF / 2, 1.5 * T_REF)
    if t_ref2 is None:
        raise BenchError("phase run: no second reference edge")
    d_ref = t_ref2 - T_REF
    t_close = t_fb - T_REF / 2
    s_target = t_fb - d_ref                          # fb in phase with ref when the loop closes
    kshift = round(s_target / T_REF)
    shift = s_target - kshift * T_REF
    if shift < -T_REF / 2 + 50e-12:
        kshift, shift = kshift - 1, shift + T_REF
    n = N_PRE + N_POST
    rises = [k * T_REF + (shift if k >= kshift else 0.0) for k in range(kshift + n + 2)]
    # e[k]: the k-th reference edge at the detector after closing; e[0], the last before it
    e = [r + d_ref for r in rises[kshift - 1:]]
    t_req = rises[kshift + N_PRE - 1] - T_REF / 2     # the source edge of e[N_PRE], half a cycle early
    t_stop = e[n] + T_REF / 2 + 0.05e-9
    log(f"phase run: fb edge {t_fb*1e9:.4f} ns; loop closes at {t_close*1e9:.4f} ns, in phase; "
        f"step on the edge at {e[N_PRE]*1e9:.4f} ns")
    text = lp.run("bandstep", lp.loop_deck(
        rail, preset << 8, f"band step {rail} -> {band} with the loop closed, code {'-' if down else '+'}"
        f"{step_int}", rises, f"its rising edges from number {kshift} on are moved by {shift*1e12:.2f} ps "
        f"(fb in phase at closing)", t_close, t_stop, "bandstep.raw", pgear=1, logic=logic(t_req)))
    ru = lb.rusage(text)
    raw = lp.path("bandstep.raw")
    vcd = lp.path("bandstep.vcd")

    check_start("bandstep", t_close)
    # the logic against the bridges and the kit inverters: DAC bits, gear, band bits
    moves = lp.check_logic("bandstep", t_stop - 0.1e-9)
    bmoves = L.check_bridges(raw, vcd, [(f"qb{k}", f"v(ab{k})", f"v(b{k})") for k in range(4)], vdd,
                             L.T_RESET, t_stop - 0.1e-9)
    changed = [k for k in range(4) if (rail >> k & 1) != (band >> k & 1)]
    if any(bmoves[f"qb{k}"] != (1 if k in changed else 0) for k in range(4)):
        raise BenchError(f"band bits moved {bmoves} after reset; bits {changed} should move once")
    t0, t1 = e[N_PRE] - T_REF / 2, e[N_PRE] + L.T_CODE
    bq = L.vcd_codes(vcd, [f"qb{k}" for k in range(4)], [t0, t1], inverted=True)
    dq = L.vcd_codes(vcd, [f"q{k}" for k in range(8)], [t0, t1], inverted=True)
    if bq != [rail, band]:
        raise BenchError(f"the band is {bq[0]} before the step's edge and {bq[1]} after it; {rail} and {band} expected")
    log(f"step edge: band {bq[0]} -> {bq[1]}, DAC code {dq[0]} -> {dq[1]} on the same reference edge")
    # each changed band pin, band switch gate and DAC input bit: its crossing of vdd/2 after the
    # step's reference edge at the detector, e[N_PRE] (the logic's flops clock on that edge)
    t_win = e[N_PRE] + T_REF / 2
    pins = crossings(raw, [(f"v(b{k})", band >> k & 1) for k in changed], vdd, t0, t_win, e[N_PRE])
    gates = crossings(raw, [(GATE.format(k=k), band >> k & 1) for k in changed], vdd, t0, t_win, e[N_PRE])
    dbits = [k for k in range(8) if (dq[0] >> k & 1) != (dq[1] >> k & 1)]
    dacs = crossings(raw, [(f"v(d{k})", dq[1] >> k & 1) for k in dbits], vdd, t0, t_win, e[N_PRE])
    for what, vecs, ts in (("band pins", [f"b{k}" for k in changed], pins),
                           ("band switch gates", [GATE.format(k=k) for k in changed], gates),
                           ("DAC input bits", [f"d{k}" for k in dbits], dacs)):
        log(f"{what} cross vdd/2 after the step's edge: "
            + ", ".join(f"{v} {t*1e12:.1f} ps" for v, t in zip(vecs, ts)))
    # gear: dropped at the step, then shifts again at F = 2's fourth reversal
    if L.edge_count(raw, "v(gear)", vdd / 2, True, t_close, e[N_PRE] - 0.5e-9) != 0 or \
            L.edge_count(raw, "v(gear)", vdd / 2, True, e[N_PRE] - 0.5e-9, e[N_PRE] + 1e-9) != 1:
        raise BenchError("the gear did not drop exactly at the step's edge")
    g2 = L.gear_cycle(raw, "v(ref)", "v(gear)", vdd, e[N_PRE] + 1e-9)

    # phase and DAC codes over every cycle after closing; pair e[j] is acted on by the code set at e[j - 1]
    t_from = t_close - T_REF / 2 + 0.1e-9
    errs = L.phase_list(raw, vdd, t_from, n)           # errs[j - 1]: the error at e[j]
    codes = L.vcd_codes(vcd, [f"q{k}" for k in range(8)], [e[j - 1] + L.T_CODE for j in range(1, n + 1)],
                        inverted=True)
    pre, post = errs[:N_PRE], errs[N_PRE:]
    acc_before = sum(codes[N_PRE - 16:N_PRE]) / 16
    acc_end = sum(codes[-16:]) / 16
    code_loaded = codes[N_PRE]                         # set at e[N_PRE]
    learned = acc_before - acc_end                     # > 0 when the code moved down
    kp = max(range(N_POST), key=lambda i: abs(post[i]))
    ret = return_index(post, RET_TOL)
    mean_end = sum(post[-16:]) / 16
    rel = L.settle_index(post, RET_TOL, 16)
    figs = {
        "band_from": rail,
        "band_to": band,
        "code_from_swept": c_rail,
        "code_to_swept": c_new,
        "step_lsb": step,
        "step_loaded_lsb": step_int * (1 if down else -1),
        "preset_code": preset,
        "pre_mean_ps": sum(pre[-16:]) / 16 * 1e12,
        "pre_peak_ps": max(abs(x) for x in pre[-16:]) * 1e12,
        "acc_before": acc_before,
        "code_loaded": code_loaded,
        "acc_end": acc_end,
        "step_learned_lsb": learned,
        "preset_err_lsb": (step_int if down else -step_int) - learned,
        f"peak_ps_{tag}": post[kp] * 1e12,
        "peak_abs_ps": abs(post[kp]) * 1e12,
        f"peak_cycle_{tag}": kp + 1,
        "end_mean_ps": mean_end * 1e12,
        "band_pins_first_ps": min(pins) * 1e12,
        "band_pins_last_ps": max(pins) * 1e12,
        "band_gates_first_ps": min(gates) * 1e12,
        "band_gates_last_ps": max(gates) * 1e12,
        "dac_bits_first_ps": min(dacs) * 1e12,
        "dac_bits_last_ps": max(dacs) * 1e12,
        "gates_after_dac_ps": (max(gates) - max(dacs)) * 1e12,
        "dac_bits_changed": len(dbits),
        "dac_lsb_moves": moves["q0"],
        "temp_c": env.temp,
        "max_step_ps": float(lp.max_step.rstrip("p")),
        "cycles_pre": N_PRE,
        "cycles_post": N_POST,
        "cpu_s": ru["cpu_s"],
        "points": ru["points"],
        "sim_ns": t_stop * 1e9,
        "cpu_bench_s": L.cpu_children(),
    }
    if g2 is not None:
        figs["gear_cycle_after"] = g2
    if ret is not None:
        figs[f"return_cycles_{tag}"] = ret
        figs["return_ns"] = ret * T_REF * 1e9
    if rel is not None:
        figs["settle_rel_cycles"] = rel
    lb.figures(figs)
    if g2 is None:
        log(f"the gear did not shift again in the {N_POST} cycles after the step")
    if ret is None:
        raise BenchError(f"the phase error is {post[-1]*1e12:+.2f} ps at the run's end, {N_POST} cycles after "
                         f"the step: not back within +-{RET_TOL*1e12:.0f} ps")


def selftest():
    st = lb.SelfTest(56)
    check, raises = st.check, st.raises

    out = os.path.join(ROOT, "build", "bandstep_selftest.vvp")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    res = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_bandstep_cosim", "-o", out, TB,
                          os.path.join(ROOT, WRAP), *[os.path.join(ROOT, p) for p in IPATH_SRC]],
                         capture_output=True, text=True)
    sim = subprocess.run(["vvp", "-n", out], capture_output=True, text=True) if res.returncode == 0 else None
    if sim is not None:
        for line in sim.stdout.splitlines():
            if line.startswith("FAIL"):
                log("  " + line)
    check("the wrapper's Icarus bench passes", lambda: sim is not None and sim.returncode == 0
          and "PASS" in sim.stdout.split() and "FAIL" not in sim.stdout)
    # tt's sweep (loop bench, 25 C): band 8 4.5824..4.9924, band 9 4.8149..5.2204, band 10 above
    g = 1e9
    tt = {8: (4.5824 * g, 4.9924 * g), 10: (5.05 * g, 5.46 * g)}
    check("rail band: none at tt 25 C (band 8 short, band 10 above)", lambda: choose_rail(9, tt) is None)
    warm = {8: (4.6024 * g, 5.0124 * g), 10: (5.07 * g, 5.48 * g)}
    check("rail band: band 8 near 255 when it reaches 5.0 GHz at 247.28, stepping the code down",
          lambda: choose_rail(9, warm)[0] == 8 and abs(choose_rail(9, warm)[1] - 247.28) < 0.01
          and choose_rail(9, warm)[2] == 1)
    low = {8: (4.30 * g, 4.70 * g), 10: (4.995 * g, 5.405 * g)}
    check("rail band: band 10 near 0, stepping up the code", lambda: choose_rail(9, low)[:3:2] == (10, 0))
    check("rail band: one 45 LSB from its rail is too far",
          lambda: choose_rail(9, {8: (4.6 * g, 4.6 * g + 0.41 * g * 255 / 215)}) is None)
    class Ring:                           # the ring's frequency by code, counting its runs
        def __init__(self, f):
            self.f, self.runs = f, 0

        def core_freq(self, band, k):
            self.runs += 1
            return self.f(k)
    lin = Ring(lambda k: 4.6e9 + k * 1.6e6)
    check("codes: a linear band holds 5.0 GHz at 250.0 (two runs)",
          lambda: abs(frac_code(lin, 8, lin.f(0), lin.f(255)) - 250.0) < 1e-9 and lin.runs == 2)
    # a 5 MHz step at 127 -> 128 and a bow: 5.0 GHz between 246 and 247
    bow = Ring(lambda k: 4.6e9 + k * 1.6e6 + (5e6 if k >= 128 else 0) + 2e3 * k * k / 255)
    check("codes: a bowed band with a carry step, 246.577 (two runs)",
          lambda: abs(frac_code(bow, 8, bow.f(0), bow.f(255)) - 246.5770) < 1e-3 and bow.runs == 2)
    check("codes: a target outside the band's reach fails",
          lambda: raises(lambda: frac_code(lin, 8, lin.f(0), lin.f(200))))
    check("return: 3 errors before the last entry within 5 ps",
          lambda: return_index([30e-12, -12e-12, 6e-12, 4e-12, -3e-12, 1e-12], 5e-12) == 3)
    check("return: none when the last is outside", lambda: return_index([1e-12, 6e-12], 5e-12) is None)
    wr, vdd = os.path.join(ROOT, "tests", "cases", "loop", "bits_wrdata.txt"), 0.7
    check("crossings: v(n1) up 50 ps and v(n1b) down 60 ps after 3.2 ns",
          lambda: all(abs(a - b) < 1e-12 for a, b in zip(
              crossings(wr, [("v(n1)", 1), ("v(n1b)", 0)], vdd, 3.0e-9, 4.0e-9, 3.2e-9), (50e-12, 60e-12))))
    check("crossings: a flat vector fails", lambda: raises(lambda: crossings(wr, [("v(n0)", 1)], vdd, 3.0e-9, 4.0e-9, 3.2e-9)))
    check("crossings: the wrong way fails", lambda: raises(lambda: crossings(wr, [("v(n1)", 0)], vdd, 3.0e-9, 4.0e-9, 3.2e-9)))
    check("pair: empty and auto give the sweep's own", lambda: parse_pair("") is None and parse_pair(" auto") is None)
    check("pair: 7:8 and 8:7", lambda: parse_pair("7:8") == (7, 8) and parse_pair("8:7") == (8, 7))
    check("pair: 7:9 (not neighbours) fails", lambda: raises(lambda: parse_pair("7:9")))
    check("pair: 15:16 fails", lambda: raises(lambda: parse_pair("15:16")))
    check("pair: 7-8 fails", lambda: raises(lambda: parse_pair("7-8")))
    return st.result()


if __name__ == "__main__":
    args = sys.argv[1:]
    if args == ["--selftest"]:
        sys.exit(selftest())
    if args:
        log("usage: bandstep.py [--selftest]")
        sys.exit(2)
    try:
        main()
    except BenchError as ex:
        log(f"band-step bench: {ex}")
        sys.exit(1)
