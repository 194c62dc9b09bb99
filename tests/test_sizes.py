import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spice"))

import sizes  # noqa: E402

CHAIN = re.compile(r"^\(tap < ([0-9.]+) \? ([0-9.]+) : (.*)\)$")


def evaluate(body, tap):
    """Value of one generated .func body at a tap, read the way ngspice reads the ternaries."""
    while True:
        match = CHAIN.match(body)
        if not match:
            return float(body)
        if tap < float(match.group(1)):
            return float(match.group(2))
        body = match.group(3)


def functions():
    table = {}
    for line in sizes.spice_functions():
        if line.startswith(".param"):
            continue
        name, body = re.match(r"^\.func (\w+)\(tap\) \{(.*)\}$", line).groups()
        table[name] = body
    return table


def test_functions_give_the_table_at_every_tap():
    table = functions()
    for c in sizes.COMPARATORS:
        assert evaluate(table["switch_nmos"], c.tap) == c.switch_nmos
        assert evaluate(table["switch_pmos"], c.tap) == c.switch_pmos
        assert evaluate(table["pair_w"], c.tap) == c.pair[0]
        assert evaluate(table["pair_l"], c.tap) == c.pair[1]
        assert evaluate(table["cross_w"], c.tap) == c.cross[0]
        assert evaluate(table["cross_l"], c.tap) == c.cross[1]
        assert evaluate(table["tail_w"], c.tap) == c.tail_switch[0]
        assert evaluate(table["pair_svt"], c.tap) == (c.vt == "svt")


def test_grades_at_the_range_ends():
    assert sizes.comparator(1).pair == (24, 0.5)
    assert sizes.comparator(12).pair == (24, 0.5)
    assert sizes.comparator(13).pair == (24, 0.3)
    assert sizes.comparator(13).cross == (8, 0.15)
    assert sizes.comparator(31).pair == (12, 0.6)
    assert sizes.comparator(31).cross == (24, 0.15)
    assert sizes.comparator(12).tail == "p" and sizes.comparator(13).tail == "n"


def test_standard_vt_at_the_range_ends_only():
    assert [c.cell for c in (sizes.comparator(k) for k in (1, 12, 13, 31))] == [
        "pentac_cmp_ptail_svt", "pentac_cmp_ptail", "pentac_cmp_ntail", "pentac_cmp_ntail_svt"]
    assert sizes.comparator(1).latch == "pentac_sa_ptail_svt"
    assert sizes.comparator(13).latch == "pentac_sa_ntail"
    # one run of each flavour on each tail, lvt at the crossover
    for tail in "pn":
        flavours = [c.vt for c in sizes.COMPARATORS if c.tail == tail]
        changes = sum(a != b for a, b in zip(flavours, flavours[1:]))
        assert changes == 1


def test_innermost_standard_vt_taps():
    line = [line for line in sizes.spice_functions() if line.startswith(".param")][0]
    assert line == ".param svt_inner_ptail=2 svt_inner_ntail=19"


def test_constant_gate_area_within_each_tail():
    for c in sizes.COMPARATORS:
        area = c.pair[0] * c.pair[1]
        assert area == pytest.approx(12 if c.tail == "p" else 7.2)


def test_params_name_every_size():
    assert sizes.comparator(31).params() == "wsn=0.42 wsp=2.3 wpair=12 lpair=0.6 wcross=24 lcross=0.15 wtail=6"


@pytest.mark.parametrize("tap", [0, 32])
def test_no_such_tap(tap):
    with pytest.raises(ValueError):
        sizes.comparator(tap)
