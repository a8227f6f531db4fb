// Harmonic content by Fourier integral over whole cycles
#include "spectrum.hpp"
#include "test_raw_support.hpp"

using check::Scratch;

namespace {

const double hz = 2.5e9;
const double period = 1 / hz;

void sine_with_third(const Scratch& scratch) {
  const auto time = check::grid(0, 10 * period, period / 60);
  const auto wave = [](double t, double sign) {
    const double x = 2 * M_PI * hz * t + 0.4;
    return 0.9 + sign * 0.2 * (std::sin(x) + 0.05 * std::sin(3 * x + 0.7));
  };
  meas::write_raw(scratch / "third.raw",
                  check::sample(time, {{"v(outp)", [&](double t) { return wave(t, 1); }},
                                       {"v(outn)", [&](double t) { return wave(t, -1); }}}));
  check::runs("sine with 5% third", [&] {
    const meas::Raw raw = meas::read_raw(scratch / "third.raw");
    const auto& t = raw.get("time");
    const auto single = meas::harmonic(t, raw.get("outp"), 3, meas::midlevel(t, raw.get("outp")));
    check::near("single-ended third (%)", single.ratio * 100, 5, 0.01);
    check::near("fundamental (V)", single.fundamental, 0.2, 0.001);
    const auto pair = meas::harmonic(t, meas::difference(raw.get("outp"), raw.get("outn")), 3, 0);
    check::near("differential third (%)", pair.ratio * 100, 5, 0.01);
    check::near("differential second (%)", meas::harmonic(t, meas::difference(raw.get("outp"), raw.get("outn")), 2, 0).ratio * 100,
                0, 0.01);
    check::report(pair.cycles >= 8, "whole cycles", std::to_string(pair.cycles));
  });
}

void triangle() {
  // triangle wave: harmonic 3 is 1/9 of the fundamental, harmonic 5 is 1/25
  check::Pwl wave;
  for (int k = -1; k <= 12; ++k) {
    wave.corners.push_back({(k + 0.25) * period, 1.0});
    wave.corners.push_back({(k + 0.75) * period, -1.0});
  }
  const auto time = check::grid(0, 10 * period, period / 100, wave.times());
  std::vector<double> signal;
  for (double t : time) signal.push_back(wave(t));
  check::runs("triangle", [&] {
    check::near("triangle third (%)", meas::harmonic(time, signal, 3, 0).ratio * 100, 100.0 / 9, 0.1);
    check::near("triangle fifth (%)", meas::harmonic(time, signal, 5, 0).ratio * 100, 100.0 / 25, 0.2);
  });
}

void faults() {
  const auto time = check::grid(0, 4 * period, period / 50);
  std::vector<double> signal;
  for (double t : time) signal.push_back(std::sin(2 * M_PI * hz * t + 0.3));
  check::throws("single cycle", [&] { meas::harmonic(time, signal, 3, 0, {0, 1.5 * period}); });
  check::throws("order 1", [&] { meas::harmonic(time, signal, 1, 0); });
  check::throws("span outside the record", [&] { meas::fourier(time, signal, 1e9, -1e-9, 1e-9); });
}

}  // namespace

int main() {
  Scratch scratch("harmonic");
  sine_with_third(scratch);
  triangle();
  faults();
  return check::finish();
}
