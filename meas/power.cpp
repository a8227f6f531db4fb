#include "power.hpp"

#include "raw.hpp"

#include <cmath>

namespace meas {

namespace {

double at(const std::vector<double>& time, const std::vector<double>& signal, std::size_t k, double t) {
  if (time[k + 1] == time[k]) return signal[k + 1];
  return signal[k] + (signal[k + 1] - signal[k]) * (t - time[k]) / (time[k + 1] - time[k]);
}

}  // namespace

double mean(const std::vector<double>& time, const std::vector<double>& signal, Window window) {
  check_signal(time, signal, "mean");
  const double from = std::isinf(window.from) && window.from < 0 ? time.front() : window.from;
  const double to = std::isinf(window.to) && window.to > 0 ? time.back() : window.to;
  if (!std::isfinite(from) || !std::isfinite(to) || from < time.front() || to > time.back())
    throw Error("mean: window reaches outside the record");
  if (!(to > from)) throw Error("mean: empty window");

  double area = 0;
  for (std::size_t k = 0; k + 1 < time.size(); ++k) {
    const double start = std::max(time[k], from), stop = std::min(time[k + 1], to);
    if (!(stop > start)) continue;
    area += (at(time, signal, k, start) + at(time, signal, k, stop)) / 2 * (stop - start);
  }
  return area / (to - from);
}

double supply_power_mw(const std::vector<double>& time, const std::vector<double>& current, double vdd, Window window) {
  if (!std::isfinite(vdd)) throw Error("power: vdd is not a finite number");
  return -vdd * mean(time, current, window) * 1e3;
}

}  // namespace meas
