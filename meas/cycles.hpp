// Cycles that a clock misses or adds against a reference clock
#pragma once

#include "edges.hpp"

#include <cstddef>
#include <vector>

namespace meas {

struct CycleCount {
  std::size_t cycles = 0;  // reference cycles judged
  std::size_t missed = 0;  // judged cycles that hold no rising edge of the clock
  std::size_t extra = 0;   // rising edges beyond the first in a judged cycle
  std::size_t errors() const { return missed + extra; }
};

// The reference cycles judged are those between its rising crossings that lie,
// with half a mean period to spare at each end, inside the window. Every one is
// shifted by the clock's own delay, taken at its first rising edge from the
// first judged cycle on, and then starts half a period ahead of the clock's
// expected edge, so that a clean clock holds exactly one rising edge in each.
// A clock with no rising edge there misses every cycle. Fewer than two judged
// cycles is an Error.
CycleCount count_cycles(const std::vector<double>& time, const std::vector<double>& reference, double reference_level,
                        const std::vector<double>& clock, double level, Window window = {});

}  // namespace meas
