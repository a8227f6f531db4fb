// Phase error per reference cycle
#include "phase.hpp"
#include "test_raw_support.hpp"

using check::Scratch;

namespace {

const double period = 6.4e-9;
const double start = 1e-9;
const int cycles = 40;

check::Pwl pulses(const std::vector<double>& rises, double edge) {
  check::Pwl wave;
  wave.corners.push_back({-1e-9, 0.0});
  for (double rise : rises) {
    wave.corners.push_back({rise - edge / 2, 0.0});
    wave.corners.push_back({rise + edge / 2, 1.8});
    wave.corners.push_back({rise + period / 2 - edge / 2, 1.8});
    wave.corners.push_back({rise + period / 2 + edge / 2, 0.0});
  }
  return wave;
}

// ref rises at start + k * period, div follows each ref edge by error(k)
meas::Raw record(const std::function<double(int)>& error, int skip = -1) {
  std::vector<double> ref_rises, div_rises;
  for (int k = 0; k <= cycles; ++k) {
    ref_rises.push_back(start + k * period);
    if (k != skip) div_rises.push_back(start + k * period + error(k));
  }
  const auto ref = pulses(ref_rises, 40e-12), div = pulses(div_rises, 40e-12);
  auto corners = ref.times();
  const auto more = div.times();
  corners.insert(corners.end(), more.begin(), more.end());
  const auto time = check::grid(0, start + cycles * period, 50e-12, corners);
  return check::sample(time, {{"v(ref)", ref}, {"v(div)", div}});
}

// 250 ps step at cycle 10, then a ramp of -5 ps a cycle
double stepped(int k) { return k < 10 ? 0 : (250 - 5.0 * (k - 10)) * 1e-12; }

void step_and_ramp(const Scratch& scratch) {
  for (bool binary : {true, false}) {
    const std::string name = binary ? "binary" : "ascii";
    meas::write_raw(scratch / (name + ".raw"), record(stepped), binary);
    check::runs(name + " step and ramp", [&] {
      const meas::Raw raw = meas::read_raw(scratch / (name + ".raw"));
      const auto samples = meas::phase_errors(raw.get("time"), raw.get("ref"), raw.get("div"), 0.9, start + 9.5 * period);
      const auto summary = meas::summarize_phase(samples, 16);
      check::near(name + " first cycle (ps)", summary.step * 1e12, 250, 1e-6);
      check::near(name + " last cycle (ps)", summary.final * 1e12, 105, 1e-6);
      check::near(name + " peak to peak over the last 16 (ps)", summary.hold_pp * 1e12, 75, 1e-6);
      check::report(summary.cycles == 30, name + " cycles", std::to_string(summary.cycles));
      check::near(name + " time of the fifth sample (ns)", samples.at(4).time * 1e9, (start + 14 * period) * 1e9, 1e-9);
      check::near(name + " fifth sample (ps)", samples.at(4).error * 1e12, 230, 1e-6);
    });
  }
}

void div_leads() {
  const meas::Raw raw = record([](int) { return -100e-12; });
  check::runs("div leads", [&] {
    const auto samples = meas::phase_errors(raw.get("time"), raw.get("ref"), raw.get("div"), 0.9);
    const auto summary = meas::summarize_phase(samples, 32);
    check::near("div leading by 100 ps reads (ps)", summary.step * 1e12, -100, 1e-6);
    check::near("steady error has no peak to peak (ps)", summary.hold_pp * 1e12, 0, 1e-6);
    check::report(summary.cycles == 39, "every cycle but those within half a period of the record ends", std::to_string(summary.cycles));
  });
}

void faults() {
  const meas::Raw missing = record(stepped, 20);
  check::throws("missing div edge", [&] {
    meas::phase_errors(missing.get("time"), missing.get("ref"), missing.get("div"), 0.9);
  });
  const meas::Raw good = record(stepped);
  check::throws("a single cycle after the start time", [&] {
    meas::summarize_phase(meas::phase_errors(good.get("time"), good.get("ref"), good.get("div"), 0.9, start + 38.5 * period), 2);
  });
  check::throws("fewer cycles than the peak to peak needs", [&] {
    meas::summarize_phase(meas::phase_errors(good.get("time"), good.get("ref"), good.get("div"), 0.9, start + 20.5 * period), 32);
  });
  check::throws("div never rises", [&] {
    meas::phase_errors(good.get("time"), good.get("ref"), std::vector<double>(good.points(), 0.0), 0.9);
  });
  check::throws("NaN on ref", [&] {
    auto ref = good.get("ref");
    ref[50] = NAN;
    meas::phase_errors(good.get("time"), ref, good.get("div"), 0.9);
  });
}

}  // namespace

int main() {
  Scratch scratch("phase");
  step_and_ramp(scratch);
  div_leads();
  faults();
  return check::finish();
}
