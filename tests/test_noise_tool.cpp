// girnoise command line: tank points, noise spectra, edge timing and the jitter estimate
#include "test_raw_support.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sys/wait.h>

using check::Scratch;

namespace {

const std::string tool = std::string(GIRQUAD_BIN) + "/girnoise";

struct Result {
  int status = -1;
  std::map<std::string, double> figures;
  bool clean = true;
};

Result run(const Scratch& scratch, const std::string& arguments) {
  Result result;
  const std::string command = "'" + tool + "' " + arguments + " 2> '" + (scratch / "stderr.txt") + "'";
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return result;
  char buffer[512];
  while (std::fgets(buffer, sizeof buffer, pipe)) {
    char name[256];
    double value;
    if (std::sscanf(buffer, "%255s = %lf", name, &value) == 2)
      result.figures[name] = value;
    else
      result.clean = false;
  }
  const int status = pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return result;
}

double figure(const Result& result, const std::string& name) {
  const auto found = result.figures.find(name);
  return found == result.figures.end() ? NAN : found->second;
}

// a noise run as ngspice writes it: densities in V/rtHz on a log sweep
std::string noise_raw(const Scratch& scratch, const std::string& file, double out, double in, bool with_input = true) {
  meas::Raw raw;
  raw.title = "noise test";
  raw.plot = "Noise Spectral Density Curves";
  raw.names = {"frequency", "onoise_spectrum"};
  raw.types = {"frequency", "voltage-density"};
  if (with_input) {
    raw.names.push_back("inoise_spectrum");
    raw.types.push_back("voltage-density");
  }
  raw.values.assign(raw.names.size(), {});
  for (int k = 0; k <= 70; ++k) {
    raw.values[0].push_back(1e3 * std::pow(10.0, k / 10.0));
    raw.values[1].push_back(out);
    if (with_input) raw.values[2].push_back(in);
  }
  const std::string path = scratch / file;
  meas::write_raw(path, raw);
  return path;
}

}  // namespace

int main() {
  Scratch scratch("noise-tool");
  const std::string freqs = " --freq 1e4 --freq 1e7";

  // sine-driven path: 2 S_in / slope^2 at every offset
  const std::string flat = noise_raw(scratch, "flat.raw", 1e-9, 1e-8);
  const Result carrier = run(scratch, "timing --raw " + flat + " --name path_s2_per_hz --slope 1e10 --carrier-hz 2.5e9" + freqs);
  check::report(carrier.status == 0 && carrier.clean, "carrier timing runs", "");
  check::near("carrier timing: 2 S_in / slope^2", figure(carrier, "path_s2_per_hz_f10000") / 2e-36, 1, 1e-6);

  // DC-coupled stage: output over gain 10 and slope, with the aliased floor
  const std::string stage = noise_raw(scratch, "stage.raw", 1e-9, 1e-10);
  const Result edge = run(scratch, "timing --raw " + stage +
                                       " --name stage_s2_per_hz --slope 1e10 --edge-hz 1e8 --gain-hz 1e6" + freqs);
  const double variance = 1e-18 * (1e10 - 5e7);
  check::near("edge timing rms", figure(edge, "stage_rms_fs") / (std::sqrt(variance / 100 / 1e20) * 1e15), 1, 1e-3);
  check::near("edge timing floor", figure(edge, "stage_s2_per_hz_f10000") / ((1e-18 + 2 * variance / 1e8) / 100 / 1e20),
              1, 1e-3);
  const Result stages = run(scratch, "timing --raw " + stage + " --name stage_s2_per_hz --slope 1e10 --edge-hz 1e8 "
                                                              "--gain-hz 1e6 --stages 4" + freqs);
  check::near("stages scale the timing PSD", figure(stages, "stage_s2_per_hz_f10000") / figure(edge, "stage_s2_per_hz_f10000"),
              4, 1e-9);

  // on less off, scaled to current
  const std::string on = noise_raw(scratch, "on.raw", 2e-5, 1);
  const std::string off = noise_raw(scratch, "off.raw", 1e-5, 1);
  const Result pump = run(scratch, "spectrum --raw " + on + " --minus " + off + " --name pump_a2_per_hz --scale 1e-12" + freqs);
  check::near("on less off", figure(pump, "pump_a2_per_hz_f10000") / 3e-22, 1, 1e-9);
  const Result reversed = run(scratch, "spectrum --raw " + off + " --minus " + on + " --name pump_a2_per_hz" + freqs);
  check::near("off less on stays at zero", figure(reversed, "pump_a2_per_hz_f10000"), 0, 0);

  // failures
  const std::string no_input = noise_raw(scratch, "no_input.raw", 1e-9, 0, false);
  const Result missing = run(scratch, "timing --raw " + no_input + " --name x_s2_per_hz --slope 1e10 --carrier-hz 2.5e9" + freqs);
  check::report(missing.status != 0 && missing.figures.empty(), "a run without input-referred noise fails", "");
  {
    std::ifstream source(flat, std::ios::binary);
    std::string bytes((std::istreambuf_iterator<char>(source)), std::istreambuf_iterator<char>());
    std::ofstream(scratch / "cut.raw", std::ios::binary) << bytes.substr(0, bytes.size() - 100);
  }
  const Result cut = run(scratch, "spectrum --raw " + (scratch / "cut.raw") + " --name x" + freqs);
  check::report(cut.status != 0 && cut.figures.empty(), "a truncated noise raw fails", "");
  const Result outside = run(scratch, "spectrum --raw " + flat + " --name x --freq 1e4 --freq 1e12");
  check::report(outside.status != 0 && outside.figures.empty(), "a frequency outside the sweep fails", "");

  // tank waveform: 2.5 GHz, 0.75 V a side around 1 V, phase advanced by 0.02 rad at every kick
  const double hz = 2.5e9, jump = 0.02, charge = 50e-15;
  std::vector<double> kicks;
  for (int k = 0; k < 8; ++k) kicks.push_back(10e-9 + k * 3e-9 + k * 50e-12);
  {
    meas::Raw raw;
    raw.title = "kicked tank";
    raw.plot = "Transient Analysis";
    raw.names = {"time", "v(tp)", "v(tn)"};
    raw.types = {"time", "voltage", "voltage"};
    raw.values.assign(3, {});
    for (double t = 0; t < 36e-9; t += 1e-12) {
      double phase = 2 * M_PI * hz * t;
      for (double kick : kicks)
        if (t > kick) phase += jump;
      raw.values[0].push_back(t);
      raw.values[1].push_back(1 + 0.75 * std::sin(phase));
      raw.values[2].push_back(1 - 0.75 * std::sin(phase));
    }
    meas::write_raw(scratch / "isf.raw", raw);
    std::ofstream list(scratch / "kicks.txt");
    for (double kick : kicks) list << kick << "\n";
  }
  const std::string isf = "--raw " + (scratch / "isf.raw");

  // bias points start at the rising crossing: a quarter cycle on, tp is at its top
  {
    const std::string command = "'" + tool + "' points " + isf + " --before 10e-9 --count 8";
    FILE* pipe = popen(command.c_str(), "r");
    std::vector<std::vector<double>> rows;
    char line[256];
    while (pipe && std::fgets(line, sizeof line, pipe)) {
      double index, phase, vtp, vtn;
      if (std::sscanf(line, "%lf %lf %lf %lf", &index, &phase, &vtp, &vtn) == 4) rows.push_back({phase, vtp, vtn});
    }
    if (pipe) pclose(pipe);
    check::report(rows.size() == 8, "eight bias points", std::to_string(rows.size()));
    if (rows.size() == 8) {
      check::near("point 2 at a quarter cycle", rows[2][0], M_PI / 2, 1e-9);
      check::near("tp at its top there", rows[2][1], 1.75, 1e-3);
      check::near("tn at its bottom there", rows[2][2], 0.25, 1e-3);
    }
    std::ofstream points(scratch / "points.txt");
    for (std::size_t k = 0; k < rows.size(); ++k)
      points << k << " " << rows[k][0] << " " << rows[k][1] << " " << rows[k][2] << "\n";
  }

  // every point: 1e-22 A^2/Hz at the carrier, one device with 4e-20 A^2/Hz of flicker, sensed on 1 MOhm
  auto write_point = [&](int index, const std::string& kind, const std::string& vector, double density) {
    meas::Raw raw;
    raw.title = "bias point";
    raw.plot = "Noise Spectral Density Curves";
    raw.names = {"frequency", vector};
    raw.types = {"frequency", "voltage-density"};
    raw.values = {{kind == "carrier" ? hz : 1e5}, {std::sqrt(density) * 1e6}};
    meas::write_raw(scratch / ("point_" + std::to_string(index) + "_" + kind + ".raw"), raw);
  };
  for (int k = 0; k < 8; ++k) {
    write_point(k, "carrier", "onoise_spectrum", 1e-22);
    write_point(k, "flicker", "onoise.m.xvco.xcore.xmn1.1overf", 4e-20);
  }
  const std::string vco_args = "vco " + isf + " --kicks " + (scratch / "kicks.txt") + " --charge 50e-15 --points " +
                               (scratch / "points.txt") + " --noise-dir " + scratch.path() +
                               " --sense-ohm 1e6 --flicker-hz 1e5";
  const Result vco = run(scratch, vco_args);
  check::report(vco.status == 0 && vco.clean, "vco runs on the synthetic tank", "");
  const double h = jump / charge;
  check::near("vco: flat sensitivity read back", figure(vco, "vco_isf_rms_rad_per_pc"), h * 1e-12, h * 1e-12 * 1e-3);
  const double white = h * h * 1e-22 / (4 * M_PI * M_PI);
  check::near("vco: white part", figure(vco, "vco_sphi_f2_rad2_hz"), white, white * 2e-3);
  check::near("vco: flicker part", figure(vco, "vco_sphi_f3_rad2_hz2"), h * h * 4e-20 * 1e5 / (4 * M_PI * M_PI),
              h * h * 4e-18 / 1e3);
  check::near("vco: excluded device", figure(run(scratch, vco_args + " --exclude m.xvco.xcore.xmn1"), "vco_sphi_f3_rad2_hz2"),
              0, 0);
  std::remove((scratch / "point_5_flicker.raw").c_str());
  const Result short_of_points = run(scratch, vco_args);
  check::report(short_of_points.status != 0 && short_of_points.figures.empty(), "vco: a missing bias-point run fails", "");

  // the standalone estimate from the case files
  const std::string cases = GIRQUAD_CASES;

  // tank points: 1.3 V differential sine around 0.95 V, 16 points, central difference across phase 0
  const Result sine = run(scratch, "tank --points " + cases + "/noise_points_sine.txt --count 16 --carrier-hz 2.5e9");
  check::report(sine.status == 0 && sine.clean, "tank runs on the sine points", "");
  check::near("tank: common mode", figure(sine, "tank_cm_v"), 0.95, 1e-6);
  const double difference = 1.3 * std::sin(M_PI / 8) * 16 * 2.5e9;
  check::near("tank: slope as the central difference", figure(sine, "tank_slope_v_per_s") / difference, 1, 2e-6);
  check::near("tank: slope near the sine's own", figure(sine, "tank_slope_v_per_s") / (2 * M_PI * 2.5e9 * 1.3), 0.975, 2e-3);
  const Result falling = run(scratch, "tank --points " + cases + "/noise_points_reversed.txt --count 16 --carrier-hz 2.5e9");
  check::near("tank: tp and tn swapped give the slope's sign", figure(falling, "tank_slope_v_per_s") / difference, -1, 2e-6);
  const Result faster = run(scratch, "tank --points " + cases + "/noise_points_sine.txt --count 16 --carrier-hz 5e9");
  check::near("tank: the slope follows the carrier", figure(faster, "tank_slope_v_per_s") / figure(sine, "tank_slope_v_per_s"),
              2, 1e-9);
  for (const char* name : {"truncated", "garbled", "order", "short", "absent"}) {
    const Result bad = run(scratch, "tank --points " + cases + "/noise_points_" + name + ".txt --count 16 --carrier-hz 2.5e9");
    check::report(bad.status != 0 && bad.figures.empty(), std::string("tank: ") + name + " points fail with no figure", "");
  }
  const Result other_count = run(scratch, "tank --points " + cases + "/noise_points_sine.txt --count 8 --carrier-hz 2.5e9");
  check::report(other_count.status != 0 && other_count.figures.empty(), "tank: points for another count fail", "");
  const Result no_carrier = run(scratch, "tank --points " + cases + "/noise_points_sine.txt --count 16 --carrier-hz 0");
  check::report(no_carrier.status != 0 && no_carrier.figures.empty(), "tank: a zero carrier fails", "");

  const Result jitter = run(scratch, "jitter --params " + cases + "/noise_params.txt --noise " + cases + "/noise_sources.txt");
  check::report(jitter.status == 0 && jitter.clean && figure(jitter, "jitter_ps") > 0, "jitter from the case files", "");
  double parts = 0;
  for (const auto& [name, value] : jitter.figures)
    if (name != "jitter_ps") parts += value * value;
  check::near("jitter_ps is the root sum square of its parts", figure(jitter, "jitter_ps"), std::sqrt(parts), 1e-5);
  const Result garbled = run(scratch, "jitter --params " + cases + "/noise_params.txt --noise " + cases + "/noise_garbled.txt");
  check::report(garbled.status != 0 && garbled.figures.empty(), "a garbled noise.txt fails with no figure", "");
  const Result absent = run(scratch, "jitter --params " + cases + "/noise_params.txt --noise " + cases + "/noise_absent.txt");
  check::report(absent.status != 0 && absent.figures.empty(), "a missing noise.txt fails with no figure", "");

  return check::finish();
}
