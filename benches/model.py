#!/usr/bin/env python3
"""Behavioural model of felrefwake: parameters from block simulations, wake-up against the transistors, duty-cycled current."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import settling  # noqa: E402
from settling import RecordError  # noqa: E402

BENCHES = ROOT / "benches"
TOP_LEVEL = ROOT / "spice/felrefwake.spice"
TRIM_PINS = "trim5 trim4 trim3 trim2 trim1 trim0"
RATES_KHZ = [1, 2, 5, 10, 20, 50]
CONVERSION_US = 5.0
FAULT_RATE_KHZ = 1
MACRO_RATE_KHZ = 50
MODEL_PERIODS = 3
MACRO_PERIODS = 4
LEAD_US = 20.0
SLEEP_SPAN = 5e-6
SLEEP_GUARD = 0.1e-6
MINUTES = 20
TAP_TOLERANCE = 0.5e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|no such command"
                     r"|could not find a valid modelname|unknown model type", re.I)


class SimulationError(Exception):
    pass


def printed(text):
    """The last value of each 'name = number' line of a log."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def failures(text):
    """Lines of a log that void its run."""
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def body(path):
    """A deck's lines after its title, without its own cell includes and end card.

    An include of a file beside the deck is made absolute, because the deck runs in
    another folder. Others (the model card) are written into the run's folder.
    """
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if line.lower().startswith(".include ../spice/") or line.strip().lower() == ".end":
            continue
        beside = path.parent / words[1].strip('"') if words[:1] == [".include"] and len(words) == 2 else None
        if beside is not None and beside.is_file():
            line = f'.include "{beside.resolve()}"'
        lines.append(line)
    return lines


def top_level():
    """The top-level subcircuit alone, its leaf cells coming from the corner's netlist."""
    return [line for line in TOP_LEVEL.read_text().splitlines() if not line.lower().startswith(".include")]


class Corner:
    """The corner's header, netlist and run folder, as the sign-off run hands them to a command bench."""

    def __init__(self, environment):
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
        except KeyError as error:
            raise SimulationError(f"no corner to run at ({error}); run through signoff") from None
        for path in (self.header, self.netlist):
            if not path.exists():
                raise SimulationError(f"{path} is missing")

    def simulate(self, name, lines, cells=True, files=None):
        """Run a deck in a folder of its own; returns the folder and the log's printed values."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file_name, text in (files or {}).items():
            (folder / file_name).write_text(text)
        deck = [f"felrefwake {name}", f'.include "{self.header}"']
        if cells:
            deck += [f'.include "{self.netlist}"', *top_level()]
        deck += [*lines, ".end"]
        (folder / "run.sp").write_text("\n".join(deck) + "\n")
        print(f"model: running {name}", file=sys.stderr)
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {MINUTES} minutes") from None
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        found = failures(log)
        if done.returncode != 0 or found:
            raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}) {' '.join(found[:2])}; see {folder}/run.log")
        return folder, printed(log)


def loop_figures(values, name):
    """Crossover and phase margin printed by a loop bench, both checked."""
    try:
        ugf, margin = values["ugf_hz"], values["phase_margin_deg"]
    except KeyError as error:
        raise RecordError(f"{name}: no {error.args[0]} in its log") from None
    if not (ugf > 0 and 0 < margin < 90):
        raise RecordError(f"{name}: crossover {ugf:g} Hz and margin {margin:g} deg give no settling loop")
    return ugf, margin


def sleep_current(record):
    """Mean supply current while asleep before the first wake-up, from a record of the macro."""
    start = settling.windows(record)[0][0]
    if start - SLEEP_SPAN - SLEEP_GUARD < record["time"][0]:
        raise RecordError("less than 5 us of sleep before en rises")
    return -settling.mean(record["time"], record["i(vsup)"], start - SLEEP_SPAN - SLEEP_GUARD, start - SLEEP_GUARD)


def core_tau(core):
    """Time constant of a first-order approach from vtop at the release that meets the settling band
    when the selected tap does in the core_start bench."""
    if core["vsel_settle_us"] >= blocks.FAILED_US:
        raise RecordError("the selected tap never settles in the core_start bench")
    if core["vsel_settle_us"] <= core["release_us"]:
        raise RecordError(f"the selected tap settles at {core['vsel_settle_us']:g} us, before the release")
    distance = abs(core["vtop_release_v"] - core["vtop_v"]) / (settling.BAND * core["vtop_v"])
    if distance <= 1:
        raise RecordError(f"vtop is within the settling band at the release ({core['vtop_release_v']:g} V)")
    return (core["vsel_settle_us"] - core["release_us"]) * 1e-6 / math.log(distance)


def parameters(bias, core, buffer_loop, idd_on, idd_sleep):
    """The model card's values, in SI units, from the block figures."""
    if bias["bias_start_us"] >= blocks.FAILED_US:
        raise RecordError("the bias generator never settles")
    if core["pull_slew_v_per_us"] <= 0 or core["vtop_release_v"] <= 0:
        raise RecordError("the core start-up figures give no rise of vtop")
    if core["vtop_release_v"] / core["pull_slew_v_per_us"] > core["release_us"]:
        raise RecordError("the start-up's pull would begin before en rises")
    if idd_on <= 0 or idd_sleep < 0:
        raise RecordError(f"supply currents of {idd_on:g} A on and {idd_sleep:g} A asleep")

    # The model places code 32 half way up the string, so the core's own tap must lie there
    midpoint = (core["vtrim_v"] + core["vtop_v"]) / 2
    if not 0 < core["vtrim_v"] < core["vtop_v"] or abs(core["vbg_v"] - midpoint) > TAP_TOLERANCE:
        raise RecordError(f"code 32 gives {core['vbg_v']:g} V where the string's midpoint is {midpoint:g} V")
    return {
        "bias_start": bias["bias_start_us"] * 1e-6,
        "release_time": core["release_us"] * 1e-6,
        "vtop_release": core["vtop_release_v"],
        "pull_slew": core["pull_slew_v_per_us"] * 1e6,
        "vtop_final": core["vtop_v"],
        "vtrim_final": core["vtrim_v"],
        "core_tau": core_tau(core),
        "buffer_ugf": buffer_loop[0],
        "buffer_pm": buffer_loop[1],
        "idd_on": idd_on,
        "idd_sleep": idd_sleep,
    }


def model_card(values):
    """The .model line for the compiled model."""
    return ".model fw_model felrefwake " + " ".join(f"{name}={value:.6g}" for name, value in values.items()) + "\n"


def error_pct(model_us, transistor_us):
    """Model wake-up time against the transistors', in percent of the transistors'."""
    if not (0 < transistor_us < settling.FAILED_US and 0 < model_us < settling.FAILED_US):
        raise RecordError(f"a wake-up failed: model {model_us:g} us, transistors {transistor_us:g} us")
    return 100 * abs(model_us - transistor_us) / transistor_us


def enable_wave(rate_khz, on_us, periods):
    """PWL of en: asleep for the lead, then one wake-up of on_us each period, with 1 ns edges."""
    period = 1e3 / rate_khz
    if not 0 < on_us < period - 0.01:
        raise RecordError(f"en high for {on_us:g} us does not fit a {period:g} us period")
    points = ["0 0"]
    for index in range(periods):
        rise = LEAD_US + index * period
        points += [f"{rise:.4f}u 0", f"{rise + 0.001:.4f}u {{vdd}}", f"{rise + on_us:.4f}u {{vdd}}",
                   f"{rise + on_us + 0.001:.4f}u 0"]
    points.append(f"{LEAD_US + periods * period:.4f}u 0")
    return "ven en_drive 0 pwl(" + " ".join(points) + ")"


def duty_lines(rate_khz, on_us, periods, macro):
    """A duty-cycled deck: the wakeup bench's supply, enable source and load, with the macro or the model."""
    period = 1e3 / rate_khz
    dut = f"xdut vdd 0 en {TRIM_PINS} vref felrefwake" if macro else f"nmodel vdd 0 en {TRIM_PINS} vref fw_model"
    return ([] if macro else [".include model_parameters.spice"]) + [
        "vsup vsup 0 {vdd}", "rsup vsup vdd 1", enable_wave(rate_khz, on_us, periods), "ren en_drive en 1k",
        f'.include "{BENCHES / "trim_pins.inc"}"', dut, "cload vref 0 5p", "rload vref 0 20k",
        ".save v(en) v(vref) i(vsup)",
        f".tran {min(period / 2000, 0.02):.4g}u {LEAD_US + periods * period:.4f}u 0 {min(period / 200, 0.05):.4g}u",
        ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata duty.dat v(en) v(vref) i(vsup)", ".endc"]


def average_current(record, rate_khz, periods):
    """Mean supply current over every period after the first, load included."""
    period = 1e-3 / rate_khz
    start, end = LEAD_US * 1e-6 + period, LEAD_US * 1e-6 + periods * period
    times = record["time"]
    if periods < 2 or times[-1] < end * (1 - 1e-6):
        raise RecordError(f"the record ends at {times[-1]:g} s, before {end:g} s")
    if len(settling.windows(record)) != periods:
        raise RecordError(f"{len(settling.windows(record))} wake-ups in the record, {periods} were driven")
    return -settling.mean(times, record["i(vsup)"], start, min(end, times[-1]))


def duty_current(corner, values, rate_khz, on_us, periods, macro):
    """Average supply current of the model or the macro at one conversion rate."""
    name = f"duty_{'macro' if macro else 'model'}_{rate_khz}khz"
    files = None if macro else {"model_parameters.spice": model_card(values)}
    folder, _ = corner.simulate(name, duty_lines(rate_khz, on_us, periods, macro), cells=macro, files=files)
    record = settling.read_columns(folder / "duty.dat", minimum_rows=10)
    return average_current(record, rate_khz, periods)


def extract(corner):
    """Block figures, the macro's own wake-up, and the model's parameters, all simulated at this corner."""
    figures = {}
    folder, _ = corner.simulate("bias_start", body(BENCHES / "bias_start.sp"))
    bias = dict(blocks.figures("bias_start", folder / "bias_start.dat"))
    folder, _ = corner.simulate("core_start", body(BENCHES / "core_start.sp"))
    core = dict(blocks.figures("core_start", folder / "core_start.dat"))
    _, printed_buffer = corner.simulate("buffer_loop", body(BENCHES / "buffer_loop.sp"))
    buffer_loop = loop_figures(printed_buffer, "buffer_loop")

    # Wake the macro as the wakeup bench does, for its wake-up time and its currents
    folder, _ = corner.simulate("macro_wakeup", body(BENCHES / "wakeup.sp"))
    record = settling.read_record(folder / "wakeup.dat")
    macro = dict(settling.figures(record))
    idd_sleep = sleep_current(record)
    values = parameters(bias, core, buffer_loop, macro["idd_on_ua"] * 1e-6, idd_sleep)

    figures.update(bias)
    figures.update({name: core[name] for name in ("release_us", "vtop_release_v", "pull_slew_v_per_us", "g2_pull_slew_v_per_us",
                                                  "vsel_settle_1pct_us", "vsel_settle_us")})
    figures.update({"core_tau_us": values["core_tau"] * 1e6,
                    "buffer_ugf_hz": buffer_loop[0], "buffer_pm_deg": buffer_loop[1],
                    "idd_on_ua": macro["idd_on_ua"], "idd_sleep_na": idd_sleep * 1e9})
    return values, figures, macro["wakeup_us"]


def model_wakeup(corner, values):
    """The model's wake-up time, from the wakeup bench's stimulus."""
    folder, _ = corner.simulate("model_wakeup", body(BENCHES / "model_wakeup.sp"), cells=False,
                                files={"model_parameters.spice": model_card(values)})
    return dict(settling.figures(settling.read_record(folder / "wakeup.dat")))["wakeup_us"]


def wakeup(corner):
    """The model bench: model against transistors, and the model's current at the lowest rate."""
    values, figures, transistor_us = extract(corner)
    model_us = model_wakeup(corner, values)
    figures["transistor_wakeup_us"] = transistor_us
    figures["model_wakeup_us"] = model_us
    figures["wakeup_error_pct"] = error_pct(model_us, transistor_us)
    average = duty_current(corner, values, FAULT_RATE_KHZ, model_us + CONVERSION_US, MODEL_PERIODS, macro=False)
    figures[f"model_idd_{FAULT_RATE_KHZ}khz_ua"] = average * 1e6
    return figures


def duty(corner):
    """Average supply current against conversion rate on the model, and at one rate on the transistors too."""
    values, figures, transistor_us = extract(corner)
    model_us = model_wakeup(corner, values)
    on_us = model_us + CONVERSION_US
    figures.update({"model_wakeup_us": model_us, "transistor_wakeup_us": transistor_us, "on_time_us": on_us})
    for rate in RATES_KHZ:
        average = duty_current(corner, values, rate, on_us, MODEL_PERIODS, macro=False)
        figures[f"model_idd_{rate}khz_ua"] = average * 1e6
    macro = duty_current(corner, values, MACRO_RATE_KHZ, on_us, MACRO_PERIODS, macro=True)
    model = figures[f"model_idd_{MACRO_RATE_KHZ}khz_ua"]
    figures[f"transistor_idd_{MACRO_RATE_KHZ}khz_ua"] = macro * 1e6
    figures[f"model_idd_{MACRO_RATE_KHZ}khz_delta_pct"] = 100 * (model - macro * 1e6) / (macro * 1e6)

    # Keep the curve for the datasheet's plot
    rows = [f"{rate},{figures[f'model_idd_{rate}khz_ua']:.6g}," + (f"{macro * 1e6:.6g}" if rate == MACRO_RATE_KHZ else "")
            for rate in RATES_KHZ]
    (corner.folder / "duty.csv").write_text("rate_khz,model_idd_ua,transistor_idd_ua\n" + "\n".join(rows) + "\n")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("task", choices=["wakeup", "duty"])
    arguments = parser.parse_args()
    try:
        corner = Corner(os.environ)
        figures = wakeup(corner) if arguments.task == "wakeup" else duty(corner)
    except (SimulationError, RecordError) as error:
        sys.exit(f"model: {error}")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"model: {name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
