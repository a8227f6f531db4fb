// scripts/bench_cpu.sh on run folders with known CPU times, and on broken ones
#include "test_raw_support.hpp"

#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <map>
#include <sstream>
#include <string>

namespace {

struct Bench {
  int runs = 0;
  double total = 0, longest = 0;
  std::string at;
};

int run(const std::string& folder, std::map<std::string, Bench>& benches, double& all) {
  const std::string command = "bash " + std::string(GIRQUAD_SCRIPTS) + "/bench_cpu.sh " + folder + " 2>/dev/null";
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return -1;
  char buffer[256];
  while (std::fgets(buffer, sizeof buffer, pipe)) {
    std::istringstream line(buffer);
    std::string name;
    line >> name;
    if (name == "all") {
      line >> all;
      continue;
    }
    Bench bench;
    if (line >> bench.runs >> bench.total >> bench.longest >> bench.at) benches[name] = bench;
  }
  const int status = pclose(pipe);
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

bool near(double a, double b) { return a - b < 1e-6 && b - a < 1e-6; }

}  // namespace

int main() {
  const std::string cases = std::string(GIRQUAD_CASES) + "/bench_cpu/";

  // the longest run comes first in one bench and last in another
  std::map<std::string, Bench> benches;
  double all = -1;
  check::report(run(cases + "good", benches, all) == 0, "clean run folder");
  check::report(benches.size() == 3, "three benches");
  check::report(near(benches["loop"].total, 2700.5) && benches["loop"].runs == 2, "loop total");
  check::report(near(benches["loop"].longest, 1500.0) && benches["loop"].at == "ss", "loop's longest run is ss");
  check::report(near(benches["pump"].longest, 20.5) && benches["pump"].at == "tt", "pump's longest run is tt");
  check::report(near(benches["quadrature"].total, 105.5) && benches["quadrature"].at == "ss_sample_1", "quadrature");
  check::report(near(all, 2836.5), "sum of every run");

  // a garbled time and a folder with no spec runs must fail
  benches.clear();
  check::report(run(cases + "garbled", benches, all) != 0, "garbled CPU time refused");
  check::report(run(cases + "missing", benches, all) != 0, "missing run folder refused");

  return check::finish();
}
