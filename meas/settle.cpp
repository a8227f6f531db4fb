#include "settle.hpp"

#include "power.hpp"
#include "raw.hpp"

#include <algorithm>
#include <cmath>

namespace meas {

namespace {

void inside(const std::vector<double>& time, double t, const std::string& what) {
  if (!(t >= time.front() && t <= time.back()))
    throw Error(what + " at " + std::to_string(t) + " s is outside the record (" + std::to_string(time.front()) + " to " +
                std::to_string(time.back()) + " s)");
}

}  // namespace

double value_at(const std::vector<double>& time, const std::vector<double>& signal, double t) {
  check_signal(time, signal, "value_at");
  inside(time, t, "value_at");
  const auto upper = std::upper_bound(time.begin(), time.end(), t);
  if (upper == time.end()) return signal.back();
  const std::size_t k = static_cast<std::size_t>(upper - time.begin());
  if (k == 0) return signal.front();
  const double t0 = time[k - 1], t1 = time[k];
  if (t1 == t0) return signal[k];
  return signal[k - 1] + (signal[k] - signal[k - 1]) * (t - t0) / (t1 - t0);
}

Settling settle(const std::vector<double>& time, const std::vector<double>& signal, Window final_window, double tolerance,
                double start) {
  if (!(tolerance > 0)) throw Error("settle: the tolerance must be positive");
  check_signal(time, signal, "settle");
  inside(time, start, "settle: start");
  Settling result;
  result.final = mean(time, signal, final_window);
  if (result.final == 0) throw Error("settle: the final value is zero, so a relative band has no width");
  const double band = tolerance * std::fabs(result.final);
  auto outside = [&](double value) { return std::fabs(value - result.final) > band; };

  if (outside(signal.back())) throw Error("settle: the signal is outside the band at the end of the record");

  // last sample at or after start that lies outside the band
  std::size_t last_out = time.size();
  for (std::size_t k = time.size(); k-- > 0;) {
    if (time[k] < start) break;
    if (outside(signal[k])) {
      last_out = k;
      break;
    }
  }
  if (last_out == time.size()) {
    result.time = 0;
    return result;
  }

  // interpolated entry into the band between last_out and the next sample
  const double y0 = signal[last_out], y1 = signal[last_out + 1];
  const double edge = y0 > result.final ? result.final + band : result.final - band;
  double t = time[last_out + 1];
  if (y1 != y0) t = time[last_out] + (edge - y0) / (y1 - y0) * (time[last_out + 1] - time[last_out]);
  result.time = std::max(0.0, t - start);
  return result;
}

ClockRun clock_run(const std::vector<double>& time, const std::vector<double>& signal, double level, double tolerance,
                   std::size_t last, double start) {
  if (!(tolerance > 0)) throw Error("clock_run: the tolerance must be positive");
  if (last < 1) throw Error("clock_run: the final period needs at least one period");
  check_signal(time, signal, "clock_run");
  inside(time, start, "clock_run: start");
  Window after;
  after.from = start;
  const auto rises = crossing_times(time, signal, level, Slope::rise, after);
  if (rises.size() < last + 3)
    throw Error("clock_run: " + std::to_string(rises.size() ? rises.size() - 1 : 0) + " periods after start, at least " +
                std::to_string(last + 2) + " needed");

  std::vector<double> periods;
  for (std::size_t k = 1; k < rises.size(); ++k) periods.push_back(rises[k] - rises[k - 1]);
  ClockRun result;
  result.periods = periods.size();
  double sum = 0;
  for (std::size_t k = periods.size() - last; k < periods.size(); ++k) sum += periods[k];
  result.period = sum / static_cast<double>(last);

  // first period from which every period stays within tolerance
  std::size_t first = periods.size();
  for (std::size_t k = periods.size(); k-- > 0;) {
    if (std::fabs(periods[k] - result.period) > tolerance * result.period) break;
    first = k;
  }
  if (first + last >= periods.size())
    throw Error("clock_run: the clock reaches its final rate only inside the last " + std::to_string(last) + " periods");
  result.time = rises[first + 1] - start;
  return result;
}

}  // namespace meas
