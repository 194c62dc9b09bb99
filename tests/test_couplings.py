import math
from pathlib import Path

import pytest

from pentac.couplings import compare_pairs, main, parse_value, read_couplings
from pentac.table import MeasureError

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


def netlist(tmp_path, lines):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A B N X Y VSS\n" + "\n".join(lines) + "\n.ends cell\n")
    return read_couplings(path)


def rows_by_neighbour(rows):
    return {row.neighbour: row for row in rows}


def test_exact_mirror_gives_zero(tmp_path):
    couplings = netlist(tmp_path, [
        "C0 A B 2f", "C1 A N 1f", "C2 B N 1f", "C3 A X 0.4f", "C4 B Y 0.4f", "C5 A VSS 3f", "C6 VSS B 3f",
    ])
    rows = compare_pairs(couplings, [("A", "B"), ("X", "Y")])[("A", "B")]
    assert {row.neighbour for row in rows} == {"B", "N", "X", "VSS"}
    assert rows_by_neighbour(rows)["X"].mirror == "Y"
    assert all(row.difference_ff == pytest.approx(0, abs=1e-12) for row in rows)


@pytest.mark.parametrize("a_ff, b_ff", [(1.00, 0.71), (0.71, 1.00)])
def test_worst_difference_is_a_minus_b(tmp_path, a_ff, b_ff):
    couplings = netlist(tmp_path, [
        f"C0 A N {a_ff}f", f"C1 B N {b_ff}f", "C2 A VSS 2.00f", "C3 B VSS 2.02f", "C4 VSS A 0.01f",
    ])
    rows = compare_pairs(couplings, [("A", "B")])[("A", "B")]
    worst = rows[0]
    assert worst.neighbour == "N"
    assert worst.a_ff == pytest.approx(a_ff)
    assert worst.b_ff == pytest.approx(b_ff)
    assert worst.difference_ff == pytest.approx(a_ff - b_ff)
    assert abs(worst.difference_ff) == pytest.approx(0.29)
    assert rows_by_neighbour(rows)["VSS"].difference_ff == pytest.approx(-0.01)


def test_parallel_caps_are_summed(tmp_path):
    couplings = netlist(tmp_path, ["C0 A N 0.5f", "C1 N A 0.5f", "C2 B N 1f"])
    assert couplings["A"]["N"] == pytest.approx(1e-15)
    assert couplings["N"]["A"] == pytest.approx(1e-15)
    rows = compare_pairs(couplings, [("A", "B")])[("A", "B")]
    assert rows_by_neighbour(rows)["N"].difference_ff == pytest.approx(0, abs=1e-12)


def test_one_sided_neighbour_is_reported(tmp_path):
    couplings = netlist(tmp_path, ["C0 A N 1f", "C1 B N 1f", "C2 B X 0.3f"])
    rows = compare_pairs(couplings, [("A", "B")])[("A", "B")]
    assert rows[0].neighbour == "X"
    assert rows[0].difference_ff == pytest.approx(-0.3)


@pytest.mark.parametrize("text", ["1f", "1F", "1e-15", "0.001p", "1000a", "1fF", "1.0E-15", ".001p"])
def test_value_suffixes(text):
    assert parse_value(text) == pytest.approx(1e-15)


@pytest.mark.parametrize("text", ["1.5x", "f", "1e", "{c1}", "c=1f", "1..0f"])
def test_values_that_are_not_numbers(text):
    assert parse_value(text) is None


def test_suffixes_and_continuation_in_a_netlist(tmp_path):
    couplings = netlist(tmp_path, ["C0 A N 1f", "C1 A X 1e-15", "C2 A Y", "+ 0.001p", "* comment", "C3 B N", "+ 1meg"])
    assert couplings["A"]["N"] == pytest.approx(1e-15)
    assert couplings["A"]["X"] == pytest.approx(1e-15)
    assert couplings["A"]["Y"] == pytest.approx(1e-15)
    assert couplings["B"]["N"] == pytest.approx(1e6)


def test_extracted_slice_fixture():
    couplings = read_couplings(FIXTURES / "pentac_slice_tap13_caps.spice")
    report = compare_pairs(couplings, [("OUTM13", "OUTP13"), ("XSA13_DM", "XSA13_DP")], [("Q13", "QB13")])
    rows = report[("OUTM13", "OUTP13")]
    assert len(rows) >= 10
    assert all(math.isfinite(row.a_ff) and math.isfinite(row.b_ff) for row in rows)
    assert rows_by_neighbour(rows)["OUTP13"].a_ff == pytest.approx(2.95392)
    assert rows_by_neighbour(rows)["XSA13_DP"].difference_ff == pytest.approx(1.00215 - 0.71346)
    assert rows[0].neighbour == "VDDA"
    assert rows[0].difference_ff == pytest.approx(3.75967 - 3.12154)


@pytest.mark.parametrize(
    "path, message",
    [
        (CASES / "absent.spice", "No such file"),
        (CASES / "empty.txt", "no capacitor"),
        (CASES / "couplings_no_caps.spice", "no capacitor"),
        (CASES / "couplings_garbled.spice", "line 3: C1 has value '1.5x'"),
        (CASES / "couplings_multiplier.spice", "more than a value"),
    ],
)
def test_unreadable_netlist_fails(path, message):
    with pytest.raises(MeasureError, match=message):
        read_couplings(path)


def test_absent_net_fails():
    couplings = read_couplings(FIXTURES / "pentac_slice_tap13_caps.spice")
    with pytest.raises(MeasureError, match="no capacitor on net DM13"):
        compare_pairs(couplings, [("DM13", "DP13")])


def test_net_in_two_pairs_fails():
    couplings = read_couplings(FIXTURES / "pentac_slice_tap13_caps.spice")
    with pytest.raises(MeasureError, match="two pairs"):
        compare_pairs(couplings, [("OUTM13", "OUTP13"), ("OUTP13", "VDDA")])


def test_command_prints_figure(capsys):
    fixture = str(FIXTURES / "pentac_slice_tap13_caps.spice")
    assert main([fixture, "--pair", "OUTM13:OUTP13", "--mirror", "XSA13_DM:XSA13_DP", "--mirror", "Q13:QB13"]) == 0
    out = capsys.readouterr().out
    assert "OUTM13:OUTP13.coupling_diff_max_ff = 0.6381" in out
    assert "XSA13_DM:XSA13_DP.coupling_diff_max_ff" not in out


def test_command_fails_on_absent_net(capsys):
    fixture = str(FIXTURES / "pentac_slice_tap13_caps.spice")
    assert main([fixture, "--pair", "OUTM:OUTP"]) == 1
    captured = capsys.readouterr()
    assert "coupling_diff_max_ff" not in captured.out
    assert "no capacitor on net OUTM" in captured.err
