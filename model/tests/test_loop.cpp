// The model's own pieces against numbers worked in closed form: the ring curve, the proportional path
// against G = Kvp·Icp·(R + Rref)/f, the ring noise against its PSD, and the spectra.
#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <random>
#include <vector>

#include "check.hpp"
#include "luce/model.hpp"
#include "runs.hpp"
#include "spectrum.hpp"

TEST_CASE(ring_curve_meets_its_three_points) {
    const auto p = luce::model::read_params(std::string(MODEL_CASES_DIR) + "/made_up.txt");
    for (int b : {0, 9, 15}) {
        CHECK_NEAR(luce::model::ring_hz(p, b, 0.0), p.ring_f0_hz[b], 1e-3);
        CHECK_NEAR(luce::model::ring_hz(p, b, p.dac_table[128]), p.ring_f128_hz[b], 1e-3);
        CHECK_NEAR(luce::model::ring_hz(p, b, 1.0), p.ring_f255_hz[b], 1e-3);
        CHECK_NEAR(luce::model::ring_hz(p, b, 1.0, 0.01) - p.ring_f255_hz[b],
                   p.kvp_hz_per_v[b] * 0.01 + p.kvp2_hz_per_v2[b] * 1e-4, 1e-3);
    }
}

// ---- the proportional path against G = Kvp·Icp·(R + Rref)/f ---------------------------------------

namespace {

using namespace luce::model;  // NOLINT

Params made_up() { return read_params(std::string(MODEL_CASES_DIR) + "/made_up.txt"); }

constexpr int kStartBand = 9, kStartTrim = 5;
constexpr std::uint16_t kStartAcc = 0x6500;

double g_of(const Params& p) {
    return p.kvp_hz_per_v[kStartBand] * p.icp_up_a[kStartTrim] * (p.r_ohm + p.rref_ohm) / (16 * p.f_ref_hz);
}

// A loop started in lock with its ring on target at (band, acc), the reference stepped from edge 1.
std::vector<double> step_errors(const Params& p, bool phase, double size, int n) {
    Loop loop(p, Logic::ipath);
    LockStart s;
    s.band = kStartBand;
    s.trim = kStartTrim;
    s.acc = kStartAcc;
    s.f_hz = 16 * p.f_ref_hz;
    loop.start_in_lock(s);
    if (phase)
        loop.ref_phase_step(0.5 / p.f_ref_hz, size);
    else
        loop.ref_freq_step(0.5 / p.f_ref_hz, size);
    std::vector<double> e;
    loop.run_cycles(n + 1, [&](const Cycle& c) {
        if (c.k > 0) e.push_back(c.err_s);
    });
    return e;
}

}  // namespace

// One cycle after a phase step the error shrinks by G·e: the difference of two step sizes
// cancels every constant (flip point, pump mismatch, DAC dither).
TEST_CASE(phase_step_first_kick_is_g) {
    const Params p = made_up();
    const auto a = step_errors(p, true, 50e-12, 4), b = step_errors(p, true, 30e-12, 4);
    const double g = -((a[1] - a[0]) - (b[1] - b[0])) / (a[0] - b[0]);
    std::fprintf(stderr, "G from the step %.4f, from the parameters %.4f\n", g, g_of(p));
    CHECK_NEAR(a[0] - b[0], 20e-12, 0.05e-12);
    CHECK_NEAR(g, g_of(p), 0.02 * g_of(p));
}

// A reference frequency step X is held by the proportional path at e = X·T/G before the integral
// path (F = 7, 1/128 LSB a cycle) takes it back: the peak lies a few % under X·T/G.
TEST_CASE(freq_step_peak_is_set_by_g) {
    const Params p = made_up();
    const double x = 1e-3;
    const auto e = step_errors(p, false, x, 200);
    double peak = 0;
    for (double v : e) peak = std::max(peak, v);
    const double held = x / (1 + x) / p.f_ref_hz / g_of(p);
    std::fprintf(stderr, "peak %.3f ps, X·T/G %.3f ps\n", peak * 1e12, held * 1e12);
    CHECK(peak < held * 1.01);
    CHECK(peak > held * 0.90);
}

// With the accumulator held (code 101, fraction 0: no dither) the loop is its proportional path
// alone. With its ring on target it rests where the pump's net charge a cycle is zero: the
// current pulses skewed by pfd_skew (+3 ps here; the model bench reads +3.2 ps at tt), dn later, at
// icp_up·(e + skew + reset) = icp_dn·reset, the law that the model bench inverts to read the
// skew from the charge. Its jitter transfer is H(z) = G·z⁻¹/(1 − (1 − G)·z⁻¹) at every frequency.
TEST_CASE(transfer_matches_proportional_path) {
    Params p = made_up();
    p.pfd_skew_s = 3e-12;
    Loop loop(p, Logic::ipath);
    LockStart s;
    s.band = kStartBand;
    s.trim = kStartTrim;
    s.acc = kStartAcc;
    s.f_hz = 16 * p.f_ref_hz;
    s.hold = true;
    loop.start_in_lock(s);
    double rest = 0;
    loop.run_cycles(1000, [&](const Cycle& c) {
        if (c.k >= 1000 - 16) rest += c.err_s / 16;  // the last 16 cycles
    });
    const double up = p.icp_up_a[kStartTrim], dn = p.icp_dn_a[kStartTrim];
    const double zero_charge = (dn - up) * p.pfd_reset_s / up - p.pfd_skew_s;
    std::fprintf(stderr, "resting phase error %.4f ps, zero pump charge at %.4f ps\n", rest * 1e12, zero_charge * 1e12);
    CHECK_NEAR(rest, zero_charge, 0.02e-12);
    const Transfer tr = jitter_transfer(loop, 2e-12, 0.5e6, 50e6, 5);
    const double g = g_of(p);
    for (std::size_t k = 0; k < tr.f_hz.size(); ++k) {
        const std::complex<double> z1 = std::polar(1.0, -2 * 3.14159265358979 * tr.f_hz[k] / p.f_ref_hz);
        const double want = 20 * std::log10(std::abs(g * z1 / (1.0 - (1 - g) * z1)));
        std::fprintf(stderr, "%.2f MHz: %.3f dB, H(z) %.3f dB\n", tr.f_hz[k] * 1e-6, tr.mag_db[k], want);
        CHECK_NEAR(tr.mag_db[k], want, 0.1);
    }
}

// The ring's white FM, held a reference cycle with σ² = S/(2T), is sampled like a Wiener process:
// PSD of the output phase S·T²/(4·sin²(πfT))/f0² · |1 − H|². Checked over 60–100 MHz.
TEST_CASE(ring_noise_matches_its_psd) {
    Params p = made_up();
    p.ring_fc_hz = 0;  // white FM alone
    const double f1 = 60e6, f2 = 100e6, t = 1 / p.f_ref_hz, f0 = 16 * p.f_ref_hz, g = g_of(p);
    auto rms = [&](bool noisy) {
        Noise n;
        n.ring = noisy;
        n.seed = 7;
        Loop loop(p, Logic::ipath, n);
        LockStart s;
        s.band = kStartBand;
        s.trim = kStartTrim;
        s.acc = kStartAcc;
        s.f_hz = f0;
        loop.start_in_lock(s);
        loop.run_cycles(2000);
        return output_jitter(loop, 1L << 16, f1, f2);
    };
    const double measured = std::sqrt(std::pow(rms(true), 2) - std::pow(rms(false), 2));
    const double s_f = 2 * std::pow(10.0, p.ring_l1m_dbc / 10) * 1e12;
    double var = 0;
    const int steps = 4000;
    for (int i = 0; i < steps; ++i) {
        const double f = f1 + (i + 0.5) * (f2 - f1) / steps;
        const std::complex<double> z1 = std::polar(1.0, -2 * 3.14159265358979 * f * t);
        const double hp = std::norm((1.0 - z1) / (1.0 - (1 - g) * z1));
        const double sn = std::sin(3.14159265358979 * f * t);
        var += s_f * t * t / (4 * sn * sn) / (f0 * f0) * hp * (f2 - f1) / steps;
    }
    std::fprintf(stderr, "ring noise 60-100 MHz: %.4f ps, expected %.4f ps\n", measured * 1e12, std::sqrt(var) * 1e12);
    CHECK_NEAR(measured, std::sqrt(var), 0.08 * std::sqrt(var));
}

// ---- spectra ---------------------------------------------------------------------------------------

TEST_CASE(tone_reads_amplitude_and_phase) {
    std::vector<double> x, t;
    const double f = 3e6;
    for (int k = 0; k < 1000; ++k) {
        t.push_back(k * 3.2e-9);
        x.push_back(1e-12 + 5e-15 * k + 2e-12 * std::cos(2 * 3.14159265358979 * f * t.back() + 0.7));
    }
    const auto a = tone(x, t, f);
    CHECK_NEAR(std::abs(a), 2e-12, 1e-15);
    CHECK_NEAR(std::arg(a), 0.7, 1e-3);
}

TEST_CASE(integrated_rms_of_a_tone_and_white_noise) {
    const double fs = 312.5e6;
    std::vector<double> x(1 << 16);
    for (std::size_t k = 0; k < x.size(); ++k) x[k] = 3e-12 * std::sin(2 * 3.14159265358979 * 10e6 * k / fs);
    CHECK_NEAR(integrated_rms(x, fs, 1e6, 100e6, 1 << 15), 3e-12 / std::sqrt(2.0), 0.02e-12);
    CHECK(integrated_rms(x, fs, 20e6, 100e6, 1 << 15) < 0.01e-12);  // the tone lies outside
    std::mt19937_64 rng(3);
    std::normal_distribution<double> gauss;
    for (auto& v : x) v = 1e-12 * gauss(rng);  // white: variance spread evenly to fs/2
    CHECK_NEAR(integrated_rms(x, fs, 0, fs / 4, 1 << 15), 1e-12 / std::sqrt(2.0), 0.03e-12);
}

// ---- the band legs' mismatch and a stopped reference ---------------------------------------------

// Each leg that a band switches on adds its error times its weight in band steps, a band step
// being the curves' local step (f(b + 1) − f(b − 1))/2, one-sided at band 15.
TEST_CASE(band_legs_add_their_steps) {
    const Params p = made_up();
    const LegArray e{0.01, 0.02, 0.0, 0.03};
    const double x = 0.3;
    const double step3 = (ring_hz(p, 4, x) - ring_hz(p, 2, x)) / 2, step15 = ring_hz(p, 15, x) - ring_hz(p, 14, x);
    CHECK_NEAR(band_leg_hz(p, e, 0, x), 0.0, 1e-9);
    CHECK_NEAR(band_leg_hz(p, e, 3, x), (0.01 * 1 + 0.02 * 2) * step3, 1e-6);
    CHECK_NEAR(band_leg_hz(p, e, 15, x), (0.01 + 0.04 + 0.0 + 0.24) * step15, 1e-6);
    bool threw = false;
    try {
        band_leg_sigma(p);  // no gm/Id for a made-up corner
    } catch (const Error&) {
        threw = true;
    }
    CHECK(threw);
    const LegArray s = band_leg_sigma(read_params(std::string(MODEL_CASES_DIR) + "/params_tt.txt"));
    CHECK_NEAR(s[0], 13.68 * 0.010 / std::sqrt(25.0), 1e-12);
    CHECK_NEAR(s[3], 13.68 * 0.010 / std::sqrt(200.0), 1e-12);
}

// A stopped reference has no edge from the stop to the restart, then rises at the restart and
// every period after it.
TEST_CASE(ref_stop_holds_the_reference) {
    const Params p = made_up();
    Loop loop(p, Logic::ipath);
    LockStart s;
    s.band = kStartBand;
    s.trim = kStartTrim;
    s.acc = kStartAcc;
    s.f_hz = 16 * p.f_ref_hz;
    loop.start_in_lock(s);
    const double T = 1 / p.f_ref_hz, t_stop = 10.5 * T, t_restart = 40.25 * T;
    loop.ref_stop(t_stop, t_restart);
    std::vector<double> t;
    loop.run_until(t_restart + 5.6 * T, [&](const Cycle& c) { t.push_back(c.t); });
    std::size_t i = 0;
    while (i < t.size() && t[i] < t_stop) ++i;
    CHECK(i == 11);  // edges 0..10
    CHECK(i < t.size() && std::fabs(t[i] - t_restart) < 1e-15);
    CHECK(t.size() == i + 6);
    for (std::size_t k = i + 1; k < t.size(); ++k) CHECK_NEAR(t[k] - t[k - 1], T, 1e-15);
}

// A band switch (forced at t_sw, 70 ps before reference edge 12, band 9 → 13, proportional path
// off, accumulator held, the DAC axis flat around the held code): the ring's cycles follow f_old
// until t_sw, then f_new·s + (f_old − f_new)·G(s), G = delay + tau·(1 − e^(−(s − delay)/tau)) past
// the delay, within 1e-6 cycles at every reference edge; the same switch with delay and tau
// swapped, or tau doubled, misses by over 2e-3 cycles at edge 12 (so the check tells them apart).
TEST_CASE(band_switch_follows_its_delay_and_tau) {
    Params p = made_up();
    p.band_delay_s = 40e-12;
    p.band_tau_s = 60e-12;
    for (auto& i : p.icp_up_a) i = 0;
    for (auto& i : p.icp_dn_a) i = 0;
    for (int c = 90; c <= 112; ++c) p.dac_table[c] = p.dac_table[101];
    Loop loop(p, Logic::ipath);
    LockStart s;
    s.band = 9;
    s.acc = 101 << 8;
    s.hold = true;
    loop.start_in_lock(s);
    const double t_sw = 12 / p.f_ref_hz - 70e-12;
    loop.force_band(t_sw, 13);
    const double fo = ring_hz(p, 9, p.dac_table[101]), fn = ring_hz(p, 13, p.dac_table[101]);
    std::vector<double> t, rc;
    loop.run_cycles(40, [&](const Cycle& c) {
        t.push_back(c.t);
        rc.push_back(c.ring_cycles);
    });
    auto worst = [&](double delay, double tau) {
        double w = 0;
        for (std::size_t k = 0; k < t.size(); ++k) {
            const double sw = t[k] - t_sw;
            double want = rc[0] + fo * (t[k] - t[0]);
            if (sw > 0) want -= (fo - fn) * (sw - band_switch_integral(delay, tau, sw));
            w = std::max(w, std::fabs(rc[k] - want));
        }
        return w;
    };
    std::fprintf(stderr, "band switch: %.4g -> %.4g GHz; worst error %.3g cycles (swapped %.3g, tau doubled %.3g)\n",
                 fo * 1e-9, fn * 1e-9, worst(40e-12, 60e-12), worst(60e-12, 40e-12), worst(40e-12, 120e-12));
    CHECK(t.front() < t_sw && t.back() > t_sw + 1e-9);
    CHECK(worst(40e-12, 60e-12) < 1e-6);
    CHECK(worst(60e-12, 40e-12) > 2e-3);
    CHECK(worst(40e-12, 120e-12) > 2e-3);
    // the weight's known values: 1 in the delay, e^-1 one tau after it, G = delay + tau settled
    CHECK_NEAR(band_switch_left(40e-12, 60e-12, 30e-12), 1, 0);
    CHECK_NEAR(band_switch_left(40e-12, 60e-12, 100e-12), std::exp(-1.0), 1e-12);
    CHECK_NEAR(band_switch_integral(40e-12, 60e-12, 5e-9), 100e-12, 1e-18);
    CHECK_NEAR(band_switch_integral(100e-12, 0, 5e-9), 100e-12, 1e-18);
    CHECK_NEAR(band_switch_left(100e-12, 0, 101e-12), 0, 0);
}
