// Start-up inputs and the model's cold start from en
#include "inputs.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "test_raw_support.hpp"

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

namespace {

using check::near;
using check::report;
const std::string cases = GIRQUAD_CASES;
constexpr double us = 1e-6;

girmodel::Inputs planned() {
  return {girmodel::read_params(cases + "/model_params.txt"), girmodel::read_bands(cases + "/model_bands.csv"),
          girmodel::read_charge(cases + "/model_charge.csv")};
}

girmodel::Startup known() {
  return girmodel::read_startup(cases + "/startup_figures.txt", cases + "/startup_tail.csv");
}

void refused(const std::string& name, const std::string& figures, const std::string& tail) {
  try {
    girmodel::read_startup(cases + "/" + figures, cases + "/" + tail);
    report(false, name, "no error");
  } catch (const girmodel::Error& error) {
    report(true, name, error.what());
  } catch (const std::exception& error) {
    report(false, name, std::string("wrong exception: ") + error.what());
  }
}

void reading() {
  const auto startup = known();
  near("tail_settle_us (us)", startup.tail_settle_s / us, 1.56, 1e-12);
  near("clock_run_us (us)", startup.clock_run_s / us, 0.4, 1e-12);
  near("replica_settle_us (us)", startup.replica_settle_s / us, 2.0, 1e-12);
  near("bias_wait_us (us)", startup.bias_wait_s / us, 1.3696, 1e-12);
  near("pushing (ppm per %)", startup.pushing_ppm_per_pct, -300, 1e-12);
  report(startup.tail.size() == 61, "every tail row read", std::to_string(startup.tail.size()) + " rows");

  // between rows, on a corner, after the settling, and through the pushing
  near("tail error at 0.55 us", startup.tail_error(0.55 * us), -0.6, 1e-9);
  near("tail error at 0.575 us", startup.tail_error(0.575 * us), -0.56, 1e-9);
  near("tail error at 1.2 us", startup.tail_error(1.2 * us), -0.1, 1e-9);
  near("tail error from the settling on", startup.tail_error(1.56 * us), 0, 0);
  near("frequency error at 0.55 us (ppm)", startup.frequency_error(0.55 * us) * 1e6, 18000, 1e-3);
  near("frequency error at 1.2 us (ppm)", startup.frequency_error(1.2 * us) * 1e6, 3000, 1e-3);

  refused("refuses figures without the pushing", "startup_figures_missing.txt", "startup_tail.csv");
  refused("refuses garbled figures", "startup_figures_garbled.txt", "startup_tail.csv");
  refused("refuses missing figures", "startup_figures_absent.txt", "startup_tail.csv");
  refused("refuses a tail cut inside a line", "startup_figures.txt", "startup_tail_truncated.csv");
  refused("refuses a tail that ends before the settling", "startup_figures.txt", "startup_tail_short.csv");
  refused("refuses a garbled tail", "startup_figures.txt", "startup_tail_garbled.csv");
  refused("refuses a tail with another header", "startup_figures.txt", "startup_tail_header.csv");
  refused("refuses a tail whose time runs backwards", "startup_figures.txt", "startup_tail_backwards.csv");
  refused("refuses a missing tail", "startup_figures.txt", "startup_tail_absent.csv");
}

// Manual loop at the lock point, pumps off: divided edges from `first_edge` on,
// the VCO held until run_from.
std::vector<double> divided_edges(const girmodel::Inputs& inputs, const girmodel::Startup* startup, double run_from,
                                  double until) {
  const auto& p = inputs.params;
  girmodel::Loop loop(p, inputs.bands, inputs.charge);
  const double vint = loop.bands().solve(p.band_lock, p.fref_hz * p.divide_ratio);
  loop.set_band(p.band_lock);
  loop.preset_nodes(p.vref_v, vint);
  loop.start_reference(5e-9);
  loop.align_divider(7.3e-9);
  loop.hold_vco(run_from);
  if (startup) loop.set_frequency_error([startup](double time) { return startup->frequency_error(time); });
  loop.record_edges(true);
  loop.run_until(until);
  return loop.div_edges();
}

void held_vco() {
  const auto inputs = planned();
  const double period = 1 / inputs.params.fref_hz;

  // no edge while held, then the first where the divider left off
  const auto early = divided_edges(inputs, nullptr, 0.4 * us, 3 * us);
  const auto late = divided_edges(inputs, nullptr, 0.6 * us, 3.2 * us);
  report(!early.empty() && early.front() >= 0.4 * us, "no divided edge before clock_run",
         early.empty() ? "none" : std::to_string(early.front() / us) + " us");
  near("first divided edge at clock_run + 7.3 ns (ns)", early.empty() ? NAN : early.front() * 1e9, 407.3, 1e-6);
  bool shifted = early.size() == late.size();
  double worst = 0;
  for (std::size_t k = 0; shifted && k < early.size(); ++k) worst = std::max(worst, std::fabs(late[k] - early[k] - 0.2 * us));
  report(shifted && worst < 1e-15, "0.2 us more of clock_run moves every divided edge by exactly 0.2 us",
         std::to_string(early.size()) + " edges, worst " + std::to_string(worst * 1e15) + " fs");

  // pushed by the tail: +0.3% at 1.2 us, +1.8% at 0.55 us, nominal once settled
  const auto startup = known();
  const auto pushed = divided_edges(inputs, &startup, 0.4 * us, 2 * us);
  auto period_at = [&](double time) -> double {
    for (std::size_t k = 1; k < pushed.size(); ++k)
      if (pushed[k] > time) return pushed[k] - pushed[k - 1];
    return NAN;
  };
  auto middle_error = [&](double time) -> double {
    for (std::size_t k = 1; k < pushed.size(); ++k)
      if (pushed[k] > time) return startup.frequency_error((pushed[k] + pushed[k - 1]) / 2);
    return NAN;
  };
  near("divided period at 0.55 us against the pushing (ppm)", (period / period_at(0.55 * us) - 1) * 1e6,
       middle_error(0.55 * us) * 1e6, 100);
  near("divided period at 1.2 us, 0.3% fast (ppm)", (period / period_at(1.2 * us) - 1) * 1e6, 3000, 40);
  near("divided period after the settling (ppm)", (period / period_at(1.8 * us) - 1) * 1e6, 0, 1e-3);
}

void from_en() {
  const auto inputs = planned();
  auto startup = known();
  near("ctrl's reset bias wait (cycles)", girmodel::rtl_bias_cycles(inputs), 107, 0);

  // the known case, then the clock stopped through the first trials
  const auto start = girmodel::cold_start_from_en(inputs, startup, 1, 60 * us);
  report(start.lock_s > 0 && start.lock_s < 15 * us, "cold start from en locks within 15 us",
         std::to_string(start.lock_s / us) + " us");
  report(start.pump_on_s > startup.bias_wait_s && start.pump_on_s < start.lock_s, "pumps start after the bias wait",
         std::to_string(start.pump_on_s / us) + " us");

  // With no deficit, a VCO that runs before the first trial's window leaves the
  // search's band and so the lock time alone.
  girmodel::Startup clean = startup;
  clean.pushing_ppm_per_pct = 0;
  const auto soon = girmodel::cold_start_from_en(inputs, clean, 1, 60 * us);
  clean.clock_run_s = 0.6 * us;
  const auto later = girmodel::cold_start_from_en(inputs, clean, 1, 60 * us);
  report(soon.lock_s > 0 && later.lock_s > 0 && std::fabs(later.lock_s - soon.lock_s) < 0.2 * us,
         "clock_run inside the first settling wait leaves the lock time",
         std::to_string(soon.lock_s / us) + " and " + std::to_string(later.lock_s / us) + " us");

  // 6 us is inside the last bit's window, after a 1.37 us bias wait and three short trials
  clean.clock_run_s = 6 * us;
  clean.tail_settle_s = 6 * us;
  const auto stopped = girmodel::cold_start_from_en(inputs, clean, 1, 60 * us);
  report(stopped.lock_s < 0 || stopped.lock_s > soon.lock_s + 4 * us,
         "a clock that runs only after the first trials locks late or never",
         std::to_string(stopped.lock_s / us) + " us");
}

}  // namespace

int main() {
  reading();
  held_vco();
  from_en();
  return check::finish();
}
