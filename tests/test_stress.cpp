// girmeas stress: the largest terminal-pair voltage of a device list
#include "stress.hpp"
#include "test_raw_support.hpp"

#include <map>
#include <sys/wait.h>

using check::Scratch;

namespace {

const std::string tool = std::string(GIRQUAD_BIN) + "/girmeas";
const std::string cases = GIRQUAD_CASES;
const double hz = 2.5e9;

struct Result : check::ToolRun {
  std::string worst;
};

Result run(const Scratch& scratch, const std::string& raw, const std::string& list, const std::string& window = "") {
  const std::string report = scratch / "worst.txt";
  std::remove(report.c_str());
  const std::string command = "'" + tool + "' stress '" + raw + "' --devices '" + cases + "/" + list + "' --worst '" + report + "'" +
                              window + " 2> '" + (scratch / "stderr.txt") + "'";
  Result result;
  static_cast<check::ToolRun&>(result) = check::run_tool(command);
  std::istringstream worst(check::slurp(report));
  std::string device, pair;
  if (worst >> device >> pair) result.worst = device + " " + pair;
  return result;
}

// a, c: antiphase sines; b: 0.4 V with a 2.5 V pulse in the first nanosecond; d: 1.8 V
meas::Raw signals() {
  const auto time = check::grid(0, 8e-9, 1 / hz / 100, {0.9e-9, 1e-9});
  auto sine = [](double t) { return std::sin(2 * M_PI * hz * t); };
  return check::sample(time, {{"v(a)", [&](double t) { return 1.0 + 0.6 * sine(t); }},
                              {"v(b)", [](double t) { return t < 0.9e-9 ? 2.5 : t < 1e-9 ? 2.5 - 2.1 * (t - 0.9e-9) / 0.1e-9 : 0.4; }},
                              {"v(c)", [&](double t) { return 0.9 - 0.3 * sine(t); }},
                              {"v(d)", [](double) { return 1.8; }}});
}

void expect(const std::string& name, const Result& result, double volts, const std::string& worst) {
  const auto found = result.figures.find("device_voltage_max_v");
  if (result.status != 0 || found == result.figures.end()) {
    check::report(false, name, "status " + std::to_string(result.status) + ", stdout: " + result.out);
    return;
  }
  check::near(name + " volts", found->second, volts, 2e-3);
  check::report(result.worst == worst, name + " names " + worst, "got '" + result.worst + "'");
}

void expect_failure(const std::string& name, const Scratch& scratch, const std::string& raw, const std::string& list) {
  const Result result = run(scratch, raw, list, " --from 2n");
  const std::string message = check::slurp(scratch / "stderr.txt");
  check::report(result.status == 1 && result.out.empty() && !message.empty(), name,
                "status " + std::to_string(result.status) + ": " + message.substr(0, message.find('\n')));
}

}  // namespace

int main() {
  if (std::system(("test -x '" + tool + "'").c_str()) != 0) {
    check::report(false, "girmeas built", tool + " is missing");
    return check::finish();
  }
  Scratch scratch("stress");
  const std::string raw = scratch / "stress.raw";
  meas::write_raw(raw, signals());

  // m1 peaks at 1.6 V drain to source, m2 at 1.2 V gate to source, m3 at 1.8 V gate to drain
  const std::string settled = " --from 2n";
  expect("pair", run(scratch, raw, "stress_pair.txt", settled), 1.6, "m1 ds");
  expect("pair reversed", run(scratch, raw, "stress_pair_reversed.txt", settled), 1.6, "m1 ds");
  expect("gate", run(scratch, raw, "stress_gate.txt", settled), 1.8, "m3 gd");
  expect("gate reversed", run(scratch, raw, "stress_gate_reversed.txt", settled), 1.8, "m3 gd");

  // the pulse on b in the first nanosecond puts 2.5 V across m1's gate and source
  expect("whole record", run(scratch, raw, "stress_pair.txt"), 2.5, "m1 gs");
  expect("window ending on the pulse's tail", run(scratch, raw, "stress_pair.txt", " --from 0.95n --to 1.2n"), 1.45, "m1 gs");

  Result timed = run(scratch, raw, "stress_pair.txt", settled);
  const double phase = std::fmod(timed.figures["device_voltage_time_s"] * hz, 1.0);
  check::near("time of the peak, cycle fraction", phase, 0.25, 0.011);
  check::near("devices read", timed.figures["devices"], 2, 0);

  // library: the terminals in the order the list gives them
  check::runs("read_devices", [&] {
    const auto devices = meas::read_devices(cases + "/stress_pair.txt");
    check::report(devices.size() == 2 && devices[1].name == "m2" && devices[1].drain == "v(c)" && devices[1].gate == "v(a)" &&
                      devices[1].source == "v(b)",
                  "read_devices terminal order");
  });
  check::throws("garbled list", [&] { meas::read_devices(cases + "/stress_garbled.txt"); });
  check::throws("extra field", [&] { meas::read_devices(cases + "/stress_extra.txt"); });
  check::throws("empty list", [&] { meas::read_devices(cases + "/stress_empty.txt"); });
  check::throws("device listed twice", [&] { meas::read_devices(cases + "/stress_twice.txt"); });
  check::throws("window outside the record", [&] {
    meas::worst_stress(meas::read_raw(raw), meas::read_devices(cases + "/stress_pair.txt"), {2e-9, 9e-9});
  });

  // faults the tool must refuse
  const std::string binary = check::slurp(raw);
  check::spill(scratch / "cut.raw", binary.substr(0, binary.size() / 2 + 3));
  expect_failure("missing vector", scratch, raw, "stress_missing.txt");
  expect_failure("truncated raw file", scratch, scratch / "cut.raw", "stress_pair.txt");
  expect_failure("garbled device list", scratch, raw, "stress_garbled.txt");
  expect_failure("empty device list", scratch, raw, "stress_empty.txt");
  expect_failure("absent device list", scratch, raw, "stress_absent.txt");
  return check::finish();
}
