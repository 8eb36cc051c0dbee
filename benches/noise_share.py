#!/usr/bin/env python3
"""Share of the output noise by block"""
import argparse
import os
import re
import sys
from pathlib import Path

TOTAL = "onoise_total"
ENTRY = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")
KINDS = {"onoise_total.m.": "mos", "onoise_total_q.": "pnp", "onoise_total_r.": "resistor"}
BLOCKS = {"xbias": "bias", "xstartup": "startup", "xerramp": "erramp", "xtrim": "trim", "xbuffer": "buffer"}
CORE_PARTS = {"mos": "pair", "pnp": "pnp", "resistor": "core_resistors"}
SHARES = ["bias", "startup", "erramp", "pair", "core_resistors", "pnp", "trim", "buffer", "bench"]
CLOSURE = 0.01
TOP_DEVICES = 5


class NoiseError(Exception):
    pass


def read_parts(path):
    """Integrated output noise of every entry that ngspice's `print all` wrote, in V rms."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    parts = {}
    for line in path.read_text().splitlines():
        if not line.strip().startswith("onoise_total"):
            continue
        match = ENTRY.match(line)
        if not match:
            raise NoiseError(f"{path}: unreadable line {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise NoiseError(f"{path}: unreadable value in {line.strip()!r}") from None
        if not value >= 0:
            raise NoiseError(f"{path}: {match[1]} is {value}")
        parts[match[1].lower()] = value
    if TOTAL not in parts or parts[TOTAL] <= 0:
        raise NoiseError(f"{path}: no total output noise")
    return parts


def devices(parts):
    """Whole-device entries, leaving out each device's parts (1overf, thermal, id and the like)."""
    names = [name for name in parts if name != TOTAL]
    whole = {}
    for name in names:
        if any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names):
            continue
        whole[name] = parts[name]
    return whole


def block(name):
    """Block of a device entry: the macro's cell, the core split by device kind, or the bench."""
    kind = next((kind for prefix, kind in KINDS.items() if name.startswith(prefix)), None)
    path = name[len(next(prefix for prefix in KINDS if name.startswith(prefix))):] if kind else name[len(TOTAL) + 1:]
    components = path.split(".")
    if components[0] != "xdut":
        return "bench"
    if len(components) < 3:
        raise NoiseError(f"{name}: no cell inside the macro")
    if components[1] == "xcore":
        if kind is None:
            raise NoiseError(f"{name}: unknown device kind in the core")
        return CORE_PARTS[kind]
    if components[1] not in BLOCKS:
        raise NoiseError(f"{name}: unknown cell {components[1]}")
    return BLOCKS[components[1]]


def shares(parts):
    """Each block's share of the output noise power in percent, and the devices in order of power."""
    whole = devices(parts)
    total_power = parts[TOTAL] ** 2
    summed = sum(value ** 2 for value in whole.values())
    if abs(summed / total_power - 1) > CLOSURE:
        raise NoiseError(f"the devices add up to {100 * summed / total_power:.2f} % of the total noise power")
    power = dict.fromkeys(SHARES, 0.0)
    for name, value in whole.items():
        power[block(name)] += value ** 2
    ranked = sorted(whole.items(), key=lambda item: -item[1])
    return {name: 100 * value / summed for name, value in power.items()}, [(name, 100 * value ** 2 / summed) for name, value in ranked]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parts", nargs="?", help="the noise bench's print-all file, by default noise_parts.txt in $SIGNOFF_DIR")
    arguments = parser.parse_args()
    path = arguments.parts or Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_parts.txt"
    try:
        by_block, ranked = shares(read_parts(path))
    except NoiseError as error:
        sys.exit(f"noise_share: {error}")
    for name, share in ranked[:TOP_DEVICES]:
        print(f"noise_share: {share:5.1f} % {name}")
    for name in SHARES:
        print(f"share_{name}_pct = {by_block[name]:.4g}")


if __name__ == "__main__":
    main()
