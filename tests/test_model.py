"""Behavioural model, its parameter extraction and its comparison"""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import settling  # noqa: E402
from settling import RecordError  # noqa: E402

OSDI = ROOT / "build/model/felrefwake.osdi"
VDD = 1.8


def test_printed_values():
    print("model: values printed by a loop bench, and a garbled one")
    log = "loop regulates\nugf_hz = 4.46361e+06\nphase_margin_deg = 67.6\nvref_v = nan\n"
    values = model.printed(log)
    assert model.loop_figures(values, "buffer_loop") == (pytest.approx(4463610), pytest.approx(67.6))
    assert "vref_v" not in values
    with pytest.raises(RecordError):
        model.loop_figures(model.printed("ugf_hz = 4e6\nphase_margin_deg = garbled\n"), "buffer_loop")
    with pytest.raises(RecordError):
        model.loop_figures({"ugf_hz": 4e6, "phase_margin_deg": 0.0}, "buffer_loop")


def test_failed_runs_are_seen():
    print("model: error lines in an ngspice log")
    assert model.failures("Error: unknown subckt: xdut\n")
    assert model.failures("doAnalyses: TRAN:  Timestep too small\n")
    assert not model.failures("No. of Data Rows : 3657\nugf_hz = 4e6\n")


def test_error_against_the_transistors():
    print("model: wake-up error in percent of the transistors' time, both ways round")
    assert model.error_pct(4.4, 4.0) == pytest.approx(10.0)
    assert model.error_pct(4.0, 4.4) == pytest.approx(100 * 0.4 / 4.4)
    with pytest.raises(RecordError):
        model.error_pct(4.0, settling.FAILED_US)


def duty_record(path, rate_khz, on_us, periods, on_amps=150e-6, sleep_amps=5e-9):
    """en high for on_us each period after the lead, with the supply current stepping between two values."""
    period = 1e3 / rate_khz
    lines = [" ".join(["time", "v(en)", "v(vref)", "i(vsup)"])]
    stop = model.LEAD_US + periods * period
    steps = 20000
    for index in range(steps + 1):
        time_us = stop * index / steps
        phase = time_us - model.LEAD_US
        awake = 0 <= phase < periods * period and phase % period < on_us
        lines.append(f"{time_us * 1e-6:.9e} {VDD if awake else 0.0} {1.2 if awake else 0.0} "
                     f"{-(on_amps if awake else sleep_amps):.6e}")
    path.write_text("\n".join(lines) + "\n")
    return settling.read_columns(path, minimum_rows=10)


def test_average_current_known_duty(tmp_path):
    print("model: average supply current of a 10 kHz record with en high 10 us a period")
    record = duty_record(tmp_path / "duty.dat", 10, 10.0, 3)
    expected = 5e-9 + (150e-6 - 5e-9) * 10.0 / 100.0
    assert model.average_current(record, 10, 3) == pytest.approx(expected, rel=0.01)


def test_average_current_checks_the_record(tmp_path):
    print("model: a record with the wrong number of wake-ups, or cut short, must fail")
    record = duty_record(tmp_path / "duty.dat", 10, 10.0, 2)
    with pytest.raises(RecordError):
        model.average_current(record, 10, 3)
    with pytest.raises(RecordError):
        model.average_current(record, 10, 1)


def test_enable_wave():
    print("model: en of a duty-cycled deck")
    wave = model.enable_wave(50, 9.0, 2)
    assert wave.startswith("ven en_drive 0 pwl(0 0 20.0000u 0 20.0010u {vdd} 29.0000u {vdd}")
    assert "40.0010u {vdd} 49.0000u {vdd} 49.0010u 0 60.0000u 0)" in wave
    with pytest.raises(RecordError):
        model.enable_wave(50, 25.0, 2)


def test_sleep_current(tmp_path):
    print("model: power-down current before the first wake-up")
    record = duty_record(tmp_path / "duty.dat", 10, 10.0, 1, sleep_amps=3e-9)
    assert model.sleep_current(record) == pytest.approx(3e-9, rel=1e-6)


def test_model_stimulus_matches_the_wakeup_bench():
    print("model: the model's wake-up deck drives and loads exactly as the wakeup bench does")
    def stimulus(name):
        lines = (ROOT / "benches" / name).read_text().splitlines()
        return [line for line in lines if line.split()[:1] and line.split()[0] in ("vsup", "rsup", "ven", "ren", "cload", "rload", ".tran")
                or line.strip() == ".include trim_pins.inc"]
    assert stimulus("model_wakeup.sp") == stimulus("wakeup.sp")
    assert len(stimulus("wakeup.sp")) == 8


CORE = {"release_us": 2.3, "vtop_release_v": 0.8, "pull_slew_v_per_us": 2.0, "vtop_v": 1.235, "vbg_v": 1.2005,
        "vtrim_v": 1.166, "vsel_settle_us": 4.0}


def test_parameters_refuse_a_dead_start():
    print("model: a bias that never settles gives no model")
    bias = {"bias_start_us": model.blocks.FAILED_US}
    core = dict(CORE, vbg_v=1.2)
    with pytest.raises(RecordError):
        model.parameters(bias, core, (5e6, 69), 60e-6, 3e-9)


@pytest.mark.parametrize("vtop_release", [0.05, 1.1, 1.3])
def test_parameters_follow_any_release(vtop_release):
    print(f"model: a release at vtop = {vtop_release} V goes onto the card as it is")
    values = model.parameters({"bias_start_us": 0.4}, dict(CORE, vtop_release_v=vtop_release), (5e6, 69), 60e-6,
                              3e-9)
    assert values["vtop_release"] == pytest.approx(vtop_release)
    assert values["release_time"] == pytest.approx(2.3e-6)
    assert values["vtop_final"] == pytest.approx(1.235)
    assert values["release_time"] - values["vtop_release"] / values["pull_slew"] > 0


def test_parameters_refuse_an_unphysical_pull():
    print("model: no rise of vtop, or a pull that would begin before en, gives no model")
    bias = {"bias_start_us": 0.4}
    for core in (dict(CORE, vtop_release_v=0.0), dict(CORE, pull_slew_v_per_us=0.0), dict(CORE, pull_slew_v_per_us=0.3)):
        with pytest.raises(RecordError):
            model.parameters(bias, core, (5e6, 69), 60e-6, 3e-9)


def test_record_released_above_final_gives_a_card(core_record, tmp_path):
    print("model: a core record released above its final value gives a card that pulls past vtop_final")
    core = dict(model.blocks.figures("core_start", core_record(vtop_release=1.3)))
    values = model.parameters({"bias_start_us": 0.4}, dict(core, vbg_v=(core["vtop_v"] + core["vtrim_v"]) / 2),
                              (5e6, 69), 60e-6, 3e-9)
    assert values["vtop_release"] == pytest.approx(1.3, abs=0.01)
    assert values["vtop_release"] > values["vtop_final"]

    # Refuse a garbled record on the same path
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(core_record(vtop_release=1.3).read_text().replace("e-06", "e-0x", 5))
    with pytest.raises(RecordError):
        model.blocks.figures("core_start", garbled)


CARD = {"bias_start": 0.4e-6, "release_time": 2e-6, "vtop_release": 0.5, "pull_slew": 2e6, "vtop_final": 1.25,
        "vtrim_final": 1.15, "core_tau": 0.2e-6, "buffer_ugf": 100e6, "buffer_pm": 89.99, "idd_on": 50e-6,
        "idd_sleep": 2e-9}


def run_model(folder, code=32, **changes):
    """The model's wake-up deck with a test card, the trim pins driven to code; returns the settling figures."""
    assert OSDI.exists(), "the compiled model is missing: run make model"
    card = model.model_card(dict(CARD, **changes))
    (folder / "model_parameters.spice").write_text(f".param vdd={VDD}\n" + card)
    pins = (ROOT / "benches/trim_pins.inc").read_text()
    assert ".param code=32" in pins
    (folder / "trim_pins.inc").write_text(pins.replace(".param code=32", f".param code={code}"))
    lines = model.body(ROOT / "benches/model_wakeup.sp")
    lines = [f'.include "{folder / "trim_pins.inc"}"' if line.endswith('trim_pins.inc"') else line for line in lines]
    lines = [line.replace(".control", f".control\npre_osdi {OSDI}") for line in lines]
    (folder / "run.sp").write_text("felrefwake model test\n" + "\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and not model.failures(done.stdout + done.stderr)
    return dict(settling.figures(settling.read_record(folder / "wakeup.dat")))


def test_deck_includes_beside_it_are_made_absolute():
    print("model: the trim pins' include of a bench reaches its file from any run folder")
    lines = model.body(ROOT / "benches/model_wakeup.sp")
    assert f'.include "{(ROOT / "benches/trim_pins.inc").resolve()}"' in lines
    assert ".include model_parameters.spice" in lines


def test_parameters_refuse_a_tap_off_the_midpoint():
    print("model: code 32 away from the string's midpoint gives no model")
    bias = {"bias_start_us": 0.4}
    core = dict(CORE)
    values = model.parameters(bias, dict(core, vbg_v=1.2005), (5e6, 69), 60e-6, 3e-9)
    assert values["vtrim_final"] == pytest.approx(1.166)
    with pytest.raises(RecordError):
        model.parameters(bias, dict(core, vbg_v=1.1670), (5e6, 69), 60e-6, 3e-9)


@pytest.mark.parametrize("code", [0, 63])
def test_model_trim_scales_the_tap(tmp_path, code):
    print(f"model: code {code} places vref on its tap of the string from vtrim to vtop")
    result = run_model(tmp_path, code)
    assert result["vref_v"] == pytest.approx(1.15 + code / 64 * 0.1, abs=1e-4)


def test_model_settles_as_its_equations(tmp_path):
    print("model: after the release the core approaches vtop_final as one time constant, core_tau")
    result = run_model(tmp_path)
    expected = 2.0 + 0.2 * math.log(0.75 / (1e-3 * 1.25))
    assert result["wakeup_us"] == pytest.approx(expected, abs=0.03)
    assert result["idd_on_ua"] == pytest.approx(50.0, rel=0.01)
    assert result["vref_v"] == pytest.approx(1.2, rel=1e-4)


def test_model_pulls_back_from_a_release_above_final(tmp_path):
    print("model: released 0.25 V above vtop_final, the core falls back to it as the same time constant")
    result = run_model(tmp_path, vtop_release=1.5)
    expected = 2.0 + 0.2 * math.log(0.25 / (1e-3 * 1.25))
    assert result["wakeup_us"] == pytest.approx(expected, abs=0.03)
    assert result["vref_peak_v"] == pytest.approx(1.2 * 1.5 / 1.25, rel=0.02)
    assert result["vref_v"] == pytest.approx(1.2, rel=1e-4)


def test_core_tau_meets_the_band():
    print("model: core_tau takes vtop from its release into the 0.1 % band when the selected tap settles")
    tau = model.core_tau(CORE)
    assert tau == pytest.approx((4.0 - 2.3) * 1e-6 / math.log(0.435 / (1e-3 * 1.235)))
    above = model.core_tau(dict(CORE, vtop_release_v=1.3))
    assert above == pytest.approx((4.0 - 2.3) * 1e-6 / math.log(0.065 / (1e-3 * 1.235)))


@pytest.mark.parametrize("change", [{"vsel_settle_us": model.blocks.FAILED_US}, {"vsel_settle_us": 2.3},
                                    {"vsel_settle_us": 1.0}, {"vtop_release_v": 1.2355}])
def test_core_tau_refuses_a_tap_without_a_settling(change):
    print(f"model: no core_tau from a core with {change}")
    with pytest.raises(RecordError):
        model.core_tau(dict(CORE, **change))
    with pytest.raises(RecordError):
        model.parameters({"bias_start_us": 0.4}, dict(CORE, **change), (5e6, 69), 60e-6, 3e-9)


def test_model_wakes_when_the_block_tap_settles(tmp_path):
    print("model: a card from slow-corner block figures wakes when the core_start tap settles, less the buffer's lag")
    core = {"release_us": 1.1705, "vtop_release_v": 0.78368, "pull_slew_v_per_us": 3.8747, "vtop_v": 1.23161,
            "vbg_v": 1.19743, "vtrim_v": 1.16325, "vsel_settle_us": 3.9329}
    values = model.parameters({"bias_start_us": 1.29}, core, (100e6, 89.99), 45e-6, 1e-9)
    result = run_model(tmp_path, **values)
    assert result["wakeup_us"] == pytest.approx(core["vsel_settle_us"], abs=0.03)
    assert result["vref_v"] == pytest.approx(core["vbg_v"], abs=2e-4)
