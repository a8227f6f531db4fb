// Four-phase spacing and duty on synthetic waves of known skew
#include "quad.hpp"
#include "test_raw_support.hpp"

#include <array>
#include <complex>

using check::Scratch;

namespace {

const double period = 400e-12;
const double stop = 12 * period;
const meas::Window window{1.5 * period, 11 * period};
const std::array<std::string, 4> phase_names{"i", "q", "ib", "qb"};

// Square waves with the rising edges at the angles given (degrees) and the duty cycles given (percent).
meas::Raw squares(const std::array<double, 4>& rise_deg, const std::array<double, 4>& duty_pct) {
  std::vector<check::Pwl> waves;
  std::vector<double> corners;
  for (int k = 0; k < 4; ++k) {
    waves.push_back(check::clock(period, 100e-12 + rise_deg[k] / 360 * period, duty_pct[k] / 100, 30e-12, 1.8, 0, stop));
    const auto times = waves.back().times();
    corners.insert(corners.end(), times.begin(), times.end());
  }
  const auto time = check::grid(0, stop, 3e-12, corners);
  std::vector<std::pair<std::string, std::function<double(double)>>> signals;
  for (int k = 0; k < 4; ++k) signals.push_back({"v(" + phase_names[k] + ")", waves[k]});
  return check::sample(time, signals);
}

meas::Quadrature measure(const Scratch& scratch, const std::string& name, const meas::Raw& raw, bool binary,
                         double level = 0.9) {
  const std::string path = scratch / (name + ".raw");
  meas::write_raw(path, raw, binary);
  const meas::Raw read = meas::read_raw(path);
  return meas::quadrature(read.get("time"), read.get("i"), read.get("q"), read.get("ib"), read.get("qb"), level, window);
}

void expect_spacing(const std::string& name, const meas::Quadrature& result, const std::array<double, 4>& rise,
                    const std::array<double, 4>& fall, double tolerance) {
  const std::array<std::string, 4> pairs{"iq", "qib", "ibqb", "qbi"};
  for (int k = 0; k < 4; ++k) {
    check::near(name + " rise " + pairs[k], result.rise[k], rise[k], tolerance);
    check::near(name + " fall " + pairs[k], result.fall[k], fall[k], tolerance);
  }
}

void skew(const Scratch& scratch) {
  check::runs("I early", [&] {
    const auto result = measure(scratch, "i_early", squares({0, 93, 181, 270}, {50, 50, 50, 50}), true);
    expect_spacing("I early", result, {93, 88, 89, 90}, {93, 88, 89, 90}, 0.001);
    check::near("I early worst spacing error", result.spacing_error, 3, 0.001);
    check::near("I early worst rising error", result.rise_error, 3, 0.001);
    check::near("I early worst falling error", result.fall_error, 3, 0.001);
    check::report(result.cycles == 8, "I early whole cycles", std::to_string(result.cycles));
  });
  check::runs("Q early", [&] {
    const auto result = measure(scratch, "q_early", squares({0, 87, 179, 270}, {50, 50, 50, 50}), false);
    expect_spacing("Q early", result, {87, 92, 91, 90}, {87, 92, 91, 90}, 0.001);
    check::near("Q early worst spacing error", result.spacing_error, -3, 0.001);
    check::near("Q early worst rising error", result.rise_error, -3, 0.001);
  });
}

void sines(const Scratch& scratch) {
  // sines lagging by 93, 88, 89 and 90 degrees, read at zero
  const auto time = check::grid(0, stop, period / 200);
  const std::array<double, 4> lag{0, 93, 181, 270};
  std::vector<std::pair<std::string, std::function<double(double)>>> signals;
  for (int k = 0; k < 4; ++k)
    signals.push_back({"v(" + phase_names[k] + ")", [k, &lag](double t) {
                         return 0.3 * std::sin(2 * M_PI * t / period - lag[k] * M_PI / 180);
                       }});
  check::runs("sines", [&] {
    const auto result = measure(scratch, "sines", check::sample(time, signals), true, 0);
    expect_spacing("sines", result, {93, 88, 89, 90}, {93, 88, 89, 90}, 0.05);
    check::near("sines worst spacing error", result.spacing_error, 3, 0.05);
    check::near("sines duty of Q", result.duty[1], 50, 0.05);
  });
}

void duty(const Scratch& scratch) {
  // The larger error comes first in one order and last in the other, with either sign.
  struct Case {
    std::string name;
    std::array<double, 4> duty;
    double worst;
  };
  const std::vector<Case> cases{{"47 on I, 52.5 on Qb", {47, 50, 50, 52.5}, -3},
                                {"52.5 on I, 47 on Qb", {52.5, 50, 50, 47}, -3},
                                {"53 on Q, 47.5 on Ib", {50, 53, 47.5, 50}, 3},
                                {"47.5 on Q, 53 on Ib", {50, 47.5, 53, 50}, 3}};
  bool binary = true;
  for (const auto& test : cases) {
    check::runs(test.name, [&] {
      const auto result = measure(scratch, "duty", squares({0, 90, 180, 270}, test.duty), binary = !binary);
      for (int k = 0; k < 4; ++k) check::near(test.name + " duty " + phase_names[k], result.duty[k], test.duty[k], 0.001);
      check::near(test.name + " worst duty error", result.duty_error, test.worst, 0.001);
      check::near(test.name + " rise iq", result.rise[0], 90, 0.001);
    });
  }
}

void edges_differ(const Scratch& scratch) {
  // Q falls at 272 degrees and Ib at 361, so only the falling spacings move
  check::runs("edges differ", [&] {
    const double duty_q = (272.0 - 90) / 360 * 100, duty_ib = (361.0 - 180) / 360 * 100;
    const auto result = measure(scratch, "edges", squares({0, 90, 180, 270}, {50, duty_q, duty_ib, 50}), true);
    expect_spacing("edges differ", result, {90, 90, 90, 90}, {92, 89, 89, 90}, 0.001);
    check::near("edges differ worst spacing error", result.spacing_error, 2, 0.001);
    check::near("edges differ worst rising error", result.rise_error, 0, 0.001);
    check::near("edges differ worst falling error", result.fall_error, 2, 0.001);
    check::near("edges differ duty of Q", result.duty[1], duty_q, 0.001);
  });
}

void polyphase_known_answer(const Scratch& scratch) {
  // RC-CR filter with omega R C = 1 driven by sin(wt) + h sin(3wt): I is the
  // high-pass output, Q the low-pass one, and Ib, Qb their inverses.
  for (double third : {0.05, -0.05}) {
    auto output = [third](bool high_pass, double t) {
      double sum = 0;
      for (const auto& [order, amplitude] : {std::pair{1, 1.0}, std::pair{3, third}}) {
        const std::complex<double> s(0, order);
        const std::complex<double> gain = high_pass ? s / (1.0 + s) : 1.0 / (1.0 + s);
        sum += amplitude * std::abs(gain) * std::sin(order * 2 * M_PI * t / period + std::arg(gain));
      }
      return sum;
    };
    const auto time = check::grid(0, stop, period / 300);
    const meas::Raw raw = check::sample(time, {{"v(i)", [&](double t) { return output(true, t); }},
                                               {"v(q)", [&](double t) { return output(false, t); }},
                                               {"v(ib)", [&](double t) { return -output(true, t); }},
                                               {"v(qb)", [&](double t) { return -output(false, t); }}});
    const auto result = measure(scratch, "polyphase", raw, third > 0, 0);
    const std::string name = third > 0 ? "polyphase +5% third" : "polyphase -5% third";
    const double want = third > 0 ? -4.82 : 4.29;
    check::near(name + " I to Q rising error", result.rise[0] - 90, want, 0.02);
    check::near(name + " I to Q falling error", result.fall[0] - 90, want, 0.02);
    check::near(name + " Q to Ib rising error", result.rise[1] - 90, -want, 0.02);
  }
}

void worst_pick() {
  check::runs("worst", [] {
    check::report(meas::worst({-3, 2.9}) == -3, "worst of -3, 2.9 is -3");
    check::report(meas::worst({2.9, -3}) == -3, "worst of 2.9, -3 is -3");
    check::report(meas::worst({3, -2.9}) == 3, "worst of 3, -2.9 is 3");
    check::report(meas::worst({-2.9, 3}) == 3, "worst of -2.9, 3 is 3");
  });
  check::throws("worst of nothing", [] { meas::worst({}); });
  check::throws("worst with NaN", [] { meas::worst({1, NAN}); });
}

void faults(const Scratch& scratch) {
  const meas::Raw good = squares({0, 90, 180, 270}, {50, 50, 50, 50});
  const auto& time = good.values[0];

  // Q loses one pulse, then gains a glitch
  meas::Raw missing = good;
  meas::Raw glitch = good;
  for (std::size_t p = 0; p < time.size(); ++p) {
    if (time[p] > 5 * period && time[p] < 6 * period) missing.values[2][p] = 0;
    if (time[p] > 6 * period + 50e-12 && time[p] < 6 * period + 100e-12) glitch.values[2][p] = 1.8;
  }
  check::throws("missing Q pulse", [&] { measure(scratch, "missing", missing, true); });
  check::throws("glitch on Q", [&] { measure(scratch, "glitch", glitch, true); });
  check::throws("window with a single cycle", [&] {
    meas::quadrature(time, good.values[1], good.values[2], good.values[3], good.values[4], 0.9, {2 * period, 3.2 * period});
  });
  check::throws("NaN on Ib", [&] {
    meas::Raw broken = good;
    broken.values[3][200] = NAN;
    meas::quadrature(time, broken.values[1], broken.values[2], broken.values[3], broken.values[4], 0.9, window);
  });
  check::throws("level above the swing", [&] {
    meas::quadrature(time, good.values[1], good.values[2], good.values[3], good.values[4], 2.0, window);
  });
  check::throws("spacing on both edges", [&] {
    meas::spacing(time, good.values[1], good.values[2], 0.9, meas::Slope::both, window);
  });
}


void whole_cycles(const Scratch& scratch) {
  // Sines of 160 mV with a few mV of DC each, over 21.25 cycles as the filter deck once read them.
  // A mean over that window keeps about 1.2 mV of the sine and splits the rising and falling spacings.
  const double cycle = 400e-12;
  const double from = 12e-9, to = from + 21.25 * cycle;
  const auto time = check::grid(0, to + cycle, cycle / 400);
  const std::array<double, 4> lag{0, 90, 180, 270};
  const std::array<double, 4> dc{0.002, -0.0006, 0.0015, 0.001};
  std::vector<std::pair<std::string, std::function<double(double)>>> signals;
  for (int k = 0; k < 4; ++k)
    signals.push_back({"v(" + phase_names[k] + ")", [k, &lag, &dc, cycle](double t) {
                         return 0.16 * std::sin(2 * M_PI * t / cycle - lag[k] * M_PI / 180) + dc[k];
                       }});
  const meas::Raw raw = check::sample(time, signals);
  const meas::Window partial{from, to};

  check::runs("whole-cycle mean", [&] {
    std::array<std::vector<double>, 4> whole, plain;
    for (int k = 0; k < 4; ++k) {
      const auto& wave = raw.get(phase_names[k]);
      const double mean = meas::cycle_mean(raw.get("time"), wave, partial);
      check::near("whole-cycle mean of " + phase_names[k] + " (mV)", mean * 1e3, dc[k] * 1e3, 1e-3);
      double sum = 0;
      std::size_t count = 0;
      for (std::size_t n = 0; n < wave.size(); ++n)
        if (raw.get("time")[n] >= from && raw.get("time")[n] <= to) sum += wave[n], ++count;
      const double window_mean = sum / static_cast<double>(count);
      check::report(std::fabs(window_mean - dc[k]) > 0.5e-3, "the window's own mean of " + phase_names[k] + " is off",
                    std::to_string((window_mean - dc[k]) * 1e3) + " mV");
      for (double value : wave) whole[k].push_back(value - mean), plain[k].push_back(value - window_mean);
    }
    const auto& t = raw.get("time");
    const auto right = meas::quadrature(t, whole[0], whole[1], whole[2], whole[3], 0, partial);
    check::near("spacing about the whole-cycle means (deg)", right.spacing_error, 0, 0.02);
    const auto wrong = meas::quadrature(t, plain[0], plain[1], plain[2], plain[3], 0, partial);
    check::report(std::fabs(wrong.spacing_error) > 0.3, "spacing about the window's means is visibly off",
                  std::to_string(wrong.spacing_error) + " deg");
  });

  check::throws("whole-cycle mean over one and a half cycles", [&] {
    meas::cycle_mean(raw.get("time"), raw.get("i"), meas::Window{from, from + 1.5 * cycle});
  });

  // girmeas reads the same way with --remove-dc cycles, and refuses it beside a level
  const std::string path = scratch / "whole_cycles.raw";
  meas::write_raw(path, raw, true);
  char end[32];
  std::snprintf(end, sizeof end, "%.6e", to);
  const std::string command = std::string(GIRQUAD_BIN) + "/girmeas quad " + path +
                              " --i 'v(i)' --q 'v(q)' --ib 'v(ib)' --qb 'v(qb)' --from 12n --to " + end +
                              " --remove-dc cycles 2>/dev/null";
  check::figure("girmeas --remove-dc cycles", check::run_tool(command), "spacing_error_deg", 0, 0.02);
  check::refused("girmeas --remove-dc beside --level", check::run_tool(command + " --level 0"));
  check::refused("girmeas --remove-dc with another word",
                 check::run_tool(std::string(GIRQUAD_BIN) + "/girmeas quad " + path +
                                 " --i 'v(i)' --q 'v(q)' --ib 'v(ib)' --qb 'v(qb)' --remove-dc window 2>/dev/null"));
}

}  // namespace

int main() {
  Scratch scratch("quad");
  skew(scratch);
  sines(scratch);
  duty(scratch);
  edges_differ(scratch);
  polyphase_known_answer(scratch);
  worst_pick();
  faults(scratch);
  whole_cycles(scratch);
  return check::finish();
}
