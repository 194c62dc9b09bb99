import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spice"))

import gen_core  # noqa: E402
import sizes  # noqa: E402
from flatten import read_subcircuits  # noqa: E402

OTHERS = [c for c in sizes.COMPARATORS if c.tap not in sizes.DRAWN_TAPS]
NTAIL = [c for c in OTHERS if c.tail == "n"]
PTAIL = [c for c in OTHERS if c.tail == "p"]


def subcircuit(name):
    text = (ROOT / "bench" / "core_open.inc").read_text()
    body = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}$", text)
    assert body, f"no {name} in bench/core_open.inc"
    return body[0].splitlines()


def width(lines, gate, model):
    """Summed width of the devices of one model whose gate is on one net."""
    total = 0.0
    for line in lines:
        words = line.split()
        if words and words[0].startswith("XL") and words[2] == gate and words[5] == model:
            total += float(re.search(r"\bw=([\d.e+-]+)", line)[1])
    return total


def test_the_open_core_leaves_out_exactly_the_drawn_comparators():
    whole = "\n".join(subcircuit("pentac_core_whole"))
    assert sorted(int(k) for k in re.findall(r"(?m)^XCMP(\d+) ", whole)) == [c.tap for c in OTHERS]
    opened = "\n".join(subcircuit("pentac_core_open"))
    assert not re.search(r"(?m)^XCMP", opened)
    assert sorted(int(k) for k in re.findall(r"(?m)^XBUF(\d+) ", opened)) == sorted(sizes.DRAWN_TAPS)


def test_the_equal_load_carries_every_clocked_width():
    load = subcircuit("pentac_array_load")
    assert len(NTAIL) == 17 and len(PTAIL) == 10
    assert width(load, "CK", "sky130_fd_pr__nfet_01v8") == pytest.approx(59)
    assert width(load, "CKB", "sky130_fd_pr__pfet_01v8_hvt") == pytest.approx(52)
    # each NMOS-tail latch: precharge 2 x 0.5 and 2 x 0.42, equalisers 2 x 1
    assert width(load, "CK", "sky130_fd_pr__pfet_01v8") == pytest.approx(17 * 3.84)
    # each PMOS-tail latch: discharge 2 x 0.42 on the outputs and 2 x 1 inside
    assert width(load, "CKB", "sky130_fd_pr__nfet_01v8") == pytest.approx(10 * 2.84)
    assert width(load, "SMP", "sky130_fd_pr__nfet_01v8_lvt") == pytest.approx(2 * sum(c.switch_nmos for c in OTHERS))
    assert width(load, "SMPB", "sky130_fd_pr__pfet_01v8_lvt") == pytest.approx(2 * sum(c.switch_pmos for c in OTHERS))


def test_the_equal_load_holds_are_the_summed_holds():
    load = subcircuit("pentac_array_load")
    area = {}
    for line in load:
        words = line.split()
        if words and words[0].startswith("XCH"):
            side = float(re.search(r"\bw=([\d.]+)", line)[1])
            area[words[1]] = side * side
    # a 10 um hold square and its wire estimate on each input of each comparator
    per_input = {"p": 100 + 3.71 ** 2, "n": 100 + 3.67 ** 2}
    assert area["HIN"] == pytest.approx(sum(per_input[c.tail] for c in OTHERS), rel=1e-3)
    assert area["HREFP"] == pytest.approx(10 * per_input["p"], rel=1e-3)
    assert area["HREFN"] == pytest.approx(17 * per_input["n"], rel=1e-3)


def test_the_equal_load_fails_without_a_comparator_cell():
    cells = read_subcircuits(sorted((ROOT / "spice").glob("pentac_*.spice")))
    del cells["pentac_cmp_ntail_svt"]
    with pytest.raises(KeyError):
        gen_core.array_load(cells, OTHERS)
