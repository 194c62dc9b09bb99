"""Step control of the converter decks: converter.inc promises that every deck including it
sets xtrtol=7 before its first run, since d_cosim otherwise lowers trtol to 1."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONVERTER_DECKS = sorted(path for path in (ROOT / "bench").glob("*.sp")
                         if "bench/converter.inc" in path.read_text())


def test_the_converter_benches_are_found():
    assert {path.stem for path in CONVERTER_DECKS} >= {"ramp", "sine", "wake", "sleep", "kickback"}


def test_every_converter_deck_sets_xtrtol_before_it_runs():
    for path in CONVERTER_DECKS:
        control = path.read_text().split("\n.control\n", 1)
        assert len(control) == 2, f"{path.name} has no .control"
        before_run = re.split(r"(?m)^\s*(run|tran)\b", control[1], maxsplit=1)[0]
        assert re.search(r"(?m)^set xtrtol=7$", before_run), f"{path.name} runs before it sets xtrtol"


def test_the_converter_include_takes_klu():
    assert re.search(r"(?m)^\.option klu$", (ROOT / "bench" / "converter.inc").read_text())
