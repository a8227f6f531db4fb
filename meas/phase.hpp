// Phase error between reference and divided clocks, cycle by cycle
#pragma once

#include <cstddef>
#include <limits>
#include <vector>

namespace meas {

struct PhaseSample {
  double time;   // rising crossing of ref
  double error;  // t_div - t_ref in seconds, positive when div lags
};

// One sample for every rising crossing of ref at or after from. The div edge
// taken is the rising crossing nearest in time, and it must lie within half a
// ref period. Ref edges closer than half a period to either end of the record
// are left out, since their div edge may fall outside it.
std::vector<PhaseSample> phase_errors(const std::vector<double>& time, const std::vector<double>& ref,
                                      const std::vector<double>& div, double level,
                                      double from = -std::numeric_limits<double>::infinity());

struct PhaseSummary {
  double step;     // first cycle
  double hold_pp;  // peak to peak over the last cycles
  double final;    // last cycle
  std::size_t cycles;
};

PhaseSummary summarize_phase(const std::vector<PhaseSample>& samples, std::size_t last);

}  // namespace meas
