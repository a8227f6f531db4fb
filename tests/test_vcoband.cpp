// vcoband on straight-line band tables with known answers, and on broken tables
#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>

namespace {

int failures = 0;

struct Result {
  int status = -1;
  std::map<std::string, double> figures;
};

Result run_command(const std::string& command) {
  Result result;
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return result;
  char buffer[256];
  while (std::fgets(buffer, sizeof buffer, pipe)) {
    std::istringstream line(buffer);
    std::string name, equals;
    double value;
    if (line >> name >> equals >> value && equals == "=") result.figures[name] = value;
  }
  const int status = pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return result;
}

Result run(const std::string& table, const std::string& extra = "") {
  return run_command(std::string(GIRQUAD_BIN) + "/vcoband --table " + GIRQUAD_CASES + "/" + table +
                     " --low 0.35 --high 1.45 --vmid 0.9 " + extra + " 2>/dev/null");
}

Result run_step(const std::string& file, const std::string& size) {
  return run_command(std::string(GIRQUAD_BIN) + "/vcoband --step " + GIRQUAD_CASES + "/" + file + " --size " + size +
                     " 2>/dev/null");
}

void expect(const std::string& what, const Result& result, const std::string& name, double want, double tolerance) {
  const auto found = result.figures.find(name);
  if (result.status != 0 || found == result.figures.end()) {
    std::printf("FAIL %s: %s missing (exit %d)\n", what.c_str(), name.c_str(), result.status);
    ++failures;
  } else if (!(std::fabs(found->second - want) <= tolerance)) {
    std::printf("FAIL %s: %s = %g, expected %g\n", what.c_str(), name.c_str(), found->second, want);
    ++failures;
  }
}

void expect_failure(const std::string& what, const Result& result) {
  if (result.status == 0) {
    std::printf("FAIL %s: vcoband passed a table it should refuse\n", what.c_str());
    ++failures;
  }
}

}  // namespace

int main() {
  // band 8 at exactly 2.5 GHz, 150 MHz/V, bands 25 MHz apart
  const Result exact = run("vcoband_exact.txt");
  expect("exact", exact, "band_chosen", 8, 0);
  expect("exact", exact, "tune_down_pct", 3.3, 0.001);
  expect("exact", exact, "tune_up_pct", 3.3, 0.001);
  expect("exact", exact, "kvi_mhz_per_v", 150, 0.01);
  expect("exact", exact, "vint_lock_v", 0.9, 0.0001);
  expect("exact", exact, "band_low_ghz", 2.2425, 0.0001);
  expect("exact", exact, "band_high_ghz", 2.7825, 0.0001);
  expect("exact", exact, "overlap_min_pct", 100 * 140.0 / 165.0, 0.01);

  // band edge 0.5 MHz above target: the search keeps band 8, its slower neighbour is farther
  const Result above = run("vcoband_above.txt");
  expect("above", above, "band_chosen", 8, 0);
  expect("above", above, "tune_down_pct", 3.28, 0.001);
  expect("above", above, "tune_up_pct", 3.32, 0.001);
  expect("above", above, "vint_lock_v", 0.9 - 0.5 / 150, 0.0001);

  // 0.5 MHz below: the search stops on band 7 (24.5 MHz fast), and the neighbour step moves it to 8
  const Result below = run("vcoband_below.txt");
  expect("below", below, "band_chosen", 8, 0);
  expect("below", below, "tune_down_pct", 3.32, 0.001);
  expect("below", below, "tune_up_pct", 3.28, 0.001);
  expect("below", below, "vint_lock_v", 0.9 + 0.5 / 150, 0.0001);

  // a narrow band sharing 10 MHz with a wide neighbour, narrow one second and then first
  expect("overlap narrow later", run("vcoband_overlap_a.txt"), "overlap_min_pct", 100 * 10.0 / 55.0, 0.01);
  expect("overlap narrow earlier", run("vcoband_overlap_b.txt"), "overlap_min_pct", 100 * 10.0 / 55.0, 0.01);

  // the same table with each band's rows from high vint to low
  const Result reversed = run("vcoband_reversed.txt");
  expect("reversed rows", reversed, "band_chosen", 8, 0);
  expect("reversed rows", reversed, "vint_lock_v", 0.9, 0.0001);
  expect("reversed rows", reversed, "band_low_ghz", 2.2425, 0.0001);
  expect("reversed rows", reversed, "band_high_ghz", 2.7825, 0.0001);

  // curves bent at vmid (100 MHz/V below, 200 above): band 8 sits 10 MHz under target and locks on
  // the upper segment at 0.95 V, where the lower slope would give 1.0 V
  const Result bent = run("vcoband_bent.txt");
  expect("bent", bent, "band_chosen", 8, 0);
  expect("bent", bent, "vint_lock_v", 0.95, 0.0001);
  expect("bent", bent, "tune_down_pct", 2.6, 0.001);
  expect("bent", bent, "tune_up_pct", 4.0, 0.001);
  expect("bent", bent, "kvi_mhz_per_v", 150, 0.01);
  expect("bent", bent, "band_low_ghz", 2.26, 0.0001);
  expect("bent", bent, "band_high_ghz", 2.80, 0.0001);
  expect("bent", bent, "overlap_min_pct", 100 * 140.0 / 165.0, 0.01);

  // a target that moves the answer: 2.45 GHz is met by band 10 at vmid
  expect("target", run("vcoband_exact.txt", "--target 2.45e9"), "band_chosen", 10, 0);

  // inputs that must fail
  expect_failure("no band reaches target", run("vcoband_short.txt"));
  expect_failure("missing file", run("vcoband_absent.txt"));
  expect_failure("truncated", run("vcoband_truncated.txt"));
  expect_failure("garbled", run("vcoband_garbled.txt"));
  expect_failure("missing band", run("vcoband_missing_band.txt"));
  expect_failure("two points a band", run("vcoband_two_points.txt"));
  expect_failure("window outside the table", run("vcoband_exact.txt", "--high 1.6"));

  // control steps: 40 MHz/V with a 5 ns tail, no tail, and a 170 MHz/V step down with a 3 ns tail
  const Result tail = run_step("vcoband_step_tail.txt", "0.05");
  expect("step tail", tail, "gain_mhz_per_v", 40, 0.05);
  expect("step tail", tail, "fast_gain_mhz_per_v", 40 * (1 - 0.2 * std::exp(-0.5)), 0.05);
  expect("step tail", tail, "settle_ns", 5, 0.1);
  const Result flat = run_step("vcoband_step_flat.txt", "0.05");
  expect("step flat", flat, "gain_mhz_per_v", 40, 0.05);
  expect("step flat", flat, "settle_ns", 0, 0);
  const Result down = run_step("vcoband_step_down.txt", "-0.02");
  expect("step down", down, "gain_mhz_per_v", 170, 0.1);
  expect("step down", down, "fast_gain_mhz_per_v", 170 * (1 - 0.15 * std::exp(-2.5 / 3)), 0.1);
  expect("step down", down, "settle_ns", 3, 0.06);
  expect("step with the wrong sign", run_step("vcoband_step_down.txt", "0.02"), "gain_mhz_per_v", -170, 0.1);
  expect_failure("step truncated", run_step("vcoband_step_truncated.txt", "0.05"));
  expect_failure("step garbled", run_step("vcoband_step_garbled.txt", "0.05"));
  expect_failure("step too short", run_step("vcoband_step_short.txt", "0.05"));
  expect_failure("step missing", run_step("vcoband_step_absent.txt", "0.05"));
  expect_failure("step of zero size", run_step("vcoband_step_tail.txt", "0"));

  // one band alone, as the loop bench measures it
  const Result alone = run("vcoband_band8.txt", "--band 8");
  expect("band alone", alone, "tune_down_pct", 3.3, 0.001);
  expect("band alone", alone, "tune_up_pct", 3.3, 0.001);
  expect("band alone", alone, "kvi_mhz_per_v", 150, 0.01);
  expect("band alone", alone, "vint_lock_v", 0.9, 0.0001);
  if (alone.figures.count("band_low_ghz") || alone.figures.count("band_chosen")) {
    std::printf("FAIL band alone: band rows printed from one band\n");
    ++failures;
  }
  expect_failure("band alone, another band asked", run("vcoband_band8.txt", "--band 7"));
  expect_failure("band alone from a whole table", run("vcoband_exact.txt", "--band 8"));
  expect_failure("band alone with curves", run("vcoband_band8.txt", "--band 8 --curves"));
  expect_failure("band out of range", run("vcoband_band8.txt", "--band 16"));

  if (failures) std::printf("%d failures\n", failures);
  else std::printf("vcoband: all cases pass\n");
  return failures ? 1 : 0;
}
