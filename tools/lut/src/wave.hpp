// Waveform arithmetic for tools/lut: threshold crossings, averages and integrals over a
// sampled waveform (t strictly increasing, as ngspice's transient time points are).
#pragma once

#include <vector>

namespace lut {

enum class Edge { rise, fall };

// Times at which v crosses level in the given direction, linearly interpolated between the
// two samples that straddle it. A sample exactly on the level counts once. Throws lut::Error on
// a non-finite sample or level, or on time running backwards.
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double level, Edge edge);

// Integral of y over [t0, t1] by the trapezoid rule on the samples, with y linearly
// interpolated at the window's ends. Throws lut::Error if the window is not inside t.
double integral(const std::vector<double>& t, const std::vector<double>& y, double t0, double t1);

// Mean of y over [t0, t1]: integral / (t1 - t0).
double mean(const std::vector<double>& t, const std::vector<double>& y, double t0, double t1);

// Largest value of y over the samples with t0 <= t <= t1.
double peak(const std::vector<double>& t, const std::vector<double>& y, double t0, double t1);

}  // namespace lut
