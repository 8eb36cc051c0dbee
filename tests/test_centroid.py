"""Centroid measurement of the drawn core"""
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/centroid.py"
sys.path.insert(0, str(ROOT / "layout"))
import centroid  # noqa: E402

LAYER = centroid.LAYERS
PNP_PITCH = 6.44
PNP_SIZE = 6.7
RES_PITCH = 3.0
RES_X = 20.0
RES_Y = 65.0
RES_LENGTH = 45.0
RES_WIDTH = 1.41
HEAD = 2.08
MOS_PITCH = 3.0
PAIR_ROWS = (135.0, 150.0)

# Symmetric resistor array as (column, top net, bottom net, group). The left half mirrors the right with legs A
# and B exchanged, so both legs have the same centroid and spread. Nets named n* are unlabelled: na1 and nb-1
# are joined by met1 straps over the heads between, the others by li straps between neighbouring heads.
RESISTORS = [(0, "rb", "qb", "r1")]
for side, (a, b) in ((1, ("a", "b")), (-1, ("b", "a"))):
    bottom = {"a": "qa", "b": "rb"}
    RESISTORS += [
        (side * 1, f"s{a}", bottom[a], f"tap_{a}"),
        (side * 2, f"s{b}", bottom[b], f"tap_{b}"),
        (side * 3, f"s{b}", bottom[b], f"tap_{b}"),
        (side * 4, f"s{a}", bottom[a], f"tap_{a}"),
        (side * 5, f"s{a}", f"n{a}{side}", f"r2{a}"),
        (side * 6, f"n{b}{side}", f"s{b}", f"r2{b}"),
        (side * 7, f"n{b}{side}", "vtop", f"r2{b}"),
        (side * 8, "vtop", f"n{a}{side}", f"r2{a}"),
        (side * 9, "vtop", f"nd{side}", "divider_upper"),
        (side * 10, "vtrim", f"nd{side}", "divider_upper"),
        (side * 11, "vtrim", "vss", "divider_lower"),
        (side * 12, "vss", "vss", "resistor_dummy"),
    ]
PORTS = {"vtop", "vtrim", "vss"}
UNIT_OHMS = 230.05 * 45 + 254.77

# Q1's path in the drawing below: one mcon, via and via2 cut of 0.2 um, each scaled from its minimum size, and
# the 0.5 um met3 escape from Q1's centre to its label
ESCAPE_UM = 4 * PNP_PITCH + PNP_SIZE + 4.5 - (2 * PNP_PITCH + PNP_SIZE / 2)
QA_PATH_OHMS = 9.3 * 0.17 ** 2 / 0.04 + 4.5 * 0.15 ** 2 / 0.04 + 3.41 + 0.047 * ESCAPE_UM / 0.5
ABBA = ("DABBAD", "DBAABD")
GATE_NET = {"A": "sa", "B": "sb", "D": "vss"}


def default_roles():
    roles = {}
    for i in range(5):
        for j in range(5):
            inner = 1 <= i <= 3 and 1 <= j <= 3
            roles[i, j] = "qa" if (i, j) == (2, 2) else "qb" if inner else "vss"
    return roles


class Drawing:
    def __init__(self, name="fw_core"):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1, cell=None):
        number, datatype = LAYER[layer]
        (cell or self.top).add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(self, text, layer, x, y, purpose=5):
        self.top.add(gdstk.Label(text, (x, y), layer=LAYER[layer][0], texttype=purpose))

    def stack(self, x, y, upto, half=0.5):
        """Contact from li at (x, y) up to the metal named by upto"""
        steps = [("mcon", "met1"), ("via", "met2"), ("via2", "met3"), ("via3", "met4")]
        self.box("li", x - half, y - half, x + half, y + half)
        if upto == "li":
            return
        for cut, metal in steps:
            self.box(cut, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.box(metal, x - half, y - half, x + half, y + half)
            if metal == upto:
                return

    def save(self, path):
        self.library.write_gds(str(path), timestamp=None)
        return path


def pnp_unit(drawing):
    """One emitter on li inside PNPID and a base ring, with a label of its own that the measurement must ignore"""
    unit = drawing.library.new_cell("pnp_unit")
    middle = PNP_SIZE / 2
    drawing.box("pnpid", 0, 0, PNP_SIZE, PNP_SIZE, unit)
    drawing.box("diff", middle - 1.7, middle - 1.7, middle + 1.7, middle + 1.7, unit)
    drawing.box("licon", middle - 0.085, middle - 0.085, middle + 0.085, middle + 0.085, unit)
    drawing.box("li", 1.615, 1.615, 5.085, 5.085, unit)
    outer = gdstk.rectangle((0.945, 0.945), (5.755, 5.755))
    inner = gdstk.rectangle((1.305, 1.305), (5.395, 5.395))
    unit.add(*gdstk.boolean(outer, inner, "not", layer=LAYER["li"][0], datatype=LAYER["li"][1]))
    outer = gdstk.rectangle((0.13, 0.13), (6.57, 6.57))
    inner = gdstk.rectangle((0.625, 0.625), (6.075, 6.075))
    unit.add(*gdstk.boolean(outer, inner, "not", layer=LAYER["li"][0], datatype=LAYER["li"][1]))
    unit.add(gdstk.Label("Emitter", (middle, middle), layer=67, texttype=5))
    return unit


def draw_pnps(drawing, roles):
    unit = pnp_unit(drawing)
    span = 4 * PNP_PITCH + PNP_SIZE
    plate = gdstk.rectangle((0, 0), (span, span))
    for (i, j), net in roles.items():
        x, y = i * PNP_PITCH, j * PNP_PITCH
        drawing.top.add(gdstk.Reference(unit, (x, y)))
        middle_x, middle_y = x + PNP_SIZE / 2, y + PNP_SIZE / 2
        if net == "qb":
            drawing.stack(middle_x, middle_y, "met2")
        elif net == "vss":
            drawing.stack(middle_x, middle_y, "met1")
            drawing.box("li", x + 1.0, y + 3.0, x + 1.8, y + 3.7)
        else:
            # Escape on met3 through a hole in the Q2 plate
            drawing.stack(middle_x, middle_y, "met3")
            plate = gdstk.boolean(plate, gdstk.rectangle((middle_x - 1, middle_y - 1), (middle_x + 1, middle_y + 1)), "not")
            drawing.box("met3", middle_x - 0.25, middle_y - 0.25, span + 5, middle_y + 0.25)
            drawing.label(net, "met3", span + 4.5, middle_y)

        # Tie the base ring to the shared collector rings
        drawing.box("li", x + 0.4, y + 3.0, x + 1.2, y + 3.7)

    # Q2 plate on met2 and dummy ring on met1
    number, datatype = LAYER["met2"]
    drawing.top.add(*[gdstk.Polygon(polygon.points, layer=number, datatype=datatype) for polygon in plate])
    drawing.label("qb", "met2", 0.5, 0.5)
    low, high = PNP_SIZE / 2, 4 * PNP_PITCH + PNP_SIZE / 2
    for x0, y0, x1, y1 in ((low, low, high, low), (low, high, high, high), (low, low, low, high), (high, low, high, high)):
        drawing.box("met1", x0 - 0.25, y0 - 0.25, x1 + 0.25, y1 + 0.25)
    drawing.label("vss", "met1", low, low, purpose=16)


def draw_resistors(drawing, resistors, shift=None, links=None):
    """Resistor columns, with each n* net joined by an li strap or by a drawn link from links"""
    shift, links = shift or {}, links or {}
    heads = {}
    for column, top_net, bottom_net, group in resistors:
        x = RES_X + column * RES_PITCH
        y = RES_Y + shift.get(group, 0.0)
        drawing.box("poly", x - RES_WIDTH / 2, y - HEAD, x + RES_WIDTH / 2, y + RES_LENGTH + HEAD)
        drawing.box("polyres", x - RES_WIDTH / 2, y, x + RES_WIDTH / 2, y + RES_LENGTH)
        for net, head_y in ((top_net, y + RES_LENGTH + HEAD / 2), (bottom_net, y - HEAD / 2)):
            drawing.box("licon", x - 0.095, head_y - 0.5, x + 0.095, head_y + 0.5)
            drawing.box("li", x - 0.5, head_y - 0.8, x + 0.5, head_y + 0.8)
            if net.startswith("n"):
                heads.setdefault(net, []).append((x, head_y))
            else:
                drawing.label(net, "li", x, head_y, purpose=16 if net in PORTS else 5)

    # Join internal nets with li straps between neighbouring heads, or with their own link
    links = {"na1": strap_link, "nb-1": strap_link} | links
    for net, points in heads.items():
        xs = [x for x, _ in points]
        head_y = points[0][1]
        if net in links:
            links[net](drawing, min(xs), max(xs), head_y)
        else:
            drawing.box("li", min(xs), head_y - 0.4, max(xs), head_y + 0.4)


def contact(drawing, x, y):
    drawing.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    drawing.box("met1", x - 0.5, y - 0.5, x + 0.5, y + 0.5)


def strap_link(drawing, x0, x1, head_y):
    """A met1 strap along the heads, contacted only at its two ends"""
    for x in (x0, x1):
        contact(drawing, x, head_y)
    drawing.box("met1", x0, head_y - 0.4, x1, head_y + 0.4)


def loop_link(width, depth=20.0, via_hops=False):
    """A met1 link that runs down from both heads and across, width um wide, optionally hopping through met2

    Each hop adds two single via cuts in series, 2 x 4.5 Ohm.
    """

    def draw(drawing, x0, x1, head_y):
        for x in (x0, x1):
            contact(drawing, x, head_y)
        bottom = head_y - depth
        drawing.box("met1", x0 - width / 2, bottom, x0 + width / 2, head_y)
        drawing.box("met1", x0 - width / 2, bottom, x1 + width / 2, bottom + width)
        if via_hops:
            middle = head_y - depth / 2
            drawing.box("met1", x1 - width / 2, bottom, x1 + width / 2, middle - 1.0)
            drawing.box("met1", x1 - width / 2, middle + 1.0, x1 + width / 2, head_y)
            drawing.box("met2", x1 - width / 2, middle - 1.5, x1 + width / 2, middle + 1.5)
            for y in (middle - 1.25, middle + 1.25):
                drawing.box("via", x1 - 0.075, y - 0.075, x1 + 0.075, y + 0.075)
        else:
            drawing.box("met1", x1 - width / 2, bottom, x1 + width / 2, head_y)
    return draw


def draw_pair(drawing, rows=ABBA):
    for row_y, pattern in zip(PAIR_ROWS, rows):
        drawing.box("diff", 0, row_y, len(pattern) * MOS_PITCH, row_y + 5)
        for index, finger in enumerate(pattern):
            x = (index + 0.5) * MOS_PITCH
            drawing.box("poly", x - 0.5, row_y - 0.5, x + 0.5, row_y + 7)
            drawing.box("licon", x - 0.085, row_y + 6.2, x + 0.085, row_y + 6.37)
            drawing.box("li", x - 0.4, row_y + 5.9, x + 0.4, row_y + 6.7)
            drawing.label(GATE_NET[finger], "li", x, row_y + 6.3)
    drawing.box("lvtn", -0.5, PAIR_ROWS[0] - 1, len(rows[0]) * MOS_PITCH + 0.5, PAIR_ROWS[1] + 8)

    # Plain MOS outside LVTN, which is no part of the pair
    y = PAIR_ROWS[0]
    drawing.box("diff", 30, y, 33, y + 5)
    drawing.box("poly", 31, y - 0.5, 32, y + 7)
    drawing.box("licon", 31.4, y + 6.2, 31.6, y + 6.4)
    drawing.box("li", 31.1, y + 5.9, 31.9, y + 6.7)
    drawing.label("tail", "li", 31.5, y + 6.3, purpose=16)


def drawn(roles=None, resistors=RESISTORS, shift=None, pair=ABBA, parts=("pnp", "res", "pair"), links=None):
    drawing = Drawing()
    if "pnp" in parts:
        draw_pnps(drawing, roles or default_roles())
    if "res" in parts:
        draw_resistors(drawing, resistors, shift, links)
    if "pair" in parts:
        draw_pair(drawing, pair)
    return drawing


def build(path, **options):
    return drawn(**options).save(path)


def by_name(path):
    return {result.name: result for result in centroid.measure(path).sets}


SETS = ["q1_q2", "r2", "taps", "r1_leg_a", "r1_leg_b", "divider", "pair"]


def run_script(path, *options, netlist=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True, env=environment)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done, figures


def swapped_roles():
    roles = default_roles()
    roles[2, 2], roles[3, 2] = "qb", "qa"
    return roles


def test_symmetric_core_has_no_offset(tmp_path):
    print("centroid: symmetric array, every set centred")
    measurement = centroid.measure(build(tmp_path / "symmetric.gds"))
    print(f"centroid: devices {measurement.counts}")
    assert measurement.counts == {"q1": 1, "q2": 8, "pnp_dummy": 16, "resistor_dummy": 2, "gate_dummy": 4, "r2a": 4, "r2b": 4, "tap_a": 4,
                                  "tap_b": 4, "r1": 1, "divider_upper": 4, "divider_lower": 2, "pair_a": 4, "pair_b": 4}
    assert [result.name for result in measurement.sets] == SETS
    for result in measurement.sets:
        print(f"centroid: {result.name} offset {result.offset}")
        assert result.distance_um < 1e-6
        assert result.error_ppm < 1e-5


def ring(drawing, outer, inner, layer="li"):
    number, datatype = LAYER[layer]
    drawing.top.add(*gdstk.boolean(gdstk.rectangle(*outer), gdstk.rectangle(*inner), "not", layer=number, datatype=datatype))


def test_islands_in_holes_stay_apart(tmp_path):
    print("centroid: emitter li inside the holes of one large substrate net")
    # KLayout 0.30 splits a large polygon with holes so that some holes fill. On the drawn core that joined
    # Q2 emitters to vss through their base rings; this array and frame reproduce it.
    drawing = Drawing()
    origin = 2.2
    for i in range(5):
        for j in range(5):
            x, y = origin + i * PNP_PITCH, origin + j * PNP_PITCH
            ring(drawing, ((x + 0.13, y + 0.13), (x + 6.57, y + 6.57)), ((x + 0.625, y + 0.625), (x + 6.075, y + 6.075)))
            ring(drawing, ((x + 0.945, y + 0.945), (x + 5.755, y + 5.755)), ((x + 1.305, y + 1.305), (x + 5.395, y + 5.395)))
            drawing.box("li", x + 0.4, y + 3.0, x + 1.2, y + 3.7)
            if i in (0, 4) or j in (0, 4):
                drawing.box("li", x + 1.0, y + 3.0, x + 1.8, y + 3.7)
            drawing.box("li", x + 1.615, y + 1.615, x + 5.085, y + 5.085)
    ring(drawing, ((0, 0), (40, 40)), ((1, 1), (39, 39)))
    drawing.box("li", 0.5, origin + 3.0, origin + 0.5, origin + 3.8)

    layout, top = centroid.read_layout(drawing.save(tmp_path / "holes.gds"))
    flat, cell, _, _ = centroid.flat_copy(layout, top)
    l2n, layers = centroid.extract(flat, cell)
    dbu = flat.dbu
    frame = l2n.probe_net(layers["li"], centroid.db.DPoint(0.5, 0.5).to_itype(dbu)).cluster_id
    joined = [(i, j) for i in range(1, 4) for j in range(1, 4)
              if l2n.probe_net(layers["li"], centroid.db.DPoint(origin + i * PNP_PITCH + 3.35, origin + j * PNP_PITCH + 3.35).to_itype(dbu)).cluster_id == frame]
    print(f"centroid: inner emitters joined to the frame: {joined}")
    assert not joined


def test_counts_and_centroids_of_each_side(tmp_path):
    print("centroid: side counts and absolute centroids")
    results = by_name(build(tmp_path / "symmetric.gds"))
    middle = 2 * PNP_PITCH + PNP_SIZE / 2
    assert (results["q1_q2"].first_count, results["q1_q2"].second_count) == (1, 8)
    assert results["q1_q2"].first_centroid == pytest.approx((middle, middle), abs=1e-6)
    assert results["r1_leg_a"].second_count == 8
    assert results["divider"].first_count == 4
    assert results["r2"].first_centroid == pytest.approx((RES_X, RES_Y + RES_LENGTH / 2), abs=1e-6)
    assert results["pair"].first_centroid == pytest.approx((3 * MOS_PITCH, (PAIR_ROWS[0] + PAIR_ROWS[1]) / 2 + 2.5), abs=1e-6)


def test_centroid_is_area_weighted():
    print("centroid: a 1 um2 and a 3 um2 shape")
    small = centroid.db.Polygon(centroid.db.Box(0, 0, 1000, 1000))
    large = centroid.db.Polygon(centroid.db.Box(10000, 0, 13000, 1000))
    assert centroid.set_centroid([small, large], 0.001) == pytest.approx((8.75, 0.5))
    assert centroid.set_centroid([large, small], 0.001) == pytest.approx((8.75, 0.5))


def test_q1_one_pitch_right(tmp_path):
    print("centroid: Q1 swapped with the Q2 on its right")
    results = by_name(build(tmp_path / "swapped.gds", roles=swapped_roles()))
    offset = results["q1_q2"].offset
    print(f"centroid: q1_q2 offset {offset}")

    # Q1 moves one pitch right and the Q2 mean an eighth of a pitch left
    assert offset[0] == pytest.approx(9 / 8 * PNP_PITCH, abs=1e-4)
    assert offset[1] == pytest.approx(0.0, abs=1e-6)
    assert results["q1_q2"].error_ppm == pytest.approx(10 * 9 / 8 * PNP_PITCH, abs=1e-3)
    for name in SETS[1:]:
        assert results[name].distance_um < 1e-6


def test_leg_b_shifted_up(tmp_path):
    print("centroid: leg B, its R2 and its tap, shifted 2 um in +y")
    results = by_name(build(tmp_path / "shifted.gds", shift={"r2b": 2.0, "tap_b": 2.0}))
    print(f"centroid: r2 {results['r2'].offset}, r1_leg_b {results['r1_leg_b'].offset}")
    assert results["r2"].offset == pytest.approx((0.0, -2.0), abs=1e-6)
    assert results["taps"].offset == pytest.approx((0.0, -2.0), abs=1e-6)
    assert results["r1_leg_b"].offset == pytest.approx((0.0, -2.0), abs=1e-6)
    assert results["r2"].error_ppm == pytest.approx(20.0, abs=1e-6)
    for name in ("r1_leg_a", "divider", "q1_q2"):
        assert results[name].distance_um < 1e-6


def test_tap_a_shifted_down(tmp_path):
    print("centroid: tap A shifted 1.5 um in -y moves the taps and R1 against leg A only")
    results = by_name(build(tmp_path / "tap.gds", shift={"tap_a": -1.5}))
    assert results["taps"].offset == pytest.approx((0.0, -1.5), abs=1e-6)
    assert results["r1_leg_a"].offset == pytest.approx((0.0, 1.5 * 4 / 8), abs=1e-6)
    assert results["r2"].distance_um < 1e-6
    assert results["r1_leg_b"].distance_um < 1e-6


def test_divider_lower_shifted_down(tmp_path):
    print("centroid: divider lower part shifted 3 um in -y")
    results = by_name(build(tmp_path / "divider.gds", shift={"divider_lower": -3.0}))
    assert results["divider"].offset == pytest.approx((0.0, 3.0), abs=1e-6)
    assert results["r2"].distance_um < 1e-6


def test_pair_interleaved_without_common_centroid(tmp_path):
    print("centroid: pair drawn ABAB over ABAB")
    results = by_name(build(tmp_path / "abab.gds", pair=("DABABD", "DABABD")))
    print(f"centroid: pair offset {results['pair'].offset}")
    assert results["pair"].offset == pytest.approx((-MOS_PITCH, 0.0), abs=1e-6)
    assert results["pair"].error_ppm == pytest.approx(10 * MOS_PITCH, abs=1e-6)


def test_pair_stacked_without_cross_coupling(tmp_path):
    print("centroid: pair drawn AAAA over BBBB")
    results = by_name(build(tmp_path / "stacked.gds", pair=("DAAAAD", "DBBBBD")))
    assert results["pair"].offset == pytest.approx((0.0, PAIR_ROWS[0] - PAIR_ROWS[1]), abs=1e-6)


@pytest.mark.parametrize("leg_shift, worst_name, worst_um", [(2.0, "q1_q2", 9 / 8 * PNP_PITCH), (12.0, "r2", 12.0)])
def test_worst_set_is_printed(tmp_path, leg_shift, worst_name, worst_um):
    print(f"centroid: Q1 swapped and R2b shifted {leg_shift} um, worst must be {worst_name}")
    path = build(tmp_path / "both.gds", roles=swapped_roles(), shift={"r2b": leg_shift})
    assert centroid.worst(centroid.measure(path).sets).name == worst_name
    done, figures = run_script(path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert f"worst set {worst_name}" in done.stdout
    assert figures["centroid_offset_um"] == pytest.approx(worst_um, abs=1e-3)
    assert figures["gradient_error_ppm"] == pytest.approx(10 * worst_um, abs=1e-2)


def test_script_prints_every_set(tmp_path):
    print("centroid: script output on the symmetric array")
    done, figures = run_script(build(tmp_path / "symmetric.gds"))
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    for name in SETS:
        assert any(line.startswith(name + " ") for line in done.stdout.splitlines())
    assert sorted(figures) == ["centroid_offset_um", "emitter_cover_um2", "gradient_error_ppm", "second_moment_um2", "wiring_mismatch_pct"]
    assert figures["centroid_offset_um"] == 0.0
    assert figures["gradient_error_ppm"] == 0.0
    assert figures["second_moment_um2"] == 0.0
    assert figures["wiring_mismatch_pct"] == pytest.approx(100 * QA_PATH_OHMS / (UNIT_OHMS / 4), rel=0.02)
    assert figures["emitter_cover_um2"] == pytest.approx(3.0, abs=1e-3)


def write_bytes(path, data):
    path.write_bytes(data)
    return path


def write_truncated(path, source):
    data = source.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


def two_tops(path):
    drawing = Drawing()
    drawing.library.new_cell("stray")
    return drawing.save(path)


def no_cells(path):
    library = gdstk.Library()
    library.write_gds(str(path), timestamp=None)
    return path


def relabel(resistors, column, top_net, bottom_net):
    return [(c, top_net, bottom_net, g) if c == column else (c, t, b, g) for c, t, b, g in resistors]


BROKEN = {
    "missing": (lambda tmp: tmp / "absent.gds", "no such file"),
    "empty": (lambda tmp: write_bytes(tmp / "empty.gds", b""), "empty file"),
    "garbled": (lambda tmp: write_bytes(tmp / "garbled.gds", b"HEADER 600\nBGNLIB\n"), "not a GDS"),
    "truncated": (lambda tmp: write_truncated(tmp / "truncated.gds", build(tmp / "whole.gds")), "unreadable GDS"),
    "no cells": (lambda tmp: no_cells(tmp / "nocells.gds"), "0 top cells"),
    "two top cells": (lambda tmp: two_tops(tmp / "tops.gds"), "2 top cells"),
    "no pair": (lambda tmp: build(tmp / "nopair.gds", parts=("pnp", "res")), "set pair has no A devices"),
    "no PNPs": (lambda tmp: build(tmp / "nopnp.gds", parts=("res", "pair")), "set q1_q2 has no Q1 devices"),
    "no divider lower": (lambda tmp: build(tmp / "nolower.gds", resistors=[r for r in RESISTORS if r[3] != "divider_lower"]),
                         "set divider has no lower devices"),
    "emitter on d1": (lambda tmp: build(tmp / "d1.gds", roles=default_roles() | {(2, 2): "d1"}), "is on net d1, expected qa or qb or vss"),
    "unknown resistor part": (lambda tmp: build(tmp / "vtopqa.gds", resistors=relabel(RESISTORS, 11, "vtop", "qa")),
                              "joining qa, vtop, which is no known part"),
    "resistor on tail": (lambda tmp: build(tmp / "tail.gds", resistors=relabel(RESISTORS, -7, "vtop", "tail")), "is on net tail"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_input_fails(tmp_path, case):
    make, message = BROKEN[case]
    path = make(tmp_path)
    print(f"centroid: {case} must fail with '{message}'")
    with pytest.raises(centroid.CentroidError, match=message):
        centroid.measure(path)
    done, figures = run_script(path)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert message in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert not figures


def test_ambiguous_net_fails(tmp_path):
    print("centroid: qa and qb labels on one net must fail")
    drawing = drawn()
    drawing.label("qa", "met2", 1.0, 1.0)
    with pytest.raises(centroid.CentroidError, match="labels qa, qb"):
        centroid.measure(drawing.save(tmp_path / "ambiguous.gds"))


def test_unlabelled_emitter_fails(tmp_path):
    print("centroid: Q1 with no label must fail")
    drawing = drawn()
    drawing.top.remove(*[label for label in drawing.top.labels if label.text == "qa"])
    with pytest.raises(centroid.CentroidError, match="unlabelled net"):
        centroid.measure(drawing.save(tmp_path / "unlabelled.gds"))


def test_label_off_metal_fails(tmp_path):
    print("centroid: a label on no shape must fail")
    drawing = Drawing()
    draw_pnps(drawing, default_roles())
    drawing.label("vtrim", "met3", -50.0, -50.0, purpose=16)
    with pytest.raises(centroid.CentroidError, match="label vtrim .* is on no met3 shape"):
        centroid.measure(drawing.save(tmp_path / "stray.gds"))


def write_netlist(path, roles=None, resistors=RESISTORS, pair=ABBA, cell="fw_core"):
    """The extracted netlist that the drawing of build() stands for"""
    lines = [f".subckt {cell} vtop vtrim d1 d2 tail vss"]
    for net in (roles or default_roles()).values():
        lines.append(f"X{len(lines)} vss vss {net} sky130_fd_pr__pnp_05v5_W3p40L3p40")
    for _, top_net, bottom_net, _ in resistors:
        lines.append(f"X{len(lines)} {top_net} {bottom_net} vss sky130_fd_pr__res_high_po_1p41 l=45")
    for pattern in pair:
        for finger in pattern:
            drain = {"A": "d1", "B": "d2", "D": "tail"}[finger]
            lines.append(f"X{len(lines)} {drain} {GATE_NET[finger]} tail vss sky130_fd_pr__nfet_01v8_lvt w=5")
            lines.append("+ l=1")
    lines.append(f"X{len(lines)} d1 tail vss vss sky130_fd_pr__nfet_01v8 w=3 l=1")
    lines.append(f".ends {cell}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_netlist_that_matches(tmp_path):
    print("centroid: drawing held to its own netlist")
    gds = build(tmp_path / "core.gds", roles=swapped_roles())
    measurement = centroid.measure(gds, write_netlist(tmp_path / "core.spice", roles=swapped_roles()))
    assert centroid.worst(measurement.sets).name == "q1_q2"
    done, figures = run_script(gds, netlist=tmp_path / "core.spice")
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "checking against" in done.stdout
    assert figures["centroid_offset_um"] == pytest.approx(9 / 8 * PNP_PITCH, abs=1e-3)


def seven_q2():
    roles = default_roles()
    roles[1, 2] = "vss"
    return roles


NETLIST_FAULTS = {
    "one Q2 fewer": (lambda tmp: write_netlist(tmp / "seven.spice", roles=seven_q2()), "the GDS holds 16 pnp_dummy devices and the netlist 17"),
    "divider unit joined to vss": (lambda tmp: write_netlist(tmp / "divider.spice", resistors=relabel(RESISTORS, 11, "vtop", "vss")),
                                   "joining vss, vtop, which is no known part"),
    "A finger as a dummy": (lambda tmp: write_netlist(tmp / "gate.spice", pair=("DABBAD", "DBAABD".replace("A", "D", 1))), "the GDS holds 4 gate_dummy devices and the netlist 5"),
    "missing": (lambda tmp: tmp / "absent.spice", "no such netlist"),
    "other cell": (lambda tmp: write_netlist(tmp / "other.spice", cell="fw_other"), "holds no subcircuit fw_core"),
    "empty": (lambda tmp: write_bytes(tmp / "empty.spice", b""), "holds no subcircuit fw_core"),
}


@pytest.mark.parametrize("case", sorted(NETLIST_FAULTS))
def test_netlist_that_disagrees_fails(tmp_path, case):
    make, message = NETLIST_FAULTS[case]
    gds = build(tmp_path / "core.gds")
    netlist = make(tmp_path)
    print(f"centroid: netlist with {case} must fail with '{message}'")
    with pytest.raises(centroid.CentroidError, match=message):
        centroid.measure(gds, netlist)
    done, figures = run_script(gds, "--netlist", str(netlist))
    print(done.stderr.strip())
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures


def legs_inside_out(inner, outer):
    """The symmetric array with one leg's R2 at columns 5 and 6 and the other's at 7 and 8, li straps only"""
    rows = [row for row in RESISTORS if row[3] not in ("r2a", "r2b")]
    for side in (-1, 1):
        rows += [(side * 5, f"s{inner}", f"n{inner}{side}x", f"r2{inner}"), (side * 6, "vtop", f"n{inner}{side}x", f"r2{inner}"),
                 (side * 7, f"s{outer}", f"n{outer}{side}x", f"r2{outer}"), (side * 8, "vtop", f"n{outer}{side}x", f"r2{outer}")]
    return rows


def test_second_moment_of_legs_one_slot_apart(tmp_path):
    print("centroid: R2a at columns 5 and 6, R2b at 7 and 8 on both sides, as the legs of the first drawn core lay")
    results = by_name(build(tmp_path / "outer.gds", resistors=legs_inside_out("a", "b")))
    spread = ((5 * RES_PITCH) ** 2 + (6 * RES_PITCH) ** 2) / 2 - ((7 * RES_PITCH) ** 2 + (8 * RES_PITCH) ** 2) / 2
    print(f"centroid: r2 spreads {results['r2'].first_moment_um2:.2f} and {results['r2'].second_moment_um2:.2f} um2, expected difference {spread:.2f}")
    assert results["r2"].distance_um < 1e-6
    assert results["r2"].moment_difference_um2 == pytest.approx(spread, abs=1e-3)
    assert results["taps"].moment_difference_um2 == pytest.approx(0.0, abs=1e-6)

    # Exchanged legs give the opposite sign
    results = by_name(build(tmp_path / "swapped.gds", resistors=legs_inside_out("b", "a")))
    assert results["r2"].moment_difference_um2 == pytest.approx(-spread, abs=1e-3)


def set_result(name, first_count, moment):
    return centroid.SetResult(name, "first", "second", first_count, 4, (0.0, 0.0), (0.0, 0.0), moment, 0.0)


@pytest.mark.parametrize("moments, worst_name", [((120.0, -40.0), "r2"), ((40.0, -120.0), "taps")])
def test_worst_spread_in_both_orders(moments, worst_name):
    print(f"centroid: spreads {moments} of r2 and taps, worst must be {worst_name}; sets of unequal counts are left out")
    results = [set_result("r2", 4, moments[0]), set_result("taps", 4, moments[1]), set_result("r1_leg_a", 1, 5000.0)]
    assert centroid.worst_moment(results).name == worst_name


def square(x, y, size):
    return centroid.db.Polygon(centroid.db.Box(round(x * 1000), round(y * 1000), round((x + size) * 1000), round((y + size) * 1000)))


def cover_regions(extra):
    """Three 2 um emitters at x = 0, 10 and 20, each under a 1 um met2 square, with extra shapes as (layer, x, y, size)"""
    regions = {layer: centroid.db.Region() for layer in centroid.COVER_LAYERS}
    for x in (0, 10, 20):
        regions["met2"].insert(square(x + 0.5, 0.5, 1.0))
    for layer, x, y, size in extra:
        regions[layer].insert(square(x, y, size))
    devices = {"q1": [square(0, 0, 2.0)], "q2": [square(10, 0, 2.0), square(20, 0, 2.0)]}
    return centroid.emitter_cover(regions, devices, 0.001)


def test_equal_emitter_cover():
    print("centroid: the same met2 square over three emitters")
    cover = cover_regions([])
    assert cover["met2"] == pytest.approx([1.0, 1.0, 1.0])
    assert centroid.worst_cover(cover)[1] == pytest.approx(0.0)


@pytest.mark.parametrize("extra, layer, span", [
    ([("met3", 10.0, 0.0, 1.5), ("met1", 20.5, 0.5, 0.5)], "met3", 2.25),
    ([("met3", 10.5, 0.5, 0.5), ("met1", 0.0, 0.0, 1.5)], "met1", 2.25),
])
def test_uneven_emitter_cover(extra, layer, span):
    print(f"centroid: extra metal {extra}, worst must be {layer} at {span} um2")
    cover = cover_regions(extra)
    assert centroid.worst_cover(cover) == (layer, pytest.approx(span))


def test_emitter_cover_of_the_drawing(tmp_path):
    print("centroid: the Q2 plate misses Q1 by a 2 um hole less its 1 um stack pad, and Q1's met3 escape crosses one Q2")
    cover = centroid.measure(build(tmp_path / "symmetric.gds")).cover
    assert sorted(cover["met2"]) == pytest.approx([3.4 ** 2 - 4.0 + 1.0] + [3.4 ** 2] * 8)
    assert sorted(cover["met3"]) == pytest.approx([0.0] * 7 + [1.0 + (1.7 - 0.5) * 0.5, 0.5 * 3.4])
    assert centroid.worst_cover(cover) == ("met2", pytest.approx(3.0))


def arms_of(path):
    return centroid.measure(path).arms


def test_wiring_of_the_drawing(tmp_path):
    print(f"centroid: wiring of the symmetric drawing, Q1's path {QA_PATH_OHMS:.3f} Ohm by hand")
    arms = arms_of(build(tmp_path / "symmetric.gds"))
    for arm in arms.values():
        print(f"centroid: {arm.name} {arm.ideal_ohms:.1f} Ohm ideal, {arm.wiring_ohms:.3f} Ohm wiring")
    assert arms["r2a"].ideal_ohms == pytest.approx(UNIT_OHMS, rel=1e-6)
    assert arms["tap_a"].ideal_ohms == pytest.approx(UNIT_OHMS / 4, rel=1e-6)
    assert arms["leg_b"].ideal_ohms == pytest.approx(UNIT_OHMS * 5 / 4, rel=1e-6)
    assert arms["divider_lower"].ideal_ohms == pytest.approx(UNIT_OHMS / 2, rel=1e-6)
    assert arms["r2a"].wiring_ohms == pytest.approx(arms["r2b"].wiring_ohms, rel=1e-6)
    assert arms["tap_a"].wiring_ohms == pytest.approx(QA_PATH_OHMS, rel=0.02)
    assert abs(arms["tap_b"].wiring_ohms) < 0.05


@pytest.mark.parametrize("narrow", ["na1", "nb-1"])
def test_wiring_of_a_narrow_track(tmp_path, narrow):
    other = "nb-1" if narrow == "na1" else "na1"
    print(f"centroid: link {narrow} 0.25 um wide and {other} 0.5 um wide, both 2 x 20 um down and 15 um across")
    path = build(tmp_path / "narrow.gds", links={narrow: loop_link(0.25), other: loop_link(0.5)})
    arms = arms_of(path)

    # The link adds 0.125 Ohm per square over about 55 um, and is one of four in parallel chains
    link_ohms = 0.125 * (2 * 20.0 + 3 * RES_PITCH) * (1 / 0.25 - 1 / 0.5)
    difference = arms["r2a"].wiring_ohms - arms["r2b"].wiring_ohms
    print(f"centroid: r2a less r2b {difference:.3f} Ohm, expected {link_ohms / 4:.3f}")
    sign = 1 if narrow == "na1" else -1
    assert difference == pytest.approx(sign * link_ohms / 4, rel=0.1)
    done, figures = run_script(path)
    assert "partners r2a and r2b: " in done.stdout
    pair = [line for line in done.stdout.splitlines() if line.startswith("partners r2a and r2b")][0]
    assert float(pair.split()[-2]) == pytest.approx(100 * link_ohms / 4 / UNIT_OHMS, rel=0.1)


def test_wiring_of_two_vias(tmp_path):
    print("centroid: link na1 hops through met2 on two single via cuts, 2 x 4.5 Ohm")
    arms = arms_of(build(tmp_path / "vias.gds", links={"na1": loop_link(0.5, via_hops=True), "nb-1": loop_link(0.5)}))
    difference = arms["r2a"].wiring_ohms - arms["r2b"].wiring_ohms
    print(f"centroid: r2a less r2b {difference:.3f} Ohm, expected {9.0 / 4:.3f}")
    assert difference == pytest.approx(9.0 / 4, rel=0.05)


def arm_result(name, wiring):
    ideal = {"r2a": 2e5, "r2b": 2e5, "tap_a": 2e4, "tap_b": 2e4, "r1": 2e4, "leg_a": 2.2e5, "leg_b": 2.2e5, "divider_upper": 2e4, "divider_lower": 3.5e5}[name]
    return centroid.ArmResult(name, "start", "end", ideal, ideal * (1 + wiring))


@pytest.mark.parametrize("taps, divider, worst", [((3e-4, 1e-4), (2e-4, 1.5e-4), ("tap_a", "tap_b", 0.02)),
                                                  ((1e-4, 1.5e-4), (3e-4, 1e-4), ("divider_upper", "divider_lower", 0.02))])
def test_worst_partners_in_both_orders(taps, divider, worst):
    print(f"centroid: fractions of taps {taps} and divider {divider}, worst must be {worst[:2]}")
    fractions = {"r2a": 1e-4, "r2b": 1e-4, "r1": 1e-4, "leg_a": 1e-4, "leg_b": 1e-4,
                 "tap_a": taps[0], "tap_b": taps[1], "divider_upper": divider[0], "divider_lower": divider[1]}
    measurement = centroid.Measurement([], {}, {}, {name: arm_result(name, value) for name, value in fractions.items()})
    first, second, percent = centroid.worst_mismatch(measurement)
    assert (first, second) == worst[:2]
    assert percent == pytest.approx(worst[2])


def test_head_without_contact_fails(tmp_path):
    print("centroid: a divider unit whose top head has no licon must fail, not pass for a dummy")
    drawing = drawn()
    x, y = RES_X + 11 * RES_PITCH, RES_Y + RES_LENGTH + HEAD / 2
    drawing.top.remove(*[polygon for polygon in drawing.top.polygons
                         if (polygon.layer, polygon.datatype) == LAYER["licon"] and abs(polygon.bounding_box()[0][0] + 0.095 - x) < 1e-6
                         and abs(polygon.bounding_box()[0][1] + 0.5 - y) < 1e-6])
    path = drawing.save(tmp_path / "nocontact.gds")
    with pytest.raises(centroid.CentroidError, match="has an open head"):
        centroid.measure(path)
    done, figures = run_script(path)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert not figures


def test_coupling_from_the_netlist(tmp_path):
    print("centroid: capacitors summed by net pair, in either order")
    netlist = tmp_path / "caps.spice"
    netlist.write_text(".subckt fw_core vtop vtrim d1 d2 tail vss\nC0 tail d1 1.5e-14\nC1 d1 tail 5e-15\nC2 d2 tail 2e-14\n.ends fw_core\n"
                       ".subckt other a b\nC9 tail d1 1e-12\n.ends other\n")
    found = centroid.coupling(netlist, "fw_core")
    assert found[frozenset({"tail", "d1"})] == pytest.approx(20.0)
    assert found[frozenset({"tail", "d2"})] == pytest.approx(20.0)


def test_garbled_capacitor_fails(tmp_path):
    print("centroid: a capacitor with no readable value must fail")
    gds = build(tmp_path / "core.gds")
    netlist = write_netlist(tmp_path / "core.spice")
    netlist.write_text(netlist.read_text().replace(".ends fw_core", "C0 tail d1 lots\n.ends fw_core"))
    done, figures = run_script(gds, "--netlist", str(netlist))
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "unreadable capacitor line" in done.stderr
    assert not figures
