#!/usr/bin/env python3
"""Step settings of the searches and timed decisions against a 5 ps run (make step-check).

Each checked bench runs at 5 ps and at its candidate settings (step limit and reltol), at
tt, ss_cold and ff_hot, in a copy of the sign-off configuration; the table prints every
trip or delay that moved by more than the tolerance, each setting's worst move as a share
of the tolerance, and the settings within it. Outside CI."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pentac.command import Ngspice, command_deck  # noqa: E402
from pentac.table import MeasureError  # noqa: E402

CONFIG = ROOT / "signoff/pentac.toml"
OUT = ROOT / "build/step_check"
RUNS = ROOT / "build/signoff/step_check"
CORNERS = "tt,ss_cold,ff_hot"
TRIP_TOLERANCE_MV = 0.1
DELAY_TOLERANCE_NS = 0.005
DRAWN_CELLS = ["pentac_slice", "pentac_cmp_tap1", "pentac_cmp_tap31", "pentac_cmp_ntail", "pentac_cmp_ptail",
               "pentac_cmp_ntail_svt", "pentac_cmp_ptail_svt", "pentac_ladder", "pentac_clkgen",
               "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4",
               "sky130_fd_sc_hd__nand2_1"]
INNER_CELLS = ["pentac_cmp_ntail_svt", "pentac_cmp_ptail_svt",
               "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"]
# Bisection runs of each search in the check, finer than CI's 0.1 mV (0.2 mV in the model's
# trip search) so that a difference of 0.1 mV is resolved: 0.0125 mV on every search.
OFFSET_SEARCH_STEPS = 12
DECK_SEARCH_STEPS = 10
TRIP_SEARCH_STEPS = 12
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


# BENCH SETTINGS
# A setting is a maximum internal step (ps) and ngspice's reltol. The reference is 5 ps at
# ngspice's default reltol of 1e-3.

DEFAULT_RELTOL = 1e-3
REFERENCE = (5.0, DEFAULT_RELTOL)


def bench_setting(bench):
    """The setting that the bench uses in CI, read from its files."""
    if bench.startswith("offset"):
        text = (ROOT / "bench/offset.py").read_text()
        step, reltol = r"(?m)^MAX_STEP_PS = ([\d.]+)", r"(?m)^RELTOL = ([\d.e-]+)"
    elif bench in ("slice_delay", "inner_delay"):
        text = (ROOT / f"bench/{bench}.sp").read_text()
        step, reltol = r"(?m)^\.param max_step_ps=([\d.]+)", r"(?m)^\.option reltol=([\d.e-]+)"
    else:
        text = (ROOT / "bench/model_blocks.py").read_text()
        step, reltol = r"(?m)^TRIP_MAX_STEP_PS = ([\d.]+)", r"(?m)^TRIP_RELTOL = ([\d.e-]+)"
    found = re.search(reltol, text) if reltol else None
    return float(re.search(step, text)[1]), float(found[1]) if found else DEFAULT_RELTOL


def label(setting):
    step, reltol = setting
    return f"{step:g} ps" + ("" if reltol == DEFAULT_RELTOL else f", reltol {reltol:g}")


def offset_figures(values):
    """Both trips of the hysteresis band, then its centre and width (mV)."""
    offset, band = values["offset_mv"], values["hysteresis_mv"]
    return {"trip after high": (offset + band / 2, "mV"), "trip after low": (offset - band / 2, "mV"),
            "offset": (offset, "mV"), "hysteresis": (band, "mV")}


def slice_figures(values):
    found = {}
    for tail in ("ntail", "ptail"):
        tap = f"tap {values[f'tap_{tail}']:g}"
        trip, band = values[f"trip_{tail}_mv"], values[f"hysteresis_{tail}_mv"]
        found[f"{tap} trip after high"] = (trip + band / 2, "mV")
        found[f"{tap} trip after low"] = (trip - band / 2, "mV")
        found[f"{tap} delay"] = (values[f"t_{tail}_ns"], "ns")
    return found


def trip_figures(values):
    return {f"tap {name[8:-3]} trip": (value, "mV") for name, value in values.items() if name.startswith("trip_tap")}


# Name: figures from one run's printed values, candidate settings, samples
OFFSET_CANDIDATES = [(10.0, DEFAULT_RELTOL), (200.0, 1e-5), (200.0, 1e-4)]
DECK_CANDIDATES = [(20.0, DEFAULT_RELTOL), (200.0, 1e-5)]
BENCHES = {
    "offset_ntail": (offset_figures, OFFSET_CANDIDATES, 3),
    "offset_ptail": (offset_figures, OFFSET_CANDIDATES, 3),
    "slice_delay": (slice_figures, DECK_CANDIDATES, 0),
    "inner_delay": (slice_figures, DECK_CANDIDATES, 0),
    "model_trip": (trip_figures, [(20.0, DEFAULT_RELTOL), (40.0, DEFAULT_RELTOL), (200.0, 1e-5), (40.0, 1e-5)], 2),
}


# CONFIGURATION FOR THE CHECK
# A copy of the sign-off configuration in which every checked bench is a command under
# "step_check.py time", so each run reports the processor time of its simulations. The
# model's trip search gets a bench and a sampled row of its own, because only rows with
# samples draw mismatch.

def configuration():
    text = CONFIG.read_text()
    for tail in "np":
        old = f'command = "python3 bench/offset.py --tail {tail}"'
        if old not in text:
            sys.exit(f"step_check: {CONFIG.name} has no line {old}")
        text = text.replace(old, f'command = "python3 bench/step_check.py time python3 bench/offset.py --tail {tail} '
                                 f'--max-step-ps $SIGNOFF_MAX_STEP_PS --reltol $SIGNOFF_RELTOL '
                                 f'--search-steps {OFFSET_SEARCH_STEPS}"')
    for bench, cells in (("slice_delay", DRAWN_CELLS), ("inner_delay", INNER_CELLS)):
        old = f'name = "{bench}"\ndeck = "bench/{bench}.sp"\n'
        if old not in text:
            sys.exit(f"step_check: {CONFIG.name} has no deck bench {bench}")
        text = text.replace(old, f'name = "{bench}"\ncommand = "python3 bench/step_check.py deck bench/{bench}.sp"\n'
                                 f"cell = {cells}\n".replace("'", '"'))
    text += f"""
[[bench]]
name = "model_trip"
command = "python3 bench/step_check.py time python3 bench/model_blocks.py --trip-only --out $SIGNOFF_DIR/blocks --trip-max-step-ps $SIGNOFF_MAX_STEP_PS --trip-reltol $SIGNOFF_RELTOL --search-steps {TRIP_SEARCH_STEPS}"
cell = ["pentac_cmp_ntail", "pentac_cmp_ptail", "pentac_cmp_ntail_svt", "pentac_cmp_ptail_svt", "pentac_clkgen",
        "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"]

[[spec]]
name = "step_check_trip"
about = "model trip search at tap 1, only to draw the samples of the step check"
figure = "model_trip.trip_tap1_mv"
min = -100
max = 100
unit = "mV"
samples = 2
"""
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "pentac.toml"
    path.write_text(text)
    return path


# RUNNING

def run_folder(bench, setting, seed):
    step, reltol = setting
    name = f"{bench}_{step:g}ps" + ("" if reltol == DEFAULT_RELTOL else f"_reltol{reltol:g}")
    return RUNS / (name + (f"_seed{seed}" if seed else ""))


def simulate(config, bench, setting, seed, cores):
    folder = run_folder(bench, setting, seed)
    step, reltol = setting
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", CORNERS,
               "--at", f"max_step_ps={step:g}", "--at", f"reltol={reltol:g}", "-j", str(cores),
               "--out", str(folder.relative_to(ROOT)), "--samples", str(BENCHES[bench][2])]
    if bench in ("slice_delay", "inner_delay"):
        command += ["--at", f"search_steps={DECK_SEARCH_STEPS}"]
    if seed:
        command += ["--seed", str(seed)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if done.returncode:
        print(f"step_check: {bench} at {label(setting)} exited with {done.returncode}", file=sys.stderr)


def folder_of(bench, setting, seed):
    return run_folder(bench, setting, seed) / "spec" / bench


RUN_NAME = re.compile(r"^(?P<corner>\w+?)_max_step_ps_[\d.]+(?:_range_end_(?P<end>\d))?(?:_reltol_[\d.e+-]+)?"
                      r"(?:_search_steps_[\d.]+)?(?:_sample_(?P<sample>\d+))?$")


def results(bench, setting, seed):
    """{(corner, range end, sample): ({figure: (value, unit)}, processor seconds)} of one setting."""
    found = {}
    folder = folder_of(bench, setting, seed)
    if not folder.is_dir():
        return found
    for run in sorted(folder.iterdir()):
        name = RUN_NAME.match(run.name)
        log = run / "command.log"
        if not name or not log.exists():
            continue
        values = {}
        for key, value in VALUE.findall(log.read_text(errors="replace")):
            try:
                values[key] = float(value)
            except ValueError:
                values[key] = math.nan
        try:
            figures = BENCHES[bench][0](values)
        except KeyError:
            continue
        key = (name["corner"], name["end"] or "", name["sample"] or "")
        found[key] = (figures, values.get("cpu_s", math.nan))
    return found


# TABLE
# Every trip or delay that moved by more than the tolerance is printed; offsets and
# hysteresis follow from the trips and are printed beside them. A run missing at a setting
# is counted and fails that setting.

def report(benches, seed):
    print(f"{'bench':13} {'corner':8} {'end':>3} {'sample':>6} {'setting':>18}  {'figure':28} {'value':>10} "
          f"{'5 ps':>10} {'diff':>8}")
    failed = False
    for bench in benches:
        reference = results(bench, REFERENCE, seed)
        if not reference:
            print(f"{bench}: no {label(REFERENCE)} run")
            failed = True
            continue
        worst, cpu, missing = {}, {REFERENCE: [seconds for _, seconds in reference.values()]}, {}
        for setting in BENCHES[bench][1]:
            runs = results(bench, setting, seed)
            if not runs:
                continue
            cpu[setting] = [seconds for _, seconds in runs.values()]
            worst[setting] = 0.0
            missing[setting] = len(set(reference) - set(runs))
            for key in sorted(runs):
                if key not in reference:
                    continue
                figures, _ = runs[key]
                for figure, (value, unit) in figures.items():
                    if figure not in reference[key][0]:
                        continue
                    base = reference[key][0][figure][0]
                    difference = value - base
                    limit = TRIP_TOLERANCE_MV if unit == "mV" else DELAY_TOLERANCE_NS
                    judged = "offset" not in figure and "hysteresis" not in figure
                    if judged:
                        share = abs(difference) / limit if not math.isnan(difference) else math.inf
                        worst[setting] = max(worst[setting], share)
                    if abs(difference) <= limit + 1e-9:
                        continue
                    corner, end, sample = key
                    places = 3 if unit == "mV" else 4
                    print(f"{bench:13} {corner:8} {end:>3} {sample:>6} {label(setting):>18}  {figure:28} "
                          f"{value:>10.{places}f} {base:>10.{places}f} {difference:>+8.{places}f} {unit}")
            print(f"{bench:13} every trip and delay of {len(runs)} runs at {label(setting)} not shown is within "
                  f"{TRIP_TOLERANCE_MV} mV or {DELAY_TOLERANCE_NS * 1e3:g} ps of {label(REFERENCE)}")
        passing = [s for s in worst if worst[s] <= 1 + 1e-9 and not missing[s]]
        chosen = bench_setting(bench)
        for setting in cpu:
            seconds = [value for value in cpu[setting] if math.isfinite(value)]
            mean = sum(seconds) / len(seconds) if seconds else math.nan
            mark = f", worst {worst[setting]:.2f} of the tolerance" if setting in worst else ""
            mark += f", {missing[setting]} runs missing" if missing.get(setting) else ""
            print(f"{bench}: {label(setting)}, {mean:.1f} CPU seconds a run over {len(seconds)} runs{mark}")
        print(f"{bench}: within tolerance: {', '.join(label(s) for s in passing) or 'none'}; "
              f"bench setting {label(chosen)}")
        if chosen != REFERENCE and chosen not in passing:
            failed = True
    return 1 if failed else 0


# COMMANDS INSIDE A RUN

def timed(command):
    done = subprocess.run(command)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.2f}")
    return done.returncode


def deck(path):
    """Run a deck bench as a command, with the run's range end, step limit, reltol and search."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = command_deck(ROOT / path, folder)
    text = re.sub(r"(?m)^\.param (range_end|max_step_ps|search_steps)=\S+\n", "", text)
    text = re.sub(r"(?m)^\.option reltol=\S+\n", "", text)
    title, body = text.split("\n", 1)
    text = f"{title}\n.option reltol={os.environ['SIGNOFF_RELTOL']}\n{body}"
    try:
        log = Ngspice(text, folder, "deck").result()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in VALUE.findall(log):
        print(f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.2f}")
    return 0


def main():
    if len(sys.argv) > 2 and sys.argv[1] == "time":
        return timed(sys.argv[2:])
    if len(sys.argv) == 3 and sys.argv[1] == "deck":
        return deck(sys.argv[2])

    parser = argparse.ArgumentParser(description="step settings of the searches against a 5 ps run")
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="default: every checked bench")
    parser.add_argument("--setting", action="append", metavar="PS[:RELTOL]",
                        help="default: the reference and the bench's candidates")
    parser.add_argument("--seed", type=int, help="another draw of samples")
    parser.add_argument("-j", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--report", action="store_true", help="print the table of the runs there are")
    options = parser.parse_args()

    benches = options.bench or list(BENCHES)
    if not options.report:
        config = configuration()
        for bench in benches:
            settings = [(float(s.split(":")[0]), float(s.split(":")[1]) if ":" in s else DEFAULT_RELTOL)
                        for s in options.setting] if options.setting else [REFERENCE, *BENCHES[bench][1]]
            for setting in settings:
                simulate(config, bench, setting, options.seed, options.j)
    return report(benches, options.seed)


if __name__ == "__main__":
    sys.exit(main())
