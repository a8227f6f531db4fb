// Raw files as ngspice itself writes them
#include "edges.hpp"
#include "power.hpp"
#include "raw.hpp"
#include "test_raw_support.hpp"

int main() {
  check::Scratch scratch("raw-ngspice");
  if (!check::run_ngspice("meas_raw_formats.sp", scratch.path())) return check::finish();

  check::runs("binary and ascii", [&] {
    const meas::Raw binary = meas::read_raw(scratch / "meas_formats_binary.raw");
    const meas::Raw ascii = meas::read_raw(scratch / "meas_formats_ascii.raw");
    check::report(binary.names == ascii.names && binary.points() == ascii.points() && binary.points() > 2000,
                  "same vectors and points", std::to_string(binary.points()) + " points");
    double worst = 0;
    for (std::size_t v = 0; v < binary.values.size(); ++v)
      for (std::size_t p = 0; p < binary.points(); ++p)
        worst = std::max(worst, std::fabs(binary.values[v][p] - ascii.values[v][p]) / (std::fabs(binary.values[v][p]) + 1e-12));
    check::report(worst < 1e-12, "ascii matches binary", "worst relative difference " + std::to_string(worst));

    const auto& time = binary.get("time");
    check::near("frequency of v(b) (GHz)", meas::frequency(time, binary.get("b"), 0.9, {2e-9, 10e-9}).hz / 1e9, 1, 1e-5);
    check::near("supply power (mW)", meas::supply_power_mw(time, binary.get("i(vdd)"), 1.8), 3.24, 1e-9);
    check::report(&binary.get("vdd") != &binary.get("i(vdd)"), "vdd and i(vdd) are different vectors");
  });

  const std::string several = scratch / "meas_formats_several.raw";
  check::runs("several plots", [&] {
    const meas::Raw tran = meas::read_raw(several);
    check::report(tran.plot == "Transient Analysis" && tran.points() == meas::read_raw(scratch / "meas_formats_binary.raw").points(),
                  "default is the transient plot");
    const meas::Raw op = meas::read_raw(several, "1");
    check::report(op.plot == "Operating Point" && op.points() == 1, "first plot is the operating point");
    check::near("operating point of v(b)", op.get("b").at(0), 0.9, 1e-9);
  });
  check::throws("ac plot is complex", [&] { meas::read_raw(several, "ac"); });
  return check::finish();
}
