#!/usr/bin/env python3
"""Plot of a wake-up record."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import settling  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("png")
    parser.add_argument("--title", default="felrefwake wake-up")
    arguments = parser.parse_args()
    try:
        record = settling.read_record(arguments.record)
    except settling.RecordError as error:
        sys.exit(f"plot_wakeup: {error}")
    if "v(xdut.vtop)" not in record:
        sys.exit("plot_wakeup: the record has no v(xdut.vtop)")

    # Draw voltages over supply current
    time = [value * 1e6 for value in record["time"]]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    upper.plot(time, record["v(xdut.vtop)"], label="vtop", linewidth=0.9)
    upper.plot(time, record["v(vref)"], label="vref", linewidth=0.9)
    upper.plot(time, record["v(en)"], label="en", linewidth=0.6, color="gray")
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize=8)
    upper.grid(alpha=0.3)
    lower.plot(time, [-value * 1e6 for value in record["i(vsup)"]], linewidth=0.8, color="tab:red")
    lower.set_ylabel("supply current (uA)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    figure.suptitle(arguments.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"plot_wakeup: wrote {arguments.png}")


if __name__ == "__main__":
    main()
