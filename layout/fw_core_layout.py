#!/usr/bin/env python3
"""fw_core layout"""
import datetime
import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spice"))
sys.path.insert(0, str(ROOT / "layout"))
import gen_fw_core  # noqa: E402
from primitives import (  # noqa: E402
    DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, NPC, NSDM, POLY, PSDM, RES_HEAD, RES_BODY, RES_LENGTH,
    RES_PAD, RES_WIDTH, TAP, box, cuts, label, pin, resistor, tap_strip, via1, via1_cut, via2,
)

PNP_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds"
TIMESTAMP = datetime.datetime(2026, 1, 1)

RES_PITCH = 1.62

# Right half of the resistor row, outward from the centre slot, which holds the divider's first lower
# unit. The left half is its mirror image with legs A and B exchanged. R is R1, U the divider's upper
# part, D its lower part, A and B the series units of each leg's R2, p the parallel pair of leg B's R2
# (leg A's lies opposite), a and b the sense taps, and e the end dummies.
RIGHT_HALF = "RU" + "aabbbbaa" + "pp" + "BDDAADDBBDDAADDBBADDAADDBADDABDDB" + "ee"

# Routing channels
TRACK_WIDTH, TRACK_PITCH = 1.6, 2.0
LONG_TRACK = 60.0

# PNP array at a pitch that shares the collector rings, Q2 places in the order they are filled
PNP_PITCH = 6.44
Q1_POSITION = (2, 2)
Q2_POSITIONS = [(1, 1), (2, 1), (3, 1), (3, 2), (3, 3), (2, 3), (1, 3), (1, 2)]

# Input pair fingers, drawn along x, a p-tap strip between neighbours
FINGER_W, FINGER_L, FINGER_SD = 60.0, 5.0, 0.29
FINGER_PITCH = FINGER_L + 2 * FINGER_SD + 2 * 0.4 + 0.6

# Nets of the 21 kOhm arms (taps, R1 and the divider's upper part), which take the tracks nearest the row
NEAR = ("ta1", "ta2", "ta3", "tb1", "tb2", "tb3", "rb", "r1m1", "dt1", "vtrim", "vtop")

# Nets that leave the row straight down from their pads on met3
DROPS = ("qa", "qb")

# Substrate ring width, from the origin, and the psdm around its tap (psd.5a and 5b: at least
# 0.125 um), which takes the outline that far beyond the ring on every side
RING, RING_IMPLANT = 1.0, 0.125

top = gdstk.Cell("fw_core")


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


def resistor_slots(resistors):
    """Map each resistor to its slot about the centre of the row

    Leg B takes the mirror image of every place of leg A. The series units of each R2 run outward on
    the right, cross once and come back inward on the left to the parallel pair beside the taps.
    """
    half = {"A": [], "B": [], "D": [], "a": [], "b": [], "p": [], "R": [], "U": [], "e": []}
    for position, kind in enumerate(RIGHT_HALF, start=1):
        half[kind].append(position)
    mirror = {"A": "B", "B": "A", "a": "b", "b": "a"}
    places = {kind: [-position for position in half[mirror.get(kind, kind)]] + half[kind] for kind in half}

    (r1,), (upper,) = half["R"], half["U"]
    slots = {"xrd_1": 0, "xr1_1": -r1, "xr1_2": r1, "xrd_top_1": -upper, "xrd_top_2": upper}
    slots.update({"xr2a_p1": -half["p"][1], "xr2a_p2": -half["p"][0], "xr2b_p1": half["p"][1], "xr2b_p2": half["p"][0]})

    # Run the R2 chains and the divider outward on the right, then inward on the left
    right, left = sorted(p for p in places["A"] if p > 0), sorted(p for p in places["A"] if p < 0)
    for index, position in enumerate(right + left):
        slots[f"xr2a_{index + 1}"] = position
        slots[f"xr2b_{index + 1}"] = -position
    right, left = sorted(p for p in places["D"] if p > 0), sorted(p for p in places["D"] if p < 0)
    for index, position in enumerate(right + left):
        slots[f"xrd_{index + 2}"] = position

    # Chain the tap stages toward the centre, ending beside Q1's drop and R1
    tap_a = sorted(places["a"])
    stages = [tap_a[0:2], tap_a[2:4], tap_a[6:8], tap_a[4:6]]
    for index, (first, second) in enumerate(stages):
        slots[f"xta_{index + 1}a"], slots[f"xta_{index + 1}b"] = first, second
        slots[f"xtb_{index + 1}a"], slots[f"xtb_{index + 1}b"] = -second, -first

    dummies = sorted(name for name in resistors if name.startswith("xrdum"))
    ends = sorted(places["e"])
    for name, position in zip(dummies, ends):
        slots[name] = position

    assert sorted(slots) == sorted(resistors), "unplaced or unknown resistor"
    assert len(set(slots.values())) == len(slots), "two resistors in one slot"

    # Check that every matched part is centred on the middle slot
    parts = {"R2a": "xr2a_", "R2b": "xr2b_", "tap A": "xta_", "tap B": "xtb_", "R1": "xr1_", "divider upper": "xrd_top_", "divider lower": "xrd_"}
    for part, prefix in parts.items():
        members = [slot for name, slot in slots.items() if name.startswith(prefix) and not (prefix == "xrd_" and name.startswith("xrd_top_"))]
        assert sum(members) == 0, f"{part} is off the centre of the row"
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


def mirror_net(net):
    """The net of leg B that mirrors a net of leg A, and back"""
    swap = {"a": "b", "b": "a"}
    if net in ("sa", "sb"):
        return "s" + swap[net[1]]
    if net[:2] in ("ta", "tb"):
        return "t" + swap[net[1]] + net[2:]
    if net[:1] in swap and net[1:].lstrip("m").isdigit() or net in ("am", "bm"):
        return swap[net[0]] + net[1:]
    return None


def assign_tracks(items, gap=0.5):
    """Give each item a track, where an item is a list of (net, start, end) that share one

    Mirrored nets come as one item, so both lie at the same depth. Where the two overlap they
    take neighbouring tracks. The nets of the low-value arms are placed first, nearest the row.
    """
    occupied, tracks = [], {}

    def free(level, start, end):
        return level >= len(occupied) or all(end + gap <= low or start >= high + gap for low, high in occupied[level])

    def take(level, start, end):
        while level >= len(occupied):
            occupied.append([])
        occupied[level].append((start, end))

    def order(spans):
        return (not any(net in NEAR for net, _, _ in spans), min(start for _, start, _ in spans), spans[0][0])

    for item in sorted(items, key=order):
        overlap = len(item) == 2 and not (item[0][2] + gap <= item[1][1] or item[1][2] + gap <= item[0][1])
        level = 0
        while True:
            if overlap:
                (net_a, start_a, end_a), (net_b, start_b, end_b) = item
                if free(level, start_a, end_a) and free(level + 1, start_b, end_b):
                    take(level, start_a, end_a)
                    take(level + 1, start_b, end_b)
                    tracks[net_a], tracks[net_b] = level, level + 1
                    break
            elif all(free(level, start, end) for _, start, end in item):
                for net, start, end in item:
                    take(level, start, end)
                    tracks[net] = level
                break
            level += 1
    return tracks, len(occupied)


def pair_column(fingers, x0, y0, mirror, buses, ring):
    """One netlist row of the pair, fingers stacked upward, gates to the right (or left when mirrored), tied out to the ring at x = ring"""

    def at(x):
        return x0 - x if mirror else x0 + x

    def rect(layer, a, b, c, d):
        box(top, layer, at(a), y0 + b, at(c), y0 + d)

    # Frame every finger with p-tap, contacted on the strips between fingers
    left_tap, right_tap = (-1.3, -0.7), (61.2, 61.8)
    height = len(fingers) * FINGER_PITCH
    for index in range(len(fingers) + 1):
        y = index * FINGER_PITCH - 1.0
        tap_strip(top, min(at(left_tap[0]), at(right_tap[1])), y0 + y, max(at(left_tap[0]), at(right_tap[1])), y0 + y + 0.6, contacts=index > 0)
        box(top, LI, ring, y0 + y + 0.05, at(left_tap[0] + 0.3), y0 + y + 0.55)
    for x_a, x_b in (left_tap, right_tap):
        tap_strip(top, min(at(x_a), at(x_b)), y0 - 1.0, max(at(x_a), at(x_b)), y0 + height - 0.4, contacts=False)

    # Draw each finger as its own diffusion
    for index, (_, drain, gate, source) in enumerate(fingers):
        y = index * FINGER_PITCH
        rect(DIFF, 0, y, FINGER_W, y + 2 * FINGER_SD + FINGER_L)
        rect(NSDM, -0.2, y - 0.2, FINGER_W + 0.2, y + 2 * FINGER_SD + FINGER_L + 0.2)
        rect(LVTN, -0.18, y + FINGER_SD - 0.18, FINGER_W + 0.18, y + FINGER_SD + FINGER_L + 0.18)
        rect(POLY, -0.44, y + FINGER_SD, 60.75, y + FINGER_SD + FINGER_L)

        # Run the source and drain strips out to their buses. A tail strip reaches on under d2 and a
        # d1 strip under tail, so that tail crosses d1 and d2 equally often.
        for net, strip in ((source, y), (drain, y + FINGER_SD + FINGER_L)):
            low, high = strip + 0.06, strip + 0.23
            count = int((FINGER_W - 0.4 - 0.17) / 0.34) + 1
            for k in range(count):
                rect(LICON, 0.2 + 0.34 * k, low, 0.37 + 0.34 * k, high)
            rect(LI, 0.12, low, FINGER_W - 0.12, high)
            for k in range(int((FINGER_W - 0.4 - 0.17) / 0.36) + 1):
                rect(MCON, 0.2 + 0.36 * k, low, 0.37 + 0.36 * k, high)
            bus = buses[net]
            reach = {"tail": buses["d2"], "d1": buses["tail"]}.get(net, bus)
            rect(MET1, reach - 0.16, low - 0.03, FINGER_W - 0.05, high + 0.03)
            via1_cut(top, at(bus), y0 + (low + high) / 2)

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
        middle = y + FINGER_SD + FINGER_L / 2
        if gate == "vss":
            rect(MET1, 60.39, middle - 0.16, 61.7, middle + 0.16)
            rect(MCON, 61.42, middle - 0.085, 61.59, middle + 0.085)
        else:
            rect(MET1, 60.39, middle - 0.16, buses[gate] + 0.16, middle + 0.16)
            via1_cut(top, at(buses[gate]), y0 + middle)
    return height


def build():
    resistors, fingers, emitters = parse()
    roles = pnp_roles(emitters)
    q2_places = sorted(position for position, net in roles.items() if net == "qb")
    library = gdstk.Library("fw_core", unit=1e-6, precision=1e-9)
    pnp = gdstk.read_gds(str(PNP_GDS)).cells[0]
    library.add(pnp)

    # Stack the joiners of the pair's buses along the bottom, d1 nearest the pair
    joiner_y = {"d2": RING + 0.8, "tail": RING + 1.6, "d1": RING + 2.4}
    column_y = joiner_y["d1"] + 1.8

    # Place the pair's columns either side of the PNP array, the right one mirrored with A and B exchanged
    buses = {"d1": -2.0, "tail": -2.8, "d2": -3.6, "sa": 62.6, "sb": 63.4}
    left = RING + 4.5
    pnp_x = left + buses["sb"] + 0.2 + 1.5
    width = 2 * pnp_x + 4 * PNP_PITCH + 6.7
    centre = width / 2
    right = width - left
    right_buses = dict(buses, sa=63.4, sb=62.6)
    pair_column(fingers[:6], left, column_y, False, buses, RING / 2)
    height = pair_column(fingers[6:], right, column_y, True, right_buses, width - RING / 2)
    pair_top = column_y + height - 0.4
    pnp_y = pair_top - 4 * PNP_PITCH - 6.7

    def emitter(column, row):
        return pnp_x + column * PNP_PITCH + 3.35, pnp_y + row * PNP_PITCH + 3.35

    # Join the pair's buses of both columns along the bottom
    for net, y in joiner_y.items():
        x_left, x_right = left + buses[net], right - buses[net]
        for x in (x_left, x_right):
            box(top, MET2, x - 0.2, y - 0.2, x + 0.2, column_y + height - 0.4)
        box(top, MET2, x_left - 0.2, y - 0.2, x_right + 0.2, y + 0.2)

    # Run the gate buses up to the channel
    gate_x = {"sa": [left + buses["sa"], right - right_buses["sa"]], "sb": [left + buses["sb"], right - right_buses["sb"]]}
    gate_top = pair_top + 1.6
    for net, xs in gate_x.items():
        for x in xs:
            box(top, MET2, x - 0.2, column_y - 1.0, x + 0.2, gate_top)

    # Lay the row out about the cell centre
    slots = resistor_slots(resistors)
    sides = node_sides(resistors)
    end = max(abs(position) for position in slots.values())

    def head_x(name):
        return centre + slots[name] * RES_PITCH

    # Collect each net's heads on each side, skipping the dummies
    heads = {"bottom": {}, "top": {}}
    for name, nodes in resistors.items():
        if not name.startswith("xrdum"):
            for node in nodes:
                heads[sides[node]].setdefault(node, []).append(slots[name])
    occupied = {side: {slot: net for net, places in nets.items() for slot in places} for side, nets in heads.items()}
    vss_heads = heads["top"].pop("vss")

    # Join neighbouring heads of a net in the row, and bridge one foreign head on met2
    jumpers = {"bottom": [], "top": []}
    bridges = {"bottom": [], "top": []}
    tracked = {"bottom": {}, "top": {}}
    for side, nets in heads.items():
        for net, places in nets.items():
            places = sorted(places)
            for first, second in zip(places, places[1:]):
                if second - first == 1:
                    jumpers[side].append((first, second))
            if net in DROPS:
                continue
            foreign = [occupied[side].get(slot) for slot in range(places[0], places[-1]) if slot not in places]
            if len(foreign) == 1 and foreign[0] not in DROPS and net not in ("sa", "sb"):
                bridges[side].append((net, places))
            elif foreign or net in ("sa", "sb", "vtop"):
                tracked[side][net] = places
    reach = {"sa": gate_x["sa"], "sb": gate_x["sb"], "vtop": [centre]}

    # Give every tracked net a track, mirrored nets at one depth and long ones on met3 furthest out
    spans, layers, levels, depth = {}, {}, {}, {}
    for side, nets in tracked.items():
        spans[side], layers[side], levels[side], depth[side] = {}, {}, {}, 0
        for net, places in nets.items():
            xs = [centre + place * RES_PITCH for place in places] + (reach.get(net, []) if side == "bottom" else [])
            spans[side][net] = (min(xs) - RES_PAD / 2, max(xs) + RES_PAD / 2)
            layers[side][net] = MET3 if spans[side][net][1] - spans[side][net][0] > LONG_TRACK else MET2
        for metal in (MET2, MET3):
            chosen = sorted(net for net in nets if layers[side][net] == metal)
            items, seen = [], set()
            for net in chosen:
                if net not in seen:
                    group = [net] + [partner for partner in [mirror_net(net)] if partner in chosen and partner not in seen]
                    seen.update(group)
                    items.append([(member, *spans[side][member]) for member in group])
            found, count = assign_tracks(items)
            levels[side].update({net: level + depth[side] for net, level in found.items()})
            depth[side] += count

    # Stack the lower parts, the bottom channel, the row and the top channel
    array_top = pnp_y + 4 * PNP_PITCH + 6.7
    qb_bar = (array_top + 0.6, array_top + 2.6)
    jog = (qb_bar[1] + 0.5, qb_bar[1] + 2.5)
    lower_top = max(gate_top, jog[1]) + 1.0
    array_y = lower_top + depth["bottom"] * TRACK_PITCH + 1.0
    core_height = array_y + RES_LENGTH + 1.0 + depth["top"] * TRACK_PITCH + 1.0 + RING

    def track_y(side, net):
        level = levels[side][net]
        if side == "bottom":
            return array_y - 0.6 - TRACK_WIDTH / 2 - level * TRACK_PITCH
        return array_y + RES_LENGTH + 0.6 + TRACK_WIDTH / 2 + level * TRACK_PITCH

    def pad_y(side):
        return (array_y + 0.14, array_y + 1.94) if side == "bottom" else (array_y + RES_LENGTH - RES_HEAD + 0.14, array_y + RES_LENGTH - RES_HEAD + 1.94)

    # Draw the resistors under one NPC, as neighbours are closer than its spacing
    for name in resistors:
        resistor(top, head_x(name) - RES_WIDTH / 2, array_y)
    edge = centre - end * RES_PITCH - RES_WIDTH / 2
    box(top, NPC, edge - 0.095, array_y - 0.095, 2 * centre - edge + 0.095, array_y + RES_LENGTH + 0.095)

    # Join neighbouring pads and bridge single foreign pads
    for side in ("bottom", "top"):
        low, high = pad_y(side)
        for first, second in jumpers[side]:
            box(top, MET1, centre + first * RES_PITCH, low, centre + second * RES_PITCH, high)
        for net, places in bridges[side]:
            for place in places:
                x = centre + place * RES_PITCH
                via1(top, x - RES_PAD / 2, low, x + RES_PAD / 2, high)
            box(top, MET2, centre + places[0] * RES_PITCH - RES_PAD / 2, low, centre + places[-1] * RES_PITCH + RES_PAD / 2, high)

    # Draw the tracks, with a stub and a via array from each pad
    for side in ("bottom", "top"):
        low, high = pad_y(side)
        for net, (start, stop) in spans[side].items():
            y = track_y(side, net)
            y0, y1 = y - TRACK_WIDTH / 2, y + TRACK_WIDTH / 2
            box(top, layers[side][net], start, y0, stop, y1)
            for place in tracked[side][net]:
                x = centre + place * RES_PITCH
                x0, x1 = x - RES_PAD / 2, x + RES_PAD / 2
                box(top, MET1, x0, y1 if side == "bottom" else high, x1, low if side == "bottom" else y0)
                via1(top, x0, y0, x1, y1)
                if layers[side][net] == MET3:
                    via2(top, x0, y0, x1, y1)
    for place in vss_heads:
        x = centre + place * RES_PITCH
        box(top, MET1, x - RES_PAD / 2, pad_y("top")[0], x + RES_PAD / 2, core_height - RING / 2)

    # Drop the gate nets on met3 from the bottom channel
    landings = {net: [(x, (gate_top - 0.7, gate_top)) for x in gate_x[net]] for net in ("sa", "sb")}
    for net, targets in landings.items():
        y = track_y("bottom", net)
        for x, landing in targets:
            via2(top, x - 0.2, y - TRACK_WIDTH / 2, x + 0.2, y + TRACK_WIDTH / 2)
            box(top, MET3, x - 0.2, landing[0], x + 0.2, y)
            via2(top, x - 0.2, landing[0], x + 0.2, landing[1])

    # Stack qa and qb up from their pads and drop them on met3
    low, high = pad_y("bottom")
    drop = {}
    for net in DROPS:
        places = heads["bottom"][net]
        for place in places:
            x = centre + place * RES_PITCH
            via1(top, x - RES_PAD / 2, low, x + RES_PAD / 2, high)
            via2(top, x - RES_PAD / 2, low, x + RES_PAD / 2, high)
        drop[net] = (centre + min(places) * RES_PITCH - RES_PAD / 2, centre + max(places) * RES_PITCH + RES_PAD / 2)
    box(top, MET3, drop["qb"][0], qb_bar[0], drop["qb"][1], high)
    via2(top, drop["qb"][0], qb_bar[0], drop["qb"][1], qb_bar[1])
    box(top, MET3, drop["qa"][0], jog[0], drop["qa"][1], high)

    # Place the PNPs, each emitter stacked up to met3 the same way
    for column in range(5):
        for row in range(5):
            x, y = pnp_x + column * PNP_PITCH, pnp_y + row * PNP_PITCH
            top.add(gdstk.Reference(pnp, (x, y)))
            via1(top, x + 2.0, y + 2.0, x + 4.7, y + 4.7)
            via2(top, x + 2.0, y + 2.0, x + 4.7, y + 4.7)

            # Tie the base to the collector, and a dummy's emitter to its base
            box(top, LI, x + 0.4, y + 3.0, x + 1.2, y + 3.7)
            if roles[(column, row)] == "vss":
                box(top, LI, x + 1.0, y + 3.0, x + 1.8, y + 3.7)

    # Lead Q2 out on met2 and Q1 on met3 to the gap on the right. Every Q1 and Q2 gets the same
    # stub over its emitter's edge on both metals, so that each emitter has the same metal above it.
    qb_lines = sorted({pnp_x + column * PNP_PITCH for column, _ in q2_places})
    for (column, row), net in roles.items():
        x, y = pnp_x + column * PNP_PITCH, pnp_y + row * PNP_PITCH
        if net == "qb":
            box(top, MET2, x + 4.7, y + 2.75, x + 7.8, y + 3.95)
            box(top, MET3, x + 4.7, y + 2.75, x + 5.15, y + 3.95)
        elif net == "qa":
            box(top, MET2, x + 4.7, y + 2.75, x + 5.15, y + 3.95)
            box(top, MET3, x + 4.7, y + 2.75, x + 7.9, y + 3.95)
            box(top, MET3, x + 6.0, y + 2.75, x + 7.9, jog[1])
            box(top, MET3, min(x + 6.0, drop["qa"][0]), jog[0], max(x + 7.9, drop["qa"][1]), jog[1])

    # Run qb up the gaps to a bar above the array
    for line in qb_lines:
        lowest = min(pnp_y + row * PNP_PITCH for column, row in q2_places if pnp_x + column * PNP_PITCH == line)
        box(top, MET2, line + 5.6, lowest + 2.75, line + 7.8, qb_bar[1])
    box(top, MET2, min(qb_lines[0] + 5.6, drop["qb"][0]), qb_bar[0], max(qb_lines[-1] + 7.8, drop["qb"][1]), qb_bar[1])

    # Tie both heads of the end dummies to the ring
    for name in resistors:
        if name.startswith("xrdum"):
            outer = RING / 2 if slots[name] < 0 else width - RING / 2
            for head in (array_y + 0.14, array_y + RES_HEAD + RES_BODY + 0.14):
                box(top, MET1, outer, head, head_x(name), head + 1.8)

    # Tie the shared collectors down to the ring
    for step in (0, 2, 4):
        box(top, LI, pnp_x + step * PNP_PITCH + 3.0, RING / 2, pnp_x + step * PNP_PITCH + 3.8, pnp_y + 0.5)

    # Draw the substrate ring
    sides_of_ring = ((0, 0, width, RING), (0, core_height - RING, width, core_height), (0, RING, RING, core_height - RING), (width - RING, RING, width, core_height - RING))
    for x0, y0, x1, y1 in sides_of_ring:
        box(top, TAP, x0, y0, x1, y1)
        box(top, PSDM, x0 - RING_IMPLANT, y0 - RING_IMPLANT, x1 + RING_IMPLANT, y1 + RING_IMPLANT)
        box(top, LI, x0, y0, x1, y1)
        box(top, MET1, x0, y0, x1, y1)
        cuts(top, LICON, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2, 0.17, 0.68)
        cuts(top, MCON, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2, 0.17, 0.68)

    # Label the ports, then the inner nets that benches and the centroid measurement name
    for net, y in joiner_y.items():
        pin(top, net, MET2, centre - 1.0, y - 0.2, centre + 1.0, y + 0.2)
    y = track_y("bottom", "vtop")
    pin(top, "vtop", MET2, centre - 0.6, y - TRACK_WIDTH / 2, centre + 0.6, y + TRACK_WIDTH / 2)
    x, y = head_x("xrd_top_2"), track_y("bottom", "vtrim")
    pin(top, "vtrim", MET2, x - RES_PAD / 2, y - TRACK_WIDTH / 2, x + RES_PAD / 2, y + TRACK_WIDTH / 2)
    pin(top, "vss", MET1, 0, 0, width, RING)
    label(top, "vss", MET1, centre, core_height - RING / 2)
    label(top, "sa", MET2, gate_x["sa"][0], track_y("bottom", "sa"))
    label(top, "sb", MET2, gate_x["sb"][1], track_y("bottom", "sb"))
    label(top, "rb", MET1, head_x("xr1_1"), array_y + 1.0)
    for net, position in (("qa", Q1_POSITION), ("qb", q2_places[0])):
        label(top, net, MET1, *emitter(*position))

    library.add(top)
    return library, width + 2 * RING_IMPLANT, core_height + 2 * RING_IMPLANT


def main():
    target = ROOT / "build/gds/fw_core.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    library, width, height = build()
    library.write_gds(str(target), timestamp=TIMESTAMP)
    print(f"fw_core_layout: wrote {target}, {width:.2f} by {height:.2f} um")


if __name__ == "__main__":
    main()
