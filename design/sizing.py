#!/usr/bin/env python3
"""felrefwake sizing from the gm/ID tables."""
import argparse
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "spice"))
import gen_fw_trim  # noqa: E402
import gmid  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = ["fw_bias", "fw_startup", "fw_erramp", "fw_core", "fw_trim", "fw_buffer"]
BOLTZMANN_Q = 8.617333e-5
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


@dataclass
class Point:
    """A device sized from the tables at a gm/ID and a drain current."""
    model: str
    length: float
    gm_id: float
    current: float

    def size(self, design, cell):
        return gmid.width(self.model, self.length, self.gm_id, self.current), self.length


@dataclass
class Copy:
    """A unit, finger or mirror copy of another device in the same cell."""
    of: str

    def size(self, design, cell):
        return design[cell][self.of].size(design, cell)


@dataclass
class Fixed:
    """A switch, clamp, dummy or logic device, sized by rule."""
    model: str
    width: float
    length: float
    reason: str

    def size(self, design, cell):
        return self.width, self.length


# Design points, tt, 1.8 V, 27 C
DESIGN = {
    "fw_bias": {
        "xenp": Fixed("pfet_01v8", 0.84, 0.35, "input inverter, the W/L ratio of the former en inverter, so the pin switches at the same level"),
        "xenn": Fixed("nfet_01v8", 0.42, 0.15, "input inverter, W 0.42 halves the leakage with en held at 0.3 V"),
        "xflp": Fixed("pfet_01v8", 2, 0.35, "recharges xcfilter to the trip level in 9 ns at slow"),
        "xfln": Fixed("nfet_01v8", 0.42, 0.5, "switch, about 5 kOhm against the 100 kOhm of xrfilter"),
        "xdn1": Fixed("nfet_01v8", 0.42, 0.35, "Schmitt trigger, lower stack, minimum width, L 0.35 for low leakage"),
        "xdn2": Fixed("nfet_01v8", 0.42, 0.35, "Schmitt trigger, lower stack, as xdn1"),
        "xdn3": Fixed("nfet_01v8", 0.42, 1, "feedback, L 1 keeps the hysteresis to 0.27 to 0.43 V"),
        "xdp1": Fixed("pfet_01v8", 0.84, 0.35, "Schmitt trigger, upper stack, twice the lower width to centre the thresholds"),
        "xdp2": Fixed("pfet_01v8", 0.84, 0.35, "Schmitt trigger, upper stack, as xdp1"),
        "xdp3": Fixed("pfet_01v8", 0.42, 1, "feedback, falling threshold 0.52 V at slow to 0.80 V at fast"),
        "xtmp1": Fixed("pfet_01v8", 0.42, 15, "charger, always on, L 15 sets the shortest power-down with xctimer, 0.43 us at tt, 0.26 us at fast and 0.81 us at slow"),
        "xtmp2": Fixed("pfet_01v8", 0.42, 15, "charger, in series with xtmp1"),
        "xtk": Fixed("pfet_01v8", 0.42, 1, "keeper, holds timer at vdd once waiting is low, without which dc sweeps of the macro fell back to true gmin stepping"),
        "xtr1": Fixed("nfet_01v8", 1, 0.5, "empties xctimer in 5 to 7 ns, against the keeper, within the 11 to 20 ns that late_n lags down"),
        "xtr2": Fixed("nfet_01v8", 1, 0.5, "empties xctimer, in series with xtr1"),
        "xe1p": Fixed("pfet_01v8", 0.42, 1, "delay, L 1 keeps the load on down small"),
        "xe1n": Fixed("nfet_01v8", 0.42, 1, "delay, L 1 keeps the load on down small"),
        "xe2p": Fixed("pfet_01v8", 0.42, 4, "delay, L 4 sets the 11 to 20 ns with xe3"),
        "xe2n": Fixed("nfet_01v8", 0.42, 4, "delay, L 4 sets the 11 to 20 ns with xe3"),
        "xe3p": Fixed("pfet_01v8", 0.42, 4, "delay, as xe2p"),
        "xe3n": Fixed("nfet_01v8", 0.42, 4, "delay, as xe2n"),
        "xwn1": Fixed("nfet_01v8", 0.42, 0.35, "Schmitt trigger, as xdn1"),
        "xwn2": Fixed("nfet_01v8", 0.42, 0.35, "Schmitt trigger, as xdn1"),
        "xwn3": Fixed("nfet_01v8", 0.42, 1, "feedback, as xdn3"),
        "xwp1": Fixed("pfet_01v8", 0.84, 0.35, "Schmitt trigger, as xdp1"),
        "xwp2": Fixed("pfet_01v8", 0.84, 0.35, "Schmitt trigger, as xdp1"),
        "xwp3": Fixed("pfet_01v8", 0.42, 1, "feedback, as xdp3"),
        "xnn1": Fixed("nfet_01v8", 0.42, 0.35, "pulls enf low within 2 ns of down"),
        "xnn2": Fixed("nfet_01v8", 0.42, 0.35, "holds enf low while waiting, minimum size"),
        "xnp1": Fixed("pfet_01v8", 1, 0.35, "pulls enf high, drives its 0.15 pF in about 5 ns at slow"),
        "xnp2": Fixed("pfet_01v8", 1, 0.35, "pulls enf high once waiting is low, as xnp1 in series with it"),
        "xinvp": Fixed("pfet_01v8", 2, 0.35, "inverter, raises the 1 pF of clamp gates in 7 ns at slow, L 0.35 for low leakage"),
        "xinvn": Fixed("nfet_01v8", 1, 0.15, "inverter, pulls enb down in 5 ns at slow"),
        "xm1": Point("nfet_01v8", 2, 18.01, 1e-06),
        "xm2a": Copy("xm1"),
        "xm2b": Copy("xm1"),
        "xm2c": Copy("xm1"),
        "xm2d": Copy("xm1"),
        "xm3": Point("pfet_01v8", 2, 13, 1e-06),
        "xm4": Copy("xm3"),
        "xamp1": Copy("xm3"),
        "xamp2": Copy("xm3"),
        "xbuf1": Copy("xm3"),
        "xbuf2": Copy("xm3"),
        "xbuf3": Copy("xm3"),
        "xbuf4": Copy("xm3"),
        "xbuf5": Copy("xm3"),
        "xbuf6": Copy("xm3"),
        "xsufeed": Point("pfet_01v8", 8, 10.3, 1.05e-07),
        "xsun": Point("nfet_01v8", 2, 20.1, 1.05e-07),
        "xsum": Copy("xsun"),
        "xsup": Point("pfet_01v8", 2, 13.69, 1.1e-07),
        "xsu": Copy("xsup"),
        "xpuen": Fixed("pfet_01v8", 0.42, 0.35, "switch, cuts the weak pull-up in power-down"),
        "xpu": Fixed("pfet_01v8", 0.42, 15, "weak pull-up, 0.07 uA running, strong while ngate is low"),
        "xpd": Copy("xm1"),
        "xkick": Fixed("nfet_01v8", 0.42, 2, "switch, pulls pgate down while sense is high"),
        "xclp": Fixed("pfet_01v8", 1, 0.35, "clamp, pgate to vdd"),
        "xcln": Fixed("nfet_01v8", 1, 0.15, "clamp, ngate to vss"),
        "xclsp": Fixed("pfet_01v8", 0.42, 0.35, "clamp, sugate to vdd"),
        "xclsn": Fixed("nfet_01v8", 0.42, 0.15, "clamp, sufeed to vss"),
        "xcls": Fixed("nfet_01v8", 0.42, 0.15, "clamp, sense to vss so the kick cannot act"),
        "xclpu": Fixed("nfet_01v8", 0.42, 0.15, "clamp, pullup to vss"),
    },
    "fw_startup": {
        "xms1": Fixed("nfet_01v8", 0.7, 17, "strong inversion, lets go at vtop 0.77 to 0.98 V over the corners"),
        "xms2": Fixed("nfet_01v8", 0.7, 17, "second half of the long sense device"),
        "xmss": Fixed("nfet_01v8", 1, 0.5, "switch, closes the replica onto g2 while the start-up runs"),
        "xmsr": Fixed("pfet_01v8", 24, 0.5, "replica, three tenths of xmp5"),
        "xmsg": Fixed("nfet_01v8", 0.42, 0.5, "switch, small gate keeps the release fast"),
        "xmsd": Fixed("nfet_01v8", 1, 0.5, "interlock, no pull until d2 is up"),
        "xmse": Fixed("nfet_01v8", 0.5, 6, "current limit of the pull"),
        "xmsc": Fixed("nfet_01v8", 1, 0.5, "clamp start-up gate to vss"),
        "xmcs1": Fixed("nfet_01v8", 0.42, 0.5, "clamp s1 to vss"),
        "xmcsn": Fixed("nfet_01v8", 0.42, 0.5, "clamp sn to vss"),
        "xmcr": Fixed("nfet_01v8", 0.42, 0.5, "clamp rep to vss"),
        "xmcsd": Fixed("nfet_01v8", 0.42, 0.5, "clamp sd to vss"),
    },
    "fw_erramp": {
        "xmnb": Point("nfet_01v8", 2, 20.08, 2.01e-06),
        "xmt1": Copy("xmnb"),
        "xmt2": Copy("xmnb"),
        "xmnp": Copy("xmnb"),
        "xmnp2": Copy("xmnb"),
        "xmpd": Point("pfet_01v8", 16, 6.33, 9.62e-07),
        "xmpd2": Copy("xmpd"),
        "xmpd3": Copy("xmpd"),
        "xmpd4": Copy("xmpd"),
        "xmpn": Copy("xmpd"),
        "xmnd": Point("nfet_01v8", 20, 9.77, 9.54e-07),
        "xmp1a": Copy("xmpd"),
        "xmp1b": Copy("xmpd"),
        "xmp1c": Copy("xmpd"),
        "xmp1d": Copy("xmpd"),
        "xmp1e": Copy("xmpd"),
        "xmp2a": Copy("xmpd"),
        "xmp2b": Copy("xmpd"),
        "xmp2c": Copy("xmpd"),
        "xmp2d": Copy("xmpd"),
        "xmp2e": Copy("xmpd"),
        "xmp3": Point("pfet_01v8", 2, 16.3, 2.78e-06),
        "xmp4": Copy("xmp3"),
        "xmn4": Point("nfet_01v8", 2, 19.03, 2.78e-06),
        "xmn3": Copy("xmn4"),
        "xmn6a": Point("nfet_01v8", 20, 11.28, 6.96e-07),
        "xmn5a": Copy("xmn6a"),
        "xmn5b": Copy("xmn6a"),
        "xmn6b": Copy("xmn6a"),
        "xmn5c": Copy("xmn6a"),
        "xmn6c": Copy("xmn6a"),
        "xmn5d": Copy("xmn6a"),
        "xmn6d": Copy("xmn6a"),
        "xmp5": Point("pfet_01v8", 0.5, 17.22, 8.44e-06),
        "xmkg": Fixed("pfet_01v8", 0.42, 1, "keeper, holds g2 at vdd while d2 is low"),
        "xmbr": Fixed("pfet_01v8", 5, 8, "boost replica, about two diode units"),
        "xmbl": Fixed("nfet_01v8", 0.5, 20, "boost detector load"),
        "xmbl2": Fixed("nfet_01v8", 0.5, 20, "second half of the detector load"),
        "xmbk": Fixed("pfet_01v8", 0.42, 0.5, "latch, the boost fires once a wake-up"),
        "xmbip": Fixed("pfet_01v8", 0.42, 0.5, "boost inverter"),
        "xmbin": Fixed("nfet_01v8", 0.42, 0.5, "boost inverter"),
        "xmbs": Fixed("nfet_01v8", 1, 0.5, "boost switch"),
        "xmbe": Fixed("nfet_01v8", 0.42, 3, "boost current, off in power-down"),
        "xmcbs": Fixed("nfet_01v8", 0.42, 0.5, "clamp the boost detector to vss"),
        "xmcg": Fixed("pfet_01v8", 1, 0.35, "clamp g2 to vdd"),
        "xmcp": Fixed("pfet_01v8", 1, 0.35, "clamp pbias to vdd, pcas follows through xrp"),
        "xmcv": Fixed("nfet_01v8", 2, 0.5, "clamp vtop to vss"),
        "xmcb": Fixed("nfet_01v8", 1, 0.5, "clamp nbias to vss"),
        "xmcn": Fixed("nfet_01v8", 1, 0.5, "clamp ncas to vss"),
        "xmcx": Fixed("nfet_01v8", 1, 0.5, "clamp mirror gate to vss"),
        "xmcd1": Fixed("nfet_01v8", 0.42, 0.5, "clamp d1 to vss"),
        "xmcd2": Fixed("nfet_01v8", 0.42, 0.5, "clamp d2 to vss"),
        "xmct": Fixed("nfet_01v8", 0.42, 0.5, "clamp tail to vss"),
        "xmcy1": Fixed("nfet_01v8", 0.42, 0.5, "clamp y1 to vss"),
        "xmcy2": Fixed("nfet_01v8", 0.42, 0.5, "clamp y2 to vss"),
    },
    "fw_core": {
        "xmpd_1l": Fixed("nfet_01v8_lvt", 60, 5, "dummy"),
        "xmpa_1": Point("nfet_01v8_lvt", 5, 26.2, 4.86e-07),
        "xmpb_1": Copy("xmpa_1"),
        "xmpb_2": Copy("xmpb_1"),
        "xmpa_2": Copy("xmpa_1"),
        "xmpd_1r": Fixed("nfet_01v8_lvt", 60, 5, "dummy"),
        "xmpd_2l": Fixed("nfet_01v8_lvt", 60, 5, "dummy"),
        "xmpb_3": Copy("xmpb_1"),
        "xmpa_3": Copy("xmpa_1"),
        "xmpa_4": Copy("xmpa_1"),
        "xmpb_4": Copy("xmpb_1"),
        "xmpd_2r": Fixed("nfet_01v8_lvt", 60, 5, "dummy"),
    },
    "fw_buffer": {
        "xmb0": Point("nfet_01v8", 2, 15.85, 6.01e-06),
        "xmb1": Point("nfet_01v8", 2, 16.36, 3.14e-06),
        "xmb2": Point("pfet_01v8", 8, 8.62, 3.14e-06),
        "xmb3": Point("pfet_01v8", 8, 8.55, 1.6e-06),
        "xmb4": Point("nfet_01v8", 1, 19.98, 1.6e-06),
        "xm0": Point("nfet_01v8", 2, 15.93, 7.88e-06),
        "xm1": Point("nfet_01v8", 8, 11.52, 3.94e-06),
        "xm2": Copy("xm1"),
        "xm3": Point("pfet_01v8", 8, 8.83, 1.04e-05),
        "xm4": Copy("xm3"),
        "xm5": Point("pfet_01v8", 1, 12.85, 6.45e-06),
        "xm6": Copy("xm5"),
        "xm7": Point("nfet_01v8", 1, 14.72, 6.45e-06),
        "xm8": Copy("xm7"),
        "xm9": Point("nfet_01v8", 8, 7.22, 6.45e-06),
        "xm10": Copy("xm9"),
        "xm11": Point("pfet_01v8", 0.5, 12.78, 6.28e-05),
        "xm12": Point("nfet_01v8", 2, 16.16, 2.81e-06),
        "xs0": Fixed("nfet_01v8", 0.42, 0.5, "clamp"),
        "xs1": Fixed("pfet_01v8", 0.42, 0.5, "clamp, also lifts pcas through XRB1"),
        "xs2": Fixed("nfet_01v8", 0.42, 0.5, "clamp"),
        "xs3": Fixed("nfet_01v8", 0.42, 0.5, "clamp"),
        "xs4": Fixed("pfet_01v8", 0.42, 0.5, "clamp, holds XM11 off"),
        "xs5": Fixed("nfet_01v8", 2, 0.15, "clamp, discharges the 5 pF load"),
        "xs6": Fixed("pfet_01v8", 0.42, 0.5, "clamp"),
        "xs7": Fixed("pfet_01v8", 0.42, 0.5, "clamp"),
        "xs8": Fixed("nfet_01v8", 0.42, 0.5, "clamp"),
        "xs9": Fixed("nfet_01v8", 0.42, 0.5, "clamp"),
        "xs10": Fixed("nfet_01v8", 0.42, 0.5, "clamp"),
    },
    "fw_trim": {
        **{f"xinv{bit}_{side}": Fixed(f"{side}fet_01v8", 0.42, 0.5, "bit inverter, static level, L 0.5 for low leakage")
           for bit in range(6) for side in "pn"},
        **{f"xbuf{bit}_{side}": Fixed(f"{side}fet_01v8", 0.42, 0.5, "bit buffer, drives at most 32 switch gates")
           for bit in range(6) for side in "pn"},
        **{f"xswitch{level}_{index}": Fixed("pfet_01v8_lvt", 1, 0.35, "switch, 9 kOhm at slow, W 1 so that vsel follows vtop up at slow")
           for level in range(6) for index in range(2 ** (6 - level))},
        **{f"xclamp{rank}_{index}": Fixed("nfet_01v8", 0.42, 4, "clamp, L 4 keeps the off leakage near 15 pA at ff, 125 C")
           for rank in range(1, 7) for index in range(2 ** (6 - rank))},
    },
}

# Core and loop design values
TAIL_CURRENT = 4e-6
TAIL = ("fw_erramp", "xmt1")
LOW_SUPPLY = 1.62
FOLDED_DROP = 0.3
STAGE2 = ("fw_erramp", "xmp5")
MISMATCH_SAMPLES = 24
TRIM_CODES = [0, 16, 31, 32, 33, 48, 63]
CLAMP_SHIFT_LIMIT = 1e-4


def model_of(line):
    match = re.search(r"sky130_fd_pr__(\w+)", line)
    return match[1] if match else None


def netlist_devices(path):
    """{instance: (model, w, l)} of every MOS in a cell file, in its own units (um)."""
    found = {}
    text = Path(path).read_text().replace("\n+", " ")
    for line in text.split("\n"):
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        model = model_of(line)
        if not model or "fet" not in model:
            continue
        values = dict(re.findall(r"(\w+)\s*=\s*([\d.eE+-]+)", line))
        if "w" not in values or "l" not in values:
            raise ValueError(f"{path}: {line.split()[0]} has no w or l")
        if "m" in values or "mult" in values or "nf" in values:
            raise ValueError(f"{path}: {line.split()[0]} carries a multiplier")
        found[line.split()[0].lower()] = (model, float(values["w"]), float(values["l"]))
    return found


def sizes():
    """{(cell, instance): (model, w, l)} from the design points."""
    result = {}
    for cell, devices in DESIGN.items():
        for name, entry in devices.items():
            model = design_point(cell, name).model
            width, length = entry.size(DESIGN, cell)
            result[(cell, name)] = (model, width, length)
    return result


def disagreements(tolerance=0.02):
    """Devices whose netlist size differs from the sizing, or that only one side has."""
    computed, problems = sizes(), []
    for cell in CELLS:
        drawn = netlist_devices(ROOT / f"spice/{cell}.spice")
        for name, (model, width, length) in drawn.items():
            if (cell, name) not in computed:
                problems.append(f"{cell}.{name}: in the netlist, not in the sizing")
                continue
            want_model, want_width, want_length = computed[(cell, name)]
            if model != want_model:
                problems.append(f"{cell}.{name}: netlist {model}, sizing {want_model}")
            if abs(width - want_width) > tolerance * want_width + 0.005 or abs(length - want_length) > 0.005:
                problems.append(f"{cell}.{name}: netlist W/L {width:g}/{length:g}, sizing {want_width:g}/{want_length:g}")
        problems += [f"{cell}.{name}: in the sizing, not in the netlist" for (owner, name) in computed if owner == cell and name not in drawn]
    return problems


def ngspice(text, folder, name):
    """Run a deck in folder and return its output; any error stops the script."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", done.stdout + done.stderr):
        sys.exit(f"sizing: ngspice failed on {name}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return done.stdout


def trim_string():
    """The trim string's 64 units from vtrim to vtop, with the code-32 tap named vsel."""
    taps = gen_fw_trim.TAPS
    nodes = [gen_fw_trim.tap(index) for index in range(taps)] + ["vtop"]
    nodes[taps // 2] = "vsel"
    return "\n".join(f"xstring_{index + 1} {nodes[index + 1]} {nodes[index]} 0 {gen_fw_trim.UNIT}" for index in range(taps))


def core_deck(section, temperatures, offset=0.0, seed=None):
    """The drawn core and trim string with vtop swept; each temperature reports vtop and vsel at code 32 where sa equals sb."""
    loop = " ".join(f"{value:g}" for value in temperatures)
    seeding = f".option seed={seed}\n" if seed else ""
    return f"""core sweep
.lib {LIBRARY} {section}
{seeding}.include {ROOT}/spice/fw_core.spice
xcore vtop vtrim d1 d2 tail 0 fw_core
{trim_string()}
vd1 d1 0 1.4
vd2 d2 0 1.4
itail tail 0 {TAIL_CURRENT}
vsweep vtop 0 1.2
.control
foreach temperature {loop}
option temp=$temperature
dc vsweep 0.9 1.5 0.25m
let difference = v(xcore.sa) - v(xcore.sb) + {offset}
meas dc vtop_eq when difference=0 fall=last
meas dc vsel_eq find v(vsel) when difference=0 fall=last
meas dc sense_eq find v(xcore.sa) when difference=0 fall=last
let supply = -i(vsweep)
meas dc current_eq find supply when difference=0 fall=last
echo "point $temperature $&vtop_eq $&vsel_eq $&sense_eq $&current_eq"
end
.endc
.end
"""


def core_points(text):
    rows = re.findall(r"(?m)^point (\S+) (\S+) (\S+) (\S+) (\S+)$", text)
    if not rows:
        sys.exit("sizing: the core sweep found no operating point")
    return [tuple(float(value) for value in row) for row in rows]


def predict_core(folder):
    """vtop, vsel at code 32 and sense common mode of the drawn core with an ideal amplifier."""
    temperatures = list(range(-40, 126, 15)) + [27]
    runs = {
        "tt": core_deck("tt", temperatures),
        "ss": core_deck("ss", [-40, 125]),
        "ff": core_deck("ff", [-40, 125]),
        "offset": core_deck("tt", [27], offset=1e-3),
    }
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        texts = dict(zip(runs, pool.map(lambda item: ngspice(item[1], folder, f"core_{item[0]}"), runs.items())))
    return {name: core_points(text) for name, text in texts.items()}


def core_mismatch(folder):
    """Sigma of vsel at code 32 over seeded mismatch samples of the drawn core and string alone, in mV."""
    seeds = range(1, MISMATCH_SAMPLES + 1)
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        texts = list(pool.map(lambda seed: ngspice(core_deck("tt_mm", [27], seed=seed), folder, f"core_mm{seed}"), seeds))
    values = [core_points(text)[0][2] for text in texts]
    return statistics.stdev(values) * 1e3, len(values)


def trim_deck(netlist, code):
    """fw_trim on the drawn core's divider at ff, 1.98 V, 125 C, running, with vtop held; prints vsel."""
    pins = "\n".join(f"vtrim{bit} trim{bit} 0 {1.98 * (code >> bit & 1):g}" for bit in range(6))
    return f"""trim leakage
.lib {LIBRARY} ff
.temp 125
.include {ROOT}/spice/fw_core.spice
.include {netlist}
xcore vtop vtrim d1 d2 tail 0 fw_core
xtrim vdd 0 0 vtop vtrim trim5 trim4 trim3 trim2 trim1 trim0 vsel fw_trim
vdd vdd 0 1.98
vtop vtop 0 1.232
vd1 d1 0 1.4
vd2 d2 0 1.4
itail tail 0 {TAIL_CURRENT}
{pins}
.control
set numdgt=10
op
print v(vsel)
.endc
.end
"""


def clamp_shift(folder):
    """{code: (shift by the clamps of the selected path, shift by every clamp)} of vsel, in V."""
    text = (ROOT / "spice/fw_trim.spice").read_text().split("\n")

    def variant(name, keep):
        path = Path(folder) / f"fw_trim_{name}.spice"
        path.write_text("\n".join(line for line in text if not line.startswith("xclamp") or keep(line.split()[0])))
        return path

    # Compare each code with no clamps, the clamps of its own path, and every clamp
    bare, full = variant("bare", lambda name: False), variant("full", lambda name: True)
    runs = {}
    for code in TRIM_CODES:
        path_clamps = {f"xclamp{rank}_{code >> rank}" for rank in range(1, 7)}
        own = variant(f"path{code}", lambda name, chosen=path_clamps: name in chosen)
        runs.update({(code, "bare"): trim_deck(bare, code), (code, "path"): trim_deck(own, code), (code, "full"): trim_deck(full, code)})
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        texts = dict(zip(runs, pool.map(lambda item: ngspice(item[1], folder, f"trim_{item[0][0]}_{item[0][1]}"), runs.items())))
    vsel = {}
    for key, output in texts.items():
        found = re.search(r"(?m)^v\(vsel\) = (\S+)", output)
        if not found:
            sys.exit(f"sizing: the trim leakage run {key} printed no vsel")
        vsel[key] = float(found[1])
    return {code: (vsel[(code, "path")] - vsel[(code, "bare")], vsel[(code, "full")] - vsel[(code, "bare")]) for code in TRIM_CODES}


def box_drift(points):
    values = [vsel for _, _, vsel, _, _ in points]
    temperatures = [temperature for temperature, *_ in points]
    return (max(values) - min(values)) / statistics.mean(values) / (max(temperatures) - min(temperatures)) * 1e6


def thermal_voltage(celsius):
    return BOLTZMANN_Q * (celsius + 273.15)


def drawn_size(cell, name):
    model, width, length = netlist_devices(ROOT / f"spice/{cell}.spice")[name]
    return model, width, length


def pair_size():
    """Width and length of one side of the input pair (every A finger together)."""
    devices = netlist_devices(ROOT / "spice/fw_core.spice")
    fingers = [(width, length) for name, (model, width, length) in devices.items() if name in ERRAMP_PAIR[1]]
    return sum(width for width, _ in fingers), fingers[0][1], len(fingers)


def window(points):
    """Tail and pair headroom at ss, 1.62 V, from the core's sense common mode and the tables."""
    rows = []
    width, length, _ = pair_size()
    tail_model, tail_width, tail_length = drawn_size(*TAIL)
    tail_devices = sum(1 for name in netlist_devices(ROOT / "spice/fw_erramp.spice") if name.startswith("xmt"))
    for temperature, corner in ((-40, "slow"), (125, "slow_hot")):
        sense = [point for point in points["ss"] if point[0] == temperature][0][3]
        vgs, _ = gmid.at_density("nfet_01v8_lvt", length, TAIL_CURRENT / 2 / width, corner)
        tail_vds = sense - vgs
        _, tail_gm_id = gmid.at_density(tail_model, tail_length, TAIL_CURRENT / tail_devices / tail_width, corner)
        saturation = max(2 / tail_gm_id, 4 * thermal_voltage(temperature))
        pair_vds = LOW_SUPPLY - FOLDED_DROP - tail_vds
        rows.append((temperature, sense, vgs, tail_vds, saturation + 0.05, pair_vds, 4 * thermal_voltage(temperature) + 0.05))
    return rows


def stage2_capacitance():
    model, width, length = drawn_size(*STAGE2)
    point = design_point(*STAGE2)
    return width * gmid.at_gm_id(model, length, point.gm_id)[2]


AVT_MV_UM = {"nfet_01v8": 3.36, "nfet_01v8_lvt": 5.46, "pfet_01v8": 5.86}
ERRAMP_PAIR = ("fw_core", ["xmpa_1", "xmpa_2", "xmpa_3", "xmpa_4"])
ERRAMP_LOADS = [("error amplifier PMOS sources", "fw_erramp", ["xmp1a", "xmp1b", "xmp1c", "xmp1d", "xmp1e"]),
                ("error amplifier NMOS mirror", "fw_erramp", ["xmn5a", "xmn5b", "xmn5c", "xmn5d"])]
BUFFER_PAIR = ("fw_buffer", ["xm1"])
BUFFER_LOADS = [("buffer PMOS sources", "fw_buffer", ["xm3"]), ("buffer NMOS mirror", "fw_buffer", ["xm9"])]


def design_point(cell, name):
    entry = DESIGN[cell][name]
    while isinstance(entry, Copy):
        entry = DESIGN[cell][entry.of]
    return entry


def group(cell, names):
    """(model, gate area in um2, gm in S) of devices that act as one."""
    drawn = netlist_devices(ROOT / f"spice/{cell}.spice")
    points = [design_point(cell, name) for name in names]
    area = sum(drawn[name][1] * drawn[name][2] for name in names)
    return drawn[names[0]][0], area, sum(point.gm_id * point.current for point in points)


def input_sigma(pair, loads):
    """Input-referred offset sigma of a differential stage and its loads, mV, with its terms."""
    model, area, pair_gm = group(*pair)
    terms = [("input pair", AVT_MV_UM[model] / math.sqrt(area) * math.sqrt(2))]
    for label, cell, names in loads:
        load_model, load_area, load_gm = group(cell, names)
        terms.append((label, AVT_MV_UM[load_model] / math.sqrt(load_area) * load_gm / pair_gm * math.sqrt(2)))
    return math.sqrt(sum(value ** 2 for _, value in terms)), terms


def mismatch_budget(offset_gain, core_sigma):
    """Contributions to the output mismatch sigma, in mV."""
    amplifier, amplifier_terms = input_sigma(ERRAMP_PAIR, ERRAMP_LOADS)
    buffer, buffer_terms = input_sigma(BUFFER_PAIR, BUFFER_LOADS)
    rows = [("resistors and PNPs (seeded samples of the core)", core_sigma)]
    rows += [(f"{label}, times the offset gain", value * offset_gain) for label, value in amplifier_terms]
    rows += [(label.replace("input pair", "buffer input pair"), value) for label, value in buffer_terms]
    return rows, math.sqrt(sum(value ** 2 for _, value in rows)), amplifier, buffer


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--quick", action="store_true", help="check sizes only, no simulation")
    arguments = parser.parse_args()

    # Compare the netlists with the design points
    print("sizing: device sizes from the gm/ID tables")
    for (cell, name), (model, width, length) in sorted(sizes().items()):
        entry = DESIGN[cell][name]
        note = f"gm/ID {entry.gm_id:g} at {entry.current * 1e6:.3g} uA" if isinstance(entry, Point) else (
            f"copy of {entry.of}" if isinstance(entry, Copy) else entry.reason)
        print(f"  {cell:10s} {name:10s} {model:14s} W {width:7.2f} L {length:5.2f}  {note}")
    problems = disagreements()
    for problem in problems:
        print(f"sizing: MISMATCH {problem}")
    if arguments.quick:
        sys.exit(1 if problems else 0)

    with tempfile.TemporaryDirectory(prefix="sizing") as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)

        # Predict vtop, divider and drift of the drawn core
        print("sizing: core with an ideal amplifier (stand-in for the loop)")
        points = predict_core(folder)
        nominal = [point for point in points["tt"] if point[0] == 27][0]
        _, vtop, vsel, sense, current = nominal
        print(f"  tt 27 C: vtop {vtop:.4f} V, vsel at code 32 {vsel:.4f} V, ratio {vsel / vtop:.4f}, ideal ratio {1.2 / vtop:.4f}, supply {current * 1e6:.2f} uA")
        print(f"  tt box drift of vsel from -40 to 125 C (curvature alone): {box_drift([p for p in points['tt'] if p[0] != 27] + [nominal]):.1f} ppm/C")
        for corner in ("ss", "ff"):
            for temperature, vtop_c, vsel_c, sense_c, _ in points[corner]:
                print(f"  {corner} {temperature:g} C: vtop {vtop_c:.4f} V, vsel {vsel_c:.4f} V, sense common mode {sense_c:.3f} V")
        offset_gain = abs(points["offset"][0][2] - vsel) / 1e-3
        print(f"  offset gain from the pair input to vsel: {offset_gain:.2f}")

        # Check headroom at ss, 1.62 V
        print("sizing: tail and pair window at ss, 1.62 V")
        failed = False
        print(f"  pair VGS from the tables at VSB = 0, pair drains taken {FOLDED_DROP} V below the supply")
        for temperature, common, vgs, tail_vds, needed, pair_vds, pair_needed in window(points):
            good = tail_vds >= needed and pair_vds >= pair_needed
            failed |= not good
            print(f"  {temperature:g} C: sense {common:.3f} V, pair VGS {vgs:.3f} V, tail VDS {tail_vds:.3f} V (needs {needed:.3f}), "
                  f"pair VDS {pair_vds:.3f} V (needs {pair_needed:.3f}): {'ok' if good else 'SHORT'}")

        # Report C(g2)
        capacitance = stage2_capacitance()
        print(f"sizing: C(g2) of the stage-2 gate {capacitance * 1e12:.3f} pF (at most 0.5 pF)")
        failed |= capacitance > 0.5e-12

        # Check the trim clamps' leakage at ff, 125 C
        shifts = clamp_shift(folder)
        print("sizing: shift of vsel by the trim clamps' off leakage at ff, 1.98 V, 125 C")
        for code, (path, every) in shifts.items():
            print(f"  code {code:2d}: clamps of the selected path {path * 1e6:7.1f} uV, every clamp {every * 1e6:7.1f} uV")
        worst = max(abs(path) for path, _ in shifts.values())
        print(f"  worst along the selected path {worst * 1e6:.1f} uV (at most {CLAMP_SHIFT_LIMIT * 1e6:.0f} uV)")
        failed |= worst > CLAMP_SHIFT_LIMIT

        # Budget the output mismatch
        core_sigma, count = core_mismatch(folder)
        rows, total, amplifier, buffer = mismatch_budget(offset_gain, core_sigma)
        print(f"sizing: output mismatch budget, sigma in mV ({count} core samples)")
        print(f"  error amplifier input-referred {amplifier:.3f} mV, buffer input-referred {buffer:.3f} mV")
        for name, value in rows:
            print(f"  {name:48s} {value:.2f}")
        print(f"  {'total':48s} {total:.2f} (design target 5.6, limit 8)")

    if problems or failed:
        sys.exit("sizing: FAILED")
    print("sizing: done")


if __name__ == "__main__":
    main()
