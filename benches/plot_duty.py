#!/usr/bin/env python3
"""Duty-cycled supply current against conversion rate, from the duty bench's runs."""
import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_datasheet import CORNERS, plt, save  # noqa: E402


def curve(path):
    """Rates, model currents and the transistors' points of one corner's duty.csv."""
    if not path.exists():
        sys.exit(f"plot_duty: {path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    try:
        rates = [float(row["rate_khz"]) for row in rows]
        model = [float(row["model_idd_ua"]) for row in rows]
        macro = [(float(row["rate_khz"]), float(row["transistor_idd_ua"])) for row in rows if row["transistor_idd_ua"]]
    except (KeyError, TypeError, ValueError) as error:
        sys.exit(f"plot_duty: {path}: unreadable row ({error})")
    if len(rates) < 2 or not macro:
        sys.exit(f"plot_duty: {path}: {len(rates)} rates and {len(macro)} transistor points")
    return rates, model, macro


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the duty bench's folder of corner runs")
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args()

    figure, axis = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    for corner, label in CORNERS.items():
        rates, model, macro = curve(arguments.runs / corner / "duty.csv")
        line, = axis.loglog(rates, model, marker="o", markersize=3, linewidth=0.9, label=f"{label}, model")
        axis.loglog(*zip(*macro), linestyle="none", marker="x", markersize=7, color=line.get_color(),
                    label=f"{label}, transistors")
    axis.set_xlabel("Conversion rate (kHz)")
    axis.set_ylabel("Average supply current (uA)")
    axis.set_title("felrefwake duty-cycled supply current, 5 pF and 20 kOhm load", fontsize=9)
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3, which="both")
    save(figure, arguments.png, "model from block benches; transistors with the extracted core; make duty")

if __name__ == "__main__":
    main()
