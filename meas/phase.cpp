#include "phase.hpp"

#include "edges.hpp"
#include "raw.hpp"

#include <algorithm>
#include <cmath>

namespace meas {

std::vector<PhaseSample> phase_errors(const std::vector<double>& time, const std::vector<double>& ref,
                                      const std::vector<double>& div, double level, double from) {
  check_signal(time, ref, "phase ref");
  check_signal(time, div, "phase div");
  const auto refs = crossing_times(time, ref, level, Slope::rise);
  const auto divs = crossing_times(time, div, level, Slope::rise);
  if (refs.size() < 3) throw Error("phase: ref has fewer than two whole cycles");
  if (divs.empty()) throw Error("phase: div never rises through the level");

  // median ref period
  std::vector<double> periods;
  for (std::size_t k = 1; k < refs.size(); ++k) periods.push_back(refs[k] - refs[k - 1]);
  std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
  const double half = periods[periods.size() / 2] / 2;

  std::vector<PhaseSample> result;
  for (double edge : refs) {
    if (edge < from || edge < time.front() + half || edge > time.back() - half) continue;
    const auto after = std::lower_bound(divs.begin(), divs.end(), edge);
    double nearest = std::numeric_limits<double>::infinity();
    if (after != divs.end()) nearest = *after;
    if (after != divs.begin() && std::fabs(*(after - 1) - edge) < std::fabs(nearest - edge)) nearest = *(after - 1);
    if (!(std::fabs(nearest - edge) <= half))
      throw Error("phase: no div edge within half a period of the ref edge at " + std::to_string(edge * 1e9) + " ns");
    result.push_back({edge, nearest - edge});
  }
  if (result.empty()) throw Error("phase: no ref edge after the start time");
  return result;
}

PhaseSummary summarize_phase(const std::vector<PhaseSample>& samples, std::size_t last) {
  if (samples.size() < 2) throw Error("phase: fewer than two cycles");
  if (last < 2) throw Error("phase: the peak to peak needs at least two cycles");
  if (samples.size() < last)
    throw Error("phase: " + std::to_string(samples.size()) + " cycles, " + std::to_string(last) + " needed for the peak to peak");
  PhaseSummary result;
  result.step = samples.front().error;
  result.final = samples.back().error;
  result.cycles = samples.size();
  const auto tail = samples.end() - static_cast<std::ptrdiff_t>(last);
  const auto [low, high] = std::minmax_element(tail, samples.end(),
                                               [](const PhaseSample& a, const PhaseSample& b) { return a.error < b.error; });
  result.hold_pp = high->error - low->error;
  return result;
}

}  // namespace meas
