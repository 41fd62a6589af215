// Runs shared by the bench command and the logic bench (see runs.hpp).
#include "runs.hpp"

#include <cmath>
#include <complex>
#include <numeric>
#include <string>

#include "spectrum.hpp"

namespace luce::model {

constexpr double kPi = 3.14159265358979323846;

int sel_of_ratio(int n) {
    if (n == 12) return 0;
    if (n == 14) return 1;
    if (n == 16) return 2;
    throw Error("ratio must be 12, 14 or 16");
}

LockRun run_to_lock(Loop& loop, double t_max, bool need_drop, const Loop::Watch& watch) {
    LockRun r;
    bool dropped = !need_drop, done = false;
    while (!done && loop.now() < t_max) {
        loop.run_cycles(1, [&](const Cycle& c) {
            if (watch) watch(c);
            r.last = c;
            if (!c.lock) dropped = true;
            if (c.lock && dropped) {
                r.locked = true;
                r.t_lock = c.t;
                done = true;
            }
            if (c.cal_fail) {
                r.cal_fail = true;
                done = true;
            }
        });
    }
    return r;
}

double out_adv(const Cycle& c, double f_ref) { return c.ring_cycles / (c.ratio * f_ref) - c.t; }

Transfer jitter_transfer(Loop& loop, double amp_s, double f_lo, double f_hi, int points, long meas_cycles) {
    const double f_ref = loop.params().f_ref_hz;
    Transfer tr;
    for (int k = 0; k < points; ++k) {
        const double want = f_lo * std::pow(f_hi / f_lo, k / double(points - 1));
        // m whole periods in P reference cycles, P ≥ 100, m and P coprime: the tone's period is
        // then P cycles, so that no periodic pattern of the loop's own shorter than P cycles
        // (bang-bang limit cycle, delta-sigma) has a line at the tone (at f_ref/24, P = 120 and
        // m = 5, such a line read as +3.9 dB at 0.5 ps)
        const long m = std::max(1L, long(std::ceil(100 * want / f_ref)));
        long per = std::lround(m * f_ref / want);
        while (std::gcd(m, per) != 1) ++per;
        const double fm = f_ref * m / per;
        const long settle = per * long(std::ceil(400.0 / per));
        const long meas = per * long(std::ceil(double(meas_cycles) / per));
        loop.set_ref_pm(amp_s, fm);
        loop.run_cycles(settle);
        std::vector<double> t, out, ref;
        loop.run_cycles(meas, [&](const Cycle& c) {
            t.push_back(c.t);
            out.push_back(out_adv(c, f_ref));
            ref.push_back(c.ref_adv_s);
        });
        const auto h = tone(out, t, fm) / tone(ref, t, fm);
        tr.f_hz.push_back(fm);
        tr.mag_db.push_back(20 * std::log10(std::abs(h)));
        tr.phase_deg.push_back(std::arg(h) * 180 / kPi);
    }
    loop.set_ref_pm(0, 0);
    tr.peaking_db = tr.mag_db[0];
    for (double m : tr.mag_db) tr.peaking_db = std::max(tr.peaking_db, m);
    tr.bw_hz = 0;
    for (std::size_t k = 1; k < tr.f_hz.size(); ++k) {
        if (tr.mag_db[k] < -3 && tr.mag_db[k - 1] >= -3) {
            const double a = std::log(tr.f_hz[k - 1]), b = std::log(tr.f_hz[k]);
            const double w = (-3 - tr.mag_db[k - 1]) / (tr.mag_db[k] - tr.mag_db[k - 1]);
            tr.bw_hz = std::exp(a + w * (b - a));
            break;
        }
    }
    return tr;
}

double output_jitter(Loop& loop, long n, double f1, double f2) {
    const double f_ref = loop.params().f_ref_hz;
    std::vector<double> x;
    x.reserve(n);
    loop.run_cycles(n, [&](const Cycle& c) { x.push_back(out_adv(c, f_ref)); });
    return integrated_rms(x, f_ref, f1, f2, std::size_t(n / 2));
}

double held_jitter(Loop& loop, long n, double f1, double f2) {
    const double f_ref = loop.params().f_ref_hz;
    std::vector<double> x;
    x.reserve(n);
    loop.watch_regs(true);  // STATUS each cycle: its rail bit
    long k = 0, bad = -1;
    int band = -1;
    std::string why;
    loop.run_cycles(n, [&](const Cycle& c) {
        x.push_back(out_adv(c, f_ref));
        if (band < 0) band = c.band;
        if (bad < 0) {
            if (!c.lock)
                why = "the lock flag fell";
            else if (c.band != band)
                why = "the band changed from " + std::to_string(band) + " to " + std::to_string(c.band);
            else if (c.status >> 7 & 1)
                why = "the accumulator reached a rail";
            if (!why.empty()) bad = k;
        }
        ++k;
    });
    if (bad >= 0)
        throw Error("jitter record: " + why + " at cycle " + std::to_string(bad) + " of " + std::to_string(n) +
                    ": not a locked loop's record");
    return integrated_rms(x, f_ref, f1, f2, std::size_t(n / 2));
}

}  // namespace luce::model
