// Spectra of the output's phase: the integrated jitter of a sampled record and the complex
// amplitude of one tone by correlation over whole periods.
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

namespace luce::model {

// rms of x (sampled at fs) between f1 and f2: Welch's one-sided PSD, Hann window, segments of
// `seg` samples (a power of 2) with half overlap, each with its straight-line fit removed,
// integrated over [f1, f2] (bins weighted by their overlap with it).
double integrated_rms(const std::vector<double>& x, double fs, double f1, double f2, std::size_t seg);

// Complex amplitude A of the tone at f in x(t) ≈ a + b·t + Re(A·e^(jωt)), by least squares over
// the samples (which should span whole periods of it): the correlation with the tone, with a
// straight line fitted alongside.
std::complex<double> tone(const std::vector<double>& x, const std::vector<double>& t, double f);

}  // namespace luce::model
