#!/usr/bin/env python3
"""Writes analog/monitor_dac.spice: the monitor's 180-unit string and its two 32-to-1 tap trees."""
from pathlib import Path

UNITS = 180
FIRST_TAP = 73  # code 0 reads tap 73, at 73.5 units
MIRROR_TAP = 106  # and tap 106 on the mirror tree, as far from the top
BITS = 5

# Low-threshold switches, since every tap sits near mid-supply. At ss, 1.71 V and -40 C a standard
# 1/2 um pair conducts about 330 kOhm there and the tree took over 25 ns to settle. Wider gates
# add capacitance that the string's 23 kOhm must charge, which slows the tree at ss and 125 C.
# The kit's low-threshold pfet has a 0.35 um minimum length.
NFET = "sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58"
PFET = "sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58"
UNIT = "sky130_fd_pr__res_high_po w=1.41 l=1"


def main():
    lines = [
        "* monitor_dac: ratiometric 1-degree tap and its mirror about mid-supply, written by tools/monitor_dac_netlist.py",
        ".subckt monitor_dac " + " ".join(f"dac{bit}" for bit in range(BITS)) + " tap tapm vdd vss",
        "",
        "* control inverters",
    ]
    for bit in range(BITS):
        lines.append(f"XMni{bit} dacb{bit} dac{bit} vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58")
        lines.append(f"XMpi{bit} dacb{bit} dac{bit} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")

    lines += [
        "",
        "* string",
        "* The end segments are two units in parallel, so tap k sits at k + 0.5 units and every code's",
        "* threshold lies half a step under its value. The truncating search then rounds.",
        f"* Unit about 510 Ohm ({UNITS} make 92 kOhm, 20 uA, 23 kOhm at mid-string for fast settling)",
        f"XRlow0 t0 vss vss {UNIT}",
        f"XRlow1 t0 vss vss {UNIT}",
    ]
    for k in range(UNITS - 1):
        lines.append(f"XRs{k} t{k + 1} t{k} vss {UNIT}")
    lines.append(f"XRhigh0 vdd t{UNITS - 1} vss {UNIT}")
    lines.append(f"XRhigh1 vdd t{UNITS - 1} vss {UNIT}")

    # tap trees, LSB first
    # The mirror tree picks tap MIRROR_TAP - code, as far below vdd as the tap lies above vss.
    for name, first, step, prefix in (("tap", FIRST_TAP, 1, ""), ("tapm", MIRROR_TAP, -1, "m")):
        nodes = [f"t{first + step * code}" for code in range(2 ** BITS)]
        for bit in range(BITS):
            lines += ["", f"* {name} tree level {bit + 1}, dac{bit}"]
            merged = []
            for pair in range(len(nodes) // 2):
                out = name if len(nodes) == 2 else f"{prefix}l{bit + 1}_{pair}"
                low, high = nodes[2 * pair], nodes[2 * pair + 1]
                lines.append(f"XM{prefix}n{bit}_{pair}a {low} dacb{bit} {out} vss {NFET}")
                lines.append(f"XM{prefix}p{bit}_{pair}a {low} dac{bit} {out} vdd {PFET}")
                lines.append(f"XM{prefix}n{bit}_{pair}b {high} dac{bit} {out} vss {NFET}")
                lines.append(f"XM{prefix}p{bit}_{pair}b {high} dacb{bit} {out} vdd {PFET}")
                merged.append(out)
            nodes = merged

    lines += ["", "Cwtap tap vss 10f  $ wire to the comparator, estimate", "Cwtapm tapm vss 10f", ".ends monitor_dac", ""]
    path = Path(__file__).resolve().parent.parent / "analog" / "monitor_dac.spice"
    path.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
