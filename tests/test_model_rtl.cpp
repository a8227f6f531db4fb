// Loop model with the Verilated ctrl: cold start, registers, monitor comparator, slips
#include "inputs.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "test_raw_support.hpp"

#include <cmath>
#include <cstdio>
#include <string>

namespace {

using check::failures;
using check::report;
const std::string cases = GIRQUAD_CASES;

girmodel::Inputs planned() {
  return {girmodel::read_params(cases + "/model_params.txt"), girmodel::read_bands(cases + "/model_bands.csv"),
          girmodel::read_charge(cases + "/model_charge.csv")};
}

// A loop through reset release, run until locked or the horizon.
struct ColdStart {
  girmodel::Loop loop;
  double released = 0;
  explicit ColdStart(const girmodel::Inputs& inputs, double jitter = 100e-12)
      : loop(inputs.params, inputs.bands, inputs.charge) {
    loop.use_rtl(true);
    loop.set_sync_jitter(jitter, 7);
    loop.preset_nodes(inputs.params.vref_v, inputs.params.vmid_v);
    loop.start_reference(5e-9);
    loop.align_divider(7.3e-9);
    loop.run_for(100e-9);
    loop.release_reset();
    released = loop.time();
  }
  double run_to_lock(double horizon) {
    while (loop.time() < released + horizon) {
      loop.run_for(0.1e-6);
      if (loop.controls().locked) return loop.time() - released;
    }
    return -1;
  }
};

void cold_start() {
  const auto inputs = planned();
  ColdStart start(inputs);
  const double time = start.run_to_lock(30e-6);
  const auto& controls = start.loop.controls();
  report(time > 0 && time < 15e-6, "cold start locks within 15 us", std::to_string(time * 1e6) + " us");
  // band 7 is 0.2% fast at vmid and band 8 0.9% slow
  report(controls.band == 7, "band search keeps band 7", "band " + std::to_string(controls.band));
  report(controls.cal_done && !controls.cal_fail && !controls.hold && controls.pump_en, "calibration done, loop released");
  start.loop.run_for(3e-6);
  report(std::fabs(start.loop.vco_freq() / 2.5e9 - 1) < 1e-6, "VCO at 2.5 GHz after lock",
         std::to_string(start.loop.vco_freq() * 1e-9) + " GHz");

  bool search_held = false;
  for (const auto& [when, seen] : start.loop.history())
    if (when > start.released && seen.hold && !seen.pump_en) search_held = true;
  report(search_held, "band search runs with hold high and the pumps off");

  // a loop whose pumps push the wrong way never reports lock
  auto swapped = inputs;
  swapped.charge = swapped.charge.negated();
  ColdStart wrong(swapped);
  report(wrong.run_to_lock(30e-6) < 0, "swapped pump sign never locks");
  const auto status = wrong.loop.read_register(8);
  report((status & 0x0400) && !wrong.loop.controls().hold, "lock timeout flagged, no search again by default",
         "status " + std::to_string(status));

  // with the timeout restart set, the search runs again 16 track windows after cal_done
  ColdStart again(swapped);
  again.loop.run_for(100e-9);  // past the reset synchroniser
  again.loop.write_register(0, 0x0081);
  again.run_to_lock(30e-6);
  double done = -1, search = -1;
  for (const auto& [when, seen] : again.loop.history()) {
    if (done < 0 && seen.cal_done) done = when;
    if (done >= 0 && search < 0 && seen.hold) search = when;
  }
  const double expected = 16 * 32 * 12.8e-9;
  report(done > 0 && search > done && std::fabs(search - done - expected) < 30e-9,
         "timeout restart searches again 6.55 us after cal_done", std::to_string((search - done) * 1e6) + " us");

  // slips after lock must raise lol
  ColdStart slipped(inputs);
  slipped.run_to_lock(30e-6);
  slipped.loop.run_for(2e-6);
  report(slipped.loop.controls().locked && !slipped.loop.controls().lol, "still locked before the slips");
  slipped.loop.slip(3);
  slipped.loop.run_for(3e-6);
  report(slipped.loop.controls().lol, "three slipped cycles raise lol");
}

void registers_and_monitor() {
  const auto inputs = planned();
  ColdStart start(inputs);
  start.loop.run_for(100e-9);  // past ctrl's reset synchroniser
  start.loop.write_register(1, 0x0340);
  const auto value = start.loop.read_register(1);
  char text[64];
  std::snprintf(text, sizeof text, "read 0x%04x", value);
  report(value == 0x0340, "sequence register reads back what was written", text);

  int calls = 0, swapped = 0;
  start.loop.set_comparator([&](int dac, bool swap, int mon_sel) {
    ++calls;
    if (swap) ++swapped;
    return dac < 16 + mon_sel;
  });
  start.loop.write_register(0, 0x0011);  // calibration on, one monitor pass
  start.loop.run_for(20e-6);
  report(calls > 0 && swapped > 0 && swapped < calls, "comparator called with both swap settings",
         std::to_string(calls) + " calls, " + std::to_string(swapped) + " swapped");
}

}  // namespace

int main() {
  if (!girmodel::Loop::rtl_available()) {
    report(false, "model built with the Verilated ctrl");
  } else {
    try {
      cold_start();
      registers_and_monitor();
    } catch (const std::exception& error) {
      report(false, "model run", error.what());
    }
  }
  return check::finish();
}
