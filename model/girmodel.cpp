// girmodel: loop figures of the event-driven model from the block benches' parameters
#include "inputs.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace {

const char* usage =
    "usage: girmodel --params FILE --bands FILE --charge FILE [options]\n"
    "  --step-ps PS        phase step at the reference, negative when the reference lags (default 250)\n"
    "  --step-us US        length of the step run (default 10)\n"
    "  --step-csv FILE     write the step response, time_s,phase_error_ps per reference cycle\n"
    "  --start-ppm PPM     VCO frequency error at the step, as in the transistor run's preset (default 0)\n"
    "  --transfer-csv FILE write the closed-loop magnitude, freq_hz,model_db,linear_db\n"
    "  --compare FILE      transistor response (time,error_ps from girmeas phase): step_mismatch_pct\n"
    "  --noise FILE        noise figures from the noise bench: jitter_ps\n"
    "  --seeds N           cold starts, each with its own start phase and jitter seed (default 8)\n"
    "  --startup FILE      startup bench figures: the cold start begins at en (cold_start_from_en = 1)\n"
    "  --startup-tail FILE the startup bench's startup_tail.csv, with --startup\n"
    "  --verilated         require the Verilated ctrl (the cold start always uses it)\n"
    "  --no-cold-start     leave out lock_time_us\n"
    "  --no-transfer       leave out bandwidth_mhz and peaking_db\n";

struct Usage : std::runtime_error {
  using std::runtime_error::runtime_error;
};

class Figures {
 public:
  void add(const std::string& name, double value) { lines_.push_back({name, value}); }
  void print() const {
    for (const auto& [name, value] : lines_) std::printf("%s = %.6g\n", name.c_str(), value);
  }

 private:
  std::vector<std::pair<std::string, double>> lines_;
};

double number(const std::string& option, const std::string& text) {
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value)) throw Usage(option + " needs a number, got " + text);
  return value;
}

int run(int argc, char** argv) {
  std::map<std::string, std::string> values;
  std::map<std::string, bool> flags = {{"verilated", false}, {"no-cold-start", false}, {"no-transfer", false}};
  const std::vector<std::string> valued = {"params", "bands", "charge", "step-ps", "step-us", "step-csv", "compare", "noise", "seeds",
                                         "start-ppm", "transfer-csv", "startup", "startup-tail"};
  for (int k = 1; k < argc; ++k) {
    std::string option = argv[k];
    if (option.rfind("--", 0) != 0) throw Usage("unexpected argument " + option);
    option.erase(0, 2);
    if (flags.count(option)) {
      flags[option] = true;
      continue;
    }
    if (std::find(valued.begin(), valued.end(), option) == valued.end()) throw Usage("unknown option --" + option);
    if (k + 1 >= argc) throw Usage("--" + option + " needs a value");
    values[option] = argv[++k];
  }
  for (const char* required : {"params", "bands", "charge"})
    if (!values.count(required)) throw Usage(std::string("--") + required + " is required");
  auto option = [&](const std::string& name, double fallback) {
    return values.count(name) ? number("--" + name, values[name]) : fallback;
  };
  const double step_s = option("step-ps", 250) * 1e-12;
  const double step_run_s = option("step-us", 10) * 1e-6;
  const double seeds = option("seeds", 8);
  const double start_ppm = option("start-ppm", 0);
  if (std::fabs(start_ppm) > 1e4) throw Usage("--start-ppm must lie within 1%");
  if (!(step_s != 0)) throw Usage("--step-ps must not be zero");
  if (!(step_run_s >= 2e-6)) throw Usage("--step-us must be at least 2");
  if (seeds < 1 || seeds != std::floor(seeds)) throw Usage("--seeds must be a whole number of at least 1");
  const bool cold = !flags["no-cold-start"];
  const bool from_en = values.count("startup") > 0;
  if (from_en != (values.count("startup-tail") > 0)) throw Usage("--startup and --startup-tail go together");
  if (from_en && !cold) throw Usage("--startup is for the cold start, which --no-cold-start leaves out");
  if ((cold || flags["verilated"]) && !girmodel::Loop::rtl_available())
    throw girmodel::Error("this girmodel was built without the Verilated ctrl, so the cold start cannot run");

  // The cold start searches every band; a step or a transfer needs the lock band's curve alone.
  const girmodel::Inputs inputs{girmodel::read_params(values["params"]), girmodel::read_bands(values["bands"], cold),
                                girmodel::read_charge(values["charge"])};
  const auto& p = inputs.params;
  if (!inputs.bands.has(p.band_lock))
    throw girmodel::Error(values["bands"] + " has no curve for the lock band " + std::to_string(p.band_lock));
  Figures figures;

  // the inputs against each other
  const double vint_lock = inputs.bands.solve(p.band_lock, p.fref_hz * p.divide_ratio);
  const double kvi_curve = inputs.bands.slope(p.band_lock, vint_lock);
  const double kvi_ratio = kvi_curve / p.kvi_hz_per_v;
  const double prop_gain = inputs.charge.prop_slope() / p.ip_a;
  const double int_gain = inputs.charge.integral_slope() / p.ii_a;
  figures.add("model_vint_lock_v", vint_lock);
  figures.add("kvi_curve_mhz_per_v", kvi_curve * 1e-6);
  figures.add("kvi_curve_ratio", kvi_ratio);
  figures.add("charge_gain_prop", prop_gain);
  figures.add("charge_gain_int", int_gain);
  if (!(kvi_ratio > 0.5 && kvi_ratio < 2))
    throw girmodel::Error("the band curve's slope at the lock point (" + std::to_string(kvi_curve * 1e-6) +
                          " MHz/V) disagrees with kvi_hz_per_v by more than a factor of 2");
  if (!(prop_gain > 0.3 && prop_gain < 3 && int_gain > 0.3 && int_gain < 3))
    throw girmodel::Error("the pump charge against phase error is not near Ip and Ii (gains " + std::to_string(prop_gain) +
                          ", " + std::to_string(int_gain) + "): wrong units or a swapped sign");

  // linear loop, with the static pump currents and then with the table's charge gains
  const auto linear = girmodel::linear_loop(p);
  figures.add("linear_fc_mhz", linear.fc_hz * 1e-6);
  figures.add("linear_fz_mhz", linear.fz_hz * 1e-6);
  figures.add("linear_fp_mhz", linear.fp_hz * 1e-6);
  figures.add("linear_unity_mhz", linear.unity_hz * 1e-6);
  figures.add("linear_phase_margin_deg", linear.phase_margin_deg);
  figures.add("linear_bandwidth_mhz", linear.bandwidth_hz * 1e-6);
  figures.add("linear_peaking_db", linear.peaking_db);
  auto charged = p;
  charged.ip_a *= prop_gain;
  charged.ii_a *= int_gain;
  const auto table = girmodel::linear_loop(charged);
  figures.add("linear_table_bandwidth_mhz", table.bandwidth_hz * 1e-6);
  figures.add("linear_table_peaking_db", table.peaking_db);

  // event-driven transfer
  if (!flags["no-transfer"]) {
    const auto transfer = girmodel::closed_loop_transfer(inputs);
    figures.add("bandwidth_mhz", transfer.bandwidth_hz * 1e-6);
    figures.add("peaking_db", transfer.peaking_db);
    if (values.count("transfer-csv")) {
      std::FILE* file = std::fopen(values["transfer-csv"].c_str(), "w");
      if (!file) throw girmodel::Error("cannot write " + values["transfer-csv"]);
      std::fprintf(file, "freq_hz,model_db,linear_db\n");
      for (const auto& [freq, model_db] : transfer.points) {
        const auto g = girmodel::linear_open_loop(p, freq);
        std::fprintf(file, "%.6g,%.4f,%.4f\n", freq, model_db, 20 * std::log10(std::abs(g / (1.0 + g))));
      }
      if (std::fclose(file) != 0) throw girmodel::Error("cannot write " + values["transfer-csv"]);
    }
  }

  // phase step
  const auto step = girmodel::step_response(inputs, step_s, step_run_s, 1e-12, start_ppm);
  figures.add("settle_us", step.settle_s * 1e6);
  figures.add("settle_band_ps", step.band_s * 1e12);
  figures.add("step_final_ps", step.final_s * 1e12);
  // past zero, on the side away from the step
  const double sign = step_s > 0 ? 1 : -1;
  double beyond = 0;
  for (const auto& sample : step.samples) beyond = std::max(beyond, -sign * sample.error);
  figures.add("step_undershoot_ps", beyond * 1e12);
  figures.add("model_step_cpu_s", step.cpu_s);
  if (values.count("step-csv")) girmodel::write_response_csv(values["step-csv"], step.samples);
  if (values.count("compare")) {
    const auto other = girmodel::read_response_csv(values["compare"]);
    std::vector<double> model_ps;
    for (const auto& sample : step.samples) model_ps.push_back(sample.error * 1e12);
    figures.add("step_mismatch_pct", girmodel::largest_difference(model_ps, other) / std::fabs(step_s * 1e12) * 100);
    figures.add("compared_cycles", static_cast<double>(std::min(model_ps.size(), other.size())));
  }

  // cold start through ctrl, worst of the seeds, from en with the startup bench's times
  if (cold) {
    const double horizon = 60e-6;
    double worst = 0, sum = 0;
    int failed = 0;
    girmodel::Startup startup;
    double earliest_pump = INFINITY;
    if (from_en) {
      startup = girmodel::read_startup(values["startup"], values["startup-tail"]);
      const double rtl_wait = girmodel::rtl_bias_cycles(inputs) * 2 / p.fref_hz;
      if (std::fabs(rtl_wait - startup.bias_wait_s) > 1e-9)
        throw girmodel::Error("the startup run's bias wait (" + std::to_string(startup.bias_wait_s * 1e6) +
                              " us) is not the RTL's (" + std::to_string(rtl_wait * 1e6) + " us)");
    }
    for (int seed = 1; seed <= static_cast<int>(seeds); ++seed) {
      double time;
      if (from_en) {
        const auto start = girmodel::cold_start_from_en(inputs, startup, static_cast<std::uint32_t>(seed), horizon);
        time = start.lock_s;
        if (start.pump_on_s >= 0) earliest_pump = std::min(earliest_pump, start.pump_on_s);
      } else {
        time = girmodel::cold_start(inputs, static_cast<std::uint32_t>(seed), horizon);
      }
      if (time < 0) {
        ++failed;
        worst = horizon;
      } else {
        worst = std::max(worst, time);
        sum += time;
      }
    }
    figures.add("lock_time_us", worst * 1e6);
    if (failed < seeds) figures.add("lock_time_mean_us", sum / (seeds - failed) * 1e6);
    figures.add("cold_start_unlocked", failed);
    figures.add("cold_start_from_en", from_en ? 1 : 0);
    if (from_en) {
      figures.add("startup_clock_run_us", startup.clock_run_s * 1e6);
      figures.add("startup_tail_settle_us", startup.tail_settle_s * 1e6);
      figures.add("startup_bias_wait_us", startup.bias_wait_s * 1e6);
      figures.add("startup_pushing_ppm_per_pct", startup.pushing_ppm_per_pct);
      // negative when ctrl starts the pumps before their replica amplifiers settle
      if (std::isfinite(earliest_pump)) figures.add("replica_margin_us", (earliest_pump - startup.replica_settle_s) * 1e6);
    } else {
      std::fprintf(stderr, "girmodel: lock_time_us counts from reset release with a settled VCO, not from en\n");
    }
  }

  // Jitter: each noise source through its own transfer, with the loop as the
  // linear figures above see it, pump gains from the charge table
  if (values.count("noise")) {
    girmodel::LoopParams loop;
    loop.ip = p.ip_a;
    loop.ii = p.ii_a;
    loop.prop_gain = prop_gain;
    loop.int_gain = int_gain;
    loop.rp = p.rp_ohm;
    loop.cprop = p.cprop_f;
    loop.ci = p.ci_f;
    loop.kvp = p.kvp_hz_per_v;
    loop.kvi = p.kvi_hz_per_v;
    loop.divide_ratio = p.divide_ratio;
    loop.fref = p.fref_hz;
    loop.pfd_reset = p.pfd_reset_s;
    // settled gain Ks with a fast gain Kd: Ks (1 + s tau Kd / Ks) / (1 + s tau)
    const double kvi_fast = p.extra_or("kvi_fast_hz_per_v", p.kvi_hz_per_v);
    if (p.int_settle_s > 0 && kvi_fast != p.kvi_hz_per_v) {
      loop.pz_pole_hz = 1 / (2 * 3.14159265358979323846 * p.int_settle_s);
      loop.pz_zero_hz = loop.pz_pole_hz * p.kvi_hz_per_v / kvi_fast;
    }
    const auto estimate = girmodel::estimate_jitter(loop, girmodel::read_noise(values["noise"]));
    for (const auto& part : estimate.parts) figures.add("jitter_" + part.name + "_ps", part.jitter_ps);
    figures.add("jitter_ps", estimate.jitter_ps);
    std::fprintf(stderr,
                 "girmodel: jitter_ps is an estimate from simulated sensitivities and device noise, 10 kHz to 40 MHz,"
                 " without the reference's own noise\n");
  }

  figures.print();
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return run(argc, argv);
  } catch (const Usage& error) {
    std::fprintf(stderr, "girmodel: %s\n%s", error.what(), usage);
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "girmodel: %s\n", error.what());
    return 1;
  }
}
