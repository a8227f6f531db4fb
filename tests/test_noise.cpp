// Jitter estimate and impulse sensitivity
#include "noise.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

using namespace girmodel;

namespace {

int failures = 0;
constexpr double pi = 3.14159265358979323846;

void report(bool ok, const std::string& name, const std::string& detail) {
  std::printf("%s %s  %s\n", ok ? "pass" : "FAIL", name.c_str(), detail.c_str());
  if (!ok) ++failures;
}

void near(const std::string& name, double got, double want, double relative) {
  char detail[160];
  std::snprintf(detail, sizeof detail, "got %.6g want %.6g +- %.2g%%", got, want, relative * 100);
  report(std::isfinite(got) && std::fabs(got - want) <= relative * std::fabs(want), name, detail);
}

void throws(const std::string& name, const std::function<void()>& body) {
  try {
    body();
    report(false, name, "no error");
  } catch (const NoiseError& error) {
    report(true, name, error.what());
  } catch (const std::exception& error) {
    report(false, name, std::string("wrong exception: ") + error.what());
  }
}

std::string cases(const std::string& name) { return std::string(GIRQUAD_CASES) + "/" + name; }

Spectrum flat(double value) { return {{1e3, 1e9}, {value, value}}; }

NoiseSources silent() {
  NoiseSources sources;
  for (Spectrum* spectrum : {&sources.vco_bias, &sources.pump_prop_on, &sources.pump_int_on, &sources.filter_prop,
                             &sources.filter_int, &sources.varactor_prop, &sources.varactor_int, &sources.pfd_timing,
                             &sources.divider_timing, &sources.limiter_timing})
    *spectrum = flat(0);
  return sources;
}

double part(const JitterEstimate& estimate, const std::string& name) {
  for (const auto& item : estimate.parts)
    if (item.name == name) return item.jitter_ps;
  return NAN;
}

// first-cut loop: fc about 2 MHz, zero near 200 kHz
LoopParams first_cut() {
  LoopParams loop;
  loop.ip = 100e-6;
  loop.ii = 25e-6;
  loop.rp = 50e3;
  loop.cprop = 0.7e-12;
  loop.ci = 15e-12;
  loop.kvp = 40e6;
  loop.kvi = 180e6;
  loop.divide_ratio = 16;
  loop.fref = 156.25e6;
  loop.pfd_reset = 280e-12;
  return loop;
}

// crossings of an ideal oscillator whose phase jumps by shift(k) at kick k
void oscillator(double period, const std::vector<double>& kicks, const std::function<double(int)>& shift,
                std::vector<double>& rising, std::vector<double>& falling) {
  double advance = 0;
  std::size_t next = 0;
  for (int n = 0; n * period < kicks.back() + 6e-9; ++n) {
    for (int half = 0; half < 2; ++half) {
      const double ideal = n * period + half * period / 2;
      while (next < kicks.size() && kicks[next] < ideal - advance) advance += shift(static_cast<int>(next++)) * period / (2 * pi);
      (half == 0 ? rising : falling).push_back(ideal - advance);
    }
  }
}

}  // namespace

int main() {
  const LoopParams loop = first_cut();

  // white timing floor at the outputs passes unfiltered: sigma^2 = S (f2 - f1)
  {
    NoiseSources sources = silent();
    sources.limiter_timing = flat(1e-35);
    const auto estimate = estimate_jitter(loop, sources);
    const double want = std::sqrt(1e-35 * (40e6 - 1e4)) * 1e12;
    near("white floor integrates to its known jitter", part(estimate, "limiter"), want, 0.002);
    near("a lone source is the whole estimate", estimate.jitter_ps, part(estimate, "limiter"), 1e-12);
  }

  // 1/f^2 VCO noise through an ideal type-II loop: with G = (a s + b) / s^2 the
  // whole integral is pi^2 f2 / a, less f2 / 40 MHz above the band
  {
    LoopParams ideal = loop;
    ideal.cprop = 1e-20;
    NoiseSources sources = silent();
    sources.vco_f2 = 0.5;
    const double a = ideal.ip * ideal.rp * ideal.kvp / ideal.divide_ratio;
    const double variance = sources.vco_f2 * (pi * pi / a - 1 / 40e6);
    const double want = std::sqrt(variance) / (2 * pi * 2.5e9) * 1e12;
    const auto estimate = estimate_jitter(ideal, sources);
    near("VCO 1/f^2 through a type-II loop, closed form", part(estimate, "vco"), want, 0.02);

    // the same noise free-running would be far larger, so the high pass acts
    const double open = std::sqrt(sources.vco_f2 * (1 / 1e4 - 1 / 40e6)) / (2 * pi * 2.5e9) * 1e12;
    report(part(estimate, "vco") < 0.2 * open, "the loop suppresses VCO noise inside its band", "");
  }

  // doubling a source's PSD moves its jitter by sqrt(2)
  {
    NoiseSources sources = silent();
    sources.pump_prop_on = {{1e4, 1e6, 1e8}, {1e-20, 1e-22, 1e-22}};
    sources.pfd_timing = flat(3e-34);
    const auto single = estimate_jitter(loop, sources);
    NoiseSources doubled = sources;
    doubled.pump_prop_on = sources.pump_prop_on.scaled(2);
    const auto twice = estimate_jitter(loop, doubled);
    near("doubled pump PSD moves its jitter by sqrt 2", part(twice, "pump_prop"), std::sqrt(2) * part(single, "pump_prop"),
         1e-9);
    near("the other source stays put", part(twice, "pfd"), part(single, "pfd"), 1e-12);
    near("root sum square of the parts", twice.jitter_ps,
         std::hypot(part(twice, "pump_prop"), part(twice, "pfd")), 1e-9);
  }

  // reference-side noise is low-passed: far above the bandwidth it is gone
  {
    NoiseSources low = silent(), high = silent();
    low.pfd_timing = {{1e4, 1e5, 1e6, 1e9}, {1e-30, 1e-30, 1e-40, 1e-40}};
    high.pfd_timing = {{1e4, 2e7, 3e7, 1e9}, {1e-40, 1e-40, 1e-30, 1e-30}};
    const double in_band = part(estimate_jitter(loop, low), "pfd");
    const double out_band = part(estimate_jitter(loop, high), "pfd");
    report(out_band < 0.1 * in_band, "reference-side noise above the bandwidth is filtered", "");
    // and in band it reaches the output with the divide ratio: 2 pi f0 sigma_t
    near("reference timing in band reaches the output as timing", in_band,
         std::sqrt(1e-30 * (1e5 - 1e4)) * 1e12, 0.1);
  }

  // pump duty: white noise scales with the reset pulse, slow noise with its square
  {
    NoiseSources white = silent();
    white.pump_prop_on = flat(1e-22);
    LoopParams longer = loop;
    longer.pfd_reset = 2 * loop.pfd_reset;
    near("white pump noise follows the duty", part(estimate_jitter(longer, white), "pump_prop"),
         std::sqrt(2) * part(estimate_jitter(loop, white), "pump_prop"), 1e-9);
  }

  // a pole-zero pair shapes its own port's gain, and a pair that cancels does nothing
  {
    NoiseSources sources = silent();
    sources.varactor_prop = flat(1e-16);
    sources.varactor_int = flat(1e-16);
    LoopParams same = loop, slow = loop;
    same.pz_zero_hz = same.pz_pole_hz = 1e5;
    slow.pz_zero_hz = 2e5;
    slow.pz_pole_hz = 1e5;
    const auto plain = estimate_jitter(loop, sources);
    near("a cancelling pair changes nothing", part(estimate_jitter(same, sources), "varactor_int"),
         part(plain, "varactor_int"), 1e-9);
    const auto tail = estimate_jitter(slow, sources);
    report(std::fabs(part(tail, "varactor_int") / part(plain, "varactor_int") - 1) > 0.01,
           "the integral port's pair moves its own source", "");
    LoopParams prop = loop;
    prop.prop_pz_zero_hz = 2e5;
    prop.prop_pz_pole_hz = 1e5;
    report(std::fabs(part(estimate_jitter(prop, sources), "varactor_prop") / part(plain, "varactor_prop") - 1) > 0.01,
           "the proportional port's pair moves its own source", "");
    throws("a pair without its pole fails", [&] {
      LoopParams half = loop;
      half.pz_zero_hz = 1e5;
      estimate_jitter(half, sources);
    });
  }

  // impulse sensitivity: known jumps read back with their sign and phase
  {
    const double period = 400e-12, charge = 50e-15;
    std::vector<double> kicks;
    for (int k = 0; k < 12; ++k) kicks.push_back(4.8e-9 + k * 2.8e-9 + period * (k + 0.5) / 12);
    auto jump = [](int k) { return 0.01 * std::cos(2 * pi * (k + 0.5) / 12); };
    std::vector<double> rising, falling;
    oscillator(period, kicks, jump, rising, falling);
    const auto isf = isf_from_crossings(rising, falling, kicks, charge);
    report(isf.size() == 12, "one sample a kick", std::to_string(isf.size()));
    near("sample at phase pi/12", isf.front().phase, 2 * pi * 0.5 / 12, 1e-6);
    near("its sensitivity", isf.front().rad_per_c, 0.01 * std::cos(2 * pi * 0.5 / 12) / charge, 1e-6);
    near("sample at 23 pi/12 keeps its sign", isf.back().rad_per_c, 0.01 * std::cos(2 * pi * 11.5 / 12) / charge, 1e-6);

    // a retard reads negative
    std::vector<double> late_rising, late_falling;
    oscillator(period, kicks, [](int) { return -0.02; }, late_rising, late_falling);
    near("a retard reads negative", isf_from_crossings(late_rising, late_falling, kicks, charge)[3].rad_per_c,
         -0.02 / charge, 1e-6);

    throws("kicks with no crossings after them fail", [&] {
      std::vector<double> cut(rising.begin(), rising.begin() + 20);
      isf_from_crossings(cut, falling, kicks, charge);
    });
  }

  // VCO phase noise from a flat sensitivity and flat device noise
  {
    std::vector<IsfSample> isf;
    std::vector<BiasPoint> points;
    for (int k = 0; k < 8; ++k) {
      isf.push_back({2 * pi * k / 8, 3e11});
      points.push_back({2 * pi * k / 8, 1e-22, {{"pair", 1e-20}, {"tail", 4e-20}}});
    }
    const auto pn = vco_phase_noise(isf, points, 1e5);
    near("white part: h^2 S / (2 pi)^2", pn.f2, 9e22 * 1e-22 / (4 * pi * pi), 1e-9);
    near("flicker part: each device's (h sqrt S)^2", pn.f3, 9e22 * 5e-20 * 1e5 / (4 * pi * pi), 1e-9);
    near("an excluded device is left out", vco_phase_noise(isf, points, 1e5, {"tail"}).f3,
         9e22 * 1e-20 * 1e5 / (4 * pi * pi), 1e-9);
    near("L(1 MHz) is half of S_phi", pn.pn_dbc(1e6), 10 * std::log10((pn.f2 / 1e12 + pn.f3 / 1e18) / 2), 1e-9);

    // a sensitivity that averages to zero upconverts no flicker
    for (auto& sample : isf) sample.rad_per_c = 3e11 * std::sin(sample.phase);
    report(vco_phase_noise(isf, points, 1e5).f3 < 1e-12 * pn.f3, "a symmetric sensitivity upconverts no flicker", "");
    throws("too few bias points fail", [&] { vco_phase_noise(isf, {points[0], points[1]}, 1e5); });
  }

  // files
  {
    const auto sources = read_noise(cases("noise_sources.txt"));
    const auto params = read_loop_params(cases("noise_params.txt"));
    near("case file: pump spectrum", sources.pump_prop_on.at(1e6), 1e-22, 1e-9);
    near("case file: Kvi", params.kvi, 180e6, 1e-12);
    const auto estimate = estimate_jitter(params, sources);
    report(estimate.jitter_ps > 0 && estimate.table.freq_hz.size() > 100, "case files give an estimate", "");
    throws("missing noise.txt fails", [] { read_noise(cases("noise_absent.txt")); });
    throws("noise.txt without a figure fails", [] { read_noise(cases("noise_missing.txt")); });
    throws("garbled noise.txt fails", [] { read_noise(cases("noise_garbled.txt")); });
    throws("truncated noise.txt fails", [] { read_noise(cases("noise_truncated.txt")); });
    throws("a spectrum of one point fails", [] { read_noise(cases("noise_one_point.txt")); });
    throws("a repeated figure fails", [] { read_noise(cases("noise_repeated.txt")); });
    throws("params without pfd_reset_s fail", [] { read_loop_params(cases("noise_sources.txt")); });
  }

  std::printf("%d failure(s)\n", failures);
  return failures == 0 ? 0 : 1;
}
