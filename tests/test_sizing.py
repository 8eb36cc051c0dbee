"""Netlists against the sizing script"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "spice"))
import gen_fw_core  # noqa: E402
import gen_fw_trim  # noqa: E402
import sizing  # noqa: E402



def test_netlists_match_sizing():
    print("sizing: every MOS of every cell against its design point")
    problems = sizing.disagreements()
    assert problems == [], "\n".join(problems)


def test_changed_width_is_caught(tmp_path, monkeypatch):
    print("sizing: a netlist width 10 % off must be reported")
    original = (ROOT / "spice/fw_erramp.spice").read_text()
    changed = original.replace("xmp5 vtop g2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 ", "xmp5 vtop g2 vdd vdd sky130_fd_pr__pfet_01v8 w=88 ")
    assert changed != original
    (tmp_path / "spice").mkdir()
    for cell in sizing.CELLS:
        (tmp_path / f"spice/{cell}.spice").write_text((ROOT / f"spice/{cell}.spice").read_text())
    (tmp_path / "spice/fw_erramp.spice").write_text(changed)
    monkeypatch.setattr(sizing, "ROOT", tmp_path)
    assert any("fw_erramp.xmp5" in problem for problem in sizing.disagreements())


def test_core_netlist_is_generated():
    print("sizing: fw_core.spice equals what gen_fw_core.py types out")
    assert (ROOT / "spice/fw_core.spice").read_text() == gen_fw_core.netlist()


def test_trim_netlist_is_generated():
    print("sizing: fw_trim.spice equals what gen_fw_trim.py types out")
    assert (ROOT / "spice/fw_trim.spice").read_text() == gen_fw_trim.netlist()


def selected_tap(text, code):
    """Follow the conducting switches from vsel down to a tap for a code."""
    switches = [line.split()[1:4] for line in text.split("\n") if line.startswith("xswitch")]
    node = "vsel"
    while node.startswith(("vsel", "node")):
        conducting = []
        for parent, gate, child in switches:
            bit = int(gate[3])
            high = code >> bit & 1
            if parent == node and (gate.endswith("_n") == bool(high)):
                conducting.append(child)
        assert len(conducting) == 1, f"code {code}: {len(conducting)} switches conduct below {node}"
        node = conducting[0]
    return 0 if node == "vtrim" else int(node.removeprefix("tap"))


def test_every_code_selects_its_tap():
    print("sizing: each trim code reaches tap k through exactly one switch a level")
    text = gen_fw_trim.netlist()
    assert [selected_tap(text, code) for code in range(64)] == list(range(64))


def test_reversed_levels_are_caught(monkeypatch):
    print("sizing: a selector driven in reverse bit order must miss its taps")
    monkeypatch.setattr(gen_fw_trim, "level_bit", lambda level: 5 - level)
    text = gen_fw_trim.netlist()
    assert selected_tap(text, 1) == 32
    assert selected_tap(text, 63) == 63

