// benches/lib/flatten_mos.awk on a two-level netlist with known nodes, and on broken ones
#include "test_raw_support.hpp"

#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <string>

namespace {

int run(const std::string& top, const std::string& cells, std::string& out) {
  const std::string cases = GIRQUAD_CASES;
  const std::string command = "awk -v top=" + top + " -f " + std::string(GIRQUAD_SCRIPTS) + "/../benches/lib/flatten_mos.awk " +
                              cases + "/" + cells + " " + cases + "/flatten_deck.sp 2>/dev/null";
  out.clear();
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return -1;
  char buffer[256];
  while (std::fgets(buffer, sizeof buffer, pipe)) out += buffer;
  const int status = pclose(pipe);
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}  // namespace

int main() {
  // The first leaf's ports arrive crossed (a on out, b on in), so a swapped drain and gate or a
  // lost continuation line shows in the text.
  std::string out;
  check::report(run("xtop", "flatten_cells.spice", out) == 0, "clean netlist");
  const std::string want =
      "xtop.xl1.xn1 v(out) v(in) v(xtop.xl1.mid)\n"
      "xtop.xl1.xp1 v(xtop.xl1.mid) v(out) v(vdd)\n"
      "xtop.xl2.xn1 v(in) v(xtop.inner) v(xtop.xl2.mid)\n"
      "xtop.xl2.xp1 v(xtop.xl2.mid) v(in) v(vdd)\n";
  check::report(out == want, "device list:\n" + out);

  // a port missing on an instance, and an instance that is not there
  check::report(run("xtop", "flatten_ports.spice", out) != 0, "instance short of a port refused");
  check::report(run("xnone", "flatten_cells.spice", out) != 0, "missing instance refused");
  check::report(run("xtop", "flatten_missing.spice", out) != 0, "missing netlist refused");

  return check::finish();
}
