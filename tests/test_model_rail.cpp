// Loop model at the pumps' compliance limits
#include "inputs.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "test_raw_support.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

namespace {

using check::failures;
using check::report;
using check::near;
const std::string cases = GIRQUAD_CASES;

// Straight band curves of exactly Kvi, placed so that band_lock with vint and
// vprop both at the top of compliance runs at N fref (1 + offset).
girmodel::Inputs at_top(double rp, double cprop, double offset) {
  auto params = girmodel::read_params(cases + "/model_params.txt");
  params.rp_ohm = rp;
  params.cprop_f = cprop;
  const double top = params.fref_hz * params.divide_ratio * (1 + offset) -
                     params.kvp_hz_per_v * (params.compliance_high_v - params.vref_v);
  girmodel::BandCurves bands;
  for (int band = 0; band < 16; ++band)
    for (int k = 0; k < 5; ++k) {
      const double vint = 0.35 + 0.275 * k;
      const double step = std::pow(1.011, params.band_lock - band);
      bands.add(band, vint, top * step + params.kvi_hz_per_v * (vint - params.compliance_high_v));
    }
  bands.finish("bands at the top");
  return {params, bands, girmodel::ChargeTable::ideal(params.ip_a, params.ii_a)};
}

// Times at which the divided clock falls one more cycle behind the reference.
// Each reference edge counts the divided edges up to half a period after it.
std::vector<double> slips(const girmodel::Loop& loop, double period) {
  const auto& ref = loop.ref_edges();
  const auto& div = loop.div_edges();
  std::vector<double> result;
  std::size_t seen = 0;
  long furthest = 0;
  for (std::size_t k = 0; k < ref.size(); ++k) {
    while (seen < div.size() && div[seen] <= ref[k] + period / 2) ++seen;
    const long lag = static_cast<long>(k + 1) - static_cast<long>(seen);
    for (; furthest < lag; ++furthest) result.push_back(ref[k]);
  }
  return result;
}

// Mean time between slips of a loop started with both nodes at the top and
// pumps on, over 60 us after 4 us of start.
double slip_interval(const girmodel::Inputs& inputs, int* count) {
  const auto& p = inputs.params;
  const double period = 1 / p.fref_hz;
  girmodel::Loop loop(p, inputs.bands, inputs.charge);
  loop.set_band(p.band_lock);
  loop.set_hold(false);
  loop.preset_nodes(p.compliance_high_v, p.compliance_high_v);
  loop.start_reference(10e-9);
  loop.align_divider(10e-9 + 0.1 * period);
  loop.set_pump_enable(true);
  loop.run_until(4e-6);
  loop.record_edges(true);
  loop.run_until(64e-6);
  const auto times = slips(loop, period);
  *count = static_cast<int>(times.size());
  if (times.size() < 2) return INFINITY;
  return (times.back() - times.front()) / static_cast<double>(times.size() - 1);
}

void shortfall() {
  // 0.3% short of N fref slips once every 1 / (0.003 fref) at the divided clock
  const double offset = -0.003;
  const double fref = girmodel::read_params(cases + "/model_params.txt").fref_hz;
  const double expected = 1 / (-offset * fref);
  int count = 0;

  // We hold vprop on the limit with 2 MOhm and 10 pF. Up pulses of 8 ps then
  // keep it there and it falls by 0.2 mV between them, so the VCO stays at its
  // top frequency. With the planned 20 kOhm it takes pulses near 0.8 ns, and it
  // falls well off the limit in the first part of every slip.
  const double held = slip_interval(at_top(2e6, 10e-12, offset), &count);
  near("slip interval held at the limit (us)", held * 1e6, expected * 1e6, 0.01 * expected * 1e6);
  report(count >= 25, "slips in 60 us held at the limit", std::to_string(count));

  // the planned filter slips at least as often
  const auto& planned_params = girmodel::read_params(cases + "/model_params.txt");
  const double planned = slip_interval(at_top(planned_params.rp_ohm, planned_params.cprop_f, offset), &count);
  report(planned <= 1.02 * expected, "slip interval at the limit, planned filter (us)",
         std::to_string(planned * 1e6) + " at most " + std::to_string(1.02 * expected * 1e6));

  // with the band 0.3% above target instead, the same start locks
  const double clear = slip_interval(at_top(planned_params.rp_ohm, planned_params.cprop_f, +0.003), &count);
  report(count <= 1, "no slips with the band 0.3% above target",
         std::to_string(count) + " slips, interval " + std::to_string(clear * 1e6) + " us");
}

void inside_compliance() {
  // A loop that never reaches a limit runs exactly as it does with the limits
  // moved out of reach.
  const girmodel::Inputs planned{girmodel::read_params(cases + "/model_params.txt"),
                                 girmodel::read_bands(cases + "/model_bands.csv"),
                                 girmodel::read_charge(cases + "/model_charge.csv")};
  auto open = planned;
  open.params.compliance_low_v = -10;
  open.params.compliance_high_v = 10;
  const auto limited = girmodel::step_response(planned, 250e-12, 4e-6);
  const auto free = girmodel::step_response(open, 250e-12, 4e-6);
  double worst = limited.samples.size() == free.samples.size() ? 0 : INFINITY;
  for (std::size_t k = 0; k < std::min(limited.samples.size(), free.samples.size()); ++k)
    worst = std::max(worst, std::fabs(limited.samples[k].error - free.samples[k].error));
  near("250 ps step inside compliance, limits against none (ps)", worst * 1e12, 0, 1e-9);

  const auto h_limited = girmodel::closed_loop_response(planned, 2.5e6);
  const auto h_free = girmodel::closed_loop_response(open, 2.5e6);
  near("response at 2.5 MHz inside compliance, limits against none", std::abs(h_limited - h_free), 0, 1e-12);
}

}  // namespace

int main() {
  try {
    shortfall();
    inside_compliance();
  } catch (const std::exception& error) {
    report(false, "model run", error.what());
  }
  return check::finish();
}
