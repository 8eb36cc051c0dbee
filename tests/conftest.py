"""Synthetic block records"""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402

VDD = 1.8
STEP = 2e-9
EDGE = 5e-6
PULL_SLEW = 2e6


@pytest.fixture
def core_record(tmp_path):
    """Builder of core_start records: g2 pulled from vdd to 0.86 V, vtop pulled at 2 V/us up to its
    release, then a first-order approach to its final value from either side."""
    def build(name="core.dat", release=6.9e-6, vtop_release=0.8, final=1.235, tau=0.3e-6):
        onset = release - vtop_release / PULL_SLEW

        def row(t):
            g2 = VDD if t < 6e-6 else max(0.86, VDD - (VDD - 0.86) * (t - 6e-6) / 0.5e-6)
            if t < onset:
                vtop = 0.0
            elif t < release:
                vtop = PULL_SLEW * (t - onset)
            else:
                vtop = final - (final - vtop_release) * math.exp(-(t - release) / tau)
            gate = VDD if t < release else 0.0
            return [VDD if t >= EDGE else 0.0, vtop, g2, gate, 0.9714 * vtop, 0.9445 * vtop]

        lines = [" ".join(["time", *blocks.BENCHES["core_start"][1]])]
        for step in range(int(round(20e-6 / STEP)) + 1):
            time = step * STEP
            lines.append(" ".join(f"{value:.9e}" for value in [time, *row(time)]))
        path = tmp_path / name
        path.write_text("\n".join(lines) + "\n")
        return path
    return build
