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


def write_codes(folder, codes):
    folder.mkdir(parents=True)
    lines = ["sample code"] + [f"{i} {int(c)}" for i, c in enumerate(codes)]
    (folder / "model_codes.txt").write_text("\n".join(lines) + "\n")


def quantised_sine(cycles=205, samples=4096, level_dbfs=-0.5):
    n = np.arange(samples)
    amplitude = 16 * 10 ** (level_dbfs / 20)
    return np.clip(np.floor(16 + amplitude * np.sin(2 * np.pi * cycles * n / samples)), 0, 31)


def test_spectrum_finds_the_signal_bin_and_its_level():
    level, signal = plots.spectrum_db(quantised_sine(cycles=205))
    assert signal == 205
    assert level[signal] == pytest.approx(-0.5, abs=0.1)
    assert level[signal] - level[2 * signal] > 20  # a factor of 2 in frequency is not the signal


def test_worst_sample_is_picked_in_either_order(tmp_path):
    clean = quantised_sine()
    noisy = clean.copy()
    noisy[::3] = np.clip(noisy[::3] + 1, 0, 31)  # an extra error of one LSB on a third of the samples
    for order, names in enumerate((("a", "b"), ("b", "a"))):
        write_codes(tmp_path / str(order) / names[0], clean)
        write_codes(tmp_path / str(order) / names[1], noisy)
        folder, enob = plots.worst_sample(sorted((tmp_path / str(order)).iterdir()))
        assert folder.name == names[1]
        assert enob < 4.5


def test_ideal_sample_gives_the_ideal_enob(tmp_path):
    write_codes(tmp_path / "s", quantised_sine())
    _, enob = plots.worst_sample([tmp_path / "s"])
    assert enob == pytest.approx(4.84, abs=0.05)


def test_missing_codes_fail(tmp_path):
    (tmp_path / "s").mkdir()
    with pytest.raises(MeasureError):
        plots.worst_sample([tmp_path / "s"])


def test_garbled_codes_fail(tmp_path):
    (tmp_path / "s").mkdir()
    (tmp_path / "s" / "model_codes.txt").write_text("sample code\n0 3\n1 x\n")
    with pytest.raises(MeasureError):
        plots.worst_sample([tmp_path / "s"])


def test_no_sample_folders_fail():
    with pytest.raises(MeasureError):
        plots.worst_sample([])
