import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import plots
from pentac.table import MeasureError


def test_code_widths_of_an_ideal_ramp_are_zero():
    codes = np.repeat(np.arange(32), 4)
    assert np.allclose(plots.code_widths(codes), 0)


def test_code_width_of_a_wide_code():
    codes = np.repeat(np.arange(32), 4)
    codes = np.concatenate([codes, [5, 5, 5, 5]])
    widths = plots.code_widths(codes)
    assert widths[4] == pytest.approx(1.0)
    assert widths[3] == pytest.approx(0.0)


def test_headroom_figures_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vn1 = 1\nvov_ntail_mv = 187.11\nvov_ptail_mv = 233.6\n")
    assert plots.headroom_figures(log) == {"vov_ntail_mv": 187.11, "vov_ptail_mv": 233.6}


def test_headroom_figure_missing_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vov_ntail_mv = 187.11\n")
    with pytest.raises(MeasureError):
        plots.headroom_figures(log)


def test_headroom_figure_garbled_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vov_ntail_mv = nope\nvov_ptail_mv = 233.6\n")
    with pytest.raises(MeasureError):
        plots.headroom_figures(log)
