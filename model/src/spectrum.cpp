// Welch's PSD and tone correlation (see spectrum.hpp).
#include "spectrum.hpp"

#include <cmath>

#include "luce/model.hpp"

namespace luce::model {
namespace {

constexpr double kPi = 3.14159265358979323846;

void fft(std::vector<std::complex<double>>& a) {  // in place, radix 2
    const std::size_t n = a.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(a[i], a[j]);
    }
    for (std::size_t len = 2; len <= n; len <<= 1) {
        const std::complex<double> w(std::cos(-2 * kPi / len), std::sin(-2 * kPi / len));
        for (std::size_t i = 0; i < n; i += len) {
            std::complex<double> wk(1, 0);
            for (std::size_t k = 0; k < len / 2; ++k) {
                const auto u = a[i + k], v = a[i + k + len / 2] * wk;
                a[i + k] = u + v;
                a[i + k + len / 2] = u - v;
                wk *= w;
            }
        }
    }
}

std::vector<double> detrend(const double* x, std::size_t n) {
    double st = 0, sx = 0, stt = 0, stx = 0;
    for (std::size_t k = 0; k < n; ++k) {
        st += k;
        sx += x[k];
        stt += double(k) * k;
        stx += k * x[k];
    }
    const double b = (n * stx - st * sx) / (n * stt - st * st), a = (sx - b * st) / n;
    std::vector<double> y(n);
    for (std::size_t k = 0; k < n; ++k) y[k] = x[k] - a - b * k;
    return y;
}

}  // namespace

double integrated_rms(const std::vector<double>& x, double fs, double f1, double f2, std::size_t seg) {
    if (seg < 16 || (seg & (seg - 1)) || x.size() < seg) throw Error("integrated_rms: record shorter than one segment");
    std::vector<double> w(seg);
    double sw2 = 0;
    for (std::size_t k = 0; k < seg; ++k) {
        w[k] = 0.5 - 0.5 * std::cos(2 * kPi * k / seg);
        sw2 += w[k] * w[k];
    }
    std::vector<double> psd(seg / 2 + 1, 0.0);
    int nseg = 0;
    for (std::size_t s = 0; s + seg <= x.size(); s += seg / 2, ++nseg) {
        const auto y = detrend(&x[s], seg);
        std::vector<std::complex<double>> a(seg);
        for (std::size_t k = 0; k < seg; ++k) a[k] = y[k] * w[k];
        fft(a);
        for (std::size_t k = 1; k <= seg / 2; ++k) psd[k] += 2 * std::norm(a[k]) / (fs * sw2);  // one-sided
    }
    const double df = fs / seg;
    double p = 0;
    for (std::size_t k = 1; k <= seg / 2; ++k) {
        const double lo = std::max(f1, (k - 0.5) * df), hi = std::min(f2, (k + 0.5) * df);
        if (hi > lo) p += psd[k] / nseg * (hi - lo);
    }
    return std::sqrt(p);
}

std::complex<double> tone(const std::vector<double>& x, const std::vector<double>& t, double f) {
    // least squares x ≈ a + b·u + c·cos ωt + d·sin ωt (u = t − t0, scaled), then A = c − j·d
    const std::size_t n = x.size();
    if (n < 8 || t.size() != n) throw Error("tone: too few samples");
    const double t0 = t.front(), span = t.back() - t.front();
    double m[4][5] = {};
    for (std::size_t k = 0; k < n; ++k) {
        const double ph = 2 * kPi * f * t[k];
        const double g[4] = {1, (t[k] - t0) / span, std::cos(ph), std::sin(ph)};
        for (int r = 0; r < 4; ++r) {
            for (int c = 0; c < 4; ++c) m[r][c] += g[r] * g[c];
            m[r][4] += g[r] * x[k];
        }
    }
    for (int c = 0; c < 4; ++c) {  // Gauss-Jordan with partial pivoting
        int piv = c;
        for (int r = c + 1; r < 4; ++r)
            if (std::fabs(m[r][c]) > std::fabs(m[piv][c])) piv = r;
        for (int k = 0; k < 5; ++k) std::swap(m[c][k], m[piv][k]);
        if (std::fabs(m[c][c]) < 1e-300) throw Error("tone: singular fit");
        for (int r = 0; r < 4; ++r) {
            if (r == c) continue;
            const double q = m[r][c] / m[c][c];
            for (int k = c; k < 5; ++k) m[r][k] -= q * m[c][k];
        }
    }
    return {m[2][4] / m[2][2], -m[3][4] / m[3][3]};
}

}  // namespace luce::model
