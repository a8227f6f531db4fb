#include "inputs.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>

namespace girmodel {

namespace {

std::string slurp(const std::string& path, const std::string& what) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw Error("cannot open " + what + " " + path);
  std::ostringstream text;
  text << file.rdbuf();
  if (file.bad()) throw Error("cannot read " + what + " " + path);
  return text.str();
}

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

// Whole-field number: "1.5e" or "2.3x" are errors, not 1.5 and 2.3.
bool number(const std::string& field, double& value) {
  const std::string text = trim(field);
  if (text.empty()) return false;
  char* end = nullptr;
  errno = 0;
  value = std::strtod(text.c_str(), &end);
  return errno == 0 && end == text.c_str() + text.size() && std::isfinite(value);
}

// Lines of a file that must end in a newline, so that a file cut inside its last line is caught.
std::vector<std::string> lines(const std::string& text, const std::string& origin) {
  if (text.empty()) throw Error(origin + ": empty file");
  if (text.back() != '\n') throw Error(origin + ": truncated (no newline after the last line)");
  if (text.find('\0') != std::string::npos) throw Error(origin + ": binary data in a text file");
  std::vector<std::string> result;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) result.push_back(line);
  return result;
}

std::vector<std::string> fields(const std::string& line) {
  std::vector<std::string> result;
  std::string field;
  std::istringstream stream(line);
  while (std::getline(stream, field, ',')) result.push_back(trim(field));
  if (!line.empty() && line.back() == ',') result.push_back("");
  return result;
}

std::string where(const std::string& origin, std::size_t index) { return origin + ":" + std::to_string(index + 1); }

// table rows after a fixed header
template <typename Row>
void read_table(const std::string& text, const std::string& origin, const std::string& header, Row&& row) {
  const auto all = lines(text, origin);
  std::size_t index = 0;
  while (index < all.size() && trim(all[index]).empty()) ++index;
  if (index == all.size()) throw Error(origin + ": no header");
  if (trim(all[index]) != header) throw Error(where(origin, index) + ": header must be " + header);
  for (++index; index < all.size(); ++index) {
    const std::string line = trim(all[index]);
    if (line.empty()) continue;
    const auto parts = fields(line);
    if (parts.size() != 3) throw Error(where(origin, index) + ": expected 3 fields: " + line);
    double values[3];
    for (int k = 0; k < 3; ++k)
      if (!number(parts[k], values[k])) throw Error(where(origin, index) + ": not a number: " + parts[k]);
    row(values, where(origin, index));
  }
}

}  // namespace

// params

double Params::extra_or(const std::string& name, double fallback) const {
  const auto found = extra.find(name);
  return found == extra.end() ? fallback : found->second;
}

Params parse_params(const std::string& text, const std::string& origin) {
  std::map<std::string, double> values;
  const auto all = lines(text, origin);
  for (std::size_t index = 0; index < all.size(); ++index) {
    std::string line = all[index];
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    line = trim(line);
    if (line.empty()) continue;
    const auto equals = line.find('=');
    if (equals == std::string::npos) throw Error(where(origin, index) + ": expected name = value: " + line);
    const std::string name = trim(line.substr(0, equals));
    double value;
    if (name.empty() || name.find_first_of(" \t") != std::string::npos)
      throw Error(where(origin, index) + ": bad name: " + line);
    if (!number(line.substr(equals + 1), value)) throw Error(where(origin, index) + ": not a number: " + line);
    if (!values.emplace(name, value).second) throw Error(where(origin, index) + ": " + name + " given twice");
  }

  Params params;
  std::string missing;
  auto take = [&](const char* name, double& target) {
    const auto found = values.find(name);
    if (found == values.end()) {
      missing += std::string(missing.empty() ? "" : ", ") + name;
      return;
    }
    target = found->second;
    values.erase(found);
  };
  double divide_ratio = 0, band_lock = -1;
  take("fref_hz", params.fref_hz);
  take("divide_ratio", divide_ratio);
  take("vref_v", params.vref_v);
  take("vmid_v", params.vmid_v);
  take("compliance_low_v", params.compliance_low_v);
  take("compliance_high_v", params.compliance_high_v);
  take("rp_ohm", params.rp_ohm);
  take("cprop_f", params.cprop_f);
  take("ci_f", params.ci_f);
  take("kvp_hz_per_v", params.kvp_hz_per_v);
  take("kvi_hz_per_v", params.kvi_hz_per_v);
  take("prop_settle_s", params.prop_settle_s);
  take("int_settle_s", params.int_settle_s);
  take("ip_a", params.ip_a);
  take("ii_a", params.ii_a);
  take("pfd_reset_s", params.pfd_reset_s);
  take("div_delay_s", params.div_delay_s);
  take("vint_lock_v", params.vint_lock_v);
  take("band_lock", band_lock);
  if (!missing.empty()) throw Error(origin + ": missing " + missing);
  params.extra = values;

  auto positive = [&](const char* name, double value) {
    if (!(value > 0)) throw Error(origin + ": " + name + " must be positive");
  };
  positive("fref_hz", params.fref_hz);
  positive("rp_ohm", params.rp_ohm);
  positive("cprop_f", params.cprop_f);
  positive("ci_f", params.ci_f);
  positive("kvp_hz_per_v", params.kvp_hz_per_v);
  positive("kvi_hz_per_v", params.kvi_hz_per_v);
  positive("ip_a", params.ip_a);
  positive("ii_a", params.ii_a);
  if (divide_ratio < 2 || divide_ratio != std::floor(divide_ratio) || divide_ratio > 4096)
    throw Error(origin + ": divide_ratio must be a whole number of at least 2");
  params.divide_ratio = static_cast<int>(divide_ratio);
  if (band_lock < 0 || band_lock >= BandCurves::bands || band_lock != std::floor(band_lock))
    throw Error(origin + ": band_lock must be a band code 0 to 15");
  params.band_lock = static_cast<int>(band_lock);
  if (params.prop_settle_s < 0 || params.int_settle_s < 0) throw Error(origin + ": settling times must not be negative");
  if (params.pfd_reset_s < 0 || params.div_delay_s < 0) throw Error(origin + ": delays must not be negative");
  if (!(params.compliance_low_v < params.compliance_high_v)) throw Error(origin + ": compliance window is empty");
  if (params.vint_lock_v < params.compliance_low_v || params.vint_lock_v > params.compliance_high_v)
    throw Error(origin + ": vint_lock_v lies outside the compliance window");
  return params;
}

Params read_params(const std::string& path) { return parse_params(slurp(path, "parameter file"), path); }

// band curves

void BandCurves::add(int band, double vint, double freq) {
  if (band < 0 || band >= bands) throw Error("band code out of range: " + std::to_string(band));
  curves_[band].emplace_back(vint, freq);
}

void BandCurves::finish(const std::string& origin, bool every_band) {
  int present = 0;
  for (int band = 0; band < bands; ++band) {
    auto& curve = curves_[band];
    if (curve.empty() && !every_band) continue;
    ++present;
    if (curve.size() < static_cast<std::size_t>(min_points))
      throw Error(origin + ": band " + std::to_string(band) + " has " + std::to_string(curve.size()) + " points, " +
                  std::to_string(min_points) + " needed");
    std::sort(curve.begin(), curve.end());
    for (std::size_t k = 1; k < curve.size(); ++k)
      if (curve[k].first == curve[k - 1].first) throw Error(origin + ": band " + std::to_string(band) + " repeats a vint point");
    for (const auto& point : curve)
      if (!(point.second > 0)) throw Error(origin + ": band " + std::to_string(band) + " has a frequency that is not positive");
  }
  if (present == 0) throw Error(origin + ": no band has a curve");
}

std::size_t BandCurves::segment(int band, double vint) const {
  const auto& curve = curves_.at(band);
  const auto above = std::upper_bound(curve.begin(), curve.end(), std::make_pair(vint, std::numeric_limits<double>::infinity()));
  std::size_t index = static_cast<std::size_t>(above - curve.begin());
  if (index == 0) index = 1;
  if (index >= curve.size()) index = curve.size() - 1;
  return index - 1;
}

double BandCurves::freq(int band, double vint) const {
  const auto& curve = curves_.at(band);
  const std::size_t k = segment(band, vint);
  const auto& [v0, f0] = curve[k];
  const auto& [v1, f1] = curve[k + 1];
  return f0 + (f1 - f0) * (vint - v0) / (v1 - v0);
}

double BandCurves::slope(int band, double vint) const {
  const auto& curve = curves_.at(band);
  const std::size_t k = segment(band, vint);
  return (curve[k + 1].second - curve[k].second) / (curve[k + 1].first - curve[k].first);
}

double BandCurves::solve(int band, double target) const {
  const auto& curve = curves_.at(band);
  // Walk the segments, then the end segments' extensions.
  for (std::size_t k = 0; k + 1 < curve.size(); ++k) {
    const double f0 = curve[k].second, f1 = curve[k + 1].second;
    if ((target - f0) * (target - f1) <= 0 && f1 != f0)
      return curve[k].first + (target - f0) * (curve[k + 1].first - curve[k].first) / (f1 - f0);
  }
  const double low_slope = slope(band, curve.front().first), high_slope = slope(band, curve.back().first);
  const bool rising = curve.back().second > curve.front().second;
  const bool below = rising ? target < curve.front().second : target > curve.front().second;
  if (below) {
    if (low_slope == 0) throw Error("band " + std::to_string(band) + " is flat at its low end");
    return curve.front().first + (target - curve.front().second) / low_slope;
  }
  if (high_slope == 0) throw Error("band " + std::to_string(band) + " is flat at its high end");
  return curve.back().first + (target - curve.back().second) / high_slope;
}

BandCurves BandCurves::scaled(double factor) const {
  BandCurves result = *this;
  for (auto& curve : result.curves_)
    for (auto& point : curve) point.second *= factor;
  return result;
}

BandCurves BandCurves::anchored(int band, double vint, double gain, double span, double blend) const {
  if (!(span > 0) || !(blend > 0)) throw Error("anchored: span and blend must be positive");
  BandCurves result = *this;
  const auto& curve = curves_.at(band);
  if (curve.empty()) return result;

  const double centre = freq(band, vint);
  auto corrected = [&](double v) {
    const double distance = v - vint;
    if (std::fabs(distance) <= span) return centre + gain * distance;
    const double edge = distance > 0 ? vint + span : vint - span;
    const double offset = centre + gain * (edge - vint) - freq(band, edge);
    const double share = std::max(0.0, 1 - (std::fabs(distance) - span) / blend);
    return freq(band, v) + offset * share;
  };

  // measured points outside the straight part, then the corners of the correction
  std::vector<std::pair<double, double>> points;
  for (const auto& point : curve)
    if (std::fabs(point.first - vint) > span) points.emplace_back(point.first, corrected(point.first));
  for (double v : {vint - span - blend, vint - span, vint + span, vint + span + blend}) {
    const bool taken = std::any_of(points.begin(), points.end(), [&](const auto& point) { return std::fabs(point.first - v) < 1e-9; });
    if (!taken) points.emplace_back(v, corrected(v));
  }
  std::sort(points.begin(), points.end());
  result.curves_[band] = points;
  return result;
}

BandCurves parse_bands(const std::string& text, const std::string& origin, bool every_band) {
  BandCurves curves;
  read_table(text, origin, "band,vint_v,freq_hz", [&](const double* values, const std::string& at) {
    if (values[0] != std::floor(values[0]) || values[0] < 0 || values[0] >= BandCurves::bands)
      throw Error(at + ": band must be a code 0 to 15");
    if (!(values[2] > 1e6 && values[2] < 1e11)) throw Error(at + ": frequency is not in hertz");
    curves.add(static_cast<int>(values[0]), values[1], values[2]);
  });
  curves.finish(origin, every_band);
  return curves;
}

BandCurves read_bands(const std::string& path, bool every_band) {
  return parse_bands(slurp(path, "band file"), path, every_band);
}

// pump charge

void ChargeTable::add(double phase_s, double q_prop, double q_int) { rows_.push_back({phase_s, q_prop, q_int}); }

void ChargeTable::finish(const std::string& origin) {
  std::sort(rows_.begin(), rows_.end());
  if (rows_.size() < 13) throw Error(origin + ": " + std::to_string(rows_.size()) + " rows, 13 or more needed");
  for (std::size_t k = 1; k < rows_.size(); ++k)
    if (rows_[k][0] == rows_[k - 1][0]) throw Error(origin + ": a phase point is repeated");
  if (rows_.front()[0] > -300e-12 * (1 - 1e-9) || rows_.back()[0] < 300e-12 * (1 - 1e-9))
    throw Error(origin + ": the table must reach -300 and +300 ps");
  bool zero = false;
  for (const auto& row : rows_) zero = zero || row[0] == 0;
  if (!zero) throw Error(origin + ": the table has no row at zero phase");
}

double ChargeTable::lookup(double phase_s, int column) const {
  const auto above = std::upper_bound(rows_.begin(), rows_.end(), phase_s,
                                      [](double value, const std::array<double, 3>& row) { return value < row[0]; });
  std::size_t index = static_cast<std::size_t>(above - rows_.begin());
  if (index == 0) index = 1;
  if (index >= rows_.size()) index = rows_.size() - 1;
  const auto& low = rows_[index - 1];
  const auto& high = rows_[index];
  return low[column] + (high[column] - low[column]) * (phase_s - low[0]) / (high[0] - low[0]);
}

double ChargeTable::prop_slope() const { return (lookup(100e-12, 1) - lookup(-100e-12, 1)) / 200e-12; }
double ChargeTable::integral_slope() const { return (lookup(100e-12, 2) - lookup(-100e-12, 2)) / 200e-12; }

ChargeTable ChargeTable::negated() const {
  ChargeTable result = *this;
  for (auto& row : result.rows_) {
    row[1] = -row[1];
    row[2] = -row[2];
  }
  return result;
}

ChargeTable ChargeTable::ideal(double ip, double ii) {
  ChargeTable table;
  for (double ps : {-300, -200, -100, -50, -20, -10, 0, 10, 20, 50, 100, 200, 300})
    table.add(ps * 1e-12, ip * ps * 1e-12, ii * ps * 1e-12);
  table.finish("ideal charge table");
  return table;
}

ChargeTable parse_charge(const std::string& text, const std::string& origin) {
  ChargeTable table;
  read_table(text, origin, "phase_ps,q_prop_c,q_int_c", [&](const double* values, const std::string& at) {
    if (std::fabs(values[0]) > 1e4) throw Error(at + ": phase is not in picoseconds");
    if (std::fabs(values[1]) > 1e-9 || std::fabs(values[2]) > 1e-9) throw Error(at + ": charge is not in coulomb");
    table.add(values[0] * 1e-12, values[1], values[2]);
  });
  table.finish(origin);
  return table;
}

ChargeTable read_charge(const std::string& path) { return parse_charge(slurp(path, "charge file"), path); }

// start-up from en

double Startup::tail_error(double time) const {
  if (tail.empty() || time >= tail_settle_s) return 0;
  if (time <= tail.front().first) return tail.front().second;
  const auto above = std::upper_bound(tail.begin(), tail.end(), time,
                                      [](double value, const std::pair<double, double>& row) { return value < row.first; });
  if (above == tail.end()) return tail.back().second;
  const auto& [t1, e1] = *above;
  const auto& [t0, e0] = *(above - 1);
  return e0 + (e1 - e0) * (time - t0) / (t1 - t0);
}

Startup parse_startup(const std::string& figures, const std::string& figures_origin, const std::string& tail,
                      const std::string& tail_origin) {
  // figures
  std::map<std::string, double> values;
  const auto all = lines(figures, figures_origin);
  for (std::size_t index = 0; index < all.size(); ++index) {
    std::string line = all[index];
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    line = trim(line);
    if (line.empty()) continue;
    const auto equals = line.find('=');
    double value;
    if (equals == std::string::npos) throw Error(where(figures_origin, index) + ": expected name = value: " + line);
    const std::string name = trim(line.substr(0, equals));
    if (name.empty() || name.find_first_of(" \t") != std::string::npos)
      throw Error(where(figures_origin, index) + ": bad name: " + line);
    if (!number(line.substr(equals + 1), value)) throw Error(where(figures_origin, index) + ": not a number: " + line);
    if (!values.emplace(name, value).second) throw Error(where(figures_origin, index) + ": " + name + " given twice");
  }
  Startup startup;
  std::string missing;
  auto take = [&](const char* name, double scale, double& target) {
    const auto found = values.find(name);
    if (found == values.end())
      missing += std::string(missing.empty() ? "" : ", ") + name;
    else
      target = found->second * scale;
  };
  take("tail_settle_us", 1e-6, startup.tail_settle_s);
  take("clock_run_us", 1e-6, startup.clock_run_s);
  take("replica_settle_us", 1e-6, startup.replica_settle_s);
  take("bias_wait_us", 1e-6, startup.bias_wait_s);
  take("tail_open_error_pct", 1, startup.tail_open_error_pct);
  take("pushing_ppm_per_pct", 1, startup.pushing_ppm_per_pct);
  if (!missing.empty()) throw Error(figures_origin + ": missing " + missing);
  if (!(startup.tail_settle_s > 0) || !(startup.clock_run_s > 0) || !(startup.replica_settle_s > 0) ||
      !(startup.bias_wait_s > 0))
    throw Error(figures_origin + ": start-up times must be positive");
  if (std::max({startup.tail_settle_s, startup.clock_run_s, startup.replica_settle_s, startup.bias_wait_s}) > 1e-3)
    throw Error(figures_origin + ": a start-up time over 1000 us is not in microseconds");
  if (std::fabs(startup.pushing_ppm_per_pct) > 1e4)
    throw Error(figures_origin + ": pushing_ppm_per_pct over 1% per % is not in ppm");
  if (std::fabs(startup.tail_open_error_pct) > 100) throw Error(figures_origin + ": tail_open_error_pct is not in percent");

  // tail
  const auto rows = lines(tail, tail_origin);
  std::size_t index = 0;
  while (index < rows.size() && trim(rows[index]).empty()) ++index;
  if (index == rows.size()) throw Error(tail_origin + ": no header");
  if (trim(rows[index]) != "time_s,tail_error") throw Error(where(tail_origin, index) + ": header must be time_s,tail_error");
  for (++index; index < rows.size(); ++index) {
    const std::string line = trim(rows[index]);
    if (line.empty()) continue;
    const auto parts = fields(line);
    double time, error;
    if (parts.size() != 2) throw Error(where(tail_origin, index) + ": expected 2 fields: " + line);
    if (!number(parts[0], time)) throw Error(where(tail_origin, index) + ": not a number: " + parts[0]);
    if (!number(parts[1], error)) throw Error(where(tail_origin, index) + ": not a number: " + parts[1]);
    if (!startup.tail.empty() && !(time > startup.tail.back().first))
      throw Error(where(tail_origin, index) + ": time does not increase");
    if (error < -1.01 || error > 1) throw Error(where(tail_origin, index) + ": tail_error is not a fraction: " + parts[1]);
    startup.tail.emplace_back(time, error);
  }
  if (startup.tail.size() < 16) throw Error(tail_origin + ": fewer than 16 rows");
  if (startup.tail.front().first < 0 || startup.tail.front().first > 10e-9)
    throw Error(tail_origin + ": the first row is not at en rising");

  // The file must cover the tail's settling and 1 us after the bias wait, so a file cut
  // at a row boundary is caught too.
  const double needed = std::max(startup.tail_settle_s, startup.bias_wait_s + 1e-6);
  if (startup.tail.back().first < needed * (1 - 1e-9))
    throw Error(tail_origin + ": ends at " + std::to_string(startup.tail.back().first * 1e6) + " us, before " +
                std::to_string(needed * 1e6) + " us (tail settled and 1 us after the bias wait)");
  return startup;
}

Startup read_startup(const std::string& figures_path, const std::string& tail_path) {
  return parse_startup(slurp(figures_path, "startup figures"), figures_path, slurp(tail_path, "startup tail"), tail_path);
}

}  // namespace girmodel
