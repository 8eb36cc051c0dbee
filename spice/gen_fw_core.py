#!/usr/bin/env python3
"""Types out fw_core.spice, the regular netlist of the drawn core."""
from pathlib import Path

UNIT = "sky130_fd_pr__res_high_po_1p41 l=45"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PAIR_WIDTH, PAIR_LENGTH = 60, 5
PAIR_ROWS = ["ABBA", "BAAB"]


def netlist():
    lines = []

    def segment(name, start, end, reason):
        lines.append(f"x{name} {start} {end} vss {UNIT} ; {reason}")

    def chain(prefix, start, end, count, reason, node):
        nodes = [start] + [f"{node}{index}" for index in range(1, count)] + [end]
        for index in range(count):
            segment(f"{prefix}_{index + 1}", nodes[index], nodes[index + 1], reason)

    # Write the header and the PNP array
    lines += ["* Bandgap core and input pair, typed out by gen_fw_core.py", ".subckt fw_core vtop vtrim d1 d2 tail vss", ""]
    lines.append("* PNP array")
    lines.append(f"xq1 vss vss qa {PNP} ; unit emitter at the array centre")
    lines += [f"xq2_{index + 1} vss vss qb {PNP} ; one of eight, ratio 1:8" for index in range(8)]
    lines += [f"xqd_{index + 1} vss vss vss {PNP} ; dummy ring" for index in range(16)]
    lines.append("")

    # Write both legs with their sense taps
    for leg, bottom in (("a", "qa"), ("b", "rb")):
        lines.append(f"* leg {leg.upper()} upper R2")
        chain(f"r2{leg}", "vtop", f"{leg}m", 17, "unit segment", leg)
        segment(f"r2{leg}_p1", f"{leg}m", f"s{leg}", "half unit, two in parallel")
        segment(f"r2{leg}_p2", f"{leg}m", f"s{leg}", "half unit, two in parallel")
        lines += ["", f"* leg {leg.upper()} sense tap"]
        nodes = [f"s{leg}", f"t{leg}1", f"t{leg}2", f"t{leg}3", bottom]
        for index in range(4):
            for side in "ab":
                segment(f"t{leg}_{index + 1}{side}", nodes[index], nodes[index + 1], "tap, 4 series by 2 parallel")
        lines.append("")

    # Write R1, the divider and the end dummies
    lines.append("* R1")
    chain("r1", "rb", "qb", 2, "unit segment, VT ln 8 across two", "r1m")
    lines += ["", "* output divider"]
    chain("rd_top", "vtop", "vtrim", 2, "unit segment, spanned by the trim string", "dt")
    chain("rd", "vtrim", "vss", 33, "unit segment", "dv")
    lines += ["", "* resistor end dummies"]
    for index in range(4):
        segment(f"rdum_{index + 1}", "vss", "vss", "shorted dummy")
    lines.append("")

    # Write the cross-coupled input pair
    lines.append("* input pair, ABBA over BAAB")
    width = PAIR_WIDTH
    geometry = f"w={width} l={PAIR_LENGTH} ad={0.29 * width:.2f} as={0.29 * width:.2f} pd={2 * (width + 0.29):.2f} ps={2 * (width + 0.29):.2f}"
    count = {"A": 0, "B": 0}
    for row_index, row in enumerate(PAIR_ROWS):
        lines.append(f"xmpd_{row_index + 1}l tail vss tail vss {LVT} {geometry} ; dummy")
        for finger in row:
            count[finger] += 1
            drain, gate = ("d1", "sa") if finger == "A" else ("d2", "sb")
            lines.append(f"xmp{finger.lower()}_{count[finger]} {drain} {gate} tail vss {LVT} {geometry} ; gm/ID 26.2 at 0.486 uA a finger, WL 1200 a side for offset")
        lines.append(f"xmpd_{row_index + 1}r tail vss tail vss {LVT} {geometry} ; dummy")
    lines.append("")

    # The drawn cell has no estimated wire loads, extraction gives them
    lines.append(".ends fw_core")
    return "\n".join(lines) + "\n"


def main():
    target = Path(__file__).resolve().parent / "fw_core.spice"
    target.write_text(netlist())
    print(f"gen_fw_core: wrote {target}")


if __name__ == "__main__":
    main()
