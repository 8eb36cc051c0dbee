#!/usr/bin/env python3
"""Centroid offsets of the core's matched sets"""
import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layer and datatype of each drawn layer
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "pnpid": (82, 44),
    "lvtn": (125, 44),
}
LABEL_PURPOSES = (5, 16)
LABELLED_CONDUCTORS = ("li", "met1", "met2", "met3", "met4")

# Linear gradient of 1 % per mm, in ppm per um
GRADIENT_PPM_PER_UM = 10.0

GDS_HEADER = b"\x00\x06\x00\x02"
RESISTOR_NETS = {"vtop", "vbg", "vss", "sa", "sb", "qa", "qb", "rb"}
LABELS = RESISTOR_NETS | {"d1", "d2", "tail"}
RESISTOR_GROUPS = {
    frozenset({"vtop", "sa"}): "leg_a",
    frozenset({"sa", "qa"}): "leg_a",
    frozenset({"vtop", "sb"}): "leg_b",
    frozenset({"sb", "rb"}): "leg_b",
    frozenset({"rb", "qb"}): "r1",
    frozenset({"vtop", "vbg"}): "divider_upper",
    frozenset({"vbg", "vss"}): "divider_lower",
    frozenset({"vss"}): "resistor_dummy",
}
EMITTER_NETS = {"qa": "q1", "qb": "q2", "vss": "pnp_dummy"}
GATE_NETS = {"sa": "pair_a", "sb": "pair_b", "vss": "gate_dummy"}

# Matched sets as (name, first side, second side), each side a list of device groups
MATCHED_SETS = (
    ("q1_q2", ("Q1", ["q1"]), ("Q2", ["q2"])),
    ("legs", ("leg A", ["leg_a"]), ("leg B", ["leg_b"])),
    ("r1_r2", ("R1", ["r1"]), ("R2", ["leg_a", "leg_b"])),
    ("divider", ("upper", ["divider_upper"]), ("lower", ["divider_lower"])),
    ("pair", ("A", ["pair_a"]), ("B", ["pair_b"])),
)


class CentroidError(Exception):
    pass


@dataclass
class SetResult:
    name: str
    first: str
    second: str
    first_count: int
    second_count: int
    first_centroid: tuple
    second_centroid: tuple

    @property
    def offset(self):
        return (self.first_centroid[0] - self.second_centroid[0], self.first_centroid[1] - self.second_centroid[1])

    @property
    def distance_um(self):
        return math.hypot(*self.offset)

    @property
    def error_ppm(self):
        return GRADIENT_PPM_PER_UM * self.distance_um


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"no such file: {path}")
    with path.open("rb") as stream:
        head = stream.read(4)
    if not head:
        raise CentroidError(f"empty file: {path}")
    if head != GDS_HEADER:
        raise CentroidError(f"not a GDS stream: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"unreadable GDS {path}: {str(error).splitlines()[0]}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CentroidError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def flat_copy(layout, top):
    """Flatten every drawn layer into one cell, keeping only the top cell's own labels"""
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(top.name)
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        source = layout.find_layer(number, datatype)
        regions[name] = db.Region(top.begin_shapes_rec(source)) if source is not None else db.Region()
        regions[name].merge()

    # Cut diffusion at the gates and poly at the resistor bodies
    conductors = dict(regions)
    conductors["diff"] = regions["diff"] - regions["poly"]
    conductors["poly"] = regions["poly"] - regions["polyres"]

    # Insert trapezoids, never polygons with holes. KLayout 0.30 splits a large polygon with holes so that some
    # holes fill, which joined the Q2 emitters to vss through their base rings.
    for name, region in conductors.items():
        cell.shapes(flat.layer(*LAYERS[name])).insert(region.decompose_trapezoids_to_region())

    # Keep labels of the top cell alone, as the kit cells carry their own
    labels = []
    for conductor in LABELLED_CONDUCTORS:
        number = LAYERS[conductor][0]
        for purpose in LABEL_PURPOSES:
            source = layout.find_layer(number, purpose)
            if source is None:
                continue
            for shape in top.shapes(source).each():
                if shape.is_text():
                    labels.append((shape.text_string.strip(), conductor, db.Point() + shape.text.trans.disp))
    return flat, cell, regions, labels


def extract(flat, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    layers = {name: l2n.make_layer(flat.layer(*LAYERS[name]), name) for name in LAYERS if name not in ("polyres", "pnpid", "lvtn")}
    stack = [
        ("diff", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"),
        ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
        ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
    ]
    for layer in layers.values():
        l2n.connect(layer)
    for lower, upper in stack:
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def um(dbu, point):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def name_nets(l2n, layers, labels, dbu):
    names = {}
    for text, conductor, position in labels:
        if not text:
            raise CentroidError(f"empty label on {conductor} at {um(dbu, position)}")
        net = l2n.probe_net(layers[conductor], position)
        if net is None:
            raise CentroidError(f"label {text} at {um(dbu, position)} is on no {conductor} shape")
        names.setdefault(net.cluster_id, set()).add(text)
    for found in names.values():
        if len(found) > 1:
            raise CentroidError(f"one net carries the labels {', '.join(sorted(found))}")
    return {key: found.pop() for key, found in names.items()}


def inner_point(polygon):
    """A point strictly inside the polygon, for probing"""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def area_centroid(polygon):
    def contour(points):
        area = moment_x = moment_y = 0.0
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area += cross
            moment_x += (a.x + b.x) * cross
            moment_y += (a.y + b.y) * cross
        return abs(area) / 2, moment_x / (3 * area), moment_y / (3 * area)

    area, x, y = contour(list(polygon.each_point_hull()))
    total, sum_x, sum_y = area, area * x, area * y
    for hole in range(polygon.holes()):
        area, x, y = contour(list(polygon.each_point_hole(hole)))
        total, sum_x, sum_y = total - area, sum_x - area * x, sum_y - area * y
    return total, sum_x / total, sum_y / total


def net_name(l2n, layer, point, nets):
    net = l2n.probe_net(layer, point)
    if net is None:
        return None, None
    return net.cluster_id, nets.get(net.cluster_id)


def classify_points(l2n, layer, shapes, nets, groups, kind, dbu):
    """Group shapes by the labelled net found at each one's inner point"""
    found = []
    for polygon in shapes.each():
        point = inner_point(polygon)
        _, name = net_name(l2n, layer, point, nets)
        if name is None:
            raise CentroidError(f"{kind} at {um(dbu, point)} is on an unlabelled net")
        if name not in groups:
            raise CentroidError(f"{kind} at {um(dbu, point)} is on net {name}, expected {' or '.join(sorted(groups))}")
        found.append((groups[name], polygon))
    return found


def resistor_ends(polygon, dbu):
    box = polygon.bbox()
    step = max(1, round(0.005 / dbu))
    if box.width() >= box.height():
        middle = box.center().y
        return db.Point(box.left - step, middle), db.Point(box.right + step, middle)
    middle = box.center().x
    return db.Point(middle, box.bottom - step), db.Point(middle, box.top + step)


def classify_resistors(l2n, layer, bodies, nets, dbu):
    """Find both heads' nets of every resistor body"""
    polygons, ends = [], []
    for polygon in bodies.each():
        where = f"resistor body at {um(dbu, polygon.bbox().center())}"
        heads = []
        for point in resistor_ends(polygon, dbu):
            key, name = net_name(l2n, layer, point, nets)
            if key is None:
                raise CentroidError(f"{where} has no head at {um(dbu, point)}")
            heads.append((key, name))
        polygons.append(polygon)
        ends.append((where, heads))
    return list(zip(resistor_groups(ends), polygons))


def resistor_groups(ends):
    """Join resistors through their unlabelled nets and name each group by the labelled nets it touches"""
    for where, heads in ends:
        for _, name in heads:
            if name is not None and name not in RESISTOR_NETS:
                raise CentroidError(f"{where} is on net {name}")
    parent = list(range(len(ends)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    first_on = {}
    for index, (_, heads) in enumerate(ends):
        for key, name in heads:
            if name is None:
                parent[root(index)] = root(first_on.setdefault(key, index))

    touched = {}
    for index, (_, heads) in enumerate(ends):
        touched.setdefault(root(index), set()).update(name for _, name in heads if name is not None)

    groups = []
    for index, (where, _) in enumerate(ends):
        signature = frozenset(touched[root(index)])
        if signature not in RESISTOR_GROUPS:
            members = sum(1 for other in range(len(ends)) if root(other) == root(index))
            nets_touched = ", ".join(sorted(signature)) or "no labelled net"
            raise CentroidError(f"{where} is one of {members} resistors joining {nets_touched}, which is no known part")
        groups.append(RESISTOR_GROUPS[signature])
    return groups


def netlist_counts(path, cell):
    """Count the devices of each group in the cell's extracted netlist, sorted by the same nets"""
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"no such netlist: {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    inside, found, counts, ends = False, False, {}, []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            models = [index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
            if not models:
                continue
            nodes, model = fields[1:models[0]], fields[models[0]]
            where = f"netlist device {fields[0]}"
            if model.startswith("sky130_fd_pr__pnp") and len(nodes) == 3:
                group = EMITTER_NETS.get(nodes[2])
            elif model.startswith("sky130_fd_pr__nfet_01v8_lvt") and len(nodes) == 4:
                group = GATE_NETS.get(nodes[1])
            elif model.startswith("sky130_fd_pr__res_high_po") and len(nodes) == 3:
                ends.append((where, [(node, node if node in LABELS else None) for node in nodes[:2]]))
                continue
            else:
                continue
            if group is None:
                raise CentroidError(f"{where} ({model}) is on an unexpected net")
            counts[group] = counts.get(group, 0) + 1
    if not found:
        raise CentroidError(f"{path} holds no subcircuit {cell}")
    for group in resistor_groups(ends):
        counts[group] = counts.get(group, 0) + 1
    return counts


def set_centroid(polygons, dbu):
    total = sum_x = sum_y = 0.0
    for polygon in polygons:
        area, x, y = area_centroid(polygon)
        total, sum_x, sum_y = total + area, sum_x + area * x, sum_y + area * y
    return (sum_x / total * dbu, sum_y / total * dbu)


def measure(path, netlist=None):
    """Return one SetResult for each matched set of the top cell, and the device count of each group"""
    layout, top = read_layout(path)
    flat, cell, regions, labels = flat_copy(layout, top)
    dbu = flat.dbu
    l2n, layers = extract(flat, cell)
    nets = name_nets(l2n, layers, labels, dbu)

    # Find the devices' own shapes
    emitters = regions["diff"].inside(regions["pnpid"])
    bodies = regions["polyres"] & regions["poly"]
    gates = (regions["poly"] & regions["diff"]).inside(regions["lvtn"])

    # Sort every device into its group by net
    devices = {}
    found = classify_points(l2n, layers["diff"], emitters, nets, EMITTER_NETS, "emitter", dbu)
    found += classify_resistors(l2n, layers["poly"], bodies, nets, dbu)
    found += classify_points(l2n, layers["poly"], gates, nets, GATE_NETS, "gate", dbu)
    for group, polygon in found:
        devices.setdefault(group, []).append(polygon)
    counts = {group: len(polygons) for group, polygons in sorted(devices.items())}

    # Hold the drawing to the extracted netlist, so that the figures are this circuit's
    if netlist is not None:
        extracted = netlist_counts(netlist, top.name)
        for group in sorted(set(counts) | set(extracted)):
            if counts.get(group, 0) != extracted.get(group, 0):
                raise CentroidError(f"the GDS holds {counts.get(group, 0)} {group} devices and the netlist {extracted.get(group, 0)}")

    # Compare the two sides of each set
    results = []
    for name, (first, first_groups), (second, second_groups) in MATCHED_SETS:
        sides = []
        for side, groups in ((first, first_groups), (second, second_groups)):
            polygons = [polygon for group in groups for polygon in devices.get(group, [])]
            if not polygons:
                raise CentroidError(f"set {name} has no {side} devices")
            sides.append((len(polygons), set_centroid(polygons, dbu)))
        results.append(SetResult(name, first, second, sides[0][0], sides[1][0], sides[0][1], sides[1][1]))
    return results, counts


def worst(results):
    return max(results, key=lambda result: result.distance_um)


def point_text(point):
    return f"({point[0]:.3f}, {point[1]:.3f})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroid offsets of the matched sets in a drawn core")
    parser.add_argument("gds")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="extracted netlist to hold the device counts to (default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    print(f"centroid: reading {arguments.gds}" + (f", checking against {arguments.netlist}" if arguments.netlist else ""))
    try:
        results, counts = measure(arguments.gds, arguments.netlist)
    except (CentroidError, RuntimeError) as error:
        print(f"centroid: error: {error}", file=sys.stderr)
        return 1
    print("centroid: devices " + ", ".join(f"{group} {count}" for group, count in counts.items()))

    for result in results:
        print(
            f"{result.name:8s} {result.first} x{result.first_count} at {point_text(result.first_centroid)}"
            f"  {result.second} x{result.second_count} at {point_text(result.second_centroid)} um"
            f"  offset {point_text(result.offset)}, {result.distance_um:.4f} um, {result.error_ppm:.2f} ppm"
        )
    highest = worst(results)
    print(f"centroid: worst set {highest.name}")
    print(f"centroid_offset_um = {highest.distance_um:.4f}")
    print(f"gradient_error_ppm = {highest.error_ppm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
