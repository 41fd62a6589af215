// Reference spur: from the edges' TIE (the measurement) and from a windowed spectrum (a cross-check).
//
// A clock cos(2π·f0·t + φ(t)) with φ = β·sin(2π·fref·t) has first sidebands J1(β)/J0(β) ≈ β/2 of
// its carrier. Its rising edges fall where 2π·f0·t + φ = 2πk, i.e. t_k = k/f0 − φ/(2π·f0): the TIE
// is a sinusoid of amplitude A = β/(2π·f0) at fref, so the sideband is π·f0·A. The same holds for
// every harmonic of a square clock relative to its own fundamental, so the edges alone give it.
#include "luce/meas.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>

namespace luce::meas {
namespace {

constexpr double kPi = 3.14159265358979323846;

// Solves the normal equations (A^T A) x = A^T y by Gaussian elimination with partial pivoting.
std::vector<double> least_squares(const std::vector<std::vector<double>>& cols, const std::vector<double>& y) {
    const std::size_t m = cols.size(), n = y.size();
    std::vector<std::vector<double>> a(m, std::vector<double>(m + 1, 0.0));
    for (std::size_t i = 0; i < m; ++i) {
        for (std::size_t j = 0; j < m; ++j) {
            double s = 0;
            for (std::size_t k = 0; k < n; ++k) s += cols[i][k] * cols[j][k];
            a[i][j] = s;
        }
        double s = 0;
        for (std::size_t k = 0; k < n; ++k) s += cols[i][k] * y[k];
        a[i][m] = s;
    }
    for (std::size_t c = 0; c < m; ++c) {
        std::size_t piv = c;
        for (std::size_t r = c + 1; r < m; ++r)
            if (std::fabs(a[r][c]) > std::fabs(a[piv][c])) piv = r;
        if (!(std::fabs(a[piv][c]) > 1e-12 * static_cast<double>(n)))
            throw Error("spur fit is singular (too few edges for the harmonics asked)");
        std::swap(a[c], a[piv]);
        for (std::size_t r = 0; r < m; ++r) {
            if (r == c) continue;
            double f = a[r][c] / a[c][c];
            for (std::size_t j = c; j <= m; ++j) a[r][j] -= f * a[c][j];
        }
    }
    std::vector<double> x(m);
    for (std::size_t i = 0; i < m; ++i) x[i] = a[i][m] / a[i][i];
    return x;
}

double to_dbc(double ratio) { return 20.0 * std::log10(std::max(ratio, 1e-30)); }

}  // namespace

Spur spur_from_edges(const std::vector<double>& edges, double fref, double ref_cycles, int harmonics) {
    if (!(fref > 0)) throw Error("spur: fref must be positive");
    if (harmonics < 1) throw Error("spur: at least one harmonic");
    if (edges.size() < 3) throw Error("too few edges for the spur: " + std::to_string(edges.size()));
    const double span = edges.back() - edges.front();
    double cycles = ref_cycles > 0 ? ref_cycles : std::floor(span * fref * (1 + 1e-9));
    if (cycles < 1 || cycles / fref > span * (1 + 1e-9))
        throw Error("spur: the edges span " + std::to_string(span * fref) + " reference cycles, need " +
                    (ref_cycles > 0 ? std::to_string(ref_cycles) : std::string("at least 1")));
    // Half-open window (start, last edge]: whole reference periods hold whole sets of edges, on
    // which the harmonics of fref are orthogonal to one another.
    const double spacing = span / static_cast<double>(edges.size() - 1);
    const double start = edges.back() - cycles / fref;
    std::vector<double> e;
    for (double x : edges)
        if (x > start + 0.5 * spacing) e.push_back(x);
    const std::size_t n = e.size();
    const std::size_t unknowns = 2 + 2 * static_cast<std::size_t>(harmonics);
    if (n < 2 * unknowns)
        throw Error("spur: " + std::to_string(n) + " edges in the window, need " + std::to_string(2 * unknowns));
    // Ideal grid from a straight-line fit, then TIE against it.
    Tie line = tie_fit(e, 0);
    const double half = 0.5 * static_cast<double>(n - 1);
    const double t0 = e.front();
    std::vector<double> grid(n), y(n);
    for (std::size_t k = 0; k < n; ++k) {
        y[k] = line.tie[k];
        grid[k] = e[k] - line.tie[k] - t0;  // ideal time of edge k, from the first edge
    }
    // Joint fit of line and harmonics (they are not orthogonal on a window of non-whole cycles).
    std::vector<std::vector<double>> cols;
    cols.emplace_back(n, 1.0);
    cols.emplace_back(n);
    for (std::size_t k = 0; k < n; ++k) cols[1][k] = (static_cast<double>(k) - half) / half;
    for (int h = 1; h <= harmonics; ++h) {
        std::vector<double> c(n), s(n);
        for (std::size_t k = 0; k < n; ++k) {
            double w = 2 * kPi * h * fref * grid[k];
            c[k] = std::cos(w);
            s[k] = std::sin(w);
        }
        cols.push_back(c);
        cols.push_back(s);
    }
    std::vector<double> x = least_squares(cols, y);
    Spur r;
    r.f0 = 1.0 / (line.period + x[1] / half);
    r.edges = n;
    r.ref_cycles = cycles;
    for (int h = 1; h <= harmonics; ++h) {
        double a = std::hypot(x[2 * h], x[2 * h + 1]);
        r.harmonic_dbc.push_back(to_dbc(kPi * r.f0 * a));
        if (h == 1) r.amp = a;
    }
    r.dbc = r.harmonic_dbc[0];
    return r;
}

SpurFft spur_fft(const std::vector<double>& t, const std::vector<double>& v, double f0, double fref,
                 double ref_cycles, double dt, double to) {
    if (t.size() != v.size() || t.size() < 2) throw Error("spur_fft: bad data");
    if (!(f0 > 0) || !(fref > 0) || !(dt > 0)) throw Error("spur_fft: f0, fref and dt must be positive");
    if (ref_cycles < 8) throw Error("spur_fft: needs at least 8 reference cycles (window main lobe)");
    if (dt > 0.25 / f0) throw Error("spur_fft: step too coarse for the carrier");
    const double te = std::min(to, t.back());
    const double ts = te - ref_cycles / fref;
    if (ts < t.front())
        throw Error("spur_fft: the data hold " + std::to_string((te - t.front()) * fref) + " reference cycles, need " +
                    std::to_string(ref_cycles));
    const std::size_t n = static_cast<std::size_t>(std::floor((te - ts) / dt));
    std::vector<double> x(n);
    std::size_t j = 1;
    for (std::size_t k = 0; k < n; ++k) {
        double tk = ts + static_cast<double>(k) * dt;
        while (j + 1 < t.size() && t[j] < tk) ++j;
        double t0 = t[j - 1], t1 = t[j];
        x[k] = t1 == t0 ? v[j] : v[j - 1] + (v[j] - v[j - 1]) * (tk - t0) / (t1 - t0);
    }
    double mean = 0;
    for (double y : x) mean += y;
    mean /= static_cast<double>(n);
    const double a0 = 0.35875, a1 = 0.48829, a2 = 0.14128, a3 = 0.01168;  // 4-term Blackman-Harris
    for (std::size_t k = 0; k < n; ++k) {
        double p = 2 * kPi * static_cast<double>(k) / static_cast<double>(n - 1);
        x[k] = (x[k] - mean) * (a0 - a1 * std::cos(p) + a2 * std::cos(2 * p) - a3 * std::cos(3 * p));
    }
    auto mag = [&](double f) {
        std::complex<double> s = 0;
        for (std::size_t k = 0; k < n; ++k) s += x[k] * std::polar(1.0, -2 * kPi * f * dt * static_cast<double>(k));
        return std::abs(s);
    };
    const double c = mag(f0);
    if (!(c > 0)) throw Error("spur_fft: no carrier at f0");
    SpurFft r;
    r.f0 = f0;
    r.lower_dbc = to_dbc(mag(f0 - fref) / c);
    r.upper_dbc = to_dbc(mag(f0 + fref) / c);
    r.dbc = std::max(r.lower_dbc, r.upper_dbc);
    return r;
}

}  // namespace luce::meas
