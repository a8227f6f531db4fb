// girnoise command line: noise spectra, edge timing and the jitter estimate
#include "test_raw_support.hpp"

#include <cmath>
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

  // the standalone estimate from the case files
  const std::string cases = GIRQUAD_CASES;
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
