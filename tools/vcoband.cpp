// vcoband: band coverage, the searched band and its tuning rows from the VCO band table,
// and the gain and settling of a small control step
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "raw.hpp"

namespace {

const int band_count = 16;

struct Point {
  double vint, hz;
};

using Curve = std::vector<Point>;
using Table = std::map<int, Curve>;

struct Options {
  std::string table, step;
  double low = NAN, high = NAN, vmid = NAN, target = 2.5e9, size = NAN;
  int band = -1;
  bool curves = false;
};

[[noreturn]] void fail(const std::string& what) { throw meas::Error(what); }

double number(const std::string& text, const std::string& what) {
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value)) fail(what + ": not a number: '" + text + "'");
  return value;
}

Options parse(int argc, char** argv) {
  Options options;
  for (int k = 1; k < argc; ++k) {
    const std::string flag = argv[k];
    if (flag == "--curves") {
      options.curves = true;
      continue;
    }
    if (k + 1 >= argc) fail("option " + flag + " needs a value");
    const std::string value = argv[++k];
    if (flag == "--table") options.table = value;
    else if (flag == "--step") options.step = value;
    else if (flag == "--size") options.size = number(value, flag);
    else if (flag == "--low") options.low = number(value, flag);
    else if (flag == "--high") options.high = number(value, flag);
    else if (flag == "--vmid") options.vmid = number(value, flag);
    else if (flag == "--target") options.target = number(value, flag);
    else if (flag == "--band") {
      const double band = number(value, flag);
      if (band != std::floor(band) || band < 0 || band >= band_count) fail("--band takes a code 0 to 15");
      options.band = static_cast<int>(band);
    }
    else fail("unknown option " + flag);
  }
  if (!options.step.empty()) {
    if (!options.table.empty()) fail("--step and --table do not go together");
    if (options.band >= 0) fail("--band goes with --table");
    if (!std::isfinite(options.size) || options.size == 0) fail("--step needs a non-zero --size in volts");
    return options;
  }
  if (options.table.empty()) fail("--table or --step is required");
  if (std::isnan(options.low) || std::isnan(options.high) || std::isnan(options.vmid))
    fail("--low, --high and --vmid are required");
  if (!(options.high > options.low)) fail("the window's high end must lie above its low end");
  if (options.vmid < options.low || options.vmid > options.high) fail("vmid lies outside the window");
  if (!(options.target > 0)) fail("--target must be positive");
  if (options.band >= 0 && options.curves) fail("--curves needs every band, not --band");
  return options;
}

// Rows are "band vint_v freq_hz"; blank lines and lines starting with # are skipped.
// With only >= 0 the table holds that band alone.
Table read_table(const std::string& path, int only) {
  std::ifstream file(path);
  if (!file) fail(path + ": cannot open");
  Table table;
  std::string line;
  int line_number = 0;
  bool ended = false;
  while (std::getline(file, line)) {
    ++line_number;
    const std::string where = path + ":" + std::to_string(line_number);
    ended = file.eof();
    std::istringstream fields(line);
    std::vector<std::string> words;
    for (std::string word; fields >> word;) words.push_back(word);
    if (words.empty() || words[0][0] == '#') continue;
    if (words.size() != 3) fail(where + ": expected band, vint and frequency");
    const double band = number(words[0], where);
    if (band != std::floor(band) || band < 0 || band >= band_count) fail(where + ": band out of range");
    const double vint = number(words[1], where);
    const double hz = number(words[2], where);
    if (!(hz > 0)) fail(where + ": frequency must be positive");
    table[static_cast<int>(band)].push_back({vint, hz});
  }
  // A table that stops inside a row has no final newline.
  if (line_number == 0) fail(path + ": empty");
  if (ended) fail(path + ": last row has no newline, the table looks truncated");
  if (only >= 0 && (table.size() != 1 || !table.count(only)))
    fail(path + ": expected band " + std::to_string(only) + " alone");
  for (int band = 0; band < band_count; ++band) {
    auto found = table.find(band);
    if (only >= 0 && band != only) continue;
    if (found == table.end()) fail(path + ": band " + std::to_string(band) + " is missing");
    auto& curve = found->second;
    if (curve.size() < 3) fail(path + ": band " + std::to_string(band) + " has fewer than three points");
    std::sort(curve.begin(), curve.end(), [](const Point& a, const Point& b) { return a.vint < b.vint; });
    for (std::size_t k = 1; k < curve.size(); ++k)
      if (curve[k].vint == curve[k - 1].vint)
        fail(path + ": band " + std::to_string(band) + " repeats vint " + std::to_string(curve[k].vint));
  }
  return table;
}

// Linear interpolation inside the measured span; a tolerance of 1 uV covers printed rounding.
double frequency_at(const Curve& curve, double vint, int band) {
  const double tolerance = 1e-6;
  if (vint < curve.front().vint - tolerance || vint > curve.back().vint + tolerance)
    fail("band " + std::to_string(band) + " was not simulated at vint = " + std::to_string(vint) + " V");
  if (vint <= curve.front().vint) return curve.front().hz;
  if (vint >= curve.back().vint) return curve.back().hz;
  std::size_t k = 1;
  while (curve[k].vint < vint) ++k;
  const Point& a = curve[k - 1];
  const Point& b = curve[k];
  return a.hz + (b.hz - a.hz) * (vint - a.vint) / (b.vint - a.vint);
}

// Controller's search: bits from the MSB down, a bit stays set when the count is at or above
// target, then the slower neighbour is kept if it lands nearer.
int search(const Table& table, double vmid, double target) {
  int code = 0;
  for (int bit = 3; bit >= 0; --bit) {
    const int trial = code | (1 << bit);
    if (frequency_at(table.at(trial), vmid, trial) >= target) code = trial;
  }
  if (code + 1 < band_count) {
    const double chosen = std::fabs(frequency_at(table.at(code), vmid, code) - target);
    const double slower = std::fabs(frequency_at(table.at(code + 1), vmid, code + 1) - target);
    if (slower < chosen) ++code;
  }
  return code;
}

// vint where the curve crosses target, or NAN when it never does inside the window.
double lock_point(const Curve& curve, double low, double high, double target) {
  std::vector<Point> points{{low, 0}};
  for (const Point& p : curve)
    if (p.vint > low && p.vint < high) points.push_back(p);
  points.push_back({high, 0});
  for (Point& p : points) p.hz = frequency_at(curve, p.vint, -1);
  for (std::size_t k = 1; k < points.size(); ++k) {
    const Point& a = points[k - 1];
    const Point& b = points[k];
    if ((a.hz - target) * (b.hz - target) <= 0 && a.hz != b.hz)
      return a.vint + (target - a.hz) * (b.vint - a.vint) / (b.hz - a.hz);
  }
  return NAN;
}

void print(const std::string& name, double value, int digits) {
  std::printf("%s = %.*f\n", name.c_str(), digits, value);
}


// Step file rows are "time_s freq_hz": window centres before (t < 0) and after (t > 0) the step.
struct Window {
  double t, hz;
};

std::vector<Window> read_step(const std::string& path) {
  std::ifstream file(path);
  if (!file) fail(path + ": cannot open");
  std::vector<Window> windows;
  std::string line;
  int line_number = 0;
  bool ended = false;
  while (std::getline(file, line)) {
    ++line_number;
    const std::string where = path + ":" + std::to_string(line_number);
    ended = file.eof();
    std::istringstream fields(line);
    std::vector<std::string> words;
    for (std::string word; fields >> word;) words.push_back(word);
    if (words.empty() || words[0][0] == '#') continue;
    if (words.size() != 2) fail(where + ": expected time and frequency");
    const double t = number(words[0], where);
    const double hz = number(words[1], where);
    if (!(hz > 0)) fail(where + ": frequency must be positive");
    if (!windows.empty() && !(t > windows.back().t)) fail(where + ": times must rise");
    windows.push_back({t, hz});
  }
  if (line_number == 0) fail(path + ": empty");
  if (ended) fail(path + ": last row has no newline, the file looks truncated");
  return windows;
}

// Gain from the mean before the step to the mean of the last two windows after it, the fast gain
// from the first window after it, and the time constant of the tail in between: a log-linear fit
// of the windows that still sit more than four times the before-step scatter from the end value.
int run_step(const Options& options) {
  const std::vector<Window> windows = read_step(options.step);
  std::vector<double> before;
  std::vector<Window> after;
  for (const Window& w : windows) {
    if (w.t < 0) before.push_back(w.hz);
    else if (w.t > 0) after.push_back(w);
  }
  if (before.size() < 2) fail(options.step + ": fewer than two windows before the step");
  if (after.size() < 4) fail(options.step + ": fewer than four windows after the step");

  double mean = 0;
  for (double hz : before) mean += hz;
  mean /= before.size();
  double scatter = 0;
  for (double hz : before) scatter += (hz - mean) * (hz - mean);
  scatter = std::sqrt(scatter / (before.size() - 1));
  const double noise = std::max(scatter, 1e-7 * mean);

  const double end = (after[after.size() - 1].hz + after[after.size() - 2].hz) / 2;
  const double gain = (end - mean) / options.size;
  const double fast = (after.front().hz - mean) / options.size;
  if (std::fabs(end - mean) < 10 * noise) fail(options.step + ": the step moves the frequency by less than ten times its scatter");

  // tail: leading windows that still differ from the end value, all on one side
  double sum_t = 0, sum_y = 0, sum_tt = 0, sum_ty = 0;
  int count = 0;
  const double sign = after.front().hz < end ? 1 : -1;
  for (std::size_t k = 0; k + 2 < after.size(); ++k) {
    const double offset = sign * (end - after[k].hz);
    if (offset <= 4 * noise) break;
    const double y = std::log(offset);
    sum_t += after[k].t;
    sum_y += y;
    sum_tt += after[k].t * after[k].t;
    sum_ty += after[k].t * y;
    ++count;
  }
  double settle = 0;
  if (count >= 2) {
    const double slope = (count * sum_ty - sum_t * sum_y) / (count * sum_tt - sum_t * sum_t);
    if (!(slope < 0)) fail(options.step + ": the tail after the step grows instead of settling");
    settle = -1 / slope;
  }
  const double drift = (after[after.size() - 1].hz - after[after.size() - 2].hz) / options.size;

  print("gain_mhz_per_v", gain / 1e6, 3);
  print("fast_gain_mhz_per_v", fast / 1e6, 3);
  print("settle_ns", settle * 1e9, 3);
  print("late_drift_mhz_per_v", drift / 1e6, 3);
  print("scatter_hz", scatter, 0);
  return 0;
}

// tuning of one band and its lock point
int run_band(const Curve& curve, int band, const Options& options) {
  const double target = options.target;
  const double f_low = frequency_at(curve, options.low, band);
  const double f_high = frequency_at(curve, options.high, band);
  print("tune_down_pct", 100 * (target - f_low) / target, 3);
  print("tune_up_pct", 100 * (f_high - target) / target, 3);
  print("kvi_mhz_per_v", (f_high - f_low) / (options.high - options.low) / 1e6, 2);
  const double vint_lock = lock_point(curve, options.low, options.high, target);
  if (std::isnan(vint_lock)) {
    std::cerr << "vcoband: band " << band << " does not reach " << target / 1e9 << " GHz inside the window\n";
    return 1;
  }
  print("vint_lock_v", vint_lock, 4);
  return 0;
}

int run(const Options& options) {
  if (!options.step.empty()) return run_step(options);
  const Table table = read_table(options.table, options.band);
  if (options.band >= 0) return run_band(table.at(options.band), options.band, options);
  const double target = options.target;

  // band ranges over the window
  std::vector<double> lows, highs;
  for (int band = 0; band < band_count; ++band) {
    const double a = frequency_at(table.at(band), options.low, band);
    const double b = frequency_at(table.at(band), options.high, band);
    lows.push_back(std::min(a, b));
    highs.push_back(std::max(a, b));
  }
  print("band_low_ghz", *std::min_element(lows.begin(), lows.end()) / 1e9, 4);
  print("band_high_ghz", *std::max_element(highs.begin(), highs.end()) / 1e9, 4);

  // overlap of neighbours as a share of the narrower one
  double overlap_min = INFINITY;
  for (int band = 0; band + 1 < band_count; ++band) {
    const double shared = std::min(highs[band], highs[band + 1]) - std::max(lows[band], lows[band + 1]);
    const double narrower = std::min(highs[band] - lows[band], highs[band + 1] - lows[band + 1]);
    const double share = narrower > 0 ? 100 * std::max(shared, 0.0) / narrower : 0;
    overlap_min = std::min(overlap_min, share);
  }
  print("overlap_min_pct", overlap_min, 2);

  // searched band and its tuning
  const int chosen = search(table, options.vmid, target);
  print("band_chosen", chosen, 0);

  if (options.curves) {
    char name[64];
    for (int band = 0; band < band_count; ++band) {
      const double points[3] = {options.low, options.vmid, options.high};
      const char* labels[3] = {"low", "mid", "high"};
      for (int k = 0; k < 3; ++k) {
        std::snprintf(name, sizeof name, "band%02d_%s_ghz", band, labels[k]);
        print(name, frequency_at(table.at(band), points[k], band) / 1e9, 5);
      }
    }
  }

  return run_band(table.at(chosen), chosen, options);
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return run(parse(argc, argv));
  } catch (const std::exception& error) {
    std::cerr << "vcoband: " << error.what() << "\n"
              << "usage: vcoband --table FILE --low V --high V --vmid V [--target HZ] [--curves | --band N]\n"
              << "       vcoband --step FILE --size V\n";
    return 2;
  }
}
