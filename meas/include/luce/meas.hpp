// Luce measurement library: reads ngspice transient output and measures a clock's period, its
// time-interval error, the phase error between reference and feedback, the reference spur and
// the net charge of a current per reference cycle. Times are in seconds, charges in coulombs.
// Every function throws luce::meas::Error on input it cannot measure; none returns a silent zero.
#pragma once

#include <cstddef>
#include <istream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace luce::meas {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr double kInf = std::numeric_limits<double>::infinity();

// ---- Data ---------------------------------------------------------------------------------------

// One transient data set: the time scale and named vectors of the same length.
struct Trace {
    std::string source;                       // file name, for messages
    std::string plotname;                     // raw files: "Transient Analysis"
    std::vector<double> time;
    std::vector<std::string> names;           // as spelt in the file, e.g. "v(xdut.fb)", "i(vdd)"
    std::vector<std::vector<double>> values;  // values[k] belongs to names[k]

    // The vector named `name`: matched without regard to case; "x" also finds "v(x)", and
    // "i(x)" and "x#branch" find each other. Throws Error naming the vectors present.
    const std::vector<double>& vec(const std::string& name) const;
    bool has(const std::string& name) const;
};

// ngspice raw file, ASCII or binary (`set filetype=ascii|binary`), real transient data. The first
// transient plot in the file is read. `wanted` limits the vectors kept (all when empty); a wanted
// vector that is absent is an Error; values[k] then belongs to wanted[k]. Garbled, truncated or
// non-finite data is an Error.
Trace read_raw(const std::string& path, const std::vector<std::string>& wanted = {});
Trace read_raw(std::istream& in, const std::string& label, const std::vector<std::string>& wanted = {});

// Text columns as ngspice's wrdata writes them: (time value) pairs, one pair a vector, or with
// `wr_singlescale` one time column and the values. A first line of names (`wr_vecnames`) names
// the vectors and tells the layout; without it they are "1", "2", ..., and the columns are pairs
// when every other column equals the first. In `wanted`, "k" also asks for value column k.
Trace read_wrdata(const std::string& path, const std::vector<std::string>& wanted = {});
Trace read_wrdata(std::istream& in, const std::string& label, const std::vector<std::string>& wanted = {});

// A raw file when it starts with "Title:", otherwise wrdata text.
Trace read_trace(const std::string& path, const std::vector<std::string>& wanted = {});

// ---- Edges --------------------------------------------------------------------------------------

enum class Slope { rising, falling };

// Times at which v crosses thr in the direction `slope`, by linear interpolation between the two
// samples around the crossing, within [from, to]. A rising crossing is a sample below thr followed
// by one at or above it. A non-finite sample or threshold, or time running backwards, throws.
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double thr,
                              Slope slope, double from = -kInf, double to = kInf);

// (min + max) / 2 of v over the samples in [from, to]: the default threshold. Samples checked as
// by crossings(); so are they by integral(), average() and charge_per_cycle().
double midlevel(const std::vector<double>& t, const std::vector<double>& v, double from = -kInf,
                double to = kInf);

// Mean period over the last `last` cycles of the edge list (0: every cycle): needs last + 1 edges.
struct Period {
    double period = 0;     // s
    double frequency = 0;  // Hz
    std::size_t cycles = 0;
};
Period period(const std::vector<double>& edges, std::size_t last = 0);

// Time-interval error of each of the last `last` + 1 edges (0: every edge) against the ideal grid
// t = a + b·k fitted to them by least squares; TIE = edge − grid (positive: the edge is late).
struct Tie {
    double period = 0;  // fitted grid step b, s
    double pp = 0;      // max − min of tie, s
    double rms = 0;     // sqrt(mean(tie²)), s
    std::vector<double> tie;
    std::vector<double> edges;  // the edges used
};
Tie tie_fit(const std::vector<double>& edges, std::size_t last = 0);

// Phase error between reference and feedback rising edges. Each reference edge is paired with the
// nearest feedback edge (the later one on a tie); error = t_fb − t_ref, positive when fb lags ref.
// A reference edge is paired only when the data span [t_begin, t_end] holds half a reference
// period (the mean over ref_edges) on both its sides, else its nearest fb edge may lie outside the
// data. Each paired reference edge's period, (lo, hi] from the midpoint to the previous reference
// edge to the midpoint to the next (half the mean period where there is none), must hold exactly
// one fb edge, the one paired; else (fb at twice or half the rate, a missing fb edge, a cycle slip)
// it throws. spe is the mean of the last `last` errors, peak the largest |error| among them.
struct Phase {
    std::vector<double> ref;    // paired reference edges
    std::vector<double> error;  // fb − ref, s
    double spe = 0;
    double peak = 0;
    std::size_t used = 0;  // pairs in spe and peak
};
Phase phase(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges, double t_begin,
            double t_end, std::size_t last = 16);

// Of a phase-step response: the error of largest magnitude among all pairs, signed.
double peak_error(const Phase& p);

// Of a phase-step response: the time from t0 to the first paired reference edge from which every
// later |error| is at most tol. Throws when the last error exceeds tol (not settled in the data).
double settle_time(const Phase& p, double tol, double t0);

// Reference spur from the edges' phase. The TIE of the edges is fitted by least squares to
// a + b·k + Σ_h (c_h·cos(2π·h·fref·t_k) + d_h·sin(2π·h·fref·t_k)), h = 1..harmonics, over the
// edges of the last `ref_cycles` reference periods (0: every whole reference period present; the
// window is half-open, so that a ratio-N clock gives N edges a period).
// A sinusoidal TIE of amplitude A at fref is phase modulation of index β = 2π·f0·A, whose first
// sidebands stand at β/2 of the carrier (narrowband): spur = 20·log10(π·f0·A) dBc.
struct Spur {
    double f0 = 0;       // carrier, 1/b, Hz
    double amp = 0;      // A: TIE amplitude at fref, s
    double dbc = 0;      // 20·log10(π·f0·A)
    std::vector<double> harmonic_dbc;  // 20·log10(π·f0·A_h) at f0 ± h·fref, h = 1..harmonics
    std::size_t edges = 0;
    double ref_cycles = 0;
};
Spur spur_from_edges(const std::vector<double>& edges, double fref, double ref_cycles = 0, int harmonics = 3);

// Reference spur from the spectrum, as a cross-check: v is resampled at step dt on a uniform grid
// over the last `ref_cycles` reference periods before `to`, its mean removed, weighted by a
// 4-term Blackman-Harris window, and its Fourier transform evaluated at f0 and f0 ± fref.
struct SpurFft {
    double f0 = 0;
    double lower_dbc = 0;  // at f0 − fref
    double upper_dbc = 0;  // at f0 + fref
    double dbc = 0;        // the larger of the two
};
SpurFft spur_fft(const std::vector<double>& t, const std::vector<double>& v, double f0, double fref,
                 double ref_cycles, double dt, double to = kInf);

// ---- Charge -------------------------------------------------------------------------------------

// Integral of i over each reference cycle [ref_k, ref_k+1) lying wholly in [from, to] (trapezoids,
// with i interpolated at the cycle's ends). peak is the charge of largest magnitude, signed.
struct Charge {
    std::vector<double> start;  // each cycle's first reference edge
    std::vector<double> q;      // C
    double mean = 0;
    double peak = 0;
};
Charge charge_per_cycle(const std::vector<double>& t, const std::vector<double>& i,
                        const std::vector<double>& ref_edges, double from = -kInf, double to = kInf);

// Time average of v over [from, to] (trapezoids, v interpolated at the ends).
double average(const std::vector<double>& t, const std::vector<double>& v, double from = -kInf,
               double to = kInf);

// Integral of v over [a, b], a ≤ b, both inside the data (trapezoids, v interpolated at a and b).
double integral(const std::vector<double>& t, const std::vector<double>& v, double a, double b);

}  // namespace luce::meas
