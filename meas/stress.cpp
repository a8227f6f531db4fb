#include "stress.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace meas {

std::vector<Device> read_devices(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Error(path + ": cannot open");
  std::vector<Device> devices;
  std::set<std::string> names;
  std::string line;
  int number = 0;
  while (std::getline(file, line)) {
    ++number;
    std::istringstream words(line);
    std::string first;
    if (!(words >> first) || first[0] == '#') continue;
    Device device{first, "", "", ""};
    std::string extra;
    if (!(words >> device.drain >> device.gate >> device.source) || (words >> extra))
      throw Error(path + ":" + std::to_string(number) + ": expected NAME DRAIN GATE SOURCE");
    if (!names.insert(device.name).second) throw Error(path + ":" + std::to_string(number) + ": device " + device.name + " listed twice");
    devices.push_back(device);
  }
  if (file.bad()) throw Error(path + ": read error");
  if (devices.empty()) throw Error(path + ": no devices");
  return devices;
}

namespace {

// value at t by linear interpolation between the samples around it
double at(const std::vector<double>& time, const std::vector<double>& signal, double t) {
  auto upper = std::lower_bound(time.begin(), time.end(), t);
  if (upper == time.begin()) return signal.front();
  if (upper == time.end()) return signal.back();
  const std::size_t k = static_cast<std::size_t>(upper - time.begin());
  const double t0 = time[k - 1], t1 = time[k];
  return t1 == t0 ? signal[k] : signal[k - 1] + (signal[k] - signal[k - 1]) * (t - t0) / (t1 - t0);
}

}  // namespace

Stress worst_stress(const Raw& raw, const std::vector<Device>& devices, Window window) {
  const auto& time = raw.get("time");
  if (time.empty()) throw Error(raw.path + ": no samples");
  const double from = std::isfinite(window.from) ? window.from : time.front();
  const double to = std::isfinite(window.to) ? window.to : time.back();
  if (from < time.front() || to > time.back()) throw Error(raw.path + ": window outside the record");
  if (!(to > from)) throw Error(raw.path + ": empty window");

  // sample times inside the window, with its two ends
  std::vector<double> times{from};
  for (double t : time)
    if (t > from && t < to) times.push_back(t);
  times.push_back(to);

  const std::vector<double> ground(time.size(), 0.0);
  auto terminal = [&](const std::string& node) -> const std::vector<double>& {
    if (node == "0") return ground;
    const auto& signal = raw.get(node);
    check_signal(time, signal, node);
    return signal;
  };

  Stress worst;
  worst.volts = -1;
  for (const auto& device : devices) {
    const auto& drain = terminal(device.drain);
    const auto& gate = terminal(device.gate);
    const auto& source = terminal(device.source);
    for (double t : times) {
      const double d = at(time, drain, t), g = at(time, gate, t), s = at(time, source, t);
      const std::pair<const char*, double> pairs[] = {{"gd", g - d}, {"gs", g - s}, {"ds", d - s}};
      for (const auto& [pair, volts] : pairs)
        if (std::fabs(volts) > worst.volts) worst = {device.name, pair, std::fabs(volts), t};
    }
  }
  return worst;
}

}  // namespace meas
