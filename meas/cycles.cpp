#include "cycles.hpp"

#include "raw.hpp"

#include <algorithm>
#include <cmath>

namespace meas {

CycleCount count_cycles(const std::vector<double>& time, const std::vector<double>& reference, double reference_level,
                        const std::vector<double>& clock, double level, Window window) {
  check_signal(time, clock, "count_cycles");
  if (!std::isfinite(level)) throw Error("count_cycles: level is not a finite number");
  const double from = std::max(window.from, time.front());
  const double to = std::min(window.to, time.back());

  const auto period = frequency(time, reference, reference_level, window).period;
  const auto rises = crossing_times(time, reference, reference_level, Slope::rise);
  std::vector<double> bounds;
  for (double rise : rises)
    if (rise - period / 2 >= from && rise + period / 2 <= to) bounds.push_back(rise);
  if (bounds.size() < 3)
    throw Error("count_cycles: " + std::to_string(bounds.size() ? bounds.size() - 1 : 0) +
                " reference cycle(s) with half a period to spare in the window, at least 2 needed");

  // Edges are taken from the whole record, since a shifted cycle may reach half a period past the window.
  const auto edges = crossing_times(time, clock, level, Slope::rise);
  double shift = 0;
  const auto first = std::lower_bound(edges.begin(), edges.end(), bounds.front());
  if (first != edges.end() && *first < bounds.back()) shift = std::fmod(*first - bounds.front(), period) - period / 2;

  CycleCount result;
  for (std::size_t k = 0; k + 1 < bounds.size(); ++k) {
    const auto begin = std::lower_bound(edges.begin(), edges.end(), bounds[k] + shift);
    const auto end = std::lower_bound(edges.begin(), edges.end(), bounds[k + 1] + shift);
    const auto count = static_cast<std::size_t>(end - begin);
    ++result.cycles;
    if (count == 0) ++result.missed;
    if (count > 1) result.extra += count - 1;
  }
  return result;
}

}  // namespace meas
