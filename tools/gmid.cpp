// gm/ID, slope factor and EKV specific current of one transistor from a DC gate sweep, and
// inversion coefficients of biased devices from those specific currents
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "raw.hpp"

namespace {

const double boltzmann = 1.380649e-23;
const double charge = 1.602176634e-19;

struct Options {
  std::string raw, gate = "v(v-sweep)", current, name, csv, plot = "dc";
  double width = 0, length = 0, temp = NAN, floor = 1e-13;
  std::vector<double> targets{1, 3, 10, 30};
};

struct Result {
  double n = 0, ispec = 0;
  std::vector<double> gmid_at_target;
};

[[noreturn]] void fail(const std::string& what) {
  throw meas::Error(what);
}

void usage() {
  std::cerr << "usage: gmid --raw FILE --current VECTOR --w UM --l UM --temp C --name PREFIX\n"
               "            [--gate VECTOR] [--plot NAME] [--floor A] [--targets IC,IC,...] [--csv FILE]\n"
               "       gmid op --device NAME,ID_A,W,L,ISPEC_NA,IC_STATED [--device ...]\n";
}

std::string text(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%g", value);
  return buffer;
}

double number(const std::string& flag, const std::string& text) {
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value)) fail(flag + ": not a number: '" + text + "'");
  return value;
}

Options parse(int argc, char** argv) {
  Options options;
  for (int k = 1; k < argc; ++k) {
    const std::string flag = argv[k];
    if (k + 1 >= argc) fail(flag + ": missing value");
    const std::string value = argv[++k];
    if (flag == "--raw") options.raw = value;
    else if (flag == "--gate") options.gate = value;
    else if (flag == "--current") options.current = value;
    else if (flag == "--name") options.name = value;
    else if (flag == "--csv") options.csv = value;
    else if (flag == "--plot") options.plot = value;
    else if (flag == "--w") options.width = number(flag, value);
    else if (flag == "--l") options.length = number(flag, value);
    else if (flag == "--temp") options.temp = number(flag, value);
    else if (flag == "--floor") options.floor = number(flag, value);
    else if (flag == "--targets") {
      options.targets.clear();
      std::size_t start = 0;
      while (start <= value.size()) {
        const std::size_t comma = std::min(value.find(',', start), value.size());
        const double target = number(flag, value.substr(start, comma - start));
        if (!(target > 0)) fail(flag + ": inversion coefficients must be positive");
        options.targets.push_back(target);
        start = comma + 1;
      }
    }
    else fail("unknown option " + flag);
  }
  if (options.raw.empty() || options.current.empty() || options.name.empty()) fail("--raw, --current and --name are required");
  if (!(options.width > 0) || !(options.length > 0)) fail("--w and --l must be positive");
  if (!std::isfinite(options.temp) || options.temp < -273.15) fail("--temp is required (degrees C)");
  if (!(options.floor > 0)) fail("--floor must be positive");
  return options;
}

Result extract(const Options& options) {
  const meas::Raw raw = meas::read_raw(options.raw, options.plot);
  std::vector<double> gate = raw.get(options.gate);
  std::vector<double> current = raw.get(options.current);
  if (gate.size() != current.size()) fail(options.raw + ": gate and current differ in length");
  if (gate.size() < 20) fail(options.raw + ": too few points for a gm/ID curve");

  // ascending gate, current magnitude
  if (gate.front() > gate.back()) {
    std::reverse(gate.begin(), gate.end());
    std::reverse(current.begin(), current.end());
  }
  for (double& value : current) value = std::fabs(value);
  for (std::size_t k = 1; k < gate.size(); ++k)
    if (!(gate[k] > gate[k - 1])) fail(options.raw + ": gate sweep is not monotonic");

  // central differences on the points above the floor
  std::vector<std::size_t> valid;
  for (std::size_t k = 1; k + 1 < gate.size(); ++k)
    if (current[k - 1] >= options.floor) valid.push_back(k);
  if (valid.size() < 10) fail(options.raw + ": fewer than 10 points above the current floor");
  for (std::size_t k = 1; k < valid.size(); ++k)
    if (!(current[valid[k]] > current[valid[k - 1]])) fail(options.raw + ": current does not rise with the gate");
  std::vector<double> gmid(gate.size(), NAN);
  for (std::size_t k : valid) gmid[k] = (current[k + 1] - current[k - 1]) / (gate[k + 1] - gate[k - 1]) / current[k];

  // weak-inversion plateau
  std::size_t peak = valid.front();
  for (std::size_t k : valid)
    if (gmid[k] > gmid[peak]) peak = k;
  const double plateau = gmid[peak];
  if (peak == valid.back()) fail(options.raw + ": gm/ID peaks at the top of the sweep");
  const double decade_up = current[peak] * 10;
  for (std::size_t k : valid)
    if (k > peak && current[k] <= decade_up && gmid[k] < 0.9 * plateau)
      fail(options.raw + ": no weak-inversion plateau (gm/ID drops by 10% within a decade of its peak)");

  // Take the last crossing of half the plateau, coming down from strong inversion. The pfet_01v8
  // model has a subthreshold shoulder that can dip close to half the plateau, and the first crossing
  // would then land in weak inversion.
  const double half = plateau / 2;
  std::size_t position = valid.size() - 1;
  while (valid[position] > peak && gmid[valid[position]] < half) --position;
  if (position == valid.size() - 1) fail(options.raw + ": gm/ID never falls to half its plateau; extend the sweep");
  const std::size_t above = valid[position], below = valid[position + 1];
  const double fraction = (half - gmid[above]) / (gmid[below] - gmid[above]);
  const double current_half = std::exp(std::log(current[above]) + fraction * (std::log(current[below]) - std::log(current[above])));

  // In the charge-based EKV model gm/ID falls to half its plateau at IC = 2.
  const double squares = options.width / options.length;
  Result result;
  const double thermal = boltzmann * (options.temp + 273.15) / charge;
  result.n = 1 / (plateau * thermal);
  result.ispec = current_half / (2 * squares);

  // measured gm/ID at the target inversion coefficients, from the plateau up
  std::vector<double> log_ic, curve;
  for (std::size_t k : valid)
    if (k >= peak) {
      log_ic.push_back(std::log(current[k] / (result.ispec * squares)));
      curve.push_back(gmid[k]);
    }
  for (double target : options.targets) {
    const double wanted = std::log(target);
    if (wanted < log_ic.front() || wanted > log_ic.back())
      fail(options.raw + ": IC " + text(target) + " is outside the sweep");
    const std::size_t upper = std::upper_bound(log_ic.begin(), log_ic.end(), wanted) - log_ic.begin();
    const std::size_t lower = upper - 1;
    const double step = upper < log_ic.size() ? (wanted - log_ic[lower]) / (log_ic[upper] - log_ic[lower]) : 0;
    result.gmid_at_target.push_back(upper < log_ic.size() ? curve[lower] + step * (curve[upper] - curve[lower]) : curve[lower]);
  }

  // curve for plotting
  if (!options.csv.empty()) {
    std::ofstream file(options.csv);
    if (!file) fail(options.csv + ": cannot create");
    file << "vgs_v,id_a,ic,gmid_measured,gmid_ekv\n";
    char line[160];
    for (std::size_t k : valid) {
      const double ic = current[k] / (result.ispec * squares);
      const double ekv = plateau * 2 / (1 + std::sqrt(1 + 4 * ic));
      std::snprintf(line, sizeof line, "%.6g,%.6e,%.6e,%.6g,%.6g\n", gate[k], current[k], ic, gmid[k], ekv);
      file << line;
    }
    if (!file) fail(options.csv + ": write failed");
  }
  return result;
}

struct Biased {
  std::string name;
  double current = 0, width = 0, length = 0, ispec = 0, stated = 0, ic = 0, ratio = 0;
};

Biased biased(const std::string& spec) {
  std::vector<std::string> fields;
  std::size_t start = 0;
  while (start <= spec.size()) {
    const std::size_t comma = std::min(spec.find(',', start), spec.size());
    fields.push_back(spec.substr(start, comma - start));
    start = comma + 1;
  }
  if (fields.size() != 6) fail("--device: expected NAME,ID_A,W,L,ISPEC_NA,IC_STATED, got '" + spec + "'");
  Biased device;
  device.name = fields[0];
  if (device.name.empty() || device.name.find_first_of(" =") != std::string::npos) fail("--device: bad name '" + device.name + "'");
  device.current = std::fabs(number("--device " + device.name, fields[1]));
  device.width = number("--device " + device.name, fields[2]);
  device.length = number("--device " + device.name, fields[3]);
  device.ispec = number("--device " + device.name, fields[4]) * 1e-9;
  device.stated = number("--device " + device.name, fields[5]);
  if (!(device.current > 0)) fail("--device " + device.name + ": no drain current");
  if (!(device.width > 0 && device.length > 0 && device.ispec > 0 && device.stated > 0))
    fail("--device " + device.name + ": width, length, specific current and stated IC must be positive");
  device.ic = device.current / (device.ispec * device.width / device.length);
  device.ratio = device.ic / device.stated;
  return device;
}

// IC of each biased device against the value it was sized for. The worst is the ratio farthest
// from 1 on a log scale, so half and twice the stated IC count the same.
int operating(int argc, char** argv) {
  std::vector<Biased> devices;
  for (int k = 2; k < argc; ++k) {
    const std::string flag = argv[k];
    if (flag != "--device") fail("unknown option " + flag);
    if (k + 1 >= argc) fail(flag + ": missing value");
    devices.push_back(biased(argv[++k]));
  }
  if (devices.empty()) fail("op: at least one --device is required");
  const Biased* worst = &devices.front();
  for (const Biased& device : devices)
    if (std::fabs(std::log(device.ratio)) > std::fabs(std::log(worst->ratio))) worst = &device;
  for (const Biased& device : devices) {
    std::printf("%s_ic = %.3f\n", device.name.c_str(), device.ic);
    std::printf("%s_ic_ratio = %.3f\n", device.name.c_str(), device.ratio);
  }
  std::printf("ic_ratio_worst = %.3f\n", worst->ratio);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    if (argc > 1 && std::string(argv[1]) == "op") return operating(argc, argv);
    const Options options = parse(argc, argv);
    const Result result = extract(options);
    std::printf("%s_n = %.4f\n", options.name.c_str(), result.n);
    std::printf("%s_ispec_na = %.2f\n", options.name.c_str(), result.ispec * 1e9);
    for (std::size_t k = 0; k < result.gmid_at_target.size(); ++k)
      std::printf("%s_gmid_ic%g = %.3f\n", options.name.c_str(), options.targets[k], result.gmid_at_target[k]);
    return 0;
  } catch (const std::exception& error) {
    if (argc < 2) usage();
    std::cerr << "gmid: " << error.what() << "\n";
    return 1;
  }
}
