"""The step check's table: worst move against the 5 ps run, in both orders, and runs that
are missing or unreadable."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("step_check", ROOT / "bench" / "step_check.py")
step_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_check)


def write_run(runs, bench, setting, corner, end, sample, offset, band, cpu=10.0, text=None):
    folder = step_check.run_folder(bench, setting, None) / "spec" / bench
    step, reltol = setting
    name = f"{corner}_max_step_ps_{step:g}.0_range_end_{end}_reltol_{reltol:g}_sample_{sample}"
    (folder / name).mkdir(parents=True)
    if text is None:
        text = f"offset_mv = {offset}\nhysteresis_mv = {band}\ncpu_s = {cpu}\n"
    (folder / name / "command.log").write_text(text)


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(step_check, "RUNS", tmp_path)
    monkeypatch.setattr(step_check, "bench_setting", lambda bench: (200.0, 1e-5))
    return tmp_path


CANDIDATE = (200.0, 1e-5)


@pytest.mark.parametrize("first, second", [(0.0, 0.3), (0.3, 0.0)])
def test_worst_move_in_both_orders(runs, capsys, first, second):
    # two samples: one moves its trip after high by 0.3 mV, the other not at all
    write_run(runs, "offset_ntail", step_check.REFERENCE, "tt", 0, 1, 1.0, 0.2)
    write_run(runs, "offset_ntail", step_check.REFERENCE, "tt", 0, 2, -2.0, 0.2)
    write_run(runs, "offset_ntail", CANDIDATE, "tt", 0, 1, 1.0 + first / 2, 0.2 + first)
    write_run(runs, "offset_ntail", CANDIDATE, "tt", 0, 2, -2.0 + second / 2, 0.2 + second)
    assert step_check.report(["offset_ntail"], None) == 1
    out = capsys.readouterr().out
    assert "worst 3.00 of the tolerance" in out
    assert "trip after high" in out and "trip after low" not in out


def test_moves_within_tolerance_pass(runs, capsys):
    write_run(runs, "offset_ptail", step_check.REFERENCE, "ss_cold", 1, 1, 0.5, 0.1)
    write_run(runs, "offset_ptail", CANDIDATE, "ss_cold", 1, 1, 0.55, 0.1)
    assert step_check.report(["offset_ptail"], None) == 0
    assert "worst 0.50 of the tolerance" in capsys.readouterr().out


def test_missing_run_fails(runs, capsys):
    write_run(runs, "offset_ntail", step_check.REFERENCE, "tt", 0, 1, 1.0, 0.2)
    write_run(runs, "offset_ntail", step_check.REFERENCE, "tt", 0, 2, 1.0, 0.2)
    write_run(runs, "offset_ntail", CANDIDATE, "tt", 0, 1, 1.0, 0.2)
    assert step_check.report(["offset_ntail"], None) == 1
    assert "1 runs missing" in capsys.readouterr().out


def test_unreadable_figure_fails(runs):
    write_run(runs, "offset_ntail", step_check.REFERENCE, "tt", 0, 1, 1.0, 0.2)
    write_run(runs, "offset_ntail", CANDIDATE, "tt", 0, 1, 0, 0, text="offset_mv = no_toggle_in_search_range\n"
                                                                     "hysteresis_mv = 0\n")
    assert step_check.report(["offset_ntail"], None) == 1


def test_no_reference_fails(runs):
    write_run(runs, "offset_ntail", CANDIDATE, "tt", 0, 1, 1.0, 0.2)
    assert step_check.report(["offset_ntail"], None) == 1


def test_bench_settings_are_read_from_the_benches():
    assert step_check.bench_setting("offset_ntail") == (200.0, 1e-5)
    assert step_check.bench_setting("slice_delay") == (20.0, 1e-3)
    assert step_check.bench_setting("model_trip")[1] > 0
