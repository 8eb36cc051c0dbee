#!/usr/bin/env python3
"""Width from the gm/ID tables."""
import argparse
import bisect
import csv
import math
import sys
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build/gmid/gmid.csv"


@lru_cache(maxsize=None)
def curves(path=TABLE):
    if not Path(path).exists():
        raise FileNotFoundError(f"{path} is missing: run python3 design/gmid_tables.py first")
    found = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            key = (row["model"], row["corner"], float(row["l_um"]))
            found.setdefault(key, []).append((float(row["vgs"]), float(row["id_per_um"]), float(row["gm_over_id"]), float(row["cgg_per_um"])))
    return found


def sweep(model, length, corner):
    key = (model, corner, float(length))
    if key not in curves():
        lengths = sorted({l for m, c, l in curves() if m == model and c == corner})
        raise KeyError(f"no table for {model} L={length} at {corner}; lengths: {lengths}")
    return curves()[key]


def strong_side(points):
    """The part of a sweep above the peak of gm/ID, where gm/ID falls as the current rises."""
    peak = max(range(len(points)), key=lambda index: points[index][2] if points[index][0] > 0.05 else 0)
    return [point for point in points[peak:] if point[2] > 0]


def at_gm_id(model, length, gm_id, corner="tt"):
    """(VGS, drain current per um, gate capacitance per um) at a gm/ID."""
    falling = list(reversed(strong_side(sweep(model, length, corner))))
    values = [point[2] for point in falling]
    if not values[0] <= gm_id <= values[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {values[0]:.1f} to {values[-1]:.1f} for {model} L={length}")
    index = max(bisect.bisect_left(values, gm_id), 1)
    low, high = falling[index - 1], falling[index]
    share = 0.0 if high[2] == low[2] else (gm_id - low[2]) / (high[2] - low[2])
    vgs = low[0] + share * (high[0] - low[0])
    current = math.exp(math.log(low[1]) + share * (math.log(high[1]) - math.log(low[1])))
    capacitance = low[3] + share * (high[3] - low[3])
    return vgs, current, capacitance


def at_density(model, length, density, corner="tt"):
    """(VGS, gm/ID) where the drain current per um of width is density."""
    points = sweep(model, length, corner)
    for low, high in zip(points, points[1:]):
        if low[1] <= density <= high[1]:
            share = (math.log(density) - math.log(low[1])) / (math.log(high[1]) - math.log(low[1]))
            return low[0] + share * (high[0] - low[0]), low[2] + share * (high[2] - low[2])
    raise ValueError(f"{density:g} A/um is outside the {model} L={length} table at {corner}")


def current_density(model, length, gm_id, corner="tt"):
    """Drain current per um of width at a gm/ID, A/um."""
    return at_gm_id(model, length, gm_id, corner)[1]


def width(model, length, gm_id, current, corner="tt"):
    """Width in um, to two decimals, that carries the current at the gm/ID."""
    return round(current / current_density(model, length, gm_id, corner), 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", choices=["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"])
    parser.add_argument("length", type=float, help="um")
    parser.add_argument("gm_id", type=float, help="1/V")
    parser.add_argument("current", type=float, help="A")
    parser.add_argument("--corner", default="tt", choices=["tt", "slow", "slow_hot", "fast"])
    arguments = parser.parse_args()
    try:
        result = width(arguments.model, arguments.length, arguments.gm_id, arguments.current, arguments.corner)
    except (KeyError, ValueError, FileNotFoundError) as error:
        sys.exit(f"gmid: {error}")
    print(f"W = {result:.2f} um (L = {arguments.length:g} um, gm/ID = {arguments.gm_id:g}, ID = {arguments.current:g} A, {arguments.corner})")


if __name__ == "__main__":
    main()
