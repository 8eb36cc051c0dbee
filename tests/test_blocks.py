"""Block bench measurements"""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
from settling import RecordError  # noqa: E402

VDD = 1.8
STEP = 2e-9
EDGE = 5e-6


def write(path, names, row, stop=15e-6):
    """A record of the named columns, each from row(t)."""
    lines = [" ".join(["time", *names])]
    time = 0.0
    while time <= stop:
        lines.append(" ".join(f"{value:.9e}" for value in [time, *row(time)]))
        time += STEP
    path.write_text("\n".join(lines) + "\n")
    return path


def bias_record(path, tau, final=1e-6, injected=0.0, edge=EDGE):
    """en rising at edge and the branch current rising after it with one time constant."""
    def row(t):
        on = t >= edge
        return [VDD if on else 0.0, final * (1 - math.exp(-(t - edge) / tau)) if on else 0.0, injected if on else 0.0]
    return write(path, blocks.BENCHES["bias_start"][1], row)


def figures(bench, path):
    return dict(blocks.figures(bench, path))


def test_bias_start_known_time(tmp_path):
    print("blocks: first-order bias rise, settled to 1 % at tau ln 100")
    result = figures("bias_start", bias_record(tmp_path / "bias.dat", 0.1e-6))
    assert result["bias_start_us"] == pytest.approx(0.1 * math.log(100), rel=0.02)
    assert result["ibias_ua"] == pytest.approx(1.0, rel=1e-3)


def test_bias_start_counts_from_en(tmp_path):
    print("blocks: the same rise after a later en edge takes the same time")
    early = figures("bias_start", bias_record(tmp_path / "early.dat", 0.2e-6, edge=3e-6))
    late = figures("bias_start", bias_record(tmp_path / "late.dat", 0.2e-6, edge=6e-6))
    assert early["bias_start_us"] == pytest.approx(0.2 * math.log(100), rel=0.02)
    assert late["bias_start_us"] == pytest.approx(early["bias_start_us"], rel=0.01)


def test_bias_start_fails_while_the_start_up_injects(tmp_path):
    print("blocks: a start-up that still injects 5 % fails the time")
    result = figures("bias_start", bias_record(tmp_path / "bias.dat", 0.1e-6, injected=0.05e-6))
    assert result["bias_start_us"] == blocks.FAILED_US


def test_core_start_known_figures(core_record):
    print("blocks: core start-up with known release, pulls and settled core")
    result = figures("core_start", core_record())
    assert result["release_us"] == pytest.approx(1.9, abs=0.01)
    assert result["vtop_release_v"] == pytest.approx(0.8, abs=0.01)
    assert result["pull_slew_v_per_us"] == pytest.approx(2.0, rel=0.02)
    assert result["g2_pull_slew_v_per_us"] == pytest.approx((VDD - 0.86) / 0.5, rel=0.02)
    assert result["vtop_v"] == pytest.approx(1.235, rel=1e-4)
    assert result["vbg_v"] == pytest.approx(0.9714 * 1.235, rel=1e-4)
    assert result["vtrim_v"] == pytest.approx(0.9445 * 1.235, rel=1e-4)
    assert result["vsel_settle_1pct_us"] == pytest.approx(1.9 + 0.3 * math.log(0.435 / (0.01 * 1.235)), abs=0.01)
    assert result["vsel_settle_us"] == pytest.approx(1.9 + 0.3 * math.log(0.435 / (0.001 * 1.235)), abs=0.01)


# Releases just above 0 V, mid-way, above 85 % of the final 1.235 V, and above it
@pytest.mark.parametrize("vtop_release", [0.05, 0.8, 1.1, 1.3])
def test_core_start_any_release(core_record, vtop_release):
    print(f"blocks: core start-up released at vtop = {vtop_release} V")
    result = figures("core_start", core_record(vtop_release=vtop_release))
    assert result["release_us"] == pytest.approx(1.9, abs=0.01)
    assert result["vtop_release_v"] == pytest.approx(vtop_release, abs=0.01)
    assert result["pull_slew_v_per_us"] == pytest.approx(2.0, rel=0.02)
    assert result["vtop_v"] == pytest.approx(1.235, rel=1e-4)


@pytest.mark.parametrize("vtop_release", [0.8, 1.3])
def test_core_start_tap_settling_from_either_side(core_record, vtop_release):
    print(f"blocks: the selected tap settles from a release at vtop = {vtop_release} V as one time constant")
    result = figures("core_start", core_record(vtop_release=vtop_release, tau=0.5e-6))
    distance = abs(vtop_release - 1.235) / 1.235
    assert result["vsel_settle_1pct_us"] == pytest.approx(1.9 + 0.5 * math.log(distance / 0.01), abs=0.01)
    assert result["vsel_settle_us"] == pytest.approx(1.9 + 0.5 * math.log(distance / 0.001), abs=0.01)


def test_core_start_tap_still_moving_at_the_end(core_record):
    print("blocks: a tap that reaches 0.1 % only inside the final span, or never, gets the failed time")
    late = figures("core_start", core_record(tau=2.5e-6))
    assert 5 < late["vsel_settle_1pct_us"] < 13
    assert late["vsel_settle_us"] == blocks.FAILED_US
    never = figures("core_start", core_record(tau=10e-6))
    assert never["vsel_settle_1pct_us"] == blocks.FAILED_US
    assert never["vsel_settle_us"] == blocks.FAILED_US


def test_core_start_released_before_vtop_moves(core_record):
    print("blocks: a start-up that lets go with vtop still at 0 V must fail")
    with pytest.raises(RecordError):
        blocks.figures("core_start", core_record(vtop_release=0.0))


def test_core_start_never_released(core_record):
    print("blocks: a start-up that never lets go must fail")
    with pytest.raises(RecordError):
        blocks.figures("core_start", core_record(release=30e-6))


@pytest.mark.parametrize("bench", sorted(blocks.BENCHES))
def test_missing_and_garbled_records(tmp_path, bench):
    print(f"blocks: {bench} with a missing, a garbled and a short record")
    with pytest.raises(RecordError):
        blocks.figures(bench, tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(en)\n0 0\n1e-9 nonsense\n")
    with pytest.raises(RecordError):
        blocks.figures(bench, garbled)
    short = tmp_path / "short.dat"
    short.write_text("time v(en)\n" + "".join(f"{index}e-9 0\n" for index in range(20)))
    with pytest.raises(RecordError):
        blocks.figures(bench, short)
