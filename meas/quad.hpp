// Four-phase spacing and duty
#pragma once

#include "edges.hpp"

#include <array>
#include <cstddef>
#include <vector>

namespace meas {

// Mean spacing in degrees from each edge of a to the next edge of b, taken
// over the whole cycles of a inside the window with each cycle's own period.
// Every cycle of a must hold exactly one edge of b.
double spacing(const std::vector<double>& time, const std::vector<double>& a, const std::vector<double>& b, double level,
               Slope slope, Window window = {});

// Mean high time over period, in percent, over the whole cycles in the window.
double duty(const std::vector<double>& time, const std::vector<double>& signal, double level, Window window = {});

// The value of largest magnitude, sign kept. The first one wins a tie.
double worst(const std::vector<double>& values);

struct Quadrature {
  // pairs in the order I to Q, Q to Ib, Ib to Qb, Qb to I
  std::array<double, 4> rise, fall;
  // phases in the order I, Q, Ib, Qb
  std::array<double, 4> duty;
  double spacing_error;  // worst of rise and fall, minus 90
  double rise_error;     // worst of the rising spacings, minus 90
  double fall_error;     // worst of the falling spacings, minus 90
  double duty_error;     // worst, minus 50
  std::size_t cycles;    // whole cycles of I in the window
};

Quadrature quadrature(const std::vector<double>& time, const std::vector<double>& i, const std::vector<double>& q,
                      const std::vector<double>& ib, const std::vector<double>& qb, double level, Window window = {});

}  // namespace meas
