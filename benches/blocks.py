#!/usr/bin/env python3
"""Start-up figures of the bias generator and the core loop from their block benches."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from settling import RecordError, crossings, mean, read_columns, settling_time  # noqa: E402

FINAL_SPAN = 2e-6
BIAS_BAND = 0.01
SETTLE_BANDS = ((0.01, "vsel_settle_1pct_us"), (0.001, "vsel_settle_us"))
FAILED_US = 1000.0


def enable_edge(record):
    """Time of the first rising edge of en, at half its high level."""
    times, enable = record["time"], record["v(en)"]
    if max(enable) <= 0:
        raise RecordError("en never rises")
    edges = crossings(times, enable, max(enable) / 2, True)
    if not edges:
        raise RecordError("no rising edge of en in the record")
    return edges[0]


def checked(path, columns):
    """Record at path, which must hold the named columns after time."""
    record = read_columns(path, minimum_rows=10)
    missing = [name for name in columns if name not in record]
    if missing:
        raise RecordError(f"{path}: no column {' '.join(missing)}")
    times = record["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RecordError(f"{path}: time does not increase")
    return record


def bias_start(record):
    """Branch current of the beta multiplier after en rises, and how long it takes to settle to 1 %."""
    times, branch, startup = record["time"], record["i(vbias_meter)"], record["i(vstart_meter)"]
    start, end = enable_edge(record), times[-1]
    final = mean(times, branch, end - FINAL_SPAN, end)
    injected = mean(times, startup, end - FINAL_SPAN, end)
    if final <= 0:
        raise RecordError(f"the branch current ends at {final:g} A")
    settled = settling_time(times, branch, start, end, final, BIAS_BAND)

    # Fail the time while the start-up still injects
    good = settled is not None and abs(injected) < BIAS_BAND * final
    return [("bias_start_us", settled * 1e6 if good else FAILED_US),
            ("ibias_ua", final * 1e6),
            ("bias_startup_na", injected * 1e9)]


def first_time(times, values, level, rising, after):
    """First crossing of level after a time, or None."""
    found = [time for time in crossings(times, values, level, rising) if time > after]
    return found[0] if found else None


def tap_settling(times, vsel, start, end, final):
    """Time from en until vsel stays within each band of its final value, failed if it settles only inside the final span."""
    result = []
    for band, name in SETTLE_BANDS:
        settled = settling_time(times, vsel, start, end, final, band)
        good = settled is not None and start + settled < end - FINAL_SPAN
        result.append((name, settled * 1e6 if good else FAILED_US))
    return result


def core_start(record):
    """Release of the core start-up after en rises, the slews it drives, the settled core, and the selected tap's settling."""
    times, vtop, g2, gate = record["time"], record["v(vtop)"], record["v(g2)"], record["v(ib_su)"]
    start, end = enable_edge(record), times[-1]
    vtop_final = mean(times, vtop, end - FINAL_SPAN, end)
    vsel_final = mean(times, record["v(vsel)"], end - FINAL_SPAN, end)
    vtrim_final = mean(times, record["v(vtrim)"], end - FINAL_SPAN, end)
    g2_final = mean(times, g2, end - FINAL_SPAN, end)
    supply = max(record["v(en)"])

    # Take the release where the pull-down switch's gate falls through half the supply
    release = first_time(times, gate, supply / 2, False, start)
    if release is None:
        raise RecordError("the start-up never lets go")
    index = next((index for index, time in enumerate(times) if time >= release), len(times) - 1)
    vtop_release = vtop[index]

    # Accept a release anywhere above 0 V, past vtop's final value too, where the loop pulls vtop back down
    if not 0 < vtop_release < supply:
        raise RecordError(f"vtop is {vtop_release:g} V at the release")

    # Time the start-up's pull from 20 to 80 percent of each swing, before the release
    low = first_time(times, vtop, 0.2 * vtop_release, True, start)
    high = first_time(times, vtop, 0.8 * vtop_release, True, start)
    top = g2[index] if g2_final > g2[index] else g2_final
    g2_high = first_time(times, g2, supply - 0.2 * (supply - top), False, start)
    g2_low = first_time(times, g2, supply - 0.8 * (supply - top), False, start)
    if None in (low, high, g2_high, g2_low) or not low < high <= release:
        raise RecordError("vtop or g2 does not slew between en and the release")
    return [("release_us", (release - start) * 1e6),
            ("vtop_release_v", vtop_release),
            ("pull_slew_v_per_us", 0.6 * vtop_release / (high - low) * 1e-6),
            ("g2_pull_slew_v_per_us", 0.6 * (supply - top) / (g2_low - g2_high) * 1e-6),
            ("vtop_v", vtop_final),
            ("vbg_v", vsel_final),
            ("vtrim_v", vtrim_final),
            ("g2_v", g2_final),
            *tap_settling(times, record["v(vsel)"], start, end, vsel_final)]


BENCHES = {
    "bias_start": (bias_start, ["v(en)", "i(vbias_meter)", "i(vstart_meter)"]),
    "core_start": (core_start, ["v(en)", "v(vtop)", "v(g2)", "v(ib_su)", "v(vsel)", "v(vtrim)"]),
}


def figures(bench, path):
    """Figures of one block bench from its record."""
    measure, columns = BENCHES[bench]
    return measure(checked(path, columns))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("record", nargs="?", help="the record, by default BENCH.dat in $SIGNOFF_DIR")
    arguments = parser.parse_args()
    record = arguments.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{arguments.bench}.dat"
    try:
        for name, value in figures(arguments.bench, record):
            print(f"{name} = {value:.6g}")
    except RecordError as error:
        sys.exit(f"{arguments.bench}: {error}")


if __name__ == "__main__":
    main()
