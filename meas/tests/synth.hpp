// Synthetic inputs for the tests: raw files in ngspice's two layouts and wrdata text, written here
// from the layout ngspice 45 writes (see tests/cases/meas/clocks.cir for files ngspice wrote), and
// clocks with known edges.
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include <unistd.h>

namespace synth {

constexpr double kPi = 3.14159265358979323846;

// A scratch folder for one case, removed when the case ends.
struct Scratch {
    std::filesystem::path dir;
    explicit Scratch(const std::string& name) {
        dir = std::filesystem::temp_directory_path() /
              ("luce_meas_" + name + "_" + std::to_string(static_cast<long>(getpid())));
        std::filesystem::remove_all(dir);
        std::filesystem::create_directories(dir);
    }
    ~Scratch() {
        std::error_code ec;
        std::filesystem::remove_all(dir, ec);
    }
    std::string file(const std::string& n) const { return (dir / n).string(); }
};

struct Data {
    std::vector<std::string> names;  // vectors after time, e.g. "v(ck)"
    std::vector<double> time;
    std::vector<std::vector<double>> cols;
};

inline std::string type_of(const std::string& n) { return n.rfind("i(", 0) == 0 ? "current" : "voltage"; }

inline std::string raw_header(const Data& d, const std::string& plotname, std::size_t npoints, bool binary) {
    std::string h = "Title: synthetic meas test\nDate: Mon Dec 21 12:00:00  2026\n"
                    "Command: ngspice-45\nPlotname: " + plotname + "\nFlags: real\n";
    h += "No. Variables: " + std::to_string(d.names.size() + 1) + "\n";
    h += "No. Points: " + std::to_string(npoints) + "\nVariables:\n\t0\ttime\ttime\n";
    for (std::size_t k = 0; k < d.names.size(); ++k)
        h += "\t" + std::to_string(k + 1) + "\t" + d.names[k] + "\t" + type_of(d.names[k]) + "\n";
    h += binary ? "Binary:\n" : "Values:\n";
    return h;
}

inline std::string raw_ascii(const Data& d, const std::string& plotname = "Transient Analysis") {
    std::string s = raw_header(d, plotname, d.time.size(), false);
    char buf[64];
    for (std::size_t p = 0; p < d.time.size(); ++p) {
        std::snprintf(buf, sizeof buf, " %zu\t%.17e\n", p, d.time[p]);
        s += buf;
        for (const auto& c : d.cols) {
            std::snprintf(buf, sizeof buf, "\t%.17e\n", c[p]);
            s += buf;
        }
        s += "\n";
    }
    return s;
}

inline std::string raw_binary(const Data& d, const std::string& plotname = "Transient Analysis") {
    std::string s = raw_header(d, plotname, d.time.size(), true);
    auto put = [&s](double x) {
        char b[sizeof(double)];
        std::memcpy(b, &x, sizeof b);  // native order: little-endian on the hosts ngspice runs on here
        s.append(b, sizeof b);
    };
    for (std::size_t p = 0; p < d.time.size(); ++p) {
        put(d.time[p]);
        for (const auto& c : d.cols) put(c[p]);
    }
    return s;
}

// wrdata layout: (time value) pairs, with or without the names line (wr_vecnames).
inline std::string wrdata(const Data& d, bool names) {
    std::string s;
    char buf[64];
    if (names) {
        for (const auto& n : d.names) s += " time            " + n + " ";
        s += "\n";
    }
    for (std::size_t p = 0; p < d.time.size(); ++p) {
        for (const auto& c : d.cols) {
            std::snprintf(buf, sizeof buf, " %.17e  %.17e ", d.time[p], c[p]);
            s += buf;
        }
        s += "\n";
    }
    return s;
}

inline void write(const std::string& path, const std::string& bytes) {
    std::ofstream f(path, std::ios::binary);
    f.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
}

inline std::vector<double> grid(double t_end, double dt) {
    std::vector<double> t;
    std::size_t n = static_cast<std::size_t>(std::llround(t_end / dt));
    for (std::size_t k = 0; k <= n; ++k) t.push_back(static_cast<double>(k) * dt);
    return t;
}

// Trapezoid clock between 0 and vhi with linear ramps of `ramp`: rising ramps centred on `rises`,
// falling ramps `high` later. With samples every dt ≤ ramp/2 each mid-level crossing lies between
// two samples on the same ramp, so linear interpolation finds it exactly.
inline std::vector<double> clock(const std::vector<double>& t, const std::vector<double>& rises, double high,
                                 double ramp, double vhi = 0.7) {
    std::vector<std::pair<double, double>> bp;  // breakpoints of the piecewise-linear wave
    bp.push_back({-1.0, 0.0});
    for (double r : rises) {
        bp.push_back({r - ramp / 2, 0.0});
        bp.push_back({r + ramp / 2, vhi});
        bp.push_back({r + high - ramp / 2, vhi});
        bp.push_back({r + high + ramp / 2, 0.0});
    }
    bp.push_back({1.0, 0.0});
    std::vector<double> v(t.size());
    std::size_t j = 1;
    for (std::size_t k = 0; k < t.size(); ++k) {
        while (bp[j].first < t[k]) ++j;
        const auto& a = bp[j - 1];
        const auto& b = bp[j];
        v[k] = b.first == a.first ? b.second : a.second + (b.second - a.second) * (t[k] - a.first) / (b.first - a.first);
    }
    return v;
}

// Rising-edge times k·period + offset + extra[k] for k = 0..n-1.
inline std::vector<double> edges(std::size_t n, double period, double offset, const std::vector<double>& extra = {}) {
    std::vector<double> e;
    for (std::size_t k = 0; k < n; ++k) e.push_back(offset + static_cast<double>(k) * period + (k < extra.size() ? extra[k] : 0.0));
    return e;
}

// Phase-modulated clock vdd/2·(1 + sin(2π·f0·t + Σ β_h·sin(2π·h·fref·t))): its first sidebands stand
// at 20·log10(β_h/2) dBc (narrowband). betas[h-1] is β_h.
inline std::vector<double> pm_clock(const std::vector<double>& t, double f0, double fref,
                                    const std::vector<double>& betas, double vdd = 0.7) {
    std::vector<double> v(t.size());
    for (std::size_t k = 0; k < t.size(); ++k) {
        double ph = 2 * kPi * f0 * t[k];
        for (std::size_t h = 0; h < betas.size(); ++h) ph += betas[h] * std::sin(2 * kPi * static_cast<double>(h + 1) * fref * t[k]);
        v[k] = 0.5 * vdd * (1 + std::sin(ph));
    }
    return v;
}

// β for a sideband of `dbc`.
inline double beta_for(double dbc) { return 2 * std::pow(10.0, dbc / 20); }

}  // namespace synth
