// girmodel as the model bench runs it
#include "test_raw_support.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

namespace {

using check::failures;
using check::report;
using check::near;
const std::string cases = GIRQUAD_CASES;
const std::string bin = GIRQUAD_BIN;

struct Run {
  int status;
  std::map<std::string, double> figures;
  std::string errors;
};

Run girmodel(const std::string& arguments) {
  const std::string out = "girmodel_test.out", err = "girmodel_test.err";
  const std::string command = bin + "/girmodel " + arguments + " > " + out + " 2> " + err;
  Run run;
  run.status = std::system(command.c_str());
  std::ifstream lines(out);
  std::string name, equals;
  double value;
  while (lines >> name >> equals >> value) run.figures[name] = value;
  std::ifstream errors(err);
  std::getline(errors, run.errors);
  std::remove(out.c_str());
  std::remove(err.c_str());
  return run;
}

std::string inputs(const std::string& params = "model_params.txt", const std::string& bands = "model_bands.csv",
                   const std::string& charge = "model_charge.csv") {
  return "--params " + cases + "/" + params + " --bands " + cases + "/" + bands + " --charge " + cases + "/" + charge;
}

double figure(const Run& run, const std::string& name) {
  const auto found = run.figures.find(name);
  return found == run.figures.end() ? NAN : found->second;
}

void planned() {
  const Run run = girmodel(inputs() + " --step-csv girmodel_step.csv --seeds 2");
  report(run.status == 0, "planned loop runs", run.errors);
  near("bandwidth beside the linear loop (MHz)", figure(run, "bandwidth_mhz"), figure(run, "linear_bandwidth_mhz"), 0.1);
  near("peaking beside the linear loop (dB)", figure(run, "peaking_db"), figure(run, "linear_peaking_db"), 0.2);
  report(figure(run, "lock_time_us") > 2 && figure(run, "lock_time_us") < 15, "cold start within 15 us",
         std::to_string(figure(run, "lock_time_us")));
  report(figure(run, "settle_us") > 0.3 && figure(run, "settle_us") < 8, "settling time",
         std::to_string(figure(run, "settle_us")));
  report(run.figures.count("model_step_cpu_s") == 1, "step run's CPU time printed");

  // the model against its own response, then against one cycle moved by 10% of the step
  std::ifstream file("girmodel_step.csv");
  std::stringstream text;
  text << file.rdbuf();
  std::string csv = text.str();
  std::ofstream("girmodel_same.csv") << csv;
  const Run same = girmodel(inputs() + " --no-cold-start --no-transfer --compare girmodel_same.csv");
  near("mismatch against itself (%)", figure(same, "step_mismatch_pct"), 0, 1e-3);

  std::istringstream rows(csv);
  std::string line, moved;
  for (int row = 0; std::getline(rows, line); ++row) {
    if (row == 40) {
      const auto comma = line.find(',');
      char value[64];
      std::snprintf(value, sizeof value, "%.6f", std::stod(line.substr(comma + 1)) - 25.0);
      line = line.substr(0, comma + 1) + value;
    }
    moved += line + "\n";
  }
  std::ofstream("girmodel_moved.csv") << moved;
  const Run shifted = girmodel(inputs() + " --no-cold-start --no-transfer --compare girmodel_moved.csv");
  near("one cycle 25 ps off a 250 ps step (%)", figure(shifted, "step_mismatch_pct"), 10, 1e-3);

  std::ofstream("girmodel_cut.csv") << csv.substr(0, csv.size() / 2 - 3);
  const Run cut = girmodel(inputs() + " --no-cold-start --no-transfer --compare girmodel_cut.csv");
  report(cut.status != 0 && cut.figures.count("step_mismatch_pct") == 0, "truncated transistor response fails", cut.errors);
  for (const char* name : {"girmodel_step.csv", "girmodel_same.csv", "girmodel_moved.csv", "girmodel_cut.csv"})
    std::remove(name);
}

// A linear charge table and a lock band straight at the lock point make the loop linear, so a
// lagging reference gives the leading step's response with its sign turned round.
void lagging() {
  const std::string quick = " --no-cold-start --no-transfer";
  const Run lead = girmodel(inputs() + quick + " --step-ps 250 --step-csv girmodel_lead.csv");
  const Run lag = girmodel(inputs() + quick + " --step-ps -250 --step-csv girmodel_lag.csv");
  report(lag.status == 0, "a lagging reference runs", lag.errors);
  near("final error, lead against lag (ps)", figure(lag, "step_final_ps"), -figure(lead, "step_final_ps"), 0.05);
  near("settling time, lead against lag (us)", figure(lag, "settle_us"), figure(lead, "settle_us"), 0.05);
  near("undershoot, lead against lag (ps)", figure(lag, "step_undershoot_ps"), figure(lead, "step_undershoot_ps"), 0.25);
  report(figure(lag, "step_undershoot_ps") < 0.5 * 250, "undershoot counted away from the lagging step",
         std::to_string(figure(lag, "step_undershoot_ps")));

  // every cycle, and the first one at -250 ps
  std::ifstream lead_file("girmodel_lead.csv"), lag_file("girmodel_lag.csv");
  std::string lead_line, lag_line;
  std::getline(lead_file, lead_line);
  std::getline(lag_file, lag_line);
  double worst = 0, first = NAN;
  int cycles = 0;
  while (std::getline(lead_file, lead_line) && std::getline(lag_file, lag_line)) {
    const double leading = std::stod(lead_line.substr(lead_line.find(',') + 1));
    const double lagging = std::stod(lag_line.substr(lag_line.find(',') + 1));
    if (cycles == 0) first = lagging;
    worst = std::max(worst, std::fabs(leading + lagging));
    ++cycles;
  }
  report(cycles > 256, "both step responses written", std::to_string(cycles) + " cycles");
  near("first cycle of the lagging step (ps)", first, -250, 1);
  report(worst < 2.5, "lagging response mirrors the leading one within 1% of the step", std::to_string(worst) + " ps");

  // the comparison judges against the step's size, whatever its sign
  const Run same = girmodel(inputs() + quick + " --step-ps -250 --compare girmodel_lag.csv");
  near("lagging step against itself (%)", figure(same, "step_mismatch_pct"), 0, 1e-3);
  const Run swapped = girmodel(inputs() + quick + " --step-ps -250 --compare girmodel_lead.csv");
  near("lagging step against the leading one (%)", figure(swapped, "step_mismatch_pct"), 200, 2);

  const Run zero = girmodel(inputs() + quick + " --step-ps 0");
  report(zero.status != 0 && zero.figures.empty(), "refuses a zero step", zero.errors);
  for (const char* name : {"girmodel_lead.csv", "girmodel_lag.csv"}) std::remove(name);
}

// The start that the cold start used is a figure of its own.
void starts() {
  const std::string quick = " --no-transfer --seeds 2";
  const std::string startup = " --startup " + cases + "/startup_figures.txt --startup-tail " + cases + "/startup_tail.csv";
  const Run settled = girmodel(inputs() + quick);
  near("settled start flagged", figure(settled, "cold_start_from_en"), 0, 0);
  const Run from_en = girmodel(inputs() + quick + startup);
  report(from_en.status == 0, "cold start from en runs", from_en.errors);
  near("start from en flagged", figure(from_en, "cold_start_from_en"), 1, 0);
  near("clock_run passed through (us)", figure(from_en, "startup_clock_run_us"), 0.4, 1e-9);
  report(figure(from_en, "lock_time_us") > figure(settled, "lock_time_us") - 1 && figure(from_en, "lock_time_us") < 60,
         "lock time from en", std::to_string(figure(from_en, "lock_time_us")) + " us against " +
                                  std::to_string(figure(settled, "lock_time_us")) + " us settled");
  report(from_en.figures.count("replica_margin_us") == 1, "replica margin printed");

  const Run wait = girmodel(inputs() + quick + " --startup " + cases + "/startup_figures_wait.txt --startup-tail " + cases +
                            "/startup_tail.csv");
  report(wait.status != 0 && wait.figures.empty(), "refuses a bias wait that is not the RTL's", wait.errors);
  const Run alone = girmodel(inputs() + quick + " --startup " + cases + "/startup_figures.txt");
  report(alone.status != 0 && alone.figures.empty(), "refuses --startup without its tail", alone.errors);
  const Run garbled = girmodel(inputs() + quick + " --startup " + cases + "/startup_figures.txt --startup-tail " + cases +
                               "/startup_tail_garbled.csv");
  report(garbled.status != 0 && garbled.figures.empty(), "refuses a garbled tail", garbled.errors);
}

void refusals() {
  const std::string quick = " --no-cold-start --no-transfer";
  for (const char* params : {"model_params_missing.txt", "model_params_garbled.txt", "model_params_truncated.txt"}) {
    const Run run = girmodel(inputs(params) + quick);
    report(run.status != 0 && run.figures.empty(), std::string("refuses ") + params, run.errors);
  }
  for (const char* bands : {"model_bands_truncated.csv", "model_bands_garbled.csv", "model_bands_short.csv"}) {
    const Run run = girmodel(inputs("model_params.txt", bands) + quick);
    report(run.status != 0 && run.figures.empty(), std::string("refuses ") + bands, run.errors);
  }
  for (const char* charge : {"model_charge_truncated.csv", "model_charge_garbled.csv", "model_charge_units.csv"}) {
    const Run run = girmodel(inputs("model_params.txt", "model_bands.csv", charge) + quick);
    report(run.status != 0 && run.figures.empty(), std::string("refuses ") + charge, run.errors);
  }
  const Run noise = girmodel(inputs() + quick + " --noise " + cases + "/noise_garbled.txt");
  report(noise.status != 0 && noise.figures.empty(), "refuses a garbled noise file", noise.errors);
  const Run missing = girmodel("--params " + cases + "/model_params.txt" + quick);
  report(missing.status != 0 && missing.figures.empty(), "refuses a run without band curves", missing.errors);
}

}  // namespace

int main() {
  planned();
  lagging();
  starts();
  refusals();
  return check::finish();
}
