import importlib.util
from pathlib import Path

import pytest

from pentac.table import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("offset", ROOT / "bench" / "offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)


@pytest.mark.parametrize("tail, range_end, tap, cell", [
    ("p", 0, 1, "pentac_cmp_ptail_svt"),
    ("p", 1, 12, "pentac_cmp_ptail"),
    ("n", 0, 13, "pentac_cmp_ntail"),
    ("n", 1, 31, "pentac_cmp_ntail_svt"),
])
def test_range_ends_take_their_own_cell(tail, range_end, tap, cell):
    text = offset.dut(tail, range_end, 20)
    assert f".param tap={tap} " in text
    instance = [line for line in text.splitlines() if line.startswith("XDUT")][0]
    assert instance.split()[10] == cell
    assert instance.split()[3] == ("ckb" if tail == "p" else "ck")
    assert "max_step=20p" in text
    assert ".option reltol=1e-05" in text
    assert "search_steps=9" in text


def test_figures_as_printed():
    log = "noise\noffset_mv = -1.25\nhysteresis_mv = 0.3\n"
    assert offset.figures(log) == [("offset_mv", "-1.25"), ("hysteresis_mv", "0.3")]


def test_search_without_toggle_keeps_its_word():
    assert offset.figures("offset_mv = no_toggle_in_search_range\n") == [("offset_mv", "no_toggle_in_search_range")]


@pytest.mark.parametrize("log", ["", "hysteresis_mv = 0.3\n", "offset_mv =\n"])
def test_log_without_offset_fails(log):
    with pytest.raises(MeasureError):
        offset.figures(log)


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_RANGE_END": "2"}, {"SIGNOFF_RANGE_END": "0.5"}, {"SIGNOFF_RANGE_END": "one"}])
def test_bad_setting_fails(environment, monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_RANGE_END", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert offset.main(["--tail", "p"]) == 1
    assert not (tmp_path / "dut.spice").exists()
