// Event-driven loop model against closed forms, and its hooks
#include "inputs.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "test_raw_support.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <functional>
#include <string>

namespace {

using check::failures;
using check::report;
using check::near;
const std::string cases = GIRQUAD_CASES;
constexpr double pi = 3.14159265358979323846;

// Ideal blocks: straight band curves of exactly Kvi, pumps that deliver I times the error.
girmodel::Inputs ideal(double ip, double ii, double cprop) {
  auto params = girmodel::read_params(cases + "/model_params.txt");
  params.ip_a = ip;
  params.ii_a = ii;
  params.cprop_f = cprop;
  params.pfd_reset_s = 100e-12;
  girmodel::BandCurves bands;
  for (int band = 0; band < 16; ++band)
    for (int k = 0; k < 5; ++k) {
      const double vint = 0.35 + 0.275 * k;
      bands.add(band, vint, 2.5e9 * std::pow(1.011, 7 - band) + params.kvi_hz_per_v * (vint - 0.85));
    }
  bands.finish("ideal bands");
  return {params, bands, girmodel::ChargeTable::ideal(ip, ii)};
}

// type II second-order loop: natural frequency and damping from the two paths
struct SecondOrder {
  double wn, zeta;
  explicit SecondOrder(const girmodel::Params& p) {
    const double k1 = p.ip_a * p.rp_ohm * p.kvp_hz_per_v / p.divide_ratio;
    const double k2 = p.ii_a * p.kvi_hz_per_v / (p.ci_f * p.divide_ratio);
    wn = std::sqrt(k2);
    zeta = k1 / (2 * wn);
  }
  double bandwidth_hz() const {
    const double a = 1 + 2 * zeta * zeta;
    return wn * std::sqrt(a + std::sqrt(a * a + 1)) / (2 * pi);
  }
  double magnitude(double w) const {
    const double real = wn * wn - w * w, imag = 2 * zeta * wn * w;
    return std::sqrt((std::pow(wn, 4) + imag * imag) / (real * real + imag * imag));
  }
  double peaking_db() const {
    const double peak = wn * std::sqrt(std::sqrt(1 + 8 * zeta * zeta) - 1) / (2 * zeta);
    return 20 * std::log10(magnitude(peak));
  }
  // phase error after a reference phase step of 1, for zeta < 1
  double error(double t) const {
    const double wd = wn * std::sqrt(1 - zeta * zeta);
    return std::exp(-zeta * wn * t) * (std::cos(wd * t) - zeta / std::sqrt(1 - zeta * zeta) * std::sin(wd * t));
  }
};

void second_order() {
  // zeta 0.71: Ii chosen so that Ii Kvi / (Ci N) = (Ip Rp Kvp / (1.41 N))^2, ripple pole near 800 MHz.
  // The bandwidth sits near fref / 200, where sampling moves it by about 1%.
  const auto inputs = ideal(62.5e-6, 6.51e-6, 0.01e-12);
  const SecondOrder loop(inputs.params);
  near("damping of the test loop", loop.zeta, 0.708, 0.01);
  const auto transfer = girmodel::closed_loop_transfer(inputs);
  near("bandwidth against the closed form (MHz)", transfer.bandwidth_hz * 1e-6, loop.bandwidth_hz() * 1e-6,
       0.03 * loop.bandwidth_hz() * 1e-6);
  near("peaking against the closed form (dB)", transfer.peaking_db, loop.peaking_db(), 0.15);
  const auto linear = girmodel::linear_loop(inputs.params);
  near("linear bandwidth against the closed form (MHz)", linear.bandwidth_hz * 1e-6, loop.bandwidth_hz() * 1e-6, 0.003);

  // step response, every reference cycle within 2% of the step
  const double step = 100e-12;
  const auto response = girmodel::step_response(inputs, step, 8e-6);
  double worst = 0;
  for (const auto& sample : response.samples) worst = std::max(worst, std::fabs(sample.error / step - loop.error(sample.time)));
  near("step response against the closed form (share of the step)", worst, 0, 0.02);
  near("first cycle carries the whole step (ps)", response.samples.front().error * 1e12, 100, 1e-6);
}

void planned_loop() {
  const girmodel::Inputs inputs{girmodel::read_params(cases + "/model_params.txt"),
                                girmodel::read_bands(cases + "/model_bands.csv"),
                                girmodel::read_charge(cases + "/model_charge.csv")};
  const auto linear = girmodel::linear_loop(inputs.params);
  near("planned crossover (MHz)", linear.fc_hz * 1e-6, 250e-6 * 20e3 * 40e6 / 16 / (2 * pi) * 1e-6, 1e-9);
  near("planned zero (kHz)", linear.fz_hz * 1e-3, 25e-6 * 180e6 / (15e-12 * 250e-6 * 20e3 * 40e6) / (2 * pi) * 1e-3, 1e-9);
  near("planned ripple pole (MHz)", linear.fp_hz * 1e-6, 1 / (2 * pi * 20e3 * 0.7e-12) * 1e-6, 1e-9);
  const auto transfer = girmodel::closed_loop_transfer(inputs);
  near("planned bandwidth, model against linear (MHz)", transfer.bandwidth_hz * 1e-6, linear.bandwidth_hz * 1e-6,
       0.04 * linear.bandwidth_hz * 1e-6);
  near("planned peaking, model against linear (dB)", transfer.peaking_db, linear.peaking_db, 0.2);
}

// Unity-gain frequency of the open loop, from the closed loop that the model measures: G = H / (1 - H).
double model_crossover(const girmodel::Inputs& inputs) {
  double low = 0.3e6, high = 20e6;
  for (int k = 0; k < 14; ++k) {
    const double middle = std::sqrt(low * high);
    const auto h = girmodel::closed_loop_response(inputs, middle);
    if (std::abs(h / (1.0 - h)) > 1)
      low = middle;
    else
      high = middle;
  }
  return std::sqrt(low * high);
}

void doubled_pump() {
  // a weak integral path, so that the crossover is Ip Rp Kvp / N
  const auto single = ideal(250e-6, 2.5e-6, 0.05e-12);
  const auto doubled = ideal(500e-6, 2.5e-6, 0.05e-12);
  near("linear crossover doubles with Ip", girmodel::linear_loop(doubled.params).fc_hz / girmodel::linear_loop(single.params).fc_hz,
       2, 1e-12);
  const double one = model_crossover(single), two = model_crossover(doubled);
  near("model crossover at Ip Rp Kvp / N (MHz)", one * 1e-6, girmodel::linear_loop(single.params).fc_hz * 1e-6,
       0.05 * girmodel::linear_loop(single.params).fc_hz * 1e-6);
  near("model crossover doubles with Ip", two / one, 2, 0.08);
}

// Share of the last microsecond's cycles within 10 ps of zero.
double settled_share(const girmodel::Inputs& inputs, double step) {
  girmodel::Loop loop(inputs.params, inputs.bands, inputs.charge);
  girmodel::start_locked(loop, inputs, 10e-9, step, true);
  loop.run_until(5e-6);
  loop.record_edges(true);
  loop.run_until(6e-6);
  const auto samples = girmodel::phase_errors(loop.ref_edges(), loop.div_edges(), 1 / inputs.params.fref_hz);
  const double cycles = 1e-6 * inputs.params.fref_hz;
  return std::count_if(samples.begin(), samples.end(), [](const auto& s) { return std::fabs(s.error) < 10e-12; }) / cycles;
}

void swapped_pumps() {
  auto inputs = ideal(250e-6, 25e-6, 0.7e-12);
  near("right pump sign settles", settled_share(inputs, 50e-12), 1, 0.02);
  inputs.charge = inputs.charge.negated();
  report(settled_share(inputs, 50e-12) < 0.2, "swapped pump sign does not lock");
}

void reference_offset() {
  const auto inputs = ideal(250e-6, 25e-6, 0.7e-12);
  girmodel::Loop loop(inputs.params, inputs.bands, inputs.charge);
  girmodel::start_locked(loop, inputs, 10e-9, 0, true);
  loop.run_until(2e-6);
  const double before = loop.vint();
  loop.set_reference_offset_ppm(500);
  loop.run_until(20e-6);
  // a 500 ppm longer period needs 2.5 GHz less 500 ppm, on a straight 180 MHz/V curve
  near("vint after a 500 ppm slower reference (mV)", (loop.vint() - before) * 1e3,
       -2.5e9 * (1 - 1 / 1.0005) / 180e6 * 1e3, 0.05);
  near("VCO follows the reference (ppm)", (loop.vco_freq() / 2.5e9 - 1) * 1e6, (1 / 1.0005 - 1) * 1e6, 2);
}

void dropout_and_hold() {
  const auto inputs = ideal(250e-6, 25e-6, 0.7e-12);
  girmodel::Loop loop(inputs.params, inputs.bands, inputs.charge);
  girmodel::start_locked(loop, inputs, 10e-9, 0, true);
  loop.run_until(1e-6);
  loop.drop_reference(1e-6, 1.5e-6);
  loop.record_edges(true);
  loop.run_until(1.5e-6);
  report(loop.ref_edges().empty(), "no reference edge inside a dropout");
  // only divided edges reach the PFD, so the pumps pull the VCO down
  report(loop.vco_freq() < 2.5e9 * 0.995, "VCO pulled down during a dropout",
         std::to_string(loop.vco_freq() * 1e-9) + " GHz");

  loop.set_pump_enable(false);
  loop.set_hold(true);
  loop.run_until(2.5e-6);
  near("hold ties vint to vmid (mV)", loop.vint() * 1e3, inputs.params.vmid_v * 1e3, 0.1);
}

// A tail far slower than the loop leaves it on the fast gain, a fast one on the settled gain.
void varactor_tail() {
  auto fast_only = ideal(250e-6, 25e-6, 0.7e-12);
  fast_only.params.kvp_hz_per_v = 20e6;
  auto slow_tail = ideal(250e-6, 25e-6, 0.7e-12);
  slow_tail.params.extra["kvp_fast_hz_per_v"] = 20e6;
  slow_tail.params.prop_settle_s = 1e-3;
  auto quick_tail = slow_tail;
  quick_tail.params.prop_settle_s = 1e-9;
  const auto settled = ideal(250e-6, 25e-6, 0.7e-12);

  const double fast_bw = girmodel::closed_loop_transfer(fast_only).bandwidth_hz;
  const double slow_bw = girmodel::closed_loop_transfer(slow_tail).bandwidth_hz;
  const double quick_bw = girmodel::closed_loop_transfer(quick_tail).bandwidth_hz;
  const double settled_bw = girmodel::closed_loop_transfer(settled).bandwidth_hz;
  near("1 ms tail: bandwidth of the fast gain (MHz)", slow_bw * 1e-6, fast_bw * 1e-6, 0.02 * fast_bw * 1e-6);
  near("1 ns tail: bandwidth of the settled gain (MHz)", quick_bw * 1e-6, settled_bw * 1e-6, 0.02 * settled_bw * 1e-6);
  report(settled_bw > 1.3 * fast_bw, "halving Kvp lowers the bandwidth");
}

// The lock band as three points with the given slopes below and above a corner
// `corner_v` from its 2.5 GHz point, as a coarse band table can give it.
girmodel::Inputs bent(girmodel::Inputs inputs, double below, double above, double corner_v) {
  const auto& p = inputs.params;
  const double lock_v = inputs.bands.solve(p.band_lock, p.fref_hz * p.divide_ratio);
  const double corner = p.fref_hz * p.divide_ratio + below * (corner_v - lock_v);
  girmodel::BandCurves bands;
  for (int band = 0; band < 16; ++band) {
    if (band != p.band_lock) {
      for (double vint : {0.35, 0.625, 0.9, 1.175, 1.45}) bands.add(band, vint, inputs.bands.freq(band, vint));
      continue;
    }
    bands.add(band, 0.35, corner + below * (0.35 - corner_v));
    bands.add(band, corner_v, corner);
    bands.add(band, 1.45, corner + above * (1.45 - corner_v));
  }
  bands.finish("bent bands");
  inputs.bands = bands;
  return inputs;
}

// The loop sees kvi_hz_per_v at the lock point, whatever the band table's slope there.
void lock_gain() {
  const auto straight = ideal(62.5e-6, 6.51e-6, 0.01e-12);
  const double kvi = straight.params.kvi_hz_per_v;
  const double lock_v = straight.bands.solve(straight.params.band_lock, 2.5e9);
  const SecondOrder loop(straight.params);
  auto doubled_params = straight.params;
  doubled_params.kvi_hz_per_v *= 2;
  const SecondOrder doubled(doubled_params);
  report(doubled.bandwidth_hz() > 1.1 * loop.bandwidth_hz(), "doubled Kvi moves the closed form's bandwidth by over 10%");

  // twice the slope, and a corner 0.1 mV above the lock point between half and twice
  const auto steep = bent(straight, 2 * kvi, 2 * kvi, 0.85);
  const auto corner = bent(straight, 0.5 * kvi, 2 * kvi, lock_v + 1e-4);
  near("steep table: bandwidth of Kvi (MHz)", girmodel::closed_loop_transfer(steep).bandwidth_hz * 1e-6,
       loop.bandwidth_hz() * 1e-6, 0.03 * loop.bandwidth_hz() * 1e-6);
  near("corner at the lock point: bandwidth of Kvi (MHz)", girmodel::closed_loop_transfer(corner).bandwidth_hz * 1e-6,
       loop.bandwidth_hz() * 1e-6, 0.03 * loop.bandwidth_hz() * 1e-6);

  // the curves as the loop runs them
  girmodel::Loop model(corner.params, corner.bands, corner.charge);
  const auto& runs = model.bands();
  const int band = corner.params.band_lock;
  near("lock band at its 2.5 GHz point (Hz)", runs.freq(band, lock_v), 2.5e9, 1e-3);
  near("lock band slope below the lock point (MHz/V)", runs.slope(band, lock_v - 0.01) * 1e-6, kvi * 1e-6, 1e-6);
  near("lock band slope above the corner (MHz/V)", runs.slope(band, lock_v + 0.01) * 1e-6, kvi * 1e-6, 1e-6);
  near("lock band at the window's top, as measured (Hz)", runs.freq(band, 1.45), corner.bands.freq(band, 1.45), 1e-3);
  near("solve on the loop's curve (V)", runs.solve(band, 2.5e9 + 1e6), lock_v + 1e6 / kvi, 1e-9);
  near("other band as measured (Hz)", runs.freq(band + 1, lock_v), corner.bands.freq(band + 1, lock_v), 1e-3);

  // A reference 500 ppm slower and faster moves vint by 1.25 MHz / Kvi either way,
  // across the corner and away from it.
  for (double ppm : {500.0, -500.0}) {
    const auto inputs = bent(ideal(250e-6, 25e-6, 0.7e-12), 0.5 * kvi, 2 * kvi, lock_v + 1e-4);
    girmodel::Loop offset(inputs.params, inputs.bands, inputs.charge);
    girmodel::start_locked(offset, inputs, 10e-9, 0, true);
    offset.run_until(2e-6);
    const double before = offset.vint();
    offset.set_reference_offset_ppm(ppm);
    offset.run_until(20e-6);
    near("vint after a " + std::to_string(static_cast<int>(ppm)) + " ppm reference offset, corner at lock (mV)",
         (offset.vint() - before) * 1e3, 2.5e9 * (1 / (1 + ppm * 1e-6) - 1) / kvi * 1e3, 0.05);
  }
}

}  // namespace

int main() {
  try {
    second_order();
    planned_loop();
    doubled_pump();
    swapped_pumps();
    reference_offset();
    dropout_and_hold();
    varactor_tail();
    lock_gain();
  } catch (const std::exception& error) {
    report(false, "model run", error.what());
  }
  return check::finish();
}
