// Shared helpers for the measurement tests
#pragma once

#include "raw.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sys/wait.h>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace check {

inline int failures = 0;

inline void report(bool ok, const std::string& name, const std::string& detail = "") {
  std::printf("%s %s%s%s\n", ok ? "pass" : "FAIL", name.c_str(), detail.empty() ? "" : "  ", detail.c_str());
  if (!ok) ++failures;
}

inline void near(const std::string& name, double got, double want, double tolerance) {
  char detail[160];
  std::snprintf(detail, sizeof detail, "got %.9g want %.9g +- %.3g", got, want, tolerance);
  report(std::isfinite(got) && std::fabs(got - want) <= tolerance, name, detail);
}

// Runs the body and passes only when it throws meas::Error.
inline void throws(const std::string& name, const std::function<void()>& body) {
  try {
    body();
    report(false, name, "no error");
  } catch (const meas::Error& error) {
    report(true, name, error.what());
  } catch (const std::exception& error) {
    report(false, name, std::string("wrong exception: ") + error.what());
  }
}

// Runs the body and fails on any exception.
inline void runs(const std::string& name, const std::function<void()>& body) {
  try {
    body();
  } catch (const std::exception& error) {
    report(false, name, std::string("threw: ") + error.what());
  }
}

inline int finish() {
  std::printf("%d failure(s)\n", failures);
  return failures == 0 ? 0 : 1;
}

// A scratch folder under the system temporary path, removed when every case passed.
class Scratch {
 public:
  explicit Scratch(const std::string& name) {
    std::string pattern = (std::filesystem::temp_directory_path() / ("girquad-test-" + name + "-XXXXXX")).string();
    if (!mkdtemp(pattern.data())) {
      std::perror("mkdtemp");
      std::exit(1);
    }
    path_ = pattern;
  }
  ~Scratch() {
    if (failures == 0) {
      std::error_code ignored;
      std::filesystem::remove_all(path_, ignored);
    }
  }
  std::string operator/(const std::string& file) const { return (path_ / file).string(); }
  std::string path() const { return path_.string(); }

 private:
  std::filesystem::path path_;
};

inline std::string slurp(const std::string& path) {
  std::ifstream file(path, std::ios::binary);
  return std::string((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
}

inline void spill(const std::string& path, const std::string& text) {
  std::ofstream(path, std::ios::binary) << text;
}

// Runs ngspice in batch mode on a deck from tests/cases, inside the folder
// given, with the project's start-up file. A missing ngspice or a failed run
// is a failure of the calling test.
inline bool run_ngspice(const std::string& deck, const std::string& folder) {
  const std::string cases = GIRQUAD_CASES;
  const std::string init = cases + "/../../scripts/spiceinit";
  if (std::system("command -v ngspice > /dev/null 2>&1") != 0) {
    report(false, "ngspice on the PATH", "not found");
    return false;
  }
  const std::string command = "cd '" + folder + "' && SPICE_USERINIT_DIR='" + init + "' ngspice -b '" + cases + "/" + deck +
                              "' > '" + deck + ".log' 2>&1";
  const int status = std::system(command.c_str());
  report(status == 0, "ngspice run of " + deck, "log in " + folder + "/" + deck + ".log");
  return status == 0;
}

// Uneven time grid over [start, stop] that contains every corner given, the
// way a simulator lands on source breakpoints. Steps cycle through a fixed
// pattern so that a plain sample mean differs from the true mean.
inline std::vector<double> grid(double start, double stop, double step, std::vector<double> corners = {}) {
  static const double pattern[] = {1.0, 0.37, 1.6, 0.81, 0.52, 1.93, 0.64, 1.21};
  corners.push_back(stop);
  std::sort(corners.begin(), corners.end());
  std::vector<double> time{start};
  std::size_t next = 0, turn = 0;
  while (time.back() < stop) {
    while (next < corners.size() && corners[next] <= time.back() + step * 1e-6) ++next;
    double t = time.back() + step * pattern[turn++ % 8];
    if (next < corners.size() && t >= corners[next] - step * 1e-6) t = corners[next];
    time.push_back(std::min(t, stop));
  }
  return time;
}

// Piecewise-linear waveform through (time, value) corners, held flat outside them.
struct Pwl {
  std::vector<std::pair<double, double>> corners;
  double operator()(double t) const {
    if (t <= corners.front().first) return corners.front().second;
    for (std::size_t k = 1; k < corners.size(); ++k)
      if (t <= corners[k].first) {
        const auto [t0, y0] = corners[k - 1];
        const auto [t1, y1] = corners[k];
        return t1 == t0 ? y1 : y0 + (y1 - y0) * (t - t0) / (t1 - t0);
      }
    return corners.back().second;
  }
  std::vector<double> times() const {
    std::vector<double> result;
    for (const auto& corner : corners) result.push_back(corner.first);
    return result;
  }
};

// Clock of the given period whose rising edges (0 to high, midpoint) sit at
// rise + k * period and falling edges at rise + duty * period + k * period.
inline Pwl clock(double period, double rise, double duty, double edge, double high, double start, double stop) {
  Pwl wave;
  const long first = static_cast<long>(std::floor((start - rise) / period)) - 1;
  for (long k = first; rise + k * period < stop + period; ++k) {
    const double t = rise + k * period, fall = t + duty * period;
    wave.corners.push_back({t - edge / 2, 0.0});
    wave.corners.push_back({t + edge / 2, high});
    wave.corners.push_back({fall - edge / 2, high});
    wave.corners.push_back({fall + edge / 2, 0.0});
  }
  return wave;
}

inline meas::Raw sample(const std::vector<double>& time, const std::vector<std::pair<std::string, std::function<double(double)>>>& signals) {
  meas::Raw raw;
  raw.title = "synthetic";
  raw.plot = "Transient Analysis";
  raw.names.push_back("time");
  raw.values.push_back(time);
  for (const auto& [name, wave] : signals) {
    raw.names.push_back(name);
    std::vector<double> values;
    for (double t : time) values.push_back(wave(t));
    raw.values.push_back(values);
  }
  return raw;
}

// A tool's command line: exit status, stdout, and its "name = number" lines
struct ToolRun {
  int status = -1;
  std::string out;
  std::map<std::string, double> figures;
  bool clean = true;  // every stdout line is name = number
};

inline ToolRun run_tool(const std::string& command) {
  ToolRun result;
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return result;
  char buffer[512];
  while (std::fgets(buffer, sizeof buffer, pipe)) result.out += buffer;
  const int status = pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

  std::istringstream lines(result.out);
  std::string line;
  while (std::getline(lines, line)) {
    char name[128];
    double value;
    char extra;
    if (std::sscanf(line.c_str(), "%127s = %lf %c", name, &value, &extra) == 2)
      result.figures[name] = value;
    else
      result.clean = false;
  }
  return result;
}

// One figure of a tool's run, which must have ended well and printed it
inline void figure(const std::string& what, const ToolRun& run, const std::string& name, double want, double tolerance) {
  const auto found = run.figures.find(name);
  if (run.status != 0 || found == run.figures.end())
    report(false, what + ": " + name, "missing (exit " + std::to_string(run.status) + ")");
  else
    near(what + ": " + name, found->second, want, tolerance);
}

// A tool's run that must refuse its input
inline void refused(const std::string& what, const ToolRun& run) {
  report(run.status > 0, what + ": refused", "exit " + std::to_string(run.status));
}

}  // namespace check
