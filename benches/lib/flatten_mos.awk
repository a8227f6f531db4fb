# MOS devices below one instance, flattened to ngspice's hierarchical node names:
# one line a device, "path drain gate source", nodes as raw-file vectors v(...) or 0.
# Arguments: the netlist files holding the subcircuits, then the deck with the instance;
# -v top=NAME names the instance (a line "NAME node ... SUBCKT").

# a node inside the instance at path, through the ports bound at that path
function node_name(node, path) {
  if (node == "0" || node == "gnd") return "0"
  if ((path, node) in bound) return bound[path, node]
  return path == "" ? "v(" node ")" : "v(" path "." node ")"
}

function expand(cell, prefix,    count, k, words, n, first, model, child, ports, p, nodes) {
  count = lines[cell]
  for (k = 1; k <= count; k++) {
    n = split(body[cell, k], words, " ")
    if (words[1] !~ /^x/) continue
    first = n + 1
    for (p = 2; p <= n; p++) if (words[p] ~ /=/) { first = p; break }
    model = words[first - 1]
    if (model ~ /^sky130_fd_pr__[np]fet_/) {
      if (first - 1 < 6) { print "flatten_mos.awk: short MOS line in " cell ": " body[cell, k] > "/dev/stderr"; failed = 1; continue }
      print prefix "." words[1], node_name(words[2], prefix), node_name(words[3], prefix), node_name(words[4], prefix)
      devices++
      continue
    }
    if (!(model in lines)) continue
    ports = split(port_list[model], child, " ")
    if (ports != first - 3) { print "flatten_mos.awk: " words[1] " has " first - 3 " nodes for " ports " ports of " model > "/dev/stderr"; failed = 1; continue }
    for (p = 1; p <= ports; p++) bound[prefix "." words[1], child[p]] = node_name(words[p + 1], prefix)
    expand(model, prefix "." words[1])
  }
}

# continuation lines join the line above
{
  line = tolower($0)
  sub(/[ \t]*\$.*/, "", line)
  if (line ~ /^\+/) { text[FILENAME, count_of[FILENAME]] = text[FILENAME, count_of[FILENAME]] " " substr(line, 2); next }
  count_of[FILENAME]++
  text[FILENAME, count_of[FILENAME]] = line
  if (!(FILENAME in seen)) { seen[FILENAME] = 1; order[++files] = FILENAME }
}

END {
  for (f = 1; f <= files; f++) {
    name = order[f]
    cell = ""
    for (k = 1; k <= count_of[name]; k++) {
      n = split(text[name, k], words, " ")
      if (n == 0) continue
      if (words[1] == ".subckt") {
        cell = words[2]
        ports = ""
        for (p = 3; p <= n && words[p] !~ /=/; p++) ports = ports " " words[p]
        port_list[cell] = ports
        lines[cell] = 0
      } else if (words[1] == ".ends") {
        cell = ""
      } else if (cell != "") {
        body[cell, ++lines[cell]] = text[name, k]
      } else if (words[1] == top) {
        instance = text[name, k]
      }
    }
  }
  if (instance == "") { print "flatten_mos.awk: no instance " top > "/dev/stderr"; exit 1 }
  n = split(instance, words, " ")
  cell = words[n]
  if (!(cell in lines)) { print "flatten_mos.awk: no subcircuit " cell > "/dev/stderr"; exit 1 }
  ports = split(port_list[cell], child, " ")
  if (ports != n - 2) { print "flatten_mos.awk: " top " has " n - 2 " nodes for " ports " ports" > "/dev/stderr"; exit 1 }
  for (p = 1; p <= ports; p++) bound[top, child[p]] = node_name(words[p + 1], "")
  expand(cell, top)
  if (failed || devices == 0) exit 1
}
