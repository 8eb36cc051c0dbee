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

# Symmetric resistor array as (column, top net, bottom net, group). Nets named n* are unlabelled and joined by li straps.
RESISTORS = [(0, "rb", "qb", "r1")]
for side in (-1, 1):
    RESISTORS += [
        (side * 1, "sa", "qa", "leg_a"),
        (side * 2, "sb", "rb", "leg_b"),
        (side * 3, "sa", f"na{side}", "leg_a"),
        (side * 4, "vtop", f"na{side}", "leg_a"),
        (side * 5, "sb", f"nb{side}", "leg_b"),
        (side * 6, "vtop", f"nb{side}", "leg_b"),
        (side * 7, "vtop", "vbg", "divider_upper"),
        (side * 8, "vbg", "vss", "divider_lower"),
        (side * 9, "vss", "vss", "resistor_dummy"),
    ]
PORTS = {"vtop", "vbg", "vss"}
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


def draw_resistors(drawing, resistors, shift=None):
    shift = shift or {}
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

    # Join internal nets with li straps between neighbouring heads
    for points in heads.values():
        xs = [x for x, _ in points]
        head_y = points[0][1]
        drawing.box("li", min(xs), head_y - 0.4, max(xs), head_y + 0.4)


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


def drawn(roles=None, resistors=RESISTORS, shift=None, pair=ABBA, parts=("pnp", "res", "pair")):
    drawing = Drawing()
    if "pnp" in parts:
        draw_pnps(drawing, roles or default_roles())
    if "res" in parts:
        draw_resistors(drawing, resistors, shift)
    if "pair" in parts:
        draw_pair(drawing, pair)
    return drawing


def build(path, **options):
    return drawn(**options).save(path)


def by_name(path):
    results, _ = centroid.measure(path)
    return {result.name: result for result in results}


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
    results, counts = centroid.measure(build(tmp_path / "symmetric.gds"))
    print(f"centroid: devices {counts}")
    assert counts == {"q1": 1, "q2": 8, "pnp_dummy": 16, "resistor_dummy": 2, "gate_dummy": 4, "leg_a": 6, "leg_b": 6, "r1": 1,
                      "divider_upper": 2, "divider_lower": 2, "pair_a": 4, "pair_b": 4}
    assert [result.name for result in results] == ["q1_q2", "legs", "r1_r2", "divider", "pair"]
    for result in results:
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
    assert results["r1_r2"].second_count == 12
    assert results["legs"].first_centroid == pytest.approx((RES_X, RES_Y + RES_LENGTH / 2), abs=1e-6)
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
    for name in ("legs", "r1_r2", "divider", "pair"):
        assert results[name].distance_um < 1e-6


def test_leg_b_shifted_up(tmp_path):
    print("centroid: leg B shifted 2 um in +y")
    results = by_name(build(tmp_path / "shifted.gds", shift={"leg_b": 2.0}))
    print(f"centroid: legs {results['legs'].offset}, r1_r2 {results['r1_r2'].offset}")
    assert results["legs"].offset == pytest.approx((0.0, -2.0), abs=1e-6)
    assert results["r1_r2"].offset == pytest.approx((0.0, -1.0), abs=1e-6)
    assert results["legs"].error_ppm == pytest.approx(20.0, abs=1e-6)
    assert results["divider"].distance_um < 1e-6
    assert results["q1_q2"].distance_um < 1e-6


def test_divider_lower_shifted_down(tmp_path):
    print("centroid: divider lower part shifted 3 um in -y")
    results = by_name(build(tmp_path / "divider.gds", shift={"divider_lower": -3.0}))
    assert results["divider"].offset == pytest.approx((0.0, 3.0), abs=1e-6)
    assert results["legs"].distance_um < 1e-6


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


@pytest.mark.parametrize("leg_shift, worst_name, worst_um", [(2.0, "q1_q2", 9 / 8 * PNP_PITCH), (12.0, "legs", 12.0)])
def test_worst_set_is_printed(tmp_path, leg_shift, worst_name, worst_um):
    print(f"centroid: Q1 swapped and leg B shifted {leg_shift} um, worst must be {worst_name}")
    path = build(tmp_path / "both.gds", roles=swapped_roles(), shift={"leg_b": leg_shift})
    assert centroid.worst(centroid.measure(path)[0]).name == worst_name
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
    for name in ("q1_q2", "legs", "r1_r2", "divider", "pair"):
        assert any(line.startswith(name + " ") for line in done.stdout.splitlines())
    assert figures == {"centroid_offset_um": 0.0, "gradient_error_ppm": 0.0}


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
    "unknown resistor part": (lambda tmp: build(tmp / "vtopqa.gds", resistors=relabel(RESISTORS, 7, "vtop", "qa")),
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
    drawing.label("vbg", "met3", -50.0, -50.0, purpose=16)
    with pytest.raises(centroid.CentroidError, match="label vbg .* is on no met3 shape"):
        centroid.measure(drawing.save(tmp_path / "stray.gds"))


def write_netlist(path, roles=None, resistors=RESISTORS, pair=ABBA, cell="fw_core"):
    """The extracted netlist that the drawing of build() stands for"""
    lines = [f".subckt {cell} vtop vbg d1 d2 tail vss"]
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
    results, _ = centroid.measure(gds, write_netlist(tmp_path / "core.spice", roles=swapped_roles()))
    assert centroid.worst(results).name == "q1_q2"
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
    "divider unit joined to vss": (lambda tmp: write_netlist(tmp / "divider.spice", resistors=relabel(RESISTORS, 7, "vtop", "vss")),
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
