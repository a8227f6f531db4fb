// girstep on decaying steps with known hold windows, and on broken files
#include "test_raw_support.hpp"

#include <string>

namespace {

check::ToolRun run(const std::string& file, const std::string& options = "--cycles 32 --pp 5") {
  return check::run_tool(std::string(GIRQUAD_BIN) + "/girstep " + GIRQUAD_CASES + "/" + file + " " + options +
                         " 2>/dev/null");
}

void expect(const std::string& what, const check::ToolRun& result, const std::string& name, double want) {
  check::figure(what, result, name, want, 1e-12);
}

}  // namespace

int main() {
  const double period = 6.4e-9;

  // 250 exp(-k/20): cycle 73 starts a 5.12 ps window, cycle 74 a 4.87 ps one
  expect("decay", run("girstep_decay.csv"), "hold_start_s", 74 * period);
  expect("decay", run("girstep_decay.csv"), "hold_end_s", 105 * period);
  expect("negative decay, girmeas header, late start", run("girstep_decay_negative.csv"), "hold_start_s", 74 * period);

  // a tighter limit waits longer: 2.5 ps needs e^(-k/20) below 0.0127, cycle 88
  expect("decay at 2.5 ps", run("girstep_decay.csv", "--cycles 32 --pp 2.5"), "hold_start_s", 88 * period);

  // a late bump moves the answer past it
  expect("bump", run("girstep_bump.csv"), "hold_start_s", 151 * period);

  check::refused("still ringing", run("girstep_ringing.csv"));
  check::refused("truncated", run("girstep_truncated.csv"));
  check::refused("header", run("girstep_header.csv"));
  check::refused("garbled", run("girstep_garbled.csv"));
  check::refused("missing", run("girstep_none.csv"));
  check::refused("no window size", run("girstep_decay.csv", "--pp 5"));
  check::refused("already settled", run("girstep_decay.csv", "--cycles 32 --pp 300"));

  return check::finish();
}
