// Settling of a waveform to its final value, and the start of a clock
#pragma once

#include "edges.hpp"

#include <cstddef>
#include <vector>

namespace meas {

// Linear interpolation at t, which must lie inside the record.
double value_at(const std::vector<double>& time, const std::vector<double>& signal, double t);

struct Settling {
  double final;  // mean over the final window (meas::mean)
  double time;   // from start until the signal enters the band for the last time
};

// The signal settles once |signal - final| stays at or under tolerance x |final|
// for the rest of the record. The time is interpolated where the signal last
// enters that band, and is zero when it is already inside at start. A signal
// still outside the band at the last sample, a zero final value, a tolerance
// that is not positive or a start outside the record is an Error.
Settling settle(const std::vector<double>& time, const std::vector<double>& signal, Window final_window, double tolerance,
                double start);

struct ClockRun {
  double time;    // from start to the rising edge that ends the first good period
  double period;  // final period, the mean of the last periods
  std::size_t periods;
};

// Rising crossings of level after start give the periods, and the mean of the
// last `last` of them is the final period. The clock runs from the end of the
// first period that lies, with every period after it, within tolerance of the
// final period. Fewer than last + 2 periods, or a run that starts only inside
// the final periods, is an Error.
ClockRun clock_run(const std::vector<double>& time, const std::vector<double>& signal, double level, double tolerance,
                   std::size_t last, double start);

}  // namespace meas
