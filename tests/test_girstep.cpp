// girstep on decaying steps with known hold windows, and on broken files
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

Result run(const std::string& file, const std::string& options = "--cycles 32 --pp 5") {
  Result result;
  const std::string command =
      std::string(GIRQUAD_BIN) + "/girstep " + GIRQUAD_CASES + "/" + file + " " + options + " 2>/dev/null";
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

void expect(const std::string& what, const Result& result, const std::string& name, double want) {
  const auto found = result.figures.find(name);
  if (result.status != 0 || found == result.figures.end()) {
    std::printf("FAIL %s: %s missing (exit %d)\n", what.c_str(), name.c_str(), result.status);
    ++failures;
  } else if (!(std::fabs(found->second - want) <= 1e-12)) {
    std::printf("FAIL %s: %s = %g, expected %g\n", what.c_str(), name.c_str(), found->second, want);
    ++failures;
  }
}

void expect_failure(const std::string& what, const Result& result) {
  if (result.status == 0) {
    std::printf("FAIL %s: girstep passed a file it should refuse\n", what.c_str());
    ++failures;
  }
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

  expect_failure("still ringing", run("girstep_ringing.csv"));
  expect_failure("truncated", run("girstep_truncated.csv"));
  expect_failure("header", run("girstep_header.csv"));
  expect_failure("garbled", run("girstep_garbled.csv"));
  expect_failure("missing", run("girstep_none.csv"));
  expect_failure("no window size", run("girstep_decay.csv", "--pp 5"));
  expect_failure("already settled", run("girstep_decay.csv", "--cycles 32 --pp 300"));

  if (failures) std::printf("%d failures\n", failures);
  else std::printf("girstep: all cases passed\n");
  return failures ? 1 : 0;
}
