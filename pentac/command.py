import os
import re
import subprocess
import sys
from pathlib import Path

from pentac.model import read_parameters
from pentac.table import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# Lines of an ngspice log that void its results.
SPICE_ERRORS = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|Unable to open|no such command|is not a valid .* line|Undefined parameter|"
    r"Too (few|many) parameters for subcircuit", re.M)


def _tail(path, lines=5):
    try:
        return " | ".join(path.read_text(errors="replace").strip().split("\n")[-lines:])
    except OSError:
        return "no log"


# BLOCK PARAMETERS

def block_parameters(setup, script=ROOT / "bench" / "model_blocks.py"):
    """Run the block benches into the run folder's blocks/ and read their
    parameters, which must be of this run's corner, references and mismatch
    sample. Their output goes to blocks.log, so none of it is taken for a
    figure."""
    script = ROOT / script
    folder = setup.directory / "blocks"
    log = setup.directory / "blocks.log"
    with open(log, "w") as stream:
        done = subprocess.run([sys.executable, str(script), "--out", str(folder)], cwd=ROOT,
                              stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        raise MeasureError(f"{script.name} exited with {done.returncode} ({_tail(log)})")

    parameters = read_parameters(folder / "parameters.json")
    seed = os.environ.get("SIGNOFF_SEED") or None
    if parameters.corner != setup.corner:
        raise MeasureError(f"parameters of corner {parameters.corner}, run at {setup.corner}")
    if (None if seed is None else int(seed)) != parameters.seed:
        raise MeasureError(f"parameters of seed {parameters.seed}, run with seed {seed}")
    if abs(parameters.vrefn - setup.rails.vrefn) > 1e-6 or abs(parameters.vrefp - setup.rails.vrefp) > 1e-6:
        raise MeasureError(f"parameters for references {parameters.vrefn} V and {parameters.vrefp} V, "
                           f"run at {setup.rails.vrefn} V and {setup.rails.vrefp} V")
    return parameters


# TRANSISTOR DECKS

def expand(path, root=ROOT):
    """Deck text with every .include of the project's own files read in and
    $ROOT replaced, so that a deck from bench/ runs outside signoff's runner."""
    text = Path(path).read_text().replace("${ROOT}", "$ROOT")
    include = re.compile(r"(?im)^\.include\s+['\"]?\$ROOT/([^'\"\s]+)['\"]?\s*$")
    text = include.sub(lambda match: expand(root / match[1], root), text)
    return text.replace("$ROOT", str(root))


def command_deck(path, folder, root=ROOT):
    """A bench deck made into a command bench's own: its title, then the
    run's header and netlist, then its body. d_cosim gets its compiled design
    through a link in the run folder, because ngspice lowers the case of a
    path in sim_args."""
    title, body = expand(path, root).split("\n", 1)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")

    def link(match):
        place = Path(folder) / Path(match[2]).name
        place.unlink(missing_ok=True)
        place.symlink_to(match[2])
        return f"{match[1]}./{place.name}"

    body = re.sub(r'(?im)^(\.model\b.*sim_args\s*=\s*\[\s*")([^"]+)', link, body)
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


class Ngspice:
    """One ngspice run of a deck, written to folder/name.sp and started at once.
    result() waits for it and fails on any error in name.log or on a non-zero
    exit; stop() ends it if it still runs."""

    def __init__(self, deck, folder, name):
        folder = Path(folder)
        self.source, self.log = folder / f"{name}.sp", folder / f"{name}.log"
        self.source.write_text(deck)
        self.stream = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", self.source.name], cwd=folder,
                                        stdout=self.stream, stderr=subprocess.STDOUT)

    def result(self):
        code = self.process.wait()
        self.stream.close()
        text = self.log.read_text(errors="replace")
        found = SPICE_ERRORS.search(text)
        if code or found:
            line = text[found.start():].split("\n")[0].strip() if found else f"exit code {code}"
            raise MeasureError(f"ngspice on {self.source.name}: {line}")
        return text

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.stream.close()

