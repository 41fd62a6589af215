// Waveform arithmetic; see wave.hpp.
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "spice.hpp"

namespace lut {

namespace {

// Two or more samples, each finite, time strictly increasing (a NaN time fails the comparison).
void check(const std::vector<double>& t, const std::vector<double>& v) {
    if (t.size() != v.size() || t.size() < 2) throw Error("waveform: fewer than two samples");
    for (std::size_t i = 0; i < t.size(); ++i)
        if (!std::isfinite(t[i]) || !std::isfinite(v[i]))
            throw Error("waveform: non-finite sample at point " + std::to_string(i));
    for (std::size_t i = 1; i < t.size(); ++i)
        if (!(t[i] > t[i - 1])) throw Error("waveform: time not strictly increasing");
}

double at(const std::vector<double>& t, const std::vector<double>& y, double x) {
    auto it = std::upper_bound(t.begin(), t.end(), x);
    if (it == t.begin()) return y.front();
    if (it == t.end()) return y.back();
    std::size_t i = static_cast<std::size_t>(it - t.begin());
    double a = (x - t[i - 1]) / (t[i] - t[i - 1]);
    return y[i - 1] + a * (y[i] - y[i - 1]);
}

}  // namespace

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double level, Edge edge) {
    check(t, v);
    if (!std::isfinite(level)) throw Error("waveform: crossing level is not a finite number");
    std::vector<double> out;
    for (std::size_t i = 1; i < t.size(); ++i) {
        double a = v[i - 1] - level, b = v[i] - level;
        bool hit = (edge == Edge::rise) ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
        if (hit) out.push_back(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b));
    }
    return out;
}

double integral(const std::vector<double>& t, const std::vector<double>& y, double t0, double t1) {
    check(t, y);
    if (!(t1 > t0) || t0 < t.front() || t1 > t.back())
        throw Error("waveform: integration window outside the simulated time");
    double sum = 0, tp = t0, yp = at(t, y, t0);
    for (std::size_t i = 0; i < t.size(); ++i) {
        if (t[i] <= t0) continue;
        if (t[i] >= t1) break;
        sum += 0.5 * (yp + y[i]) * (t[i] - tp);
        tp = t[i];
        yp = y[i];
    }
    sum += 0.5 * (yp + at(t, y, t1)) * (t1 - tp);
    return sum;
}

double mean(const std::vector<double>& t, const std::vector<double>& y, double t0, double t1) {
    return integral(t, y, t0, t1) / (t1 - t0);
}

double peak(const std::vector<double>& t, const std::vector<double>& y, double t0, double t1) {
    check(t, y);
    bool any = false;
    double m = 0;
    for (std::size_t i = 0; i < t.size(); ++i)
        if (t[i] >= t0 && t[i] <= t1) {
            if (!any || y[i] > m) m = y[i];
            any = true;
        }
    if (!any) throw Error("waveform: no sample in the peak window");
    return m;
}

}  // namespace lut
