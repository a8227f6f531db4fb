// mergefingers on a small extracted cell with known merges, and on broken netlists
#include "test_raw_support.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iterator>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

int run(const std::string& input, const std::string& output) {
  const std::string command = std::string(GIRQUAD_BIN) + "/mergefingers " + input + " " + output + " > /dev/null 2>&1";
  const int status = std::system(command.c_str());
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// instance name to its words, for the lines of a netlist that start with X
std::map<std::string, std::vector<std::string>> instances(const std::string& path) {
  std::map<std::string, std::vector<std::string>> found;
  std::ifstream file(path);
  for (std::string line; std::getline(file, line);) {
    std::istringstream split(line);
    std::vector<std::string> words;
    for (std::string word; split >> word;) words.push_back(word);
    if (!words.empty() && words[0][0] == 'X') found[words[0]] = words;
  }
  return found;
}

double parameter(const std::vector<std::string>& words, const std::string& key) {
  for (const auto& word : words) {
    if (word.rfind(key + "=", 0) == 0) return std::stod(word.substr(key.size() + 1));
  }
  return NAN;
}

void expect_device(const std::map<std::string, std::vector<std::string>>& merged, const std::string& name,
                   const std::string& terminals, const std::map<std::string, double>& want) {
  const auto found = merged.find(name);
  if (found == merged.end()) {
    check::report(false, name + " in the merged netlist");
    return;
  }
  std::string nodes;
  for (std::size_t k = 1; k <= 4 && k < found->second.size(); ++k) nodes += (k > 1 ? " " : "") + found->second[k];
  check::report(nodes == terminals, name + " terminals are '" + nodes + "', expected '" + terminals + "'");
  for (const auto& [key, value] : want) {
    const double got = parameter(found->second, key);
    check::report(std::fabs(got - value) < 1e-9, name + " " + key + " = " + std::to_string(got) + ", expected " +
                                             std::to_string(value));
  }
}

}  // namespace

int main() {
  const std::string cases = GIRQUAD_CASES;
  const std::string output = "mergefingers_out.spice";

  // Two nfet fingers drawn either way round become one device, and their drain and source areas
  // follow the orientation, so a swapped finger shows as a wrong ad or as.
  check::report(run(cases + "/mergefingers_fingers.spice", output) == 0, "clean extracted netlist");
  const auto merged = instances(output);
  expect_device(merged, "X0", "a g vss vss", {{"w", 4}, {"l", 0.15}, {"nf", 2}, {"ad", 0.4}, {"as", 1.2}, {"pd", 3}, {"ps", 7}});
  check::report(!merged.count("X1"), "X1 merged into X0");

  // another drain, another length: kept apart
  expect_device(merged, "X2", "b g vss vss", {{"w", 2}, {"nf", 1}, {"ad", 0.3}, {"as", 0.5}});
  expect_device(merged, "X3", "a g vdd vdd", {{"w", 8}, {"l", 0.15}, {"nf", 2}, {"ad", 0.5}, {"as", 0.9}});
  expect_device(merged, "X4", "a g vdd vdd", {{"w", 4}, {"l", 0.3}, {"nf", 1}});
  check::report(!merged.count("X5"), "X5 merged into X3");

  // everything that is no MOS passes through
  check::report(merged.count("X6") && merged.at("X6").size() == 6, "MIM line kept");
  check::report(merged.count("X7"), "resistor line kept");
  std::ifstream text(output);
  std::string whole((std::istreambuf_iterator<char>(text)), std::istreambuf_iterator<char>());
  check::report(whole.find("Cw0 a b 1e-16\n") != std::string::npos, "wiring capacitor kept");
  check::report(whole.find(".ends cell\n") != std::string::npos, ".ends line kept");

  // broken inputs
  check::report(run(cases + "/mergefingers_garbled.spice", output) != 0, "garbled width refused");
  check::report(run(cases + "/mergefingers_truncated.spice", output) != 0, "netlist without .ends refused");
  check::report(run(cases + "/mergefingers_unknown.spice", output) != 0, "parameter that cannot be summed refused");
  check::report(run(cases + "/mergefingers_missing.spice", output) != 0, "missing netlist refused");

  return check::finish();
}
