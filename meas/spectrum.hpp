// Harmonic content of a periodic signal
#pragma once

#include "edges.hpp"

#include <complex>
#include <cstddef>
#include <vector>

namespace meas {

// Integral of signal(t) * exp(-j omega t) from start to stop by the trapezoid
// rule on the simulator's own steps, with the ends interpolated.
std::complex<double> fourier(const std::vector<double>& time, const std::vector<double>& signal, double omega,
                             double start, double stop);

struct Harmonic {
  double ratio;        // amplitude of harmonic k over that of the fundamental
  double fundamental;  // amplitude of the fundamental
  double period;
  std::size_t cycles;
};

// Harmonic k over the whole cycles between the first and last rising crossing
// of level in the window.
Harmonic harmonic(const std::vector<double>& time, const std::vector<double>& signal, int k, double level,
                  Window window = {});

}  // namespace meas
