#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace girmodel {

namespace {

constexpr double pi = 3.14159265358979323846;

double interpolate_loglog(double f0, double d0, double f1, double d1, double f) {
  if (d0 <= 0 || d1 <= 0) {
    const double t = (f - f0) / (f1 - f0);
    return std::max(0.0, d0 + t * (d1 - d0));
  }
  const double t = std::log(f / f0) / std::log(f1 / f0);
  return std::exp(std::log(d0) + t * (std::log(d1) - std::log(d0)));
}

double required(const std::map<std::string, double>& figures, const std::string& name) {
  const auto found = figures.find(name);
  if (found == figures.end()) throw NoiseError("missing figure " + name);
  return found->second;
}

double optional(const std::map<std::string, double>& figures, const std::string& name, double fallback) {
  const auto found = figures.find(name);
  return found == figures.end() ? fallback : found->second;
}

double positive(const std::map<std::string, double>& figures, const std::string& name) {
  const double value = required(figures, name);
  if (!(value > 0)) throw NoiseError(name + " must be positive");
  return value;
}

// mean over one cycle of samples sorted by phase, periodic trapezoid
template <typename Value>
double cycle_mean(const std::vector<IsfSample>& isf, Value value) {
  double sum = 0;
  for (std::size_t k = 0; k < isf.size(); ++k) {
    const IsfSample& a = isf[k];
    const IsfSample& b = isf[(k + 1) % isf.size()];
    double span = b.phase - a.phase;
    if (k + 1 == isf.size()) span += 2 * pi;
    sum += 0.5 * (value(a.rad_per_c) + value(b.rad_per_c)) * span;
  }
  return sum / (2 * pi);
}

struct Fit {
  double offset = 0, slope = 0;
  double at(double n) const { return offset + slope * n; }
};

// least squares t = offset + slope * n over the crossings inside [from, to]
Fit fit_crossings(const std::vector<double>& times, double from, double to, const char* what) {
  double sn = 0, st = 0, snn = 0, snt = 0;
  int count = 0;
  for (std::size_t n = 0; n < times.size(); ++n) {
    if (times[n] < from || times[n] > to) continue;
    const double x = static_cast<double>(n);
    sn += x;
    st += times[n];
    snn += x * x;
    snt += x * times[n];
    ++count;
  }
  if (count < 2) throw NoiseError(std::string("fewer than two ") + what + " crossings in a kick's fit window");
  const double det = count * snn - sn * sn;
  Fit fit;
  fit.slope = (count * snt - sn * st) / det;
  fit.offset = (st - fit.slope * sn) / count;
  return fit;
}

// phase shift of one slope's crossings at the kick, in seconds of advance
double advance(const std::vector<double>& times, double kick, const KickWindow& window, const char* what,
               Fit* before_fit) {
  const Fit before = fit_crossings(times, kick - window.before, kick - 5e-12, what);
  const Fit after = fit_crossings(times, kick + window.settle, kick + window.settle + window.after, what);
  if (!(before.slope > 0) || !(after.slope > 0)) throw NoiseError("crossing times do not increase");
  const double n = (kick - before.offset) / before.slope;
  if (before_fit) *before_fit = before;
  return before.at(n) - after.at(n);
}

}  // namespace

double Spectrum::at(double hz) const {
  if (freq_hz.size() < 2 || freq_hz.size() != density.size()) throw NoiseError("spectrum needs two or more points");
  if (hz <= freq_hz.front()) return interpolate_loglog(freq_hz[0], density[0], freq_hz[1], density[1], hz);
  const std::size_t last = freq_hz.size() - 1;
  if (hz >= freq_hz.back())
    return interpolate_loglog(freq_hz[last - 1], density[last - 1], freq_hz[last], density[last], hz);
  const std::size_t k = std::upper_bound(freq_hz.begin(), freq_hz.end(), hz) - freq_hz.begin();
  return interpolate_loglog(freq_hz[k - 1], density[k - 1], freq_hz[k], density[k], hz);
}

Spectrum Spectrum::scaled(double factor) const {
  Spectrum result = *this;
  for (double& value : result.density) value *= factor;
  return result;
}

std::map<std::string, double> read_noise_figures(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw NoiseError("cannot read " + path);
  std::map<std::string, double> figures;
  std::string line;
  int number = 0;
  while (std::getline(file, line)) {
    ++number;
    // a last line without its newline was cut short, and its number may be too
    if (file.eof()) throw NoiseError(path + ":" + std::to_string(number) + ": truncated (no newline at the end)");
    const std::string where = path + ":" + std::to_string(number);
    const std::size_t first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos || line[first] == '#') continue;
    std::istringstream words(line);
    std::string name, equals, value, extra;
    if (!(words >> name >> equals >> value) || equals != "=" || (words >> extra))
      throw NoiseError(where + ": expected 'name = number'");
    std::size_t used = 0;
    double parsed = 0;
    try {
      parsed = std::stod(value, &used);
    } catch (const std::exception&) {
      throw NoiseError(where + ": not a number: " + value);
    }
    if (used != value.size() || !std::isfinite(parsed)) throw NoiseError(where + ": not a finite number: " + value);
    if (!figures.emplace(name, parsed).second) throw NoiseError(where + ": " + name + " given twice");
  }
  if (figures.empty()) throw NoiseError(path + " holds no figures");
  return figures;
}

Spectrum spectrum_from_figures(const std::map<std::string, double>& figures, const std::string& name) {
  const std::string prefix = name + "_f";
  std::vector<std::pair<double, double>> points;
  for (const auto& [key, value] : figures) {
    if (key.compare(0, prefix.size(), prefix) != 0) continue;
    const std::string digits = key.substr(prefix.size());
    if (digits.empty() || digits.find_first_not_of("0123456789") != std::string::npos) continue;
    if (value < 0) throw NoiseError(key + " is negative");
    points.emplace_back(std::stod(digits), value);
  }
  if (points.size() < 2) throw NoiseError("spectrum " + name + " needs two or more points (" + prefix + "<hz>)");
  std::sort(points.begin(), points.end());
  Spectrum spectrum;
  for (const auto& [hz, value] : points) {
    if (!(hz > 0)) throw NoiseError("spectrum " + name + " has a point at 0 Hz");
    spectrum.freq_hz.push_back(hz);
    spectrum.density.push_back(value);
  }
  return spectrum;
}

NoiseSources noise_from_figures(const std::map<std::string, double>& figures) {
  NoiseSources sources;
  sources.vco_f2 = required(figures, "vco_sphi_f2_rad2_hz");
  sources.vco_f3 = required(figures, "vco_sphi_f3_rad2_hz2");
  if (sources.vco_f2 < 0 || sources.vco_f3 < 0) throw NoiseError("negative VCO phase noise");
  sources.vco_bias = spectrum_from_figures(figures, "vco_bias_a2_per_hz");
  sources.vco_push = required(figures, "vco_push_hz_per_a");
  sources.pump_prop_on = spectrum_from_figures(figures, "pump_prop_on_a2_per_hz");
  sources.pump_int_on = spectrum_from_figures(figures, "pump_int_on_a2_per_hz");
  sources.filter_prop = spectrum_from_figures(figures, "filter_prop_a2_per_hz");
  sources.filter_int = spectrum_from_figures(figures, "filter_int_a2_per_hz");
  sources.varactor_prop = spectrum_from_figures(figures, "varactor_prop_v2_per_hz");
  sources.varactor_int = spectrum_from_figures(figures, "varactor_int_v2_per_hz");
  sources.pfd_timing = spectrum_from_figures(figures, "pfd_timing_s2_per_hz");
  sources.divider_timing = spectrum_from_figures(figures, "divider_timing_s2_per_hz");
  sources.limiter_timing = spectrum_from_figures(figures, "limiter_timing_s2_per_hz");
  return sources;
}

NoiseSources read_noise(const std::string& path) { return noise_from_figures(read_noise_figures(path)); }

LoopParams loop_params_from_figures(const std::map<std::string, double>& figures) {
  LoopParams loop;
  loop.fref = positive(figures, "fref_hz");
  loop.divide_ratio = positive(figures, "divide_ratio");
  loop.rp = positive(figures, "rp_ohm");
  loop.cprop = positive(figures, "cprop_f");
  loop.ci = positive(figures, "ci_f");
  loop.kvp = positive(figures, "kvp_hz_per_v");
  loop.kvi = positive(figures, "kvi_hz_per_v");
  loop.ip = positive(figures, "ip_a");
  loop.ii = positive(figures, "ii_a");
  loop.pfd_reset = positive(figures, "pfd_reset_s");
  loop.prop_gain = optional(figures, "prop_gain", 1);
  loop.int_gain = optional(figures, "int_gain", 1);
  loop.pz_zero_hz = optional(figures, "pz_zero_hz", 0);
  loop.pz_pole_hz = optional(figures, "pz_pole_hz", 0);
  loop.prop_pz_zero_hz = optional(figures, "prop_pz_zero_hz", 0);
  loop.prop_pz_pole_hz = optional(figures, "prop_pz_pole_hz", 0);
  if (!(loop.prop_gain > 0) || !(loop.int_gain > 0)) throw NoiseError("pump gains must be positive");
  return loop;
}

LoopParams read_loop_params(const std::string& path) { return loop_params_from_figures(read_noise_figures(path)); }

JitterEstimate estimate_jitter(const LoopParams& loop, const NoiseSources& sources, const JitterOptions& options) {
  using Complex = std::complex<double>;
  if (!(loop.fref > 0) || !(loop.divide_ratio > 0) || !(loop.rp > 0) || !(loop.cprop > 0) || !(loop.ci > 0) ||
      !(loop.kvp > 0) || !(loop.kvi > 0) || !(loop.ip > 0) || !(loop.ii > 0))
    throw NoiseError("loop quantities must all be positive");
  if (!(options.from_hz > 0) || !(options.to_hz > options.from_hz) || options.points_per_decade < 10)
    throw NoiseError("bad integration band");
  if ((loop.pz_zero_hz > 0) != (loop.pz_pole_hz > 0) || (loop.prop_pz_zero_hz > 0) != (loop.prop_pz_pole_hz > 0))
    throw NoiseError("a pole-zero pair needs both frequencies");

  const double f0 = loop.divide_ratio * loop.fref;
  const double duty = std::min(1.0, loop.pfd_reset * loop.fref);

  // Gated pumps: white noise keeps the duty of its power, noise slower than the
  // reference keeps the square of it.
  auto gated = [duty](const Spectrum& on, double hz) {
    const double floor = *std::min_element(on.density.begin(), on.density.end());
    return duty * floor + duty * duty * std::max(0.0, on.at(hz) - floor);
  };

  JitterEstimate result;
  PhaseNoiseTable& out = result.table;
  out.sources = {"vco", "vco_bias", "pump_prop", "pump_int", "filter_prop", "filter_int", "varactor_prop", "varactor_int",
                 "pfd", "divider", "limiter"};
  out.sphi.assign(out.sources.size(), {});

  const int points =
      static_cast<int>(std::ceil(std::log10(options.to_hz / options.from_hz) * options.points_per_decade));
  for (int k = 0; k <= points; ++k) {
    const double hz = options.from_hz * std::pow(options.to_hz / options.from_hz, static_cast<double>(k) / points);
    const Complex s(0, 2 * pi * hz);

    auto pair = [s](double zero, double pole) {
      return zero > 0 ? (1.0 + s / (2 * pi * zero)) / (1.0 + s / (2 * pi * pole)) : Complex(1, 0);
    };
    const Complex zprop = loop.rp / (1.0 + s * loop.rp * loop.cprop);
    const Complex zint = 1.0 / (s * loop.ci);
    const Complex vco_prop = 2 * pi * loop.kvp * pair(loop.prop_pz_zero_hz, loop.prop_pz_pole_hz) / s;  // rad/V
    const Complex vco_int = 2 * pi * loop.kvi * pair(loop.pz_zero_hz, loop.pz_pole_hz) / s;
    const Complex gain = (loop.ip * loop.prop_gain / (2 * pi) * zprop * vco_prop +
                          loop.ii * loop.int_gain / (2 * pi) * zint * vco_int) /
                         loop.divide_ratio;
    const double error = std::norm(1.0 / (1.0 + gain));  // high pass, VCO side
    const double track = std::norm(gain / (1.0 + gain));  // low pass, reference side
    const double edge = std::pow(2 * pi * f0, 2);         // s^2 to rad^2

    const double values[] = {
        (sources.vco_f2 / (hz * hz) + sources.vco_f3 / (hz * hz * hz)) * error,
        sources.vco_bias.at(hz) * std::pow(sources.vco_push / hz, 2) * error,
        gated(sources.pump_prop_on, hz) * std::norm(zprop * vco_prop) * error,
        gated(sources.pump_int_on, hz) * std::norm(zint * vco_int) * error,
        sources.filter_prop.at(hz) * std::norm(zprop * vco_prop) * error,
        sources.filter_int.at(hz) * std::norm(zint * vco_int) * error,
        sources.varactor_prop.at(hz) * std::norm(vco_prop) * error,
        sources.varactor_int.at(hz) * std::norm(vco_int) * error,
        sources.pfd_timing.at(hz) * edge * track,
        sources.divider_timing.at(hz) * edge * track,
        sources.limiter_timing.at(hz) * edge,
    };
    out.freq_hz.push_back(hz);
    double total = 0;
    for (std::size_t m = 0; m < out.sources.size(); ++m) {
      out.sphi[m].push_back(values[m]);
      total += values[m];
    }
    out.total.push_back(total);
  }

  // trapezoid in log frequency
  double sum_all = 0;
  for (std::size_t m = 0; m < out.sources.size(); ++m) {
    double variance = 0;
    for (std::size_t k = 1; k < out.freq_hz.size(); ++k) {
      const double a = out.sphi[m][k - 1] * out.freq_hz[k - 1];
      const double b = out.sphi[m][k] * out.freq_hz[k];
      variance += 0.5 * (a + b) * std::log(out.freq_hz[k] / out.freq_hz[k - 1]);
    }
    const double ps = std::sqrt(variance) / (2 * pi * f0) * 1e12;
    result.parts.push_back({out.sources[m], ps});
    sum_all += ps * ps;
  }
  result.jitter_ps = std::sqrt(sum_all);
  return result;
}

void write_table(const std::string& path, const PhaseNoiseTable& table) {
  std::ofstream file(path);
  if (!file) throw NoiseError("cannot write " + path);
  file << "freq_hz";
  for (const std::string& name : table.sources) file << ',' << name;
  file << ",total\n";
  auto dbc = [](double sphi) { return sphi > 0 ? 10 * std::log10(sphi / 2) : -300.0; };
  char buffer[64];
  for (std::size_t k = 0; k < table.freq_hz.size(); ++k) {
    std::snprintf(buffer, sizeof buffer, "%.6e", table.freq_hz[k]);
    file << buffer;
    for (std::size_t m = 0; m < table.sources.size(); ++m) {
      std::snprintf(buffer, sizeof buffer, ",%.3f", dbc(table.sphi[m][k]));
      file << buffer;
    }
    std::snprintf(buffer, sizeof buffer, ",%.3f\n", dbc(table.total[k]));
    file << buffer;
  }
  if (!file) throw NoiseError("cannot write " + path);
}

std::vector<IsfSample> isf_from_crossings(const std::vector<double>& rising, const std::vector<double>& falling,
                                          const std::vector<double>& kick_times, double kick_charge,
                                          const KickWindow& window) {
  if (kick_times.empty()) throw NoiseError("no kicks");
  if (!(kick_charge != 0) || !std::isfinite(kick_charge)) throw NoiseError("kick charge must be non-zero");
  std::vector<IsfSample> isf;
  for (double kick : kick_times) {
    Fit rise_fit;
    const double shift_rise = advance(rising, kick, window, "rising", &rise_fit);
    const double shift_fall = advance(falling, kick, window, "falling", nullptr);
    const double period = rise_fit.slope;
    double cycles = (kick - rise_fit.offset) / period;
    cycles -= std::floor(cycles);
    const double shift = 0.5 * (shift_rise + shift_fall);
    isf.push_back({2 * pi * cycles, 2 * pi * shift / period / kick_charge});
  }
  std::sort(isf.begin(), isf.end(), [](const IsfSample& a, const IsfSample& b) { return a.phase < b.phase; });
  return isf;
}

double isf_at(const std::vector<IsfSample>& isf, double phase) {
  if (isf.size() < 2) throw NoiseError("the impulse sensitivity needs two or more kicks");
  phase -= 2 * pi * std::floor(phase / (2 * pi));
  for (std::size_t k = 0; k < isf.size(); ++k) {
    const IsfSample& a = isf[k];
    const IsfSample& b = isf[(k + 1) % isf.size()];
    double start = a.phase, end = b.phase, at = phase;
    if (k + 1 == isf.size()) {
      end += 2 * pi;
      if (at < start) at += 2 * pi;
    } else if (k == 0 && phase < a.phase) {
      // before the first sample: the wrapping segment from the last one
      const IsfSample& last = isf.back();
      const double span = a.phase + 2 * pi - last.phase;
      const double t = (phase + 2 * pi - last.phase) / span;
      return last.rad_per_c + t * (a.rad_per_c - last.rad_per_c);
    }
    if (at >= start && at <= end) {
      const double t = end > start ? (at - start) / (end - start) : 0;
      return a.rad_per_c + t * (b.rad_per_c - a.rad_per_c);
    }
  }
  return isf.back().rad_per_c;
}

double VcoPhaseNoise::pn_dbc(double hz) const {
  const double sphi = f2 / (hz * hz) + f3 / (hz * hz * hz);
  return sphi > 0 ? 10 * std::log10(sphi / 2) : -300;
}

VcoPhaseNoise vco_phase_noise(const std::vector<IsfSample>& isf, const std::vector<BiasPoint>& points,
                              double flicker_hz, const std::vector<std::string>& exclude) {
  if (isf.size() < 2) throw NoiseError("the impulse sensitivity needs two or more kicks");
  if (points.size() < 4) throw NoiseError("four or more bias points are needed across the cycle");
  if (!(flicker_hz > 0)) throw NoiseError("flicker frequency must be positive");

  VcoPhaseNoise result;
  result.isf_rms = std::sqrt(cycle_mean(isf, [](double h) { return h * h; }));
  result.isf_dc = cycle_mean(isf, [](double h) { return h; });

  std::map<std::string, double> device_dc;
  double white = 0;
  for (const BiasPoint& point : points) {
    if (point.white_a2_per_hz < 0) throw NoiseError("negative noise at a bias point");
    const double h = isf_at(isf, point.phase);
    white += h * h * point.white_a2_per_hz;
    for (const auto& [device, density] : point.flicker) {
      if (density < 0) throw NoiseError("negative flicker noise of " + device);
      bool excluded = false;
      for (const std::string& prefix : exclude) excluded = excluded || device.compare(0, prefix.size(), prefix) == 0;
      if (excluded) continue;
      device_dc[device] += h * std::sqrt(density);
    }
  }
  const double count = static_cast<double>(points.size());
  result.f2 = white / count / (4 * pi * pi);
  for (const auto& [device, sum] : device_dc) {
    const double dc = sum / count;
    result.f3 += dc * dc * flicker_hz / (4 * pi * pi);
  }
  result.corner_hz = result.f2 > 0 ? result.f3 / result.f2 : 0;
  return result;
}

}  // namespace girmodel
