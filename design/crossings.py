#!/usr/bin/env python3
"""felrefwake corner crossings."""
import argparse
import concurrent.futures
import hashlib
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
SCRATCH = ROOT / "build/crossings"
CONFIG = "signoff/felrefwake.toml"
LIMITS = ROOT / "signoff/felrefwake.limits.toml"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
MAX_JOBS = 4
TIMEOUT_S = 1800
SLEEP_TEMP = 125

BENCHES = {
    "wakeup": ["wakeup_us", "vref_v", "idd_on_ua"],
    "core_loop": ["phase_margin_deg", "ugf_hz"],
    "buffer_loop": ["phase_margin_deg", "ugf_hz"],
    "ramp_fast": ["ibias_ua", "vbg_v"],
    "sleep": ["idd_sleep_na"],
    "psrr": ["psrr_100hz_db"],
    "drift": ["drift_ppm"],
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$",
                         re.IGNORECASE)
ERROR_LINE = re.compile(r"\berror\b|timestep too small|singular matrix|could not find a valid modelname"
                        r"|no such vector|simulation interrupted", re.IGNORECASE)
INCLUDE_LINE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.IGNORECASE)


@dataclass
class Crossing:
    key: str
    title: str
    process: str
    passives: str
    vdd: float
    temp: float
    corner: str = ""
    at: str = ""


CROSSINGS = [
    Crossing("1", "fast and hot at low supply", "ff", "low", 1.62, 125, corner="fast", at="vdd=1.62"),
    Crossing("2", "slow and hot", "ss", "high", 1.62, 125, corner="slow", at="temp=125"),
    Crossing("3a", "slow transistors, low passives", "ss", "low", 1.62, -40),
    Crossing("3b", "fast transistors, high passives", "ff", "high", 1.98, 125),
]


class RunFailed(Exception):
    pass


class Printer:
    """Prints to the terminal and keeps every line for the record."""

    def __init__(self):
        self.lines = []
        self.lock = threading.Lock()

    def __call__(self, text=""):
        with self.lock:
            for line in text.splitlines() or [""]:
                print(line, flush=True)
                self.lines.append(line)


def read_limits():
    """Binding rows of the limits file, keyed by BENCH.FIGURE."""
    rows = {}
    for spec in tomllib.loads(LIMITS.read_text()).get("spec", []):
        if not spec.get("stretch"):
            rows.setdefault(spec["figure"], []).append(spec)
    return rows


def limit_for(rows):
    """The row that holds at every corner, else a row of fewer corners."""
    everywhere = [row for row in rows if "corners" not in row]
    return (everywhere or rows or [None])[0]


def limit_text(row):
    if row is None:
        return "no row"
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts) + f" {row.get('unit', '')}".rstrip()
    if "corners" in row:
        text += f" ({', '.join(row['corners'])} only)"
    return text


def inside(row, value):
    return (row.get("min", -math.inf) <= value <= row.get("max", math.inf)) and math.isfinite(value)


def model_lines(process, passives):
    """The kit's section for the transistor corner, with the other passive corner's files."""
    text = (KIT / "sky130.lib.spice").read_text().splitlines()
    begin = next((i for i, line in enumerate(text) if line.split()[:2] == [".lib", process]), None)
    end = next((i for i, line in enumerate(text) if line.split()[:2] == [".endl", process]), None)
    if begin is None or end is None or end <= begin:
        raise RunFailed(f"no section {process} in sky130.lib.spice")
    swaps = {
        "continuous/parameters_res_nom.spice": f"continuous/parameters_res_{passives}.spice",
        "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{passives}.spice",
        "rescap/res_typical__cap_typical.spice": f"rescap/res_{passives}__cap_{passives}.spice",
        "rescap/res_typical__cap_typical__lin.spice": f"rescap/res_{passives}__cap_{passives}__lin.spice",
    }
    lines, swapped = [], set()
    for line in text[begin + 1:end]:
        match = INCLUDE_LINE.match(line)
        if not match:
            lines.append(line)
            continue
        name = match.group(1)
        if name in swaps:
            swapped.add(name)
            name = swaps[name]
        path = KIT / name
        if not path.is_file():
            raise RunFailed(f"model file {path} is missing")
        lines.append(f".include {path}")
    if swapped != set(swaps):
        raise RunFailed(f"section {process} lacks {', '.join(sorted(set(swaps) - swapped))}")
    return lines


def plain_deck(bench, crossing, temp):
    """The bench's own deck with the crossing's models, temperature and supply."""
    source = ROOT / f"benches/{bench}.sp"
    text = source.read_text().splitlines()
    header = [text[0], f"* crossing {crossing.key}: {crossing.process}, resistors and caps {crossing.passives}"]
    header += model_lines(crossing.process, crossing.passives)
    header += [f".temp {temp:g}", f".param vdd={crossing.vdd:g}", ".option reltol=1e-4"]

    # Resolve the deck's relative includes from its own folder
    body = []
    for line in text[1:]:
        match = INCLUDE_LINE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {(source.parent / match.group(1)).resolve()}"
        body.append(line)
    return "\n".join(header + body) + "\n"


def spawn(command, cwd, log, env=None):
    """Run one command in its own process group, killing the group on a time-out."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=env, start_new_session=True)
        try:
            return process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise RunFailed(f"timed out after {TIMEOUT_S} s") from None


def last_lines(path, count=3):
    lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    return " | ".join(lines[-count:]) or "no output"


def read_figures(*logs):
    figures, errors = {}, []
    for log in logs:
        for line in Path(log).read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
            elif ERROR_LINE.search(line):
                errors.append(line.strip())
    return figures, errors


def run_plain(bench, crossing):
    temp = SLEEP_TEMP if bench == "sleep" else crossing.temp
    folder = SCRATCH / f"{crossing.key}_{bench}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(plain_deck(bench, crossing, temp))

    # Simulate with the folder's own .spiceinit
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    code = spawn(["ngspice", "-b", "run.sp"], folder, folder / "run.log", environment)
    logs = [folder / "run.log"]
    if code != 0:
        raise RunFailed(f"ngspice exited {code}: {last_lines(folder / 'run.log')}")

    # Measure the wake-up from the record
    if bench == "wakeup":
        code = spawn([sys.executable, "benches/settling.py", str(folder / "wakeup.dat")], ROOT, folder / "post.log")
        if code != 0:
            raise RunFailed(f"settling.py exited {code}: {last_lines(folder / 'post.log')}")
        logs.append(folder / "post.log")
    return read_figures(*logs)


def run_signoff(bench, crossing):
    out = SCRATCH / f"{crossing.key}_{bench}"
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner, "--at", crossing.at,
               "--out", str(out.relative_to(ROOT))]
    log = SCRATCH / f"{crossing.key}_{bench}.signoff.log"
    code = spawn(command, ROOT, log, dict(os.environ, OMP_NUM_THREADS="1"))
    if code != 0:
        raise RunFailed(f"signoff sim exited {code}: {last_lines(log)}")

    # Find the single run folder and check its header
    runs = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise RunFailed(f"expected one run folder under {out / 'spec' / bench}, found {len(runs)}")
    deck = (runs[0] / "run.sp").read_text()
    temp = SLEEP_TEMP if bench == "sleep" else crossing.temp
    expected = {
        "temperature": (re.search(r"^\.temp\s+(\S+)", deck, re.M), temp),
        "supply": (re.search(r"^\.param\s+vdd\s*=\s*(\S+)", deck, re.M), crossing.vdd),
    }
    for what, (match, value) in expected.items():
        if not match or abs(float(match.group(1)) - value) > 1e-9:
            raise RunFailed(f"run.sp has {what} {match.group(1) if match else 'unset'}, not {value:g}")
    for name in (f"parameters_fet_{crossing.process}", f"parameters_res_{crossing.passives}",
                 f"parameters_cap_{crossing.passives}"):
        if name not in deck:
            raise RunFailed(f"run.sp does not include {name}")
    logs = [runs[0] / "run.log"] + ([runs[0] / "post.log"] if (runs[0] / "post.log").exists() else [])
    return read_figures(*logs)


def run_one(bench, crossing):
    """Figures of one bench at one crossing, or the reason it failed."""
    try:
        runner = run_signoff if crossing.corner else run_plain
        figures, errors = runner(bench, crossing)
        if errors:
            raise RunFailed(f"ngspice reported: {errors[0]}")
        missing = [name for name in BENCHES[bench] if name not in figures]
        if missing:
            raise RunFailed(f"no figure {', '.join(missing)} in the log")
        broken = [name for name in BENCHES[bench] if not all(map(math.isfinite, figures[name]))]
        if broken:
            raise RunFailed(f"figure {', '.join(broken)} is not a number")
        return {"figures": figures}
    except (RunFailed, OSError, ValueError) as error:
        return {"failed": str(error)}


def digest():
    """Hash of the decks, cells, settling script and configuration, to catch edits during the run."""
    hasher = hashlib.sha256()
    for path in sorted([*ROOT.glob("benches/*"), *ROOT.glob("spice/*.spice"), ROOT / CONFIG, LIMITS]):
        if path.is_file():
            hasher.update(path.name.encode() + path.read_bytes())
    return hasher.hexdigest()[:12]


def checkout():
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else "unknown"
    changed = git("status", "--porcelain", "--", "spice", "benches", "signoff")
    return git("rev-parse", "--short", "HEAD"), len(changed.splitlines()) if changed != "unknown" else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", type=Path, help="also write everything printed to this file")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, 1 to {MAX_JOBS}")
    arguments = parser.parse_args()
    jobs = max(1, min(arguments.jobs, MAX_JOBS))
    say = Printer()

    # List the crossings
    commit, changed = checkout()
    before = digest()
    say("felrefwake corner crossings, run outside CI")
    say(f"Figures come from the schematic (spice/*.spice with estimated wire loads), at checkout {commit}"
        + (f" with {changed} uncommitted change(s) in spice, benches or signoff" if changed else "") + ".")
    say()
    say(f"{'Crossing':<10}{'Name':<33}{'Transistors':<13}{'Passives':<10}{'VDD (V)':<9}{'Temp (C)':<10}Run by")
    for crossing in CROSSINGS:
        how = (f"signoff sim --corner {crossing.corner} --at {crossing.at}" if crossing.corner
               else "ngspice on the bench deck, models from sky130.lib.spice")
        say(f"{crossing.key:<10}{crossing.title:<33}{crossing.process:<13}{crossing.passives:<10}"
            f"{crossing.vdd:<9.2f}{crossing.temp:<10g}{how}")
    say("Slow and cold (ss, resistors and caps high, 1.62 V, -40 C) is the sign-off slow corner itself, "
        "so it is not repeated here.")
    say(f"The sleep bench runs at {SLEEP_TEMP} C at every crossing, the temperature its row is held at.")
    say("The drift bench sweeps -40 to 125 C itself, so the crossing temperature does not apply to it.")
    say()

    # Run every bench at every crossing
    SCRATCH.mkdir(parents=True, exist_ok=True)
    tasks = [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES]
    results, started = {}, time.monotonic()
    say(f"Running {len(tasks)} simulations, {jobs} at a time")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, bench, crossing): (crossing, bench) for crossing, bench in tasks}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            crossing, bench = futures[future]
            results[crossing.key, bench] = result = future.result()
            state = "FAILED" if "failed" in result else "done"
            say(f"[{count:2d}/{len(tasks)}] crossing {crossing.key} {bench}: {state} "
                f"at {time.monotonic() - started:.0f} s")
    say()

    # Judge each figure against its row
    limits = read_limits()
    misses, failures = [], []
    say(f"{'Crossing':<10}{'Bench':<13}{'Figure':<18}{'Value':<22}{'Limit':<26}Verdict")
    for crossing in CROSSINGS:
        for bench, names in BENCHES.items():
            result = results[crossing.key, bench]
            if "failed" in result:
                failures.append(f"crossing {crossing.key} {bench}: {result['failed']}")
                say(f"{crossing.key:<10}{bench:<13}{'-':<18}{'FAILED':<22}{'-':<26}{result['failed']}")
                continue
            for name in names:
                values = result["figures"][name]
                row = limit_for(limits.get(f"{bench}.{name}", []))
                if row is None:
                    verdict = "no limit in the limits file"
                else:
                    verdict = "inside" if all(inside(row, value) for value in values) else "OUTSIDE"
                    if "corners" in row:
                        verdict += f", row binds at {', '.join(row['corners'])} only"
                    if verdict.startswith("OUTSIDE"):
                        misses.append(f"crossing {crossing.key} {bench}.{name} = "
                                      f"{', '.join(f'{value:.5g}' for value in values)} against {limit_text(row)}")
                shown = ", ".join(f"{value:.5g}" for value in values)
                say(f"{crossing.key:<10}{bench:<13}{name:<18}{shown:<22}{limit_text(row):<26}{verdict}")
    say()

    # Sum up
    say(f"{len(tasks) - len(failures)} of {len(tasks)} runs gave their figures.")
    say("Figures outside their limit:" if misses else "Every figure is inside its limit.")
    for miss in misses:
        say(f"  {miss}")
    if failures:
        say("Runs that could not run:")
        for failure in failures:
            say(f"  {failure}")
    if digest() != before:
        say("The decks, cells or limits changed during the run, so these figures may mix two versions.")
        failures.append("inputs changed")

    # Write the record
    if arguments.record:
        arguments.record.parent.mkdir(parents=True, exist_ok=True)
        arguments.record.write_text("\n".join(say.lines) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
