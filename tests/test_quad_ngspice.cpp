// RC-CR polyphase known answer, simulated end to end in ngspice
#include "quad.hpp"
#include "raw.hpp"
#include "test_raw_support.hpp"

int main() {
  check::Scratch scratch("quad-ngspice");
  if (!check::run_ngspice("meas_polyphase_r1.sp", scratch.path())) return check::finish();

  // plot 1 has +5% third harmonic in the drive, plot 2 has -5%
  for (const auto& [plot, want] : {std::pair{"1", -4.82}, std::pair{"2", 4.29}}) {
    const std::string name = std::string("plot ") + plot;
    check::runs(name, [&, plot = plot, want = want] {
      const meas::Raw raw = meas::read_raw(scratch / "meas_polyphase_r1.raw", plot);
      const auto result = meas::quadrature(raw.get("time"), raw.get("i"), raw.get("q"), raw.get("ib"), raw.get("qb"), 0,
                                           {2e-9, 4.8e-9});
      check::near(name + " I to Q rising error (deg)", result.rise[0] - 90, want, 0.3);
      check::near(name + " I to Q falling error (deg)", result.fall[0] - 90, want, 0.3);
      check::near(name + " Ib to Qb rising error (deg)", result.rise[2] - 90, want, 0.3);
      check::near(name + " worst error magnitude (deg)", std::fabs(result.spacing_error), std::fabs(want), 0.3);
      check::near(name + " duty of I (%)", result.duty[0], 50, 0.05);
    });
  }
  return check::finish();
}
