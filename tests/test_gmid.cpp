// gmid tool against synthetic EKV devices
#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "raw.hpp"

namespace {

const double boltzmann = 1.380649e-23;
const double charge = 1.602176634e-19;
const double temp = 27;
const double thermal = boltzmann * (temp + 273.15) / charge;
const double slope = 1.35;
const double ispec = 800e-9;
const double width = 5, length = 0.5;
const std::string folder = "gmid_test";

int failures = 0;

void check(bool condition, const std::string& what) {
  std::cout << (condition ? "ok   " : "FAIL ") << what << "\n";
  if (!condition) ++failures;
}

bool near(double value, double expected, double tolerance) {
  return std::isfinite(value) && std::fabs(value / expected - 1) <= tolerance;
}

// Charge-based EKV in saturation: (VG - VT0)/(n UT) = 2q + ln q and IC = q^2 + q.
double inversion(double gate, double threshold) {
  const double v = (gate - threshold) / (slope * thermal);
  double q = v > 0 ? v / 2 : std::exp(v);
  for (int k = 0; k < 200; ++k) {
    const double step = (2 * q + std::log(q) - v) / (2 + 1 / q);
    q = std::max(q - step, q / 10);
  }
  return q * q + q;
}

double ekv_gmid(double ic) {
  return 2 / (1 + std::sqrt(1 + 4 * ic)) / (slope * thermal);
}

struct Device {
  std::string name;
  double ispec, threshold;
  double parasite = 0;  // relative width of a lower-threshold parallel device
};

// ngspice-like DC sweep with the sensor current negative, as a source in series with the device reads it
std::string write_sweep(const std::string& file, const std::vector<Device>& devices, double from, double to, bool descending = false,
                        bool binary = true) {
  meas::Raw raw;
  raw.title = "synthetic EKV sweep";
  raw.plot = "DC transfer characteristic";
  raw.names.push_back("v(v-sweep)");
  for (const auto& device : devices) raw.names.push_back("i(vs_" + device.name + ")");
  raw.values.assign(raw.names.size(), {});
  const int steps = static_cast<int>(std::lround((to - from) / 0.002));
  for (int k = 0; k <= steps; ++k) {
    const double gate = descending ? to - 0.002 * k : from + 0.002 * k;
    raw.values[0].push_back(gate);
    for (std::size_t d = 0; d < devices.size(); ++d) {
      const Device& device = devices[d];
      double current = device.ispec * width / length * inversion(gate, device.threshold);
      if (device.parasite > 0) current += device.ispec * width / length * device.parasite * inversion(gate, device.threshold - 0.4);
      raw.values[d + 1].push_back(-current);
    }
  }
  const std::string path = folder + "/" + file;
  meas::write_raw(path, raw, binary);
  return path;
}

struct Run {
  int status = -1;
  std::map<std::string, double> figures;
  std::string error;
};

Run run(const std::string& arguments) {
  const std::string out = folder + "/out.txt", err = folder + "/err.txt";
  const std::string command = std::string(GIRQUAD_BIN) + "/gmid " + arguments + " > " + out + " 2> " + err;
  Run result;
  const int status = std::system(command.c_str());
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  std::ifstream text(out);
  std::string name, equals;
  double value;
  while (text >> name >> equals >> value) result.figures[name] = value;
  std::ifstream errors(err);
  std::getline(errors, result.error, '\0');
  return result;
}

double figure(const Run& result, const std::string& name) {
  const auto found = result.figures.find(name);
  return found == result.figures.end() ? NAN : found->second;
}

std::string arguments(const std::string& raw, const std::string& device, const std::string& extra = "") {
  std::ostringstream text;
  text << "--raw " << raw << " --current 'i(vs_" << device << ")' --w " << width << " --l " << length << " --temp " << temp
       << " --name " << device << " " << extra;
  return text.str();
}

bool fails(const Run& result) {
  return result.status != 0 && result.figures.empty() && !result.error.empty();
}

}  // namespace

int main() {
  std::filesystem::create_directories(folder);

  // known answer
  const std::string sweep = write_sweep("ekv.raw", {{"base", ispec, 0.5}, {"double", 2 * ispec, 0.5}}, -0.2, 1.8);
  const Run base = run(arguments(sweep, "base", "--csv " + folder + "/base.csv"));
  check(base.status == 0, "synthetic device extracts");
  check(near(figure(base, "base_n"), slope, 0.02), "n = " + std::to_string(figure(base, "base_n")) + " within 2% of 1.35");
  check(near(figure(base, "base_ispec_na"), ispec * 1e9, 0.02),
        "Ispec = " + std::to_string(figure(base, "base_ispec_na")) + " nA within 2% of 800 nA");
  for (const char* target : {"1", "3", "10", "30"}) {
    const double measured = figure(base, std::string("base_gmid_ic") + target);
    check(near(measured, ekv_gmid(std::atof(target)), 0.02), std::string("gm/ID at IC ") + target + " follows the closed form");
  }
  std::ifstream csv(folder + "/base.csv");
  std::string header;
  std::getline(csv, header);
  check(header == "vgs_v,id_a,ic,gmid_measured,gmid_ekv", "curve file has its header");

  // twice the specific current reads twice, with n unchanged
  const Run twice = run(arguments(sweep, "double"));
  check(twice.status == 0, "device with twice the Ispec extracts");
  check(near(figure(twice, "double_ispec_na") / figure(base, "base_ispec_na"), 2, 0.02), "twice the Ispec reads twice");
  check(near(figure(twice, "double_n"), figure(base, "base_n"), 0.005), "n does not move with Ispec");

  // a descending sweep gives the same answer
  const std::string reversed = write_sweep("reversed.raw", {{"base", ispec, 0.5}}, -0.2, 1.8, true);
  const Run backward = run(arguments(reversed, "base"));
  check(backward.status == 0 && near(figure(backward, "base_ispec_na"), figure(base, "base_ispec_na"), 1e-9) &&
            near(figure(backward, "base_n"), figure(base, "base_n"), 1e-9),
        "descending sweep reads the same");

  // A parallel device 0.4 V lower in threshold pulls gm/ID below half its plateau well before the
  // main channel turns on. The last crossing must still find the main device.
  const std::string humped = write_sweep("humped.raw", {{"humped", ispec, 0.5, 1e-3}}, -0.4, 1.8);
  const Run hump = run(arguments(humped, "humped"));
  check(hump.status == 0 && near(figure(hump, "humped_ispec_na"), ispec * 1e9, 0.05), "shoulder below half the plateau is skipped");

  // sweeps that cannot give the answer
  const std::string weak = write_sweep("weak.raw", {{"weak", ispec, 0.5}}, -0.2, 0.45);
  check(fails(run(arguments(weak, "weak"))), "sweep that stops in weak inversion fails");
  const std::string strong = write_sweep("strong.raw", {{"strong", ispec, 0.5}}, 0.55, 1.8);
  check(fails(run(arguments(strong, "strong"))), "sweep that starts in moderate inversion fails");
  check(fails(run(arguments(sweep, "base", "--targets 1,3,10,3000"))), "IC beyond the sweep fails");

  // missing, truncated and garbled input
  check(fails(run(arguments(folder + "/absent.raw", "base"))), "missing raw file fails");
  check(fails(run(arguments(sweep, "absent"))), "missing vector fails");
  check(fails(run("--raw " + sweep + " --current 'i(vs_base)' --w 5 --l 0.5 --name base")), "missing temperature fails");
  {
    std::ifstream in(sweep, std::ios::binary);
    std::string bytes((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    std::ofstream(folder + "/truncated.raw", std::ios::binary) << bytes.substr(0, bytes.size() * 2 / 3);
  }
  check(fails(run(arguments(folder + "/truncated.raw", "base"))), "truncated raw file fails");
  {
    const std::string ascii = write_sweep("ascii.raw", {{"base", ispec, 0.5}}, -0.2, 1.8, false, false);
    const Run plain = run(arguments(ascii, "base"));
    check(plain.status == 0 && near(figure(plain, "base_ispec_na"), figure(base, "base_ispec_na"), 1e-6), "ASCII raw file reads the same");
    std::ifstream in(ascii);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    const auto values = text.find("Values:");
    const auto exponent = text.find("e-", values + 400);
    text.replace(exponent, 2, "x-");
    std::ofstream(folder + "/garbled.raw") << text;
  }
  check(fails(run(arguments(folder + "/garbled.raw", "base"))), "garbled raw file fails");

  // inversion coefficient of a biased device: 2.25 mA in W/L = 100/0.15 at 1361 nA a square is IC 2.48
  const Run pair = run("op --device xmn1,2.25e-3,100e-6,0.15e-6,1361,2.5");
  check(pair.status == 0 && near(figure(pair, "xmn1_ic"), 2.25e-3 / (1361e-9 * 100 / 0.15), 0.002), "IC of a known bias");
  check(near(figure(pair, "xmn1_ic_ratio"), 2.25e-3 / (1361e-9 * 100 / 0.15) / 2.5, 0.002), "IC over the stated IC");
  const Run pmos = run("op --device xmp1,-1.8e-3,240e-6,0.15e-6,110,13");
  check(pmos.status == 0 && near(figure(pmos, "xmp1_ic"), 1.8e-3 / (110e-9 * 1600), 0.002), "a negative drain current reads by magnitude");

  // the worst is the ratio farthest from 1 on a log scale, in either order
  const std::string low = "--device low,0.6e-6,1,1,1000,1", high = "--device high,1.5e-6,1,1,1000,1";
  check(near(figure(run("op " + low + " " + high), "ic_ratio_worst"), 0.6, 1e-3), "0.6 is worse than 1.5");
  check(near(figure(run("op " + high + " " + low), "ic_ratio_worst"), 0.6, 1e-3), "0.6 is worse than 1.5, reversed");
  const std::string mild = "--device mild,0.7e-6,1,1,1000,1", far = "--device far,1.6e-6,1,1,1000,1";
  check(near(figure(run("op " + mild + " " + far), "ic_ratio_worst"), 1.6, 1e-3), "1.6 is worse than 0.7");
  check(near(figure(run("op " + far + " " + mild), "ic_ratio_worst"), 1.6, 1e-3), "1.6 is worse than 0.7, reversed");

  // bad operating points
  check(fails(run("op")), "no device fails");
  check(fails(run("op --device xmn1,2.25e-3,100e-6,0.15e-6,1361")), "a missing field fails");
  check(fails(run("op --device xmn1,2.25x-3,100e-6,0.15e-6,1361,2.5")), "a garbled current fails");
  check(fails(run("op --device xmn1,0,100e-6,0.15e-6,1361,2.5")), "no drain current fails");
  check(fails(run("op --device xmn1,2.25e-3,100e-6,0.15e-6,0,2.5")), "zero specific current fails");
  check(fails(run("op --device xmn1,2.25e-3,100e-6,0.15e-6,1361,2.5 --w 5")), "an unknown option fails");

  std::cout << (failures == 0 ? "all gmid checks passed" : std::to_string(failures) + " gmid checks failed") << "\n";
  return failures == 0 ? 0 : 1;
}
