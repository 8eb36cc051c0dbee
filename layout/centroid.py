#!/usr/bin/env python3
"""Centroids, spreads and wiring of the core's matched sets"""
import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.pex as pex
import numpy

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
RESISTOR_NETS = {"vtop", "vtrim", "vss", "sa", "sb", "qa", "qb", "rb"}
LABELS = RESISTOR_NETS | {"d1", "d2", "tail"}
RESISTOR_GROUPS = {
    frozenset({"vtop", "sa"}): "r2a",
    frozenset({"sa", "qa"}): "tap_a",
    frozenset({"vtop", "sb"}): "r2b",
    frozenset({"sb", "rb"}): "tap_b",
    frozenset({"rb", "qb"}): "r1",
    frozenset({"vtop", "vtrim"}): "divider_upper",
    frozenset({"vtrim", "vss"}): "divider_lower",
    frozenset({"vss"}): "resistor_dummy",
}
EMITTER_NETS = {"qa": "q1", "qb": "q2", "vss": "pnp_dummy"}
GATE_NETS = {"sa": "pair_a", "sb": "pair_b", "vss": "gate_dummy"}

# Matched sets as (name, first side, second side), each side a list of device groups
MATCHED_SETS = (
    ("q1_q2", ("Q1", ["q1"]), ("Q2", ["q2"])),
    ("r2", ("R2a", ["r2a"]), ("R2b", ["r2b"])),
    ("taps", ("tap A", ["tap_a"]), ("tap B", ["tap_b"])),
    ("r1_leg_a", ("R1", ["r1"]), ("leg A", ["r2a", "tap_a"])),
    ("r1_leg_b", ("R1", ["r1"]), ("leg B", ["r2b", "tap_b"])),
    ("divider", ("upper", ["divider_upper"]), ("lower", ["divider_lower"])),
    ("pair", ("A", ["pair_a"]), ("B", ["pair_b"])),
)

# Arms that set the output as (name, from, to, resistor groups). A node is a label name, or for qa
# and qb the emitters of that net.
ARMS = (
    ("r2a", "vtop", "sa", ["r2a"]),
    ("r2b", "vtop", "sb", ["r2b"]),
    ("tap_a", "sa", "qa", ["tap_a"]),
    ("tap_b", "sb", "rb", ["tap_b"]),
    ("r1", "rb", "qb", ["r1"]),
    ("leg_a", "vtop", "qa", ["r2a", "tap_a"]),
    ("leg_b", "vtop", "rb", ["r2b", "tap_b"]),
    ("divider_upper", "vtop", "vtrim", ["divider_upper"]),
    ("divider_lower", "vtrim", "vss", ["divider_lower"]),
)

# Partner arms, whose wiring must add the same fraction to each. R1 sets the PTAT gain against the leg above it.
PARTNERS = (("r2a", "r2b"), ("tap_a", "tap_b"), ("r1", "leg_a"), ("r1", "leg_b"), ("divider_upper", "divider_lower"))

# Sheet resistance of each conductor and resistance of one cut of the minimum size, typical corner,
# from the kit's Magic technology file for sky130A (section extract, resist and contact lines).
SHEET_OHMS = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CUT_OHMS = {
    "mcon": ("li", "met1", 9.3, 0.17),
    "via": ("met1", "met2", 4.5, 0.15),
    "via2": ("met2", "met3", 3.41, 0.2),
    "via3": ("met3", "met4", 3.41, 0.2),
}

# res_high_po_1p41 from the kit's SKY130 resistor model: rsheet in Ohm per um of body length at this
# width, and rcon, the two contacted ends of one segment together
UNIT_OHMS_PER_UM, UNIT_END_OHMS = 230.05, 254.77

# Metals whose cover of each Q1 and Q2 emitter must agree
COVER_LAYERS = ("li", "met1", "met2", "met3", "met4")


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
    first_moment_um2: float = 0.0
    second_moment_um2: float = 0.0

    @property
    def moment_difference_um2(self):
        return self.first_moment_um2 - self.second_moment_um2

    @property
    def offset(self):
        return (self.first_centroid[0] - self.second_centroid[0], self.first_centroid[1] - self.second_centroid[1])

    @property
    def distance_um(self):
        return math.hypot(*self.offset)

    @property
    def error_ppm(self):
        return GRADIENT_PPM_PER_UM * self.distance_um


@dataclass
class ArmResult:
    name: str
    start: str
    end: str
    ideal_ohms: float
    drawn_ohms: float

    @property
    def wiring_ohms(self):
        return self.drawn_ohms - self.ideal_ohms

    @property
    def wiring_fraction(self):
        return self.wiring_ohms / self.ideal_ohms


@dataclass
class Measurement:
    sets: list
    counts: dict
    cover: dict
    arms: dict

    @property
    def mismatches(self):
        """Each partner pair with the difference of its wiring fractions, in percent"""
        return [(first, second, 100 * abs(self.arms[first].wiring_fraction - self.arms[second].wiring_fraction)) for first, second in PARTNERS]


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

    # Refuse a head on a net that no label and no other head reaches, which would pass for a dummy
    uses = {}
    for _, heads in ends:
        for key, name in heads:
            if name is None:
                uses[key] = uses.get(key, 0) + 1
    for where, heads in ends:
        if any(name is None and uses[key] == 1 for key, name in heads):
            raise CentroidError(f"{where} has an open head")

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


def polygon_moments(polygon, dbu):
    """Area with first and second moments about the origin, holes taken out, in um"""

    def contour(points):
        points = [(point.x * dbu, point.y * dbu) for point in points]
        total = [0.0] * 5
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            terms = (cross / 2, (x0 + x1) * cross / 6, (y0 + y1) * cross / 6,
                     (x0 * x0 + x0 * x1 + x1 * x1) * cross / 12, (y0 * y0 + y0 * y1 + y1 * y1) * cross / 12)
            total = [a + b for a, b in zip(total, terms)]
        return [value if total[0] >= 0 else -value for value in total]

    moments = contour(list(polygon.each_point_hull()))
    for hole in range(polygon.holes()):
        moments = [a - b for a, b in zip(moments, contour(list(polygon.each_point_hole(hole))))]
    return moments


def set_moments(polygons, dbu):
    """Area, first moments and second moments of a group of polygons"""
    total = [0.0] * 5
    for polygon in polygons:
        total = [a + b for a, b in zip(total, polygon_moments(polygon, dbu))]
    return total


def spread_about(moments, x, y):
    """Mean squared distance from (x, y), over the area"""
    area, sum_x, sum_y, sum_xx, sum_yy = moments
    return (sum_xx - 2 * x * sum_x + x * x * area + sum_yy - 2 * y * sum_y + y * y * area) / area


def set_centroid(polygons, dbu):
    total = sum_x = sum_y = 0.0
    for polygon in polygons:
        area, x, y = area_centroid(polygon)
        total, sum_x, sum_y = total + area, sum_x + area * x, sum_y + area * y
    return (sum_x / total * dbu, sum_y / total * dbu)


def measure(path, netlist=None):
    """Centroids, spreads, emitter cover and arm wiring of the top cell, with the device count of each group"""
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

    # Compare the two sides of each set, the spread about their common centroid
    results = []
    for name, (first, first_groups), (second, second_groups) in MATCHED_SETS:
        sides = []
        for side, groups in ((first, first_groups), (second, second_groups)):
            polygons = [polygon for group in groups for polygon in devices.get(group, [])]
            if not polygons:
                raise CentroidError(f"set {name} has no {side} devices")
            sides.append((len(polygons), set_centroid(polygons, dbu), set_moments(polygons, dbu)))
        both = [a + b for a, b in zip(sides[0][2], sides[1][2])]
        x, y = both[1] / both[0], both[2] / both[0]
        results.append(SetResult(name, first, second, sides[0][0], sides[1][0], sides[0][1], sides[1][1],
                                 spread_about(sides[0][2], x, y), spread_about(sides[1][2], x, y)))

    cover = emitter_cover(regions, devices, dbu)
    arms = arm_wiring(l2n, layers, regions, labels, devices, dbu)
    return Measurement(results, counts, cover, arms)


def emitter_cover(regions, devices, dbu):
    """Area of each metal over every Q1 and Q2 emitter, as layer: list of um2"""
    emitters = devices.get("q1", []) + devices.get("q2", [])
    cover = {}
    for layer in COVER_LAYERS:
        cover[layer] = [(regions[layer] & db.Region(polygon)).area() * dbu * dbu for polygon in emitters]
    return cover


def contact_port(regions, area, where):
    """The li port over the contacts inside an area, as the bounding box of its licon cuts"""
    contacts = regions["licon"] & db.Region(area)
    if contacts.is_empty():
        raise CentroidError(f"{where} has no contact")
    return db.Polygon(contacts.bbox())


def unit_ohms(body, dbu):
    box = body.bbox()
    return UNIT_OHMS_PER_UM * max(box.width(), box.height()) * dbu + UNIT_END_OHMS


def resistor_heads(regions, body, dbu):
    """Both contact ports of a resistor body"""
    heads = regions["poly"] - regions["polyres"]
    ports = []
    for point in resistor_ends(body, dbu):
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        head = heads.interacting(probe)
        if head.is_empty():
            raise CentroidError(f"resistor body at {um(dbu, body.bbox().center())} has no head at {um(dbu, point)}")
        ports.append(contact_port(regions, next(iter(head.each())), f"resistor head at {um(dbu, point)}"))
    return ports


class Network:
    """Resistors between named nodes, solved for the resistance between two of them

    Joins of zero resistance are merged before solving, because a stiff stand-in for them would
    leave the matrix too ill-conditioned to resolve an Ohm of wiring against 200 kOhm.
    """

    def __init__(self):
        self.edges = []
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def add(self, a, b, ohms):
        if ohms <= 0.0:
            self.parent[self.find(a)] = self.find(b)
        else:
            self.edges.append((a, b, ohms))

    def resistance(self, start, end):
        edges = [(self.find(a), self.find(b), ohms) for a, b, ohms in self.edges]
        start, end = self.find(start), self.find(end)
        if start == end:
            return 0.0

        # Keep the part that start reaches
        neighbours = {}
        for a, b, _ in edges:
            neighbours.setdefault(a, []).append(b)
            neighbours.setdefault(b, []).append(a)
        if start not in neighbours or end not in neighbours:
            return None
        reached, pending = {start}, [start]
        while pending:
            for other in neighbours[pending.pop()]:
                if other not in reached:
                    reached.add(other)
                    pending.append(other)
        if end not in reached:
            return None

        # Drive 1 A from start into end, which is grounded
        order = {node: position for position, node in enumerate(sorted(reached - {end}, key=str))}
        matrix = numpy.zeros((len(order), len(order)))
        for a, b, ohms in edges:
            if a not in reached or a == b:
                continue
            conductance = 1.0 / ohms
            for node, other in ((a, b), (b, a)):
                if node in order:
                    matrix[order[node], order[node]] += conductance
                    if other in order:
                        matrix[order[node], order[other]] -= conductance
        current = numpy.zeros(len(order))
        current[order[start]] = 1.0
        return float(numpy.linalg.solve(matrix, current)[order[start]])


def wiring_tech(ids):
    tech = pex.RExtractorTech()
    for layer, ohms in SHEET_OHMS.items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer, conductor.resistance = ids[layer], ohms
        tech.add_conductor(conductor)
    for cut, (bottom, top, ohms, size) in CUT_OHMS.items():
        via = pex.RExtractorTechVia()
        via.cut_layer, via.bottom_conductor, via.top_conductor = ids[cut], ids[bottom], ids[top]
        via.resistance = ohms * size * size
        tech.add_via(via)
    return tech


def arm_wiring(l2n, layers, regions, labels, devices, dbu):
    """Drawn and ideal resistance of every arm, the wiring taken from the GDS

    A resistor unit ends at its licon cuts, so its li, mcon and met1 pad count as wiring. They are
    nearly the same in every unit and scale with the arm, so they largely cancel between partners.
    """
    names = list(SHEET_OHMS) + list(CUT_OHMS)
    ids = {name: index for index, name in enumerate(names)}
    tech = wiring_tech(ids)

    def cluster(layer, point):
        net = l2n.probe_net(layers[layer], point)
        if net is None:
            raise CentroidError(f"no {layer} at {um(dbu, point)}")
        return net

    # Find every terminal: resistor heads, emitters of qa and qb, and label points
    emitter_ports = {"qa": devices.get("q1", []), "qb": devices.get("q2", [])}
    label_points = {}
    for text, conductor, position in labels:
        label_points.setdefault(text, []).append((conductor, position))

    arms = {}
    for arm, start, end, groups in ARMS:
        drawn, ideal = Network(), Network()
        ports = {}

        def attach(key, layer, shape):
            point = shape if isinstance(shape, db.Point) else inner_point(shape)
            net = cluster(layer, point)
            ports.setdefault(net.cluster_id, (net, []))[1].append((key, layer, shape))
            return net.cluster_id

        # Put each unit between its two heads
        bodies = [polygon for group in groups for polygon in devices.get(group, [])]
        if not bodies:
            raise CentroidError(f"arm {arm} has no resistors")
        for number, body in enumerate(bodies):
            ohms = unit_ohms(body, dbu)
            heads = resistor_heads(regions, body, dbu)
            ends = [attach(("head", number, side), "li", port) for side, port in enumerate(heads)]
            drawn.add(("head", number, 0), ("head", number, 1), ohms)
            ideal.add(("net", ends[0]), ("net", ends[1]), ohms)

        # Join each node name at its label points, or for qa and qb at the emitters. Islands that carry one
        # label are joined at their labels, as the level above would join them.
        for name in (start, end):
            if name in emitter_ports:
                if not emitter_ports[name]:
                    raise CentroidError(f"arm {arm} ends on {name}, which has no emitter")
                for emitter in emitter_ports[name]:
                    port = contact_port(regions, emitter, f"emitter at {um(dbu, emitter.bbox().center())}")
                    ideal.add(("terminal", name), ("net", attach(("terminal", name), "li", port)), 0.0)
            else:
                if name not in label_points:
                    raise CentroidError(f"arm {arm} needs a label {name}")
        for name, points in label_points.items():
            for conductor, position in points:
                net = l2n.probe_net(layers[conductor], position)
                if net is not None and net.cluster_id in ports:
                    node = ("terminal", name) if name in (start, end) and name not in emitter_ports else ("name", name)
                    attach(node, conductor, position)
                    ideal.add(node, ("net", net.cluster_id), 0.0)

        # Extract the wiring of every net that holds a terminal
        for key, (net, members) in ports.items():
            geometry = {ids[name]: l2n.shapes_of_net(net, layers[name], True) for name in names}
            vertex, polygon, keys = {}, {}, {}
            for node, layer, shape in members:
                if isinstance(shape, db.Point):
                    vertex.setdefault(ids[layer], []).append(shape)
                    keys[("vertex", ids[layer], len(vertex[ids[layer]]) - 1)] = node
                else:
                    polygon.setdefault(ids[layer], []).append(shape)
                    keys[("polygon", ids[layer], len(polygon[ids[layer]]) - 1)] = node
            extracted = pex.RNetExtractor.new(dbu).extract(tech, geometry, vertex, polygon)

            def node_key(node):
                kind = str(node.type())
                if kind == "VertexPort":
                    return keys[("vertex", node.layer(), node.port_index())]
                if kind == "PolygonPort":
                    return keys[("polygon", node.layer(), node.port_index())]
                return ("inner", key, node.object_id())
            for element in extracted.each_element():
                drawn.add(node_key(element.a()), node_key(element.b()), element.resistance())

        resistances = [network.resistance(("terminal", start), ("terminal", end)) for network in (drawn, ideal)]
        if None in resistances:
            raise CentroidError(f"arm {arm} has no path from {start} to {end}")
        arms[arm] = ArmResult(arm, start, end, resistances[1], resistances[0])
    return arms


def coupling(path, cell):
    """Capacitance between each pair of nets in the cell's extracted netlist, in fF"""
    found, inside = {}, False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(fields) >= 4:
            try:
                farads = float(fields[3])
            except ValueError:
                raise CentroidError(f"unreadable capacitor line: {line.strip()}") from None
            pair = frozenset(fields[1:3])
            found[pair] = found.get(pair, 0.0) + farads * 1e15
    return found


def worst(results):
    return max(results, key=lambda result: result.distance_um)


def worst_moment(results):
    """The set of equal counts whose two sides differ most in spread"""
    even = [result for result in results if result.first_count == result.second_count]
    return max(even, key=lambda result: abs(result.moment_difference_um2))


def worst_cover(cover):
    """The layer whose cover differs most between Q1 and Q2 emitters, and that difference"""
    spans = {layer: max(areas) - min(areas) if areas else 0.0 for layer, areas in cover.items()}
    layer = max(spans, key=lambda name: spans[name])
    return layer, spans[layer]


def worst_mismatch(measurement):
    return max(measurement.mismatches, key=lambda item: item[2])


def point_text(point):
    return f"({point[0]:.3f}, {point[1]:.3f})"


def report_coupling(netlist, cell):
    found = coupling(netlist, cell)
    pairs = [("tail", "d1"), ("tail", "d2"), ("sa", "d1"), ("sb", "d2"), ("sa", "sb"), ("qa", "vtop"), ("qb", "vtop")]
    print("centroid: extracted coupling " + ", ".join(f"{a}-{b} {found.get(frozenset({a, b}), 0.0):.2f} fF" for a, b in pairs))
    for net in ("sa", "sb", "qa", "qb"):
        neighbours = sorted(((value, next(iter(pair - {net}))) for pair, value in found.items() if net in pair and len(pair) == 2), reverse=True)
        print(f"centroid: neighbours of {net} " + ", ".join(f"{other} {value:.2f} fF" for value, other in neighbours[:5]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroid offsets, spreads and wiring of the matched sets in a drawn core")
    parser.add_argument("gds")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="extracted netlist to hold the device counts to (default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    print(f"centroid: reading {arguments.gds}" + (f", checking against {arguments.netlist}" if arguments.netlist else ""))
    try:
        measurement = measure(arguments.gds, arguments.netlist)
        if arguments.netlist:
            report_coupling(arguments.netlist, "fw_core")
    except (CentroidError, RuntimeError) as error:
        print(f"centroid: error: {error}", file=sys.stderr)
        return 1
    results = measurement.sets
    print("centroid: devices " + ", ".join(f"{group} {count}" for group, count in measurement.counts.items()))

    # Print each set, then each arm and its partner
    for result in results:
        print(
            f"{result.name:9s} {result.first} x{result.first_count} at {point_text(result.first_centroid)}"
            f"  {result.second} x{result.second_count} at {point_text(result.second_centroid)} um"
            f"  offset {point_text(result.offset)}, {result.distance_um:.4f} um, {result.error_ppm:.2f} ppm,"
            f" spread {result.first_moment_um2:.1f} against {result.second_moment_um2:.1f} um2"
        )
    for layer, areas in measurement.cover.items():
        print(f"centroid: {layer} over Q1 and Q2 emitters " + " ".join(f"{area:.3f}" for area in areas) + " um2")
    for arm in measurement.arms.values():
        print(f"arm {arm.name:14s} {arm.start} to {arm.end}: {arm.ideal_ohms / 1e3:.2f} kOhm, wiring {arm.wiring_ohms:.3f} Ohm, {100 * arm.wiring_fraction:.5f} %")
    for first, second, percent in measurement.mismatches:
        print(f"partners {first} and {second}: {percent:.5f} %")

    highest = worst(results)
    spread = worst_moment(results)
    layer, cover = worst_cover(measurement.cover)
    first, second, percent = worst_mismatch(measurement)
    print(f"centroid: worst set {highest.name}, worst spread {spread.name}, worst cover {layer}, worst partners {first} and {second}")
    print(f"centroid_offset_um = {highest.distance_um:.4f}")
    print(f"gradient_error_ppm = {highest.error_ppm:.3f}")
    print(f"second_moment_um2 = {abs(spread.moment_difference_um2):.3f}")
    print(f"emitter_cover_um2 = {cover:.4f}")
    print(f"wiring_mismatch_pct = {percent:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
