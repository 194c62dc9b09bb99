#!/usr/bin/env python3
"""Reruns the slice_delay decks with drawn-wiring loads on the latch nets of an analysis copy."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUBCKT = re.compile(r"(?ms)^\.subckt\s+(\S+).*?^\.ends[^\n]*")


def mim(name, node, femto):
    """A load as a kit MIM square of the same capacitance (2 fF/um2)."""
    side = (femto / 2) ** 0.5
    return f"XWIRE{name} {node} VSS sky130_fd_pr__cap_mim_m3_1 w={side:.4g} l={side:.4g}"


def wired(body, out_ff, drain_ff):
    lines = body.splitlines()
    loads = [mim("OUTM", "OUTM", out_ff), mim("OUTP", "OUTP", out_ff),
             mim("DM", "DM", drain_ff), mim("DP", "DP", drain_ff)]
    return "\n".join(lines[:-1] + loads + lines[-1:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the slice_delay folder that signoff sim left, holding one folder a run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--out-ff", type=float, default=8)
    parser.add_argument("--drain-ff", type=float, default=6)
    args = parser.parse_args()

    # LATCHES FROM THE WORKTREE
    # Every pentac_sa_* instance, the slice's and the tap-1 comparator's alike, gets the loads.
    latches = {}
    for path in sorted((ROOT / "spice").glob("pentac_sa_*.spice")):
        for match in SUBCKT.finditer(path.read_text()):
            latches[match.group(1)] = wired(match.group(0), args.out_ff, args.drain_ff)

    spiceinit = args.runs.parent.parent.parent / "spice" / ".spiceinit"
    jobs = []
    for run in sorted(p for p in args.runs.iterdir() if (p / "run.sp").exists()):
        target = args.out / run.name
        target.mkdir(parents=True, exist_ok=True)
        cells = SUBCKT.sub(lambda m: latches.get(m.group(1), m.group(0)), (run / "cells.spice").read_text())
        (target / "cells.spice").write_text(cells)
        shutil.copy(run / "run.sp", target / "run.sp")
        if spiceinit.exists():
            shutil.copy(spiceinit, target / ".spiceinit")
        log = open(target / "run.log", "w")
        jobs.append((target, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT)))

    # FIGURES
    failed = False
    for target, job in jobs:
        failed |= job.wait() != 0
        figures = [line.strip() for line in open(target / "run.log") if re.match(r"^t_\w+_ns = ", line)]
        print(target.name, "  ".join(figures) or "no figures")
        failed |= not figures or any("no_right_decision" in f for f in figures)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
