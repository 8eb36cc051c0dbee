#!/usr/bin/env python3
"""gm/ID tables from ngspice."""
import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

MODELS = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
}
LENGTHS = [0.15, 0.35, 0.5, 1, 2, 4, 5, 8, 12, 15, 16, 17, 20]
CORNERS = {"tt": ("tt", 27), "slow": ("ss", -40), "slow_hot": ("ss", 125), "fast": ("ff", 125)}
WIDTH = 5.0
VDS = 0.6
STEP = 0.005


def deck(model, corner, length, table):
    process, temp = CORNERS[corner]
    polarity = MODELS[model]
    sign = 1 if polarity == "n" else -1
    bulk = "0" if polarity == "n" else "b"
    return f"""gm/ID table {model} L {length} at {corner}
.lib {LIBRARY} {process}
.temp {temp}
vd d 0 {sign * VDS}
vg g 0 0
vb b 0 0
.save i(vd) @m.xm.msky130_fd_pr__{model}[cgg]
xm d g 0 {bulk} sky130_fd_pr__{model} w={WIDTH} l={length} ad={0.29 * WIDTH} as={0.29 * WIDTH} pd={2 * (WIDTH + 0.29)} ps={2 * (WIDTH + 0.29)}
.control
set wr_singlescale
set wr_vecnames
dc vg 0 {sign * 1.8} {sign * STEP}
let id = abs(i(vd))
let gm = abs(deriv(id))
let cgg = @m.xm.msky130_fd_pr__{model}[cgg]
wrdata {table} id gm cgg
.endc
.end
"""


def run(model, corner, length, folder):
    name = f"{model}_{corner}_l{length:g}"
    table = folder / f"{name}.dat"
    text = deck(model, corner, length, table.name)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not table.exists():
        sys.exit(f"ngspice failed on {name}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    rows = []
    for line in table.read_text().split("\n")[1:]:
        words = line.split()
        if len(words) == 4:
            vgs, current, gm, cgg = (float(word) for word in words)
            rows.append((abs(vgs), current / WIDTH, gm / current if current > 0 else 0.0, cgg / WIDTH))
    if len(rows) < 300:
        sys.exit(f"{table} holds only {len(rows)} points")
    return [(model, corner, length, *row) for row in rows]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/gmid"))
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    # Sweep each device, corner and length
    lines = ["model,corner,l_um,vgs,id_per_um,gm_over_id,cgg_per_um"]
    points = [(model, corner, length) for model in MODELS for corner in CORNERS for length in LENGTHS]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        for point, rows in zip(points, pool.map(lambda point: run(*point, folder), points)):
            print("gmid: {} {} L={:g}".format(*point), flush=True)
            lines += [f"{m},{c},{l:g},{v:.4f},{i:.6e},{g:.4f},{q:.6e}" for m, c, l, v, i, g, q in rows]

    # Write one table
    (folder / "gmid.csv").write_text("\n".join(lines) + "\n")
    print(f"gmid: wrote {folder / 'gmid.csv'} ({len(lines) - 1} points)")


if __name__ == "__main__":
    main()
