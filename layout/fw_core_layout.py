#!/usr/bin/env python3
"""fw_core layout"""
import datetime
import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spice"))
import gen_fw_core  # noqa: E402

PNP_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds"
TIMESTAMP = datetime.datetime(2026, 1, 1)

DIFF, TAP = (65, 20), (65, 44)
POLY, POLYRES, LICON = (66, 20), (66, 13), (66, 44)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3 = (69, 20), (69, 44), (70, 20)
RPM, NSDM, PSDM, NPC, LVTN = (86, 20), (93, 44), (94, 20), (95, 20), (125, 44)
TEXT, PIN = 5, 16

# Resistor unit, res_high_po_1p41
RES_WIDTH, RES_BODY, RES_HEAD = 1.41, 45.0, 2.08
RES_LENGTH = RES_BODY + 2 * RES_HEAD
RES_PITCH = 1.62

# Routing channels
TRACK_PITCH, TRACK_WIDTH, TRACK_GAP = 0.6, 0.32, 1.0

# PNP array at a pitch that shares the collector rings, Q2 places in the order they are filled
PNP_PITCH = 6.44
Q1_POSITION = (2, 2)
Q2_POSITIONS = [(1, 1), (2, 1), (3, 1), (3, 2), (3, 3), (2, 3), (1, 3), (1, 2)]

# Input pair fingers, drawn along x, a p-tap strip between neighbours
FINGER_W, FINGER_L, FINGER_SD = 60.0, 5.0, 0.29
FINGER_PITCH = FINGER_L + 2 * FINGER_SD + 2 * 0.4 + 0.6

# Substrate ring width
RING = 1.0

top = gdstk.Cell("fw_core")


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def cuts(layer, x0, y0, x1, y1, size, pitch):
    """Fill a rectangle with square cuts, centred on it"""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            box(layer, round(x, 3), round(y, 3), round(x + size, 3), round(y + size, 3))


def via1(x, y):
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET2, x - 0.19, y - 0.16, x + 0.19, y + 0.16)
    box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(text, layer, x, y, pin=False):
    top.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=PIN if pin else TEXT))


def pin(text, layer, x0, y0, x1, y1):
    box((layer[0], PIN), x0, y0, x1, y1)
    label(text, layer, (x0 + x1) / 2, (y0 + y1) / 2, pin=True)


def tap_strip(x0, y0, x1, y1, contacts=True):
    """p-tap with li, contacted unless it joins a contacted strip"""
    box(TAP, x0, y0, x1, y1)
    box(PSDM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    box(LI, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    if contacts:
        cuts(LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.68)


def parse():
    """Resistors as name: (node, node), pair fingers as (name, drain, gate, source) and PNP emitters, in netlist order"""
    resistors, fingers, emitters = {}, [], []
    for line in gen_fw_core.netlist().splitlines():
        fields = line.split(";")[0].split()
        if not fields or not fields[0].startswith("x"):
            continue
        model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
        if model.startswith("sky130_fd_pr__res_high_po"):
            resistors[fields[0]] = fields[1:3]
        elif model.startswith("sky130_fd_pr__nfet"):
            fingers.append((fields[0], fields[1], fields[2], fields[3]))
        elif model.startswith("sky130_fd_pr__pnp"):
            emitters.append(fields[3])
    return resistors, fingers, emitters


def pnp_roles(emitters):
    """Emitter net of every array position: Q1 at its place, the Q2 group around it, dummies elsewhere"""
    assert emitters.count("qa") == 1, "the array holds exactly one unit PNP"
    group = emitters.count("qb")
    assert group <= len(Q2_POSITIONS), "more Q2 units than places beside Q1"
    roles = {(column, row): "vss" for column in range(5) for row in range(5)}
    roles[Q1_POSITION] = "qa"
    for position in Q2_POSITIONS[:group]:
        roles[position] = "qb"
    assert len(emitters) <= len(roles), "more PNPs than places in the 5 by 5 array"
    return roles


def spread(counts):
    """Interleave groups so that each is spread evenly over the slots"""
    keyed = []
    for order, (group, count) in enumerate(counts.items()):
        keyed += [((index + 0.5) / count, order, group) for index in range(count)]
    return [group for _, _, group in sorted(keyed)]


def resistor_slots(resistors):
    """Map each resistor to a slot about the array centre

    Every group is mirrored about the centre slot, which holds the divider's upper
    unit. The odd unit of each leg's upper R2 sits either side of it, and each
    parallel pair takes two mirrored slots.
    """
    half = spread({"dl": 17, "au": 9, "bu": 9, "at": 4, "bt": 4, "r1": 1})
    group_at = {0: "dt", 1: "au", -1: "bu"}
    for position, group in enumerate(half, start=2):
        group_at[position] = group_at[-position] = group
    positions = {}
    for position, group in sorted(group_at.items()):
        positions.setdefault(group, []).append(position)

    slots = {"xrd_top": 0}
    for index, position in enumerate(positions["dl"]):
        slots[f"xrd_{index + 1}"] = position
    for index, position in enumerate(positions["r1"]):
        slots[f"xr1_{index + 1}"] = position

    for leg in "ab":
        upper = positions[f"{leg}u"]
        inner = min(position for position in upper if position > 1)
        slots[f"xr2{leg}_p1"], slots[f"xr2{leg}_p2"] = -inner, inner
        series = [position for position in upper if abs(position) != inner]
        for index, position in enumerate(series):
            slots[f"xr2{leg}_{index + 1}"] = position
        taps = sorted(position for position in positions[f"{leg}t"] if position > 0)
        for index, position in enumerate(taps):
            slots[f"xt{leg}_{index + 1}a"], slots[f"xt{leg}_{index + 1}b"] = -position, position

    assert sorted(slots) == sorted(name for name in resistors if not name.startswith("xrdum")), "unplaced resistor"
    dummies = sorted(name for name in resistors if name.startswith("xrdum"))
    end = max(abs(position) for position in slots.values())
    for index, name in enumerate(dummies):
        side = -1 if index < len(dummies) // 2 else 1
        slots[name] = side * (end + 1 + index % (len(dummies) // 2))
    return slots


def node_sides(resistors):
    """Put every chain node on the top or bottom heads, starting from vtop at the bottom"""
    side = {"vtop": "bottom"}
    pending = ["vtop"]
    while pending:
        node = pending.pop()
        other = "top" if side[node] == "bottom" else "bottom"
        for name, (first, second) in resistors.items():
            if name.startswith("xrdum") or node not in (first, second):
                continue
            neighbour = second if node == first else first
            if neighbour not in side:
                side[neighbour] = other
                pending.append(neighbour)
            assert side[neighbour] == other, f"node {neighbour} is on both heads"
    return side


def resistor(x, y):
    """One res_high_po_1p41 segment, poly from (x, y)"""
    box(POLY, x, y, x + RES_WIDTH, y + RES_LENGTH)
    box(POLYRES, x, y + RES_HEAD, x + RES_WIDTH, y + RES_HEAD + RES_BODY)
    box(RPM, x - 0.2, y - 0.2, x + RES_WIDTH + 0.2, y + RES_LENGTH + 0.2)
    box(PSDM, x - 0.11, y - 0.11, x + RES_WIDTH + 0.11, y + RES_LENGTH + 0.11)
    for head in (y, y + RES_HEAD + RES_BODY):
        for slot in (0.255, 0.965):
            box(LICON, x + slot, head + 0.04, x + slot + 0.19, head + 2.04)
        box(LI, x, head - 0.04, x + RES_WIDTH, head + 2.12)
        centre = x + RES_WIDTH / 2
        cuts(MCON, centre - 0.085, head + 0.2, centre + 0.085, head + 1.88, 0.17, 0.36)
        box(MET1, centre - 0.25, head + 0.14, centre + 0.25, head + 1.94)


def assign_tracks(spans):
    """Left-edge track assignment of (start, end, net) spans"""
    ends, tracks = [], {}
    for start, end, net in sorted(spans):
        for index, last in enumerate(ends):
            if start - last >= TRACK_GAP:
                ends[index] = end
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(end)
    return tracks, len(ends)


def pair_column(fingers, x0, y0, mirror, buses):
    """One netlist row of the pair, fingers stacked upward, gates to the right (or left when mirrored)"""

    def at(x):
        return x0 - x if mirror else x0 + x

    def rect(layer, a, b, c, d):
        box(layer, at(a), y0 + b, at(c), y0 + d)

    # Frame every finger with p-tap, contacted on the strips between fingers
    left_tap, right_tap = (-1.3, -0.7), (61.2, 61.8)
    height = len(fingers) * FINGER_PITCH
    for index in range(len(fingers) + 1):
        y = index * FINGER_PITCH - 1.0
        tap_strip(min(at(left_tap[0]), at(right_tap[1])), y0 + y, max(at(left_tap[0]), at(right_tap[1])), y0 + y + 0.6, contacts=index > 0)
    for x_a, x_b in (left_tap, right_tap):
        tap_strip(min(at(x_a), at(x_b)), y0 - 1.0, max(at(x_a), at(x_b)), y0 + height - 0.4, contacts=False)

    # Draw each finger as its own diffusion
    for index, (_, drain, gate, source) in enumerate(fingers):
        y = index * FINGER_PITCH
        rect(DIFF, 0, y, FINGER_W, y + 2 * FINGER_SD + FINGER_L)
        rect(NSDM, -0.2, y - 0.2, FINGER_W + 0.2, y + 2 * FINGER_SD + FINGER_L + 0.2)
        rect(LVTN, -0.18, y + FINGER_SD - 0.18, FINGER_W + 0.18, y + FINGER_SD + FINGER_L + 0.18)
        rect(POLY, -0.44, y + FINGER_SD, 60.75, y + FINGER_SD + FINGER_L)

        # Run the source and drain strips out to their buses
        for net, strip in ((source, y), (drain, y + FINGER_SD + FINGER_L)):
            low, high = strip + 0.06, strip + 0.23
            count = int((FINGER_W - 0.4 - 0.17) / 0.34) + 1
            for k in range(count):
                rect(LICON, 0.2 + 0.34 * k, low, 0.37 + 0.34 * k, high)
            rect(LI, 0.12, low, FINGER_W - 0.12, high)
            for k in range(int((FINGER_W - 0.4 - 0.17) / 0.36) + 1):
                rect(MCON, 0.2 + 0.36 * k, low, 0.37 + 0.36 * k, high)
            bus = buses[net]
            rect(MET1, bus, low - 0.03, FINGER_W - 0.05, high + 0.03)
            via1(at(bus), y0 + (low + high) / 2)

        # Contact the gate beyond the diffusion
        low, high = y + FINGER_SD + 0.21, y + FINGER_SD + FINGER_L - 0.21
        for k in range(int((high - low - 0.17) / 0.34) + 1):
            rect(LICON, 60.45, low + 0.34 * k, 60.62, low + 0.34 * k + 0.17)
        count = int((high - low - 0.17) / 0.34) + 1
        top_cut = low + 0.34 * (count - 1) + 0.17
        rect(NPC, 60.35, low - 0.1, 60.72, top_cut + 0.1)
        rect(LI, 60.45, low - 0.08, 60.62, top_cut + 0.08)
        mcons = int((top_cut - low - 0.17) / 0.36) + 1
        for k in range(mcons):
            rect(MCON, 60.45, low + 0.36 * k, 60.62, low + 0.36 * k + 0.17)
        rect(MET1, 60.39, low - 0.06, 60.68, low + 0.36 * (mcons - 1) + 0.23)
        # Offset the gate stubs of the two columns, which overlap over the shared gate buses
        middle = y + FINGER_SD + FINGER_L / 2 + (-0.6 if mirror else 0.6)
        if gate == "vss":
            rect(MET1, 60.39, middle - 0.16, 61.7, middle + 0.16)
            rect(MCON, 61.42, middle - 0.085, 61.59, middle + 0.085)
        else:
            rect(MET1, 60.39, middle - 0.16, buses[gate], middle + 0.16)
            via1(at(buses[gate]), y0 + middle)
    return height


def build():
    resistors, fingers, emitters = parse()
    roles = pnp_roles(emitters)
    group = sorted(position for position, net in roles.items() if net == "qb")
    library = gdstk.Library("fw_core", unit=1e-6, precision=1e-9)
    pnp = gdstk.read_gds(str(PNP_GDS)).cells[0]
    library.add(pnp)

    # Place the PNP array in the lower left corner, the pair to its right
    pnp_x = pnp_y = RING + 1.2
    left = pnp_x + 5 * PNP_PITCH + 0.26 + 9.8
    column_y = RING + 0.4

    def emitter(column, row):
        return pnp_x + column * PNP_PITCH + 3.35, pnp_y + row * PNP_PITCH + 3.35

    # Draw the pair's two netlist rows, the second mirrored so that both face the gate buses
    buses = {"tail": -2.0, "d1": -2.8, "d2": -3.6, "sa": 62.6, "sb": 63.4}
    pair_column(fingers[:6], left, column_y, False, buses)
    height = pair_column(fingers[6:], left + 126.0, column_y, True, dict(buses, sa=63.4, sb=62.6))
    gate_top = column_y + height + 0.2

    # Run the gate buses up, and join the drain and tail buses of both columns above the pair
    for net in ("sa", "sb"):
        x = left + buses[net]
        box(MET2, x - 0.2, column_y, x + 0.2, gate_top + 0.16)
    cross = {}
    for level, net in enumerate(("tail", "d1", "d2")):
        y = gate_top + 1.0 + 0.8 * level
        cross[net] = (left + buses[net], left + 126.0 - buses[net], y)
        for x in cross[net][:2]:
            box(MET2, x - 0.2, column_y, x + 0.2, y + 0.2)
        box(MET2, cross[net][0] - 0.2, y - 0.2, cross[net][1] + 0.2, y + 0.2)
    cross_top = gate_top + 2.8
    width = left + 126.0 + 3.8 + 2.0 + RING

    # Centre the resistor row over the core
    slots = resistor_slots(resistors)
    sides = node_sides(resistors)
    end = max(slots.values())
    array_x = width / 2 - RES_WIDTH / 2
    edge = array_x - end * RES_PITCH

    def head_x(name):
        return array_x + slots[name] * RES_PITCH + RES_WIDTH / 2

    # Collect each channel net's heads, and what it must reach beyond them
    heads = {"bottom": {}, "top": {}}
    for name, nodes in resistors.items():
        if not name.startswith("xrdum"):
            for node in nodes:
                heads[sides[node]].setdefault(node, []).append(head_x(name))
    vss_heads = heads["top"].pop("vss")
    # Drop qb beside Q1's column, never in it, so that the two met3 drops cannot meet
    qb_drop = next(position for position in group if position[0] != Q1_POSITION[0])
    drops = {"qa": emitter(*Q1_POSITION), "qb": emitter(*qb_drop), "sa": (left + buses["sa"], gate_top), "sb": (left + buses["sb"], gate_top)}
    reach = {"bottom": {net: [x] for net, (x, _) in drops.items()}, "top": {}}
    reach["bottom"]["vtop"] = reach["top"]["vbg"] = [edge]

    # Give every channel net a track
    tracks = {}
    for side in heads:
        spans = {net: xs + reach[side].get(net, []) for net, xs in heads[side].items()}
        index, count = assign_tracks([(min(xs) - 0.2, max(xs) + 0.2, net) for net, xs in spans.items()])
        tracks[side] = (spans, index, count)
    array_y = max(cross_top + 1.5, pnp_y + 5 * PNP_PITCH + 1.2) + tracks["bottom"][2] * TRACK_PITCH + 0.8
    core_height = array_y + RES_LENGTH + 0.8 + tracks["top"][2] * TRACK_PITCH + 1.0 + RING

    def track_y(side, net):
        if side == "bottom":
            return array_y - 0.8 - tracks[side][1][net] * TRACK_PITCH
        return array_y + RES_LENGTH + 0.8 + tracks[side][1][net] * TRACK_PITCH

    # Draw the resistors under one NPC, as neighbours are closer than its spacing
    for name in resistors:
        resistor(array_x + slots[name] * RES_PITCH, array_y)
    box(NPC, edge - 0.095, array_y - 0.095, array_x + end * RES_PITCH + RES_WIDTH + 0.095, array_y + RES_LENGTH + 0.095)

    # Draw the tracks, with a stub from each head
    for side, (spans, _, _) in tracks.items():
        head_y = array_y + 1.0 if side == "bottom" else array_y + RES_LENGTH - 1.0
        for net, xs in spans.items():
            y = track_y(side, net)
            box(MET2, min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)
            for x in heads[side][net]:
                box(MET1, x - 0.16, y, x + 0.16, head_y)
                via1(x, y)
    for x in vss_heads:
        box(MET1, x - 0.16, array_y + RES_LENGTH - 1.0, x + 0.16, core_height - RING / 2)

    # Drop the emitter and gate nets on met3 from the bottom channel
    for net, (x, y) in drops.items():
        y_track = track_y("bottom", net)
        via2(x, y_track)
        box(MET3, x - 0.2, y - 0.2, x + 0.2, y_track + 0.2)
        via2(x, y)
        if net in ("qa", "qb"):
            box(MET2, x - 0.16, y - 0.76, x + 0.16, y)
            via1(x, y - 0.6)

    # Tie both heads of the end dummies to the ring
    for name in resistors:
        if name.startswith("xrdum"):
            outer = RING / 2 if slots[name] < 0 else width - RING / 2
            for head in (array_y + 0.14, array_y + RES_HEAD + RES_BODY + 0.14):
                box(MET1, outer, head, head_x(name), head + 1.8)

    # Place the PNPs, Q1 at the centre, its eight Q2 around it and the dummies outside
    for column in range(5):
        for row in range(5):
            x, y = pnp_x + column * PNP_PITCH, pnp_y + row * PNP_PITCH
            top.add(gdstk.Reference(pnp, (x, y)))

            # Tie the base to the collector, and a dummy's emitter to its base
            box(LI, x + 0.4, y + 3.0, x + 1.2, y + 3.7)
            if roles[(column, row)] == "vss":
                box(LI, x + 1.0, y + 3.0, x + 1.8, y + 3.7)

    # Join neighbouring Q2 emitters on met1
    for column, row in group:
        for dx, dy in ((1, 0), (0, 1)):
            if (column + dx, row + dy) in group:
                x, y = emitter(column, row)
                box(MET1, x - 0.25, y - 0.25, x + dx * PNP_PITCH + 0.25, y + dy * PNP_PITCH + 0.25)

    # Tie the shared collectors to the ring
    for step in (0, 2, 4):
        box(LI, pnp_x + step * PNP_PITCH + 3.0, RING / 2, pnp_x + step * PNP_PITCH + 3.8, pnp_y + 0.5)
        box(LI, RING / 2, pnp_y + step * PNP_PITCH + 3.0, pnp_x + 0.5, pnp_y + step * PNP_PITCH + 3.8)

    # Draw the substrate ring
    sides_of_ring = ((0, 0, width, RING), (0, core_height - RING, width, core_height), (0, RING, RING, core_height - RING), (width - RING, RING, width, core_height - RING))
    for x0, y0, x1, y1 in sides_of_ring:
        box(TAP, x0, y0, x1, y1)
        box(PSDM, max(x0 - 0.125, 0), max(y0 - 0.125, 0), min(x1 + 0.125, width), min(y1 + 0.125, core_height))
        box(LI, x0, y0, x1, y1)
        box(MET1, x0, y0, x1, y1)
        cuts(LICON, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2, 0.17, 0.68)
        cuts(MCON, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2, 0.17, 0.68)

    # Label the ports, then the inner nets that benches and the centroid measurement name
    for net, (_, _, y) in cross.items():
        pin(net, MET2, left + 20.0, y - 0.2, left + 22.0, y + 0.2)
    for net, side in (("vtop", "bottom"), ("vbg", "top")):
        y = track_y(side, net)
        pin(net, MET2, edge - 0.2, y - TRACK_WIDTH / 2, edge + 1.8, y + TRACK_WIDTH / 2)
    pin("vss", MET1, 0, 0, width, RING)
    for net, name in (("sa", "xr2a_p1"), ("sb", "xr2b_p1"), ("rb", "xr1_1")):
        label(net, MET1, head_x(name), array_y + 1.0)
    for net, position in (("qa", Q1_POSITION), ("qb", group[0])):
        label(net, MET1, *emitter(*position))

    library.add(top)
    return library, width, core_height


def main():
    target = ROOT / "build/gds/fw_core.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    library, width, height = build()
    library.write_gds(str(target), timestamp=TIMESTAMP)
    print(f"fw_core_layout: wrote {target}, {width:.2f} by {height:.2f} um")


if __name__ == "__main__":
    main()
