// benches/lib/flatten_mos.awk on a two-level netlist with known nodes, and on broken ones
#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <string>

namespace {

int failures = 0;

void check(bool ok, const std::string& what) {
  if (!ok) {
    std::printf("FAIL %s\n", what.c_str());
    ++failures;
  }
}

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
  check(run("xtop", "flatten_cells.spice", out) == 0, "a clean netlist was refused");
  const std::string want =
      "xtop.xl1.xn1 v(out) v(in) v(xtop.xl1.mid)\n"
      "xtop.xl1.xp1 v(xtop.xl1.mid) v(out) v(vdd)\n"
      "xtop.xl2.xn1 v(in) v(xtop.inner) v(xtop.xl2.mid)\n"
      "xtop.xl2.xp1 v(xtop.xl2.mid) v(in) v(vdd)\n";
  check(out == want, "device list:\n" + out);

  // a port missing on an instance, and an instance that is not there
  check(run("xtop", "flatten_ports.spice", out) != 0, "an instance short of a port was accepted");
  check(run("xnone", "flatten_cells.spice", out) != 0, "a missing instance was accepted");
  check(run("xtop", "flatten_missing.spice", out) != 0, "a missing netlist was accepted");

  std::printf("%s\n", failures ? "test_flatten_mos: FAILED" : "test_flatten_mos: passed");
  return failures ? 1 : 0;
}
