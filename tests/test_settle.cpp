// Settling times and clock start, in the library and through girmeas
#include "power.hpp"
#include "raw.hpp"
#include "settle.hpp"
#include "test_raw_support.hpp"

#include <cmath>
#include <sys/wait.h>

using check::Scratch;

namespace {

const std::string tool = std::string(GIRQUAD_BIN) + "/girmeas";
const double tau = 1e-6;

// rises from 0 towards 1 with tau from 0.5 us, and a glitch of 3% at 6 us in the late one
double early(double t) { return t < 0.5e-6 ? 0 : 1 - std::exp(-(t - 0.5e-6) / tau); }
double late(double t) {
  const double glitch = t > 6e-6 && t < 6.02e-6 ? -0.03 : 0;
  return early(t) + glitch;
}
// falls from 2 towards 1, so the sign of the error is the other way round
double falling(double t) { return t < 0.5e-6 ? 2 : 1 + std::exp(-(t - 0.5e-6) / tau); }

void library(const std::vector<double>& time) {
  std::vector<double> a, b, c;
  for (double t : time) {
    a.push_back(early(t));
    b.push_back(late(t));
    c.push_back(falling(t));
  }
  const meas::Window final_window{11e-6, 12e-6};
  check::runs("settle", [&] {
    const auto rising = meas::settle(time, a, final_window, 0.01, 0.5e-6);
    check::near("rising settles at tau ln 100 (us)", rising.time * 1e6, std::log(100.0), 2e-3);
    check::near("final value", rising.final, 1, 1e-4);
    const auto from_zero = meas::settle(time, a, final_window, 0.01, 0);
    check::near("counted from an earlier start (us)", from_zero.time * 1e6, std::log(100.0) + 0.5, 2e-3);
    check::near("falling settles at tau ln 100 (us)", meas::settle(time, c, final_window, 0.01, 0.5e-6).time * 1e6,
                std::log(100.0), 2e-3);
    check::near("a wider band settles sooner (us)", meas::settle(time, a, final_window, 0.02, 0.5e-6).time * 1e6,
                std::log(50.0), 2e-3);
    check::near("glitch after settling counts (us)", meas::settle(time, b, final_window, 0.01, 0.5e-6).time * 1e6, 5.52, 0.01);
    check::near("already settled at start", meas::settle(time, a, final_window, 0.01, 8e-6).time, 0, 0);
    check::near("value_at", meas::value_at(time, a, 1.5e-6), 1 - std::exp(-1.0), 1e-3);
  });
  check::throws("final window outside the record", [&] { meas::settle(time, a, {11e-6, 13e-6}, 0.01, 0); });
  check::throws("start outside the record", [&] { meas::settle(time, a, final_window, 0.01, 20e-6); });
  check::throws("tolerance of zero", [&] { meas::settle(time, a, final_window, 0, 0); });
  std::vector<double> zero(time.size(), 0.0);
  check::throws("final value of zero", [&] { meas::settle(time, zero, final_window, 0.01, 0); });
  std::vector<double> unsettled = a;
  unsettled.back() = 1.5;
  check::throws("outside the band at the end", [&] { meas::settle(time, unsettled, final_window, 0.01, 0); });
}

// periods of 12, 11, 10.5, 10.2 and 10.05 ns, then 10 ns; a late 10.3 ns period in the glitched clock
check::Pwl chirp(bool glitch) {
  std::vector<double> periods{12e-9, 11e-9, 10.5e-9, 10.2e-9, 10.05e-9};
  for (int k = 0; k < 30; ++k) periods.push_back(glitch && k == 12 ? 10.3e-9 : 10e-9);
  check::Pwl wave;
  double t = 20e-9;
  for (double period : periods) {
    wave.corners.push_back({t - 50e-12, 0.0});
    wave.corners.push_back({t + 50e-12, 1.8});
    wave.corners.push_back({t + period / 2 - 50e-12, 1.8});
    wave.corners.push_back({t + period / 2 + 50e-12, 0.0});
    t += period;
  }
  wave.corners.push_back({t - 50e-12, 0.0});
  wave.corners.push_back({t + 50e-12, 1.8});
  return wave;
}

void clocks(const Scratch& scratch) {
  const auto clean = chirp(false), glitched = chirp(true);
  auto corners = clean.times();
  const auto more = glitched.times();
  corners.insert(corners.end(), more.begin(), more.end());
  const auto time = check::grid(0, 400e-9, 20e-12, corners);
  const meas::Raw raw = check::sample(time, {{"v(div)", clean}, {"v(late)", glitched}});
  meas::write_raw(scratch / "clock.raw", raw);

  check::runs("clock_run", [&] {
    // The 10.05 ns period is the first within 1%, and it ends 12 + 11 + 10.5 + 10.2 + 10.05 ns after the first edge.
    const auto run = meas::clock_run(time, raw.get("v(div)"), 0.9, 0.01, 8, 10e-9);
    check::near("clock runs at the end of the first good period (ns)", run.time * 1e9, 10 + 53.75, 1e-3);
    check::near("final period (ns)", run.period * 1e9, 10, 1e-4);
    check::near("periods", static_cast<double>(run.periods), 35, 0);
    check::near("2% band takes the 10.2 ns period (ns)", meas::clock_run(time, raw.get("v(div)"), 0.9, 0.021, 8, 10e-9).time * 1e9,
                10 + 43.7, 1e-3);
    const auto late_run = meas::clock_run(time, raw.get("v(late)"), 0.9, 0.01, 8, 10e-9);
    check::near("a slow period later restarts the count (ns)", late_run.time * 1e9, 10 + 53.75 + 12 * 10e-9 * 1e9 + 10.3 + 10,
                1e-3);
  });
  check::throws("too few periods", [&] { meas::clock_run(time, raw.get("v(div)"), 0.9, 0.01, 40, 10e-9); });
  check::throws("no edges at a level above the swing", [&] { meas::clock_run(time, raw.get("v(div)"), 2.5, 0.01, 8, 10e-9); });
}

void tool_cases(const Scratch& scratch) {
  if (!check::run_ngspice("settle_rc.sp", scratch.path())) return;
  const std::string raw = "'" + (scratch / "settle_rc.raw") + "'";
  const std::string window = " --tol 0.01 --final-from 11.5u --final-to 12u --start 10n";
  auto run = [&](const std::string& arguments) {
    return check::run_tool("'" + tool + "' " + arguments + " 2> '" + (scratch / "stderr.txt") + "'");
  };
  auto expect = [&](const std::string& name, const check::ToolRun& result, const std::string& figure, double want, double tolerance) {
    const auto found = result.figures.find(figure);
    if (result.status != 0 || !result.clean || found == result.figures.end()) {
      check::report(false, name, "status " + std::to_string(result.status) + ", stdout: " + result.out);
      return;
    }
    check::near(name, found->second, want, tolerance);
  };
  auto fails = [&](const std::string& name, const std::string& arguments, int want) {
    const auto result = run(arguments);
    check::report(result.status == want && result.out.empty(), name, "status " + std::to_string(result.status));
  };

  // b rises to 1 V with tau 1 us; c jumps to 3 V and falls back to 2 V, so its 1% band is ln 50 tau away
  const auto rising = run("settle " + raw + " --signal b" + window + " --at 1.01u --csv '" + (scratch / "tail.csv") + "'");
  expect("RC settles at tau ln 100 (us)", rising, "settle_s", 1e-6 * std::log(100.0), 5e-9);
  expect("error 1 us after the step (%)", rising, "error_at_pct", 100 * std::exp(-1.0), 0.1);
  expect("signed error is negative while short (%)", rising, "error_at_signed_pct", -100 * std::exp(-1.0), 0.1);
  const auto falling = run("settle " + raw + " --signal c" + window);
  expect("falling RC settles at tau ln 50 (us)", falling, "settle_s", 1e-6 * std::log(50.0), 5e-9);
  expect("worst of b then c", run("settle " + raw + " --signal b --signal c" + window), "settle_s", 1e-6 * std::log(100.0), 5e-9);
  expect("worst of c then b", run("settle " + raw + " --signal c --signal b" + window), "settle_s", 1e-6 * std::log(100.0), 5e-9);

  const std::string table = check::slurp(scratch / "tail.csv");
  check::report(table.rfind("time_s,tail_error\n", 0) == 0 && table.find("\n0.000000000e+00,-") != std::string::npos,
                "csv starts at the step with a negative error", table.substr(0, 80));

  const std::string clock = "'" + (scratch / "clock.raw") + "'";
  expect("clockrun through the tool (ns)", run("clockrun " + clock + " --p div --level 0.9 --tol 0.01 --last 8 --start 10n"),
         "run_s", 63.75e-9, 1e-12);

  const std::string binary = check::slurp(scratch / "settle_rc.raw");
  check::spill(scratch / "cut.raw", binary.substr(0, binary.size() / 2 + 5));
  check::spill(scratch / "garbled.raw", [&] {
    std::string text = binary;
    const auto at = text.find("Variables:");
    return at == std::string::npos ? std::string() : text.replace(at, 10, "Variabels:");
  }());
  fails("missing raw file", "settle '" + (scratch / "absent.raw") + "' --signal b" + window, 1);
  fails("truncated raw file", "settle '" + (scratch / "cut.raw") + "' --signal b" + window, 1);
  fails("garbled raw header", "settle '" + (scratch / "garbled.raw") + "' --signal b" + window, 1);
  fails("absent vector", "settle " + raw + " --signal tail" + window, 1);
  fails("final window past the end", "settle " + raw + " --signal b --tol 0.01 --final-from 11.5u --final-to 13u --start 10n", 1);
  fails("two signals with a csv", "settle " + raw + " --signal b --signal c" + window + " --csv x.csv", 2);
  fails("tolerance of one", "settle " + raw + " --signal b --tol 1 --final-from 11.5u --final-to 12u --start 10n", 2);
  fails("settle without a start", "settle " + raw + " --signal b --tol 0.01 --final-from 11.5u --final-to 12u", 2);
  fails("clockrun with a fractional count", "clockrun " + clock + " --p div --level 0.9 --tol 0.01 --last 2.5 --start 10n", 2);
}

}  // namespace

int main() {
  if (std::system(("test -x '" + tool + "'").c_str()) != 0) {
    check::report(false, "girmeas built", tool + " is missing");
    return check::finish();
  }
  Scratch scratch("settle");
  library(check::grid(0, 12e-6, 5e-9, {0.5e-6}));
  clocks(scratch);
  tool_cases(scratch);
  return check::finish();
}
