// luce_model bench: the IP from reset at ratios 12, 14 and 16 (band search, reach, trim,
// acquisition, lock), then for each ratio its jitter transfer (bandwidth, peaking), the relock
// after each ratio write 16 → 12 → 14 → 16, and the jitter at 5 GHz by source. Every figure is
// the model's; the jitter terms are estimates from simulated sensitivities and device noise.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "cli.hpp"
#include "luce/model.hpp"
#include "runs.hpp"

namespace luce::model {
namespace {

constexpr double kLockMax = 20e-6;       // a run that has not locked by then has failed
constexpr double kFirstWrite = 10e-9;    // after the logic's reset synchroniser (two ref edges)
// Reference phase modulation. The bang-bang path's gain falls as the error it sees grows, so the
// transfer depends on the modulation's amplitude: peaking_db is the worst of kPmAmps (with the
// amplitude printed as peaking_amp_ps), bw_mhz is read at kBwAmp (printed as bw_amp_ps; its range
// over kPmAmps is logged).
constexpr double kPmAmps[] = {0.5e-12, 2e-12, 10e-12};
constexpr double kBwAmp = 2e-12;
constexpr double kPmLo = 0.5e6, kPmHi = 50e6;
constexpr int kPmPoints = 25;
// Cycles read a frequency: 1200 at 2 ps and above, and (2 ps/amplitude)² times that below, so that
// the loop's own dither (bang-bang and delta-sigma, a few tenths of a ps) weighs on each tone's
// fit as it does at 2 ps.
long pm_cycles(double amp) {
    return std::lround(1200 * std::max(1.0, (2e-12 / amp) * (2e-12 / amp)));
}
constexpr double kSettleAfterLock = 2e-6;
constexpr long kJitterCycles = 1L << 17;  // 419 us: 10 kHz is 4 bins of a 2^16 segment
constexpr double kJitLo = 10e3, kJitHi = 100e6;

struct Failed {
    int count = 0;
    void operator()(const std::string& what) {
        std::fprintf(stderr, "bench: FAILED: %s\n", what.c_str());
        ++count;
    }
};

void describe(const char* what, const LockRun& r, Loop& loop) {
    const std::uint16_t bt = loop.read_reg(kBandTrim), acc = loop.read_reg(kAcc);
    std::fprintf(stderr, "  %s: %s at %.3f us, band %d, trim %d, acc %.2f LSB\n", what,
                 r.locked ? "lock" : r.cal_fail ? "cal_fail" : "no lock", r.t_lock * 1e6, bt & 15, (bt >> 4) & 15,
                 acc / 256.0);
}

// From reset at `ratio`. Locks, then, 2 us after lock, the jitter transfer at one amplitude.
Transfer transfer_from_reset(const Params& p, int ratio, double amp) {
    Loop loop(p, Logic::ctrl);
    if (ratio != 16) loop.write_reg(kFirstWrite, kRatio, std::uint16_t(sel_of_ratio(ratio)));
    if (!run_to_lock(loop, kLockMax).locked) throw Error("no lock from reset");
    loop.run_until(loop.now() + kSettleAfterLock);
    return jitter_transfer(loop, amp, kPmLo, kPmHi, kPmPoints, pm_cycles(amp));
}

// From reset at `ratio`: lock time, then the jitter transfer at each amplitude of kPmAmps, each
// from its own run from reset (noiseless, so every run locks alike).
void ratio_run(const Params& p, int ratio, Failed& failed) {
    const std::string tag = "ratio " + std::to_string(ratio);
    Loop loop(p, Logic::ctrl);
    if (ratio != 16) loop.write_reg(kFirstWrite, kRatio, std::uint16_t(sel_of_ratio(ratio)));
    const LockRun lk = run_to_lock(loop, kLockMax);
    std::fprintf(stderr, "ratio %d (%.4g GHz):\n", ratio, ratio * p.f_ref_hz * 1e-9);
    describe("from reset", lk, loop);
    if (!lk.locked) {
        failed(tag + ": no lock from reset within 20 us");
        return;
    }
    if (lk.last.ratio != ratio) {
        failed(tag + ": the divider runs at " + std::to_string(lk.last.ratio));
        return;
    }
    std::vector<Transfer> trs;
    for (double amp : kPmAmps) {
        try {
            trs.push_back(transfer_from_reset(p, ratio, amp));
        } catch (const Error& e) {
            char what[64];
            std::snprintf(what, sizeof what, ", modulation %g ps: ", amp * 1e12);
            failed(tag + what + e.what());
            return;
        }
    }
    std::fprintf(stderr, "  jitter transfer H (dB, deg) at reference phase modulations of");
    for (double amp : kPmAmps) std::fprintf(stderr, " %g", amp * 1e12);
    std::fprintf(stderr, " ps:\n");
    for (std::size_t k = 0; k < trs[0].f_hz.size(); ++k) {
        std::fprintf(stderr, "  H(%.3f MHz) =", trs[0].f_hz[k] * 1e-6);
        for (const Transfer& tr : trs) std::fprintf(stderr, "  %+6.2f %+7.1f", tr.mag_db[k], tr.phase_deg[k]);
        std::fprintf(stderr, "\n");
    }
    std::size_t worst = 0, at_bw = 0;
    double bw_lo = INFINITY, bw_hi = 0;
    for (std::size_t i = 0; i < trs.size(); ++i) {
        const double amp = kPmAmps[i];
        std::fprintf(stderr, "  %g ps: bw %.3f MHz, peaking %.3f dB\n", amp * 1e12, trs[i].bw_hz * 1e-6,
                     trs[i].peaking_db);
        if (trs[i].peaking_db > trs[worst].peaking_db) worst = i;
        if (amp == kBwAmp) at_bw = i;
        if (trs[i].bw_hz > 0) {
            bw_lo = std::min(bw_lo, trs[i].bw_hz);
            bw_hi = std::max(bw_hi, trs[i].bw_hz);
        } else {
            std::fprintf(stderr, "  %g ps: no -3 dB crossing in 0.5-50 MHz\n", amp * 1e12);
        }
    }
    if (!(trs[at_bw].bw_hz > 0)) failed(tag + ": no -3 dB crossing in 0.5-50 MHz at the bandwidth's amplitude");
    std::fprintf(stderr, "  bandwidth over the three amplitudes %.3f-%.3f MHz (bw_mhz: at %g ps); peaking worst at %g ps\n",
                 bw_lo * 1e-6, bw_hi * 1e-6, kBwAmp * 1e12, kPmAmps[worst] * 1e12);
    figure("bw_mhz", trs[at_bw].bw_hz * 1e-6);
    figure("bw_amp_ps", kBwAmp * 1e12);
    figure("peaking_db", trs[worst].peaking_db);
    figure("peaking_amp_ps", kPmAmps[worst] * 1e12);
    figure("lock_us", lk.t_lock * 1e6);
}

// Lock at 16 from reset, then the writes 16 → 12 → 14 → 16, each after lock; the worst relock.
void relock_run(const Params& p, Failed& failed) {
    Loop loop(p, Logic::ctrl);
    const LockRun first = run_to_lock(loop, kLockMax);
    if (!first.locked) {
        failed("relock: no lock at 16 from reset");
        return;
    }
    loop.run_until(loop.now() + kSettleAfterLock);
    std::fprintf(stderr, "relock:\n");
    double worst = 0;
    for (int ratio : {12, 14, 16}) {
        const double t_write = loop.now();
        loop.write_reg(t_write, kRatio, std::uint16_t(sel_of_ratio(ratio)));
        const LockRun r = run_to_lock(loop, t_write + kLockMax, true);
        describe(("to " + std::to_string(ratio)).c_str(), r, loop);
        if (!r.locked || r.last.ratio != ratio) {
            failed("relock: no lock at " + std::to_string(ratio) + " after its write");
            return;
        }
        std::fprintf(stderr, "  relock after the write of %d: %.3f us\n", ratio, (r.t_lock - t_write) * 1e6);
        worst = std::max(worst, r.t_lock - t_write);
        loop.run_until(loop.now() + kSettleAfterLock);
    }
    figure("relock_us", worst * 1e6);
}

// The operating point at which every jitter term is measured: band, trim and DAC code of the
// noiseless calibration at ratio 16.
struct OpPoint {
    int band = 0, trim = 0, code = 0;
};

// Output jitter at ratio 16 with the given noise sources, at `op`: the calibration is pinned to it
// (BAND_OVR, TRIM_OVR and DAC_OVR written during bias settle, so the runs skip search, reach and
// trim and preset the DAC there), so each source's term is measured at one band, Kvp, trim and
// code. (Calibrated on its own, a noisy run could land near a DAC rail, drift onto it and step
// the band inside the record: a slip of reference cycles, read as jitter.) The record must hold
// lock throughout (held_jitter); a run that cannot lock or hold there fails and prints nothing.
double jitter_run(const Params& p, const OpPoint& op, Noise noise, Failed& failed, const char* what) {
    Loop loop(p, Logic::ctrl, noise);
    loop.write_reg(kFirstWrite, kBandOvr, std::uint16_t(0x10 | op.band));
    loop.write_reg(2 * kFirstWrite, kTrimOvr, std::uint16_t(0x10 | op.trim));
    loop.write_reg(3 * kFirstWrite, kDacOvr, std::uint16_t(0x100 | op.code));
    const LockRun lk = run_to_lock(loop, kLockMax);
    if (!lk.locked) {
        failed(std::string("jitter (") + what + "): no lock at band " + std::to_string(op.band) + ", trim " +
               std::to_string(op.trim) + ", code " + std::to_string(op.code));
        return NAN;
    }
    loop.run_until(loop.now() + kSettleAfterLock);
    try {
        const double j = held_jitter(loop, kJitterCycles, kJitLo, kJitHi);
        std::fprintf(stderr, "  %-28s %.4f ps rms\n", what, j * 1e12);
        return j;
    } catch (const Error& e) {
        failed(std::string("jitter (") + what + "): " + e.what());
        return NAN;
    }
}

// Design review R2: at ratio n and gear F, the DAC preset ½ and 1 reach count off the code the loop
// settles at (DAC_OVR), from reset: lock time for both, bandwidth and peaking after the ½-count lock.
void gear_run(const Params& p, int n, int f, double code, double count_lsb, Failed& failed) {
    const std::string tag = "_n" + std::to_string(n) + "_f" + std::to_string(f);
    for (const auto& [what, off] : {std::pair<const char*, double>{"half", 0.5}, {"one", 1.0}}) {
        const int preset = std::clamp(int(std::lround(code + off * count_lsb)), 0, 255);
        Loop loop(p, Logic::ctrl);
        if (n != 16) loop.write_reg(kFirstWrite, kRatio, std::uint16_t(sel_of_ratio(n)));
        loop.write_reg(2 * kFirstWrite, kFLock, std::uint16_t(f));
        loop.write_reg(3 * kFirstWrite, kDacOvr, std::uint16_t(0x100 | preset));
        const LockRun lk = run_to_lock(loop, kLockMax);
        if (!lk.locked) {
            failed("gears" + tag + ": no lock from preset " + std::to_string(preset));
            continue;
        }
        figure(std::string("lock_us") + tag + "_" + what, lk.t_lock * 1e6);
        if (off != 0.5) continue;
        loop.run_until(loop.now() + kSettleAfterLock);
        const Transfer tr = jitter_transfer(loop, kBwAmp, kPmLo, kPmHi, 15);
        figure("bw_mhz" + tag, tr.bw_hz * 1e-6);
        figure("peaking_db" + tag, tr.peaking_db);
    }
}

}  // namespace

// luce_model gears PARAMS: design review R2's sweep of the integral step after the gear shift.
int gears_command(int argc, char** argv) {
    if (argc != 3) throw Usage("gears takes one parameter file");
    const Params p = read_params(argv[2]);
    std::fprintf(stderr, "gears: loop model, parameter file %s (corner %s), noiseless; presets 1/2 and 1 reach "
                 "count (W = 128) above the settled code\n", p.file.c_str(), p.corner.c_str());
    Failed failed;
    for (int n : {12, 16}) {
        Loop loop(p, Logic::ctrl);
        if (n != 16) loop.write_reg(kFirstWrite, kRatio, std::uint16_t(sel_of_ratio(n)));
        const LockRun lk = run_to_lock(loop, kLockMax);
        if (!lk.locked) {
            failed("gears: no lock at " + std::to_string(n));
            continue;
        }
        loop.run_until(loop.now() + kSettleAfterLock);
        const double code = loop.read_reg(kAcc) / 256.0;
        const std::uint16_t reach = loop.read_reg(kReach);
        const int c0 = reach & 255, c255 = reach >> 8;
        if (c255 <= c0) {
            failed("gears: reach counts " + std::to_string(c0) + ", " + std::to_string(c255));
            continue;
        }
        const double count_lsb = 255.0 / (c255 - c0);
        std::fprintf(stderr, "ratio %d: settled code %.2f, one reach count = %.1f LSB\n", n, code, count_lsb);
        for (int f = 2; f <= 7; ++f) gear_run(p, n, f, code, count_lsb, failed);
    }
    return failed.count ? 1 : 0;
}

int bench_command(int argc, char** argv) {
    if (argc != 3) throw Usage("bench takes one parameter file");
    const Params p = read_params(argv[2]);
    std::fprintf(stderr, "bench: loop model, parameter file %s (corner %s); figures are the model's\n",
                 p.file.c_str(), p.corner.c_str());
    Failed failed;
    for (int ratio : {12, 14, 16}) ratio_run(p, ratio, failed);
    relock_run(p, failed);

    std::fprintf(stderr,
                 "jitter at 5 GHz, 10 kHz-100 MHz, %ld reference cycles a run, fixed seeds: estimates from "
                 "simulated sensitivities and device noise (ring L(1 MHz) and flicker corner, vprop and pump "
                 "noise PSDs of the parameter file), not a transistor noise simulation\n",
                 kJitterCycles);
    // the operating point: the noiseless calibration from reset at ratio 16
    OpPoint op;
    {
        Loop loop(p, Logic::ctrl);
        const LockRun lk = run_to_lock(loop, kLockMax);
        if (!lk.locked) {
            failed("jitter: no noiseless lock from reset at ratio 16");
            std::fprintf(stderr, "bench: %d run(s) failed\n", failed.count);
            return 1;
        }
        loop.run_until(loop.now() + kSettleAfterLock);
        const std::uint16_t bt = loop.read_reg(kBandTrim);
        op.band = bt & 15;
        op.trim = (bt >> 4) & 15;
        op.code = std::clamp(int(std::lround(loop.read_reg(kAcc) / 256.0)), 0, 255);
        std::fprintf(stderr, "  every run pinned to the noiseless calibration: band %d, trim %d, DAC preset %d\n",
                     op.band, op.trim, op.code);
    }
    Noise quiet;
    Noise ring;
    ring.ring = true;
    ring.seed = 11;
    Noise vprop;
    vprop.vprop = true;
    vprop.seed = 12;
    Noise cp;
    cp.cp = true;
    cp.seed = 13;
    Noise all;
    all.ring = all.vprop = all.cp = true;
    all.seed = 14;
    const double j_dac = jitter_run(p, op, quiet, failed, "noiseless (DAC and BB dither)");
    const double j_ring = jitter_run(p, op, ring, failed, "ring alone");
    const double j_vprop = jitter_run(p, op, vprop, failed, "vprop alone");
    const double j_cp = jitter_run(p, op, cp, failed, "pump alone");
    const double j_all = jitter_run(p, op, all, failed, "all sources");
    if (failed.count) {
        std::fprintf(stderr, "bench: %d run(s) failed\n", failed.count);
        return 1;
    }
    // Each term is the whole output jitter of a run with that source alone (the loop's own
    // bang-bang and delta-sigma dither included, as that source leaves it); jitter_ps is the run
    // with every source at once. The excess over the noiseless run is shown on stderr.
    figure("jitter_ps", j_all * 1e12);
    figure("jitter_ring_ps", j_ring * 1e12);
    figure("jitter_vprop_ps", j_vprop * 1e12);
    figure("jitter_cp_ps", j_cp * 1e12);
    figure("jitter_dac_ps", j_dac * 1e12);
    auto excess = [&](double j) { return std::sqrt(std::max(0.0, j * j - j_dac * j_dac)) * 1e12; };
    std::fprintf(stderr, "  excess over the noiseless run, in quadrature: ring %.4f, vprop %.4f, pump %.4f ps\n",
                 excess(j_ring), excess(j_vprop), excess(j_cp));
    return 0;
}

}  // namespace luce::model
