// Logic bench: ctrl's loops closed around the loop model, one line a case
#include "inputs.hpp"
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

namespace gm = girmodel;

namespace {

// register map of ctrl
constexpr int control_address = 0x0;
constexpr int sequence_address = 0x1;
constexpr int status_address = 0x8;
constexpr int count_address = 0x9;
constexpr int lock_address = 0xa;
constexpr int window_address = 0x3;
constexpr int code_address = 0xb;
constexpr std::uint16_t cal_enable = 0x0001;
constexpr std::uint16_t monitor_start = 0x0010;
constexpr std::uint16_t timeout_restart = 0x0080;
constexpr std::uint16_t lock_timeout_flag = 0x0400;

constexpr double us = 1e-6;
constexpr double reset_time = 0.1 * us;
constexpr double cold_start_budget = 15 * us;
constexpr double residual_limit = 0.013;
constexpr double window_time = 64 / 156.25e6;
constexpr double logic_cycle = 2 / 156.25e6;

// SEQUENCE resets to 4 x 4 track windows of lock timeout, 6.55 us
constexpr double lock_timeout_time = 16 * window_time;

// a start that fails once: its own budget, the timeout, and a whole cold start after it
constexpr double recovery_budget = cold_start_budget + lock_timeout_time + cold_start_budget;

struct Corner {
  std::string name;
  gm::Params params;
  gm::BandCurves bands;
  gm::ChargeTable charge;
  std::string bands_text;
  double target() const { return params.fref_hz * params.divide_ratio; }
};

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
  char text[512];
  va_list args;
  va_start(args, pattern);
  std::vsnprintf(text, sizeof text, pattern, args);
  va_end(args);
  return text;
}

// One loop with ctrl inside, released from reset at reset_time
struct Run {
  const Corner& corner;
  gm::Loop loop;

  Run(const Corner& corner, const gm::BandCurves& bands, double divider_phase = 0, double jitter = 0,
      std::uint32_t seed = 1)
      : corner(corner), loop(corner.params, bands, corner.charge) {
    loop.use_rtl(true);
    loop.preset_nodes(corner.params.vref_v, corner.params.vmid_v);
    const double period = 1 / corner.params.fref_hz;
    loop.start_reference(period);
    loop.align_divider(period + corner.params.div_delay_s + divider_phase * period);
    if (jitter > 0) loop.set_sync_jitter(jitter, seed);
    loop.record_edges(true);
    loop.run_until(reset_time);
    loop.release_reset();
  }

  // first time at or after `from` that a flag of the controls is set, if any
  std::optional<double> rise(bool gm::Controls::*flag, double from = 0) const {
    bool state = false;
    for (const auto& [time, controls] : loop.history()) {
      if (time > from && state) return from;
      state = controls.*flag;
      if (state && time >= from) return time;
    }
    if (state) return from;
    return std::nullopt;
  }
  bool ever(bool gm::Controls::*flag, double from, double to) const {
    bool state = false;
    for (const auto& [time, controls] : loop.history()) {
      if (time > to) break;
      state = controls.*flag;
      if (state && time >= from) return true;
    }
    return false;
  }
  bool at_end(bool gm::Controls::*flag) const { return loop.controls().*flag; }
  int band() const { return loop.controls().band; }
  double residual(const gm::BandCurves& bands) const {
    return bands.freq(band(), corner.params.vmid_v) / corner.target() - 1;
  }

  // Times at which the divided edges at the PFD fall one more cycle behind
  // the reference (or ahead of it) than at `from`, for at least 1 us. Each
  // reference edge counts the divided edges up to half a period after it, so
  // a large phase excursion that the loop recovers is not taken for a slip.
  std::vector<double> slips(double from) const {
    const auto& ref = loop.ref_edges();
    const auto& div = loop.div_edges();
    const double half = 0.5 / corner.params.fref_hz;
    std::vector<std::pair<double, long>> lags;
    std::size_t seen = 0;
    for (std::size_t k = 0; k < ref.size(); ++k) {
      while (seen < div.size() && div[seen] <= ref[k] + half) ++seen;
      if (ref[k] >= from) lags.push_back({ref[k], static_cast<long>(k + 1) - static_cast<long>(seen)});
    }
    std::vector<double> result;
    if (lags.empty()) return result;
    const long base = lags.front().second;
    long furthest = 0;
    for (std::size_t k = 0; k < lags.size(); ++k) {
      const long away = std::labs(lags[k].second - base);
      if (away <= furthest) continue;
      bool holds = true;
      for (std::size_t j = k; j < lags.size() && lags[j].first < lags[k].first + 1 * us; ++j)
        if (std::labs(lags[j].second - base) < away) holds = false;
      if (!holds) continue;
      for (long level = furthest + 1; level <= away; ++level) result.push_back(lags[k].first);
      furthest = away;
    }
    return result;
  }
};

double since_reset(double time) { return (time - reset_time) / us; }

// The whole band set scaled so that `band` at vmid sits at target * (1 + offset).
gm::BandCurves placed(const Corner& corner, int band, double offset) {
  const double now = corner.bands.freq(band, corner.params.vmid_v);
  return corner.bands.scaled(corner.target() * (1 + offset) / now);
}

// The band set scaled so that `band` with vint and vprop at the top of their
// compliance sits at target * (1 + offset).
gm::BandCurves placed_at_top(const Corner& corner, int band, double offset) {
  const auto& p = corner.params;
  const double top = corner.bands.freq(band, p.compliance_high_v);
  const double prop = p.kvp_hz_per_v * (p.compliance_high_v - p.vref_v);
  return corner.bands.scaled((corner.target() * (1 + offset) - prop) / top);
}

// The bands up to `band` scaled together so that `band` with vint and vprop at
// the bottom of their compliance sits `margin` above target, and the slower
// bands so that `band` + 1 at the top sits `margin` below it. Neither band can
// then reach the target, and the gap lies in the middle of the range.
gm::BandCurves split_at(const Corner& corner, int band, double margin) {
  const auto& p = corner.params;
  const auto& bands = corner.bands;
  const double low_prop = p.kvp_hz_per_v * (p.compliance_low_v - p.vref_v);
  const double high_prop = p.kvp_hz_per_v * (p.compliance_high_v - p.vref_v);
  const double fast_scale = (corner.target() * (1 + margin) - low_prop) / bands.freq(band, p.compliance_low_v);
  const double slow_scale = (corner.target() * (1 - margin) - high_prop) / bands.freq(band + 1, p.compliance_high_v);

  std::istringstream input(corner.bands_text);
  std::string line, output;
  std::getline(input, line);
  output = line + "\n";
  while (std::getline(input, line)) {
    if (line.empty()) continue;
    int code = 0;
    double vint = 0, freq = 0;
    if (std::sscanf(line.c_str(), "%d,%lf,%lf", &code, &vint, &freq) != 3) throw gm::Error("bad band line " + line);
    output += format("%d,%.6f,%.1f\n", code, vint, freq * (code <= band ? fast_scale : slow_scale));
  }
  return gm::parse_bands(output, "split bands");
}

struct Outcome {
  bool pass;
  std::string note;
};

std::string when(const std::optional<double>& time) {
  return time ? format("%.2f", since_reset(*time)) : std::string("never");
}

struct Bench {
  std::vector<Corner> corners;
  int cases = 0;
  int failures = 0;

  void report(const std::string& name, const Outcome& outcome) {
    ++cases;
    if (!outcome.pass) ++failures;
    std::printf("case %s: %s, %s\n", name.c_str(), outcome.pass ? "pass" : "FAIL", outcome.note.c_str());
    std::fflush(stdout);
  }

  const Corner& corner(const std::string& name) const {
    for (const auto& c : corners)
      if (c.name == name) return c;
    throw gm::Error("no inputs for corner " + name);
  }

  // search band for the edge cases: one with room on both sides
  int middle_band(const Corner& c) const { return std::clamp(c.params.band_lock, 1, 13); }

  // cold start: locked inside the budget, no cal_fail, no lol, residual inside the search's limit
  Outcome cold_start(const Corner& c, double jitter = 0, double hold_for = 10 * us) {
    Run run(c, c.bands, 0, jitter, 7);
    run.loop.run_until(reset_time + cold_start_budget + hold_for);
    const auto locked = run.rise(&gm::Controls::locked);
    const auto done = run.rise(&gm::Controls::cal_done);
    const bool lol = run.ever(&gm::Controls::lol, 0, run.loop.time());
    const bool fail = run.ever(&gm::Controls::cal_fail, 0, run.loop.time());
    const double residual = run.residual(c.bands);
    const bool pass = locked && *locked - reset_time <= cold_start_budget && done && !lol && !fail &&
                      std::fabs(residual) <= residual_limit && run.at_end(&gm::Controls::locked);
    return {pass, format("band %d, residual %+.2f%%, cal_done at %.2f us, locked at %s us, lol %s, cal_fail %s",
                         run.band(), residual * 100, done ? since_reset(*done) : -1,
                         locked ? format("%.2f", since_reset(*locked)).c_str() : "never", lol ? "yes" : "no",
                         fail ? "yes" : "no")};
  }

  // a band edge above target, over the sixteen divider start phases
  Outcome band_edge(const Corner& c, double offset) {
    const int band = middle_band(c);
    const auto bands = placed(c, band, offset);
    double worst = 0;
    int failing = 0;
    std::string finals;
    for (int phase = 0; phase < 16; ++phase) {
      Run run(c, bands, phase / 16.0);
      run.loop.run_until(reset_time + 9.5 * us);
      const bool done = run.at_end(&gm::Controls::cal_done);
      const bool fail = run.at_end(&gm::Controls::cal_fail);
      const double residual = run.residual(bands);
      if (std::fabs(residual) > std::fabs(worst)) worst = residual;
      if (!done || fail || std::fabs(residual) > residual_limit) ++failing;
      finals += (phase ? " " : "") + std::to_string(run.band());
    }
    return {failing == 0, format("band %d at %+.2f%%, final bands %s, worst residual %+.2f%%, %d of 16 outside",
                                 band, offset * 100, finals.c_str(), worst * 100, failing)};
  }

  // an end of the range: the search ends there and locks, or sets cal_fail
  Outcome range_end(const Corner& c, int band, double offset, bool expect_fail) {
    const auto bands = placed(c, band, offset);
    Run run(c, bands);
    run.loop.run_until(reset_time + cold_start_budget + 5 * us);
    const auto locked = run.rise(&gm::Controls::locked);
    const bool done = run.at_end(&gm::Controls::cal_done);
    const bool fail = run.ever(&gm::Controls::cal_fail, 0, run.loop.time());
    const bool lol = run.ever(&gm::Controls::lol, 0, run.loop.time());
    bool pass = done && run.band() == band && fail == expect_fail;
    if (!expect_fail) pass = pass && locked && *locked - reset_time <= cold_start_budget && !lol;
    return {pass, format("band %d at %+.2f%%, final band %d, count %d, cal_fail %s, locked at %s us, lol %s", band,
                         offset * 100, run.band(), run.loop.read_register(count_address) & 0x3ff,
                         fail ? "yes" : "no",
                         locked ? format("%.2f", since_reset(*locked)).c_str() : "never", lol ? "yes" : "no")};
  }

  // calibration that cannot succeed: band 0 ends 0.3% short with both ports at the top
  Outcome shortfall(const Corner& c) {
    const auto bands = placed_at_top(c, 0, -0.003);
    Run run(c, bands);
    run.loop.run_until(reset_time + 40 * us);
    const bool fail = run.ever(&gm::Controls::cal_fail, 0, run.loop.time());
    const auto locked = run.rise(&gm::Controls::locked);
    const auto lol = run.rise(&gm::Controls::lol);
    std::string slip_note = "no lock";
    bool caught = !locked;
    if (locked) {
      const auto slips = run.slips(*locked);
      // lol must come with the second slip after lock, one window and the synchroniser later at most
      const double deadline = slips.size() >= 2 ? slips[1] + 2 * window_time : INFINITY;
      caught = lol && *lol <= deadline && slips.size() >= 2;
      slip_note = format("locked at %.2f us, %zu slips after it (second at %s us), lol at %s us",
                         since_reset(*locked), slips.size(),
                         slips.size() >= 2 ? format("%.2f", since_reset(slips[1])).c_str() : "none",
                         lol ? format("%.2f", since_reset(*lol)).c_str() : "never");
    }
    return {fail && caught && run.band() == 0,
            format("final band %d, cal_fail %s, %s, vint %.3f V and vprop %.3f V at the end", run.band(),
                   fail ? "yes" : "no", slip_note.c_str(), run.loop.vint(), run.loop.vprop())};
  }

  // a slip every 2 us after lock, judged on the slips seen at the PFD
  Outcome slow_slip(const Corner& c) {
    Run run(c, c.bands);
    run.loop.run_until(reset_time + cold_start_budget);
    const auto locked = run.rise(&gm::Controls::locked);
    if (!locked) return {false, "never locked before the slips"};
    const double first = run.loop.time() + 1 * us;
    for (int k = 0; k < 6; ++k) {
      run.loop.run_until(first + k * 2 * us);
      run.loop.slip(1);
    }
    run.loop.run_until(first + 12 * us);
    const auto slips = run.slips(first - 0.5 * us);
    // The reference sum may have been read one count off, so two slips can
    // read as one: lol is due by the third slip.
    if (slips.size() < 3) return {false, format("only %zu slips reached the PFD", slips.size())};
    const bool early = run.ever(&gm::Controls::lol, 0, slips[0]);
    const auto lol = run.rise(&gm::Controls::lol, slips[0]);
    const bool pass = !early && lol && *lol <= slips[2] + 2 * window_time;
    return {pass, format("locked at %.2f us, %zu slips at the PFD from %.2f us, 2 us apart, lol at %s us",
                         since_reset(*locked), slips.size(), since_reset(slips[0]),
                         lol ? format("%.2f", since_reset(*lol)).c_str() : "never")};
  }

  // reference gone for 1 us after lock
  Outcome dropout(const Corner& c) {
    Run run(c, c.bands);
    run.loop.run_until(reset_time + cold_start_budget);
    const auto locked = run.rise(&gm::Controls::locked);
    if (!locked) return {false, "never locked before the dropout"};
    const double from = run.loop.time() + 1 * us, to = from + 1 * us;
    run.loop.drop_reference(from, to);
    run.loop.run_until(to + 4 * us);
    const bool early = run.ever(&gm::Controls::lol, 0, from);
    const auto lol = run.rise(&gm::Controls::lol, from);
    const bool pass = !early && lol && *lol <= to + 2 * us;
    return {pass, format("dropout %.2f to %.2f us, lol at %s us", since_reset(from), since_reset(to),
                         lol ? format("%.2f", since_reset(*lol)).c_str() : "never")};
  }

  // A start upset once, with the timeout restart set. It must end in one of
  // three ways within the budget:
  //   restart: the search ends out of reach, the lock timeout runs it again and the loop locks
  //   cal_fail: cal_fail is set at cal_done and stays, and the loop locks there with no timeout
  //   unharmed: the search ends within cal_reach anyway, with no cal_fail, and locks in the cold-start budget
  Outcome recovery(const Corner& c, const gm::BandCurves& bands,
                   const std::function<std::string(Run&)>& upset) {
    Run run(c, bands);
    run.loop.run_for(0.1 * us);
    run.loop.write_register(control_address, cal_enable | timeout_restart);
    const std::string what = upset(run);
    while (!run.at_end(&gm::Controls::cal_done) && run.loop.time() < reset_time + cold_start_budget)
      run.loop.run_for(0.1 * us);
    const auto done = run.rise(&gm::Controls::cal_done);
    if (!done) return {false, what + ", the first search never finished"};
    run.loop.run_for(0.1 * us);
    const int first_band = run.band();
    const int first_count = run.loop.read_register(count_address) & 0x3ff;
    const bool first_fail = run.at_end(&gm::Controls::cal_fail);
    const int reach = (run.loop.read_register(sequence_address) >> 8) & 0xf;

    run.loop.run_until(reset_time + recovery_budget + 2 * us);
    const auto again = run.rise(&gm::Controls::hold, *done);
    const auto first_lock = run.rise(&gm::Controls::locked, *done);
    const bool flagged = run.loop.read_register(status_address) & lock_timeout_flag;
    const bool lol = run.ever(&gm::Controls::lol, 0, run.loop.time());
    const bool locked = run.at_end(&gm::Controls::locked);
    const bool fail = run.at_end(&gm::Controls::cal_fail);
    const double residual = run.residual(bands);
    const std::string start = format("%s, first search band %d count %d cal_fail %s at %.2f us", what.c_str(),
                                     first_band, first_count, first_fail ? "yes" : "no", since_reset(*done));

    if (again) {
      const auto relocked = run.rise(&gm::Controls::locked, *again);
      const bool pass = (!first_lock || *first_lock > *again) && *again - *done <= lock_timeout_time + window_time &&
                        flagged && relocked && *relocked - reset_time <= recovery_budget && locked && !fail && !lol &&
                        std::fabs(residual) <= residual_limit;
      return {pass, format("%s, ending restart: timeout and search again at %s us, locked at %s us on band %d "
                           "(residual %+.2f%%), timeout flag %s, lol %s, took %s us",
                           start.c_str(), when(again).c_str(), when(relocked).c_str(), run.band(), residual * 100,
                           flagged ? "yes" : "no", lol ? "yes" : "no", when(relocked).c_str())};
    }
    const bool settled = first_lock && locked && !flagged && !lol;
    if (first_fail) {
      const bool pass = settled && fail && *done - reset_time <= cold_start_budget;
      return {pass, format("%s, ending cal_fail: no timeout, locked at %s us on band %d (residual %+.2f%%, vint "
                           "%.3f V), cal_fail %s at the end, lol %s, took %.2f us",
                           start.c_str(), when(first_lock).c_str(), run.band(), residual * 100, run.loop.vint(),
                           fail ? "yes" : "no", lol ? "yes" : "no", since_reset(*done))};
    }
    const bool pass = settled && !fail && *first_lock - reset_time <= cold_start_budget &&
                      std::abs(first_count - 256) <= reach;
    return {pass, format("%s, ending unharmed: no timeout, locked at %s us on band %d (residual %+.2f%%), "
                         "cal_fail %s at the end, lol %s, took %s us",
                         start.c_str(), when(first_lock).c_str(), run.band(), residual * 100, fail ? "yes" : "no",
                         lol ? "yes" : "no", when(first_lock).c_str())};
  }

  // The divided clock held by dropping its edges from the first trial's band
  // step to the second trial's result wait, as a VCO whose tail has not come up.
  Outcome stopped_clock(const Corner& c, const gm::BandCurves& bands) {
    return recovery(c, bands, [&](Run& run) {
      while (!(run.band() == 8 && run.at_end(&gm::Controls::hold))) run.loop.run_for(logic_cycle);
      const double from = run.loop.time();
      // both trials and 30 cycles of the second's result wait, at the first trial's rate
      const double stop = (2 * (16 + 64) + 64 + 1 + 30) * logic_cycle;
      const double rate = run.loop.vco_freq() / c.params.divide_ratio;
      run.loop.slip(static_cast<int>(std::lround(stop * rate)));
      run.loop.run_for(stop);
      return format("divided clock stopped from %.2f us for %.2f us", since_reset(from), stop / us);
    });
  }

  // The second trial's count moved across the target by dropping or adding
  // divided edges inside its window, so that its bit is decided the wrong way.
  Outcome corrupted_count(const Corner& c) {
    return recovery(c, c.bands, [&](Run& run) {
      while (!(run.band() == 8 && run.at_end(&gm::Controls::hold))) run.loop.run_for(logic_cycle);
      while (run.band() == 8) run.loop.run_for(logic_cycle);
      const int band = run.band();
      run.loop.run_for((16 + 8) * logic_cycle);
      const double error = c.bands.freq(band, c.params.vmid_v) / c.target() - 1;
      const int away = static_cast<int>(std::ceil(std::fabs(error) * 128)) + 8;
      const int moved = error >= 0 ? away : -away;
      run.loop.slip(moved);
      return format("trial 2 on band %d (%+.2f%%) counted %+d", band, error * 100, -moved);
    });
  }

  // bands on either side of the target both out of reach: cal_fail at
  // cal_done, then the lock timeout, with no restart
  Outcome interior_gap(const Corner& c) {
    const int band = middle_band(c);
    const double margin = 0.01;
    const auto bands = split_at(c, band, margin);
    Run run(c, bands);
    run.loop.run_until(reset_time + cold_start_budget + lock_timeout_time + 2 * us);
    const auto done = run.rise(&gm::Controls::cal_done);
    const auto fail = run.rise(&gm::Controls::cal_fail);
    const bool locked = run.ever(&gm::Controls::locked, 0, run.loop.time());
    const bool flagged = run.loop.read_register(status_address) & lock_timeout_flag;
    const bool held = run.ever(&gm::Controls::hold, *done + 0.1 * us, run.loop.time());
    const double residual = run.residual(bands);
    const bool pass = done && fail && *fail == *done && *fail - reset_time <= cold_start_budget && !locked &&
                      flagged && !held && (run.band() == band || run.band() == band + 1) &&
                      run.at_end(&gm::Controls::cal_fail);
    return {pass, format("bands %d and %d %.1f%% out of reach, final band %d (residual %+.2f%%), count %d, cal_fail at "
                         "%s us, locked %s, timeout flag %s, took %s us",
                         band, band + 1, margin * 100, run.band(), residual * 100,
                         run.loop.read_register(count_address) & 0x3ff, when(fail).c_str(), locked ? "yes" : "no",
                         flagged ? "yes" : "no", when(fail).c_str())};
  }

  // with lol_restart set, a dropout restarts the search and the loop locks again
  Outcome restart(const Corner& c) {
    Run run(c, c.bands);
    run.loop.run_until(reset_time + cold_start_budget);
    if (!run.rise(&gm::Controls::locked)) return {false, "never locked before the dropout"};
    run.loop.write_register(control_address, cal_enable | 0x0002);
    const double from = run.loop.time() + 1 * us, to = from + 1 * us;
    run.loop.drop_reference(from, to);
    run.loop.run_until(to + cold_start_budget);
    const auto lol = run.rise(&gm::Controls::lol, from);
    const auto search = lol ? run.rise(&gm::Controls::hold, *lol) : std::nullopt;
    const auto relocked = search ? run.rise(&gm::Controls::locked, *search) : std::nullopt;
    const bool pass = lol && search && relocked && *relocked - *lol <= cold_start_budget &&
                      run.at_end(&gm::Controls::lol) && run.at_end(&gm::Controls::cal_done) &&
                      !run.at_end(&gm::Controls::cal_fail);
    return {pass, format("dropout %.2f to %.2f us, lol at %s us, search again at %s us, locked again at %s us, "
                         "band %d",
                         since_reset(from), since_reset(to), when(lol).c_str(), when(search).c_str(),
                         when(relocked).c_str(), run.band())};
  }

  // +-1 count of synchroniser jitter at every boundary, cold start and 1 ms of lock
  Outcome jitter(const Corner& c) {
    Run run(c, c.bands, 0, 0.5e-9, 20261220);
    run.loop.run_until(reset_time + cold_start_budget);
    const auto locked = run.rise(&gm::Controls::locked);
    if (!locked) return {false, "never locked within the cold-start budget"};
    // the window counts read back show the jitter acting
    int low = 64, high = 64;
    const double end = *locked + 1000 * us;
    while (run.loop.time() < end) {
      run.loop.run_for(10 * us);
      const int count = run.loop.read_register(lock_address) >> 8;
      low = std::min(low, count);
      high = std::max(high, count);
    }
    const bool lol = run.ever(&gm::Controls::lol, 0, run.loop.time());
    const bool pass = *locked - reset_time <= cold_start_budget && !lol && run.at_end(&gm::Controls::locked) &&
                      low == 63 && high == 65;
    return {pass, format("locked at %.2f us, 1 ms held, window counts read %d to %d, lol %s",
                         since_reset(*locked), low, high, lol ? "yes" : "no")};
  }

  // a 3% fall of the band set after lock, beyond what the integral path can follow
  Outcome drift(const Corner& c) {
    Run run(c, c.bands);
    run.loop.run_until(reset_time + cold_start_budget);
    const auto locked = run.rise(&gm::Controls::locked);
    if (!locked) return {false, "never locked before the drift"};
    const int band = run.band();
    // from the curves as they are to 3% below target with both ports at the top, over 20 us
    const auto last = placed_at_top(c, band, -0.03);
    const double final_scale = last.freq(band, c.params.vmid_v) / c.bands.freq(band, c.params.vmid_v);
    const double start = run.loop.time();
    const int steps = 100;
    double out_of_reach = INFINITY;
    std::optional<double> flagged;
    for (int k = 1; k <= steps; ++k) {
      const double scale = 1 + (final_scale - 1) * k / steps;
      const auto bands = c.bands.scaled(scale);
      run.loop.set_bands(bands);
      if (!std::isfinite(out_of_reach) && bands.freq(band, c.params.compliance_high_v) < c.target())
        out_of_reach = run.loop.time();
      run.loop.run_for(0.2 * us);
      if (!flagged && (run.loop.read_register(status_address) & 0x100)) flagged = run.loop.time();
    }
    run.loop.run_for(2 * us);
    if (!flagged && (run.loop.read_register(status_address) & 0x100)) flagged = run.loop.time();
    const auto lol = run.rise(&gm::Controls::lol, start);
    std::optional<double> first = lol;
    if (flagged && (!first || *flagged < *first)) first = flagged;
    const bool pass = first && *first >= out_of_reach;
    return {pass, format("band %d, vint runs out of reach at %.2f us, lol at %s us, frequency flag at %s us, "
                         "vint %.3f V and vprop %.3f V at the end",
                         band, since_reset(out_of_reach), lol ? format("%.2f", since_reset(*lol)).c_str() : "never",
                         flagged ? format("%.2f", since_reset(*flagged)).c_str() : "never", run.loop.vint(),
                         run.loop.vprop())};
  }

  // monitor search on known skews, with the comparator's offset cancelled by swap
  Outcome monitor(const Corner& c) {
    Run run(c, c.bands);
    run.loop.run_until(reset_time + 1 * us);
    const double vdd = 1.8;
    const double step = vdd / 180;
    const double offset = 0.0027;
    // spacing error in degrees, then the duty of I, Q, Ib and Qb in percent
    std::vector<std::vector<double>> passes = {{+6.2, 50.0, 51.1, 48.1, 52.4}, {-4.7, 49.4, 50.6, 53.3, 46.2}};
    auto level = [&](int channel, double value) {
      return channel == 0 ? vdd / 2 - value * step : vdd * value / 100;
    };
    auto threshold = [&](int code) { return (73.5 + code) * step; };
    auto search = [&](double input) {
      int code = 0;
      for (int k = 31; k >= 1; --k)
        if (input > threshold(k)) {
          code = k;
          break;
        }
      return code;
    };
    int wrong = 0;
    std::string note;
    for (const auto& values : passes) {
      run.loop.set_comparator([&](int dac, bool swap, int channel) {
        if (channel < 0 || channel > 4) return false;
        const double input = level(channel, values[channel]);
        return swap ? threshold(dac) - input + offset > 0 : input - threshold(dac) + offset > 0;
      });
      run.loop.write_register(control_address, cal_enable | monitor_start);
      for (int wait = 0; wait < 100 && !(run.loop.read_register(status_address) & 0x200); ++wait)
        run.loop.run_for(1 * us);
      const int status = run.loop.read_register(status_address);
      if (!(status & 0x200)) return {false, "monitor never finished"};
      for (int channel = 0; channel < 5; ++channel) {
        const int value = run.loop.read_register(code_address + channel);
        const int input_low = search(level(channel, values[channel]) + offset);
        const int input_high = search(level(channel, values[channel]) - offset);
        const int sum = input_low + input_high;
        const bool flag = sum < 26 || sum > 38;
        const bool got_flag = (status >> (11 + channel)) & 1;
        if ((value & 0x1f) != input_low || ((value >> 5) & 0x1f) != input_high || (value >> 10) != sum ||
            got_flag != flag)
          ++wrong;
        note += format("%s%d:%d%s", note.empty() ? "" : " ", channel, value >> 10, got_flag ? "!" : "");
      }
    }
    return {wrong == 0, format("sums and flags (!) by channel over two passes %s, %d wrong", note.c_str(), wrong)};
  }

  // reset values and read-back of every register
  Outcome registers(const Corner& c) {
    Run run(c, c.bands);
    run.loop.run_until(reset_time + 0.2 * us);
    const std::vector<std::pair<int, int>> resets = {
        {0x0, 0x0001}, {0x1, 0x466b}, {0x2, 0x04fc}, {0x3, 0x261a}, {0x4, 0x261a}, {0x5, 0x261a}, {0x6, 0x261a},
        {0x7, 0x261a}};
    int wrong = 0;
    for (const auto& [address, value] : resets)
      if (run.loop.read_register(address) != value) ++wrong;
    const std::vector<std::pair<int, int>> writes = {{0x1, 0x0528}, {0x2, 0x03fd}, {0x3, 0x2a15}, {0x7, 0x3f00}};
    for (const auto& [address, value] : writes) {
      run.loop.write_register(address, value);
      if (run.loop.read_register(address) != value) ++wrong;
    }
    // band override
    run.loop.write_register(control_address, cal_enable | 0x0040 | (5 << 8));
    run.loop.run_for(0.1 * us);
    if (run.band() != 5) ++wrong;
    run.loop.write_register(control_address, cal_enable);
    return {wrong == 0, format("%d of %zu registers wrong", wrong, resets.size() + writes.size() + 1)};
  }
};

Corner load(const std::string& folder, const std::string& name) {
  const std::string base = folder + "/" + name + "/";
  std::ifstream file(base + "bands.csv");
  std::stringstream text;
  text << file.rdbuf();
  return {name, gm::read_params(base + "params.txt"), gm::read_bands(base + "bands.csv"),
          gm::read_charge(base + "charge.csv"), text.str()};
}

}  // namespace

int main(int argc, char** argv) {
  std::string folder;
  for (int k = 1; k < argc; ++k) {
    const std::string option = argv[k];
    if (option == "--cases" && k + 1 < argc)
      folder = argv[++k];
    else {
      std::fprintf(stderr, "usage: logic_bench --cases FOLDER (with tt, ss and ff inside)\n");
      return 2;
    }
  }
  if (folder.empty()) {
    std::fprintf(stderr, "usage: logic_bench --cases FOLDER\n");
    return 2;
  }
  if (!gm::Loop::rtl_available()) {
    std::fprintf(stderr, "logic_bench: the model library was built without the Verilated ctrl\n");
    return 1;
  }

  try {
    Bench bench;
    for (const char* name : {"tt", "ss", "ff"}) bench.corners.push_back(load(folder, name));
    const auto& tt = bench.corner("tt");

    // cold start
    for (const auto& c : bench.corners) bench.report("cold_start_" + c.name, bench.cold_start(c));

    // search residual against a band edge above target
    for (double offset : {0.004, 0.0075, 0.018})
      bench.report(format("band_edge_%+.2f", offset * 100), bench.band_edge(tt, offset));

    // ends of the range
    bench.report("band0_-0.4", bench.range_end(tt, 0, -0.004, false));
    bench.report("band0_-3", bench.range_end(tt, 0, -0.03, true));
    bench.report("band15_+0.4", bench.range_end(tt, 15, +0.004, false));
    bench.report("shortfall_0.3", bench.shortfall(tt));

    // loss of lock
    bench.report("slow_slip", bench.slow_slip(tt));
    bench.report("dropout", bench.dropout(tt));
    bench.report("lol_restart", bench.restart(tt));
    bench.report("drift_3pct", bench.drift(tt));
    bench.report("sync_jitter_1ms", bench.jitter(tt));

    // recovery from a start that goes wrong
    for (const auto& c : bench.corners) bench.report("stopped_clock_" + c.name, bench.stopped_clock(c, c.bands));
    bench.report("stopped_clock_band12", bench.stopped_clock(tt, placed(tt, 12, 0.004)));
    for (const auto& c : bench.corners) bench.report("corrupted_count_" + c.name, bench.corrupted_count(c));
    for (const auto& c : bench.corners) bench.report("interior_gap_" + c.name, bench.interior_gap(c));

    // monitor and registers
    bench.report("monitor", bench.monitor(tt));
    bench.report("registers", bench.registers(tt));

    std::printf("cases = %d\nfailures = %d\n", bench.cases, bench.failures);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "logic_bench: %s\n", error.what());
    return 1;
  }
  return 0;
}
