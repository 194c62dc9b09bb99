import argparse
import json
import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from pentac.table import MeasureError

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
TAPS = 31
RESULTS = Path("results/sky130hd/pentac_encoder/base")
REPORTS = Path("reports/sky130hd/pentac_encoder/base")
LOGS = Path("logs/sky130hd/pentac_encoder/base")

# Cells whose subcircuits in the kit's SPICE hold no device. The Liberty leaves them out.
DEVICELESS = {
    "sky130_fd_sc_hd__fill_1",
    "sky130_fd_sc_hd__fill_2",
    "sky130_fd_sc_hd__fill_4",
    "sky130_fd_sc_hd__fill_8",
    "sky130_fd_sc_hd__tapvpwrvgnd_1",
}

# A slack this large is the timer's infinity, from a corner with no constrained path.
SLACK_LIMIT_NS = 1e3


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None


def _finite(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}: {name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is {text}")
    return value


def read_values(path, names):
    """Read a file of 'name value' lines and return the named values as floats."""
    found = {}
    for line in _read(path).splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        if words[0] in found:
            raise MeasureError(f"{path}: {words[0]} given twice")
        found[words[0]] = _finite(path, words[0], words[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


# ROUTING

def route_violations(report, metrics):
    """Markers left by detailed routing. The marker report and the route step's metrics
    must both be there and agree."""
    markers = sum(1 for line in _read(report).splitlines() if line.startswith("violation type:"))
    try:
        data = json.loads(_read(metrics))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{metrics}: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(data, dict) or not isinstance(data.get(key), int):
        raise MeasureError(f"{metrics}: no {key}")
    if data[key] != markers:
        raise MeasureError(f"{report}: {markers} markers, but the route step counted {data[key]}")
    return markers


# TIMING

def read_slacks(path):
    values = read_values(path, ["setup_ns", "hold_ns"])
    for name, value in values.items():
        if abs(value) > SLACK_LIMIT_NS:
            raise MeasureError(f"{path}: {name} is {value:g}, no path was timed")
    return values


# POWER

def thermometer_activity(codes, taps=TAPS):
    """Transitions a clock cycle and time high of each thermometer bit (bit k is high for
    codes k and above) over a record of one code a cycle."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 2:
        raise MeasureError("fewer than two codes")
    if np.any(codes < 0) or np.any(codes > taps) or np.any(codes != np.round(codes)):
        raise MeasureError(f"a code outside 0 to {taps}")
    bits = codes[None, :] >= np.arange(1, taps + 1)[:, None]
    activity = np.count_nonzero(np.diff(bits, axis=1), axis=1) / (codes.size - 1)
    duty = bits.mean(axis=1)
    return activity, duty


def activity_commands(activity, duty):
    """set_power_activity lines for the thermometer ports, and the clear held high."""
    lines = ["set_power_activity -input_ports [get_ports clear_n] -activity 0 -duty 1"]
    for k, (rate, high) in enumerate(zip(activity, duty), start=1):
        lines.append(f"set_power_activity -input_ports [get_ports {{thermometer[{k}]}}] "
                     f"-activity {rate:.6g} -duty {high:.6g}")
    return "\n".join(lines) + "\n"


POWER_PARTS = ["total_w", "sequential_w", "combinational_w", "clock_w"]


def read_power(path):
    values = read_values(path, POWER_PARTS)
    for name, value in values.items():
        if value < 0:
            raise MeasureError(f"{path}: {name} is negative")
    if values["total_w"] <= 0:
        raise MeasureError(f"{path}: no power")
    parts = values["sequential_w"] + values["combinational_w"] + values["clock_w"]
    if abs(parts - values["total_w"]) > 1e-3 * values["total_w"]:
        raise MeasureError(f"{path}: the parts sum to {parts:g} W, not {values['total_w']:g} W")
    return values


# LEAKAGE

_UNITS = {"1mW": 1e-3, "1uW": 1e-6, "1nW": 1e-9, "1pW": 1e-12, "1fW": 1e-15}


def liberty_leakage(path):
    """Each cell's cell_leakage_power in watts, and the library's nominal voltage."""
    text = _read(path)
    unit = re.search(r'leakage_power_unit\s*:\s*"?(\w+)"?\s*;', text)
    if not unit or unit.group(1) not in _UNITS:
        raise MeasureError(f"{path}: no leakage_power_unit")
    voltage = re.search(r"nom_voltage\s*:\s*([-+0-9.eE]+)\s*;", text)
    if not voltage:
        raise MeasureError(f"{path}: no nom_voltage")
    leakage = {}
    for block in re.split(r'\n\s*cell\s*\(\s*"?', text)[1:]:
        name = re.match(r'[\w$]+', block)
        found = re.search(r"cell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;", block)
        if name and found:
            leakage[name.group(0)] = _finite(path, name.group(0), found.group(1)) * _UNITS[unit.group(1)]
    if not leakage:
        raise MeasureError(f"{path}: no cell_leakage_power")
    return leakage, _finite(path, "nom_voltage", voltage.group(1))


def def_masters(path):
    """Instances of each master in the COMPONENTS section of a DEF."""
    text = _read(path)
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise MeasureError(f"{path}: no COMPONENTS section")
    masters = Counter(re.findall(r"^\s*-\s+\S+\s+(\S+)", section.group(2), re.M))
    if sum(masters.values()) != int(section.group(1)) or not masters:
        raise MeasureError(f"{path}: {sum(masters.values())} components under a count of {section.group(1)}")
    return masters


def leakage_current(masters, leakage, voltage):
    """Supply current of every instance, from its cell's leakage at the library's voltage."""
    unknown = sorted(set(masters) - set(leakage) - DEVICELESS)
    if unknown:
        raise MeasureError(f"no leakage for {', '.join(unknown)}")
    power = sum(count * leakage.get(master, 0.0) for master, count in masters.items())
    return power / voltage


# RUNS
# The benches share no results, so a post that needs the encoder runs the flow in its own folder.

def run_flow(work):
    """Run flow/run_flow.sh into work and return the folder of its results."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "run_flow.log", "w") as log:
        done = subprocess.run([str(ROOT / "flow/run_flow.sh"), str(work)], cwd=ROOT,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"the encoder flow failed, see {work / 'run_flow.log'}")
    return work / RESULTS


def encoder_power(work, codes, liberty):
    """Flow power of the routed encoder in work, with the activity of the given codes."""
    work = Path(work)
    activity = work / "activity.tcl"
    activity.write_text(activity_commands(*thermometer_activity(codes)))
    out = work / "power.txt"
    out.unlink(missing_ok=True)
    environment = dict(os.environ, FLOW_RESULTS=str(work / RESULTS), FLOW_SDC=str(ROOT / "flow/pentac_encoder.sdc"),
                       POWER_LIBERTY=str(liberty), POWER_ACTIVITY=str(activity), POWER_OUT=str(out))
    with open(work / "power.log", "w") as log:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "2", str(ROOT / "flow/power.tcl")],
                              cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"the power report failed, see {work / 'power.log'}")
    return read_power(out)


def encoder_leakage(work, liberty):
    """Leakage current of every instance in the final DEF in work."""
    leakage, voltage = liberty_leakage(liberty)
    return leakage_current(def_masters(Path(work) / RESULTS / "6_final.def"), leakage, voltage)


# COMMAND LINE

def flow_figures(work):
    """Routing markers and the worse slacks of the slow and the fast corner."""
    work = Path(work)
    figures = {"route_violations": route_violations(work / REPORTS / "5_route_drc.rpt",
                                                    work / LOGS / "5_2_route.json")}
    corners = {corner: read_slacks(work / f"timing_{corner}.txt") for corner in ("slow", "fast")}
    for name in ("setup", "hold"):
        figures[f"{name}_slack_ns"] = min(slacks[f"{name}_ns"] for slacks in corners.values())
        for corner, slacks in corners.items():
            figures[f"{name}_slack_{corner}_ns"] = slacks[f"{name}_ns"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pentac.encoder", description="Figures of the encoder's flow.")
    parser.add_argument("work", help="the flow's work folder")
    options = parser.parse_args(argv)
    try:
        figures = flow_figures(options.work)
    except MeasureError as error:
        print(f"error: {parser.prog}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
