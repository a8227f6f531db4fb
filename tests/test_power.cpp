// Supply power by trapezoid integration on uneven steps
#include "power.hpp"
#include "test_raw_support.hpp"

using check::Scratch;

namespace {

// -1 mA up to 1 ns, a ramp to -3 mA at 2 ns, then flat to 3 ns. Steps are
// 25 times finer before 1 ns, so a plain mean of the samples reads low.
meas::Raw supply() {
  auto time = check::grid(0, 1e-9, 2e-12);
  const auto rest = check::grid(1e-9, 3e-9, 50e-12, {2e-9});
  time.insert(time.end(), rest.begin() + 1, rest.end());
  const check::Pwl current{{{0, -1e-3}, {1e-9, -1e-3}, {2e-9, -3e-3}, {3e-9, -3e-3}}};
  return check::sample(time, {{"v(vdd)", [](double) { return 1.8; }}, {"i(vdd)", current}});
}

void known_current(const Scratch& scratch) {
  for (bool binary : {true, false}) {
    const std::string name = binary ? "binary" : "ascii";
    meas::write_raw(scratch / (name + ".raw"), supply(), binary);
    check::runs(name + " power", [&] {
      const meas::Raw raw = meas::read_raw(scratch / (name + ".raw"));
      const auto& time = raw.get("time");
      const auto& current = raw.get("i(vdd)");
      check::near(name + " whole record (mW)", meas::supply_power_mw(time, current, 1.8), 3.6, 1e-9);
      // 0.75 + 2 + 1.5 mA ns over 2.25 ns
      check::near(name + " 0.25 to 2.5 ns (mW)", meas::supply_power_mw(time, current, 1.8, {0.25e-9, 2.5e-9}),
                  1.8 * 4.25 / 2.25, 1e-9);
      check::near(name + " inside one ramp step (mW)", meas::supply_power_mw(time, current, 1.8, {1.51e-9, 1.52e-9}),
                  1.8 * 2.03, 1e-9);
    });
  }

  check::runs("sample mean differs", [] {
    const meas::Raw raw = supply();
    double sum = 0;
    for (double value : raw.get("i(vdd)")) sum += value;
    const double plain = -1.8 * sum / static_cast<double>(raw.points()) * 1e3;
    check::report(std::fabs(plain - 3.6) > 0.5, "plain sample mean is far off", std::to_string(plain) + " mW");
  });

  check::runs("current into the source", [] {
    const std::vector<double> time{0, 1e-9, 3e-9};
    check::near("1 mA into the + node (mW)", meas::supply_power_mw(time, {1e-3, 1e-3, 1e-3}, 1.8), -1.8, 1e-12);
    check::near("mean of a ramp", meas::mean(time, {0, 1, 3}), (0.5 + 4) / 3, 1e-12);
  });
}

void faults() {
  const meas::Raw raw = supply();
  const auto& time = raw.get("time");
  const auto& current = raw.get("i(vdd)");
  check::throws("window past the end", [&] { meas::supply_power_mw(time, current, 1.8, {1e-9, 4e-9}); });
  check::throws("window before the start", [&] { meas::supply_power_mw(time, current, 1.8, {-1e-9, 1e-9}); });
  check::throws("empty window", [&] { meas::supply_power_mw(time, current, 1.8, {1e-9, 1e-9}); });
  check::throws("NaN current", [&] {
    auto broken = current;
    broken[3] = NAN;
    meas::supply_power_mw(time, broken, 1.8);
  });
  check::throws("NaN supply", [&] { meas::supply_power_mw(time, current, NAN); });
  check::throws("no samples", [&] { meas::mean({}, {}); });
}

}  // namespace

int main() {
  Scratch scratch("power");
  known_current(scratch);
  faults();
  return check::finish();
}
