import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pentac.table import read_table
from synthetic import (
    BITS,
    LSB,
    PERIOD,
    RAILS,
    SETTLING,
    code_bits,
    convert,
    grid,
    ideal_levels,
    kick_record,
    pulse_train,
    ramp_record,
    sleep_enable,
    sleep_record,
    wake_record,
    write_table,
)

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    """Run a post script on tables written into a fresh SIGNOFF_DIR and
    return its exit code, its figures and its error output."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_VDD", str(RAILS.vdd))
    monkeypatch.setenv("SIGNOFF_VREFP", str(RAILS.vrefp))
    monkeypatch.setenv("SIGNOFF_VREFN", str(RAILS.vrefn))

    def go(script, tables, *options):
        for name, columns in tables.items():
            write_table(tmp_path / name, columns)
        code = load(script).main([str(option) for option in options])
        out, err = capsys.readouterr()
        figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", out)}
        return code, figures, err

    go.folder = tmp_path
    return go


# RAMP

RAMP_OPTIONS = ("--from-ns", 300, "--samples", 128, "--latency", 2)


def constant(value):
    return lambda t: np.full_like(t, value)


def test_ramp_ideal(run):
    # Spikes before the first sample and after the last cycle lie outside the power window.
    def vdda(t):
        return 0.5e-3 + np.where((t > 250e-9) & (t < 260e-9), 0.1, 0.0) + np.where(t > 1585e-9, 0.1, 0.0)

    currents = {"i_vdda": vdda, "i_vddd": constant(0.1e-3),
                "i_vrefp": constant(0.7e-3), "i_vrefn": constant(-0.7e-3)}
    record, _, expected = ramp_record(currents=currents)
    code, figures, _ = run("ramp_post", {"ramp.txt": record}, *RAMP_OPTIONS)
    assert code == 0
    assert figures["codes_seen"] == 32
    assert figures["dnl_abs_max_lsb"] == 0.25
    assert figures["power_core_mw"] == pytest.approx(0.9 + 0.18 + 1.12 - 0.14, rel=1e-5)

    samples = read_table(run.folder / "ramp_samples.txt", ["vsrc", "code"])
    assert list(samples["code"]) == list(expected)
    assert samples["time"][0] == pytest.approx(300e-9, abs=1e-11)
    levels = read_table(run.folder / "ramp_levels.txt", ["level_lsb"], index="code")
    assert list(levels["code"]) == list(range(1, 32))
    assert levels["level_lsb"] == pytest.approx(np.arange(1, 32), abs=1e-4)


@pytest.mark.parametrize("phase", [0.0, 0.2])
def test_ramp_wide_code(run, phase):
    levels = ideal_levels()
    levels[14] = RAILS.vrefn + 14.65 * LSB
    levels[15] = RAILS.vrefn + 16.35 * LSB
    record, _, _ = ramp_record(codes_for=lambda held: convert(held, levels), phase=phase)
    code, figures, _ = run("ramp_post", {"ramp.txt": record}, *RAMP_OPTIONS)
    assert code == 0
    assert figures["codes_seen"] == 32
    assert figures["dnl_abs_max_lsb"] > 0.5


@pytest.mark.parametrize("first, second, watts", [("i_vdda", "i_vrefp", 1.8e-3), ("i_vrefp", "i_vdda", 1.6e-3)])
def test_ramp_power_by_source(run, first, second, watts):
    currents = {"i_vdda": constant(0.0), "i_vddd": constant(0.0), "i_vrefp": constant(0.0), "i_vrefn": constant(0.0)}
    currents[first] = constant(1e-3)
    currents[second] = constant(0.25e-3)
    record, _, _ = ramp_record(currents=currents)
    code, figures, _ = run("ramp_post", {"ramp.txt": record}, *RAMP_OPTIONS)
    assert figures[f"power_{first[2:]}_mw"] == pytest.approx(watts * 1e3, rel=1e-6)
    total = watts + (3.4e-3 - watts) * 0.25
    assert figures["power_core_mw"] == pytest.approx(total * 1e3, rel=1e-6)


def block_currents(extra=0.0):
    """Each comparator k takes k uA and its SR latch (32 - k) / 10 uA, so both
    tails and the latches differ; VDDA carries them, the clock generator and extra."""
    blocks = {"i_clkgen": constant(0.25e-3)}
    for k in range(1, 32):
        blocks[f"i_cmp{k}"] = constant(k * 1e-6)
        blocks[f"i_sr{k}"] = constant((32 - k) * 0.1e-6)
    # A spike on one comparator before the first sample lies outside the window.
    blocks["i_cmp5"] = lambda t: 5e-6 + np.where((t > 250e-9) & (t < 260e-9), 0.1, 0.0)
    vdda = lambda t: sum(current(t) for current in blocks.values()) * (1 + extra)
    sources = {"i_vdda": vdda, "i_vddd": constant(0.05e-3), "i_vrefp": constant(0.14e-3), "i_vrefn": constant(-0.14e-3)}
    return sources, blocks


def test_ramp_power_by_block(run):
    sources, blocks = block_currents()
    record, _, _ = ramp_record(currents=sources, blocks=blocks)
    code, figures, _ = run("ramp_post", {"ramp.txt": record}, *RAMP_OPTIONS)
    assert code == 0
    assert figures["power_ptail_mw"] == pytest.approx(1.8 * 78e-3, rel=1e-6)
    assert figures["power_ntail_mw"] == pytest.approx(1.8 * 418e-3, rel=1e-6)
    assert figures["power_sr_mw"] == pytest.approx(1.8 * 49.6e-3, rel=1e-6)
    assert figures["power_clkgen_mw"] == pytest.approx(0.45, rel=1e-6)
    assert figures["power_ladder_mw"] == pytest.approx(1.4 * 0.14, rel=1e-6)
    assert figures["power_buffers_mw"] == pytest.approx(0.09, rel=1e-6)
    assert abs(figures["power_parts_gap_mw"]) < 1e-9
    parts = sum(figures[f"power_{name}_mw"] for name in ("ptail", "ntail", "sr", "clkgen", "ladder", "buffers"))
    assert parts == pytest.approx(figures["power_core_mw"], rel=1e-6)

    taps = read_table(run.folder / "ramp_power.txt", ["comparator_uw", "sr_uw"], index="tap")
    assert taps["comparator_uw"][[0, 30]] == pytest.approx([1.8, 55.8], abs=1e-3)
    assert taps["sr_uw"][[0, 30]] == pytest.approx([5.58, 0.18], abs=1e-3)


@pytest.mark.parametrize("extra, fails", [(0.0005, False), (0.01, True), (-0.01, True)])
def test_ramp_parts_must_add_up(run, extra, fails):
    sources, blocks = block_currents(extra)
    record, _, _ = ramp_record(currents=sources, blocks=blocks)
    code, figures, err = run("ramp_post", {"ramp.txt": record}, *RAMP_OPTIONS)
    assert code == int(fails)
    if fails:
        assert "VDDA blocks" in err
    else:
        vdda = 1.8 * (0.25 + 0.496 + 0.0496) * (1 + extra)
        assert figures["power_parts_gap_mw"] == pytest.approx(vdda * extra / (1 + extra), rel=1e-4)


def test_ramp_needs_every_block(run):
    record, _, _ = ramp_record()
    del record["i_sr7"]
    code, figures, err = run("ramp_post", {"ramp.txt": record}, *RAMP_OPTIONS)
    assert code == 1
    assert figures == {}
    assert "i_sr7" in err


def test_ramp_missing_code(run):
    levels = ideal_levels()
    levels[19] = levels[20]
    record, _, _ = ramp_record(codes_for=lambda held: convert(held, levels))
    _, figures, _ = run("ramp_post", {"ramp.txt": record}, *RAMP_OPTIONS)
    assert figures["codes_seen"] == 31
    assert figures["dnl_abs_max_lsb"] == 1.25


def test_ramp_garbled(run):
    record, _, _ = ramp_record()
    del record["i_vrefn"]
    code, figures, err = run("ramp_post", {"ramp.txt": record}, *RAMP_OPTIONS)
    assert code == 1
    assert figures == {}
    assert err.count("\n") == 1 and err.startswith("error: ramp_post:") and "i_vrefn" in err


def test_ramp_too_short(run):
    record, _, _ = ramp_record(samples=100)
    code, _, err = run("ramp_post", {"ramp.txt": record}, *RAMP_OPTIONS)
    assert code == 1
    assert "clock edges" in err


# SINE

SINE_DELAY = 1.35e-9  # from the CK edge back to the instant the held input was the source's


def sine_record(errors=(), gain=1.0, offset=0.0, delay=SINE_DELAY, lags=None):
    """Codes of the source as it was delay before each edge, with a gain and
    offset (in LSB) error, and code errors as (index, step). lags maps a tap to
    its comparator's own extra delay."""
    count = 64 + 5
    first = 200e-9
    t = grid(first + (count + 1) * PERIOD, step=20e-12)
    # The phase keeps samples off the taps. At 3/64 of the clock with no phase,
    # every sample at a zero crossing sits exactly on tap 16.
    source = lambda x: 0.9 + 0.66 * np.sin(2 * np.pi * 4.6875e6 * x + 0.1)
    edges = first + np.arange(count) * PERIOD
    seen = 0.9 + gain * (source(edges - delay) - 0.9) + offset * LSB
    codes = convert(seen, ideal_levels())
    for index, step in errors:
        codes[index] += step
    # The held input tracks the source and is read 50 ps before each edge.
    # The opening switches put 20 mV on both holds of every comparator alike.
    record = {"time": t, "vsrc": source(t), "ck": pulse_train(t, first, count)}
    for k in range(1, 32):
        tap = RAILS.tap(k) + 0.1 * LSB
        record[f"tap{k}"] = np.full_like(t, tap)
        record[f"href{k}"] = np.full_like(t, tap + 0.02)
        record[f"hin{k}"] = source(t - delay - (lags or {}).get(k, 0.0) + 0.05e-9) + 0.02
    return record | code_bits(t, edges, codes)


SINE_OPTIONS = ("--from-ns", 200, "--samples", 64)


@pytest.mark.parametrize("errors, worst", [((), 0), (((5, 1),), 1), (((5, 1), (30, -2)), 2), (((30, -2), (5, 1)), 2)])
def test_sine(run, errors, worst):
    code, figures, _ = run("sine_post", {"sine.txt": sine_record(errors)}, *SINE_OPTIONS)
    assert code == 0
    assert figures["aperture_delay_ns"] == pytest.approx(SINE_DELAY * 1e9, abs=0.01)
    assert figures["code_error_max_lsb"] == worst
    assert figures["code_errors"] == len(errors)


def test_sine_delay_is_taken_from_the_hold(run):
    # The same codes against holds that lag 3 ns more must read as errors.
    record = sine_record()
    later = sine_record(delay=SINE_DELAY + 3e-9)
    for k in range(1, 32):
        record[f"hin{k}"] = later[f"hin{k}"]
    code, figures, _ = run("sine_post", {"sine.txt": record}, *SINE_OPTIONS)
    assert code == 0
    assert figures["aperture_delay_ns"] == pytest.approx(SINE_DELAY * 1e9 + 3, abs=0.01)
    assert figures["code_error_max_lsb"] >= 1


def test_sine_hold_offset_on_one_side_is_not_a_delay(run):
    # 10 mV more on the VIN-side holds alone is a held error, not a common offset, so
    # it must show: as a delay off the true one, or as no delay that fits at all.
    record = sine_record()
    for k in range(1, 32):
        record[f"hin{k}"] = record[f"hin{k}"] + 0.01
    code, figures, err = run("sine_post", {"sine.txt": record}, *SINE_OPTIONS)
    if code == 0:
        assert abs(figures["aperture_delay_ns"] - SINE_DELAY * 1e9) > 0.1 or figures["aperture_spread_ns"] > 0.3
    else:
        assert "matches no source value" in err


@pytest.mark.parametrize("gain, offset", [(1.08, 0.0), (0.92, 0.0), (1.0, 1.0), (1.0, -1.0)])
def test_sine_gain_and_offset_are_not_absorbed(run, gain, offset):
    code, figures, _ = run("sine_post", {"sine.txt": sine_record(gain=gain, offset=offset)}, *SINE_OPTIONS)
    assert code == 0
    assert figures["aperture_delay_ns"] == pytest.approx(SINE_DELAY * 1e9, abs=0.01)
    assert figures["code_error_max_lsb"] >= 1


@pytest.mark.parametrize("lags", [{10: 0.4e-9, 20: -0.3e-9}, {10: -0.3e-9, 20: 0.4e-9}])
def test_sine_aperture_spread(run, lags):
    code, figures, _ = run("sine_post", {"sine.txt": sine_record(lags=lags)}, *SINE_OPTIONS)
    assert code == 0
    assert figures["aperture_delay_ns"] == pytest.approx(SINE_DELAY * 1e9, abs=0.01)
    assert figures["aperture_spread_ns"] == pytest.approx(0.7, abs=0.01)
    assert figures["code_error_max_lsb"] == 0


def test_sine_tap_without_a_match_is_left_out(run):
    record = sine_record()
    record["hin16"] = record["hin16"] + 0.5
    code, figures, out = run("sine_post", {"sine.txt": record}, *SINE_OPTIONS)
    assert code == 0
    assert figures["aperture_taps"] < 31
    assert figures["aperture_delay_ns"] == pytest.approx(SINE_DELAY * 1e9, abs=0.01)


def test_sine_no_tap_with_a_match_fails(run):
    record = sine_record()
    for k in range(1, 32):
        record[f"hin{k}"] = record[f"hin{k}"] + 0.5
    code, _, err = run("sine_post", {"sine.txt": record}, *SINE_OPTIONS)
    assert code == 1
    assert "no tap" in err


def test_sine_missing_hold(run):
    record = sine_record()
    del record["href17"]
    code, _, err = run("sine_post", {"sine.txt": record}, *SINE_OPTIONS)
    assert code == 1
    assert "href17" in err


def test_sine_missing_file(run):
    code, _, err = run("sine_post", {}, "--from-ns", 200)
    assert code == 1
    assert "sine.txt" in err


# WAKE-UP


def wake_table(events):
    t, en, ck, bits = wake_record(events)
    return {"time": t, "en": en, "ck": ck} | dict(zip(BITS, bits))


@pytest.mark.parametrize("order", [1, -1])
def test_wake_worst_event(run, order):
    quick = [0] * 4 + [23] * 96
    events = list(zip([200e-9, 1600e-9], [quick, SETTLING][::order]))
    code, figures, _ = run("wake_post", {"wake.txt": wake_table(events)})
    assert code == 0
    assert figures["t_wake_ns"] == pytest.approx(103, abs=1e-3)
    assert figures["final_code"] == 24


def test_wake_final_from_settled_samples(run):
    # Dark for 60 samples, so the median of the whole window would be 0.
    _, figures, _ = run("wake_post", {"wake.txt": wake_table([(200e-9, [0] * 60 + [24] * 40)])})
    assert figures["final_code"] == 24
    assert figures["t_wake_ns"] == pytest.approx(603, abs=1e-3)


def test_wake_dead_converter(run):
    events = [(200e-9, SETTLING), (1600e-9, [0] * 100)]
    code, figures, _ = run("wake_post", {"wake.txt": wake_table(events)})
    assert code == 0
    assert figures["t_wake_ns"] == pytest.approx(1000)
    assert figures["final_code"] == 0


def test_wake_final_range_option(run):
    events = [(200e-9, SETTLING)]
    _, figures, _ = run("wake_post", {"wake.txt": wake_table(events)}, "--final-min", 25, "--final-max", 26)
    assert figures["t_wake_ns"] == pytest.approx(1000)


# SLEEP


def sleep_table(swap=False, toggling=True):
    t, clk, currents = sleep_record(toggling)
    if swap:
        currents["i_vdda"], currents["i_vrefp"] = currents["i_vrefp"], currents["i_vdda"]
    return {"time": t, "clk": clk, "en": sleep_enable(t)} | currents


@pytest.mark.parametrize("swap", [False, True])
def test_sleep(run, swap):
    code, figures, _ = run("sleep_post", {"sleep.txt": sleep_table(swap)}, "--from-ns", 500)
    assert code == 0
    assert figures["i_off_core_ua"] == pytest.approx(3.0, rel=1e-5)
    assert figures["i_vdda_ua"] == pytest.approx(0.5 if swap else 2.0, rel=1e-5)
    assert figures["i_vrefp_ua"] == pytest.approx(2.0 if swap else 0.5, rel=1e-5)
    assert figures["i_vddd_ua"] == pytest.approx(0.3, rel=1e-5)
    assert figures["i_vrefn_ua"] == pytest.approx(0.2, rel=1e-5)
    assert figures["i_off_clkgen_ua"] == pytest.approx(0.5, rel=1e-5)
    assert figures["i_vrefp_drift_ua"] == pytest.approx(0.0, abs=1e-6)


def test_sleep_vrefp_drift(run):
    # VREFP steps from 2.0 uA down to 0.5 uA a quarter of the way into the window, which
    # runs from the CLK edge at 500 ns to the one at 1000 ns.
    table = sleep_table()
    table["i_vrefp"] = np.where(table["time"] < 625e-9, 2.0e-6, 0.5e-6)
    code, figures, _ = run("sleep_post", {"sleep.txt": table}, "--from-ns", 495, "--to-ns", 1005,
                           "--settle-ns", 400)
    assert code == 0
    assert figures["i_vrefp_drift_ua"] == pytest.approx(0.75, abs=1e-3)
    assert figures["i_vrefp_ua"] == pytest.approx(0.875, abs=1e-3)


def test_sleep_waits_after_en(run):
    # EN falls at 50 ns, so a window asked from 100 ns opens after 750 ns, past the step.
    table = sleep_table()
    table["i_vrefp"] = np.where(table["time"] < 625e-9, 2.0e-6, 0.5e-6)
    code, figures, _ = run("sleep_post", {"sleep.txt": table}, "--from-ns", 100, "--to-ns", 1005)
    assert code == 0
    assert figures["i_vrefp_ua"] == pytest.approx(0.5, abs=1e-9)
    assert figures["i_vrefp_drift_ua"] == pytest.approx(0.0, abs=1e-9)


def test_sleep_needs_en_fall(run):
    table = sleep_table()
    table["en"] = np.full_like(table["time"], RAILS.vdd)
    code, _, err = run("sleep_post", {"sleep.txt": table}, "--from-ns", 500)
    assert code == 1
    assert "en never falls" in err


def test_sleep_needs_clkgen_share(run):
    table = sleep_table()
    del table["i_clkgen"]
    code, _, err = run("sleep_post", {"sleep.txt": table}, "--from-ns", 500)
    assert code == 1
    assert "i_clkgen" in err


def test_sleep_held_window(run):
    table = sleep_table()
    held = sleep_table(toggling=False)
    late = table["time"] > 1200e-9
    table["clk"][late] = held["clk"][late]
    table["i_vrefp"][late] = 4.5e-6
    table["i_clkgen"][late] = 0.4e-6
    code, figures, _ = run("sleep_post", {"sleep.txt": table}, "--from-ns", 500, "--to-ns", 1000,
                           "--held-from-ns", 1300)
    assert code == 0
    assert figures["i_off_core_ua"] == pytest.approx(3.0, rel=1e-5)
    assert figures["i_vrefp_held_ua"] == pytest.approx(4.5, rel=1e-9)
    assert figures["i_vrefp_ua"] == pytest.approx(0.5, rel=1e-9)
    assert figures["i_off_clkgen_held_ua"] == pytest.approx(0.4, rel=1e-9)


def test_sleep_needs_rails(run, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREFN")
    code, _, err = run("sleep_post", {"sleep.txt": sleep_table()}, "--from-ns", 500)
    assert code == 1
    assert "SIGNOFF_VREFN" in err


def test_sleep_nan(run):
    table = sleep_table()
    table["i_vddd"][100] = np.nan
    code, _, err = run("sleep_post", {"sleep.txt": table}, "--from-ns", 500)
    assert code == 1
    assert "not finite" in err


# KICKBACK


def kick_table(tap_errors, **kicks):
    t, ck, vin, vsrc, taps, holds = kick_record(tap_errors, **kicks)
    table = {"time": t, "ck": ck, "vin": vin, "vsrc": vsrc} | {f"tap{k}": column for k, column in taps.items()}
    for k, (vin_side, tap_side) in holds.items():
        table |= {f"hin{k}": vin_side, f"href{k}": tap_side}
    return table


@pytest.mark.parametrize(
    "spikes, worst",
    [
        ({1.0: 0.31, 12.0: -0.02, 13.0: 0.07, 31.0: 0.12}, 0.30),
        ({1.0: 0.11, 12.0: -0.02, 13.0: 0.07, 31.0: 0.32}, 0.30),
        ({1.0: 0.11, 12.0: -0.42, 13.0: 0.07, 31.0: 0.12}, 0.39),
    ],
)
def test_kickback(run, spikes, worst):
    code, figures, _ = run("kickback_post", {"kickback.txt": kick_table({1: 0.2, 12: 0, 13: 0, 31: -0.1},
                                                                        tap_spikes=spikes)})
    assert code == 0
    assert figures["kick_tap1_lsb"] == pytest.approx(spikes[1.0] - 0.01, rel=0.03)
    assert figures["kick_tap1_mean_lsb"] == pytest.approx(spikes[1.0] / 2 - 0.01, abs=0.01)
    assert figures["kick_max_lsb"] == pytest.approx(worst, rel=0.03)
    assert figures["vin_kick_tap13_lsb"] == pytest.approx(0.05, abs=1e-6)
    assert figures["vin_kick_tap12_lsb"] == pytest.approx(-0.03, abs=1e-6)
    assert figures["vin_kick_max_lsb"] == pytest.approx(0.05, abs=1e-6)
    assert figures["hold_error_max_lsb"] == pytest.approx(0, abs=0.01)  # the tap level holds a share of the kick


@pytest.mark.parametrize("errors, worst", [({1: 0.04, 12: -0.12, 13: 0, 31: 0.09}, 0.12),
                                           ({1: 0.04, 12: 0.02, 13: 0, 31: -0.09}, 0.09)])
def test_kickback_hold(run, errors, worst):
    code, figures, _ = run("kickback_post", {"kickback.txt": kick_table({1: 0, 12: 0, 13: 0, 31: 0},
                                                                        hold_errors=errors)})
    assert code == 0
    assert figures["hold_error_tap12_lsb"] == pytest.approx(errors[12], abs=1e-6)
    assert figures["hold_error_max_lsb"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("column", ["tap13", "href31"])
def test_kickback_missing_column(run, column):
    table = kick_table({1: 0, 12: 0, 13: 0, 31: 0})
    del table[column]
    code, _, err = run("kickback_post", {"kickback.txt": table})
    assert code == 1
    assert column in err


# AS SIGNOFF RUNS THEM


def test_script_from_the_project_root(tmp_path):
    write_table(tmp_path / "sleep.txt", sleep_table())
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8",
                                "SIGNOFF_VREFP": "1.6", "SIGNOFF_VREFN": "0.2"}
    done = subprocess.run([sys.executable, "bench/sleep_post.py", "--from-ns", "500"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^i_off_core_ua = 3(\.0+)?$", done.stdout)

    (tmp_path / "sleep.txt").write_text("time clk\n0 0\n")
    done = subprocess.run([sys.executable, "bench/sleep_post.py", "--from-ns", "500"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.count("\n") == 1 and done.stderr.startswith("error: sleep_post:")


# ENCODER IN THE RAMP AND SLEEP ROWS


@pytest.fixture
def fake_flow(monkeypatch):
    """Stand-ins for the encoder's flow, power report and leakage sum, which record their calls."""
    from pentac import encoder
    from pentac.table import MeasureError

    calls = {"flow": 0}

    def run_flow(work):
        calls["flow"] += 1
        if calls.get("fail"):
            raise MeasureError("the encoder flow failed")

    def power(work, codes, liberty):
        calls["codes"] = list(codes)
        calls["liberty"] = Path(liberty).name
        return {"total_w": 0.1e-3, "sequential_w": 0.04e-3, "combinational_w": 0.02e-3, "clock_w": 0.04e-3}

    def leakage(work, liberty):
        calls["liberty"] = Path(liberty).name
        return 0.4e-6

    monkeypatch.setattr(encoder, "run_flow", run_flow)
    monkeypatch.setattr(encoder, "encoder_power", power)
    monkeypatch.setattr(encoder, "encoder_leakage", leakage)
    return calls


def test_ramp_adds_encoder_power(run, fake_flow):
    currents = {"i_vdda": constant(1e-3), "i_vddd": constant(0.0), "i_vrefp": constant(0.0), "i_vrefn": constant(0.0)}
    record, _, expected = ramp_record(currents=currents)
    code, figures, _ = run("ramp_post", {"ramp.txt": record}, *RAMP_OPTIONS, "--encoder-corner", "tt")
    assert code == 0
    assert fake_flow["flow"] == 1
    assert fake_flow["codes"] == list(expected)
    assert fake_flow["liberty"] == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert figures["encoder_power_mw"] == pytest.approx(0.1)
    assert figures["encoder_clock_mw"] == pytest.approx(0.04)
    assert figures["power_mw"] == pytest.approx(1.8 + 0.1, rel=1e-5)


def test_ramp_leaves_encoder_out_at_other_corners(run, fake_flow, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    record, _, _ = ramp_record()
    code, figures, _ = run("ramp_post", {"ramp.txt": record}, *RAMP_OPTIONS, "--encoder-corner", "tt")
    assert code == 0
    assert fake_flow["flow"] == 0
    assert "power_mw" not in figures and "power_core_mw" in figures


def test_ramp_fails_with_the_flow(run, fake_flow):
    fake_flow["fail"] = True
    record, _, _ = ramp_record()
    code, figures, err = run("ramp_post", {"ramp.txt": record}, *RAMP_OPTIONS, "--encoder-corner", "tt")
    assert code == 1
    assert "power_mw" not in figures and "encoder_power_mw" not in figures
    assert "encoder flow failed" in err


def test_sleep_adds_encoder_leakage(run, fake_flow, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    code, figures, _ = run("sleep_post", {"sleep.txt": sleep_table()}, "--from-ns", 500, "--encoder-corner", "ff_hot")
    assert code == 0
    assert fake_flow["liberty"] == "sky130_fd_sc_hd__ff_100C_1v95.lib"
    assert figures["encoder_leakage_ua"] == pytest.approx(0.4)
    assert figures["i_off_ua"] == pytest.approx(3.0 + 0.4, rel=1e-5)


def test_sleep_fails_with_the_flow(run, fake_flow, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    fake_flow["fail"] = True
    code, figures, _ = run("sleep_post", {"sleep.txt": sleep_table()}, "--from-ns", 500, "--encoder-corner", "ff_hot")
    assert code == 1
    assert "i_off_ua" not in figures
