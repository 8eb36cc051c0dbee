"""Wake-up settling measurement"""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import settling  # noqa: E402

CASES = ROOT / "tests/cases"
VDD = 1.8
STEP = 5e-9


def write_record(path, windows, supply=100e-6, asleep=None, vtop=None):
    """A record with en high in each (start, end, response) window; response(t since start) is vref, asleep(t) while en is low.

    With vtop(t), the record carries the core's output as a fifth column.
    """
    lines = [" ".join(settling.COLUMNS + (["v(xdut.vtop)"] if vtop else []))]
    stop = windows[-1][1] + 1e-6
    time = 0.0
    while time <= stop:
        enable, vref = 0.0, asleep(time) if asleep else 0.0
        for start, end, response in windows:
            if start <= time < end:
                enable, vref = VDD, response(time - start)
        line = f"{time:.9e} {enable:.6e} {vref:.9e} {-supply:.6e}"
        lines.append(line + (f" {vtop(time):.9e}" if vtop else ""))
        time += STEP
    path.write_text("\n".join(lines) + "\n")
    return path


def exponential(final, tau, delay=0.0):
    return lambda t: 0.0 if t < delay else final * (1 - math.exp(-(t - delay) / tau))


def flat(level):
    return lambda t: level


def overshoot(final, top, rise=1e-6, tau=1e-6):
    """A linear rise to top at rise, then an exponential fall to final."""
    return lambda t: top * t / rise if t < rise else final + (top - final) * math.exp(-(t - rise) / tau)


def figures(path):
    printed = settling.figures(settling.read_record(path))
    return dict(printed) | {"vref_all": [value for name, value in printed if name == "vref_v"]}


def test_known_settling_time(tmp_path):
    print("settling: first-order wake-ups with known times")
    record = write_record(tmp_path / "wakeup.dat", [(20e-6, 45e-6, exponential(1.2, 1e-6)), (47e-6, 72e-6, exponential(1.2, 0.5e-6))])
    result = figures(record)
    assert result["wakeup_long_us"] == pytest.approx(math.log(1000), rel=0.01)
    assert result["wakeup_short_us"] == pytest.approx(0.5 * math.log(1000), rel=0.01)
    assert result["wakeup_us"] == pytest.approx(math.log(1000), rel=0.01)
    assert result["vref_all"] == pytest.approx([1.2, 1.2], rel=1e-5)


def test_worst_window_in_both_orders(tmp_path):
    print("settling: the slower window wins wherever it stands")
    record = write_record(tmp_path / "wakeup.dat", [(20e-6, 45e-6, exponential(1.2, 0.5e-6)), (47e-6, 72e-6, exponential(1.2, 1e-6))])
    result = figures(record)
    assert result["wakeup_us"] == pytest.approx(math.log(1000), rel=0.01)
    assert result["wakeup_long_us"] == pytest.approx(0.5 * math.log(1000), rel=0.01)


def test_time_counts_from_rising_edge(tmp_path):
    print("settling: a delayed response is counted from en rising")
    record = write_record(tmp_path / "wakeup.dat", [(20e-6, 45e-6, exponential(1.2, 1e-6, 2e-6)), (47e-6, 72e-6, exponential(1.2, 1e-6, 2e-6))])
    assert figures(record)["wakeup_us"] == pytest.approx(2 + math.log(1000), rel=0.01)


@pytest.mark.parametrize("level", [0.0, 1.58])
def test_flat_second_window_fails(tmp_path, level):
    print(f"settling: second window flat at {level} V must fail")
    record = write_record(tmp_path / "wakeup.dat", [(20e-6, 45e-6, exponential(1.2, 1e-6)), (47e-6, 72e-6, flat(level))])
    result = figures(record)
    assert result["wakeup_us"] == settling.FAILED_US
    assert result["vref_all"][1] == pytest.approx(level, abs=1e-9)


def test_output_outside_window_fails(tmp_path):
    print("settling: a settled output at 1.10 V must fail")
    record = write_record(tmp_path / "wakeup.dat", [(20e-6, 45e-6, exponential(1.1, 1e-6)), (47e-6, 72e-6, exponential(1.1, 1e-6))])
    assert figures(record)["wakeup_us"] == settling.FAILED_US


def test_supply_current_less_load(tmp_path):
    print("settling: enabled current less the load's")
    record = write_record(tmp_path / "wakeup.dat", [(20e-6, 45e-6, exponential(1.2, 1e-6)), (47e-6, 72e-6, exponential(1.2, 1e-6))], supply=100e-6)
    assert figures(record)["idd_on_ua"] == pytest.approx(100 - 1.2 / 20e3 * 1e6, rel=1e-4)


def test_known_peak(tmp_path):
    print("settling: an overshoot to 1.230 V is the peak of both windows")
    record = write_record(tmp_path / "wakeup.dat", [(20e-6, 45e-6, overshoot(1.2, 1.23)), (47e-6, 72e-6, overshoot(1.2, 1.23))])
    result = figures(record)
    assert result["vref_peak_v"] == pytest.approx(1.23, abs=1e-4)
    assert result["vref_peak_long_v"] == pytest.approx(1.23, abs=1e-4)
    assert result["vref_peak_short_v"] == pytest.approx(1.23, abs=1e-4)


@pytest.mark.parametrize("first, second", [(1.23, 1.21), (1.21, 1.23)])
def test_worst_peak_in_both_orders(tmp_path, first, second):
    print(f"settling: peaks of {first} and {second} V give 1.23 V")
    record = write_record(tmp_path / "wakeup.dat", [(20e-6, 45e-6, overshoot(1.2, first)), (47e-6, 72e-6, overshoot(1.2, second))])
    result = figures(record)
    assert result["vref_peak_v"] == pytest.approx(1.23, abs=1e-4)
    assert result["vref_peak_long_v"] == pytest.approx(first, abs=1e-4)
    assert result["vref_peak_short_v"] == pytest.approx(second, abs=1e-4)


def test_peak_ignores_sleep(tmp_path):
    print("settling: 1.5 V while en is low is outside every window")
    record = write_record(tmp_path / "wakeup.dat", [(20e-6, 45e-6, exponential(1.2, 1e-6)), (47e-6, 72e-6, exponential(1.2, 1e-6))],
                          asleep=lambda t: 1.5 if 10e-6 < t < 19e-6 or 45.2e-6 < t < 46.8e-6 else 0.0)
    assert figures(record)["vref_peak_v"] == pytest.approx(1.2, abs=1e-4)


def test_vtop_peak_inside_windows(tmp_path):
    print("settling: vtop peaks at 1.26 V in the second window, and 1.5 V while asleep is ignored")
    def vtop(time):
        if 20e-6 <= time < 45e-6:
            return overshoot(1.235, 1.24)(time - 20e-6)
        if 47e-6 <= time < 72e-6:
            return overshoot(1.235, 1.26)(time - 47e-6)
        return 1.5 if 10e-6 < time < 19e-6 else 0.0
    windows = [(20e-6, 45e-6, exponential(1.2, 1e-6)), (47e-6, 72e-6, exponential(1.2, 1e-6))]
    result = figures(write_record(tmp_path / "wakeup.dat", windows, vtop=vtop))
    assert result["vtop_peak_v"] == pytest.approx(1.26, abs=1e-4)


def test_no_vtop_peak_without_its_column(tmp_path):
    print("settling: a record without vtop gives no vtop peak")
    windows = [(20e-6, 45e-6, exponential(1.2, 1e-6)), (47e-6, 72e-6, exponential(1.2, 1e-6))]
    assert "vtop_peak_v" not in figures(write_record(tmp_path / "wakeup.dat", windows))


def test_one_window_fails(tmp_path):
    print("settling: a record with one window must fail")
    record = write_record(tmp_path / "wakeup.dat", [(20e-6, 45e-6, exponential(1.2, 1e-6))])
    with pytest.raises(settling.RecordError):
        settling.figures(settling.read_record(record))


# Each mode of the script, with the figures that a bad record must not print
MODES = {
    "wake-up": ([], ["wakeup_us", "vref_peak_v"]),
    "long-sleep": (["--shift"], ["long_sleep_shift_us"]),
    "supply-step": (["--step"], ["vref_step_mv"]),
    "en-glitch": (["--glitch"], ["vref_glitch_peak_v"]),
    "output-short": (["--short"], ["short_vdd_recovery_us"]),
}


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("name", ["missing_wakeup.dat", "garbled_wakeup.dat", "short_wakeup.dat"])
def test_bad_record_fails(mode, name):
    print(f"settling: {name} must make the {mode} script fail")
    flags, figures_absent = MODES[mode]
    done = subprocess.run([sys.executable, str(ROOT / "benches/settling.py"), *flags, str(CASES / name)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "settling:" in done.stderr
    for figure in figures_absent:
        assert figure not in done.stdout


def test_long_sleep_shift_and_sign(tmp_path):
    print("settling: a second wake-up 1 us later and 2 mV higher")
    record = write_record(tmp_path / "long_sleep.dat", [(2e-6, 27e-6, exponential(1.2, 1e-6)), (40e-6, 65e-6, exponential(1.202, 1e-6, 1e-6))])
    result = dict(settling.shift(settling.read_record(record)))
    assert result["long_sleep_first_us"] == pytest.approx(math.log(1000), rel=0.01)
    assert result["long_sleep_shift_us"] == pytest.approx(1.0, abs=0.02)
    assert result["long_sleep_vref_delta_mv"] == pytest.approx(2.0, rel=1e-3)


def test_long_sleep_shift_reversed(tmp_path):
    print("settling: a second wake-up 1 us sooner gives a negative shift")
    record = write_record(tmp_path / "long_sleep.dat", [(2e-6, 27e-6, exponential(1.202, 1e-6, 1e-6)), (40e-6, 65e-6, exponential(1.2, 1e-6))])
    result = dict(settling.shift(settling.read_record(record)))
    assert result["long_sleep_shift_us"] == pytest.approx(-1.0, abs=0.02)
    assert result["long_sleep_vref_delta_mv"] == pytest.approx(-2.0, rel=1e-3)


def test_long_sleep_dead_second_wakeup_fails(tmp_path):
    print("settling: a second wake-up flat at 0 V gives a failing shift")
    record = write_record(tmp_path / "long_sleep.dat", [(2e-6, 27e-6, exponential(1.2, 1e-6)), (40e-6, 65e-6, flat(0.0))])
    assert dict(settling.shift(settling.read_record(record)))["long_sleep_shift_us"] == settling.FAILED_US


def write_step_record(path, edges, vref, buffer=None, vtop=None, start_level=1.8, stop=30e-6):
    """A supply-step record: the supply steps by each (time, volts) edge, and each output is a function of time."""
    buffer = buffer or vref
    vtop = vtop or (lambda t: 1.235)
    lines = [" ".join(settling.STEP_COLUMNS)]
    time = 0.0
    while time <= stop:
        supply = start_level + sum(volts for edge, volts in edges if time >= edge)
        lines.append(f"{time:.9e} {supply:.6e} {vref(time):.9e} {buffer(time):.9e} {vtop(time):.9e}")
        time += STEP
    path.write_text("\n".join(lines) + "\n")
    return path


def kick(edges, height, tau):
    """1.2 V, kicked at each (time, sign, scale) edge by sign times scale times height, returning with tau."""
    def response(t):
        level = 1.2
        for edge, sign, scale in edges:
            if t >= edge:
                level += sign * scale * height * math.exp(-(t - edge) / tau)
        return level
    return response


def step_figures(path):
    return dict(settling.step(settling.read_record(path, settling.STEP_COLUMNS)))


def test_known_step_response(tmp_path):
    print("settling: a 30 mV kick returning with 0.2 us at each supply edge")
    vref = kick([(10e-6, -1, 1), (20e-6, 1, 1)], 30e-3, 0.2e-6)
    record = write_step_record(tmp_path / "supply_step.dat", [(10e-6, -0.1), (20e-6, 0.1)], vref)
    result = step_figures(record)
    assert result["vref_step_mv"] == pytest.approx(30, rel=0.01)
    assert result["vref_step_down_mv"] == pytest.approx(30, rel=0.01)
    assert result["vref_step_up_mv"] == pytest.approx(30, rel=0.01)
    expected = 0.2 * math.log(30e-3 / (1.2e-3))
    assert result["vref_recovery_us"] == pytest.approx(expected, rel=0.02)
    assert result["vref_recovery_down_us"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("first, second", [(40e-3, 10e-3), (10e-3, 40e-3)])
def test_worst_edge_in_both_orders(tmp_path, first, second):
    print(f"settling: kicks of {first * 1e3:g} and {second * 1e3:g} mV give 40 mV")
    vref = kick([(10e-6, -1, first / 10e-3), (20e-6, 1, second / 10e-3)], 10e-3, 0.2e-6)
    record = write_step_record(tmp_path / "supply_step.dat", [(10e-6, -0.1), (20e-6, 0.1)], vref)
    result = step_figures(record)
    assert result["vref_step_mv"] == pytest.approx(40, rel=0.01)
    assert result["vref_step_down_mv"] == pytest.approx(first * 1e3, rel=0.01)
    assert result["vref_step_up_mv"] == pytest.approx(second * 1e3, rel=0.01)
    assert result["vref_recovery_us"] == pytest.approx(0.2 * math.log(40 / 1.2), rel=0.02)


def test_edges_named_by_direction(tmp_path):
    print("settling: a supply that rises first names its first edge up")
    vref = kick([(10e-6, 1, 2), (20e-6, -1, 1)], 10e-3, 0.2e-6)
    record = write_step_record(tmp_path / "supply_step.dat", [(10e-6, 0.1), (20e-6, -0.1)], vref, start_level=1.62)
    result = step_figures(record)
    assert result["vref_step_up_mv"] == pytest.approx(20, rel=0.01)
    assert result["vref_step_down_mv"] == pytest.approx(10, rel=0.01)


def test_buffer_and_vtop_apart(tmp_path):
    print("settling: the buffer alone and vtop are measured on their own columns")
    edges = [(10e-6, -0.1), (20e-6, 0.1)]
    vref = kick([(10e-6, -1, 1), (20e-6, 1, 1)], 30e-3, 0.2e-6)
    buffer = kick([(10e-6, -1, 1), (20e-6, 1, 1)], 5e-3, 0.05e-6)
    vtop = lambda t: 1.235 + (0.06 if 10e-6 <= t < 10.1e-6 else 0.0)
    result = step_figures(write_step_record(tmp_path / "supply_step.dat", edges, vref, buffer, vtop))
    assert result["buffer_step_mv"] == pytest.approx(5, rel=0.01)
    assert result["buffer_recovery_us"] == pytest.approx(0.05 * math.log(5 / 1.2), rel=0.05)
    assert result["vtop_step_mv"] == pytest.approx(60, rel=0.01)
    assert result["vref_step_mv"] == pytest.approx(30, rel=0.01)


def test_output_that_never_returns_fails(tmp_path):
    print("settling: vref stuck 100 mV low after the second edge must fail")
    vref = lambda t: 1.2 if t < 20e-6 else 1.1
    result = step_figures(write_step_record(tmp_path / "supply_step.dat", [(10e-6, -0.1), (20e-6, 0.1)], vref))
    assert result["vref_step_mv"] == settling.FAILED_MV
    assert result["vref_recovery_us"] == settling.FAILED_US
    assert result["vref_recovery_up_us"] == settling.FAILED_US


def test_flat_supply_fails(tmp_path):
    print("settling: a record whose supply never steps must fail")
    record = write_step_record(tmp_path / "supply_step.dat", [], lambda t: 1.2)
    with pytest.raises(settling.RecordError):
        step_figures(record)


GLITCH_STEP = 1e-9
GLITCH_PULSES = [(12e-6, 5e-9), (22e-6, 20e-9), (32e-6, 200e-9), (42e-6, 1e-6)]


def write_glitch_record(path, pulses=GLITCH_PULSES, after=None, delay=50e-9, stop=52e-6):
    """A glitch record: en high from 2 us but low for each (start, width) pulse; after[k](t since the pulse ends) is vref after pulse k."""
    after = after or {}
    lines = [" ".join(settling.GLITCH_COLUMNS)]
    for step in range(int(stop / GLITCH_STEP) + 1):
        time = step * GLITCH_STEP
        enable = VDD if time >= 2e-6 and not any(start <= time < start + width for start, width in pulses) else 0.0
        filtered = VDD if time >= 2e-6 + 5e-9 else 0.0
        vref = 1.2 * (1 - math.exp(-(time - 2e-6) / 0.5e-6)) if time >= 2e-6 else 0.0
        for index, (start, width) in enumerate(pulses):
            # A pulse longer than the filter's delay drops enf 50 ns after en, and enf rises 5 ns after en
            if width > delay and start + delay <= time < start + width + 5e-9:
                filtered = 0.0
            if time >= start + width and index in after:
                vref = after[index](time - start - width)
        lines.append(f"{time:.9e} {enable:.6e} {vref:.9e} {filtered:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def glitch_figures(path):
    return dict(settling.glitch(settling.read_record(path, settling.GLITCH_COLUMNS)))


def test_glitch_known_figures(tmp_path):
    print("settling: peaks, recoveries and filter delays of four known low pulses")
    after = {2: overshoot(1.2, 1.225), 3: overshoot(1.2, 1.21)}
    result = glitch_figures(write_glitch_record(tmp_path / "en_glitch.dat", after=after))
    assert result["vref_glitch_peak_5ns_v"] == pytest.approx(1.2, abs=1e-4)
    assert result["vref_glitch_recovery_5ns_us"] == 0.0
    assert result["vref_glitch_peak_200ns_v"] == pytest.approx(1.225, abs=1e-4)
    assert result["vref_glitch_peak_1000ns_v"] == pytest.approx(1.21, abs=1e-4)
    assert result["vref_glitch_peak_v"] == pytest.approx(1.225, abs=1e-4)
    assert result["vref_glitch_recovery_200ns_us"] == pytest.approx(1 + math.log(25 / 1.2), rel=0.01)
    assert result["vref_glitch_recovery_us"] == pytest.approx(1 + math.log(25 / 1.2), rel=0.01)
    assert result["enf_glitch_low_20ns_v"] == pytest.approx(VDD)
    assert result["enf_glitch_low_200ns_v"] == pytest.approx(0.0)
    assert result["enf_fall_delay_ns"] == pytest.approx(50, abs=1)
    assert result["enf_rise_delay_ns"] == pytest.approx(5, abs=1)


@pytest.mark.parametrize("late", [2, 3])
def test_glitch_worst_peak_after_either_pulse(tmp_path, late):
    print(f"settling: the overshoot after pulse {late + 1} of 4 is the worst peak")
    result = glitch_figures(write_glitch_record(tmp_path / "en_glitch.dat", after={late: overshoot(1.2, 1.23)}))
    assert result["vref_glitch_peak_v"] == pytest.approx(1.23, abs=1e-4)


@pytest.mark.parametrize("level", [0.0, 1.1])
def test_glitch_without_return_fails(tmp_path, level):
    print(f"settling: vref stuck at {level} V after the last pulse must fail the peak")
    result = glitch_figures(write_glitch_record(tmp_path / "en_glitch.dat", after={3: flat(level)}))
    assert result["vref_glitch_peak_v"] == settling.FAILED_V
    assert result["vref_glitch_recovery_us"] == settling.FAILED_US
    assert result["vref_glitch_recovery_1000ns_us"] == settling.FAILED_US


def test_glitch_pulse_count_fails(tmp_path):
    print("settling: a record with three low pulses must fail")
    record = write_glitch_record(tmp_path / "en_glitch.dat", pulses=GLITCH_PULSES[:3])
    with pytest.raises(settling.RecordError):
        glitch_figures(record)


def write_short_record(path, after_vdd, after_vss, step=2e-9, stop=70e-6):
    """A short record: vref at 1.2 V, 1.7 V while shorted to vdd (20 to 25 us), 0.05 V while shorted to vss (45 to 50 us), then after_*(t since release)."""
    lines = [" ".join(settling.SHORT_COLUMNS)]
    for index in range(int(stop / step) + 1):
        time = index * step
        to_vdd, to_vss = float(20e-6 <= time < 25e-6), float(45e-6 <= time < 50e-6)
        vref = 1.7 if to_vdd else 0.05 if to_vss else 1.2
        if 25e-6 <= time < 45e-6:
            vref = after_vdd(time - 25e-6)
        elif time >= 50e-6:
            vref = after_vss(time - 50e-6)
        supply = 500e-6 if to_vdd or to_vss else 120e-6
        lines.append(f"{time:.9e} {VDD if time >= 2e-6 else 0.0:.6e} {vref:.9e} {-supply:.6e} {to_vdd:.3f} {to_vss:.3f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def swing(start, extreme, final, edge=0.1e-6, tau=0.2e-6):
    """From start at release, a straight line to extreme at edge, then a return to final with tau."""
    return lambda t: start + (extreme - start) * t / edge if t < edge else final + (extreme - final) * math.exp(-(t - edge) / tau)


def short_figures(path):
    return dict(settling.short(settling.read_record(path, settling.SHORT_COLUMNS)))


def test_short_known_figures(tmp_path):
    print("settling: an undershoot to 0.45 V after the short to vdd and an overshoot to 1.25 V after the short to vss")
    result = short_figures(write_short_record(tmp_path / "output_short.dat", swing(1.7, 0.45, 1.2), swing(0.05, 1.25, 1.2)))
    assert result["vref_running_v"] == pytest.approx(1.2)
    assert result["short_vdd_vref_v"] == pytest.approx(1.7)
    assert result["short_vss_vref_v"] == pytest.approx(0.05)
    assert result["short_vdd_idd_ua"] == pytest.approx(500)
    assert result["short_vdd_undershoot_mv"] == pytest.approx(750, rel=1e-3)
    assert result["short_vdd_overshoot_mv"] == pytest.approx(0, abs=1e-6)
    assert result["short_vss_overshoot_mv"] == pytest.approx(50, rel=1e-3)
    assert result["short_vss_undershoot_mv"] == pytest.approx(0, abs=1e-6)
    assert result["short_vdd_recovery_us"] == pytest.approx(0.1 + 0.2 * math.log(750 / 1.2), rel=0.01)
    assert result["short_vss_recovery_us"] == pytest.approx(0.1 + 0.2 * math.log(50 / 1.2), rel=0.01)


def test_short_level_at_release_is_no_excursion(tmp_path):
    print("settling: vref falling straight from 1.7 V to 1.2 V after release has no overshoot")
    result = short_figures(write_short_record(tmp_path / "output_short.dat", swing(1.7, 1.7, 1.2, edge=1e-9), swing(0.05, 1.25, 1.2)))
    assert result["short_vdd_overshoot_mv"] == pytest.approx(0, abs=1e-6)
    assert result["short_vdd_undershoot_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("stuck", ["vdd", "vss"])
def test_short_without_return_fails(tmp_path, stuck):
    print(f"settling: vref stuck at 1.1 V after the short to {stuck} must fail that short's figures")
    after = {"vdd": swing(1.7, 0.45, 1.2), "vss": swing(0.05, 1.25, 1.2)}
    after[stuck] = flat(1.1)
    result = short_figures(write_short_record(tmp_path / "output_short.dat", after["vdd"], after["vss"]))
    assert result[f"short_{stuck}_recovery_us"] == settling.FAILED_US
    assert result[f"short_{stuck}_undershoot_mv"] == settling.FAILED_MV


def test_short_missing_fails(tmp_path):
    print("settling: a record whose switch never closes must fail")
    path = write_short_record(tmp_path / "output_short.dat", swing(1.7, 0.45, 1.2), swing(0.05, 1.25, 1.2))
    lines = path.read_text().split("\n")
    path.write_text("\n".join([lines[0]] + [" ".join(line.split()[:4] + ["0.000"] + line.split()[5:]) for line in lines[1:] if line]) + "\n")
    with pytest.raises(settling.RecordError):
        short_figures(path)
