// girmeas command line: figures, prefixes, exit codes
#include "test_raw_support.hpp"

#include <map>
#include <sys/wait.h>

using check::Scratch;

namespace {

const std::string tool = std::string(GIRQUAD_BIN) + "/girmeas";
const double period = 400e-12;
const double sine_hz = 2.5e9 * (1 + 37e-6);

using Result = check::ToolRun;

Result run(const Scratch& scratch, const std::string& arguments) {
  return check::run_tool("'" + tool + "' " + arguments + " 2> '" + (scratch / "stderr.txt") + "'");
}

void expect(const std::string& name, const Result& result, const std::string& figure, double want, double tolerance) {
  const auto found = result.figures.find(figure);
  if (result.status != 0 || !result.clean || found == result.figures.end()) {
    check::report(false, name, "status " + std::to_string(result.status) + ", stdout: " + result.out);
    return;
  }
  check::near(name, found->second, want, tolerance);
}

void expect_status(const std::string& name, const Scratch& scratch, const std::string& arguments, int want) {
  const Result result = run(scratch, arguments);
  const std::string message = check::slurp(scratch / "stderr.txt");
  check::report(result.status == want && result.out.empty() && !message.empty(), name,
                "status " + std::to_string(result.status) + ": " + message.substr(0, message.find('\n')));
}

void write_files(const Scratch& scratch) {
  // sine of 2.5 GHz + 37 ppm with 5% third harmonic, as a differential pair
  const double hz = sine_hz;
  const auto sine_time = check::grid(0, 40 / hz, 1 / hz / 100);
  auto sine = [hz](double t, double sign) {
    const double x = 2 * M_PI * hz * t;
    return 0.9 + sign * 0.2 * (std::sin(x) + 0.05 * std::sin(3 * x));
  };
  meas::write_raw(scratch / "sine.raw", check::sample(sine_time, {{"v(outp)", [&](double t) { return sine(t, 1); }},
                                                                    {"v(outn)", [&](double t) { return sine(t, -1); }}}));

  // four phases with Q late by 3 degrees, Ib late by 1 degree, and Ib high for 52%
  std::vector<check::Pwl> waves;
  std::vector<double> corners;
  const double rise[] = {0, 93, 181, 270};
  const double duty[] = {0.5, 0.5, 0.52, 0.5};
  for (int k = 0; k < 4; ++k) {
    waves.push_back(check::clock(period, 100e-12 + rise[k] / 360 * period, duty[k], 30e-12, 1.8, 0, 12 * period));
    const auto times = waves.back().times();
    corners.insert(corners.end(), times.begin(), times.end());
  }
  const auto quad_time = check::grid(0, 12 * period, 3e-12, corners);
  const auto quad = check::sample(quad_time, {{"v(i)", waves[0]}, {"v(q)", waves[1]}, {"v(ib)", waves[2]}, {"v(qb)", waves[3]}});
  meas::write_raw(scratch / "quad.raw", quad, true);
  meas::write_raw(scratch / "quad_ascii.raw", quad, false);

  // ref and div with div late by 100 ps, then 150 ps from the sixth cycle on
  const auto ref = check::clock(6.4e-9, 1e-9, 0.5, 40e-12, 1.8, 0, 80e-9);
  const auto early = check::clock(6.4e-9, 1.1e-9, 0.5, 40e-12, 1.8, 0, 80e-9);
  const auto late = check::clock(6.4e-9, 1.15e-9, 0.5, 40e-12, 1.8, 0, 80e-9);
  auto phase_corners = ref.times();
  for (const auto* wave : {&early, &late}) {
    const auto times = wave->times();
    phase_corners.insert(phase_corners.end(), times.begin(), times.end());
  }
  const auto phase_time = check::grid(0, 80e-9, 50e-12, phase_corners);
  meas::write_raw(scratch / "phase.raw",
                  check::sample(phase_time, {{"v(ref)", ref}, {"v(div)", [&](double t) {
                                               return t < 1e-9 + 5.5 * 6.4e-9 ? early(t) : late(t);
                                             }}}));

  // two supplies: 1 mA and a ramp from 0 to 2 mA
  const auto supply_time = check::grid(0, 2e-9, 7e-12);
  meas::write_raw(scratch / "supply.raw",
                  check::sample(supply_time, {{"i(vdda)", [](double) { return -1e-3; }},
                                              {"i(vddd)", [](double t) { return -1e-3 * t / 1e-9; }}}));
}

void figures(const Scratch& scratch) {
  const std::string sine = "'" + (scratch / "sine.raw") + "'";
  const Result freq = run(scratch, "freq " + sine + " --p outp --n outn");
  expect("freq_hz", freq, "freq_hz", sine_hz, sine_hz * 1e-6);
  expect("freq cycles", freq, "cycles", 39, 0);

  const Result prefixed = run(scratch, "--prefix vco_ freq " + sine + " --p outp --from 1n --to 12n");
  check::report(prefixed.figures.count("vco_freq_hz") == 1 && prefixed.figures.count("vco_cycles") == 1 &&
                    prefixed.figures.size() == 2 && prefixed.clean,
                "prefix on every name", prefixed.out);

  expect("h3_pct", run(scratch, "harmonic " + sine + " --p outp --n outn --k 3"), "h3_pct", 5, 0.01);
  expect("h3_pct single-ended with a window", run(scratch, "harmonic " + sine + " --p outp --k 3 --from 2n --to 14n"), "h3_pct", 5,
         0.02);

  for (const std::string file : {"quad.raw", "quad_ascii.raw"}) {
    const Result quad = run(scratch, "quad '" + (scratch / file) + "' --i i --q q --ib ib --qb qb --vdd 1.8 --from 600p --to 4.4n");
    expect(file + " spacing_error_deg", quad, "spacing_error_deg", 8.2, 0.001);
    expect(file + " spacing_error_signed_deg", quad, "spacing_error_signed_deg", -8.2, 0.001);
    expect(file + " spacing_rise_iq_deg", quad, "spacing_rise_iq_deg", 93, 0.001);
    expect(file + " spacing_rise_error_deg", quad, "spacing_rise_error_deg", 3, 0.001);
    expect(file + " spacing_fall_error_deg", quad, "spacing_fall_error_deg", 8.2, 0.001);
    expect(file + " spacing_rise_qib_deg", quad, "spacing_rise_qib_deg", 88, 0.001);
    expect(file + " spacing_fall_qib_deg", quad, "spacing_fall_qib_deg", 95.2, 0.001);
    expect(file + " spacing_fall_ibqb_deg", quad, "spacing_fall_ibqb_deg", 81.8, 0.001);
    expect(file + " duty_error_pct", quad, "duty_error_pct", 2, 0.001);
    expect(file + " duty_error_signed_pct", quad, "duty_error_signed_pct", 2, 0.001);
    expect(file + " duty_ib_pct", quad, "duty_ib_pct", 52, 0.001);
    expect(file + " duty_q_pct", quad, "duty_q_pct", 50, 0.001);
    check::report(quad.figures.size() == 19, file + " quad prints 19 figures", std::to_string(quad.figures.size()));
  }
  const Result midrange = run(scratch, "quad '" + (scratch / "quad.raw") + "' --i i --q q --ib ib --qb qb --from 600p --to 4.4n");
  expect("quad at the midlevel", midrange, "spacing_error_signed_deg", -8.2, 0.001);

  const std::string csv = scratch / "phase.csv";
  const Result phase = run(scratch, "phase '" + (scratch / "phase.raw") + "' --ref ref --div div --level 0.9 --from 35n --last 4 --csv '" + csv + "'");
  expect("step_ps", phase, "step_ps", 150, 1e-6);
  expect("final_ps", phase, "final_ps", 150, 1e-6);
  expect("hold_pp_ps", phase, "hold_pp_ps", 0, 1e-6);
  expect("phase cycles", phase, "cycles", 6, 0);
  const Result whole = run(scratch, "phase '" + (scratch / "phase.raw") + "' --ref ref --div div --level 0.9 --last 10");
  expect("step_ps from the start", whole, "step_ps", 100, 1e-6);
  expect("hold_pp_ps over the step", whole, "hold_pp_ps", 50, 1e-6);
  const std::string table = check::slurp(csv);
  check::report(table.rfind("time,error_ps\n", 0) == 0 && std::count(table.begin(), table.end(), '\n') == 7, "phase csv", table);

  const std::string supply = "'" + (scratch / "supply.raw") + "'";
  expect("power_mw of one source", run(scratch, "power " + supply + " --source vdda --vdd 1.8"), "power_mw", 1.8, 1e-9);
  expect("power_mw of two sources", run(scratch, "power " + supply + " --source vdda --source vddd --vdd 1.8"), "power_mw",
         1.8 + 1.8 * 1.0, 1e-9);
  expect("power_mw with a supply each", run(scratch, "power " + supply + " --source vdda --vdd 1.8 --source vddd --vdd 1.2"),
         "power_mw", 1.8 + 1.2, 1e-9);
  expect("power_mw in a window", run(scratch, "power " + supply + " --source vddd --vdd 1.8 --from 0.5n --to 1.5n"), "power_mw",
         1.8, 1e-9);
}

void input_faults(const Scratch& scratch) {
  const std::string binary = check::slurp(scratch / "quad.raw");
  const std::string ascii = check::slurp(scratch / "quad_ascii.raw");
  const std::string points = binary.substr(binary.find("No. Points: "), binary.find('\n', binary.find("No. Points: ")) -
                                                                             binary.find("No. Points: "));
  const std::size_t count = std::stoul(points.substr(12));
  auto edit = [](std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    return at == std::string::npos ? std::string() : text.replace(at, from.size(), to);
  };
  check::spill(scratch / "cut.raw", binary.substr(0, binary.size() / 2 + 3));
  check::spill(scratch / "cut_ascii.raw", ascii.substr(0, ascii.size() / 2));
  check::spill(scratch / "header.raw", edit(binary, "Variables:\n", "Variables\n"));
  check::spill(scratch / "number.raw", edit(ascii, "\t1.800000000000000e+00", "\t1.80000000000000Oe+00"));
  check::spill(scratch / "short.raw", edit(binary, points, "No. Points: " + std::to_string(count + 10)));
  check::spill(scratch / "nan.raw", edit(ascii, "\t1.800000000000000e+00", "\tnan"));

  const std::string nodes = " --i i --q q --ib ib --qb qb --level 0.9";
  expect_status("missing file", scratch, "quad '" + (scratch / "absent.raw") + "'" + nodes, 1);
  expect_status("truncated binary", scratch, "quad '" + (scratch / "cut.raw") + "'" + nodes, 1);
  expect_status("truncated ascii", scratch, "quad '" + (scratch / "cut_ascii.raw") + "'" + nodes, 1);
  expect_status("garbled header", scratch, "quad '" + (scratch / "header.raw") + "'" + nodes, 1);
  expect_status("garbled number", scratch, "quad '" + (scratch / "number.raw") + "'" + nodes, 1);
  expect_status("fewer points than the header", scratch, "quad '" + (scratch / "short.raw") + "'" + nodes, 1);
  expect_status("NaN in a phase", scratch, "quad '" + (scratch / "nan.raw") + "'" + nodes, 1);
  expect_status("single cycle window", scratch, "quad '" + (scratch / "quad.raw") + "'" + nodes + " --from 1n --to 1.7n", 1);
  expect_status("absent node", scratch, "freq '" + (scratch / "quad.raw") + "' --p iq", 1);
  expect_status("window outside the record", scratch, "power '" + (scratch / "supply.raw") + "' --source vdda --vdd 1.8 --to 3n", 1);
  expect_status("phase with too few cycles", scratch, "phase '" + (scratch / "phase.raw") + "' --ref ref --div div --level 0.9", 1);
}

void usage_faults(const Scratch& scratch) {
  const std::string raw = "'" + (scratch / "sine.raw") + "'";
  expect_status("no arguments", scratch, "", 2);
  expect_status("unknown command", scratch, "jitter " + raw + " --p outp", 2);
  expect_status("unknown option", scratch, "freq " + raw + " --p outp --edge rise", 2);
  expect_status("missing node", scratch, "freq " + raw, 2);
  expect_status("bad number", scratch, "freq " + raw + " --p outp --from 1x", 2);
  expect_status("option without a value", scratch, "freq " + raw + " --p", 2);
  expect_status("phase without a level", scratch, "phase " + raw + " --ref outp --div outn", 2);
  expect_status("harmonic of order 1", scratch, "harmonic " + raw + " --p outp --k 1", 2);
  expect_status("three supplies for two sources", scratch,
                "power " + raw + " --source a --source b --vdd 1 --vdd 1 --vdd 1", 2);
}

}  // namespace

int main() {
  if (std::system(("test -x '" + tool + "'").c_str()) != 0) {
    check::report(false, "girmeas built", tool + " is missing");
    return check::finish();
  }
  Scratch scratch("girmeas");
  write_files(scratch);
  figures(scratch);
  input_faults(scratch);
  usage_faults(scratch);
  return check::finish();
}
