#include "edges.hpp"

#include "raw.hpp"

#include <algorithm>
#include <cmath>

namespace meas {

void check_signal(const std::vector<double>& time, const std::vector<double>& signal, const std::string& what) {
  if (time.empty()) throw Error(what + ": no samples");
  if (signal.size() != time.size())
    throw Error(what + ": " + std::to_string(signal.size()) + " samples against " + std::to_string(time.size()) + " time points");
  for (std::size_t k = 0; k < time.size(); ++k) {
    if (!std::isfinite(time[k]) || !std::isfinite(signal[k]))
      throw Error(what + ": value that is not a finite number at sample " + std::to_string(k));
    if (k > 0 && time[k] < time[k - 1]) throw Error(what + ": time runs backwards at sample " + std::to_string(k));
  }
}

std::vector<double> difference(const std::vector<double>& p, const std::vector<double>& n) {
  if (p.size() != n.size()) throw Error("differential pair of unequal lengths");
  std::vector<double> result(p.size());
  for (std::size_t k = 0; k < p.size(); ++k) result[k] = p[k] - n[k];
  return result;
}

std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& signal, double level,
                                Slope slope, Window window) {
  check_signal(time, signal, "crossings");
  if (!std::isfinite(level)) throw Error("crossings: level is not a finite number");

  std::vector<Crossing> result;
  bool high = signal[0] >= level;
  for (std::size_t k = 1; k < time.size(); ++k) {
    const bool now = signal[k] >= level;
    if (now == high) continue;
    high = now;
    const double y0 = signal[k - 1], y1 = signal[k];
    const double t = time[k - 1] + (level - y0) / (y1 - y0) * (time[k] - time[k - 1]);
    if (t < window.from || t > window.to) continue;
    if (slope == Slope::both || (slope == Slope::rise) == now) result.push_back({t, now});
  }
  return result;
}

std::vector<double> crossing_times(const std::vector<double>& time, const std::vector<double>& signal, double level,
                                   Slope slope, Window window) {
  std::vector<double> result;
  for (const auto& crossing : crossings(time, signal, level, slope, window)) result.push_back(crossing.time);
  return result;
}

double midlevel(const std::vector<double>& time, const std::vector<double>& signal, Window window) {
  check_signal(time, signal, "midlevel");
  double low = std::numeric_limits<double>::infinity(), high = -low;
  for (std::size_t k = 0; k < time.size(); ++k)
    if (time[k] >= window.from && time[k] <= window.to) {
      low = std::min(low, signal[k]);
      high = std::max(high, signal[k]);
    }
  if (!(high > low)) throw Error("midlevel: signal is flat or has no samples in the window");
  return (low + high) / 2;
}

Frequency frequency(const std::vector<double>& time, const std::vector<double>& signal, double level, Window window) {
  const auto rises = crossing_times(time, signal, level, Slope::rise, window);
  if (rises.size() < 3)
    throw Error("frequency: " + std::to_string(rises.size() ? rises.size() - 1 : 0) +
                " whole cycle(s) in the window, at least 2 needed");
  Frequency result;
  result.cycles = rises.size() - 1;
  result.first = rises.front();
  result.last = rises.back();
  result.period = (result.last - result.first) / static_cast<double>(result.cycles);
  if (!(result.period > 0)) throw Error("frequency: zero period");
  result.hz = 1 / result.period;
  return result;
}

double cycle_mean(const std::vector<double>& time, const std::vector<double>& signal, Window window) {
  const auto cycles = frequency(time, signal, midlevel(time, signal, window), window);
  const double from = cycles.first, to = cycles.last;
  auto at = [&](std::size_t k, double t) {
    return signal[k] + (signal[k + 1] - signal[k]) * (t - time[k]) / (time[k + 1] - time[k]);
  };
  double area = 0;
  for (std::size_t k = 0; k + 1 < time.size(); ++k) {
    const double start = std::max(time[k], from), stop = std::min(time[k + 1], to);
    if (!(stop > start)) continue;
    area += (at(k, start) + at(k, stop)) / 2 * (stop - start);
  }
  return area / (to - from);
}

}  // namespace meas
