#include "spectrum.hpp"

#include "raw.hpp"

#include <cmath>

namespace meas {

std::complex<double> fourier(const std::vector<double>& time, const std::vector<double>& signal, double omega,
                             double start, double stop) {
  check_signal(time, signal, "fourier");
  if (!(start >= time.front() && stop <= time.back() && stop > start)) throw Error("fourier: span outside the record");

  std::complex<double> sum = 0;
  for (std::size_t k = 0; k + 1 < time.size(); ++k) {
    const double t0 = std::max(time[k], start), t1 = std::min(time[k + 1], stop);
    if (!(t1 > t0)) continue;
    const double slope = (signal[k + 1] - signal[k]) / (time[k + 1] - time[k]);
    const double y0 = signal[k] + slope * (t0 - time[k]), y1 = signal[k] + slope * (t1 - time[k]);
    sum += (std::polar(y0, -omega * t0) + std::polar(y1, -omega * t1)) / 2.0 * (t1 - t0);
  }
  return sum;
}

Harmonic harmonic(const std::vector<double>& time, const std::vector<double>& signal, int k, double level, Window window) {
  if (k < 2) throw Error("harmonic: order must be 2 or more");
  const Frequency cycle = frequency(time, signal, level, window);
  const double omega = 2 * M_PI / cycle.period;
  const double first = std::abs(fourier(time, signal, omega, cycle.first, cycle.last));
  const double kth = std::abs(fourier(time, signal, k * omega, cycle.first, cycle.last));
  if (!(first > 0)) throw Error("harmonic: no fundamental");

  Harmonic result;
  result.ratio = kth / first;
  result.fundamental = 2 * first / (cycle.last - cycle.first);
  result.period = cycle.period;
  result.cycles = cycle.cycles;
  return result;
}

}  // namespace meas
