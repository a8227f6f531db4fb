// girmeas: measurements on ngspice raw files for the benches
#include "cycles.hpp"
#include "edges.hpp"
#include "phase.hpp"
#include "power.hpp"
#include "quad.hpp"
#include "raw.hpp"
#include "settle.hpp"
#include "spectrum.hpp"
#include "stress.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace {

const char* usage_text =
    "usage: girmeas [--prefix P] [--plot NAME] COMMAND RAW OPTIONS\n"
    "  freq     RAW --p NODE [--n NODE] [--level V] [--from T] [--to T]\n"
    "  phase    RAW --ref NODE --div NODE --level V [--from T] [--last N] [--csv FILE]\n"
    "  quad     RAW --i NODE --q NODE --ib NODE --qb NODE [--level V | --vdd V | --remove-dc cycles] [--from T] [--to T]\n"
    "  power    RAW --source NAME [--source NAME ...] --vdd V [--vdd V ...] [--from T] [--to T]\n"
    "  harmonic RAW --p NODE [--n NODE] --k K [--level V] [--from T] [--to T]\n"
    "  stress   RAW --devices FILE [--worst FILE] [--from T] [--to T]\n"
    "  settle   RAW --signal VEC [--signal VEC ...] --tol F --final-from T --final-to T --start T\n"
    "           [--at T] [--csv FILE]   (--at and --csv with one signal only)\n"
    "  clockrun RAW --p NODE --level V --tol F --last N --start T\n"
    "  cycles   RAW --ref-p NODE [--ref-n NODE] [--ref-level V] --clock NODE [--clock NODE ...] (--level V | --vdd V)\n"
    "           [--from T] [--to T]\n"
    "Numbers take SPICE suffixes (100n, 1.5u). Only 'name = number' lines go to stdout.\n";

struct Usage : std::runtime_error {
  using std::runtime_error::runtime_error;
};

double parse_number(const std::string& text) {
  static const std::vector<std::pair<std::string, double>> suffixes{
      {"meg", 1e6}, {"mil", 25.4e-6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
      {"m", 1e-3},  {"k", 1e3},      {"g", 1e9},   {"t", 1e12}};
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (end == text.c_str()) throw Usage("not a number: '" + text + "'");
  std::string rest(end);
  for (char& c : rest) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  double scale = 1;
  if (!rest.empty()) {
    bool known = false;
    for (const auto& [suffix, factor] : suffixes)
      if (rest == suffix) {
        scale = factor;
        known = true;
        break;
      }
    if (!known) throw Usage("not a number: '" + text + "'");
  }
  if (!std::isfinite(value * scale)) throw Usage("not a finite number: '" + text + "'");
  return value * scale;
}

class Arguments {
 public:
  Arguments(int argc, char** argv) {
    std::vector<std::string> words;
    for (int k = 1; k < argc; ++k) {
      const std::string word = argv[k];
      if (word.rfind("--", 0) == 0) {
        if (k + 1 >= argc) throw Usage("option " + word + " needs a value");
        options_.emplace(word.substr(2), argv[++k]);
      } else {
        words.push_back(word);
      }
    }
    if (words.size() != 2) throw Usage("expected a command and a raw file");
    command = words[0];
    raw = words[1];
    prefix = optional("prefix", "");
    plot = optional("plot", "");
  }

  std::string required(const std::string& name) {
    auto values = all(name);
    if (values.empty()) throw Usage("--" + name + " is required");
    if (values.size() > 1) throw Usage("--" + name + " given twice");
    return values.front();
  }

  std::string optional(const std::string& name, const std::string& fallback) {
    auto values = all(name);
    if (values.size() > 1) throw Usage("--" + name + " given twice");
    return values.empty() ? fallback : values.front();
  }

  bool given(const std::string& name) const { return options_.count(name) > 0; }

  double number(const std::string& name) { return parse_number(required(name)); }

  double number(const std::string& name, double fallback) {
    return given(name) ? parse_number(required(name)) : fallback;
  }

  std::vector<std::string> all(const std::string& name) {
    used_.push_back(name);
    std::vector<std::string> result;
    const auto [first, last] = options_.equal_range(name);
    for (auto it = first; it != last; ++it) result.push_back(it->second);
    return result;
  }

  meas::Window window() {
    meas::Window result;
    result.from = number("from", result.from);
    result.to = number("to", result.to);
    if (result.to <= result.from) throw Usage("--to must be later than --from");
    return result;
  }

  // Every option given must have been asked for by the command.
  void finish() const {
    for (const auto& [name, value] : options_) {
      bool known = false;
      for (const auto& used : used_) known = known || used == name;
      if (!known) throw Usage("unknown option --" + name + " for " + command);
    }
  }

  std::string command, raw, prefix, plot;

 private:
  std::multimap<std::string, std::string> options_;
  std::vector<std::string> used_;
};

using Figures = std::vector<std::pair<std::string, double>>;

std::vector<double> node(const meas::Raw& raw, Arguments& args, const std::string& p, const std::string& n) {
  const std::string negative = args.optional(n, "");
  if (negative.empty()) return raw.get(args.required(p));
  return meas::difference(raw.get(args.required(p)), raw.get(negative));
}

Figures freq(const meas::Raw& raw, Arguments& args) {
  const auto& time = raw.get("time");
  const auto signal = node(raw, args, "p", "n");
  const auto window = args.window();
  const double level = args.number("level", args.given("n") ? 0.0 : meas::midlevel(time, signal, window));
  args.finish();
  const auto result = meas::frequency(time, signal, level, window);
  return {{"freq_hz", result.hz}, {"cycles", static_cast<double>(result.cycles)}};
}

Figures phase(const meas::Raw& raw, Arguments& args) {
  const auto& time = raw.get("time");
  const auto& ref = raw.get(args.required("ref"));
  const auto& div = raw.get(args.required("div"));
  const double level = args.number("level");
  const double from = args.number("from", -INFINITY);
  const double last = args.number("last", 32);
  const std::string csv = args.optional("csv", "");
  args.finish();
  if (last < 2 || last != std::floor(last)) throw Usage("--last must be a whole number of at least 2");

  const auto samples = meas::phase_errors(time, ref, div, level, from);
  const auto summary = meas::summarize_phase(samples, static_cast<std::size_t>(last));
  if (!csv.empty()) {
    std::ofstream file(csv);
    file << "time,error_ps\n";
    char line[80];
    for (const auto& sample : samples) {
      std::snprintf(line, sizeof line, "%.12g,%.6f\n", sample.time, sample.error * 1e12);
      file << line;
    }
    if (!file) throw meas::Error("cannot write " + csv);
  }
  return {{"step_ps", summary.step * 1e12},
          {"hold_pp_ps", summary.hold_pp * 1e12},
          {"final_ps", summary.final * 1e12},
          {"cycles", static_cast<double>(summary.cycles)}};
}

Figures quad(const meas::Raw& raw, Arguments& args) {
  const auto& time = raw.get("time");
  auto i = raw.get(args.required("i"));
  auto q = raw.get(args.required("q"));
  auto ib = raw.get(args.required("ib"));
  auto qb = raw.get(args.required("qb"));
  const auto window = args.window();
  if (args.given("level") && args.given("vdd")) throw Usage("give --level or --vdd, not both");

  // --remove-dc cycles reads each phase as an AC coupling sees it, about its own whole-cycle mean.
  const bool ac = args.given("remove-dc");
  if (ac) {
    if (args.required("remove-dc") != "cycles") throw Usage("--remove-dc takes only 'cycles'");
    if (args.given("level") || args.given("vdd")) throw Usage("--remove-dc reads at zero, so give no --level or --vdd");
    for (auto* phase : {&i, &q, &ib, &qb}) {
      const double mean = meas::cycle_mean(time, *phase, window);
      for (auto& value : *phase) value -= mean;
    }
  }

  // Without a level the threshold is mid-supply, or else the mean of the four phases' midlevels.
  double level;
  if (ac) {
    level = 0;
  } else if (args.given("level")) {
    level = args.number("level");
  } else if (args.given("vdd")) {
    level = args.number("vdd") / 2;
  } else {
    level = (meas::midlevel(time, i, window) + meas::midlevel(time, q, window) + meas::midlevel(time, ib, window) +
             meas::midlevel(time, qb, window)) / 4;
  }
  args.finish();

  const auto result = meas::quadrature(time, i, q, ib, qb, level, window);
  const char* pairs[] = {"iq", "qib", "ibqb", "qbi"};
  const char* phases[] = {"i", "q", "ib", "qb"};
  // The rows judge magnitudes, since a lone maximum must not pass on a negative error
  Figures figures{{"spacing_error_deg", std::fabs(result.spacing_error)}, {"spacing_error_signed_deg", result.spacing_error}};
  figures.push_back({"spacing_rise_error_deg", std::fabs(result.rise_error)});
  figures.push_back({"spacing_fall_error_deg", std::fabs(result.fall_error)});
  for (int k = 0; k < 4; ++k) figures.push_back({std::string("spacing_rise_") + pairs[k] + "_deg", result.rise[k]});
  for (int k = 0; k < 4; ++k) figures.push_back({std::string("spacing_fall_") + pairs[k] + "_deg", result.fall[k]});
  figures.push_back({"duty_error_pct", std::fabs(result.duty_error)});
  figures.push_back({"duty_error_signed_pct", result.duty_error});
  for (int k = 0; k < 4; ++k) figures.push_back({std::string("duty_") + phases[k] + "_pct", result.duty[k]});
  figures.push_back({"cycles", static_cast<double>(result.cycles)});
  return figures;
}

Figures power(const meas::Raw& raw, Arguments& args) {
  const auto& time = raw.get("time");
  const auto sources = args.all("source");
  const auto supplies = args.all("vdd");
  const auto window = args.window();
  args.finish();
  if (sources.empty()) throw Usage("--source is required");
  if (supplies.size() != 1 && supplies.size() != sources.size()) throw Usage("give one --vdd, or one for each --source");

  double total = 0;
  for (std::size_t k = 0; k < sources.size(); ++k) {
    const double vdd = parse_number(supplies[supplies.size() == 1 ? 0 : k]);
    total += meas::supply_power_mw(time, raw.get("i(" + sources[k] + ")"), vdd, window);
  }
  return {{"power_mw", total}};
}

Figures harmonic(const meas::Raw& raw, Arguments& args) {
  const auto& time = raw.get("time");
  const auto signal = node(raw, args, "p", "n");
  const double order = args.number("k");
  const auto window = args.window();
  const double level = args.number("level", args.given("n") ? 0.0 : meas::midlevel(time, signal, window));
  args.finish();
  if (order < 2 || order > 1000 || order != std::floor(order)) throw Usage("--k must be a whole number from 2 to 1000");
  const int k = static_cast<int>(order);
  const auto result = meas::harmonic(time, signal, k, level, window);
  return {{"h" + std::to_string(k) + "_pct", result.ratio * 100}};
}

// The device and terminal pair go to a file of their own, since stdout holds numbers only.
Figures stress(const meas::Raw& raw, Arguments& args) {
  const auto devices = meas::read_devices(args.required("devices"));
  const std::string report = args.optional("worst", "");
  const auto window = args.window();
  args.finish();
  const auto worst = meas::worst_stress(raw, devices, window);
  if (!report.empty()) {
    std::ofstream file(report);
    char line[64];
    std::snprintf(line, sizeof line, " %.6f %.6e\n", worst.volts, worst.time);
    file << worst.device << ' ' << worst.pair << line;
    if (!file) throw meas::Error("cannot write " + report);
  }
  return {{"device_voltage_max_v", worst.volts}, {"device_voltage_time_s", worst.time},
          {"devices", static_cast<double>(devices.size())}};
}

// Worst settling time over the signals given. The CSV holds the relative
// error from start on, time counted from start.
Figures settle(const meas::Raw& raw, Arguments& args) {
  const auto& time = raw.get("time");
  const auto names = args.all("signal");
  const double tolerance = args.number("tol");
  meas::Window final_window;
  final_window.from = args.number("final-from");
  final_window.to = args.number("final-to");
  const double start = args.number("start");
  const bool at_given = args.given("at");
  const double at = args.number("at", 0);
  const std::string csv = args.optional("csv", "");
  args.finish();
  if (names.empty()) throw Usage("--signal is required");
  if ((at_given || !csv.empty()) && names.size() != 1) throw Usage("--at and --csv take one --signal");
  if (!(tolerance > 0 && tolerance < 1)) throw Usage("--tol must lie between 0 and 1");

  double worst = 0;
  meas::Settling first{};
  for (std::size_t k = 0; k < names.size(); ++k) {
    const auto result = meas::settle(time, raw.get(names[k]), final_window, tolerance, start);
    if (k == 0) first = result;
    worst = std::max(worst, result.time);
  }
  Figures figures{{"settle_s", worst}};
  if (names.size() == 1) figures.push_back({"final", first.final});
  if (at_given) {
    const double error = meas::value_at(time, raw.get(names[0]), at) / first.final - 1;
    figures.push_back({"error_at_pct", std::fabs(error) * 100});
    figures.push_back({"error_at_signed_pct", error * 100});
  }
  if (!csv.empty()) {
    const auto& signal = raw.get(names[0]);
    std::ofstream file(csv);
    file << "time_s,tail_error\n";
    char line[80];
    for (std::size_t k = 0; k < time.size(); ++k) {
      if (time[k] < start) continue;
      std::snprintf(line, sizeof line, "%.9e,%.6e\n", time[k] - start, signal[k] / first.final - 1);
      file << line;
    }
    if (!file) throw meas::Error("cannot write " + csv);
  }
  return figures;
}

Figures clockrun(const meas::Raw& raw, Arguments& args) {
  const auto& time = raw.get("time");
  const auto& signal = raw.get(args.required("p"));
  const double level = args.number("level");
  const double tolerance = args.number("tol");
  const double last = args.number("last");
  const double start = args.number("start");
  args.finish();
  if (last < 1 || last != std::floor(last)) throw Usage("--last must be a whole number of at least 1");
  if (!(tolerance > 0 && tolerance < 1)) throw Usage("--tol must lie between 0 and 1");
  const auto result = meas::clock_run(time, signal, level, tolerance, static_cast<std::size_t>(last), start);
  return {{"run_s", result.time}, {"period_s", result.period}, {"periods", static_cast<double>(result.periods)}};
}

// Figure name of a clock: the node inside v( ), anything but letters, digits and _ made _
std::string clock_label(const std::string& node) {
  std::string label = node;
  if (label.size() > 3 && (label[0] == 'v' || label[0] == 'V') && label[1] == '(' && label.back() == ')')
    label = label.substr(2, label.size() - 3);
  for (char& c : label)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') c = '_';
  return label;
}

// Missed and extra cycles of each clock against the reference, and their sum
Figures cycles(const meas::Raw& raw, Arguments& args) {
  const auto& time = raw.get("time");
  const auto reference = node(raw, args, "ref-p", "ref-n");
  const auto clocks = args.all("clock");
  const auto window = args.window();
  double reference_level = 0;
  if (args.given("ref-level"))
    reference_level = args.number("ref-level");
  else if (!args.given("ref-n"))
    reference_level = meas::midlevel(time, reference, window);
  if (args.given("level") == args.given("vdd")) throw Usage("give --level or --vdd");
  const double level = args.given("level") ? args.number("level") : args.number("vdd") / 2;
  args.finish();
  if (clocks.empty()) throw Usage("--clock is required");

  Figures each;
  double total = 0, judged = 0;
  for (const auto& clock : clocks) {
    const std::string name = "missed_cycles_" + clock_label(clock);
    for (const auto& [known, value] : each)
      if (known == name) throw Usage("two clocks named " + clock_label(clock));
    const auto count = meas::count_cycles(time, reference, reference_level, raw.get(clock), level, window);
    each.push_back({name, static_cast<double>(count.errors())});
    total += static_cast<double>(count.errors());
    judged = static_cast<double>(count.cycles);
  }
  Figures figures{{"missed_cycles", total}, {"cycles", judged}};
  figures.insert(figures.end(), each.begin(), each.end());
  return figures;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    Arguments args(argc, argv);
    const std::map<std::string, Figures (*)(const meas::Raw&, Arguments&)> commands{
        {"freq", freq}, {"phase", phase}, {"quad", quad}, {"power", power}, {"harmonic", harmonic}, {"stress", stress},
        {"settle", settle}, {"clockrun", clockrun}, {"cycles", cycles}};
    const auto command = commands.find(args.command);
    if (command == commands.end()) throw Usage("unknown command '" + args.command + "'");

    const meas::Raw raw = meas::read_raw(args.raw, args.plot);
    const Figures figures = command->second(raw, args);

    // print only once every figure is known, so that a failure leaves stdout empty
    for (const auto& [name, value] : figures) {
      if (!std::isfinite(value)) throw meas::Error(name + " is not a finite number");
    }
    for (const auto& [name, value] : figures) std::printf("%s%s = %.10g\n", args.prefix.c_str(), name.c_str(), value);
    return 0;
  } catch (const Usage& problem) {
    std::fprintf(stderr, "girmeas: %s\n%s", problem.what(), usage_text);
    return 2;
  } catch (const std::exception& problem) {
    std::fprintf(stderr, "girmeas: %s\n", problem.what());
    return 1;
  }
}
