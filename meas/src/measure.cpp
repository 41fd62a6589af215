// Edge times, period, TIE, phase error, charge per cycle and time averages.
#include "luce/meas.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace luce::meas {
namespace {

void check_pair(const std::vector<double>& t, const std::vector<double>& v) {
    if (t.size() != v.size())
        throw Error("time and vector differ in length (" + std::to_string(t.size()) + " and " +
                    std::to_string(v.size()) + ")");
    if (t.size() < 2) throw Error("fewer than two samples");
}

// check_pair, and every sample finite with time never running backwards (equal times, as at a
// breakpoint, are allowed). The readers check this too; these checks hold for data from elsewhere.
void check_samples(const std::vector<double>& t, const std::vector<double>& v) {
    check_pair(t, v);
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (!std::isfinite(t[k]) || !std::isfinite(v[k]))
            throw Error("non-finite sample at point " + std::to_string(k) + " (time " + std::to_string(t[k]) +
                        ", value " + std::to_string(v[k]) + ")");
        if (k > 0 && t[k] < t[k - 1])
            throw Error("time runs backwards at point " + std::to_string(k) + " (" + std::to_string(t[k - 1]) +
                        " then " + std::to_string(t[k]) + ")");
    }
}

// Integral of v over [a, b] on checked samples; see integral().
double integral_of(const std::vector<double>& t, const std::vector<double>& v, double a, double b);

// v at time x (linear interpolation), x within [t.front(), t.back()].
double interp(const std::vector<double>& t, const std::vector<double>& v, double x) {
    auto it = std::upper_bound(t.begin(), t.end(), x);
    if (it == t.begin()) return v.front();
    if (it == t.end()) return v.back();
    std::size_t k = static_cast<std::size_t>(it - t.begin());
    double t0 = t[k - 1], t1 = t[k];
    if (t1 == t0) return v[k];
    return v[k - 1] + (v[k] - v[k - 1]) * (x - t0) / (t1 - t0);
}

}  // namespace

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double thr,
                              Slope slope, double from, double to) {
    check_samples(t, v);
    if (!std::isfinite(thr)) throw Error("crossings: the threshold is not a finite number");
    if (std::isnan(from) || std::isnan(to)) throw Error("crossings: the window is not a number");
    std::vector<double> out;
    for (std::size_t k = 1; k < t.size(); ++k) {
        double a = v[k - 1], b = v[k];
        bool hit = slope == Slope::rising ? (a < thr && b >= thr) : (a > thr && b <= thr);
        if (!hit) continue;
        double tc = t[k - 1] + (thr - a) / (b - a) * (t[k] - t[k - 1]);
        if (tc >= from && tc <= to) out.push_back(tc);
    }
    return out;
}

double midlevel(const std::vector<double>& t, const std::vector<double>& v, double from, double to) {
    check_samples(t, v);
    double lo = kInf, hi = -kInf;
    for (std::size_t k = 0; k < t.size(); ++k)
        if (t[k] >= from && t[k] <= to) {
            lo = std::min(lo, v[k]);
            hi = std::max(hi, v[k]);
        }
    if (!(hi >= lo)) throw Error("no samples in the window");
    if (hi == lo) throw Error("the vector is constant in the window (no clock)");
    return 0.5 * (lo + hi);
}

Period period(const std::vector<double>& edges, std::size_t last) {
    if (edges.size() < 2) throw Error("too few edges: " + std::to_string(edges.size()) + ", need at least 2");
    std::size_t n = last == 0 ? edges.size() - 1 : last;
    if (edges.size() < n + 1)
        throw Error("too few edges: " + std::to_string(edges.size()) + ", need " + std::to_string(n + 1) +
                    " for " + std::to_string(n) + " cycles");
    Period p;
    p.cycles = n;
    p.period = (edges.back() - edges[edges.size() - 1 - n]) / static_cast<double>(n);
    if (!(p.period > 0)) throw Error("edges do not advance in time");
    p.frequency = 1.0 / p.period;
    return p;
}

Tie tie_fit(const std::vector<double>& edges, std::size_t last) {
    if (edges.size() < 3) throw Error("too few edges for TIE: " + std::to_string(edges.size()) + ", need at least 3");
    std::size_t n = last == 0 ? edges.size() : last + 1;
    if (edges.size() < n)
        throw Error("too few edges: " + std::to_string(edges.size()) + ", need " + std::to_string(n) +
                    " for " + std::to_string(n - 1) + " cycles");
    Tie r;
    r.edges.assign(edges.end() - static_cast<std::ptrdiff_t>(n), edges.end());
    // Least squares t_k = a + b·k, k = 0..n-1; times taken from the first edge for precision.
    const double t0 = r.edges.front();
    const double kbar = 0.5 * static_cast<double>(n - 1);
    double tbar = 0;
    for (double e : r.edges) tbar += e - t0;
    tbar /= static_cast<double>(n);
    double sxy = 0, sxx = 0;
    for (std::size_t k = 0; k < n; ++k) {
        double dk = static_cast<double>(k) - kbar;
        sxy += dk * (r.edges[k] - t0 - tbar);
        sxx += dk * dk;
    }
    const double b = sxy / sxx;
    if (!(b > 0)) throw Error("edges do not advance in time");
    r.period = b;
    double lo = kInf, hi = -kInf, ss = 0;
    for (std::size_t k = 0; k < n; ++k) {
        double e = (r.edges[k] - t0) - (tbar + b * (static_cast<double>(k) - kbar));
        r.tie.push_back(e);
        lo = std::min(lo, e);
        hi = std::max(hi, e);
        ss += e * e;
    }
    r.pp = hi - lo;
    r.rms = std::sqrt(ss / static_cast<double>(n));
    return r;
}

Phase phase(const std::vector<double>& ref, const std::vector<double>& fb, double t_begin, double t_end,
            std::size_t last) {
    if (ref.size() < 2) throw Error("too few reference edges: " + std::to_string(ref.size()));
    if (fb.empty()) throw Error("no feedback edges");
    if (last == 0) throw Error("phase: --last must be at least 1");
    const double tref = (ref.back() - ref.front()) / static_cast<double>(ref.size() - 1);
    if (!(tref > 0)) throw Error("reference edges do not advance in time");
    for (std::size_t k = 1; k < ref.size(); ++k)
        if (!(ref[k] > ref[k - 1])) throw Error("reference edges do not advance in time");
    for (std::size_t k = 1; k < fb.size(); ++k)
        if (!(fb[k] > fb[k - 1])) throw Error("feedback edges do not advance in time");
    Phase p;
    for (std::size_t i = 0; i < ref.size(); ++i) {
        const double r = ref[i];
        if (r - 0.5 * tref < t_begin || r + 0.5 * tref > t_end) continue;
        auto it = std::lower_bound(fb.begin(), fb.end(), r);
        double best = kInf;
        if (it != fb.end()) best = *it - r;  // fb at or after r
        if (it != fb.begin() && r - *(it - 1) < std::fabs(best)) best = *(it - 1) - r;  // earlier fb nearer
        // This reference edge's period: (lo, hi], from the midpoint to the previous reference edge
        // to the midpoint to the next (half the mean period where there is none). It must hold
        // exactly one fb edge, the one paired: else fb runs at another rate or missed an edge, and
        // the nearest edge would read a phase error that is not there.
        const double lo = i > 0 ? 0.5 * (ref[i - 1] + r) : r - 0.5 * tref;
        const double hi = i + 1 < ref.size() ? 0.5 * (r + ref[i + 1]) : r + 0.5 * tref;
        const auto first = std::upper_bound(fb.begin(), fb.end(), lo);
        const auto last = std::upper_bound(fb.begin(), fb.end(), hi);
        const long n = static_cast<long>(last - first);
        if (n != 1 || !(r + best > lo && r + best <= hi))
            throw Error("phase: " + std::to_string(n) + " feedback edges in the reference period around the " +
                        "reference edge at " + std::to_string(r * 1e9) + " ns, need exactly 1 (feedback at " +
                        "another rate than the reference, a missing edge, or a cycle slip)");
        p.ref.push_back(r);
        p.error.push_back(best);
    }
    if (p.error.size() < last)
        throw Error("too few reference cycles for the phase error: " + std::to_string(p.error.size()) +
                    " paired, need " + std::to_string(last));
    p.used = last;
    double sum = 0, peak = 0;
    for (std::size_t k = p.error.size() - last; k < p.error.size(); ++k) {
        sum += p.error[k];
        peak = std::max(peak, std::fabs(p.error[k]));
    }
    p.spe = sum / static_cast<double>(last);
    p.peak = peak;
    return p;
}

double peak_error(const Phase& p) {
    if (p.error.empty()) throw Error("no phase pairs");
    double peak = 0;
    for (double e : p.error)
        if (std::fabs(e) > std::fabs(peak)) peak = e;
    return peak;
}

double settle_time(const Phase& p, double tol, double t0) {
    if (p.error.empty()) throw Error("no phase pairs");
    if (!(tol > 0)) throw Error("settling band must be positive");
    std::size_t k = p.error.size();
    while (k > 0 && std::fabs(p.error[k - 1]) <= tol) --k;
    if (k == p.error.size())
        throw Error("phase error not settled within +/- " + std::to_string(tol * 1e12) + " ps: the last pair is " +
                    std::to_string(p.error.back() * 1e12) + " ps");
    return p.ref[k] - t0;
}

double integral(const std::vector<double>& t, const std::vector<double>& v, double a, double b) {
    check_samples(t, v);
    return integral_of(t, v, a, b);
}

namespace {

double integral_of(const std::vector<double>& t, const std::vector<double>& v, double a, double b) {
    if (!(a <= b) || a < t.front() || b > t.back()) throw Error("integral: window outside the data");
    // First sample strictly after a, last sample strictly before b.
    std::size_t i = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), a) - t.begin());
    std::size_t j = static_cast<std::size_t>(std::lower_bound(t.begin(), t.end(), b) - t.begin());
    double x0 = a, y0 = interp(t, v, a), s = 0;
    for (std::size_t k = i; k < j; ++k) {
        s += 0.5 * (y0 + v[k]) * (t[k] - x0);
        x0 = t[k];
        y0 = v[k];
    }
    s += 0.5 * (y0 + interp(t, v, b)) * (b - x0);
    return s;
}

}  // namespace

double average(const std::vector<double>& t, const std::vector<double>& v, double from, double to) {
    check_samples(t, v);
    double a = std::max(from, t.front()), b = std::min(to, t.back());
    if (!(b > a)) throw Error("average: empty window");
    return integral_of(t, v, a, b) / (b - a);
}

Charge charge_per_cycle(const std::vector<double>& t, const std::vector<double>& i,
                        const std::vector<double>& ref, double from, double to) {
    check_samples(t, i);
    double a = std::max(from, t.front()), b = std::min(to, t.back());
    Charge c;
    for (std::size_t k = 0; k + 1 < ref.size(); ++k) {
        if (ref[k] < a || ref[k + 1] > b) continue;
        c.start.push_back(ref[k]);
        c.q.push_back(integral_of(t, i, ref[k], ref[k + 1]));
    }
    if (c.q.empty())
        throw Error("no whole reference cycle in the window (" + std::to_string(ref.size()) + " reference edges)");
    double sum = 0, peak = 0;
    for (double q : c.q) {
        sum += q;
        if (std::fabs(q) > std::fabs(peak)) peak = q;
    }
    c.mean = sum / static_cast<double>(c.q.size());
    c.peak = peak;
    return c;
}

}  // namespace luce::meas
