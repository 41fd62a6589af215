// logic_bench: the control logic's self-checking bench, its loops closed around the loop model
// with the parameters fitted at tt, ss and ff (tests/cases/model/params_CORNER.txt). Each case
// runs the Verilated luce_ctrl from reset through calibration and lock, disturbs it, and checks
// what the logic does; every check that fails is a miss, named on stderr, and a failure unless
// the committed list tests/cases/model/logic_misses.txt names it with its reason. Noiseless runs
// but for the E1 cases' two noise seeds; fixed seeds.
//
// Cases: cold starts; no band reaches (R4); targets between DAC codes (R1); the top band at ss
// (R4); a ratio change (R8); a frequency offset to a rail (S1); supply steps (B3); a temperature
// drift through a rail (B4); band steps with the loop closed, the band legs at 0, ±1 and ±3 σ of
// the 7 -> 8 step's mismatch, a drift to each rail and back and forth around the step (C4, E2),
// and one step with the table's entry set to the ring's true step (the transistor comparison's
// model figure); the first band step after calibration toward the rail nearer to the calibrated
// code, whose step calibration measures, and toward the far one (K11, K14: the figures
// first_step_near_ps and first_step_far_ps, the largest |phase error| over the legs and corners); small supply steps and DAC carries in lock at F = 9, noiseless and with two
// noise seeds, each supply case checking that the ring moved by the intended LSB (E1, C5, C7); a
// 35 mV step at ss losing lock within about 1100 cycles (C5); the reference stopping and coming
// back (C6); the worst DAC fold (B5); random starts.
//
// The design's bound on the phase error across a band step (held_phase_s): the preset is off by
// at most E LSB, E_NEW = 96 for a first-fill entry and E_LEARNED = 16 for a learned one (the lock
// detector's run limit at F = 2, 4 E + 32, is sized for it), and the proportional path holds E
// LSB of frequency error at φ(E) = E·LSB·T_ref/(kvp·Icp·(R + Rref)): in band 8 at the trim that
// calibration picks, 6.7 / 6.8 / 6.2 ps a LSB at tt / ss / ff, so φ(96) = 639 / 653 / 591 ps for a
// first-fill step and φ(16) = 107 / 109 / 99 ps for a learned one, plus the lock's own phase error
// before the step (up to 6 ps). Each band step's checks: no open cycle, lock kept with no band
// search or reach, the peak |phase error| within the bound of its entry (first fill or learned).
//
// stdout: `failures = N` (misses not on the list, and 1 when the bench could not run), `checks =
// N`, `listed_misses = N`, `first_step_near_ps = X` and `first_step_far_ps = X` (ps, when every
// case of the band-step group gave its step); `partial = 1` when --only ran one group of cases.
//   logic_bench [--params-dir DIR] [--dac-table FILE] [--misses FILE] [--only GROUP]
// Exit 0 when every case ran (whatever it found), 1 when one could not run, 2 on a bad option.
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <fstream>
#include <functional>
#include <memory>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

#include "luce/model.hpp"
#include "runs.hpp"

using namespace luce::model;

namespace {

// ---- limits and states --------------------------------------------------------------------------
constexpr double kLockSpec = 8e-6;     // lock time from reset and after a ratio change
constexpr double kRunMax = 30e-6;      // a run still not where it should be by then has hung
constexpr double kFirstWrite = 10e-9;  // after the logic's reset synchroniser
constexpr int kStSearch = 1, kStReach = 2, kStFail = 15;  // luce_seq's states (doc/registers.md)

// ---- the bench's ledger -------------------------------------------------------------------------
// A check that fails is a miss. A miss named in the committed list (tests/cases/model/
// logic_misses.txt: one `NAME reason` a line) is printed with its reason and not counted as a
// failure; any other miss is a failure. A listed name that did not miss is printed too.
struct Ledger {
    int checks = 0;
    std::vector<std::string> misses;
    std::vector<std::pair<std::string, std::string>> listed;  // name, reason
    void check(bool ok, const std::string& name, const std::string& detail) {
        ++checks;
        std::fprintf(stderr, "%s %s: %s\n", ok ? "ok  " : "MISS", name.c_str(), detail.c_str());
        if (!ok) misses.push_back(name);
    }
    const std::string* reason(const std::string& name) const {
        for (const auto& l : listed)
            if (l.first == name) return &l.second;
        return nullptr;
    }
};

// Reads the list of known misses; a line without a reason, a repeated name or a missing file
// can't run.
std::vector<std::pair<std::string, std::string>> read_listed(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + " is missing (the logic bench's list of known misses)");
    std::vector<std::pair<std::string, std::string>> out;
    int n = 0;
    for (std::string line; std::getline(in, line);) {
        ++n;
        const std::size_t a = line.find_first_not_of(" \t");
        if (a == std::string::npos || line[a] == '#') continue;
        const std::size_t b = line.find_first_of(" \t", a);
        const std::size_t c = b == std::string::npos ? b : line.find_first_not_of(" \t", b);
        if (c == std::string::npos)
            throw std::runtime_error(path + ":" + std::to_string(n) + ": a listed miss needs its reason");
        const std::string name = line.substr(a, b - a);
        for (const auto& l : out)
            if (l.first == name) throw std::runtime_error(path + ":" + std::to_string(n) + ": " + name + " listed twice");
        out.push_back({name, line.substr(c)});
    }
    return out;
}

std::string fmt(const char* f, double a = 0, double b = 0, double c = 0, double d = 0) {
    char buf[256];
    std::snprintf(buf, sizeof buf, f, a, b, c, d);
    return buf;
}

struct Corner {
    std::string name;
    Params p;
};

// ---- a recorded run -----------------------------------------------------------------------------
struct Trace {
    std::vector<Cycle> c;
    void add(const Cycle& x) { c.push_back(x); }
    // first cycle index at or after time t
    std::size_t at(double t) const {
        return std::lower_bound(c.begin(), c.end(), t, [](const Cycle& a, double v) { return a.t < v; }) - c.begin();
    }
    int lock_drops(std::size_t from) const {
        int n = 0;
        for (std::size_t k = std::max<std::size_t>(from, 1); k < c.size(); ++k) n += c[k - 1].lock && !c[k].lock;
        return n;
    }
    long longest_run(std::size_t from) const {  // of one StrongARM sign
        long run = 0, best = 0;
        for (std::size_t k = from; k < c.size(); ++k) {
            run = (k > from && c[k].bb == c[k - 1].bb) ? run + 1 : 1;
            best = std::max(best, run);
        }
        return best;
    }
    bool state_seen(int s, std::size_t from) const {
        for (std::size_t k = from; k < c.size(); ++k)
            if ((c[k].status & 15) == s) return true;
        return false;
    }
    bool cal_fail_seen(std::size_t from) const {
        for (std::size_t k = from; k < c.size(); ++k)
            if (c[k].cal_fail) return true;
        return false;
    }
    bool rail_seen(std::size_t from) const {
        for (std::size_t k = from; k < c.size(); ++k)
            if (c[k].status >> 7 & 1) return true;
        return false;
    }
    // time the lock flag last rose at or after index `from` (−1: it did not)
    double relock_time(std::size_t from) const {
        double t = -1;
        for (std::size_t k = std::max<std::size_t>(from, 1); k < c.size(); ++k)
            if (c[k].lock && !c[k - 1].lock) t = c[k].t;
        if (from < c.size() && c[from].lock && t < 0) t = c[from].t;
        return t;
    }
    double mean_acc(std::size_t from) const {
        double s = 0;
        for (std::size_t k = from; k < c.size(); ++k) s += c[k].acc / 256.0;
        return s / std::max<std::size_t>(1, c.size() - from);
    }
};

// Gear-downs (F = f_fine to f_lock on a long run in lock: the lock detector's coarse rising with
// the band unchanged) from index `from`.
int gear_downs(const Trace& tr, std::size_t from) {
    int n = 0;
    for (std::size_t k = std::max<std::size_t>(from, 1); k < tr.c.size(); ++k)
        n += !tr.c[k - 1].coarse && tr.c[k].coarse && tr.c[k].lock && tr.c[k].band == tr.c[k - 1].band;
    return n;
}
// F = f_fine (9 by default): locked, the gear shifted and not stepped down
bool at_fine(const Cycle& c) { return c.lock && c.gear && !c.coarse; }

std::unique_ptr<Loop> new_loop(const Params& p, double offset_hz = 0) {
    auto loop = std::make_unique<Loop>(p, Logic::ctrl);
    loop->watch_regs(true);
    loop->set_offset_hz(offset_hz);
    return loop;
}

// From reset to lock at `ratio`, recorded; then `hold` more seconds.
LockRun lock_up(Loop& loop, int ratio, Trace& tr, double hold = 0) {
    if (ratio != 16) loop.write_reg(kFirstWrite, kRatio, std::uint16_t(sel_of_ratio(ratio)));
    const LockRun r = run_to_lock(loop, kRunMax, false, [&](const Cycle& c) { tr.add(c); });
    if (r.locked && hold > 0) loop.run_until(loop.now() + hold, [&](const Cycle& c) { tr.add(c); });
    return r;
}

void run_for(Loop& loop, double dt, Trace& tr) {
    loop.run_until(loop.now() + dt, [&](const Cycle& c) { tr.add(c); });
}

// Where the loop settles at `ratio` without offset: band and the accumulator's mean code.
struct Point {
    bool locked = false;
    int band = 0;
    double acc = 0, lsb_hz = 0;
};
Point operating_point(const Params& p, int ratio, const DacTable* table = nullptr, double offset_hz = 0) {
    auto loop = new_loop(p, offset_hz);
    if (table) loop->set_dac_table(*table);
    Trace tr;
    Point pt;
    pt.locked = lock_up(*loop, ratio, tr, 3e-6).locked;
    if (!pt.locked) return pt;
    pt.band = tr.c.back().band;
    pt.acc = tr.mean_acc(tr.at(loop->now() - 1.6e-6));
    const int code = std::clamp(int(pt.acc), 0, kCodes - 2);
    const DacTable& t = table ? *table : p.dac_table;
    pt.lsb_hz = ring_hz(p, pt.band, t[code + 1]) - ring_hz(p, pt.band, t[code]);
    return pt;
}

// ---- cases ----------------------------------------------------------------------------------------

// Cold start: lock within the specification's 8 us, at the right ratio, and held for 10 us.
void cold_start(Ledger& lg, const Corner& k, int ratio) {
    const std::string name = "cold_start/" + k.name + "/" + std::to_string(ratio);
    auto loop = new_loop(k.p);
    Trace tr;
    const LockRun r = lock_up(*loop, ratio, tr, 10e-6);
    lg.check(r.locked && r.t_lock <= kLockSpec, name + "/lock_time",
             r.locked ? fmt("lock at %.3f us (band %.0f, trim %.0f)", r.t_lock * 1e6, r.last.band, r.last.trim)
                      : std::string(r.cal_fail ? "cal_fail" : "no lock in 30 us"));
    if (!r.locked) return;
    const std::size_t from = tr.at(r.t_lock);
    lg.check(tr.c.back().ratio == ratio && tr.lock_drops(from) == 0 && tr.c.back().lock, name + "/holds",
             fmt("divider at %.0f, %.0f loss(es) of lock in the 10 us after lock", tr.c.back().ratio, tr.lock_drops(from)));
}

// No band reaches the target: cal_fail, held (no restart loop), and a restart after the cause is
// gone locks (design review R4: never a hang).
void no_band(Ledger& lg, const Corner& k, bool too_slow) {
    const std::string name = std::string("no_band/") + k.name + (too_slow ? "/slow" : "/fast");
    const double target = 16 * k.p.f_ref_hz;
    const double off = too_slow ? target - k.p.ring_f255_hz[15] - 200e6 : target - k.p.ring_f0_hz[0] + 200e6;
    auto loop = new_loop(k.p, off);
    Trace tr;
    const LockRun r = lock_up(*loop, 16, tr);
    lg.check(r.cal_fail && !r.locked, name + "/cal_fail",
             r.cal_fail ? fmt("cal_fail at %.3f us (ring offset %.0f MHz)", tr.c.back().t * 1e6, off * 1e-6)
                        : std::string(r.locked ? "locked" : "neither lock nor cal_fail in 30 us: a hang"));
    if (!r.cal_fail) return;
    const std::size_t from = tr.c.size();
    run_for(*loop, 5e-6, tr);
    bool held = true;
    for (std::size_t i = from; i < tr.c.size(); ++i) held = held && tr.c[i].cal_fail && (tr.c[i].status & 15) == kStFail;
    lg.check(held, name + "/held", held ? "cal_fail and its state held 5 us" : "left cal_fail without a write");
    loop->set_offset_hz(0);
    const double t_w = loop->now();
    loop->write_reg(t_w, kCmd, 1);
    loop->run_until(t_w + 20e-9);  // the write, then cal_fail clears
    const LockRun again = run_to_lock(*loop, t_w + kRunMax, false);
    lg.check(again.locked && again.t_lock - t_w <= kLockSpec, name + "/restart",
             again.locked ? fmt("restart written, lock %.3f us later", (again.t_lock - t_w) * 1e6)
                          : std::string("no lock after the restart"));
}

// R1: a target `frac` LSB above a DAC code; lock is declared and never falsely lost. The ring's
// offset is found in up to three trial runs, so that the locked accumulator's mean (which carries
// the pump's and the PFD's constant correction) sits at code + frac of the band calibration picks.
void r1_target(Ledger& lg, const Corner& k, int ratio, double frac, double hold) {
    const std::string name = "r1/" + k.name + "/" + std::to_string(ratio) + fmt("/%.3f", frac);
    Point q = operating_point(k.p, ratio);
    double off = 0, want = 0;
    int band = -1;
    for (int trial = 0; trial < 4 && q.locked; ++trial) {
        if (q.band != band) band = q.band, want = std::floor(q.acc) + frac;
        if (trial > 0 && std::fabs(q.acc - want) < 0.02) break;
        off += (q.acc - want) * q.lsb_hz;  // acc above the wanted value: the ring is slow
        q = operating_point(k.p, ratio, nullptr, off);
    }
    if (!q.locked) {
        lg.check(false, name, "no operating point: a trial run did not lock");
        return;
    }
    auto loop = new_loop(k.p, off);
    Trace tr;
    const LockRun r = lock_up(*loop, ratio, tr, hold);
    if (!r.locked) {
        lg.check(false, name + "/lock", r.cal_fail ? "cal_fail" : "no lock in 30 us");
        return;
    }
    const std::size_t from = tr.at(r.t_lock);
    const double acc = tr.mean_acc(from);
    const long run = tr.longest_run(from);
    const std::string where = fmt("band %.0f, mean acc %.3f (wanted %.3f)", tr.c.back().band, acc, want);
    lg.check(r.t_lock <= kLockSpec, name + "/lock", fmt("lock_us = %.3f, ", r.t_lock * 1e6) + where);
    // a long run at F = 9 steps the gear down to F = 7 and is not a loss (design review C5, E1)
    const int downs = gear_downs(tr, from);
    lg.check(tr.lock_drops(from) == 0, name + "/no_false_loss",
             fmt("%.0f loss(es) in %.0f us after lock; longest run of one sign %.0f cycles; %.0f gear-down(s) to F = 7",
                 tr.lock_drops(from), hold * 1e6, double(run), downs));
}

// R4 at ss: only the top band reaches the target, at the top of its DAC range (5.10 GHz at 255).
void r4_top_band(Ledger& lg, const Corner& k) {
    const std::string name = "r4/" + k.name;
    const double off = 5.10e9 - k.p.ring_f255_hz[15];
    auto loop = new_loop(k.p, off);
    Trace tr;
    const LockRun r = lock_up(*loop, 16, tr, 2e-6);
    std::string counts;
    for (std::size_t i = 1; i < tr.c.size(); ++i)
        if (tr.c[i].count != tr.c[i - 1].count && (tr.c[i - 1].status & 15) <= kStReach)
            counts += fmt(" %.0f(band %.0f)", tr.c[i].count, tr.c[i - 1].band);
    const std::uint16_t reach = loop->read_reg(kReach);
    std::fprintf(stderr, "     r4: window counts%s; REACH c0 %d c255 %d\n", counts.c_str(), reach & 255, reach >> 8);
    lg.check(!r.cal_fail, name + "/no_cal_fail", r.cal_fail ? "cal_fail" : "no cal_fail");
    lg.check(r.locked && r.last.band == 15 && r.t_lock <= kLockSpec, name + "/band15_lock",
             r.locked ? fmt("lock at %.3f us in band %.0f, acc %.2f", r.t_lock * 1e6, r.last.band, r.last.acc / 256.0)
                      : std::string("no lock"));
}

// R8: lock at 16, write 12: lock drops at once and returns at the right count.
void r8_ratio_change(Ledger& lg, const Corner& k) {
    const std::string name = "r8/" + k.name;
    auto loop = new_loop(k.p);
    Trace tr;
    if (!lock_up(*loop, 16, tr, 2e-6).locked) {
        lg.check(false, name, "no lock at 16");
        return;
    }
    const double t_w = loop->now();
    loop->write_reg(t_w, kRatio, std::uint16_t(sel_of_ratio(12)));
    const std::size_t from = tr.c.size();
    run_for(*loop, 20e-6, tr);
    std::fprintf(stderr, "     r8 log (t from the write, us: state, lock, window count, DAC):\n");
    for (std::size_t i = from; i < tr.c.size(); ++i) {
        const Cycle& c = tr.c[i];
        const Cycle& b = tr.c[i - 1];
        if (c.count != b.count || (c.status & 15) != (b.status & 15) || c.lock != b.lock)
            std::fprintf(stderr, "       %7.3f: state %d, lock %d, count %d, dac %d\n", (c.t - t_w) * 1e6, c.status & 15,
                         c.lock, c.count, c.dac);
    }
    std::size_t drop = from;
    while (drop < tr.c.size() && tr.c[drop].lock) ++drop;
    lg.check(drop < tr.c.size() && tr.c[drop].t - t_w < 20e-9, name + "/lock_drops",
             drop < tr.c.size() ? fmt("lock low %.1f ns after the write", (tr.c[drop].t - t_w) * 1e9)
                                : std::string("lock never dropped"));
    const double t_back = tr.relock_time(drop);
    const Cycle& end = tr.c.back();
    lg.check(t_back > 0 && t_back - t_w <= kLockSpec && end.lock && end.ratio == 12 && std::abs(end.count - 64) <= 1,
             name + "/relock_at_12",
             t_back > 0 ? fmt("lock back %.3f us after the write, divider %.0f, window count %.0f", (t_back - t_w) * 1e6,
                              end.ratio, end.count)
                        : std::string("lock did not return in 20 us"));
}

// A supply step: `dv` at the corner's pushing, after lock at 16. Returns the trace from the step.
struct Disturbed {
    Point pt;
    Trace tr;
    std::size_t from = 0;
    double t0 = 0;
    bool ran = false;
};
Disturbed after_lock(const Params& p, const std::function<void(Loop&, double)>& disturb, double dt,
                     const DacTable* table = nullptr, double offset_hz = 0) {
    Disturbed d;
    auto loop = new_loop(p, offset_hz);
    if (table) loop->set_dac_table(*table);
    if (!lock_up(*loop, 16, d.tr, 3e-6).locked) return d;
    d.pt.band = d.tr.c.back().band;
    d.pt.acc = d.tr.mean_acc(d.tr.at(loop->now() - 1.6e-6));
    d.t0 = loop->now() + 10e-9;
    disturb(*loop, d.t0);
    d.from = d.tr.c.size();
    run_for(*loop, dt, d.tr);
    d.ran = true;
    return d;
}

// ---- what the new cases share: the ring's curves with the band legs, a drive, the phase bound ----

constexpr int kENew = 96, kELearned = 16;    // luce_lockdet's E_NEW and E_LEARNED (LSB)

// Mean frequency of the ring's own curve at band b with the accumulator at acc (the delta-sigma's
// two codes), the legs' mismatch e included.
double curve_hz(const Params& p, const LegArray& e, const DacTable& t, int band, double acc) {
    const int c = std::clamp(int(std::floor(acc)), 0, kCodes - 1), up = std::min(c + 1, kCodes - 1);
    const double frac = acc - c;
    auto f = [&](int code) { return ring_hz(p, band, t[code]) + band_leg_hz(p, e, band, t[code]); };
    return (1 - frac) * f(c) + frac * f(up);
}
double curve_hz(const Params& p, const LegArray& e, int band, double acc) { return curve_hz(p, e, p.dac_table, band, acc); }
double lsb_hz(const Params& p, const LegArray& e, int band) {  // the band's mean LSB
    return (curve_hz(p, e, band, 255) - curve_hz(p, e, band, 0)) / 255;
}
// The accumulator value at which band b's curve gives hz (extrapolated by the band's mean LSB
// outside 0..255.996).
double code_for(const Params& p, const LegArray& e, int band, double hz) {
    const double top = 255 + 255.0 / 256;
    if (hz <= curve_hz(p, e, band, 0)) return (hz - curve_hz(p, e, band, 0)) / lsb_hz(p, e, band);
    if (hz >= curve_hz(p, e, band, top)) return top + (hz - curve_hz(p, e, band, top)) / lsb_hz(p, e, band);
    double lo = 0, hi = top;
    for (int i = 0; i < 60; ++i) {
        const double m = 0.5 * (lo + hi);
        (curve_hz(p, e, band, m) < hz ? lo : hi) = m;
    }
    return 0.5 * (lo + hi);
}

// The band legs at n σ of the 7 -> 8 step. Band 8 switches leg 8 on and legs 1, 2, 4 off, so the
// step's error is Σ c_k·e_k band steps, c = (−1, −2, −4, +8), with σ_step = √Σ(c_k·σ_k)². The
// legs' most likely combination that puts the step at n·σ_step is e_k = n·c_k·σ_k²/σ_step: each
// leg at n·c_k·σ_k/σ_step of its own σ, in the sign pattern that makes the step worst (n > 0: the
// step larger, the overlap smaller; n < 0: the step smaller). Every leg at n of its own σ at once
// would put the step at 1.87·n σ_step.
LegArray legs_7to8(const Params& p, double n, double* sigma_step = nullptr) {
    const LegArray s = band_leg_sigma(p);
    const double c[kLegs] = {-1, -2, -4, 8};
    double v = 0;
    for (int k = 0; k < kLegs; ++k) v += c[k] * c[k] * s[k] * s[k];
    const double ss = std::sqrt(v);
    LegArray e{};
    for (int k = 0; k < kLegs; ++k) e[k] = n * c[k] * s[k] * s[k] / ss;
    if (sigma_step) *sigma_step = ss;  // in band steps (of current)
    return e;
}

// The ring's offset as the case drives it: a constant and ramps, as the loop's own sum.
struct Drive {
    struct R {
        double t0, t1, hz;
    };
    double c = 0;
    std::vector<R> r;
    double at(double t) const {
        double o = c;
        for (const auto& x : r) o += t >= x.t1 ? x.hz : t > x.t0 ? x.hz * (t - x.t0) / (x.t1 - x.t0) : 0;
        return o;
    }
    // a temperature ramp of the ring by hz (the loop's temperature_ramp at drift_hz_per_c)
    void temperature(Loop& l, double t0, double t1, double hz) {
        l.temperature_ramp(t0, t1, hz / l.params().drift_hz_per_c);
        r.push_back({t0, t1, hz});
    }
    void offset(Loop& l, double t0, double t1, double hz) {
        l.add_offset_ramp(t0, t1, hz);
        r.push_back({t0, t1, hz});
    }
};

// The design's bound on the phase error across a band step. The preset is off by at most E LSB
// (E_NEW = 64 for a first-fill entry, E_LEARNED = 16 for a learned one: luce_lockdet, whose run
// limit 4 E + 32 at F = 2 is sized for it). Until F = 2 has taken that up, the proportional path
// holds the frequency error: a pump pulse of width φ each reference cycle moves the ring by
// kvp·Icp·(R + Rref)·φ cycles (the RC's τ = 0.3 ns is short against T_ref), which balances the
// E·LSB·T_ref cycles that the error adds, so
//     φ(E) = E·LSB·T_ref / (kvp·Icp·(R + Rref))
// with LSB the new band's mean LSB (Hz), kvp the band's, Icp the trim's mean of up and dn (the
// figures: the bench's header). The bound adds the largest |phase error| of the 2 µs before the
// step (the lock's own limit cycle and the drift's lag).
double held_phase_s(const Params& p, int band, int trim, double e_lsb, double lsb) {
    const double icp = 0.5 * (p.icp_up_a[trim] + p.icp_dn_a[trim]);
    return e_lsb * lsb / p.f_ref_hz / (p.kvp_hz_per_v[band] * icp * (p.r_ohm + p.rref_ohm));
}

// A band step seen in a trace: the first cycle in the new band, and the table entry its preset used.
struct BandStep {
    std::size_t i = 0;
    int from = 0, to = 0;
    double tab = 0;
    bool learned = false;
};

// A watch that records cycles and band steps; the table is read as the band moves (it learns later).
Loop::Watch recorder(Loop& loop, Trace& tr, std::vector<BandStep>& steps) {
    return [&loop, &tr, &steps](const Cycle& c) {
        if (!tr.c.empty() && c.band != tr.c.back().band) {
            BandStep s;
            s.i = tr.c.size();
            s.from = tr.c.back().band;
            s.to = c.band;
            const int pair = std::min(s.from, s.to);
            if (pair >= 0 && pair < kBands - 1) {
                s.tab = loop.band_step(pair);
                s.learned = loop.band_step_learned(pair);
            }
            steps.push_back(s);
        }
        tr.add(c);
    };
}

struct StepFig {
    int open = 0;
    bool lock_kept = true, searched = false;
    double acc0 = 0, preset = 0, settled = 0, keep = 0, peak = 0, pre_peak = 0, bound = 0;
    long run = 0;
    int back = 0;  // cycles from the step until |phase error| stays within 5 ps
};

// The figures of one band step, over the cycles [s.i − 2 µs, end): `g` is the frequency that the
// ring's curve must give at time t (the target minus the drive).
StepFig step_figures(const Trace& tr, const BandStep& s, const Params& p, const LegArray& e,
                     const std::function<double(double)>& g, std::size_t end) {
    StepFig f;
    const double t_s = tr.c[s.i].t;
    end = std::min(end, tr.c.size());
    const std::size_t pre = tr.at(t_s - 2e-6), from = tr.at(t_s - 0.2e-6);
    for (std::size_t k = pre; k < end; ++k) {
        const Cycle& c = tr.c[k];
        f.open += c.open;
        if (k >= from) f.lock_kept = f.lock_kept && c.lock;
        const int st = c.status & 15;
        f.searched = f.searched || st == kStSearch || st == kStReach;
        if (std::isnan(c.err_s)) continue;
        if (k + 16 < s.i) f.pre_peak = std::max(f.pre_peak, std::fabs(c.err_s));  // before the rail's 16 cycles
        else f.peak = std::max(f.peak, std::fabs(c.err_s));
        if (k >= s.i && std::fabs(c.err_s) > 5e-12) f.back = int(k - s.i + 1);
    }
    f.preset = tr.c[s.i].acc / 256.0;
    // the preset that keeps the frequency: the new band's code for the old band's accumulator
    f.acc0 = tr.c[s.i - 1].acc / 256.0;
    f.keep = code_for(p, e, s.to, curve_hz(p, e, s.from, f.acc0));
    // settled: the loop's mean accumulator 5-7 µs after the step, moved back to the step's time
    // along the new band's curve (the drive moves on meanwhile)
    const std::size_t a = tr.at(t_s + 5e-6), b = std::min(tr.at(t_s + 7e-6), end);
    double sum = 0;
    for (std::size_t k = a; k < b; ++k) sum += tr.c[k].acc / 256.0;
    const double t_mid = b > a ? 0.5 * (tr.c[a].t + tr.c[b - 1].t) : t_s;
    f.settled = b > a ? sum / double(b - a) - (code_for(p, e, s.to, g(t_mid)) - code_for(p, e, s.to, g(t_s))) : NAN;
    long run = 0;
    for (std::size_t k = s.i; k < end; ++k) {
        run = (k > s.i && tr.c[k].bb == tr.c[k - 1].bb) ? run + 1 : 1;
        f.run = std::max(f.run, run);
    }
    f.bound = held_phase_s(p, s.to, tr.c[s.i].trim, s.learned ? kELearned : kENew, lsb_hz(p, e, s.to)) + f.pre_peak;
    return f;
}

// Prints a step's figures and checks them: the loop never opened, lock held from the step on, no
// band search or reach, one band, and the phase within the design's bound.
void check_step(Ledger& lg, const std::string& name, const BandStep& s, const StepFig& f, double entry_after) {
    const double err = f.preset - f.settled;
    std::fprintf(stderr,
                 "     %s: band %d -> %d at acc %.2f; preset %.2f from the %s entry %.2f LSB (frequency-keeping "
                 "preset %.2f: true step %.2f LSB); settled %.2f: preset error %+.2f LSB; longest run %ld; peak "
                 "|phase error| %.1f ps (bound %.1f ps; %.1f ps before the step); within 5 ps %d cycles after the "
                 "step; open cycles %d; lock %s; the entry then reads %.2f LSB\n",
                 name.c_str(), s.from, s.to, f.acc0, f.preset, s.learned ? "learned" : "first-fill", s.tab, f.keep,
                 std::fabs(f.acc0 - f.keep), f.settled, err, f.run, f.peak * 1e12, f.bound * 1e12, f.pre_peak * 1e12,
                 f.back, f.open, f.lock_kept ? "kept" : "LOST", entry_after);
    lg.check(f.open == 0, name + "/open", fmt("%.0f open cycles", f.open));
    lg.check(f.lock_kept && !f.searched && std::abs(s.to - s.from) == 1, name + "/lock_kept",
             fmt("band %.0f -> %.0f, lock ", s.from, s.to) + (f.lock_kept ? "kept" : "lost") +
                 (f.searched ? ", a band search or reach" : ", no band search or reach"));
    lg.check(f.peak <= f.bound, name + "/phase_bound",
             fmt("peak |phase error| %.1f ps, bound %.1f ps, preset error %+.2f LSB, ", f.peak * 1e12, f.bound * 1e12, err) +
                 (s.learned ? "learned entry" : "first-fill entry"));
}

// ---- C4, E2: band steps with the loop closed ------------------------------------------------------
constexpr double kDriftLsbPerUs = 0.4;  // the drift's rate: F = 9 (0.61 LSB/us) follows it in lock

// A loop locked in `band` at accumulator `code`, the legs at e: the ring's offset puts the 5 GHz
// target there (calibration's search keeps the highest band whose DAC-128 count is not too fast,
// so `code` lies in the band's upper half: 160 or 170 here, 40-50 LSB from the neighbours' 128).
struct Placed {
    std::unique_ptr<Loop> loop;
    Trace tr;
    std::vector<BandStep> steps;
    Drive d;
    double target = 0;
    bool ok = false;
    std::string why;
};
void place(Placed& pl, const Params& p, const LegArray& e, int band, double code, const Noise& nz = {},
           bool any_band = false) {
    pl.target = 16 * p.f_ref_hz;
    pl.d.c = pl.target - curve_hz(p, e, band, code);
    pl.loop = std::make_unique<Loop>(p, Logic::ctrl, nz);
    pl.loop->watch_regs(true);
    pl.loop->set_offset_hz(pl.d.c);
    pl.loop->set_band_legs(e);
    const LockRun r = run_to_lock(*pl.loop, kRunMax, false, recorder(*pl.loop, pl.tr, pl.steps));
    if (!r.locked) {
        pl.why = r.cal_fail ? "cal_fail" : "no lock in 30 us";
        return;
    }
    pl.loop->run_until(pl.loop->now() + 3e-6, recorder(*pl.loop, pl.tr, pl.steps));
    pl.steps.clear();
    if ((pl.tr.c.back().band != band && !any_band) || !pl.tr.c.back().lock) {
        pl.why = fmt("calibration chose band %.0f (lock %.0f), not band %.0f", pl.tr.c.back().band, pl.tr.c.back().lock, band);
        return;
    }
    pl.ok = true;
}

// The 7 -> 8 step at band 7's top rail, LSB of band 8 (the overlap is 255.996 minus it).
double step_7to8(const Params& p, const LegArray& e) {
    return 255.996 - code_for(p, e, 8, curve_hz(p, e, 7, 255.996));
}
std::string legs_text(const Params& p, double n, const LegArray& e) {
    double ss = 0;
    legs_7to8(p, n, &ss);
    const LegArray sg = band_leg_sigma(p);
    const double nom = step_7to8(p, LegArray{}), step = step_7to8(p, e);
    return fmt("legs at %+.0f sigma of the 7 -> 8 step (sigma %.1f LSB): errors leg 1 %+.2f %%, leg 2 %+.2f %%, ", n,
               ss * nom, e[0] * 100, e[1] * 100) +
           fmt("leg 4 %+.2f %%, leg 8 %+.2f %% ", e[2] * 100, e[3] * 100) +
           fmt("(sigma %.2f, %.2f, %.2f, %.2f %%); ", sg[0] * 100, sg[1] * 100, sg[2] * 100, sg[3] * 100) +
           fmt("the 7 -> 8 step %.1f LSB (nominal %.1f), overlap %.1f LSB", step, nom, 255.996 - step);
}

// The first closed-loop band step after calibration (design review K11, K14): the largest |phase
// error| over the cases whose drift goes toward the rail nearer to the calibrated code (the
// direction whose step calibration measures) and over those toward the far rail (learned in
// service; printed beside it), with the case that gave each. A case that gave no step leaves its
// figure unknown: the figure is then not printed and the bench cannot run.
struct FirstStep {
    double peak[2] = {0, 0};  // [0] toward the nearer rail, [1] the far one
    std::string worst[2];
    int cases[2] = {0, 0}, missing[2] = {0, 0};
    void add(bool near, const std::string& name, bool got, double pk) {
        const int i = near ? 0 : 1;
        ++cases[i];
        if (!got) {
            ++missing[i];
            return;
        }
        if (pk >= peak[i]) peak[i] = pk, worst[i] = name;
    }
};
FirstStep first_step;

// The figure's own check: the worst case whichever order the cases come in, its name, a case with
// no step counted as missing, a side with no case left empty.
void first_step_selftest(Ledger& lg) {
    FirstStep a, b, c;
    a.add(true, "x", true, 10e-12), a.add(true, "y", true, 20e-12);
    b.add(true, "y", true, 20e-12), b.add(true, "x", true, 10e-12);
    c.add(false, "x", true, 10e-12), c.add(false, "y", false, 0);
    const bool ok = a.peak[0] == 20e-12 && a.worst[0] == "y" && b.peak[0] == 20e-12 && b.worst[0] == "y" &&
                    a.cases[1] == 0 && c.missing[1] == 1 && c.cases[1] == 2 && c.peak[1] == 10e-12;
    lg.check(ok, "selftest/first_step", "the first step's figure: worst of 10 and 20 ps in both orders, a case without a step");
}

// (a) A temperature drift at the corner's drift_hz_per_c to a rail, up (band 7 -> 8) or down
// (band 8 -> 7), 10 LSB past it at 0.4 LSB/us, then 15 us more. The loop is placed in band 7 at
// code 160 going up (toward the nearer rail), in band 8 at 170 going down (toward the far one),
// or, with `near_top7`, the target put at band 7's code 250 and calibration left to choose: band
// 7, or band 8 when the reach steps up to it, and the drift goes toward the rail nearer to the
// calibrated code (across the 7 -> 8 step from band 7, or from band 8 below mid-code).
void bs_drift(Ledger& lg, const Corner& k, double n, bool up, bool near_top7 = false) {
    const std::string name = "bs/" + k.name + fmt("/%+.0fs/", n) + (near_top7 ? "near" : up ? "up" : "down");
    const Params& p = k.p;
    const LegArray e = legs_7to8(p, n);
    int band = up ? 7 : 8;
    const double code = near_top7 ? 250 : up ? 160 : 170;
    bool near = (code >= 128) == up;
    Placed pl;
    place(pl, p, e, near_top7 ? 7 : band, code, {}, near_top7);
    if (near_top7 && pl.ok) {
        band = pl.tr.c.back().band;
        up = pl.tr.mean_acc(pl.tr.at(pl.loop->now() - 1e-6)) >= 128;
        near = true;
    }
    if (!pl.ok) {
        lg.check(false, name, "no lock to start from: " + pl.why);
        first_step.add(near, name, false, 0);
        return;
    }
    Loop& loop = *pl.loop;
    const double lsb = lsb_hz(p, e, band);
    const double acc = pl.tr.mean_acc(pl.tr.at(loop.now() - 1e-6));
    const double total = (up ? 255.996 - acc : acc) + 10;
    const double span = total / (kDriftLsbPerUs * 1e6);
    const double t0 = loop.now() + 10e-9;
    const double hz = (up ? -1 : 1) * total * lsb;  // a slower ring moves the accumulator up
    pl.d.temperature(loop, t0, t0 + span, hz);
    std::fprintf(stderr, "     %s: %s; drift %+.3f C/us (%.2f LSB/C, %.2f LSB/us) from acc %.2f in band %d\n",
                 name.c_str(), legs_text(p, n, e).c_str(), hz / p.drift_hz_per_c / (span * 1e6),
                 p.drift_hz_per_c / lsb, kDriftLsbPerUs, acc, band);
    const std::size_t from = pl.tr.c.size();
    loop.run_until(t0 + span + 15e-6, recorder(loop, pl.tr, pl.steps));
    int opened = 0;
    for (std::size_t i = from; i < pl.tr.c.size(); ++i) opened += pl.tr.c[i].open;
    if (pl.steps.size() != 1) {
        lg.check(false, name + "/one_step", fmt("%.0f band steps (one expected), %.0f open cycles", double(pl.steps.size()), opened));
        if (pl.steps.empty()) {
            first_step.add(near, name, false, 0);
            return;
        }
    }
    const BandStep& s = pl.steps[0];
    auto g = [&](double t) { return pl.target - pl.d.at(t); };
    const StepFig f = step_figures(pl.tr, s, p, e, g, pl.tr.c.size());
    check_step(lg, name, s, f, loop.band_step(std::min(s.from, s.to)));
    first_step.add(near, name, std::abs(s.to - s.from) == 1 && s.to - s.from == (up ? 1 : -1), f.peak);
}

// (b) Back and forth around the 7 -> 8 step: up to 5 LSB past band 7's top (a first-fill step
// up), down to 5 LSB under band 8's bottom (overlap + 10 LSB: a learned step down), up again (a
// learned step up), at 0.4 LSB/us, then 15 us more.
void bs_back_forth(Ledger& lg, const Corner& k, double n) {
    const std::string name = "bs/" + k.name + fmt("/%+.0fs/back_forth", n);
    const Params& p = k.p;
    const LegArray e = legs_7to8(p, n);
    Placed pl;
    place(pl, p, e, 7, 160);
    if (!pl.ok) {
        lg.check(false, name, "no lock to start from: " + pl.why);
        return;
    }
    Loop& loop = *pl.loop;
    const double l7 = lsb_hz(p, e, 7), l8 = lsb_hz(p, e, 8);
    const double g0 = pl.target - pl.d.c;
    const double top7 = curve_hz(p, e, 7, 255.996) + 5 * l7, bot8 = curve_hz(p, e, 8, 0) - 5 * l8;
    const double overlap = 255.996 - step_7to8(p, e);
    const double rate = kDriftLsbPerUs * 1e6 * l7;  // Hz/s
    double t = loop.now() + 10e-9;
    const double g_at[3] = {top7, bot8, top7};
    double g_prev = g0;
    for (double gi : g_at) {
        const double span = std::fabs(gi - g_prev) / rate;
        pl.d.temperature(loop, t, t + span, -(gi - g_prev));  // the ring's curve must rise by gi − g_prev
        t += span;
        g_prev = gi;
    }
    std::fprintf(stderr, "     %s: %s; drift +-%.1f LSB (overlap %.1f + 5 each side) at %.2f LSB/us from acc %.2f in band 7\n",
                 name.c_str(), legs_text(p, n, e).c_str(), overlap + 10, overlap, kDriftLsbPerUs,
                 pl.tr.mean_acc(pl.tr.at(loop.now() - 1e-6)));
    loop.run_until(t + 15e-6, recorder(loop, pl.tr, pl.steps));
    lg.check(pl.steps.size() == 3, name + "/three_steps",
             fmt("%.0f band steps (up, down, up expected)", double(pl.steps.size())));
    auto g = [&](double tt) { return pl.target - pl.d.at(tt); };
    for (std::size_t i = 0; i < pl.steps.size() && i < 3; ++i) {
        const BandStep& s = pl.steps[i];
        const std::size_t end = i + 1 < pl.steps.size() ? pl.steps[i + 1].i - std::size_t(2e-6 * p.f_ref_hz) : pl.tr.c.size();
        const StepFig f = step_figures(pl.tr, s, p, e, g, end);
        // the entry after this step: what the next step used, or the table at the end
        check_step(lg, name + "/" + std::to_string(i + 1) + (s.to > s.from ? "_up" : "_down"), s, f,
                   i + 1 < pl.steps.size() ? pl.steps[i + 1].tab : loop.band_step(std::min(s.from, s.to)));
    }
}

// The transistor comparison's model figure: tt, legs nominal, locked high in band 9 (acc 200), the
// table's entry for 9 -> 10 set to the ring's true step at the rail (as if learned), one step up on
// a 0.4 LSB/us drift: the largest |phase error| and the cycles back within 5 ps.
void bs_true_step(Ledger& lg, const Corner& k) {
    const std::string name = "bs/" + k.name + "/true_step";
    const Params& p = k.p;
    const LegArray e{};
    Placed pl;
    place(pl, p, e, 9, 200);
    if (!pl.ok) {
        lg.check(false, name, "no lock to start from: " + pl.why);
        return;
    }
    Loop& loop = *pl.loop;
    const double rail = 255 + 255.0 / 256;
    const double step = rail - code_for(p, e, 10, curve_hz(p, e, 9, rail));
    loop.set_band_step(9, step, true);
    const double lsb = lsb_hz(p, e, 9);
    const double acc = pl.tr.mean_acc(pl.tr.at(loop.now() - 1e-6));
    const double total = rail - acc + 10, span = total / (kDriftLsbPerUs * 1e6), t0 = loop.now() + 10e-9;
    pl.d.temperature(loop, t0, t0 + span, -total * lsb);
    std::fprintf(stderr, "     %s: entry 9 set to %.3f LSB (the ring's step at the rail), learned; drift %.2f LSB/us from acc %.2f\n",
                 name.c_str(), loop.band_step(9), kDriftLsbPerUs, acc);
    loop.run_until(t0 + span + 15e-6, recorder(loop, pl.tr, pl.steps));
    if (pl.steps.size() != 1) {
        lg.check(false, name + "/one_step", fmt("%.0f band steps (one expected)", double(pl.steps.size())));
        if (pl.steps.empty()) return;
    }
    auto g = [&](double t) { return pl.target - pl.d.at(t); };
    const StepFig f = step_figures(pl.tr, pl.steps[0], p, e, g, pl.tr.c.size());
    check_step(lg, name, pl.steps[0], f, loop.band_step(9));
}

// ---- E1, C5, C7: in lock at F = f_fine = 9 ---------------------------------------------------------

Noise noise_of(unsigned seed) {  // seed 0: noiseless; else the ring's, vprop's and the pump's noise
    Noise nz;
    nz.ring = nz.vprop = nz.cp = seed != 0;
    nz.seed = seed;
    return nz;
}
std::string noise_name(unsigned seed) { return seed ? "seed" + std::to_string(seed) : std::string("quiet"); }

// Mean of the accumulator over [t0, t1) and the standard error of that mean from ten batches.
std::pair<double, double> acc_mean(const Trace& tr, double t0, double t1) {
    const std::size_t a = tr.at(t0), b = tr.at(t1), n = (b - a) / 10;
    double m = 0, v = 0;
    for (int j = 0; j < 10; ++j) {
        double s = 0;
        for (std::size_t k = a + j * n; k < a + (j + 1) * n; ++k) s += tr.c[k].acc / 256.0;
        s /= double(n);
        m += s / 10;
        v += s * s / 10;
    }
    return {m, std::sqrt(std::max(0.0, v - m * m) / 9)};
}

// C7: the LSB that the ring moved, from the loop's settled accumulator before and after (the
// curve's frequency, so across a band step too), against the intended push_hz_per_v·dv. A case
// whose step moves the ring by less (or more) than intended, beyond 20 % and four standard errors
// of the two means, fails.
void check_moved(Ledger& lg, const std::string& name, const Params& p, double dv, int band0,
                 std::pair<double, double> before, int band1, std::pair<double, double> after) {
    const LegArray e{};
    const double lsb = lsb_hz(p, e, band0);
    const double intended = p.push_hz_per_v * dv / lsb;  // the ring faster by this: the curve must fall as much
    const double moved = -(curve_hz(p, e, band1, after.first) - curve_hz(p, e, band0, before.first)) / lsb;
    const double tol = 0.2 * std::fabs(intended) + 4 * std::hypot(before.second, after.second);
    lg.check(std::fabs(moved - intended) <= tol, name + "/ring_moved",
             fmt("intended %+.3f LSB (%+.3f MHz), moved %+.3f LSB (tolerance %.3f)", intended, p.push_hz_per_v * dv * 1e-6,
                 moved, tol));
}

double peak_phase(const Trace& tr, std::size_t from) {
    double pk = 0;
    for (std::size_t k = from; k < tr.c.size(); ++k)
        if (!std::isnan(tr.c[k].err_s)) pk = std::max(pk, std::fabs(tr.c[k].err_s));
    return pk;
}

// E1: a supply step of dv in lock at F = 9: lock kept, the ring moved by the intended LSB.
void e1_supply(Ledger& lg, const Corner& k, double dv, unsigned seed) {
    const std::string name = "e1/" + k.name + "/" + noise_name(seed) + fmt("/%+.1fmV", dv * 1e3);
    Loop loop(k.p, Logic::ctrl, noise_of(seed));
    loop.watch_regs(true);
    Trace tr;
    if (!lock_up(loop, 16, tr, 12e-6).locked) {
        lg.check(false, name, "no lock before the step");
        return;
    }
    const double t0 = loop.now() + 10e-9;
    const int band0 = tr.c.back().band;
    const bool fine = at_fine(tr.c.back());
    const auto before = acc_mean(tr, t0 - 10e-6, t0);
    const std::size_t from = tr.c.size();
    loop.supply_step(t0, dv);
    run_for(loop, 40e-6, tr);
    const auto after = acc_mean(tr, t0 + 25e-6, t0 + 40e-6);
    const int drops = tr.lock_drops(from);
    lg.check(drops == 0 && tr.c.back().lock && fine, name + "/keeps_lock",
             fmt("at F = f_fine before the step %.0f; %.0f loss(es); %.0f gear-down(s) to F = 7; ", fine, drops, gear_downs(tr, from)) +
                 fmt("longest run %.0f; peak |phase error| %.1f ps", double(tr.longest_run(from)), peak_phase(tr, from) * 1e12));
    check_moved(lg, name, k.p, dv, band0, before, tr.c.back().band, after);
}

// The offset that puts the ring's accumulator at `acc` in the band that the search then keeps: the
// offset for `band`, and if the search keeps another band b' with it, the offset for b' (at most
// three tries). `band` returns the band kept, or -1 when no try kept its own band.
double place(const Params& p, const DacTable& t, int start_band, double acc, int& band) {
    band = start_band;
    for (int tries = 0; tries < 3; ++tries) {
        const double off = 16 * p.f_ref_hz - ring_mean_hz(p, t, band, acc);
        const Point q = operating_point(p, 16, &t, off);
        if (!q.locked) break;
        if (q.band == band) return off;
        band = q.band;
    }
    band = -1;
    return 0;
}

// E1: a DAC carry of `carry` LSB (the step of a segment boundary, 16K − 1 -> 16K, set in the table)
// drifted through at 0.05 LSB/us in lock at F = 9: lock kept.
void e1_carry(Ledger& lg, const Corner& k, double carry, unsigned seed) {
    const std::string name = "e1/" + k.name + "/" + noise_name(seed) + fmt("/carry%+.1f", carry);
    const Point pt = operating_point(k.p, 16);
    if (!pt.locked) {
        lg.check(false, name, "no operating point");
        return;
    }
    DacTable t = k.p.dac_table;
    // the segment carry c -> c + 1 (c = 16K - 1, K = 1..15) just above the operating point, or the
    // last one, 239 -> 240, where the operating point lies above it (the search can leave the
    // loop anywhere from mid-code to the band's top)
    const int c = std::min(16 * int(std::ceil((pt.acc + 2) / 16)) - 1, 239);
    const double mean_step = (t[255] - t[0]) / 255, delta = carry * mean_step - (t[c + 1] - t[c]);
    for (int j = c + 1; j < kCodes; ++j) t[j] += delta;
    int band = 0;
    const double off = place(k.p, t, pt.band, c - 1.5, band);
    if (band < 0) {
        lg.check(false, name, "no band that the search keeps with the loop below the carry");
        return;
    }
    const double lsb = ring_hz(k.p, band, t[255]) / 255 - ring_hz(k.p, band, t[0]) / 255;
    Loop loop(k.p, Logic::ctrl, noise_of(seed));
    loop.watch_regs(true);
    loop.set_dac_table(t);
    loop.set_offset_hz(off);
    Trace tr;
    if (!lock_up(loop, 16, tr, 5e-6).locked || tr.c.back().band != band) {
        lg.check(false, name, "no lock below the carry in the operating band");
        return;
    }
    const double t0 = loop.now() + 10e-9, span = 4 / 0.05e6;
    const std::size_t from = tr.c.size();
    loop.add_offset_ramp(t0, t0 + span, -4 * lsb);  // the accumulator climbs 4 LSB, through the carry
    run_for(loop, span + 10e-6, tr);
    int lo = 255, hi = 0;
    for (std::size_t i = from; i < tr.c.size(); ++i) lo = std::min(lo, tr.c[i].acc >> 8), hi = std::max(hi, tr.c[i].acc >> 8);
    const int drops = tr.lock_drops(from);
    lg.check(drops == 0 && tr.c.back().lock && lo <= c && hi > c, name + "/keeps_lock",
             fmt("carry %.0f -> %.0f at %+.2f LSB; accumulator %.0f", c, c + 1, carry, lo) +
                 fmt("..%.0f; %.0f loss(es), %.0f gear-down(s); ", hi, drops, gear_downs(tr, from)) +
                 fmt("longest run %.0f; peak |phase error| %.1f ps", double(tr.longest_run(from)), peak_phase(tr, from) * 1e12));
}

// C5: a 35 mV supply step at ss (about 52 LSB) loses lock within 2 x 545 cycles (F = 9 for 544,
// then F = 7 for 544), about 1100; the ring moved by the intended LSB (C7).
void c5_loss(Ledger& lg, const Corner& k, double dv) {
    const std::string name = "c5/" + k.name + fmt("/%+.0fmV", dv * 1e3);
    Disturbed d = after_lock(k.p, [&](Loop& l, double t) { l.supply_step(t, dv); }, 20e-6);
    if (!d.ran) {
        lg.check(false, name, "no lock before the step");
        return;
    }
    const Cycle& end = d.tr.c.back();
    check_moved(lg, name, k.p, dv, d.pt.band, acc_mean(d.tr, d.t0 - 1.6e-6, d.t0), end.band,
                acc_mean(d.tr, end.t - 5e-6, end.t));
    std::size_t i = d.from;
    while (i < d.tr.c.size() && d.tr.c[i].lock) ++i;
    const double cycles = i < d.tr.c.size() ? (d.tr.c[i].t - d.t0) * k.p.f_ref_hz : -1;
    lg.check(cycles > 0 && cycles <= 1100, name + "/loss_cycles",
             fmt("%+.1f MHz (%.1f LSB): lock low %.0f cycles after the step", k.p.push_hz_per_v * dv * 1e-6,
                 k.p.push_hz_per_v * std::fabs(dv) / lsb_hz(k.p, LegArray{}, d.pt.band), cycles));
}

// ---- C6: the reference stops and returns ----------------------------------------------------------
// After lock, ref stops: lock low within 20 ns of its last edge (the watchdog, in fb's domain);
// 3 us later ref returns: calibration restarts, lock returns within 8 us, STATUS.ref_lost reads 1;
// a write to CMD clears it (and restarts, and lock returns).
void c6_ref_stop(Ledger& lg, const Corner& k) {
    const std::string name = "c6/" + k.name;
    auto loop = new_loop(k.p);
    Trace tr;
    if (!lock_up(*loop, 16, tr, 2e-6).locked) {
        lg.check(false, name, "no lock before the stop");
        return;
    }
    loop->run_cycles(1, [&](const Cycle& c) { tr.add(c); });  // now: a falling edge of ref
    const double t_last = tr.c.back().t, t_s = loop->now() + 1e-12, t_r = t_s + 3e-6;
    loop->ref_stop(t_s, t_r);
    loop->run_until(t_s + 100e-9);
    const double fell = loop->lock_fell_at() - t_last;
    lg.check(!loop->lock_out() && loop->lock_fell_at() > t_last && fell <= 20e-9, name + "/lock_low",
             loop->lock_fell_at() > t_last ? fmt("lock low %.2f ns after ref's last rising edge", fell * 1e9)
                                           : std::string("lock still high 100 ns after ref stopped"));
    loop->run_until(t_r - 1e-9);
    const bool low_held = !loop->lock_out();
    const std::size_t from = tr.c.size();
    run_for(*loop, 15e-6, tr);
    const double t_back = tr.relock_time(from);
    const std::uint16_t st = loop->read_reg(kStatus);
    lg.check(low_held && tr.state_seen(kStSearch, from) && t_back > 0 && t_back - t_r <= kLockSpec && tr.c.back().lock,
             name + "/relock",
             fmt("lock low through the stop %.0f; calibration restarted %.0f; ", low_held, tr.state_seen(kStSearch, from)) +
                 (t_back > 0 ? fmt("lock back %.3f us after ref returned", (t_back - t_r) * 1e6) : std::string("no lock")));
    char hex[32];
    std::snprintf(hex, sizeof hex, "STATUS 0x%03x: ", unsigned(st));
    lg.check(st >> 9 & 1, name + "/ref_lost", hex + fmt("ref_lost %.0f after relock", st >> 9 & 1));
    const double t_w = loop->now();
    loop->write_reg(t_w, kCmd, 1);
    const std::size_t w = tr.c.size();
    run_for(*loop, 10e-6, tr);
    const std::uint16_t st2 = loop->read_reg(kStatus);
    lg.check(!(st2 >> 9 & 1) && tr.relock_time(w) > 0 && tr.c.back().lock, name + "/ref_lost_cleared",
             fmt("after a write to CMD: ref_lost %.0f, lock %.0f", st2 >> 9 & 1, tr.c.back().lock));
}

// B3: supply steps of ±5 and ±35 mV at the corner's pushing, after lock at 16. A long run at
// F = 9 now steps the gear down to F = 7 instead of dropping lock (design review C5, E1), and F = 7's
// run limit of 544 cycles then lets the accumulator travel about 4.3 LSB more (1.06 LSB at F = 9
// first): a step of at most 4 LSB keeps lock (5 mV at tt and ff); a larger one (5 mV at ss: 7.5
// LSB; 35 mV everywhere) loses it within 2 x 545 cycles and regains it without a band search. A
// rail reached while lock is low may step the band by the open loop's reach (64 cycles at a rail);
// while locked the band steps with the loop closed. And the ring moved by the intended LSB (C7).
void b3_supply(Ledger& lg, const Corner& k, double dv) {
    const std::string name = "b3/" + k.name + fmt("/%+.0fmV", dv * 1e3);
    Disturbed d = after_lock(k.p, [&](Loop& l, double t) { l.supply_step(t, dv); }, 20e-6);
    if (!d.ran) {
        lg.check(false, name, "no lock before the step");
        return;
    }
    const Cycle& end = d.tr.c.back();
    const int drops = d.tr.lock_drops(d.from);
    const double t_back = d.tr.relock_time(d.from);
    const bool rail = d.tr.rail_seen(d.from);
    const double intended = std::fabs(k.p.push_hz_per_v * dv) / lsb_hz(k.p, LegArray{}, d.pt.band);
    lg.check(end.lock && !d.tr.cal_fail_seen(d.from), name + "/lock_regained",
             fmt("%.1f MHz (%.1f LSB); %.0f loss(es), lock at the end %.0f", k.p.push_hz_per_v * dv * 1e-6, intended, drops,
                 end.lock) +
                 (drops ? fmt(", back %.3f us after the step", (t_back - d.t0) * 1e6) : std::string()));
    if (intended <= 4)
        lg.check(drops == 0, name + "/keeps_lock",
                 fmt("%.1f LSB: %.0f loss(es), %.0f gear-down(s) to F = 7", intended, drops, gear_downs(d.tr, d.from)));
    lg.check(!d.tr.state_seen(kStSearch, d.from) && (rail || !d.tr.state_seen(kStReach, d.from)), name + "/no_recalibration",
             rail ? "a rail was reached (band step allowed, no band search)" : "no band search or reach after the step");
    check_moved(lg, name, k.p, dv, d.pt.band, acc_mean(d.tr, d.t0 - 1.6e-6, d.t0), end.band,
                acc_mean(d.tr, end.t - 5e-6, end.t));
}

// S1: the ring driven to the nearer rail by a frequency offset (design review C7: an offset, not a
// supply step of many volts), 20 LSB past it at 1 LSB/us. Locked at the rail, the band steps one
// toward it with the loop closed (C4): lock kept, no band search or reach, no open cycle.
void s1_rail(Ledger& lg, const Corner& k) {
    const std::string name = "s1/" + k.name;
    const Point pt = operating_point(k.p, 16);
    if (!pt.locked) {
        lg.check(false, name, "no lock before the ramp");
        return;
    }
    const bool low = pt.acc < 128;
    const double lsb_n = (low ? pt.acc : 255 - pt.acc) + 20, span = lsb_n / 1e6;
    const double hz = lsb_n * lsb_hz(k.p, LegArray{}, pt.band) * (low ? 1 : -1);  // a faster ring: the accumulator falls
    std::fprintf(stderr, "     s1: %s rail, ring offset %+.0f MHz over %.1f us from acc %.1f\n", low ? "low" : "high",
                 hz * 1e-6, span * 1e6, pt.acc);
    Disturbed d = after_lock(k.p, [&](Loop& l, double t) { l.add_offset_ramp(t, t + span, hz); }, span + 15e-6);
    if (!d.ran) {
        lg.check(false, name, "no lock before the ramp");
        return;
    }
    const Cycle& end = d.tr.c.back();
    int open = 0;
    for (std::size_t i = d.from; i < d.tr.c.size(); ++i) open += d.tr.c[i].open;
    const int drops = d.tr.lock_drops(d.from);
    lg.check(end.band == d.pt.band + (low ? -1 : 1) && end.lock && drops == 0 && open == 0, name + "/band_step_closed",
             fmt("band %.0f -> %.0f, %.0f loss(es) of lock, %.0f open cycles, ", d.pt.band, end.band, drops, open) +
                 fmt("peak |phase error| %.1f ps", peak_phase(d.tr, d.from) * 1e12));
    lg.check(!d.tr.state_seen(kStSearch, d.from) && !d.tr.state_seen(kStReach, d.from), name + "/no_band_search",
             "no band search or reach: the band stepped with the loop closed");
}

// B4: a temperature drift carried through a rail: a band step and relock, no band search, no hang.
// At 0.4 LSB/us the step in lock (F = f_fine = 9, 0.61 LSB/us) follows; lock holds to the rail and
// through the band step, which the sequencer takes with the loop closed (design review C4): no
// reach, no open cycle. At 2 LSB/us F = 9 falls behind, a run of 544 steps the gear down to F = 7
// (2.4 LSB/us), which must then take up the lag at the 0.4 LSB/us left over: it can't within its
// own 544 cycles, so lock is lost and regained on the way; a rail reached while lock is low steps
// the band by the open loop's reach.
void b4_drift(Ledger& lg, const Corner& k, double lsb_per_us) {
    const bool slow = lsb_per_us < 1;
    const std::string name = "b4/" + k.name + (slow ? fmt("/%.1f", lsb_per_us) : std::string());
    const Point pt = operating_point(k.p, 16);
    if (!pt.locked) {
        lg.check(false, name, "no lock before the drift");
        return;
    }
    const bool low = pt.acc < 128;  // drift toward the nearer rail, then 60 LSB on
    const double lsb_total = (low ? pt.acc : 255 - pt.acc) + 60;
    const double span = lsb_total / (lsb_per_us * 1e6);
    const double dt_c = (low ? 1 : -1) * lsb_total * pt.lsb_hz / k.p.drift_hz_per_c;
    std::fprintf(stderr, "     b4: %+.2f C over %.1f us (%+.2f LSB/us) from acc %.1f\n", dt_c, span * 1e6,
                 (low ? -lsb_per_us : lsb_per_us), pt.acc);
    Disturbed d = after_lock(k.p, [&](Loop& l, double t) { l.temperature_ramp(t, t + span, dt_c); }, span + 20e-6);
    if (!d.ran) {
        lg.check(false, name, "no lock before the drift");
        return;
    }
    const Cycle& end = d.tr.c.back();
    int opened = 0;
    for (std::size_t i = d.from; i < d.tr.c.size(); ++i) opened += d.tr.c[i].open;
    lg.check(end.band != d.pt.band && end.lock && !d.tr.cal_fail_seen(d.from), name + "/band_step_relock",
             fmt("band %.0f -> %.0f, %.0f loss(es) of lock, lock at the end %.0f", d.pt.band, end.band,
                 d.tr.lock_drops(d.from), end.lock) +
                 fmt("; %.0f open cycles, reach %.0f", opened, d.tr.state_seen(kStReach, d.from)));
    lg.check(!d.tr.state_seen(kStSearch, d.from), name + "/no_band_search", "band stepped at the rail, no search");
    if (!slow) return;
    lg.check(d.tr.lock_drops(d.from) == 0 && opened == 0 && !d.tr.state_seen(kStReach, d.from), name + "/band_step_closed",
             fmt("%.0f loss(es) of lock, %.0f open cycles, reach %.0f; peak |phase error| %.1f ps", d.tr.lock_drops(d.from),
                 opened, d.tr.state_seen(kStReach, d.from), peak_phase(d.tr, d.from) * 1e12));
    std::size_t rail = d.from;  // the first cycle at a rail
    while (rail < d.tr.c.size() && !(d.tr.c[rail].status >> 7 & 1)) ++rail;
    Trace before;
    before.c.assign(d.tr.c.begin() + d.from, d.tr.c.begin() + rail);
    lg.check(rail < d.tr.c.size() && before.lock_drops(0) == 0, name + "/held_to_rail",
             fmt("%.0f loss(es) of lock in the %.1f us before the rail; longest run of one sign %.0f cycles",
                 before.lock_drops(0), rail < d.tr.c.size() ? (d.tr.c[rail].t - d.t0) * 1e6 : -1.0,
                 double(before.longest_run(0))));
}

// The corner a DAC table was measured at, from its header line "# corner NAME, ..." (the line that
// benches/dacmm.py --write-worst writes); none or two such lines can't run.
std::string dac_table_corner(const std::string& path) {
    std::ifstream in(path);
    std::string corner;
    for (std::string line; std::getline(in, line);) {
        const std::string key = "# corner ";
        if (line.compare(0, key.size(), key) != 0) continue;
        if (!corner.empty()) throw std::runtime_error(path + ": two corner lines");
        corner = line.substr(key.size(), line.find(',') == std::string::npos ? std::string::npos
                                                                             : line.find(',') - key.size());
    }
    if (corner.empty()) throw std::runtime_error(path + ": no '# corner NAME,' line");
    return corner;
}

// The worst mismatch seed's DAC table (the largest |DNL| of the dacmm bench's seeds at the corner
// whose worst seed is the worst), run on that corner's parameters: the DAC ramped through its
// largest fold (most negative step) in lock at F = f_fine (design review B5).
void b5_fold(Ledger& lg, const Corner& k, const DacTable& table, const std::string& source) {
    const std::string name = "b5/" + k.name;
    int fold = 0;
    double worst = 1e9;
    for (int c = 0; c + 1 < kCodes; ++c)
        if (table[c + 1] - table[c] < worst) worst = table[c + 1] - table[c], fold = c;
    const double mean_step = (table[255] - table[0]) / 255;
    std::fprintf(stderr, "     b5: %s; largest fold %d -> %d, step %+.2f LSB\n", source.c_str(), fold, fold + 1,
                 worst / mean_step);
    const Point pt = operating_point(k.p, 16, &table);
    if (!pt.locked) {
        lg.check(false, name, "no lock with the table");
        return;
    }
    // lock 3 LSB below the fold's shadow (the codes below it whose frequencies repeat above it),
    // then slow the ring at 0.5 LSB/us by the fold's depth and 8 LSB more: the DAC climbs through it
    const double depth = std::max(0.0, -worst / mean_step);
    const double start = std::max(0.0, fold - depth - 3);
    const double ramp = depth + 8, span = ramp / 0.5e6;
    int band = 0;
    const double off = place(k.p, table, pt.band, start, band);
    if (band < 0) {
        lg.check(false, name, "no band that the search keeps with the loop below the fold");
        return;
    }
    const double lsb = mean_step * (ring_hz(k.p, band, 1) - ring_hz(k.p, band, 0));
    Disturbed d = after_lock(k.p, [&](Loop& l, double t) { l.add_offset_ramp(t, t + span, -ramp * lsb); }, span + 10e-6,
                             &table, off);
    if (!d.ran) {
        lg.check(false, name, "no lock below the fold");
        return;
    }
    int lo = 255, hi = 0;
    double peak = 0;
    for (std::size_t i = d.from; i < d.tr.c.size(); ++i) {
        lo = std::min(lo, d.tr.c[i].dac);
        hi = std::max(hi, d.tr.c[i].dac);
        if (!std::isnan(d.tr.c[i].err_s)) peak = std::max(peak, std::fabs(d.tr.c[i].err_s));
    }
    const int drops = d.tr.lock_drops(d.from);
    const std::string what = fmt("band %.0f, DAC %.0f..%.0f, peak |fb - ref| %.1f ps", d.pt.band, lo, hi, peak * 1e12) +
                             fmt(", longest run %.0f, %.0f loss(es)", double(d.tr.longest_run(d.from)), drops);
    lg.check(lo <= fold && hi > fold, name + "/crossed", what);
    lg.check(drops == 0, name + "/no_false_loss", what);
    lg.check(d.tr.c.back().lock, name + "/locked_after", d.tr.c.back().lock ? "lock at the end" : "no lock at the end");
}

// Random starts: corner, ratio, ring offset, StrongARM offset and the first write, fixed seeds.
void random_start(Ledger& lg, const std::vector<Corner>& ks, unsigned seed) {
    std::mt19937_64 rng(seed);
    std::uniform_real_distribution<double> u(0, 1);
    std::normal_distribution<double> g(0, 1);
    const Corner& k = ks[std::size_t(u(rng) * ks.size()) % ks.size()];
    const int ratio = 12 + 2 * int(u(rng) * 3);
    const double off = (u(rng) * 2 - 1) * 100e6;
    const double sabb = g(rng) * k.p.sabb_sigma_s;
    const double t_w = kFirstWrite + u(rng) * 100e-9;
    const std::string name = "random/" + std::to_string(seed);
    std::fprintf(stderr, "     random %u: %s, ratio %d, ring offset %+.1f MHz, StrongARM offset %+.2f ps, write at %.1f ns\n",
                 seed, k.name.c_str(), ratio, off * 1e-6, sabb * 1e12, t_w * 1e9);
    auto loop = new_loop(k.p, off);
    loop->set_sabb_offset(sabb);
    loop->write_reg(t_w, kRatio, std::uint16_t(sel_of_ratio(ratio)));
    Trace tr;
    const LockRun r = run_to_lock(*loop, kRunMax, false, [&](const Cycle& c) { tr.add(c); });
    lg.check(r.locked && r.t_lock - t_w <= kLockSpec && r.last.ratio == ratio, name + "/lock",
             r.locked ? fmt("lock %.3f us after the write", (r.t_lock - t_w) * 1e6) : std::string("no lock"));
    if (!r.locked) return;
    const std::size_t from = tr.c.size();
    run_for(*loop, 5e-6, tr);
    lg.check(tr.lock_drops(from) == 0, name + "/holds", fmt("%.0f loss(es) in 5 us", tr.lock_drops(from)));
}

}  // namespace

int main(int argc, char** argv) {
    std::string dir = MODEL_CASES_DIR, dac_file, misses_file, only;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if (a == "--params-dir" && i + 1 < argc) dir = argv[++i];
        else if (a == "--dac-table" && i + 1 < argc) dac_file = argv[++i];
        else if (a == "--misses" && i + 1 < argc) misses_file = argv[++i];
        else if (a == "--only" && i + 1 < argc) only = argv[++i];
        else {
            std::fprintf(stderr, "usage: logic_bench [--params-dir DIR] [--dac-table FILE] [--misses FILE] [--only GROUP]\n");
            return 2;
        }
    }
    if (dac_file.empty()) dac_file = dir + "/dac_worst_seed.txt";
    if (misses_file.empty()) misses_file = std::string(MODEL_CASES_DIR) + "/logic_misses.txt";
    // --only runs one group of cases (its name before the first slash: cold_start, bs, e1, ...)
    // while working; a run with it prints `partial = 1` and is no figure for the bench
    auto on = [&](const char* g) { return only.empty() || only == g; };
    Ledger lg;
    int could_not_run = 0;
    try {
        lg.listed = read_listed(misses_file);
        std::vector<Corner> ks;
        for (const char* c : {"tt", "ss", "ff"}) ks.push_back({c, read_params(dir + "/params_" + c + ".txt")});
        for (const auto& k : ks) std::fprintf(stderr, "params %s: %s\n", k.name.c_str(), k.p.file.c_str());
        const Corner& tt = ks[0];
        const Corner& ss = ks[1];

        if (on("cold_start")) {
            std::fprintf(stderr, "-- cold starts\n");
            for (const auto& k : ks)
                for (int n : {12, 14, 16}) cold_start(lg, k, n);
        }
        if (on("no_band")) {
            std::fprintf(stderr, "-- no band reaches (R4)\n");
            for (bool slow : {true, false}) no_band(lg, tt, slow);
        }
        if (on("r1")) {
            std::fprintf(stderr, "-- targets between DAC codes (R1)\n");
            for (const auto& k : ks)
                for (int n : {12, 14, 16})
                    for (double x : {0.1, 0.5}) r1_target(lg, k, n, x, 100e-6);
            for (double x : {0.0, 0.002, 0.05, 0.17, 0.25, 0.9}) r1_target(lg, tt, 16, x, 100e-6);
        }
        if (on("r4")) {
            std::fprintf(stderr, "-- top band at ss (R4)\n");
            r4_top_band(lg, ss);
        }
        if (on("r8")) {
            std::fprintf(stderr, "-- ratio change while running (R8)\n");
            r8_ratio_change(lg, tt);
        }
        if (on("s1")) {
            std::fprintf(stderr, "-- a frequency offset to a rail (S1)\n");
            for (const auto& k : ks) s1_rail(lg, k);
        }
        if (on("b3")) {
            std::fprintf(stderr, "-- supply steps at the measured pushing (B3)\n");
            for (const auto& k : ks)
                for (double dv : {5e-3, -5e-3, 35e-3, -35e-3}) b3_supply(lg, k, dv);
        }
        if (on("b4")) {
            std::fprintf(stderr, "-- temperature drift through a rail (B4)\n");
            for (const auto& k : ks)
                for (double rate : {2.0, 0.4}) b4_drift(lg, k, rate);
        }
        if (on("bs")) {
            std::fprintf(stderr, "-- band steps with the loop closed, the band legs' mismatch (C4, E2, K11, K14)\n");
            first_step_selftest(lg);
            for (const auto& k : ks)
                for (double n : {0.0, 1.0, -1.0, 3.0, -3.0}) {
                    for (bool up : {true, false}) bs_drift(lg, k, n, up);
                    bs_drift(lg, k, n, true, true);
                    bs_back_forth(lg, k, n);
                }
            bs_true_step(lg, tt);
        }
        if (on("e1")) {
            std::fprintf(stderr, "-- in lock at F = 9: small supply steps and DAC carries (E1, C5, C7)\n");
            for (const auto& k : ks)
                for (unsigned seed : {0u, 1u, 2u}) {
                    for (double dv : {0.5e-3, -0.5e-3, 1e-3, -1e-3, 2e-3, -2e-3}) e1_supply(lg, k, dv, seed);
                    for (double carry : {0.0, -0.3}) e1_carry(lg, k, carry, seed);
                }
        }
        if (on("c5")) {
            std::fprintf(stderr, "-- a 35 mV supply step at ss loses lock in about 1100 cycles (C5)\n");
            for (double dv : {35e-3, -35e-3}) c5_loss(lg, ss, dv);
        }
        if (on("c6")) {
            std::fprintf(stderr, "-- the reference stops and returns (C6)\n");
            for (const auto& k : ks) c6_ref_stop(lg, k);
        }
        if (on("b5")) {
            std::fprintf(stderr, "-- worst DAC fold, in lock (F = f_fine) (B5)\n");
            // the worst mismatch seed's table is an input of the bench: a missing file can't run
            if (!std::ifstream(dac_file)) throw std::runtime_error(dac_file + " is missing (benches/dacmm.py --write-worst writes it)");
            const std::string b5_corner = dac_table_corner(dac_file);
            const Corner* b5_k = nullptr;
            for (const auto& k : ks)
                if (k.name == b5_corner) b5_k = &k;
            if (!b5_k) throw std::runtime_error(dac_file + ": corner '" + b5_corner + "' has no parameters");
            b5_fold(lg, *b5_k, read_dac_table(dac_file), "table " + dac_file + " (corner " + b5_corner + ")");
        }
        if (on("random")) {
            std::fprintf(stderr, "-- random starts\n");
            for (unsigned seed = 1; seed <= 12; ++seed) random_start(lg, ks, seed);
        }
    } catch (const std::exception& e) {
        std::fprintf(stderr, "logic_bench: could not run: %s\n", e.what());
        could_not_run = 1;
    }
    std::size_t failed = 0, listed = 0;
    for (const auto& m : lg.misses) {
        if (const std::string* why = lg.reason(m)) {
            ++listed;
            std::fprintf(stderr, "listed miss: %s: %s\n", m.c_str(), why->c_str());
        } else {
            ++failed;
            std::fprintf(stderr, "FAILED (not a listed miss): %s\n", m.c_str());
        }
    }
    for (const auto& l : lg.listed)
        if (std::find(lg.misses.begin(), lg.misses.end(), l.first) == lg.misses.end())
            std::fprintf(stderr, "listed but not missed%s: %s\n", only.empty() ? "" : " (or not run)", l.first.c_str());
    std::fprintf(stderr, "logic_bench: %d checks, %zu missed: %zu listed, %zu failures\n", lg.checks, lg.misses.size(),
                 listed, failed);
    std::printf("failures = %zu\nchecks = %d\nlisted_misses = %zu\n", failed + could_not_run, lg.checks, listed);
    // the first closed-loop band step after calibration (ps, model), when every case gave its step
    const char* side[2] = {"near", "far"};
    for (int i = 0; i < 2; ++i) {
        if (first_step.cases[i] == 0) continue;
        std::fprintf(stderr, "first band step toward the %s rail: %d cases, %d without a step; worst %.1f ps (%s)\n", side[i],
                     first_step.cases[i], first_step.missing[i], first_step.peak[i] * 1e12, first_step.worst[i].c_str());
        if (first_step.missing[i] == 0) std::printf("first_step_%s_ps = %.1f\n", side[i], first_step.peak[i] * 1e12);
    }
    if (!only.empty()) std::printf("partial = 1\n");
    return could_not_run;
}
