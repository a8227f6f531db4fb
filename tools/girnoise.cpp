// girnoise: VCO phase noise from charge kicks and .noise runs, and the loop's jitter estimate
#include "edges.hpp"
#include "noise.hpp"
#include "raw.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace {

const char* usage_text =
    "usage: girnoise COMMAND OPTIONS\n"
    "  points   --raw ISF.raw --before T --count K\n"
    "           bias points over the last whole cycle before T: index phase_rad vtp vtn\n"
    "  tank     --points FILE --count K --carrier-hz F\n"
    "           the points' mean common mode and the differential slope at phase 0\n"
    "  isf      --raw ISF.raw --kicks FILE --charge Q\n"
    "           one line a kick: phase_rad rad_per_pc\n"
    "  vco      --raw ISF.raw --kicks FILE --charge Q --points FILE --noise-dir DIR --sense-ohm R\n"
    "           --flicker-hz F [--exclude DEVICE_PREFIX ...]\n"
    "           reads DIR/point_<index>_carrier.raw and DIR/point_<index>_flicker.raw\n"
    "  spectrum --raw NOISE.raw [--minus NOISE.raw] --name NAME [--vector V] [--scale S] --freq F ...\n"
    "           NAME_f<hz> = S * V(f)^2 (V defaults to onoise_spectrum), less the other run's\n"
    "  timing   --raw NOISE.raw --name NAME --slope V_PER_S (--edge-hz F --gain-hz F | --carrier-hz F)\n"
    "           [--stages K] --freq F ...\n"
    "           edge timing noise in s^2/Hz from output noise over gain and input slope, or from\n"
    "           the input-referred noise at the carrier\n"
    "  jitter   --params FILE --noise FILE [--table CSV]\n"
    "Apart from the data lines of points and isf, only 'name = number' lines go to stdout. The\n"
    "jitter is an estimate from simulated sensitivities and device noise, and the reference's own\n"
    "noise is not among its sources.\n";

struct Usage : std::runtime_error {
  using std::runtime_error::runtime_error;
};

using Figures = std::vector<std::pair<std::string, double>>;

double parse_number(const std::string& text) {
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || *end != '\0' || !std::isfinite(value)) throw Usage("not a number: '" + text + "'");
  return value;
}

class Arguments {
 public:
  Arguments(int argc, char** argv) {
    if (argc < 2) throw Usage("no command");
    command = argv[1];
    for (int k = 2; k < argc; ++k) {
      const std::string word = argv[k];
      if (word.rfind("--", 0) != 0) throw Usage("unexpected argument " + word);
      if (k + 1 >= argc) throw Usage("option " + word + " needs a value");
      options_.emplace(word.substr(2), argv[++k]);
    }
  }

  std::vector<std::string> all(const std::string& name) {
    used_.push_back(name);
    std::vector<std::string> result;
    const auto [first, last] = options_.equal_range(name);
    for (auto it = first; it != last; ++it) result.push_back(it->second);
    return result;
  }

  std::string required(const std::string& name) {
    const auto values = all(name);
    if (values.empty()) throw Usage("--" + name + " is required");
    if (values.size() > 1) throw Usage("--" + name + " given twice");
    return values.front();
  }

  std::string optional(const std::string& name, const std::string& fallback) {
    const auto values = all(name);
    if (values.size() > 1) throw Usage("--" + name + " given twice");
    return values.empty() ? fallback : values.front();
  }

  double number(const std::string& name) { return parse_number(required(name)); }

  void finish() const {
    for (const auto& [name, value] : options_) {
      bool known = false;
      for (const auto& used : used_) known = known || used == name;
      if (!known) throw Usage("unknown option --" + name + " for " + command);
    }
  }

  std::string command;

 private:
  std::multimap<std::string, std::string> options_;
  std::vector<std::string> used_;
};

std::vector<double> read_column(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw girmodel::NoiseError("cannot read " + path);
  std::vector<double> values;
  std::string line;
  while (std::getline(file, line)) {
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    values.push_back(parse_number(line.substr(0, line.find_last_not_of(" \t\r") + 1)));
  }
  if (values.empty()) throw girmodel::NoiseError(path + " is empty");
  return values;
}

double sample(const std::vector<double>& time, const std::vector<double>& signal, double at) {
  for (std::size_t k = 1; k < time.size(); ++k) {
    if (time[k] >= at) {
      const double t = (at - time[k - 1]) / (time[k] - time[k - 1]);
      return signal[k - 1] + t * (signal[k] - signal[k - 1]);
    }
  }
  throw girmodel::NoiseError("time outside the run");
}

struct Cycle {
  double start, period;
};

// the last whole cycle of the differential tank voltage ending before `before`
Cycle last_cycle(const meas::Raw& raw, double before) {
  const auto& time = raw.get("time");
  const auto vd = meas::difference(raw.get("v(tp)"), raw.get("v(tn)"));
  const auto rising = meas::crossing_times(time, vd, 0, meas::Slope::rise, {0, before});
  if (rising.size() < 4) throw girmodel::NoiseError("fewer than four cycles before the first kick");
  const std::size_t last = rising.size() - 1;
  return {rising[last - 1], rising[last] - rising[last - 1]};
}

Figures points(Arguments& args) {
  const meas::Raw raw = meas::read_raw(args.required("raw"));
  const double before = args.number("before");
  const int count = static_cast<int>(args.number("count"));
  args.finish();
  if (count < 4) throw Usage("--count must be 4 or more");
  const Cycle cycle = last_cycle(raw, before);
  const auto& time = raw.get("time");
  for (int k = 0; k < count; ++k) {
    const double at = cycle.start + cycle.period * k / count;
    std::printf("%d %.9f %.6f %.6f\n", k, 2 * M_PI * k / count, sample(time, raw.get("v(tp)"), at),
                sample(time, raw.get("v(tn)"), at));
  }
  return {};
}

// The figures keep the points' own resolution (1 uV), because the bench holds the tank at the
// common mode in a deck of its own.
Figures tank(Arguments& args) {
  const std::string path = args.required("points");
  const int expected = static_cast<int>(args.number("count"));
  const double carrier_hz = args.number("carrier-hz");
  args.finish();
  if (expected < 4) throw Usage("--count must be 4 or more");
  if (!(carrier_hz > 0)) throw Usage("the carrier must be positive");
  std::ifstream file(path);
  if (!file) throw girmodel::NoiseError("cannot read " + path);
  std::vector<double> differential;
  double common = 0;
  std::string line;
  while (std::getline(file, line)) {
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream words(line);
    int index;
    double phase, vtp, vtn;
    std::string extra;
    if (!(words >> index >> phase >> vtp >> vtn) || (words >> extra) || !std::isfinite(vtp) || !std::isfinite(vtn))
      throw girmodel::NoiseError(path + ": garbled line '" + line + "'");
    if (index != static_cast<int>(differential.size()) || std::fabs(phase - 2 * M_PI * index / expected) > 1e-6)
      throw girmodel::NoiseError(path + ": points out of order");
    differential.push_back(vtp - vtn);
    common += (vtp + vtn) / 2;
  }
  const std::size_t count = differential.size();
  if (count != static_cast<std::size_t>(expected))
    throw girmodel::NoiseError(path + ": " + std::to_string(count) + " points, not " + std::to_string(expected));

  // central difference across phase 0, from the last point to the second
  const double slope = (differential[1] - differential[count - 1]) / (2 / (count * carrier_hz));
  std::printf("tank_cm_v = %.6f\ntank_slope_v_per_s = %.6e\n", common / count, slope);
  return {};
}

double noise_value(const meas::Raw& raw, const std::string& name) {
  const auto& values = raw.get(name);
  if (values.size() != 1) throw girmodel::NoiseError(raw.path + ": expected one frequency point");
  return values.front();
}

Figures isf(Arguments& args) {
  const meas::Raw raw = meas::read_raw(args.required("raw"));
  const auto kicks = read_column(args.required("kicks"));
  const double charge = args.number("charge");
  args.finish();
  const auto& time = raw.get("time");
  const auto vd = meas::difference(raw.get("v(tp)"), raw.get("v(tn)"));
  const auto samples = girmodel::isf_from_crossings(meas::crossing_times(time, vd, 0, meas::Slope::rise),
                                                    meas::crossing_times(time, vd, 0, meas::Slope::fall), kicks, charge);
  for (const auto& sample : samples) std::printf("%.6f %.6g\n", sample.phase, sample.rad_per_c * 1e-12);
  return {};
}

Figures vco(Arguments& args) {
  const meas::Raw raw = meas::read_raw(args.required("raw"));
  const auto kicks = read_column(args.required("kicks"));
  const double charge = args.number("charge");
  const std::string points_path = args.required("points");
  const std::string noise_dir = args.required("noise-dir");
  const double sense = args.number("sense-ohm");
  const double flicker_hz = args.number("flicker-hz");
  const auto exclude = args.all("exclude");
  args.finish();

  const auto& time = raw.get("time");
  const auto vd = meas::difference(raw.get("v(tp)"), raw.get("v(tn)"));
  const auto rising = meas::crossing_times(time, vd, 0, meas::Slope::rise);
  const auto falling = meas::crossing_times(time, vd, 0, meas::Slope::fall);
  const auto isf = girmodel::isf_from_crossings(rising, falling, kicks, charge);
  const Cycle cycle = last_cycle(raw, kicks.front());

  std::ifstream file(points_path);
  if (!file) throw girmodel::NoiseError("cannot read " + points_path);
  std::vector<girmodel::BiasPoint> bias;
  std::string line;
  while (std::getline(file, line)) {
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream words(line);
    int index;
    double phase, vtp, vtn;
    if (!(words >> index >> phase >> vtp >> vtn)) throw girmodel::NoiseError(points_path + ": garbled line");
    const std::string stem = noise_dir + "/point_" + std::to_string(index);
    const meas::Raw carrier = meas::read_raw(stem + "_carrier.raw", "Noise");
    const meas::Raw flicker = meas::read_raw(stem + "_flicker.raw", "Noise");
    girmodel::BiasPoint point;
    point.phase = phase;
    point.white_a2_per_hz = std::pow(noise_value(carrier, "onoise_spectrum") / sense, 2);
    // ngspice writes onoise_<device>_1overf, and dots for the underscores in a raw file
    const std::size_t head = 7, tail = 7;
    for (const std::string& name : flicker.names) {
      if (name.size() <= head + tail || (name.compare(0, head, "onoise_") != 0 && name.compare(0, head, "onoise.") != 0))
        continue;
      const std::string end = name.substr(name.size() - tail);
      if (end != "_1overf" && end != ".1overf") continue;
      const std::string device = name.substr(head, name.size() - head - tail);
      point.flicker[device] = std::pow(noise_value(flicker, name) / sense, 2);
    }
    if (point.flicker.empty()) throw girmodel::NoiseError(stem + "_flicker.raw has no device flicker vectors");
    bias.push_back(point);
  }

  const auto pn = girmodel::vco_phase_noise(isf, bias, flicker_hz, exclude);
  double peak = 0;
  for (const auto& s : isf) peak = std::max(peak, std::fabs(s.rad_per_c));
  return {{"vco_freq_hz", 1 / cycle.period},
          {"vco_kicks", static_cast<double>(isf.size())},
          {"vco_bias_points", static_cast<double>(bias.size())},
          {"vco_isf_rms_rad_per_pc", pn.isf_rms * 1e-12},
          {"vco_isf_dc_rad_per_pc", pn.isf_dc * 1e-12},
          {"vco_isf_peak_rad_per_pc", peak * 1e-12},
          {"vco_sphi_f2_rad2_hz", pn.f2},
          {"vco_sphi_f3_rad2_hz2", pn.f3},
          {"vco_flicker_corner_hz", pn.corner_hz},
          {"vco_pn_100khz_dbc", pn.pn_dbc(1e5)},
          {"vco_pn_1mhz_dbc", pn.pn_dbc(1e6)},
          {"vco_pn_10mhz_dbc", pn.pn_dbc(1e7)}};
}

// squared noise density of one vector, as a spectrum over the sweep
girmodel::Spectrum density(const meas::Raw& raw, const std::string& vector) {
  girmodel::Spectrum table;
  table.freq_hz = raw.get("frequency");
  for (double value : raw.get(vector)) table.density.push_back(value * value);
  if (table.freq_hz.size() < 2) throw girmodel::NoiseError(raw.path + ": fewer than two frequencies");
  return table;
}

Figures tabulate(const girmodel::Spectrum& table, const std::string& name, const std::vector<std::string>& freqs,
                 const std::string& origin) {
  if (freqs.size() < 2) throw Usage("give two or more --freq");
  Figures figures;
  for (const auto& text : freqs) {
    const double hz = parse_number(text);
    if (hz < table.freq_hz.front() * 0.999 || hz > table.freq_hz.back() * 1.001)
      throw girmodel::NoiseError(origin + ": " + text + " Hz lies outside the sweep");
    char key[64];
    std::snprintf(key, sizeof key, "_f%.0f", hz);
    figures.emplace_back(name + key, table.at(hz));
  }
  return figures;
}

Figures spectrum(Arguments& args) {
  const meas::Raw raw = meas::read_raw(args.required("raw"), "Noise");
  const std::string minus = args.optional("minus", "");
  const std::string name = args.required("name");
  const std::string vector = args.optional("vector", "onoise_spectrum");
  const double scale = parse_number(args.optional("scale", "1"));
  const auto freqs = args.all("freq");
  args.finish();
  girmodel::Spectrum table = density(raw, vector);
  if (!minus.empty()) {
    const girmodel::Spectrum other = density(meas::read_raw(minus, "Noise"), vector);
    if (other.freq_hz != table.freq_hz) throw girmodel::NoiseError(minus + ": another frequency sweep");
    for (std::size_t k = 0; k < table.density.size(); ++k)
      table.density[k] = std::max(0.0, table.density[k] - other.density[k]);
  }
  for (double& value : table.density) value *= scale;
  return tabulate(table, name, freqs, raw.path);
}

// Edge timing noise of a DC-coupled stage at its switching point: output noise
// over the gain at gain-hz and the input slope. Noise slower than half the edge
// rate moves the edges as it is, and the rest aliases onto a flat floor of
// 2 sigma^2 / edge-hz.
// A sine-driven, AC-coupled path (--carrier-hz) is judged by its input-referred
// noise at the carrier instead, which gives 2 S_in / slope^2 at every offset.
Figures timing(Arguments& args) {
  const meas::Raw raw = meas::read_raw(args.required("raw"), "Noise");
  const std::string name = args.required("name");
  const double slope = args.number("slope");
  const std::string carrier = args.optional("carrier-hz", "");
  const double stages = parse_number(args.optional("stages", "1"));
  const auto freqs = args.all("freq");
  if (!(slope > 0) || !(stages > 0)) throw Usage("slope and stages must be positive");
  const girmodel::Spectrum out = density(raw, "onoise_spectrum");
  const girmodel::Spectrum in = density(raw, "inoise_spectrum");
  const std::string stem = name.substr(0, name.find("_s2_per_hz"));

  if (!carrier.empty()) {
    args.finish();
    const double hz = parse_number(carrier);
    const double floor = stages * 2 * in.at(hz) / (slope * slope);
    if (!std::isfinite(floor)) throw girmodel::NoiseError(raw.path + ": no input-referred noise at the carrier");
    girmodel::Spectrum table{{1, 1e12}, {floor, floor}};
    Figures figures = tabulate(table, name, freqs, raw.path);
    figures.emplace_back(stem + "_input_v_per_rthz", std::sqrt(in.at(hz)));
    return figures;
  }

  const double edge_hz = args.number("edge-hz");
  const double gain_hz = args.number("gain-hz");
  args.finish();
  if (!(edge_hz > 0)) throw Usage("the edge rate must be positive");
  const double gain2 = out.at(gain_hz) / in.at(gain_hz);
  if (!(gain2 > 0) || !std::isfinite(gain2)) throw girmodel::NoiseError(raw.path + ": no gain at --gain-hz");
  const double scale = stages / (gain2 * slope * slope);

  double variance = 0;
  for (std::size_t k = 1; k < out.freq_hz.size(); ++k) {
    const double low = std::max(out.freq_hz[k - 1], edge_hz / 2), high = out.freq_hz[k];
    if (high <= low) continue;
    variance += 0.5 * (out.at(low) + out.at(high)) * (high - low);
  }
  const double floor = 2 * variance / edge_hz;
  girmodel::Spectrum table = out;
  for (double& value : table.density) value = scale * (value + floor);
  Figures figures = tabulate(table, name, freqs, raw.path);
  figures.emplace_back(stem + "_rms_fs", std::sqrt(scale * variance) * 1e15);
  return figures;
}
Figures jitter(Arguments& args) {
  const auto loop = girmodel::read_loop_params(args.required("params"));
  const auto sources = girmodel::read_noise(args.required("noise"));
  const std::string table = args.optional("table", "");
  args.finish();
  const auto estimate = girmodel::estimate_jitter(loop, sources);
  if (!table.empty()) girmodel::write_table(table, estimate.table);
  std::fprintf(stderr,
               "girnoise: the jitter is an estimate from simulated sensitivities and device noise, 10 kHz to 40 MHz;"
               " the reference's own noise is excluded\n");
  Figures figures;
  for (const auto& part : estimate.parts) figures.emplace_back("jitter_" + part.name + "_ps", part.jitter_ps);
  figures.emplace_back("jitter_ps", estimate.jitter_ps);
  return figures;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    Arguments args(argc, argv);
    const std::map<std::string, Figures (*)(Arguments&)> commands{
        {"points", points}, {"tank", tank}, {"isf", isf}, {"vco", vco}, {"spectrum", spectrum}, {"timing", timing}, {"jitter", jitter}};
    const auto command = commands.find(args.command);
    if (command == commands.end()) throw Usage("unknown command '" + args.command + "'");
    const Figures figures = command->second(args);
    for (const auto& [name, value] : figures)
      if (!std::isfinite(value)) throw girmodel::NoiseError(name + " is not a finite number");
    for (const auto& [name, value] : figures) std::printf("%s = %.6g\n", name.c_str(), value);
    return 0;
  } catch (const Usage& problem) {
    std::fprintf(stderr, "girnoise: %s\n%s", problem.what(), usage_text);
    return 2;
  } catch (const std::exception& problem) {
    std::fprintf(stderr, "girnoise: %s\n", problem.what());
    return 1;
  }
}
