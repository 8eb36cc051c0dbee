"""Output noise share by block"""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise_share  # noqa: E402
from noise_share import NoiseError  # noqa: E402

# Whole devices in V rms, each split into two parts of equal power
DEVICES = {
    "onoise_total.m.xdut.xerramp.xmn5a.msky130_fd_pr__nfet_01v8": 4e-4,
    "onoise_total.m.xdut.xcore.xmpa_1.msky130_fd_pr__nfet_01v8_lvt": 3e-4,
    "onoise_total_r.xdut.xcore.xrd_1.x0.rbody": 2e-4,
    "onoise_total_q.xdut.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 1e-4,
    "onoise_total.m.xdut.xtrim.xms_1.msky130_fd_pr__pfet_01v8_lvt": 1e-4,
    "onoise_total_rload": 1e-4,
}
SUFFIXES = {"onoise_total.m.": (".1overf", ".id"), "onoise_total_q.": ("_ic", "_ib"), "onoise_total_r.": ("_thermal", "_1overf"),
            "onoise_total_": ("_thermal", "_1overf")}


def write_parts(path, devices, total=None):
    """A print-all file as ngspice writes it: the total, every device and each device's parts."""
    power = sum(value ** 2 for value in devices.values())
    lines = ["inoise_total = 1.0e-01", f"onoise_total = {math.sqrt(power) if total is None else total:.10e}"]
    for name, value in devices.items():
        lines.append(f"{name} = {value:.10e}")
        prefix = next(prefix for prefix in SUFFIXES if name.startswith(prefix))
        for suffix in SUFFIXES[prefix]:
            lines.append(f"{name}{suffix} = {value / math.sqrt(2):.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_shares(tmp_path):
    print("noise_share: six devices of known noise in four blocks of the macro and the bench")
    by_block, ranked = noise_share.shares(noise_share.read_parts(write_parts(tmp_path / "parts.txt", DEVICES)))
    power = sum(value ** 2 for value in DEVICES.values())
    assert by_block["erramp"] == pytest.approx(100 * 16e-8 / power)
    assert by_block["pair"] == pytest.approx(100 * 9e-8 / power)
    assert by_block["core_resistors"] == pytest.approx(100 * 4e-8 / power)
    assert by_block["pnp"] == pytest.approx(100 * 1e-8 / power)
    assert by_block["trim"] == pytest.approx(100 * 1e-8 / power)
    assert by_block["bench"] == pytest.approx(100 * 1e-8 / power)
    assert by_block["bias"] == by_block["buffer"] == 0
    assert sum(by_block.values()) == pytest.approx(100)
    assert ranked[0][0].endswith("xmn5a.msky130_fd_pr__nfet_01v8")


def test_order_does_not_matter(tmp_path):
    print("noise_share: the same devices listed in reverse order give the same shares")
    forward = noise_share.shares(noise_share.read_parts(write_parts(tmp_path / "forward.txt", DEVICES)))[0]
    reverse = noise_share.shares(noise_share.read_parts(write_parts(tmp_path / "reverse.txt", dict(reversed(DEVICES.items())))))[0]
    assert forward == pytest.approx(reverse)


def test_devices_that_miss_the_total_fail(tmp_path):
    print("noise_share: devices that add up to half the total power must fail")
    power = sum(value ** 2 for value in DEVICES.values())
    path = write_parts(tmp_path / "parts.txt", DEVICES, total=math.sqrt(2 * power))
    with pytest.raises(NoiseError, match="add up"):
        noise_share.shares(noise_share.read_parts(path))


def test_unknown_cell_fails(tmp_path):
    print("noise_share: a device in a cell that is not in the macro must fail")
    path = write_parts(tmp_path / "parts.txt", {"onoise_total.m.xdut.xfilter.xm1.msky130_fd_pr__nfet_01v8": 1e-4})
    with pytest.raises(NoiseError, match="unknown cell"):
        noise_share.shares(noise_share.read_parts(path))


def test_missing_and_garbled_files(tmp_path):
    print("noise_share: a missing file, a garbled value and a file without the total must fail")
    with pytest.raises(NoiseError):
        noise_share.read_parts(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("onoise_total = 1e-4\nonoise_total_rload = garbled\n")
    with pytest.raises(NoiseError):
        noise_share.read_parts(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("onoise_total_rload = 1e-4\n")
    with pytest.raises(NoiseError, match="no total"):
        noise_share.read_parts(headless)
