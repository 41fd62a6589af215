// logic_bench: the control logic's self-checking bench, its loops closed around the loop model
// with the parameters fitted at tt, ss and ff (tests/cases/model/params_CORNER.txt). Each case
// runs the Verilated luce_ctrl from reset through calibration and lock, disturbs it, and checks
// what the logic does; every check that fails is a listed miss, named on stderr. Noiseless runs,
// fixed seeds. stdout: `failures = N` (failed checks) and `checks = N`.
//   logic_bench [--params-dir DIR] [--dac-table FILE]
// Exit 0 when every case ran (whatever it found), 1 when one could not run, 2 on a bad option.
#include <algorithm>
#include <cmath>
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
struct Ledger {
    int checks = 0;
    std::vector<std::string> misses;
    void check(bool ok, const std::string& name, const std::string& detail) {
        ++checks;
        std::fprintf(stderr, "%s %s: %s\n", ok ? "ok  " : "MISS", name.c_str(), detail.c_str());
        if (!ok) misses.push_back(name);
    }
};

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
    lg.check(tr.lock_drops(from) == 0, name + "/no_false_loss",
             fmt("%.0f loss(es) in %.0f us after lock; longest run of one sign %.0f cycles", tr.lock_drops(from),
                 hold * 1e6, double(run)));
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

// B3: supply steps of ±5 and ±35 mV: lock regained, no calibration restart, no hang.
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
    lg.check(end.lock && !d.tr.cal_fail_seen(d.from), name + "/lock_regained",
             fmt("%.0f MHz; %.0f loss(es), lock at the end %.0f", k.p.push_hz_per_v * dv * 1e-6, drops, end.lock) +
                 (drops ? fmt(", back %.3f us after the step", (t_back - d.t0) * 1e6) : std::string()));
    lg.check(!d.tr.state_seen(kStSearch, d.from) && (rail || !d.tr.state_seen(kStReach, d.from)), name + "/no_recalibration",
             rail ? "a rail was reached (band step allowed, no band search)" : "no band search or reach after the step");
}

// S1: a supply step that drives the DAC to a rail: one band step, relock, no hang.
void s1_rail(Ledger& lg, const Corner& k) {
    const std::string name = "s1/" + k.name;
    const Point pt = operating_point(k.p, 16);
    if (!pt.locked) {
        lg.check(false, name, "no lock before the step");
        return;
    }
    // toward the nearer rail, 20 LSB past it
    const bool low = pt.acc < 128;
    const double need = (low ? pt.acc + 20 : 255 - pt.acc + 20) * pt.lsb_hz * (low ? 1 : -1);
    const double dv = need / k.p.push_hz_per_v;
    std::fprintf(stderr, "     s1: %s rail, supply step %+.1f mV (%+.0f MHz) from acc %.1f\n", low ? "low" : "high",
                 dv * 1e3, need * 1e-6, pt.acc);
    Disturbed d = after_lock(k.p, [&](Loop& l, double t) { l.supply_step(t, dv); }, kRunMax);
    if (!d.ran) {
        lg.check(false, name, "no lock before the step");
        return;
    }
    const Cycle& end = d.tr.c.back();
    lg.check(end.band == d.pt.band + (low ? -1 : 1) && end.lock && !d.tr.cal_fail_seen(d.from), name + "/band_step_relock",
             fmt("band %.0f -> %.0f, lock at the end %.0f, relock %.3f us after the step", d.pt.band, end.band, end.lock,
                 (d.tr.relock_time(d.from) - d.t0) * 1e6));
    lg.check(!d.tr.state_seen(kStSearch, d.from), name + "/no_band_search", "the rail stepped the band without a search");
}

// B4: a temperature drift carried through a rail: a band step and relock, no band search, no hang.
// At 2 LSB/us (the step after the gear shift, F = 7, follows 2.4 LSB/us) the step in lock
// (F = f_fine = 9, 0.61 LSB/us) falls behind and lock is lost and regained on the way; at
// 0.4 LSB/us the step in lock follows, and lock holds until the rail.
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
    lg.check(end.band != d.pt.band && end.lock && !d.tr.cal_fail_seen(d.from), name + "/band_step_relock",
             fmt("band %.0f -> %.0f, %.0f loss(es) of lock, lock at the end %.0f", d.pt.band, end.band,
                 d.tr.lock_drops(d.from), end.lock));
    lg.check(!d.tr.state_seen(kStSearch, d.from), name + "/no_band_search", "band stepped at the rail, no search");
    if (!slow) return;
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
    const double target = 16 * k.p.f_ref_hz;
    const double off = target - ring_mean_hz(k.p, table, pt.band, start);
    const double lsb = mean_step * (ring_hz(k.p, pt.band, 1) - ring_hz(k.p, pt.band, 0));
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
    std::string dir = MODEL_CASES_DIR, dac_file;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if (a == "--params-dir" && i + 1 < argc) dir = argv[++i];
        else if (a == "--dac-table" && i + 1 < argc) dac_file = argv[++i];
        else {
            std::fprintf(stderr, "usage: logic_bench [--params-dir DIR] [--dac-table FILE]\n");
            return 2;
        }
    }
    if (dac_file.empty()) dac_file = dir + "/dac_worst_seed.txt";
    Ledger lg;
    int could_not_run = 0;
    try {
        std::vector<Corner> ks;
        for (const char* c : {"tt", "ss", "ff"}) ks.push_back({c, read_params(dir + "/params_" + c + ".txt")});
        for (const auto& k : ks) std::fprintf(stderr, "params %s: %s\n", k.name.c_str(), k.p.file.c_str());
        const Corner& tt = ks[0];
        const Corner& ss = ks[1];

        std::fprintf(stderr, "-- cold starts\n");
        for (const auto& k : ks)
            for (int n : {12, 14, 16}) cold_start(lg, k, n);
        std::fprintf(stderr, "-- no band reaches (R4)\n");
        for (bool slow : {true, false}) no_band(lg, tt, slow);
        std::fprintf(stderr, "-- targets between DAC codes (R1)\n");
        for (const auto& k : ks)
            for (int n : {12, 14, 16})
                for (double x : {0.1, 0.5}) r1_target(lg, k, n, x, 100e-6);
        for (double x : {0.0, 0.002, 0.05, 0.17, 0.25, 0.9}) r1_target(lg, tt, 16, x, 100e-6);
        std::fprintf(stderr, "-- top band at ss (R4)\n");
        r4_top_band(lg, ss);
        std::fprintf(stderr, "-- ratio change while running (R8)\n");
        r8_ratio_change(lg, tt);
        std::fprintf(stderr, "-- supply step to a rail (S1)\n");
        for (const auto& k : ks) s1_rail(lg, k);
        std::fprintf(stderr, "-- supply steps at the measured pushing (B3)\n");
        for (const auto& k : ks)
            for (double dv : {5e-3, -5e-3, 35e-3, -35e-3}) b3_supply(lg, k, dv);
        std::fprintf(stderr, "-- temperature drift through a rail (B4)\n");
        for (const auto& k : ks)
            for (double rate : {2.0, 0.4}) b4_drift(lg, k, rate);
        std::fprintf(stderr, "-- worst DAC fold, in lock (F = f_fine) (B5)\n");
        // the worst mismatch seed's table is an input of the bench: a missing file can't run
        if (!std::ifstream(dac_file)) throw std::runtime_error(dac_file + " is missing (benches/dacmm.py --write-worst writes it)");
        const std::string b5_corner = dac_table_corner(dac_file);
        const Corner* b5_k = nullptr;
        for (const auto& k : ks)
            if (k.name == b5_corner) b5_k = &k;
        if (!b5_k) throw std::runtime_error(dac_file + ": corner '" + b5_corner + "' has no parameters");
        b5_fold(lg, *b5_k, read_dac_table(dac_file), "table " + dac_file + " (corner " + b5_corner + ")");
        std::fprintf(stderr, "-- random starts\n");
        for (unsigned seed = 1; seed <= 12; ++seed) random_start(lg, ks, seed);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "logic_bench: could not run: %s\n", e.what());
        could_not_run = 1;
    }
    std::fprintf(stderr, "logic_bench: %d checks, %zu failed\n", lg.checks, lg.misses.size());
    for (const auto& m : lg.misses) std::fprintf(stderr, "listed miss: %s\n", m.c_str());
    std::printf("failures = %zu\nchecks = %d\n", lg.misses.size() + could_not_run, lg.checks);
    return could_not_run;
}
