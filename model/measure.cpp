#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <fstream>
#include <random>
#include <sstream>

namespace girmodel {

namespace {

constexpr double pi = 3.14159265358979323846;
const std::complex<double> j(0, 1);

double decibels(double magnitude) { return 20 * std::log10(magnitude); }

// Bisection on a log frequency axis for the point where f(x) changes sign.
template <typename Function>
double bisect_log(Function&& function, double low, double high, int steps) {
  double value_low = function(low);
  for (int k = 0; k < steps; ++k) {
    const double middle = std::sqrt(low * high);
    const double value = function(middle);
    if ((value > 0) == (value_low > 0)) {
      low = middle;
      value_low = value;
    } else {
      high = middle;
    }
  }
  return std::sqrt(low * high);
}

// Golden-section search for a maximum on a log frequency axis.
template <typename Function>
std::pair<double, double> maximum_log(Function&& function, double low, double high, int steps) {
  const double ratio = (std::sqrt(5.0) - 1) / 2;
  double a = std::log(low), b = std::log(high);
  double c = b - ratio * (b - a), d = a + ratio * (b - a);
  double fc = function(std::exp(c)), fd = function(std::exp(d));
  for (int k = 0; k < steps; ++k) {
    if (fc > fd) {
      b = d;
      d = c;
      fd = fc;
      c = b - ratio * (b - a);
      fc = function(std::exp(c));
    } else {
      a = c;
      c = d;
      fc = fd;
      d = a + ratio * (b - a);
      fd = function(std::exp(d));
    }
  }
  return fc > fd ? std::make_pair(std::exp(c), fc) : std::make_pair(std::exp(d), fd);
}

}  // namespace

// linear loop

std::complex<double> linear_open_loop(const Params& p, double freq_hz) {
  const std::complex<double> s = j * (2 * pi * freq_hz);
  const std::complex<double> proportional = p.ip_a * p.rp_ohm * p.kvp_hz_per_v / (1.0 + s * p.rp_ohm * p.cprop_f);
  const std::complex<double> integral = p.ii_a * p.kvi_hz_per_v / (s * p.ci_f);
  return (proportional + integral) / (static_cast<double>(p.divide_ratio) * s);
}

LinearLoop linear_loop(const Params& p) {
  LinearLoop result{};
  const double wc = p.ip_a * p.rp_ohm * p.kvp_hz_per_v / p.divide_ratio;
  result.fc_hz = wc / (2 * pi);
  result.fz_hz = p.ii_a * p.kvi_hz_per_v / (p.ci_f * p.ip_a * p.rp_ohm * p.kvp_hz_per_v) / (2 * pi);
  result.fp_hz = 1 / (2 * pi * p.rp_ohm * p.cprop_f);

  auto gain = [&](double f) { return std::abs(linear_open_loop(p, f)) - 1; };
  result.unity_hz = bisect_log(gain, 1e2, 1e10, 80);
  result.phase_margin_deg = 180 + std::arg(linear_open_loop(p, result.unity_hz)) * 180 / pi;

  auto closed = [&](double f) {
    const auto g = linear_open_loop(p, f);
    return std::abs(g / (1.0 + g));
  };
  // peak on a fine grid, then golden section around it
  double best_f = 1e3, best = 0;
  for (double f = 1e3; f < 1e10; f *= 1.02)
    if (closed(f) > best) {
      best = closed(f);
      best_f = f;
    }
  const auto [peak_f, peak] = maximum_log(closed, best_f / 1.02, best_f * 1.02, 60);
  result.peaking_db = std::max(0.0, decibels(peak));
  result.bandwidth_hz = bisect_log([&](double f) { return closed(f) - std::sqrt(0.5); }, peak_f, 1e11, 100);
  return result;
}

// event-driven runs

void start_locked(Loop& loop, const Inputs& inputs, double first_edge, double error_s, bool pumps_on,
                  double start_ppm) {
  const Params& p = inputs.params;
  loop.set_band(p.band_lock);
  loop.set_hold(false);
  loop.set_pump_enable(false);
  const double vint = loop.bands().solve(p.band_lock, p.fref_hz * p.divide_ratio * (1 + start_ppm * 1e-6));
  if (vint < p.compliance_low_v || vint > p.compliance_high_v)
    throw Error("band " + std::to_string(p.band_lock) + " reaches N fref only at vint = " + std::to_string(vint) +
                " V, outside the compliance window");
  loop.preset_nodes(p.vref_v, vint);
  loop.start_reference(first_edge);
  loop.align_divider(first_edge + error_s);
  loop.set_pump_enable(pumps_on);
}

std::complex<double> closed_loop_response(const Inputs& inputs, double freq_hz, double amplitude_s) {
  const Params& p = inputs.params;
  const double period = 1 / p.fref_hz;
  const double first = 10e-9;
  Loop loop(p, inputs.bands, inputs.charge);
  start_locked(loop, inputs, first, 0, true);

  // static offset first, then the modulation's own start-up
  loop.run_until(3e-6);
  loop.set_reference_modulation(amplitude_s, freq_hz);
  const double start = loop.time();
  loop.run_until(start + 4e-6);

  const double cycles = std::max(1.0, std::ceil(2e-6 * freq_hz));
  const double window = cycles / freq_hz;
  loop.record_edges(true);
  const double measure_from = loop.time();
  loop.run_until(measure_from + window + period);
  const auto samples = phase_errors(loop.ref_edges(), loop.div_edges(), period);

  // least squares of the divided edge's deviation on sin, cos, a constant and a
  // slow drift, over whole modulation periods of the unmodulated reference times
  constexpr int terms = 4;
  double normal[terms][terms + 1] = {};
  std::size_t used = 0;
  for (const auto& sample : samples) {
    const double base = first + std::round((sample.time - first) / period) * period;
    if (base < measure_from || base >= measure_from + window) continue;
    const double angle = 2 * pi * freq_hz * (base - start);
    const double row[terms] = {std::sin(angle), std::cos(angle), 1.0, (base - measure_from) / window - 0.5};
    const double deviation = sample.time + sample.error - base;
    for (int a = 0; a < terms; ++a) {
      for (int b = 0; b < terms; ++b) normal[a][b] += row[a] * row[b];
      normal[a][terms] += row[a] * deviation;
    }
    ++used;
  }
  if (used < 16) throw Error("modulation run: too few cycles paired");
  for (int pivot = 0; pivot < terms; ++pivot) {
    for (int row = pivot + 1; row < terms; ++row) {
      const double factor = normal[row][pivot] / normal[pivot][pivot];
      for (int column = pivot; column <= terms; ++column) normal[row][column] -= factor * normal[pivot][column];
    }
  }
  double solution[terms];
  for (int row = terms - 1; row >= 0; --row) {
    double sum = normal[row][terms];
    for (int column = row + 1; column < terms; ++column) sum -= normal[row][column] * solution[column];
    solution[row] = sum / normal[row][row];
  }
  return std::complex<double>(solution[0], solution[1]) / amplitude_s;
}

Transfer closed_loop_transfer(const Inputs& inputs) {
  Transfer result{};
  auto magnitude = [&](double f) {
    const double value = std::abs(closed_loop_response(inputs, f));
    result.points.push_back({f, decibels(value)});
    return value;
  };

  // coarse log sweep, 0.1 to 30 MHz
  std::vector<std::pair<double, double>> grid;
  for (int k = 0; k <= 15; ++k) {
    const double f = 1e5 * std::pow(300.0, k / 15.0);
    grid.push_back({f, magnitude(f)});
  }

  // peak, refined between its neighbours
  std::size_t top = 0;
  for (std::size_t k = 1; k < grid.size(); ++k)
    if (grid[k].second > grid[top].second) top = k;
  double peak = grid[top].second, peak_f = grid[top].first;
  if (top > 0 && top + 1 < grid.size()) {
    const auto refined = maximum_log(magnitude, grid[top - 1].first, grid[top + 1].first, 8);
    if (refined.second > peak) std::tie(peak_f, peak) = refined;
  }
  result.peaking_db = std::max(0.0, decibels(peak));

  // -3 dB point above the peak
  std::size_t below = grid.size();
  for (std::size_t k = top; k < grid.size(); ++k)
    if (grid[k].second < std::sqrt(0.5)) {
      below = k;
      break;
    }
  if (below == grid.size()) throw Error("closed loop stays above -3 dB up to 30 MHz");
  const double low = std::max(below > top ? grid[below - 1].first : peak_f, peak_f);
  result.bandwidth_hz = bisect_log([&](double f) { return magnitude(f) - std::sqrt(0.5); }, low, grid[below].first, 8);
  std::sort(result.points.begin(), result.points.end());
  result.points.erase(std::unique(result.points.begin(), result.points.end(),
                                  [](const auto& a, const auto& b) { return a.first == b.first; }),
                      result.points.end());
  return result;
}

StepResponse step_response(const Inputs& inputs, double step_s, double duration_s, double band_s, double start_ppm) {
  const Params& p = inputs.params;
  const double period = 1 / p.fref_hz;
  const double first = 10e-9;
  StepResponse result{};
  result.band_s = band_s;
  const std::clock_t cpu = std::clock();

  Loop loop(p, inputs.bands, inputs.charge);
  start_locked(loop, inputs, first, step_s, true, start_ppm);
  loop.record_edges(true);

  // A slow tail extends the run, up to four times its length, until the error
  // has stayed in the band for the last 128 cycles.
  for (int extension = 1;; ++extension) {
    loop.run_until(first + extension * duration_s);
    result.samples = phase_errors(loop.ref_edges(), loop.div_edges(), period);
    if (result.samples.size() < 256) throw Error("step run: too few cycles paired");
    if (std::fabs(result.samples.front().time - first) > period / 4) throw Error("step run: the step's reference edge is missing");

    double sum = 0;
    for (std::size_t k = result.samples.size() - 64; k < result.samples.size(); ++k) sum += result.samples[k].error;
    result.final_s = sum / 64;
    std::size_t inside = result.samples.size();
    while (inside > 0 && std::fabs(result.samples[inside - 1].error - result.final_s) <= band_s) --inside;
    if (result.samples.size() - inside >= 128) {
      result.settle_s = inside == 0 ? 0 : result.samples[inside].time - first + period;
      break;
    }
    if (extension == 4) throw Error("step run: the error has not settled by the end of the run");
  }
  for (auto& sample : result.samples) sample.time -= first;
  result.cpu_s = static_cast<double>(std::clock() - cpu) / CLOCKS_PER_SEC;
  return result;
}

double cold_start(const Inputs& inputs, std::uint32_t seed, double horizon_s, double jitter_s) {
  const Params& p = inputs.params;
  const double period = 1 / p.fref_hz;
  std::mt19937 random(seed);
  std::uniform_real_distribution<double> phase(0, period);

  Loop loop(p, inputs.bands, inputs.charge);
  loop.use_rtl(true);
  loop.set_sync_jitter(jitter_s, seed);
  loop.preset_nodes(p.vref_v, p.vmid_v);
  loop.start_reference(5e-9 + phase(random));
  loop.align_divider(5e-9 + phase(random));
  loop.run_for(16 * period);
  loop.release_reset();
  const double released = loop.time();
  const std::size_t seen = loop.history().size();

  while (loop.time() < released + horizon_s) {
    loop.run_for(0.1e-6);
    const auto& history = loop.history();
    for (std::size_t k = seen; k < history.size(); ++k)
      if (history[k].second.locked) return history[k].first - released;
  }
  return -1;
}

ColdStart cold_start_from_en(const Inputs& inputs, const Startup& startup, std::uint32_t seed, double horizon_s,
                             double jitter_s) {
  const Params& p = inputs.params;
  const double period = 1 / p.fref_hz;
  std::mt19937 random(seed);
  std::uniform_real_distribution<double> phase(0, period);

  // en and rst_n together at time zero, the divider at a random state
  Loop loop(p, inputs.bands, inputs.charge);
  loop.use_rtl(true);
  loop.set_sync_jitter(jitter_s, seed);
  loop.preset_nodes(p.vref_v, p.vmid_v);
  loop.start_reference(5e-9 + phase(random));
  loop.align_divider(p.div_delay_s + phase(random));
  loop.hold_vco(startup.clock_run_s);
  loop.set_frequency_error([&startup](double time) { return startup.frequency_error(time); });
  loop.release_reset();

  ColdStart result;
  std::size_t seen = 0;
  while (loop.time() < horizon_s) {
    loop.run_for(0.1e-6);
    const auto& history = loop.history();
    for (; seen < history.size(); ++seen) {
      const auto& [time, controls] = history[seen];
      if (controls.pump_en && result.pump_on_s < 0) result.pump_on_s = time;
      if (controls.locked) {
        result.lock_s = time;
        return result;
      }
    }
  }
  return result;
}

int rtl_bias_cycles(const Inputs& inputs) {
  const Params& p = inputs.params;
  Loop loop(p, inputs.bands, inputs.charge);
  loop.use_rtl(true);
  loop.start_reference(5e-9);
  loop.release_reset();
  loop.run_for(8 / p.fref_hz);
  constexpr int address_sequence = 1;
  return loop.read_register(address_sequence) & 0xff;
}

// comparison with another response

double largest_difference(const std::vector<double>& model_ps, const std::vector<double>& other_ps) {
  const std::size_t cycles = std::min(model_ps.size(), other_ps.size());
  if (cycles < 16) throw Error("fewer than 16 cycles to compare");
  double worst = 0;
  for (std::size_t k = 0; k < cycles; ++k) worst = std::max(worst, std::fabs(model_ps[k] - other_ps[k]));
  return worst;
}

std::vector<double> read_response_csv(const std::string& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw Error("cannot open response " + path);
  std::ostringstream buffer;
  buffer << file.rdbuf();
  const std::string text = buffer.str();
  if (text.empty()) throw Error(path + ": empty file");
  if (text.back() != '\n') throw Error(path + ": truncated (no newline after the last line)");

  std::istringstream lines(text);
  std::string line;
  std::getline(lines, line);
  if (!line.empty() && line.back() == '\r') line.pop_back();
  if (line != "time,error_ps" && line != "time_s,phase_error_ps")
    throw Error(path + ": header must be time,error_ps or time_s,phase_error_ps");
  std::vector<double> errors;
  double last_time = -INFINITY;
  for (int number = 2; std::getline(lines, line); ++number) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty()) continue;
    const auto comma = line.find(',');
    char* end = nullptr;
    const std::string at = path + ":" + std::to_string(number);
    if (comma == std::string::npos || line.find(',', comma + 1) != std::string::npos) throw Error(at + ": expected 2 fields");
    const std::string time_text = line.substr(0, comma), error_text = line.substr(comma + 1);
    const double time = std::strtod(time_text.c_str(), &end);
    if (time_text.empty() || *end != '\0' || !std::isfinite(time)) throw Error(at + ": not a number: " + time_text);
    const double error = std::strtod(error_text.c_str(), &end);
    if (error_text.empty() || *end != '\0' || !std::isfinite(error)) throw Error(at + ": not a number: " + error_text);
    if (!(time > last_time)) throw Error(at + ": time does not increase");
    last_time = time;
    errors.push_back(error);
  }
  if (errors.size() < 16) throw Error(path + ": fewer than 16 cycles");
  return errors;
}

void write_response_csv(const std::string& path, const std::vector<PhaseSample>& samples) {
  std::ofstream file(path);
  file << "time_s,phase_error_ps\n";
  char line[80];
  for (const auto& sample : samples) {
    std::snprintf(line, sizeof line, "%.12g,%.6f\n", sample.time, sample.error * 1e12);
    file << line;
  }
  if (!file) throw Error("cannot write " + path);
}

}  // namespace girmodel
