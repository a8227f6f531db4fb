// Loop model inputs: params.txt, bands.csv, charge.csv and response CSVs
#include "inputs.hpp"
#include "measure.hpp"
#include "test_raw_support.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <string>

namespace {

using check::failures;
using check::report;
const std::string cases = GIRQUAD_CASES;

void near(const std::string& name, double got, double want, double tolerance) {
  char detail[160];
  std::snprintf(detail, sizeof detail, "got %.9g want %.9g +- %.3g", got, want, tolerance);
  report(std::isfinite(got) && std::fabs(got - want) <= tolerance, name, detail);
}

void refused(const std::string& name, const std::function<void()>& body) {
  try {
    body();
    report(false, name, "accepted");
  } catch (const girmodel::Error& error) {
    report(true, name, error.what());
  } catch (const std::exception& error) {
    report(false, name, std::string("wrong exception: ") + error.what());
  }
}

void good_files() {
  const auto params = girmodel::read_params(cases + "/model_params.txt");
  near("fref", params.fref_hz, 156.25e6, 1);
  report(params.divide_ratio == 16 && params.band_lock == 7, "divide ratio and band");
  near("rp", params.rp_ohm, 20e3, 1e-9);
  near("ci", params.ci_f, 15e-12, 1e-24);

  const auto bands = girmodel::read_bands(cases + "/model_bands.csv");
  // band 7 at vmid is 2.5 GHz x 1.002, with 180 MHz/V of slope at vmid
  near("band 7 at a point", bands.freq(7, 0.79), 2.505e9 + 90e6 * std::tanh(-0.06 / 0.5), 2e3);
  near("band 7 between points", bands.freq(7, 0.85),
       2.505e9 + 90e6 * (std::tanh(-0.12) * 0.05 / 0.11 + std::tanh(0.1) * 0.06 / 0.11), 2);
  const double slope = (bands.freq(7, 0.90) - bands.freq(7, 0.79)) / 0.11;
  near("band 7 slope", bands.slope(7, 0.85), slope, 1);
  near("band 7 slope near 180 MHz/V", bands.slope(7, 0.85), 180e6, 3e6);
  report(bands.freq(0, 0.85) > bands.freq(15, 0.85) * 1.15, "code 0 is the fastest band");
  near("solve returns the vint", bands.freq(7, bands.solve(7, 2.5e9)), 2.5e9, 1);
  near("end segment extended", bands.freq(7, 1.56), bands.freq(7, 1.45) + bands.slope(7, 1.45) * 0.11, 1);

  const auto charge = girmodel::read_charge(cases + "/model_charge.csv");
  near("charge at 100 ps", charge.prop(100e-12), 25e-15, 1e-20);
  near("charge at -35 ps", charge.integral(-35e-12), -35e-12 * 25e-6, 1e-21);
  near("charge past the table", charge.prop(500e-12), 125e-15, 1e-19);
  near("prop slope", charge.prop_slope(), 250e-6, 1e-12);
  near("negated table", charge.negated().integral(100e-12), -2.5e-15, 1e-21);
}

// An unequal table read in both orders of its rows must give the same lookup.
void row_order() {
  const std::string forward =
      "phase_ps,q_prop_c,q_int_c\n-300,-60e-15,-6e-15\n-200,-40e-15,-4e-15\n-100,-20e-15,-2e-15\n-50,-10e-15,-1e-15\n"
      "-20,-4e-15,-0.4e-15\n-10,-2e-15,-0.2e-15\n0,1e-15,0.1e-15\n10,3e-15,0.3e-15\n20,5e-15,0.5e-15\n50,11e-15,1.1e-15\n"
      "100,21e-15,2.1e-15\n200,41e-15,4.1e-15\n300,61e-15,6.1e-15\n";
  std::string reverse = "phase_ps,q_prop_c,q_int_c\n";
  std::vector<std::string> rows;
  std::size_t start = forward.find('\n') + 1;
  while (start < forward.size()) {
    const std::size_t end = forward.find('\n', start);
    rows.push_back(forward.substr(start, end - start + 1));
    start = end + 1;
  }
  for (auto row = rows.rbegin(); row != rows.rend(); ++row) reverse += *row;
  for (const auto& [name, text] : {std::make_pair("forward", forward), std::make_pair("reverse", reverse)}) {
    const auto table = girmodel::parse_charge(text, name);
    near(std::string("offset at zero, ") + name, table.prop(0), 1e-15, 1e-22);
    near(std::string("between rows, ") + name, table.prop(5e-12), 2e-15, 1e-22);
  }
}

void bad_files() {
  for (const char* name : {"model_params_missing.txt", "model_params_garbled.txt", "model_params_truncated.txt",
                           "model_params_noequals.txt"})
    refused(name, [&] { girmodel::read_params(cases + "/" + name); });
  for (const char* name : {"model_bands_truncated.csv", "model_bands_garbled.csv", "model_bands_short.csv",
                           "model_bands_header.csv"})
    refused(name, [&] { girmodel::read_bands(cases + "/" + name); });
  for (const char* name : {"model_charge_truncated.csv", "model_charge_garbled.csv", "model_charge_narrow.csv",
                           "model_charge_units.csv"})
    refused(name, [&] { girmodel::read_charge(cases + "/" + name); });
  refused("missing params file", [] { girmodel::read_params(cases + "/model_nothing.txt"); });
  refused("empty params", [] { girmodel::parse_params("", "empty"); });
  refused("params twice", [] {
    girmodel::parse_params(std::string("fref_hz = 1\n") + "fref_hz = 2\n", "twice");
  });
  refused("bands with text for a band", [] {
    girmodel::parse_bands("band,vint_v,freq_hz\nx,0.5,2.5e9\n", "text band");
  });
  refused("binary data", [] { girmodel::parse_charge(std::string("phase_ps,q_prop_c,q_int_c\n\0\n", 28), "binary"); });
}

void responses() {
  const std::string path = "model_response_test.csv";
  auto spill = [&](const std::string& text) { std::ofstream(path, std::ios::binary) << text; };
  std::string good = "time,error_ps\n";
  for (int k = 0; k < 20; ++k) {
    char line[64];
    std::snprintf(line, sizeof line, "%.6e,%.3f\n", 1e-9 + k * 6.4e-9, 250.0 - 10 * k);
    good += line;
  }
  spill(good);
  const auto errors = girmodel::read_response_csv(path);
  report(errors.size() == 20, "transistor response read", std::to_string(errors.size()) + " cycles");
  near("first error", errors.front(), 250, 1e-9);

  // the largest difference, with the larger gap in either order
  std::vector<double> model(20, 0.0), other(20, 0.0);
  model[3] = 10;
  other[12] = 25;
  near("largest difference", girmodel::largest_difference(model, other), 25, 1e-12);
  near("largest difference, swapped", girmodel::largest_difference(other, model), 25, 1e-12);
  model[12] = -30;
  near("opposite signs add", girmodel::largest_difference(model, other), 55, 1e-12);
  refused("too short to compare", [] { girmodel::largest_difference(std::vector<double>(8), std::vector<double>(20)); });

  spill(good.substr(0, good.size() - 4));
  refused("truncated response", [&] { girmodel::read_response_csv(path); });
  spill("time,error\n" + good.substr(good.find('\n') + 1));
  refused("response header", [&] { girmodel::read_response_csv(path); });
  std::string garbled = good;
  garbled[garbled.find("230")] = 'x';
  spill(garbled);
  refused("garbled response", [&] { girmodel::read_response_csv(path); });
  std::remove(path.c_str());
}


// The lock band alone serves a step or a transfer, never a cold start.
void lock_band_only() {
  std::string text = "band,vint_v,freq_hz\n";
  for (int k = 0; k < 5; ++k) text += "9," + std::to_string(0.2 + 0.3 * k) + "," + std::to_string(2.4e9 + 50e6 * k) + "\n";
  const auto bands = girmodel::parse_bands(text, "lock band", false);
  report(bands.has(9) && !bands.has(8) && !bands.has(0), "lock band alone read");
  near("lock band slope", bands.slope(9, 0.6), 50e6 / 0.3, 1);
  refused("lock band alone for a cold start", [&] { girmodel::parse_bands(text, "lock band"); });
  refused("no band at all", [] { girmodel::parse_bands("band,vint_v,freq_hz\n", "empty", false); });
  refused("lock band with two points", [] {
    girmodel::parse_bands("band,vint_v,freq_hz\n9,0.2,2.4e9\n9,1.1,2.55e9\n", "short", false);
  });
}

// Three points a band, as the VCO bench writes them: two segments that meet at vmid.
void three_points() {
  const std::string rising = "band,vint_v,freq_hz\n9,0.2,2.40e9\n9,0.9,2.47e9\n9,1.6,2.61e9\n";
  const std::string falling = "band,vint_v,freq_hz\n9,1.6,2.61e9\n9,0.9,2.47e9\n9,0.2,2.40e9\n";
  for (const auto& [name, text] : {std::make_pair("rows rising", rising), std::make_pair("rows falling", falling)}) {
    const auto bands = girmodel::parse_bands(text, name, false);
    near(std::string("lower segment, ") + name, bands.freq(9, 0.55), 2.435e9, 1);
    near(std::string("upper segment, ") + name, bands.freq(9, 1.25), 2.54e9, 1);
    near(std::string("upper slope, ") + name, bands.slope(9, 1.0), 200e6, 1e-3);
    near(std::string("lock on the upper segment, ") + name, bands.solve(9, 2.5e9), 1.05, 1e-9);
    near(std::string("below the curve, ") + name, bands.solve(9, 2.39e9), 0.1, 1e-9);
  }
  refused("three points cut inside the last row", [&] {
    girmodel::parse_bands(rising.substr(0, rising.size() - 5), "cut", false);
  });
}

// A band straightened around its lock point keeps its measured points further out.
void anchored_band() {
  const auto bands = girmodel::parse_bands("band,vint_v,freq_hz\n9,0.2,2.40e9\n9,0.9,2.47e9\n9,1.6,2.61e9\n", "three", false);
  const auto lock = bands.anchored(9, 1.05, 150e6);
  near("frequency at the lock point", lock.freq(9, 1.05), 2.5e9, 1e-3);
  near("slope just below the lock point", lock.slope(9, 1.04), 150e6, 1e-3);
  near("slope just above the lock point", lock.slope(9, 1.06), 150e6, 1e-3);
  near("end of the straight part", lock.freq(9, 1.07), 2.503e9, 1e-3);
  near("fading slope above", lock.slope(9, 1.1), 210e6, 1e-3);
  near("fading slope below", lock.slope(9, 0.98), 210e6, 1e-3);
  near("measured segment beyond the fade", lock.slope(9, 0.92), 200e6, 1e-3);
  for (double vint : {0.2, 0.9, 1.17, 1.6}) near("measured frequency at " + std::to_string(vint), lock.freq(9, vint), bands.freq(9, vint), 1e-3);
  near("solve on the straight part", lock.solve(9, 2.5015e9), 1.06, 1e-9);
  near("solve on the fading part", lock.solve(9, lock.freq(9, 1.12)), 1.12, 1e-9);

  // a corner of the table 0.1 mV below the lock point
  const auto corner = bands.anchored(9, 0.9001, 150e6);
  near("corner below: slope under it", corner.slope(9, 0.89), 150e6, 1e-3);
  near("corner below: slope over it", corner.slope(9, 0.91), 150e6, 1e-3);
  near("corner below: frequency at the lock point", corner.freq(9, 0.9001), bands.freq(9, 0.9001), 1e-3);
  refused("no straight part", [&] { bands.anchored(9, 1.05, 150e6, 0); });
}
}  // namespace

int main() {
  good_files();
  row_order();
  bad_files();
  responses();
  lock_band_only();
  three_points();
  anchored_band();
  return check::finish();
}
