// Threshold crossings, frequency and period
#pragma once

#include <cstddef>
#include <limits>
#include <string>
#include <vector>

namespace meas {

enum class Slope { rise, fall, both };

struct Window {
  double from = -std::numeric_limits<double>::infinity();
  double to = std::numeric_limits<double>::infinity();
};

struct Crossing {
  double time;
  bool rising;
};

// Throws Error unless time and signal have equal, non-zero length, hold only
// finite values, and time never decreases.
void check_signal(const std::vector<double>& time, const std::vector<double>& signal, const std::string& what);

std::vector<double> difference(const std::vector<double>& p, const std::vector<double>& n);

// Crossings of level inside the window, linearly interpolated. A sample equal
// to the level counts as high, so a crossing is never reported twice.
std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& signal, double level,
                                Slope slope = Slope::both, Window window = {});
std::vector<double> crossing_times(const std::vector<double>& time, const std::vector<double>& signal, double level,
                                   Slope slope, Window window = {});

// Halfway between the lowest and highest sample inside the window.
double midlevel(const std::vector<double>& time, const std::vector<double>& signal, Window window = {});

struct Frequency {
  double hz;
  double period;
  std::size_t cycles;
  double first, last;  // rising crossings that bound the whole cycles
};

// Mean period over the whole cycles between the first and last rising
// crossing in the window. Fewer than two whole cycles is an Error.
Frequency frequency(const std::vector<double>& time, const std::vector<double>& signal, double level, Window window = {});

// Mean over the whole cycles between the first and last rising crossing of the
// signal's own midlevel in the window, by the trapezoid rule. This is the DC that
// an AC coupling removes; a mean over a window that ends inside a cycle is not.
double cycle_mean(const std::vector<double>& time, const std::vector<double>& signal, Window window = {});

}  // namespace meas
