#!/usr/bin/env python3
"""Wake-up settling and supply-step response of vref from a transient record."""
import argparse
import os
import sys
from pathlib import Path

COLUMNS = ["time", "v(en)", "v(vref)", "i(vsup)"]
STEP_COLUMNS = ["time", "v(vdd)", "v(vref)", "v(buffer_out)", "v(xdut.vtop)"]
GLITCH_COLUMNS = ["time", "v(en)", "v(vref)", "v(xdut.enf)"]
GLITCH_PULSES = 4
SHORT_COLUMNS = ["time", "v(en)", "v(vref)", "i(vsup)", "v(to_vdd)", "v(to_vss)"]
SHORT_SPAN = 1e-6
BAND = 1e-3
FINAL_SPAN = 2e-6
GUARD = 20e-9
AGREEMENT = 5e-4
VREF_LOW, VREF_HIGH = 1.164, 1.236
LOAD_OHMS = 20e3
FAILED_US = 1000.0
FAILED_MV = 1000.0
FAILED_V = 1000.0
FAILED_NS = 1e6
STEP_LEAST = 0.05
BEFORE_SPAN = 1e-6


class RecordError(Exception):
    pass


def read_columns(path, minimum_rows=2):
    """Named columns (lower case) of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError as error:
        raise RecordError(f"{path}: unreadable number ({error})") from None
    if len(rows) < minimum_rows or any(len(row) != len(names) for row in rows):
        raise RecordError(f"{path}: {len(rows)} rows, or a row with missing columns")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def read_record(path, columns=COLUMNS):
    """Columns of a transient record that begins with the given columns, time first."""
    record = read_columns(path, minimum_rows=10)
    if list(record)[:len(columns)] != columns:
        raise RecordError(f"{path}: header does not begin with {' '.join(columns)}")
    times = record["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RecordError(f"{path}: time does not increase")
    return record


def crossings(times, values, level, rising):
    """Interpolated times at which values cross level in one direction."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def windows(record):
    """(start, end) of each enabled window, from the en pin at half its high level."""
    times, enable = record["time"], record["v(en)"]
    level = max(enable) / 2
    if max(enable) <= 0:
        raise RecordError("en never rises")
    starts = crossings(times, enable, level, True)
    ends = crossings(times, enable, level, False)
    found = []
    for start in starts:
        end = min([end for end in ends if end > start], default=times[-1])
        found.append((start, end))
    if not found:
        raise RecordError("no rising edge of en in the record")
    return found


def mean(times, values, start, end):
    """Time-weighted mean of values between start and end."""
    area, span = 0.0, 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], end)
        if high > low:
            area += (high - low) * (values[index - 1] + values[index]) / 2
            span += high - low
    if span <= 0:
        raise RecordError(f"no samples between {start:g} and {end:g} s")
    return area / span


def peak(times, values, start, end):
    """Highest sample of values between start and end."""
    inside = [value for time, value in zip(times, values) if start <= time <= end]
    if not inside:
        raise RecordError(f"no samples between {start:g} and {end:g} s")
    return max(inside)


def trough(times, values, start, end):
    """Lowest sample of values between start and end."""
    return -peak(times, [-value for value in values], start, end)


def settling_time(times, values, start, end, final, band=BAND):
    """Time from start until values stay within band of final up to end; None if they never do."""
    low, high = final * (1 - band), final * (1 + band)
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    if not inside or not low <= inside[-1][1] <= high:
        return None
    last_outside = None
    for index, (time, value) in enumerate(inside):
        if not low <= value <= high:
            last_outside = index
    if last_outside is None:
        return 0.0
    (time_before, before), (time_after, after) = inside[last_outside], inside[last_outside + 1]
    edge = high if before > high else low
    share = (edge - before) / (after - before)
    return time_before + share * (time_after - time_before) - start


def figures(record):
    """The wakeup bench's figures, in their printed units."""
    times, vref, supply = record["time"], record["v(vref)"], record["i(vsup)"]
    # Stop each window short of en falling, before the power-down clamps act
    spans = [(start, end - GUARD) for start, end in windows(record)]
    if len(spans) < 2:
        raise RecordError(f"{len(spans)} enabled window, two are needed (long and short sleep)")
    ends = [mean(times, vref, end - FINAL_SPAN, end) for _, end in spans]
    final = ends[0]
    settled = [settling_time(times, vref, start, end, final) for start, end in spans]

    # Hold every window to the output window and to the first
    good = all(VREF_LOW <= value <= VREF_HIGH for value in ends)
    good = good and all(abs(value - final) <= AGREEMENT * abs(final) for value in ends)
    good = good and all(time is not None for time in settled)
    worst = max(settled) * 1e6 if good else FAILED_US

    # Take the highest vref of each window from en rising
    peaks = [peak(times, vref, start, end) for start, end in spans]

    start, end = spans[0]
    current = -mean(times, supply, end - FINAL_SPAN, end) - final / LOAD_OHMS
    result = [("wakeup_long_us", FAILED_US if settled[0] is None else settled[0] * 1e6),
              ("wakeup_short_us", FAILED_US if settled[1] is None else settled[1] * 1e6),
              ("wakeup_us", worst)]
    result += [("vref_v", value) for value in ends]
    result.append(("idd_on_ua", current * 1e6))
    result += [("vref_peak_long_v", peaks[0]), ("vref_peak_short_v", peaks[1]), ("vref_peak_v", max(peaks))]

    # Take the core's own peak too, which the buffer hides while it is still coming up
    if "v(xdut.vtop)" in record:
        result.append(("vtop_peak_v", max(peak(times, record["v(xdut.vtop)"], start, end) for start, end in spans)))
    return result


def shift(record):
    """Change of settling time and final vref from the first wake-up to the second, each settled against its own end."""
    times, vref = record["time"], record["v(vref)"]
    spans = [(start, end - GUARD) for start, end in windows(record)]
    if len(spans) != 2:
        raise RecordError(f"{len(spans)} enabled windows, the long-sleep record needs exactly two")
    ends = [mean(times, vref, end - FINAL_SPAN, end) for _, end in spans]
    settled = [settling_time(times, vref, start, end, final) for (start, end), final in zip(spans, ends)]

    # Print a failing shift unless both wake-ups settle inside the output window
    good = all(VREF_LOW <= value <= VREF_HIGH for value in ends) and all(time is not None for time in settled)
    moved = (settled[1] - settled[0]) * 1e6 if good else FAILED_US
    return [("long_sleep_first_us", FAILED_US if settled[0] is None else settled[0] * 1e6),
            ("long_sleep_second_us", FAILED_US if settled[1] is None else settled[1] * 1e6),
            ("long_sleep_shift_us", moved),
            ("long_sleep_vref_delta_mv", (ends[1] - ends[0]) * 1e3)]


def supply_edges(record):
    """(time, direction) of each supply step, direction +1 rising and -1 falling."""
    times, supply = record["time"], record["v(vdd)"]
    low, high = min(supply), max(supply)
    if high - low < STEP_LEAST:
        raise RecordError(f"the supply moves by {(high - low) * 1e3:.1f} mV, less than a step")
    level = (low + high) / 2
    edges = [(time, 1) for time in crossings(times, supply, level, True)]
    edges += [(time, -1) for time in crossings(times, supply, level, False)]
    edges.sort()
    if not edges or edges[0][0] - BEFORE_SPAN < times[0]:
        raise RecordError("no settled time before the first supply step")
    return edges


def step_spans(times, edges):
    """(start, end, direction) from each supply edge to just before the next, or to the record's end."""
    ends = [time - GUARD for time, _ in edges[1:]] + [times[-1]]
    return [(start, end, direction) for (start, direction), end in zip(edges, ends)]


def excursion(times, values, start, end):
    """Largest distance of values between start and end from their mean over the span before start."""
    before = mean(times, values, start - BEFORE_SPAN, start)
    inside = [value for time, value in zip(times, values) if start <= time <= end]
    if not inside:
        raise RecordError(f"no samples between {start:g} and {end:g} s")
    return max(abs(value - before) for value in inside)


def step(record):
    """Excursion and recovery of vref and of the buffer alone at each supply step, worst of all edges, and vtop's excursion."""
    times = record["time"]
    spans = step_spans(times, supply_edges(record))
    result = []
    for column, name in (("v(vref)", "vref"), ("v(buffer_out)", "buffer")):
        values = record[column]
        moved, settled = [], []
        for start, end, direction in spans:
            final = mean(times, values, end - FINAL_SPAN, end)
            recovery = settling_time(times, values, start, end, final) if VREF_LOW <= final <= VREF_HIGH else None
            moved.append(excursion(times, values, start, end))
            settled.append(recovery)
            edge = "up" if direction > 0 else "down"
            result.append((f"{name}_step_{edge}_mv", moved[-1] * 1e3))
            result.append((f"{name}_recovery_{edge}_us", FAILED_US if recovery is None else recovery * 1e6))

        # Print failing values unless the output settles inside its window after every edge
        good = all(recovery is not None for recovery in settled)
        result.append((f"{name}_step_mv", max(moved) * 1e3 if good else FAILED_MV))
        result.append((f"{name}_recovery_us", max(settled) * 1e6 if good else FAILED_US))

    # Show how far the core's output moves, which reaches vref through the trim tap
    vtop = record["v(xdut.vtop)"]
    result.append(("vtop_step_mv", max(excursion(times, vtop, start, end) for start, end, _ in spans) * 1e3))
    return result


def glitch(record):
    """Peak, lowest value and recovery of vref after each low pulse on en, and the filtered enable's delays."""
    times, enable, vref, filtered = record["time"], record["v(en)"], record["v(vref)"], record["v(xdut.enf)"]
    found = windows(record)
    if len(found) != GLITCH_PULSES + 1:
        raise RecordError(f"{len(found) - 1} low pulses on en, the glitch record needs {GLITCH_PULSES}")
    level = max(enable) / 2
    spans = [(start, end - GUARD) for start, end in found]
    ends = [mean(times, vref, end - FINAL_SPAN, end) for _, end in spans]
    first = ends[0]

    # Hold the running output before the first pulse to the output window and to its own band
    good = VREF_LOW <= first <= VREF_HIGH and settling_time(times, vref, *spans[0], first) is not None
    result, peaks, recoveries = [], [], []
    for (_, low_from), (low_to, _), (_, end), final in zip(found, found[1:], spans[1:], ends[1:]):
        label = f"{round((low_to - low_from) * 1e9):d}ns"

        # Take the peak and the dip from en falling, and the recovery from en rising
        peaks.append(peak(times, vref, low_from, end))
        lowest = trough(times, vref, low_from, end)
        recovery = settling_time(times, vref, low_to, end, final)
        inside = VREF_LOW <= final <= VREF_HIGH and abs(final - first) <= AGREEMENT * abs(first)
        recoveries.append(recovery if inside else None)
        good = good and recoveries[-1] is not None
        enable_lowest = trough(times, filtered, low_from, end)
        result += [(f"vref_glitch_peak_{label}_v", peaks[-1]),
                   (f"vref_glitch_low_{label}_v", lowest),
                   (f"vref_glitch_recovery_{label}_us", FAILED_US if recoveries[-1] is None else recoveries[-1] * 1e6),
                   (f"enf_glitch_low_{label}_v", enable_lowest)]

    # Print failing figures unless vref returns to the running value after every pulse
    result.append(("vref_glitch_peak_v", max(peaks) if good else FAILED_V))
    result.append(("vref_glitch_recovery_us", max(recoveries) * 1e6 if good else FAILED_US))

    # Time the filtered enable against the pin on the last, longest pulse
    low_from, low_to = found[-2][1], found[-1][0]
    falls = [time for time in crossings(times, filtered, level, False) if low_from < time < low_to]
    rises = [time for time in crossings(times, filtered, level, True) if low_to < time < found[-1][1]]
    result.append(("enf_fall_delay_ns", (falls[0] - low_from) * 1e9 if falls else FAILED_NS))
    result.append(("enf_rise_delay_ns", (rises[0] - low_to) * 1e9 if rises else FAILED_NS))
    return result


def short_window(record, column):
    """(start, end) of the one short that a switch's control column asserts."""
    times, control = record["time"], record[column]
    starts, ends = crossings(times, control, 0.5, True), crossings(times, control, 0.5, False)
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < ends[0]:
        raise RecordError(f"{column} must assert exactly one short, it rises {len(starts)} and falls {len(ends)} times")
    return starts[0], ends[0]


def short(record):
    """vref and the supply current during a short of vref to each supply, and its excursions and recovery after release."""
    times, vref, supply = record["time"], record["v(vref)"], record["i(vsup)"]
    found = windows(record)
    if len(found) != 1:
        raise RecordError(f"{len(found)} enabled windows, the short record needs exactly one")
    shorts = sorted([(*short_window(record, "v(to_vdd)"), "short_vdd"), (*short_window(record, "v(to_vss)"), "short_vss")])
    if shorts[0][0] - FINAL_SPAN < found[0][0]:
        raise RecordError("no settled time between en rising and the first short")
    running = mean(times, vref, shorts[0][0] - FINAL_SPAN, shorts[0][0] - GUARD)
    result = [("vref_running_v", running)]
    for index, (start, end, name) in enumerate(shorts):
        stop = shorts[index + 1][0] - GUARD if index + 1 < len(shorts) else found[0][1] - GUARD
        final = mean(times, vref, stop - FINAL_SPAN, stop)
        recovery = settling_time(times, vref, end, stop, final)

        # Print failing values unless vref returns to the running value after release
        good = VREF_LOW <= running <= VREF_HIGH and abs(final - running) <= AGREEMENT * abs(running) and recovery is not None

        # Take the excursions from vref's first pass through its final value, not from the level the short left
        passed = [time for time in crossings(times, vref, final, True) + crossings(times, vref, final, False) if end <= time <= stop]
        lowest, highest = final, final
        if passed:
            lowest = trough(times, vref, min(passed), stop)
            highest = peak(times, vref, min(passed), stop)
        result += [(f"{name}_vref_v", mean(times, vref, end - SHORT_SPAN, end - GUARD)),
                   (f"{name}_idd_ua", -mean(times, supply, end - SHORT_SPAN, end - GUARD) * 1e6),
                   (f"{name}_undershoot_mv", max(final - lowest, 0.0) * 1e3 if good else FAILED_MV),
                   (f"{name}_overshoot_mv", max(highest - final, 0.0) * 1e3 if good else FAILED_MV),
                   (f"{name}_recovery_us", recovery * 1e6 if good else FAILED_US)]
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?",
                        help="the record, by default wakeup.dat (long_sleep.dat with --shift, supply_step.dat with --step, "
                             "en_glitch.dat with --glitch, output_short.dat with --short) in $SIGNOFF_DIR")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--shift", action="store_true", help="compare a wake-up after 1 ms of sleep with the first")
    modes.add_argument("--step", action="store_true", help="measure the response to supply steps")
    modes.add_argument("--glitch", action="store_true", help="measure the response to low pulses on en")
    modes.add_argument("--short", action="store_true", help="measure the recovery from shorts of vref to either supply")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if arguments.step:
        default, measure, columns = "supply_step.dat", step, STEP_COLUMNS
    elif arguments.short:
        default, measure, columns = "output_short.dat", short, SHORT_COLUMNS
    elif arguments.glitch:
        default, measure, columns = "en_glitch.dat", glitch, GLITCH_COLUMNS
    elif arguments.shift:
        default, measure, columns = "long_sleep.dat", shift, COLUMNS
    else:
        default, measure, columns = "wakeup.dat", figures, COLUMNS
    try:
        for name, value in measure(read_record(arguments.record or folder / default, columns)):
            print(f"{name} = {value:.6g}")
    except RecordError as error:
        sys.exit(f"settling: {error}")


if __name__ == "__main__":
    main()
