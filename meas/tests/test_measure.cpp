// Measurements on signals with known answers, tight enough to catch a factor of 2, a swapped edge or
// a swapped sign; picks of a worst or a peak are tried with unequal values in both orders.
#include <cmath>
#include <limits>

#include "check.hpp"
#include "luce/meas.hpp"
#include "synth.hpp"

using namespace luce::meas;

namespace {

constexpr double ps = 1e-12;

// Edges of a clock with rising edges at `rises`, found through its sampled waveform.
std::vector<double> through_wave(const std::vector<double>& rises, double high, double t_end, Slope s = Slope::rising) {
    std::vector<double> t = synth::grid(t_end, 1 * ps);
    std::vector<double> v = synth::clock(t, rises, high, 20 * ps);
    return crossings(t, v, midlevel(t, v), s);
}

}  // namespace

TEST_CASE(crossings_interpolate_by_slope) {
    std::vector<double> t{0, 10 * ps, 20 * ps, 30 * ps, 40 * ps};
    std::vector<double> v{0, 0.5, 1.0, 0.5, 0};
    std::vector<double> up = crossings(t, v, 0.3, Slope::rising);
    std::vector<double> dn = crossings(t, v, 0.3, Slope::falling);
    CHECK(up.size() == 1 && dn.size() == 1);
    CHECK_NEAR(up[0], 6 * ps, 1e-18);
    CHECK_NEAR(dn[0], 34 * ps, 1e-18);
    CHECK_NEAR(crossings(t, v, 0.8, Slope::rising)[0], 16 * ps, 1e-18);
    CHECK(crossings(t, v, 0.3, Slope::rising, 7 * ps).empty());  // window excludes the edge
    CHECK_NEAR(midlevel(t, v), 0.5, 1e-15);
    CHECK_THROWS(midlevel(t, std::vector<double>(5, 0.2)), "constant");
    CHECK_THROWS(crossings(t, std::vector<double>(4, 0.2), 0.1, Slope::rising), "differ in length");
}

TEST_CASE(period_of_5ghz_clock) {
    std::vector<double> rises = synth::edges(40, 200 * ps, 50 * ps);
    std::vector<double> up = through_wave(rises, 100 * ps, 8.1e-9);
    CHECK(up.size() == 40);
    Period p = period(up);
    CHECK_NEAR(p.period, 200 * ps, 1e-18);
    CHECK_NEAR(p.frequency, 5e9, 1e-3);
    CHECK(p.cycles == 39);
    // Falling edges give the same period, 100 ps after each rising one.
    std::vector<double> dn = through_wave(rises, 100 * ps, 8.1e-9, Slope::falling);
    CHECK_NEAR(dn[0] - up[0], 100 * ps, 1e-18);
    CHECK_NEAR(period(dn, 10).period, 200 * ps, 1e-18);
}

TEST_CASE(period_uses_last_cycles) {
    // 10 cycles of 250 ps, then 10 of 200 ps.
    std::vector<double> rises{40 * ps};
    for (int k = 0; k < 20; ++k) rises.push_back(rises.back() + (k < 10 ? 250 : 200) * ps);
    std::vector<double> up = through_wave(rises, 90 * ps, 5e-9);
    CHECK(up.size() == 21);
    CHECK_NEAR(period(up, 5).period, 200 * ps, 1e-18);
    CHECK_NEAR(period(up, 10).period, 200 * ps, 1e-18);
    CHECK_NEAR(period(up, 11).period, (250 + 10 * 200) * ps / 11, 1e-18);
    CHECK_NEAR(period(up).period, 225 * ps, 1e-18);
    CHECK_THROWS(period(up, 21), "too few edges: 21, need 22");
    CHECK_THROWS(period({1e-9}), "too few edges");
}

TEST_CASE(tie_pattern_both_orders) {
    // Displacements with zero sum and zero first moment about the centre edge, so that the fitted
    // grid is the ideal one: TIE = the displacement itself.
    for (double sign : {1.0, -1.0}) {
        std::vector<double> d(11, 0.0);
        d[3] = 5 * ps * sign;
        d[7] = 5 * ps * sign;
        d[5] = -10 * ps * sign;
        std::vector<double> e = through_wave(synth::edges(11, 200 * ps, 100 * ps, d), 100 * ps, 2.4e-9);
        CHECK(e.size() == 11);
        Tie r = tie_fit(e);
        CHECK_NEAR(r.period, 200 * ps, 1e-18);
        CHECK_NEAR(r.pp, 15 * ps, 1e-17);
        CHECK_NEAR(r.rms, std::sqrt(150.0 / 11) * ps, 1e-17);
        CHECK_NEAR(r.tie[5], -10 * ps * sign, 1e-17);  // a late edge is positive
        CHECK_NEAR(r.tie[3], 5 * ps * sign, 1e-17);
    }
}

TEST_CASE(tie_removes_frequency_offset) {
    std::vector<double> e = synth::edges(101, 201 * ps, 33 * ps);
    Tie r = tie_fit(e);
    CHECK_NEAR(r.period, 201 * ps, 1e-20);
    CHECK(r.pp < 1e-18 && r.rms < 1e-18);
    // The last N cycles only: a displaced early edge drops out.
    e[3] += 4 * ps;
    CHECK(tie_fit(e).pp > 3 * ps);
    Tie last = tie_fit(e, 50);
    CHECK(last.edges.size() == 51 && last.pp < 1e-18);
    CHECK(tie_fit(e, 100).edges.size() == 101);  // 100 cycles take 101 edges
    CHECK_THROWS(tie_fit(e, 101), "too few edges: 101, need 102");
}

TEST_CASE(phase_sign_fb_lagging_is_positive) {
    const double tref = 3.2e-9;
    std::vector<double> ref = synth::edges(24, tref, 0.5e-9);
    for (double lag : {7 * ps, -5 * ps}) {
        std::vector<double> fb = synth::edges(24, tref, 0.5e-9 + lag);
        Phase p = phase(ref, fb, -tref, 24 * tref + 0.5e-9);
        CHECK_NEAR(p.spe, lag, 1e-18);
        CHECK_NEAR(p.peak, std::fabs(lag), 1e-18);
        CHECK(p.used == 16 && p.error.size() == 24);
    }
    // Through waveforms: fb 7 ps after ref gives +7 ps.
    std::vector<double> t = synth::grid(24 * tref, 1 * ps);
    std::vector<double> r = crossings(t, synth::clock(t, ref, tref / 2, 20 * ps), 0.35, Slope::rising);
    std::vector<double> f = crossings(t, synth::clock(t, synth::edges(24, tref, 0.5e-9 + 7 * ps), tref / 2, 20 * ps), 0.35, Slope::rising);
    CHECK_NEAR(phase(r, f, t.front(), t.back()).spe, 7 * ps, 1e-17);
}

TEST_CASE(phase_last16_peak_both_orders) {
    const double tref = 3.2e-9;
    struct Pattern {
        double a, b, spe;  // errors at pair 3 and 11 of the last 16; the other 14 are +2 ps
    };
    for (Pattern pt : {Pattern{9, -12, 25.0 / 16}, Pattern{-12, 9, 25.0 / 16}, Pattern{12, -9, 31.0 / 16},
                       Pattern{-9, 12, 31.0 / 16}}) {
        std::vector<double> err(30, 50.0);  // the first 14 pairs (50 ps) are outside the last 16
        for (int k = 14; k < 30; ++k) err[k] = 2;
        err[14 + 3] = pt.a;
        err[14 + 11] = pt.b;
        std::vector<double> ref = synth::edges(30, tref, 1e-9);
        std::vector<double> fb;
        for (int k = 0; k < 30; ++k) fb.push_back(ref[k] + err[k] * ps);
        Phase p = phase(ref, fb, -tref, 31 * tref);
        CHECK(p.error.size() == 30);
        CHECK_NEAR(p.spe, pt.spe * ps, 1e-18);
        CHECK_NEAR(p.peak, 12 * ps, 1e-18);
        CHECK_NEAR(phase(ref, fb, -tref, 31 * tref, 30).peak, 50 * ps, 1e-18);
    }
}

TEST_CASE(phase_pairs_only_edges_inside_the_data) {
    // The data end 3 ps after the last ref edge, before its fb edge (+7 ps): that ref edge would
    // pair with the previous fb edge (−3.193 ns); it is left out, and so is a ref edge too near the start.
    const double tref = 3.2e-9;
    std::vector<double> ref = synth::edges(20, tref, 0.2e-9);
    std::vector<double> fb = synth::edges(19, tref, 0.2e-9 + 7 * ps);
    const double t_end = ref.back() + 3 * ps;
    Phase p = phase(ref, fb, 0, t_end);
    CHECK(p.error.size() == 18);  // not the first (0.2 ns from the start) nor the last
    CHECK_NEAR(p.ref.front(), ref[1], 1e-18);
    CHECK_NEAR(p.spe, 7 * ps, 1e-18);
    CHECK_NEAR(p.peak, 7 * ps, 1e-18);
    // Nearest, not next: fb 1 ns early pairs with the ref edge 1 ns later, giving −1 ns.
    std::vector<double> early = synth::edges(20, tref, 0.2e-9 - 1e-9 + tref);
    CHECK_NEAR(phase(ref, early, 0, t_end, 4).spe, -1e-9, 1e-18);
}

TEST_CASE(phase_too_few_fails) {
    const double tref = 3.2e-9;
    std::vector<double> ref = synth::edges(12, tref, 1e-9), fb = synth::edges(12, tref, 1e-9 + 3 * ps);
    CHECK_THROWS(phase(ref, fb, -tref, 13 * tref), "too few reference cycles for the phase error: 12 paired, need 16");
    CHECK_THROWS(phase(ref, {}, 0, 13 * tref), "no feedback edges");
    CHECK_THROWS(phase({1e-9}, fb, 0, 13 * tref), "too few reference edges");
    CHECK_NEAR(phase(ref, fb, -tref, 13 * tref, 12).spe, 3 * ps, 1e-18);
}

TEST_CASE(spur_from_tie_known_sideband) {
    const double f0 = 5e9, fref = 312.5e6;
    std::vector<double> t = synth::grid(20 / fref, 0.5 * ps);
    for (double dbc : {-40.0, -30.0, -52.0}) {
        std::vector<double> v = synth::pm_clock(t, f0, fref, {synth::beta_for(dbc)});
        Spur s = spur_from_edges(crossings(t, v, midlevel(t, v), Slope::rising), fref);
        CHECK_NEAR(s.dbc, dbc, 0.05);
        CHECK_NEAR(s.f0, f0, 1e3);
        CHECK_NEAR(s.amp, synth::beta_for(dbc) / (2 * synth::kPi * f0), 1e-3 * s.amp);
        CHECK(s.ref_cycles == 19);  // whole reference periods between the first and last edge
        CHECK(s.harmonic_dbc[1] < dbc - 40 && s.harmonic_dbc[2] < dbc - 40);
    }
}

TEST_CASE(spur_from_tie_offset_carrier_and_harmonic) {
    // Carrier off the grid (4.99 GHz), 12.3 reference periods of data, and a second sideband at
    // 2·fref of −50 dBc beside the −40 dBc first one.
    const double f0 = 4.99e9, fref = 312.5e6;
    std::vector<double> t = synth::grid(12.3 / fref, 0.5 * ps);
    std::vector<double> v = synth::pm_clock(t, f0, fref, {synth::beta_for(-40), synth::beta_for(-50)});
    std::vector<double> e = crossings(t, v, 0.35, Slope::rising);
    Spur s = spur_from_edges(e, fref);
    CHECK_NEAR(s.dbc, -40, 0.05);
    CHECK_NEAR(s.harmonic_dbc[1], -50, 0.05);
    CHECK_NEAR(s.f0, f0, 1e3);
    CHECK(s.ref_cycles == 12);
    Spur s4 = spur_from_edges(e, fref, 4, 2);
    CHECK_NEAR(s4.dbc, -40, 0.05);
    CHECK_THROWS(spur_from_edges(e, fref, 13), "need 13");
}

TEST_CASE(spur_fft_agrees) {
    const double f0 = 5e9, fref = 312.5e6;
    std::vector<double> t = synth::grid(20 / fref, 0.5 * ps);
    for (double dbc : {-40.0, -30.0}) {
        std::vector<double> v = synth::pm_clock(t, f0, fref, {synth::beta_for(dbc)});
        SpurFft f = spur_fft(t, v, f0, fref, 16, 1 * ps);
        CHECK_NEAR(f.lower_dbc, dbc, 0.1);
        CHECK_NEAR(f.upper_dbc, dbc, 0.1);
        CHECK_NEAR(f.dbc, dbc, 0.1);
    }
    // A clean clock shows no sideband.
    std::vector<double> v = synth::pm_clock(t, f0, fref, {});
    CHECK(spur_fft(t, v, f0, fref, 16, 1 * ps).dbc < -90);
    CHECK_THROWS(spur_fft(t, v, f0, fref, 4, 1 * ps), "at least 8");
    CHECK_THROWS(spur_fft(t, v, f0, fref, 30, 1 * ps), "need 30");
}

TEST_CASE(spur_fft_picks_larger_sideband_both_orders) {
    // Phase and amplitude modulation together make unequal sidebands; which side is larger flips
    // with the sign of the AM. The FFT's spur is the larger one either way.
    const double f0 = 5e9, fref = 312.5e6;
    std::vector<double> t = synth::grid(20 / fref, 0.5 * ps);
    const double beta = synth::beta_for(-40), m = 0.01;  // AM index m: sidebands m/2 = −46 dBc
    double lo[2], hi[2];
    for (int s = 0; s < 2; ++s) {
        std::vector<double> v(t.size());
        for (std::size_t k = 0; k < t.size(); ++k) {
            double w = 2 * synth::kPi * fref * t[k];
            double am = 1 + (s == 0 ? m : -m) * std::cos(w);
            v[k] = am * std::sin(2 * synth::kPi * f0 * t[k] + beta * std::sin(w));
        }
        SpurFft f = spur_fft(t, v, f0, fref, 16, 1 * ps);
        lo[s] = f.lower_dbc;
        hi[s] = f.upper_dbc;
        CHECK_NEAR(f.dbc, std::max(f.lower_dbc, f.upper_dbc), 0);
        CHECK(std::fabs(f.lower_dbc - f.upper_dbc) > 3);
    }
    // +AM adds to the upper sideband ((β + m)/2, −36.5 dBc) and takes from the lower ((β − m)/2, −46 dBc).
    CHECK(hi[0] > lo[0] && lo[1] > hi[1]);
    CHECK_NEAR(hi[0], 20 * std::log10((beta + m) / 2), 0.1);
    CHECK_NEAR(lo[1], hi[0], 0.01);
}

TEST_CASE(spur_clean_clock) {
    const double f0 = 4.99e9, fref = 312.5e6;
    std::vector<double> t = synth::grid(10 / fref, 0.5 * ps);
    std::vector<double> v = synth::pm_clock(t, f0, fref, {});
    CHECK(spur_from_edges(crossings(t, v, 0.35, Slope::rising), fref).dbc < -90);
}

TEST_CASE(charge_per_cycle_peak_both_orders) {
    const double tref = 3.2e-9, r0 = 100 * ps;
    std::vector<double> ref = synth::edges(10, tref, r0);
    std::vector<double> t = synth::grid(10 * tref, 0.5 * ps);
    struct Case {
        double q3, q6, mean, peak;  // net charges (fC) of cycles 3 and 6; others 0.3 fC
    };
    for (Case c : {Case{0.9, -1.2, 0.2, -1.2}, Case{-1.2, 0.9, 0.2, -1.2}, Case{1.2, -0.9, 2.4 / 9, 1.2},
                   Case{-0.9, 1.2, 2.4 / 9, 1.2}}) {
        // Each cycle: an up pulse (100 µA, 1 fC: 2 ps ramps, 8 ps flat) 20 ps after ref, then a down
        // pulse (−100 µA, 0.7 fC) 40 ps after ref; cycles 3 and 6 lengthen one pulse to their net.
        std::vector<std::pair<double, double>> bp{{-1, 0}};
        auto pulse = [&](double at, double amp, double area_fc) {
            double flat = std::fabs(area_fc) * 1e-15 / std::fabs(amp) - 2 * ps;
            bp.push_back({at, 0});
            bp.push_back({at + 2 * ps, amp});
            bp.push_back({at + 2 * ps + flat, amp});
            bp.push_back({at + 4 * ps + flat, 0});
        };
        for (int k = 0; k < 10; ++k) {
            double net = k == 3 ? c.q3 : k == 6 ? c.q6 : 0.3;
            double up = std::max(1.0, 0.7 + net), dn = up - net;
            pulse(ref[k] + 20 * ps, 100e-6, up);
            pulse(ref[k] + 80 * ps, -100e-6, dn);
        }
        bp.push_back({1, 0});
        std::vector<double> i(t.size());
        std::size_t j = 1;
        for (std::size_t k = 0; k < t.size(); ++k) {
            while (bp[j].first < t[k]) ++j;
            auto a = bp[j - 1], b = bp[j];
            i[k] = a.second + (b.second - a.second) * (t[k] - a.first) / (b.first - a.first);
        }
        std::vector<double> v = synth::clock(t, ref, tref / 2, 20 * ps);
        Charge q = charge_per_cycle(t, i, crossings(t, v, 0.35, Slope::rising));
        CHECK(q.q.size() == 9);  // the tenth cycle runs past the data
        CHECK_NEAR(q.q[0], 0.3e-15, 1e-21);
        CHECK_NEAR(q.q[3], c.q3 * 1e-15, 1e-21);
        CHECK_NEAR(q.mean, c.mean * 1e-15, 1e-21);
        CHECK_NEAR(q.peak, c.peak * 1e-15, 1e-21);
        // From the fifth reference edge on: cycles 4..8.
        Charge late = charge_per_cycle(t, i, crossings(t, v, 0.35, Slope::rising), ref[4] - 1 * ps);
        CHECK(late.q.size() == 5);
        CHECK_NEAR(late.peak, c.q6 * 1e-15, 1e-21);
    }
    CHECK_THROWS(charge_per_cycle(t, std::vector<double>(t.size(), 0.0), {1e-9}), "no whole reference cycle");
}

TEST_CASE(average_and_integral) {
    std::vector<double> t = synth::grid(1e-9, 10 * ps), v(t.size());
    for (std::size_t k = 0; k < t.size(); ++k) v[k] = t[k] / 1e-9;
    CHECK_NEAR(average(t, v), 0.5, 1e-12);
    CHECK_NEAR(average(t, v, 0.2e-9, 0.605e-9), 0.4025, 1e-12);  // ends between samples
    CHECK_NEAR(integral(t, v, 0, t.back()), 0.5e-9, 1e-21);
    CHECK_THROWS(average(t, v, 2e-9, 3e-9), "empty window");
    CHECK_THROWS(integral(t, v, 0, 2e-9), "outside the data");
}

TEST_CASE(spur_periodic_edge_pattern) {
    // A ratio-16 clock whose 6th pulse in every reference period comes d late, as a net pump kick
    // would move it: the TIE's component at fref has amplitude 2·d/16 (one sample of 16), so the
    // spur is 20·log10(π·f0·d/8). Both methods read it; sign and size of d both tried.
    const double f0 = 5e9, fref = 312.5e6;
    std::vector<double> t = synth::grid(25 / fref, 0.5 * ps);
    for (double d : {1.6 * ps, -3.2 * ps}) {
        std::vector<double> extra(400, 0.0);
        for (int k = 0; k < 400; k += 16) extra[k + 5] = d;
        std::vector<double> v = synth::clock(t, synth::edges(400, 200 * ps, 60 * ps, extra), 100 * ps, 20 * ps);
        const double expect = 20 * std::log10(synth::kPi * f0 * std::fabs(d) / 8);  // −50.06 and −44.04 dBc
        Spur s = spur_from_edges(crossings(t, v, 0.35, Slope::rising), fref);
        CHECK(s.edges == 384 && s.ref_cycles == 24);
        CHECK_NEAR(s.amp, std::fabs(d) / 8, 1e-3 * std::fabs(d));
        CHECK_NEAR(s.dbc, expect, 0.01);
        CHECK_NEAR(s.harmonic_dbc[1], expect, 0.01);  // a single-sample pattern is flat in h
        SpurFft f = spur_fft(t, v, s.f0, fref, 16, 0.5 * ps);
        CHECK_NEAR(f.lower_dbc, expect, 0.2);
        CHECK_NEAR(f.upper_dbc, expect, 0.2);
    }
}

TEST_CASE(phase_step_settle_and_peak_both_orders) {
    const double tref = 3.2e-9, t0 = -1e-9;
    std::vector<double> ref = synth::edges(30, tref, 1e-9);
    auto run = [&](std::vector<double> head, double late) {  // errors in ps; the rest 0.5 ps
        std::vector<double> err(30, 0.5);
        for (std::size_t k = 0; k < head.size(); ++k) err[k] = head[k];
        err[20] = late;
        std::vector<double> fb;
        for (int k = 0; k < 30; ++k) fb.push_back(ref[k] + err[k] * ps);
        return phase(ref, fb, t0, 31 * tref);
    };
    Phase a = run({-50, -30, 20, -8, 4, 3, -2}, 0.5);
    CHECK_NEAR(peak_error(a), -50 * ps, 1e-18);
    CHECK_NEAR(settle_time(a, 5 * ps, t0), ref[4] - t0, 1e-18);  // after −8 ps at pair 3
    CHECK_NEAR(settle_time(a, 10 * ps, t0), ref[3] - t0, 1e-18);  // after 20 ps at pair 2
    Phase b = run({30, -50, 60, -8}, 0.5);
    CHECK_NEAR(peak_error(b), 60 * ps, 1e-18);
    Phase c = run({60, -70, 3}, -6);  // a late excursion beyond 5 ps at pair 20
    CHECK_NEAR(peak_error(c), -70 * ps, 1e-18);
    CHECK_NEAR(settle_time(c, 5 * ps, t0), ref[21] - t0, 1e-18);
    CHECK_NEAR(settle_time(c, 6 * ps, t0), ref[2] - t0, 1e-18);
    std::vector<double> fb;
    for (int k = 0; k < 30; ++k) fb.push_back(ref[k] + (k == 29 ? 9 : 1) * ps);
    CHECK_THROWS(settle_time(phase(ref, fb, t0, 31 * tref), 5 * ps, t0), "not settled");
}

TEST_CASE(crossings_reject_nonfinite_and_backward_time) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    std::vector<double> t{0, 10 * ps, 20 * ps, 30 * ps, 40 * ps};
    std::vector<double> v{0, 0.5, 1.0, 0.5, 0};
    // Equal times (a breakpoint) are allowed: the crossing lies at the repeated time.
    std::vector<double> te{0, 10 * ps, 10 * ps, 30 * ps, 40 * ps};
    std::vector<double> ve{0, 0.2, 0.6, 1.0, 0};
    CHECK_NEAR(crossings(te, ve, 0.3, Slope::rising).at(0), 10 * ps, 1e-18);
    // A NaN in the vector: before, the NaN sample silently hid the crossing (6 ps) next to it.
    std::vector<double> vn = v;
    vn[1] = nan;
    CHECK_THROWS(crossings(t, vn, 0.3, Slope::rising), "non-finite sample at point 1");
    std::vector<double> vi = v;
    vi[3] = std::numeric_limits<double>::infinity();
    CHECK_THROWS(crossings(t, vi, 0.3, Slope::falling), "non-finite sample at point 3");
    std::vector<double> tn = t;
    tn[2] = nan;
    CHECK_THROWS(crossings(tn, v, 0.3, Slope::rising), "non-finite sample at point 2");
    // Time running backwards (two samples swapped): before, it read a crossing at 14 ps.
    std::vector<double> tb{0, 20 * ps, 10 * ps, 30 * ps, 40 * ps};
    CHECK_THROWS(crossings(tb, v, 0.3, Slope::rising), "time runs backwards at point 2");
    CHECK_THROWS(crossings(t, v, nan, Slope::rising), "threshold is not a finite number");
    CHECK_THROWS(crossings(t, v, 0.3, Slope::rising, nan), "window is not a number");
    // The functions that read samples beside crossings() check them alike.
    CHECK_THROWS(midlevel(t, vn), "non-finite sample");
    CHECK_THROWS(midlevel(tb, v), "time runs backwards");
    CHECK_THROWS(average(t, vn), "non-finite sample");
    CHECK_THROWS(integral(tb, v, 0, 40 * ps), "time runs backwards");
    CHECK_THROWS(charge_per_cycle(t, vn, {0, 20 * ps}), "non-finite sample");
    CHECK_NEAR(charge_per_cycle(t, v, {0, 20 * ps}).q.at(0), 10 * ps, 1e-24);  // 0..1 V over 20 ps: 10 V·ps
}

TEST_CASE(phase_fb_at_other_rate_fails) {
    // The nearest-edge pairing alone reads fb at twice the reference rate, in phase, as a perfect
    // lock (spe 0, lock_err 0). Each reference period must hold exactly one fb edge.
    const double tref = 3.2e-9;
    std::vector<double> ref = synth::edges(24, tref, 0.5e-9);
    const double t_end = 24 * tref + 0.5e-9;
    std::vector<double> twice = synth::edges(48, tref / 2, 0.5e-9);  // on the ref edges and midway
    CHECK_THROWS(phase(ref, twice, -tref, t_end), "feedback edges in the reference period");
    twice = synth::edges(48, tref / 2, 0.5e-9 + 5 * ps);
    CHECK_THROWS(phase(ref, twice, -tref, t_end), "2 feedback edges in the reference period");
    std::vector<double> half = synth::edges(12, 2 * tref, 0.5e-9 + 3 * ps);
    CHECK_THROWS(phase(ref, half, -tref, t_end), "0 feedback edges in the reference period");
    // One fb edge missing (the 10th): its reference edge would pair with a neighbour, 3.2 ns off.
    std::vector<double> fb = synth::edges(24, tref, 0.5e-9 + 7 * ps);
    std::vector<double> missing = fb;
    missing.erase(missing.begin() + 9);
    CHECK_THROWS(phase(ref, missing, -tref, t_end), "reference edge at 29.3");
    // An extra fb edge (a glitch) 1 ns after the 5th.
    std::vector<double> extra = fb;
    extra.insert(extra.begin() + 5, fb[4] + 1e-9);
    CHECK_THROWS(phase(ref, extra, -tref, t_end), "2 feedback edges");
    // A cycle slip: fb drifts 200 ps a cycle, through half a period and on.
    std::vector<double> slip;
    for (int k = 0; k < 24; ++k) slip.push_back(ref[k] + 200 * ps * k);
    CHECK_THROWS(phase(ref, slip, -tref, t_end), "feedback edges");
    // Known answers still read: the clean pair, and lags of nearly half a period either way.
    CHECK_NEAR(phase(ref, fb, -tref, t_end).spe, 7 * ps, 1e-18);
    for (double lag : {1.59e-9, -1.59e-9}) {
        std::vector<double> f = synth::edges(26, tref, 0.5e-9 + lag - tref);
        Phase p = phase(ref, f, -tref, t_end);
        CHECK_NEAR(p.spe, lag, 1e-18);
        CHECK_NEAR(p.peak, std::fabs(lag), 1e-18);
    }
    CHECK_THROWS(phase(ref, {1e-9, 1e-9}, -tref, t_end), "feedback edges do not advance");
}
