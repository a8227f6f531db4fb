// Missed and extra cycles against a reference, on clocks of known faults
#include "cycles.hpp"
#include "test_raw_support.hpp"

using check::Scratch;

namespace {

const std::string cases = GIRQUAD_CASES;
const std::string tool = std::string(GIRQUAD_BIN) + "/girmeas";
const std::string lanes = cases + "/cycles_lanes.txt";
const meas::Window window{0.8e-9, 6e-9};

void library() {
  check::runs("library", [&] {
    const meas::Raw raw = meas::read_raw(lanes);
    const auto& time = raw.get("time");
    const auto reference = meas::difference(raw.get("tp"), raw.get("tn"));
    auto count = [&](const std::string& clock) { return meas::count_cycles(time, reference, 0, raw.get(clock), 0.9, window); };

    const auto clean = count("clean");
    check::report(clean.cycles == 11 && clean.missed == 0 && clean.extra == 0, "clean clock",
                  std::to_string(clean.cycles) + " cycles");
    const auto late = count("late");
    check::report(late.errors() == 0, "clock more than a cycle late", std::to_string(late.errors()));
    const auto skip = count("skip");
    check::report(skip.missed == 1 && skip.extra == 0, "one skipped cycle", std::to_string(skip.missed));
    const auto glitch = count("glitch");
    check::report(glitch.missed == 0 && glitch.extra == 1, "one glitch", std::to_string(glitch.extra));
    const auto early = count("early");
    check::report(early.missed == 0 && early.extra == 1, "glitch ahead of the first judged edge", std::to_string(early.extra));
    const auto bump = count("bump");
    check::report(bump.errors() == 0, "bump under the threshold", std::to_string(bump.errors()));
    const auto half = count("half");
    check::report(half.missed == 6 && half.extra == 0, "clock at half the rate", std::to_string(half.missed));
    const auto dead = count("dead");
    check::report(dead.missed == 11, "clock that never toggles", std::to_string(dead.missed));
  });

  check::throws("window of one cycle", [&] {
    const meas::Raw raw = meas::read_raw(lanes);
    const auto reference = meas::difference(raw.get("tp"), raw.get("tn"));
    meas::count_cycles(raw.get("time"), reference, 0, raw.get("clean"), 0.9, {1e-9, 1.9e-9});
  });
  check::throws("level that is not a number", [&] {
    const meas::Raw raw = meas::read_raw(lanes);
    const auto reference = meas::difference(raw.get("tp"), raw.get("tn"));
    meas::count_cycles(raw.get("time"), reference, 0, raw.get("clean"), NAN, window);
  });
}

void command(const Scratch& scratch) {
  auto run = [&](const std::string& arguments) {
    return check::run_tool("'" + tool + "' " + arguments + " 2> '" + (scratch / "stderr.txt") + "'");
  };
  const std::string reference = " --ref-p 'v(tp)' --ref-n 'v(tn)' --vdd 1.8 --from 0.8n --to 6n";
  auto clocks = [&](const std::string& file, const std::string& list) {
    return run("cycles '" + file + "'" + reference + list);
  };

  const auto quad = clocks(lanes, " --clock 'v(clean)' --clock q --clock 'v(late)' --clock 'v(skip)'");
  check::figure("four clocks, one skipping", quad, "missed_cycles", 1, 0);
  check::figure("four clocks, one skipping", quad, "missed_cycles_skip", 1, 0);
  check::figure("four clocks, one skipping", quad, "missed_cycles_late", 0, 0);
  check::figure("four clocks, one skipping", quad, "cycles", 11, 0);
  check::report(quad.clean && quad.figures.size() == 6, "four clocks print six figures", std::to_string(quad.figures.size()));

  const auto clean = clocks(lanes, " --clock clean --clock q --clock late --clock bump");
  check::figure("four clean clocks", clean, "missed_cycles", 0, 0);

  // unequal counts in both orders
  const auto skips = clocks(lanes, " --clock skip2 --clock glitch");
  check::figure("two skips, then a glitch", skips, "missed_cycles_skip2", 2, 0);
  check::figure("two skips, then a glitch", skips, "missed_cycles_glitch", 1, 0);
  check::figure("two skips, then a glitch", skips, "missed_cycles", 3, 0);
  const auto glitches = clocks(lanes, " --clock glitch --clock skip2");
  check::figure("a glitch, then two skips", glitches, "missed_cycles_skip2", 2, 0);
  check::figure("a glitch, then two skips", glitches, "missed_cycles_glitch", 1, 0);
  check::figure("a glitch, then two skips", glitches, "missed_cycles", 3, 0);
  const auto pair = clocks(lanes, " --clock skip --clock glitch2");
  check::figure("a skip, then two glitches", pair, "missed_cycles_skip", 1, 0);
  check::figure("a skip, then two glitches", pair, "missed_cycles_glitch2", 2, 0);
  const auto swapped = clocks(lanes, " --clock glitch2 --clock skip");
  check::figure("two glitches, then a skip", swapped, "missed_cycles_skip", 1, 0);
  check::figure("two glitches, then a skip", swapped, "missed_cycles_glitch2", 2, 0);

  check::figure("single-ended reference at its midlevel", run("cycles '" + lanes + "' --ref-p tp --clock half --vdd 1.8 --from 0.8n --to 6n"),
                "missed_cycles", 6, 0);
  check::figure("level given", run("cycles '" + lanes + "' --ref-p tp --ref-n tn --clock dead --level 0.9 --from 0.8n --to 6n"),
                "missed_cycles", 11, 0);

  auto refused = [&](const std::string& name, const check::ToolRun& result, int want) {
    check::report(result.status == want && result.out.empty(), name, "exit " + std::to_string(result.status));
  };
  refused("missing raw file", clocks(cases + "/cycles_absent.txt", " --clock clean"), 1);
  refused("truncated raw file", clocks(cases + "/cycles_truncated.txt", " --clock clean"), 1);
  refused("garbled raw file", clocks(cases + "/cycles_garbled.txt", " --clock clean"), 1);
  refused("absent clock", clocks(lanes, " --clock clean --clock 'v(ib)'"), 1);
  refused("window of one cycle", run("cycles '" + lanes + "' --ref-p tp --ref-n tn --clock clean --vdd 1.8 --from 1n --to 1.9n"), 1);
  refused("no clock", clocks(lanes, ""), 2);
  refused("no level", run("cycles '" + lanes + "' --ref-p tp --ref-n tn --clock clean"), 2);
  refused("level and vdd", clocks(lanes, " --clock clean --level 0.9"), 2);
  refused("one clock twice", clocks(lanes, " --clock clean --clock 'v(clean)'"), 2);
}

}  // namespace

int main() {
  if (std::system(("test -x '" + tool + "'").c_str()) != 0) {
    check::report(false, "girmeas built", tool + " is missing");
    return check::finish();
  }
  Scratch scratch("cycles");
  library();
  command(scratch);
  return check::finish();
}
