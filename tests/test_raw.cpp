// Raw reader: round trips, plot choice, names and broken files
#include "raw.hpp"
#include "test_raw_support.hpp"

using check::Scratch;

namespace {

meas::Raw example() {
  const auto time = check::grid(0, 2e-9, 1e-11);
  return check::sample(time, {{"v(tp)", [](double t) { return std::sin(2 * M_PI * 1e9 * t); }},
                              {"v(vdd)", [](double) { return 1.8; }},
                              {"i(vdd)", [](double t) { return -1e-3 - 1e-4 * t / 2e-9; }}});
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
  const auto at = text.find(from);
  if (at == std::string::npos) {
    check::report(false, "fixture edit", "'" + from + "' not found");
    return text;
  }
  return text.replace(at, from.size(), to);
}

void round_trip(const Scratch& scratch, bool binary) {
  const std::string kind = binary ? "binary" : "ascii";
  const meas::Raw wrote = example();
  const std::string path = scratch / (kind + ".raw");
  meas::write_raw(path, wrote, binary);
  check::runs(kind + " round trip", [&] {
    const meas::Raw got = meas::read_raw(path);
    check::report(got.names == wrote.names && got.points() == wrote.points(), kind + " names and points");
    double worst = 0;
    for (std::size_t v = 0; v < got.values.size(); ++v)
      for (std::size_t p = 0; p < got.points(); ++p)
        worst = std::max(worst, std::fabs(got.values[v][p] - wrote.values[v][p]) / (std::fabs(wrote.values[v][p]) + 1e-30));
    check::report(worst <= (binary ? 0.0 : 1e-14), kind + " values", "worst relative error " + std::to_string(worst));
    check::report(got.plot == "Transient Analysis" && got.title == "synthetic", kind + " title and plot");
  });
}

void names(const Scratch& scratch) {
  const std::string path = scratch / "names.raw";
  meas::write_raw(path, example());
  check::runs("names", [&] {
    const meas::Raw raw = meas::read_raw(path);
    check::report(&raw.get("tp") == &raw.values[1], "bare node finds v(tp)");
    check::report(&raw.get("V(TP)") == &raw.values[1], "case-insensitive");
    check::report(&raw.get("vdd") == &raw.values[2], "vdd finds v(vdd), not i(vdd)");
    check::report(&raw.get("i(vdd)") == &raw.values[3], "i(vdd)");
    check::report(&raw.get("vdd#branch") == &raw.values[3], "vdd#branch finds i(vdd)");
    check::report(raw.has("time") && !raw.has("tq"), "has");
  });
  check::throws("absent vector", [&] { meas::read_raw(path).get("tq"); });

  meas::Raw titled = example();
  titled.title = "spacing at 125 \u00b0C";
  meas::write_raw(scratch / "titled.raw", titled);
  check::runs("title in UTF-8", [&] { check::report(meas::read_raw(scratch / "titled.raw").title == titled.title, "title in UTF-8"); });

  // older ngspice spelling of a branch current
  meas::Raw old = example();
  old.names[3] = "vdd#branch";
  meas::write_raw(scratch / "branch.raw", old);
  check::runs("branch spelling", [&] {
    const meas::Raw raw = meas::read_raw(scratch / "branch.raw");
    check::report(&raw.get("i(vdd)") == &raw.values[3], "i(vdd) finds vdd#branch");
  });
}

void plots(const Scratch& scratch) {
  // operating point, then a complex plot, then two transient plots
  meas::Raw op;
  op.title = "several plots";
  op.plot = "Operating Point";
  op.names = {"v(tp)"};
  op.values = {{0.9}};
  meas::write_raw(scratch / "op.raw", op, true);
  meas::Raw first = example();
  meas::Raw second = example();
  second.values[1][0] = 0.25;
  meas::write_raw(scratch / "tran1.raw", first, true);
  meas::write_raw(scratch / "tran2.raw", second, true);
  const std::string complex =
      "Title: several plots\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
      "\t0\tfrequency\tfrequency grid=3\n\t1\tv(tp)\tvoltage\nValues:\n"
      " 0\t1.0e+06,0.0e+00\n\t1.0e+00,-1.0e-03\n\n 1\t1.0e+07,0.0e+00\n\t9.9e-01,-1.0e-02\n\n";
  const std::string path = scratch / "plots.raw";
  check::spill(path, check::slurp(scratch / "op.raw") + complex + check::slurp(scratch / "tran1.raw") +
                         check::slurp(scratch / "tran2.raw"));

  check::runs("plot choice", [&] {
    check::report(meas::read_raw(path).values[1][0] == first.values[1][0], "default is the first transient plot");
    check::report(meas::read_raw(path, "Operating Point").points() == 1, "by name");
    check::report(meas::read_raw(path, "oper").points() == 1, "by prefix");
    check::report(meas::read_raw(path, "4").values[1][0] == 0.25, "by position");
  });
  check::throws("complex plot refused", [&] { meas::read_raw(path, "ac"); });
  check::throws("absent plot", [&] { meas::read_raw(path, "noise"); });
  check::throws("position past the end", [&] { meas::read_raw(path, "5"); });
  check::throws("no transient plot", [&] { meas::read_raw(scratch / "op.raw"); });
}

void faults(const Scratch& scratch) {
  meas::write_raw(scratch / "good.raw", example(), true);
  meas::write_raw(scratch / "good_ascii.raw", example(), false);
  const std::string binary = check::slurp(scratch / "good.raw");
  const std::string ascii = check::slurp(scratch / "good_ascii.raw");
  const std::size_t points = example().points();

  check::throws("missing file", [&] { meas::read_raw(scratch / "absent.raw"); });
  check::throws("empty file", [&] {
    check::spill(scratch / "empty.raw", "");
    meas::read_raw(scratch / "empty.raw");
  });

  // binary cut inside the data, on and off a point boundary
  check::throws("binary cut mid-point", [&] {
    check::spill(scratch / "cut.raw", binary.substr(0, binary.size() - 13));
    meas::read_raw(scratch / "cut.raw");
  });
  check::throws("binary cut on a point boundary", [&] {
    check::spill(scratch / "cut_point.raw", binary.substr(0, binary.size() - 4 * 8 * 5));
    meas::read_raw(scratch / "cut_point.raw");
  });
  check::throws("binary cut in the header", [&] {
    check::spill(scratch / "cut_header.raw", binary.substr(0, 60));
    meas::read_raw(scratch / "cut_header.raw");
  });

  // ASCII cut inside a number and at a line end
  check::throws("ascii cut mid-number", [&] {
    check::spill(scratch / "cut_number.raw", ascii.substr(0, ascii.size() - 6));
    meas::read_raw(scratch / "cut_number.raw");
  });
  check::throws("ascii cut mid-point", [&] {
    const std::string text = ascii.substr(0, ascii.size() - 2);
    check::spill(scratch / "cut_line.raw", text.substr(0, text.rfind('\n') + 1));
    meas::read_raw(scratch / "cut_line.raw");
  });

  // header promising more points than were written, as after a run that stopped early
  const std::string count = "No. Points: " + std::to_string(points) + "\n";
  const std::string more = "No. Points: " + std::to_string(points + 1) + "\n";
  check::throws("binary with fewer points than its header", [&] {
    check::spill(scratch / "short.raw", replace(binary, count, more));
    meas::read_raw(scratch / "short.raw");
  });
  check::throws("ascii with fewer points than its header", [&] {
    check::spill(scratch / "short_ascii.raw", replace(ascii, count, more));
    meas::read_raw(scratch / "short_ascii.raw");
  });
  check::throws("binary with a point count of 0 ahead of its data, as after a killed run", [&] {
    check::spill(scratch / "killed.raw", replace(binary, count, "No. Points: 0       \n"));
    meas::read_raw(scratch / "killed.raw");
  });
  check::throws("ascii with more points than its header", [&] {
    check::spill(scratch / "long_ascii.raw", replace(ascii, count, "No. Points: " + std::to_string(points - 1) + "\n"));
    meas::read_raw(scratch / "long_ascii.raw");
  });

  // garbled header and numbers
  check::throws("garbled point count", [&] {
    check::spill(scratch / "count.raw", replace(binary, count, "No. Points: 3x\n"));
    meas::read_raw(scratch / "count.raw");
  });
  check::throws("binary junk in the header", [&] {
    std::string text = binary;
    text[text.find("Plotname") + 2] = '\x01';
    check::spill(scratch / "junk.raw", text);
    meas::read_raw(scratch / "junk.raw");
  });
  check::throws("header line without a key", [&] {
    check::spill(scratch / "nokey.raw", replace(binary, "Flags: real\n", "Flags real\n"));
    meas::read_raw(scratch / "nokey.raw");
  });
  check::throws("missing flags", [&] {
    check::spill(scratch / "noflags.raw", replace(binary, "Flags: real\n", ""));
    meas::read_raw(scratch / "noflags.raw");
  });
  check::throws("garbled variable list", [&] {
    check::spill(scratch / "variable.raw", replace(binary, "\t2\tv(vdd)", "\t7\tv(vdd)"));
    meas::read_raw(scratch / "variable.raw");
  });
  check::throws("garbled number", [&] {
    check::spill(scratch / "number.raw", replace(ascii, "\t1.800000000000000e+00", "\t1.8000x0000000000e+00"));
    meas::read_raw(scratch / "number.raw");
  });
  check::throws("garbled point index", [&] {
    check::spill(scratch / "index.raw", replace(ascii, "\n 3\t", "\n 4\t"));
    meas::read_raw(scratch / "index.raw");
  });
  check::throws("no points", [&] {
    check::spill(scratch / "none.raw", replace(binary.substr(0, binary.find("Binary:\n") + 8), count, "No. Points: 0\n"));
    meas::read_raw(scratch / "none.raw");
  });
}

}  // namespace

int main() {
  Scratch scratch("raw");
  round_trip(scratch, true);
  round_trip(scratch, false);
  names(scratch);
  plots(scratch);
  faults(scratch);
  return check::finish();
}
