"""Netlists against the sizing script"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "spice"))
import gen_fw_core  # noqa: E402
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
