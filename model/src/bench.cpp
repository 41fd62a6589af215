// luce_model bench: the IP from reset at ratios 12, 14 and 16 (band search, reach, trim,
// acquisition, lock), then for each ratio its jitter transfer (bandwidth, peaking), the relock
// after each ratio write 16 → 12 → 14 → 16, and the jitter at 5 GHz by source. Every figure is
// the model's; the jitter terms are estimates from simulated sensitivities and device noise.
#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <iterator>
#include <mutex>
#include <string>
#include <thread>
#include <vector>

#include "cli.hpp"
#include "luce/model.hpp"
#include "runs.hpp"

namespace luce::model {
namespace {

constexpr double kLockMax = 20e-6;       // a run that has not locked by then has failed
constexpr double kFirstWrite = 10e-9;    // after the logic's reset synchroniser (two ref edges)
// Reference phase modulation. The bang-bang path's gain falls as the error it sees grows, and
// rises where the target lands on a whole code (the delta-sigma then idles: design review H3), so
// the transfer is run at every amplitude of kPmAmps at every target position of kPositions, every
// ratio; peaking_db is the worst, bw_mhz the bandwidth of least margin to the specification's
// 5-12 MHz (bw_min_mhz and bw_max_mhz beside it), each printed with where it lies.
constexpr double kPmAmps[] = {0.5e-12, 2e-12, 10e-12};
constexpr double kPmLo = 0.5e6, kPmHi = 50e6;
constexpr double kBwAmp = 2e-12;  // the gears command's one amplitude
constexpr int kPmPoints = 25;
constexpr double kBwSpecLo = 5e6, kBwSpecHi = 12e6;  // the bandwidth row's limits (specification)
// Cycles read a frequency: 4800 at 2 ps and above, and (2 ps/amplitude)² times that below, so that
// the loop's own dither (bang-bang and the dithered delta-sigma, a few tenths of a ps) weighs on
// each tone's fit as it does at 2 ps. (At 1200 a cycle the dither's residue swung single 0.5 ps
// peaking figures by up to 0.8 dB between LFSR phases: design failures, peaking at the carry.)
long pm_cycles(double amp) {
    return std::lround(4800 * std::max(1.0, (2e-12 / amp) * (2e-12 / amp)));
}
constexpr double kSettleAfterLock = 2e-6;
constexpr long kJitterCycles = 1L << 17;  // 419 us: 10 kHz is 4 bins of a 2^16 segment
constexpr double kJitLo = 10e3, kJitHi = 100e6;

// Where the locked accumulator's mean is placed (design review H3, H5): on a whole code, 1/4 and
// 1/2 LSB above it (the code below where calibration from reset lands), and at the 127/128 carry
// (mean 128.0, where the code dithers across the carry). A ring frequency offset places it, in
// runs from reset pinned to the calibration's band and trim (BAND_OVR, TRIM_OVR; DAC_OVR presets
// the wanted code), so that a small offset cannot send the band search to a neighbour: the first
// offset moves the ring's mean at the landed mean onto the wanted one (the DAC axis, linear
// between codes), each next one is the secant through the last two landings (the dithered codes
// spread the mean's frequency over three codes, so near a carry the axis's slope misleads), up to
// kPlaceTrials runs; the held mean (kHeldCycles after 2 us in lock) must then lie within kLandTol
// of the wanted one.
struct Position {
    const char* name;
    double frac;
    bool carry;
};
constexpr Position kPositions[] = {{"whole code", 0.0, false}, {"1/4 LSB", 0.25, false},
                                   {"1/2 LSB", 0.5, false}, {"127/128 carry", 0.0, true}};
constexpr int kPlaceTrials = 6;
constexpr long kHeldCycles = 1024;
constexpr double kPlaceTol = 0.02;  // LSB: placement stops here
constexpr double kLandTol = 0.08;   // LSB: a run landed further off fails the bench

struct Failed {
    std::mutex m;
    int count = 0;
    void operator()(const std::string& what) {
        std::lock_guard<std::mutex> g(m);
        std::fprintf(stderr, "bench: FAILED: %s\n", what.c_str());
        ++count;
    }
};

// Threads for the model's independent runs: LUCE_MODEL_THREADS, else 1 (signoff's workers fill
// the machine's cores; each bench runs one process at a time).
int threads() {
    const char* e = std::getenv("LUCE_MODEL_THREADS");
    if (!e || !*e) return 1;
    char* end = nullptr;
    const long n = std::strtol(e, &end, 10);
    if (*end != '\0' || n < 1 || n > 64) throw Error(std::string("LUCE_MODEL_THREADS='") + e + "': a count 1..64");
    return int(n);
}

// fn(0) ... fn(n − 1) on `threads()` threads; each run builds its own Loop (each its own Verilated
// context), so the runs share nothing.
void parallel(int n, const std::function<void(int)>& fn) {
    std::atomic<int> next{0};
    auto work = [&] {
        for (int i; (i = next++) < n;) fn(i);
    };
    std::vector<std::thread> pool;
    for (int k = 1; k < std::min(threads(), n); ++k) pool.emplace_back(work);
    work();
    for (auto& t : pool) t.join();
}

std::string fmt(const char* f, ...) {
    char buf[512];
    va_list ap;
    va_start(ap, f);
    std::vsnprintf(buf, sizeof buf, f, ap);
    va_end(ap);
    return buf;
}

std::string describe(const char* what, const LockRun& r, Loop& loop) {
    const std::uint16_t bt = loop.read_reg(kBandTrim), acc = loop.read_reg(kAcc);
    return fmt("  %s: %s at %.3f us, band %d, trim %d, acc %.2f LSB\n", what,
               r.locked ? "lock" : r.cal_fail ? "cal_fail" : "no lock", r.t_lock * 1e6, bt & 15, (bt >> 4) & 15,
               acc / 256.0);
}

// A run from reset at `ratio` with the ring offset `off_hz`, 2 us held after lock, then the
// accumulator's mean over kHeldCycles; the lock, band and trim must hold over them.
struct Held {
    LockRun lk;
    int band = 0, trim = 0;
    double mean = 0;  // LSB
};
struct Pin {
    bool on = false;
    int band = 0, trim = 0, code = 0;
};
Held lock_and_hold(Loop& loop, int ratio, double off_hz, const Pin& pin = {}) {
    loop.set_offset_hz(off_hz);
    if (ratio != 16) loop.write_reg(kFirstWrite, kRatio, std::uint16_t(sel_of_ratio(ratio)));
    if (pin.on) {
        loop.write_reg(2 * kFirstWrite, kBandOvr, std::uint16_t(0x10 | pin.band));
        loop.write_reg(3 * kFirstWrite, kTrimOvr, std::uint16_t(0x10 | pin.trim));
        loop.write_reg(4 * kFirstWrite, kDacOvr, std::uint16_t(0x100 | std::clamp(pin.code, 0, 255)));
    }
    Held h;
    h.lk = run_to_lock(loop, kLockMax);
    if (!h.lk.locked) throw Error(fmt("no lock from reset (ring offset %.4g MHz)", off_hz * 1e-6));
    if (h.lk.last.ratio != ratio) throw Error("the divider runs at " + std::to_string(h.lk.last.ratio));
    loop.run_until(loop.now() + kSettleAfterLock);
    loop.watch_regs(true);
    double sum = 0;
    int band = -1;
    bool held = true;
    loop.run_cycles(kHeldCycles, [&](const Cycle& c) {
        sum += c.acc / 256.0;
        if (band < 0) band = c.band;
        held = held && c.lock && c.band == band;
    });
    loop.watch_regs(false);
    if (!held) throw Error("lock or band not held over the accumulator's window");
    const std::uint16_t bt = loop.read_reg(kBandTrim);
    h.band = bt & 15;
    h.trim = (bt >> 4) & 15;
    h.mean = sum / kHeldCycles;
    return h;
}

// The ring's mean frequency at band b with the accumulator's mean at `acc` (LSB).
double mean_hz(const Params& p, int band, double acc) { return ring_mean_hz(p, p.dac_table, band, acc); }

struct RatioLock {
    int ratio = 0;
    Held h;
    std::string log;
    bool ok = false;
};

struct Place {
    int ratio = 0;
    const Position* pos = nullptr;
    double want = 0, off_hz = 0;
    Pin pin;
    std::string log;
    bool ok = false;
};

struct TransferRun {
    const Place* place = nullptr;
    double amp = 0;
    Held h;
    Transfer tr;
    bool ok = false;
};

// The offset that lands the held mean on `pl.want` (see kPositions): the first from the plain
// landing through the DAC axis, the next ones the secant through the last two landings (the plain
// one, at offset 0, among them), each a run from reset pinned to the plain landing's band and trim.
void place(const Params& p, const Held& plain, Place& pl, Failed& failed) {
    const std::string tag = fmt("ratio %d, %s", pl.ratio, pl.pos->name);
    pl.pin.on = true;
    pl.pin.band = plain.band;
    pl.pin.trim = plain.trim;
    pl.pin.code = int(std::lround(pl.want));
    // d(offset)/d(held mean) from the axis at the wanted mean: the ring's mean frequency over an LSB
    const double axis_slope = -(mean_hz(p, plain.band, pl.want + 0.5) - mean_hz(p, plain.band, pl.want - 0.5));
    double off_prev = 0, m_prev = plain.mean, off = 0, m = plain.mean;
    for (int k = 0; k < kPlaceTrials && std::fabs(m - pl.want) > kPlaceTol; ++k) {
        double slope = axis_slope;
        if (k > 0 && m != m_prev) {
            const double sec = (off - off_prev) / (m - m_prev);
            if (sec < 0 && sec > 20 * axis_slope && sec < axis_slope / 20) slope = sec;  // same sign, within 20x
        }
        const double next = k == 0 ? mean_hz(p, plain.band, plain.mean) - mean_hz(p, plain.band, pl.want)
                                   : off + slope * (pl.want - m);
        Held h;
        try {
            Loop loop(p, Logic::ctrl);
            h = lock_and_hold(loop, pl.ratio, next, pl.pin);
        } catch (const Error& e) {
            failed(tag + ": placing the target: " + e.what());
            return;
        }
        off_prev = off;
        m_prev = m;
        off = next;
        m = h.mean;
        pl.log += fmt("    %s: trial %d, ring offset %+.4f MHz: held mean %.3f LSB, band %d\n", pl.pos->name,
                      k + 1, off * 1e-6, h.mean, h.band);
    }
    pl.off_hz = off;
    pl.ok = true;
}

// The transfer at one amplitude at a placed target: from reset with its offset, the held mean
// printed and checked, then the modulation.
void transfer_run(const Params& p, TransferRun& r, Failed& failed) {
    const Place& pl = *r.place;
    const std::string tag = fmt("ratio %d, %s, %g ps", pl.ratio, pl.pos->name, r.amp * 1e12);
    try {
        Loop loop(p, Logic::ctrl);
        r.h = lock_and_hold(loop, pl.ratio, pl.off_hz, pl.pin);
        if (std::fabs(r.h.mean - pl.want) > kLandTol) {
            failed(tag + fmt(": the held mean %.3f LSB lies off the wanted %.3f", r.h.mean, pl.want));
            return;
        }
        r.tr = jitter_transfer(loop, r.amp, kPmLo, kPmHi, kPmPoints, pm_cycles(r.amp));
    } catch (const Error& e) {
        failed(tag + ": " + e.what());
        return;
    }
    if (!(r.tr.bw_hz > 0)) {
        failed(tag + ": no -3 dB crossing in 0.5-50 MHz");
        return;
    }
    r.ok = true;
}

// Every ratio from reset (lock_us), then the transfer at every position and amplitude.
void transfer_runs(const Params& p, Failed& failed) {
    const int ratios[] = {12, 14, 16};
    std::vector<RatioLock> locks(3);
    parallel(3, [&](int i) {
        RatioLock& rl = locks[i];
        rl.ratio = ratios[i];
        try {
            Loop loop(p, Logic::ctrl);
            rl.h = lock_and_hold(loop, rl.ratio, 0);
            rl.log = describe("from reset", rl.h.lk, loop) +
                     fmt("  held accumulator mean %.3f LSB (band %d, trim %d)\n", rl.h.mean, rl.h.band, rl.h.trim);
            rl.ok = true;
        } catch (const Error& e) {
            failed(fmt("ratio %d: ", rl.ratio) + e.what());
        }
    });
    std::vector<Place> places;
    for (const RatioLock& rl : locks) {
        std::fprintf(stderr, "ratio %d (%.4g GHz):\n%s", rl.ratio, rl.ratio * p.f_ref_hz * 1e-9, rl.log.c_str());
        if (!rl.ok) return;
        figure("lock_us", rl.h.lk.t_lock * 1e6);
        for (const Position& pos : kPositions) {
            Place pl;
            pl.ratio = rl.ratio;
            pl.pos = &pos;
            pl.want = pos.carry ? 128.0 : std::floor(rl.h.mean) + pos.frac;
            places.push_back(pl);
        }
    }
    parallel(int(places.size()), [&](int i) { place(p, locks[i / 4].h, places[i], failed); });
    std::vector<TransferRun> runs;
    for (const Place& pl : places) {
        std::fprintf(stderr, "  ratio %d, %s: wanted held mean %.3f LSB, ring offset %+.4f MHz\n%s", pl.ratio,
                     pl.pos->name, pl.want, pl.off_hz * 1e-6, pl.log.c_str());
        if (!pl.ok) return;
        for (double amp : kPmAmps) {
            TransferRun r;
            r.place = &pl;
            r.amp = amp;
            runs.push_back(r);
        }
    }
    std::fprintf(stderr, "jitter transfer at %zu targets x %zu amplitudes (%zu runs from reset, %d threads):\n",
                 places.size(), std::size(kPmAmps), runs.size(), std::min(threads(), int(runs.size())));
    parallel(int(runs.size()), [&](int i) { transfer_run(p, runs[i], failed); });
    const TransferRun *pk = nullptr, *lo = nullptr, *hi = nullptr;
    double land = 0;
    for (std::size_t i = 0; i < runs.size(); ++i) {
        const TransferRun& r = runs[i];
        if (!r.ok) return;
        if (i % std::size(kPmAmps) == 0) {
            std::fprintf(stderr, "  ratio %d, %s (band %d): H (dB, deg) at", r.place->ratio, r.place->pos->name, r.h.band);
            for (double amp : kPmAmps) std::fprintf(stderr, " %g", amp * 1e12);
            std::fprintf(stderr, " ps:\n");
            for (std::size_t k = 0; k < r.tr.f_hz.size(); ++k) {
                std::fprintf(stderr, "  H(%.3f MHz) =", r.tr.f_hz[k] * 1e-6);
                for (std::size_t j = 0; j < std::size(kPmAmps); ++j)
                    std::fprintf(stderr, "  %+6.2f %+7.1f", runs[i + j].tr.mag_db[k], runs[i + j].tr.phase_deg[k]);
                std::fprintf(stderr, "\n");
            }
        }
        std::fprintf(stderr, "    ratio %d, %s, %4g ps: held mean %.3f LSB (wanted %.3f), bw %.3f MHz, peaking %.3f dB\n",
                     r.place->ratio, r.place->pos->name, r.amp * 1e12, r.h.mean, r.place->want, r.tr.bw_hz * 1e-6,
                     r.tr.peaking_db);
        land = std::max(land, std::fabs(r.h.mean - r.place->want));
        if (!pk || r.tr.peaking_db > pk->tr.peaking_db) pk = &r;
        if (!lo || r.tr.bw_hz < lo->tr.bw_hz) lo = &r;
        if (!hi || r.tr.bw_hz > hi->tr.bw_hz) hi = &r;
    }
    auto where = [](const TransferRun* r) {
        return fmt("ratio %d, %s (held mean %.3f LSB), %g ps", r->place->ratio, r->place->pos->name, r->h.mean,
                   r->amp * 1e12);
    };
    // the bandwidth of least margin to 5-12 MHz is the row's figure
    const TransferRun* bw = (lo->tr.bw_hz - kBwSpecLo <= kBwSpecHi - hi->tr.bw_hz) ? lo : hi;
    std::fprintf(stderr, "  peaking worst %.3f dB at %s\n  bandwidth least %.3f MHz at %s\n  bandwidth greatest %.3f MHz at %s\n",
                 pk->tr.peaking_db, where(pk).c_str(), lo->tr.bw_hz * 1e-6, where(lo).c_str(), hi->tr.bw_hz * 1e-6,
                 where(hi).c_str());
    figure("peaking_db", pk->tr.peaking_db);
    figure("peaking_ratio", pk->place->ratio);
    figure("peaking_acc_lsb", pk->h.mean);
    figure("peaking_amp_ps", pk->amp * 1e12);
    figure("bw_mhz", bw->tr.bw_hz * 1e-6);
    figure("bw_min_mhz", lo->tr.bw_hz * 1e-6);
    figure("bw_min_ratio", lo->place->ratio);
    figure("bw_min_acc_lsb", lo->h.mean);
    figure("bw_min_amp_ps", lo->amp * 1e12);
    figure("bw_max_mhz", hi->tr.bw_hz * 1e-6);
    figure("bw_max_ratio", hi->place->ratio);
    figure("bw_max_acc_lsb", hi->h.mean);
    figure("bw_max_amp_ps", hi->amp * 1e12);
    figure("land_err_max_lsb", land);
}

// Lock at 16 from reset, then the writes 16 → 12 → 14 → 16, each after lock; the worst relock
// (s; NaN when a run failed). Its log goes to *log.
double relock_run(const Params& p, Failed& failed, std::string* log) {
    Loop loop(p, Logic::ctrl);
    const LockRun first = run_to_lock(loop, kLockMax);
    if (!first.locked) {
        failed("relock: no lock at 16 from reset");
        return NAN;
    }
    loop.run_until(loop.now() + kSettleAfterLock);
    *log += "relock:\n";
    double worst = 0;
    for (int ratio : {12, 14, 16}) {
        const double t_write = loop.now();
        loop.write_reg(t_write, kRatio, std::uint16_t(sel_of_ratio(ratio)));
        const LockRun r = run_to_lock(loop, t_write + kLockMax, true);
        *log += describe(("to " + std::to_string(ratio)).c_str(), r, loop);
        if (!r.locked || r.last.ratio != ratio) {
            failed("relock: no lock at " + std::to_string(ratio) + " after its write");
            return NAN;
        }
        *log += fmt("  relock after the write of %d: %.3f us\n", ratio, (r.t_lock - t_write) * 1e6);
        worst = std::max(worst, r.t_lock - t_write);
        loop.run_until(loop.now() + kSettleAfterLock);
    }
    return worst;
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
    const Params p = read_params(argv[2], Need::bench);
    std::fprintf(stderr, "bench: loop model, parameter file %s (corner %s); figures are the model's\n",
                 p.file.c_str(), p.corner.c_str());
    Failed failed;
    transfer_runs(p, failed);
    if (failed.count) {
        std::fprintf(stderr, "bench: %d run(s) failed\n", failed.count);
        return 1;
    }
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
    // the five jitter runs and the relock run, side by side
    const Noise ns[5] = {quiet, ring, vprop, cp, all};
    const char* what[5] = {"noiseless (DAC and BB dither)", "ring alone", "vprop alone", "pump alone", "all sources"};
    double j[5] = {NAN, NAN, NAN, NAN, NAN}, relock = NAN;
    std::string relock_log;
    parallel(6, [&](int i) {
        if (i == 5)
            relock = relock_run(p, failed, &relock_log);
        else
            j[i] = jitter_run(p, op, ns[i], failed, what[i]);
    });
    std::fputs(relock_log.c_str(), stderr);
    const double j_dac = j[0], j_ring = j[1], j_vprop = j[2], j_cp = j[3], j_all = j[4];
    if (failed.count) {
        std::fprintf(stderr, "bench: %d run(s) failed\n", failed.count);
        return 1;
    }
    figure("relock_us", relock * 1e6);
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
