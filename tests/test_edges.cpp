// Crossings, frequency and period
#include "edges.hpp"
#include "test_raw_support.hpp"

using check::Scratch;

namespace {

const double period = 400e-12;

void clock_edges() {
  // rising at 100 ps + k * 400 ps, falling 45% of a period later
  const auto wave = check::clock(period, 100e-12, 0.45, 40e-12, 1.8, 0, 4e-9);
  const auto time = check::grid(0, 4e-9, 2e-12, wave.times());
  std::vector<double> signal;
  for (double t : time) signal.push_back(wave(t));

  check::runs("clock edges", [&] {
    const auto rises = meas::crossing_times(time, signal, 0.9, meas::Slope::rise);
    const auto falls = meas::crossing_times(time, signal, 0.9, meas::Slope::fall);
    check::report(rises.size() == 10 && falls.size() == 10, "edge counts", std::to_string(rises.size()) + " rising, " +
                                                                               std::to_string(falls.size()) + " falling");
    check::near("third rising edge (ps)", rises.at(2) * 1e12, 900, 1e-6);
    check::near("third falling edge (ps)", falls.at(2) * 1e12, 1080, 1e-6);

    // a level off the middle moves rising and falling edges in opposite directions
    const auto low = meas::crossing_times(time, signal, 0.45, meas::Slope::rise);
    const auto low_fall = meas::crossing_times(time, signal, 0.45, meas::Slope::fall);
    check::near("rising edge at a quarter of the swing (ps)", low.at(2) * 1e12, 890, 1e-6);
    check::near("falling edge at a quarter of the swing (ps)", low_fall.at(2) * 1e12, 1090, 1e-6);

    const auto both = meas::crossings(time, signal, 0.9);
    bool alternate = both.size() == 20;
    for (std::size_t k = 0; k < both.size(); ++k) alternate = alternate && both[k].rising == (k % 2 == 0);
    check::report(alternate, "both slopes alternate");

    const auto inside = meas::crossing_times(time, signal, 0.9, meas::Slope::rise, {1e-9, 2.2e-9});
    check::report(inside.size() == 3 && std::fabs(inside.front() - 1.3e-9) < 1e-18, "window keeps 1.3, 1.7 and 2.1 ns");
  });
}

void level_on_a_sample() {
  const std::vector<double> time{0, 1, 2, 3, 4, 5};
  const std::vector<double> signal{0, 0.5, 1, 0.5, 0, 0.5};
  check::runs("sample on the level", [&] {
    const auto found = meas::crossings(time, signal, 0.5);
    check::report(found.size() == 3 && found[0].time == 1 && found[0].rising && found[1].time == 3 && !found[1].rising &&
                      found[2].time == 5,
                  "each crossing once, at the sample");
  });
}

std::vector<double> sine(const std::vector<double>& time, double hz, double offset, double amplitude, double phase) {
  std::vector<double> result;
  for (double t : time) result.push_back(offset + amplitude * std::sin(2 * M_PI * hz * t + phase));
  return result;
}

void sine_frequency(const Scratch& scratch) {
  const double hz = 2.5e9 * (1 + 37e-6);
  const auto time = check::grid(0, 40 / hz, 1 / hz / 100);
  const auto tp = sine(time, hz, 0.9, 0.4, 0.3);
  const auto tn = sine(time, hz, 0.9, 0.4, 0.3 + M_PI);

  check::runs("sine frequency", [&] {
    const auto result = meas::frequency(time, tp, meas::midlevel(time, tp));
    check::near("single-ended frequency (ppm off 2.5 GHz)", (result.hz / 2.5e9 - 1) * 1e6, 37, 1);
    check::report(result.cycles == 39, "whole cycles", std::to_string(result.cycles));
    check::near("period (ps)", result.period * 1e12, 1e12 / hz, 4e-4);
    const auto pair = meas::frequency(time, meas::difference(tp, tn), 0);
    check::near("differential frequency (ppm off 2.5 GHz)", (pair.hz / 2.5e9 - 1) * 1e6, 37, 1);
    const auto part = meas::frequency(time, tp, 0.9, {2e-9, 6e-9});
    check::near("windowed frequency (ppm off 2.5 GHz)", (part.hz / 2.5e9 - 1) * 1e6, 37, 1);
  });

  // the same through raw files of both kinds
  for (bool binary : {true, false}) {
    const std::string name = binary ? "binary" : "ascii";
    meas::Raw raw;
    raw.names = {"time", "v(tp)", "v(tn)"};
    raw.values = {time, tp, tn};
    meas::write_raw(scratch / (name + ".raw"), raw, binary);
    check::runs(name + " raw frequency", [&] {
      const meas::Raw read = meas::read_raw(scratch / (name + ".raw"));
      const auto result = meas::frequency(read.get("time"), meas::difference(read.get("tp"), read.get("tn")), 0);
      check::near(name + " raw frequency (ppm off 2.5 GHz)", (result.hz / 2.5e9 - 1) * 1e6, 37, 1);
    });
  }
}

void faults() {
  const auto time = check::grid(0, 4e-9, 5e-12);
  const auto signal = sine(time, 2.5e9, 0, 1, 0.1);
  check::throws("window with a single cycle", [&] { meas::frequency(time, signal, 0, {0.1e-9, 0.9e-9}); });
  check::throws("window with no cycle", [&] { meas::frequency(time, signal, 0, {0.1e-9, 0.3e-9}); });
  check::throws("level outside the swing", [&] { meas::frequency(time, signal, 1.5); });
  check::throws("NaN sample", [&] {
    auto broken = signal;
    broken[100] = NAN;
    meas::crossings(time, broken, 0);
  });
  check::throws("unequal lengths", [&] {
    auto shorter = signal;
    shorter.pop_back();
    meas::crossings(time, shorter, 0);
  });
  check::throws("time running backwards", [&] {
    auto shuffled = time;
    std::swap(shuffled[10], shuffled[11]);
    meas::crossings(shuffled, signal, 0);
  });
  check::throws("flat signal has no midlevel", [&] { meas::midlevel(time, std::vector<double>(time.size(), 0.9)); });
  check::throws("differential pair of unequal lengths", [&] { meas::difference(signal, {1, 2}); });
}

}  // namespace

int main() {
  Scratch scratch("edges");
  clock_edges();
  level_on_a_sample();
  sine_frequency(scratch);
  faults();
  return check::finish();
}
