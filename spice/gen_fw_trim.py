#!/usr/bin/env python3
"""Types out fw_trim.spice, the trim string and its tap selector."""
from pathlib import Path

UNIT = "sky130_fd_pr__res_high_po_1p41 l=45"
SWITCH = "sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58"
CLAMP = "sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42"
INVERTER_P = "sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42"
INVERTER_N = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42"
KICK_CAP = "sky130_fd_pr__cap_mim_m3_1 w=13 l=13"
BITS = 6
TAPS = 2 ** BITS


def tap(index):
    return "vtrim" if index == 0 else f"tap{index}"


def node(rank, index):
    """Tree node at a rank above the taps; rank 6 is the output."""
    if rank == 0:
        return tap(index)
    return "vsel" if rank == BITS else f"node{rank}_{index}"


def level_bit(level):
    """The trim bit that drives a level of the tree, level 0 next to the taps."""
    return level


def netlist():
    lines = ["* Trim string and tap selector, typed out by gen_fw_trim.py",
             f".subckt fw_trim vdd vss enb vtop vtrim {' '.join(f'trim{bit}' for bit in reversed(range(BITS)))} vsel", ""]

    # Write the string from vtrim up to vtop
    lines.append("* string, 64 units across the divider's top two")
    ends = [tap(index) for index in range(TAPS)] + ["vtop"]
    for index in range(TAPS):
        lines.append(f"xstring_{index + 1} {ends[index + 1]} {ends[index]} vss {UNIT} ; unit segment of the divider, same size and orientation")
    lines.append("")

    # Write the bit buffers
    lines.append("* bit buffers, each pin sees one small gate")
    for bit in range(BITS):
        lines.append(f"xinv{bit}_p bit{bit}_n trim{bit} vdd vdd {INVERTER_P} ; static level, L 0.5 for low leakage")
        lines.append(f"xinv{bit}_n bit{bit}_n trim{bit} vss vss {INVERTER_N} ; static level, L 0.5 for low leakage")
        lines.append(f"xbuf{bit}_p bit{bit} bit{bit}_n vdd vdd {INVERTER_P} ; static level, drives at most 32 switch gates")
        lines.append(f"xbuf{bit}_n bit{bit} bit{bit}_n vss vss {INVERTER_N} ; static level, drives at most 32 switch gates")
    lines.append("")

    # Write the tree, one level a bit
    for level in range(BITS):
        bit = level_bit(level)
        lines.append(f"* level {level}, trim{bit} picks the upper input")
        for index in range(2 ** (BITS - level)):
            gate = f"bit{bit}_n" if index % 2 else f"bit{bit}"
            lines.append(f"xswitch{level}_{index} {node(level + 1, index // 2)} {gate} {node(level, index)} vdd {SWITCH} ; "
                         "9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump")
        lines.append("")

    # Hold vsel against the buffer's input kick
    # The tap's 175 kOhm lets the buffer's input pair kick vsel up by about 40 mV as the buffer
    # comes alive, and vref peaked at 1.268 V at ss with low passives, -40 C. About 0.35 pF to vss
    # takes the peak to 1.223 V for 0.13 us of wake-up at tt.
    lines.append("* kick capacitor on vsel")
    lines.append(f"xcsel vsel vss {KICK_CAP} ; about 0.35 pF, with the tap a 60 ns lag")
    lines.append("")

    # Write the power-down clamps
    lines.append("* power-down clamps on every tree node")
    for rank in range(1, BITS + 1):
        for index in range(2 ** (BITS - rank)):
            lines.append(f"xclamp{rank}_{index} {node(rank, index)} enb vss vss {CLAMP} ; "
                         "L 4 keeps the off leakage near 15 pA at ff, 125 C")
    lines.append("")

    # Write the estimated wire loads
    lines.append("* estimated wire loads")
    for index in range(1, TAPS):
        lines.append(f"cw_{tap(index)} {tap(index)} vss 1f")
    for rank in range(1, BITS):
        for index in range(2 ** (BITS - rank)):
            lines.append(f"cw_{node(rank, index)} {node(rank, index)} vss 2f")
    lines.append("cw_vsel_tree vsel vss 2f")
    for level in range(BITS):
        bit, load = level_bit(level), max(2, 10 // 2 ** level)
        lines.append(f"cw_bit{bit} bit{bit} vss {load}f")
        lines.append(f"cw_bit{bit}_n bit{bit}_n vss {load}f")
    lines.append("")

    lines.append(".ends fw_trim")
    return "\n".join(lines) + "\n"


def main():
    target = Path(__file__).resolve().parent / "fw_trim.spice"
    target.write_text(netlist())
    print(f"gen_fw_trim: wrote {target}")


if __name__ == "__main__":
    main()
