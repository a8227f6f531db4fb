#include "quad.hpp"

#include "raw.hpp"

#include <algorithm>
#include <cmath>

namespace meas {

namespace {

std::string slope_name(Slope slope) { return slope == Slope::rise ? "rising" : "falling"; }

}  // namespace

double spacing(const std::vector<double>& time, const std::vector<double>& a, const std::vector<double>& b, double level,
               Slope slope, Window window) {
  if (slope == Slope::both) throw Error("spacing: pick rising or falling edges");
  const auto starts = crossing_times(time, a, level, slope, window);
  const auto ends = crossing_times(time, b, level, slope);
  if (starts.size() < 3) throw Error("spacing: fewer than two whole cycles of " + slope_name(slope) + " edges in the window");

  double sum = 0;
  for (std::size_t k = 0; k + 1 < starts.size(); ++k) {
    const auto first = std::upper_bound(ends.begin(), ends.end(), starts[k]);
    const auto past = std::upper_bound(ends.begin(), ends.end(), starts[k + 1]);
    if (past - first != 1)
      throw Error("spacing: " + std::to_string(past - first) + " " + slope_name(slope) + " edges of the later phase in the cycle at " +
                  std::to_string(starts[k] * 1e9) + " ns, 1 expected");
    sum += (*first - starts[k]) / (starts[k + 1] - starts[k]) * 360;
  }
  return sum / static_cast<double>(starts.size() - 1);
}

double duty(const std::vector<double>& time, const std::vector<double>& signal, double level, Window window) {
  const auto rises = crossing_times(time, signal, level, Slope::rise, window);
  const auto falls = crossing_times(time, signal, level, Slope::fall);
  if (rises.size() < 3) throw Error("duty: fewer than two whole cycles in the window");

  double sum = 0;
  for (std::size_t k = 0; k + 1 < rises.size(); ++k) {
    const auto first = std::upper_bound(falls.begin(), falls.end(), rises[k]);
    const auto past = std::upper_bound(falls.begin(), falls.end(), rises[k + 1]);
    if (past - first != 1)
      throw Error("duty: " + std::to_string(past - first) + " falling edges in the cycle at " + std::to_string(rises[k] * 1e9) +
                  " ns, 1 expected");
    sum += (*first - rises[k]) / (rises[k + 1] - rises[k]) * 100;
  }
  return sum / static_cast<double>(rises.size() - 1);
}

double worst(const std::vector<double>& values) {
  if (values.empty()) throw Error("worst: no values");
  double result = values.front();
  for (double value : values) {
    if (!std::isfinite(value)) throw Error("worst: value that is not a finite number");
    if (std::fabs(value) > std::fabs(result)) result = value;
  }
  return result;
}

Quadrature quadrature(const std::vector<double>& time, const std::vector<double>& i, const std::vector<double>& q,
                      const std::vector<double>& ib, const std::vector<double>& qb, double level, Window window) {
  const std::array<const std::vector<double>*, 4> phases{&i, &q, &ib, &qb};
  Quadrature result;
  std::vector<double> spacing_errors, rise_errors, fall_errors, duty_errors;
  for (Slope slope : {Slope::rise, Slope::fall})
    for (std::size_t k = 0; k < 4; ++k) {
      const double value = spacing(time, *phases[k], *phases[(k + 1) % 4], level, slope, window);
      (slope == Slope::rise ? result.rise : result.fall)[k] = value;
      (slope == Slope::rise ? rise_errors : fall_errors).push_back(value - 90);
      spacing_errors.push_back(value - 90);
    }
  for (std::size_t k = 0; k < 4; ++k) {
    result.duty[k] = duty(time, *phases[k], level, window);
    duty_errors.push_back(result.duty[k] - 50);
  }
  result.spacing_error = worst(spacing_errors);
  result.rise_error = worst(rise_errors);
  result.fall_error = worst(fall_errors);
  result.duty_error = worst(duty_errors);
  result.cycles = crossing_times(time, i, level, Slope::rise, window).size() - 1;
  return result;
}

}  // namespace meas
