// vcoband on straight-line band tables with known answers, and on broken tables
#include "test_raw_support.hpp"

#include <cmath>
#include <string>

namespace {

using Result = check::ToolRun;

Result run(const std::string& table, const std::string& extra = "") {
  return check::run_tool(std::string(GIRQUAD_BIN) + "/vcoband --table " + GIRQUAD_CASES + "/" + table +
                         " --low 0.35 --high 1.45 --vmid 0.9 " + extra + " 2>/dev/null");
}

Result run_step(const std::string& file, const std::string& size) {
  return check::run_tool(std::string(GIRQUAD_BIN) + "/vcoband --step " + GIRQUAD_CASES + "/" + file + " --size " +
                         size + " 2>/dev/null");
}

}  // namespace

int main() {
  // band 8 at exactly 2.5 GHz, 150 MHz/V, bands 25 MHz apart
  const Result exact = run("vcoband_exact.txt");
  check::figure("exact", exact, "band_chosen", 8, 0);
  check::figure("exact", exact, "tune_down_pct", 3.3, 0.001);
  check::figure("exact", exact, "tune_up_pct", 3.3, 0.001);
  check::figure("exact", exact, "kvi_mhz_per_v", 150, 0.01);
  check::figure("exact", exact, "vint_lock_v", 0.9, 0.0001);
  check::figure("exact", exact, "band_low_ghz", 2.2425, 0.0001);
  check::figure("exact", exact, "band_high_ghz", 2.7825, 0.0001);
  check::figure("exact", exact, "overlap_min_pct", 100 * 140.0 / 165.0, 0.01);

  // band edge 0.5 MHz above target: the search keeps band 8, its slower neighbour is farther
  const Result above = run("vcoband_above.txt");
  check::figure("above", above, "band_chosen", 8, 0);
  check::figure("above", above, "tune_down_pct", 3.28, 0.001);
  check::figure("above", above, "tune_up_pct", 3.32, 0.001);
  check::figure("above", above, "vint_lock_v", 0.9 - 0.5 / 150, 0.0001);

  // 0.5 MHz below: the search stops on band 7 (24.5 MHz fast), and the neighbour step moves it to 8
  const Result below = run("vcoband_below.txt");
  check::figure("below", below, "band_chosen", 8, 0);
  check::figure("below", below, "tune_down_pct", 3.32, 0.001);
  check::figure("below", below, "tune_up_pct", 3.28, 0.001);
  check::figure("below", below, "vint_lock_v", 0.9 + 0.5 / 150, 0.0001);

  // a narrow band sharing 10 MHz with a wide neighbour, narrow one second and then first
  check::figure("overlap narrow later", run("vcoband_overlap_a.txt"), "overlap_min_pct", 100 * 10.0 / 55.0, 0.01);
  check::figure("overlap narrow earlier", run("vcoband_overlap_b.txt"), "overlap_min_pct", 100 * 10.0 / 55.0, 0.01);

  // the same table with each band's rows from high vint to low
  const Result reversed = run("vcoband_reversed.txt");
  check::figure("reversed rows", reversed, "band_chosen", 8, 0);
  check::figure("reversed rows", reversed, "vint_lock_v", 0.9, 0.0001);
  check::figure("reversed rows", reversed, "band_low_ghz", 2.2425, 0.0001);
  check::figure("reversed rows", reversed, "band_high_ghz", 2.7825, 0.0001);

  // curves bent at vmid (100 MHz/V below, 200 above): band 8 sits 10 MHz under target and locks on
  // the upper segment at 0.95 V, where the lower slope would give 1.0 V
  const Result bent = run("vcoband_bent.txt");
  check::figure("bent", bent, "band_chosen", 8, 0);
  check::figure("bent", bent, "vint_lock_v", 0.95, 0.0001);
  check::figure("bent", bent, "tune_down_pct", 2.6, 0.001);
  check::figure("bent", bent, "tune_up_pct", 4.0, 0.001);
  check::figure("bent", bent, "kvi_mhz_per_v", 150, 0.01);
  check::figure("bent", bent, "band_low_ghz", 2.26, 0.0001);
  check::figure("bent", bent, "band_high_ghz", 2.80, 0.0001);
  check::figure("bent", bent, "overlap_min_pct", 100 * 140.0 / 165.0, 0.01);

  // a target that moves the answer: 2.45 GHz is met by band 10 at vmid
  check::figure("target", run("vcoband_exact.txt", "--target 2.45e9"), "band_chosen", 10, 0);

  // inputs that must fail
  check::refused("no band reaches target", run("vcoband_short.txt"));
  check::refused("missing file", run("vcoband_absent.txt"));
  check::refused("truncated", run("vcoband_truncated.txt"));
  check::refused("garbled", run("vcoband_garbled.txt"));
  check::refused("missing band", run("vcoband_missing_band.txt"));
  check::refused("two points a band", run("vcoband_two_points.txt"));
  check::refused("window outside the table", run("vcoband_exact.txt", "--high 1.6"));

  // control steps: 40 MHz/V with a 5 ns tail, no tail, and a 170 MHz/V step down with a 3 ns tail
  const Result tail = run_step("vcoband_step_tail.txt", "0.05");
  check::figure("step tail", tail, "gain_mhz_per_v", 40, 0.05);
  check::figure("step tail", tail, "fast_gain_mhz_per_v", 40 * (1 - 0.2 * std::exp(-0.5)), 0.05);
  check::figure("step tail", tail, "settle_ns", 5, 0.1);
  const Result flat = run_step("vcoband_step_flat.txt", "0.05");
  check::figure("step flat", flat, "gain_mhz_per_v", 40, 0.05);
  check::figure("step flat", flat, "settle_ns", 0, 0);
  const Result down = run_step("vcoband_step_down.txt", "-0.02");
  check::figure("step down", down, "gain_mhz_per_v", 170, 0.1);
  check::figure("step down", down, "fast_gain_mhz_per_v", 170 * (1 - 0.15 * std::exp(-2.5 / 3)), 0.1);
  check::figure("step down", down, "settle_ns", 3, 0.06);
  check::figure("step with the wrong sign", run_step("vcoband_step_down.txt", "0.02"), "gain_mhz_per_v", -170, 0.1);
  check::refused("step truncated", run_step("vcoband_step_truncated.txt", "0.05"));
  check::refused("step garbled", run_step("vcoband_step_garbled.txt", "0.05"));
  check::refused("step too short", run_step("vcoband_step_short.txt", "0.05"));
  check::refused("step missing", run_step("vcoband_step_absent.txt", "0.05"));
  check::refused("step of zero size", run_step("vcoband_step_tail.txt", "0"));

  // one band alone, as the loop bench measures it
  const Result alone = run("vcoband_band8.txt", "--band 8");
  check::figure("band alone", alone, "tune_down_pct", 3.3, 0.001);
  check::figure("band alone", alone, "tune_up_pct", 3.3, 0.001);
  check::figure("band alone", alone, "kvi_mhz_per_v", 150, 0.01);
  check::figure("band alone", alone, "vint_lock_v", 0.9, 0.0001);
  check::report(!alone.figures.count("band_low_ghz") && !alone.figures.count("band_chosen"),
                "band alone: no band rows from one band");
  check::refused("band alone, another band asked", run("vcoband_band8.txt", "--band 7"));
  check::refused("band alone from a whole table", run("vcoband_exact.txt", "--band 8"));
  check::refused("band alone with curves", run("vcoband_band8.txt", "--band 8 --curves"));
  check::refused("band out of range", run("vcoband_band8.txt", "--band 16"));

  return check::finish();
}
