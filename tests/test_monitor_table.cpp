// scripts/monitor_mismatch.sh --table on shifts with known contributions, and on broken ones
#include "test_raw_support.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>

namespace {

struct Table {
  std::map<std::string, double> device, bend, group;
  double rss = -1;
};

int run(const std::string& file, Table& table) {
  const std::string command = "VDD=1.8 bash " + std::string(GIRQUAD_SCRIPTS) + "/monitor_mismatch.sh --table " + file + " 2>/dev/null";
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return -1;
  char buffer[512];
  while (std::fgets(buffer, sizeof buffer, pipe)) {
    std::istringstream line(buffer);
    std::string kind, name, field;
    line >> kind >> name;
    if (kind == "rss_deg") {
      line >> table.rss;
      continue;
    }
    while (line >> field) {
      const auto equals = field.find('=');
      if (equals == std::string::npos) continue;
      const std::string key = field.substr(0, equals);
      const double value = std::stod(field.substr(equals + 1));
      if (kind == "device" && key == "deg") table.device[name] = value;
      if (kind == "device" && key == "bend_deg") table.bend[name] = value;
      if (kind == "group" && key == "deg_rms") table.group[name] = value;
    }
  }
  const int status = pclose(pipe);
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

bool near(double a, double b) { return std::fabs(a - b) < 1e-3; }

}  // namespace

int main() {
  const std::string cases = std::string(GIRQUAD_CASES) + "/monitor_table/";

  // 10 mV more on X - Y reads 0.5 deg less at 1.8 V, and the two stage-1 devices pull opposite ways
  Table table;
  check::report(run(cases + "good.txt", table) == 0, "clean shifts");
  check::report(near(table.device["m.a"], -0.5), "a rise of X - Y reads as less spacing");
  check::report(near(table.device["m.b"], 0.5), "the opposite shift reads the other way");
  check::report(near(table.device["m.c"], -0.95) && near(table.bend["m.c"], -0.05), "contribution and bend of an unequal pair");
  check::report(near(table.group["stage1"], std::sqrt(0.5)), "group adds its devices' variances");
  check::report(near(table.group["commutator"], 0.95), "one-device group");
  check::report(near(table.rss, std::sqrt(0.5 + 0.95 * 0.95)), "root sum square over groups");

  Table broken;
  check::report(run(cases + "garbled.txt", broken) != 0, "garbled shift refused");
  check::report(run(cases + "truncated.txt", broken) != 0, "truncated line refused");
  check::report(run(cases + "empty.txt", broken) != 0, "empty file refused");
  check::report(run(cases + "missing.txt", broken) != 0, "missing file refused");
  return check::finish();
}
