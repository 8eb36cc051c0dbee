#!/usr/bin/env python3
"""Output noise density plot."""
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import settling  # noqa: E402
from plot_datasheet import CORNERS, plt, save  # noqa: E402


def density(path):
    """Frequency and density columns of the noise bench's record."""
    try:
        record = settling.read_columns(path, minimum_rows=10)
    except settling.RecordError as error:
        sys.exit(f"plot_noise: {error}")
    if "frequency" not in record or "density_nv" not in record:
        sys.exit(f"plot_noise: {path} has no frequency and density_nv columns")

    # Refuse a nan or a silent curve, which a log plot would hide
    values = record["frequency"] + record["density_nv"]
    if not all(math.isfinite(value) and value > 0 for value in values):
        sys.exit(f"plot_noise: {path} holds a value that is not a positive number")
    return record["frequency"], record["density_nv"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the spec folder of a signoff sim of the noise bench at tt, slow and fast")
    parser.add_argument("png")
    arguments = parser.parse_args()
    runs, png = Path(arguments.runs), Path(arguments.png)

    # Plot one curve a corner
    figure, axis = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    for corner, label in CORNERS.items():
        path = runs / f"noise/{corner}/noise.dat"
        print(f"plot_noise: reading {path}")
        frequency, values = density(path)
        axis.loglog(frequency, values, label=label, linewidth=0.9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.set_title("Output noise density at vref, 5 pF and 20 kOhm load", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")

    save(figure, png, "schematic with the extracted core, ngspice .noise")

if __name__ == "__main__":
    main()
