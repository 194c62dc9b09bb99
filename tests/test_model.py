import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pentac.model import (
    ParameterError,
    Parameters,
    comparator_levels,
    convert_sine,
    encode,
    read_parameters,
    transition_levels,
    worst_level_error,
)
from pentac.table import MeasureError
from synthetic import LSB, RAILS, convert, ideal_levels, ramp_record, write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

AMPLITUDE = 0.7 * 10 ** (-0.5 / 20)  # -0.5 dBFS of 1.4 V
CENTRE = 0.9


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# SINE REFERENCES
# Over a continuous phase, the code of a sine steps up by one at each level t_k
# for the share (pi - 2 theta_k) / 2 pi of the period, theta_k = asin((t_k - c) / A).
# The fundamental, the mean and the total power of the code follow in closed form.

def sine_enob(levels, amplitude=AMPLITUDE, centre=CENTRE):
    theta = np.arcsin(np.clip((np.asarray(levels) - centre) / amplitude, -1, 1))
    share = (np.pi - 2 * theta) / (2 * np.pi)
    fundamental = (2 * np.cos(theta).sum() / np.pi) ** 2 / 2
    total = np.minimum.outer(share, share).sum() - share.sum() ** 2
    return (10 * np.log10(fundamental / (total - fundamental)) - 1.76) / 6.02


def sine_density(x, amplitude=AMPLITUDE, centre=CENTRE):
    """Probability density of the sine's value, per LSB."""
    return LSB / (np.pi * np.sqrt(amplitude ** 2 - (np.asarray(x) - centre) ** 2))


def added_power(sine, reference):
    """Error power in LSB squared that sine adds to reference, from their SINAD
    and the fundamental's power, (A / LSB)^2 / 2."""
    fundamental = (AMPLITUDE / LSB) ** 2 / 2
    return fundamental * (10 ** (-sine.sinad_db / 10) - 10 ** (-reference.sinad_db / 10))


# ENOB

def test_ideal_enob():
    # The closed form gives 4.843 bits. The textbook 6.02 N + 1.76 dB, less 0.5 dB,
    # gives 4.917 bits but assumes an error uniform over the LSB, and the peaks of
    # this sine sit 0.10 LSB past the outer transitions, where the error is near LSB/2.
    ideal = sine_enob(ideal_levels())
    assert ideal == pytest.approx(4.843, abs=0.001)
    sine = convert_sine(Parameters.ideal())
    assert sine.cycles == 205
    assert sine.frequency == pytest.approx(5.0049e6, rel=1e-4)
    assert sine.enob_bits == pytest.approx(ideal, abs=0.02)


def test_offset_pattern_enob():
    # Moving transition k by d adds LSB d^2 p(t_k) of error power for |d| under
    # LSB/2, with p the sine's density. Taps 1 and 31 are left alone, because the
    # density changes too fast there for the first-order sum.
    pattern = np.zeros(31)
    pattern[1:30] = 0.25 * np.where(np.arange(2, 31) % 2, 1, -1)
    expected = float(np.sum(sine_density(ideal_levels()) * pattern ** 2))
    moved = convert_sine(Parameters.ideal(offset_v=pattern * LSB))
    assert added_power(moved, convert_sine(Parameters.ideal())) == pytest.approx(expected, rel=0.1)
    assert moved.enob_bits == pytest.approx(sine_enob(ideal_levels() + pattern * LSB), abs=0.01)


def test_offset_sign():
    # A common offset of +0.3 LSB raises every trip point, so a small DC input
    # above tap 16 reads 15 where the ideal converter reads 16.
    held = np.full((1, 31), RAILS.tap(16) + 0.2 * LSB)
    assert encode(held > Parameters.ideal().trip_v)[0] == 16
    assert encode(held > Parameters.ideal(offset_v=0.3 * LSB).trip_v)[0] == 15


@pytest.mark.parametrize("sigma", [0.1, 0.2])
def test_noise_enob(sigma):
    # Noise of sigma on a comparator jitters its transition, adding
    # sigma^2 p(t_k) LSB^2. Interior taps only, as above. 16384 samples keep the
    # estimate within about 6 % (seeds 1 to 6); the tolerance is 15 %, and
    # doubling sigma quadruples the power.
    inner = np.zeros(31)
    inner[1:30] = 1
    expected = sigma ** 2 * float(np.sum(sine_density(ideal_levels()) * inner))
    noisy = convert_sine(Parameters.ideal(noise_v=sigma * LSB * inner), samples=16384)
    clean = convert_sine(Parameters.ideal(), samples=16384)
    assert added_power(noisy, clean) == pytest.approx(expected, rel=0.15)
    assert convert_sine(Parameters.ideal(noise_v=sigma * LSB * inner), noise=False).enob_bits == \
        convert_sine(Parameters.ideal()).enob_bits


def test_noise_is_seeded():
    parameters = Parameters.ideal(noise_v=0.2 * LSB)
    assert np.array_equal(convert_sine(parameters).codes, convert_sine(parameters).codes)
    assert not np.array_equal(convert_sine(parameters, seed=2).codes, convert_sine(parameters).codes)


def test_short_record_refused():
    with pytest.raises(ValueError):
        convert_sine(Parameters.ideal(), samples=2048)


# TRANSITION LEVELS

PERIOD = 10e-9
SLOPE = 0.25 * LSB / PERIOD


def linear_ramp(count=160):
    times = np.linspace(-20e-9, (count + 2) * PERIOD, 40001)
    source = RAILS.vrefn - 2 * LSB + SLOPE * times
    return times, source, np.arange(count) * PERIOD


def test_levels_exact():
    # On a ramp of slope s the hold trails its source by s lag, and the kick
    # leaves it s T f / (1 - f) further behind, so each level rises by both.
    offsets = 0.01 * np.sin(np.arange(1, 32))
    lags = np.linspace(2e-9, 4e-9, 31)
    kicks = np.linspace(0.0, 0.3, 31)
    parameters = Parameters.ideal(offset_v=offsets, lag_s=lags, kick_fraction=kicks)
    levels = comparator_levels(parameters, *linear_ramp())
    expected = ideal_levels() + offsets + SLOPE * lags + SLOPE * PERIOD * kicks / (1 - kicks)
    assert levels == pytest.approx(expected, abs=1e-9)
    assert transition_levels(levels) == pytest.approx(expected, abs=1e-9)

    # A swapped sign of the offset or of the lag misses by far more.
    assert np.min(np.abs(levels - (expected - 2 * offsets))[offsets != 0]) > 1e-4
    assert np.min(np.abs(levels - (expected - 2 * SLOPE * lags))) > 1e-4


def test_levels_through_bubbles():
    # Comparator 10 trips above comparator 11. Between the two the thermometer
    # has a bubble at 10, which the encoder reads as code 10, so the
    # transitions are the two levels in rising order.
    levels = ideal_levels()
    levels[9], levels[10] = RAILS.vrefn + 11.2 * LSB, RAILS.vrefn + 10.6 * LSB
    found = transition_levels(levels)
    assert found[9] == pytest.approx(RAILS.vrefn + 10.6 * LSB, abs=1e-12)
    assert found[10] == pytest.approx(RAILS.vrefn + 11.2 * LSB, abs=1e-12)
    assert np.delete(found, [9, 10]) == pytest.approx(np.delete(levels, [9, 10]), abs=1e-12)


def test_levels_outside_record():
    times, source, instants = linear_ramp()
    with pytest.raises(MeasureError):
        comparator_levels(Parameters.ideal(lag_s=1e-6), times, source, instants)
    with pytest.raises(MeasureError, match="trips 0 times"):
        comparator_levels(Parameters.ideal(), times, source, instants[:60])


# ENCODER

def bubble_table():
    rows = [line.split() for line in (CASES / "single_bubbles.txt").read_text().split("\n")
            if line and not line.startswith("#")]
    thermometer = np.array([[bit == "1" for bit in reversed(word)] for word, _ in rows])
    return thermometer, np.array([int(code) for _, code in rows])


def test_bubbles_match_rtl():
    thermometer, expected = bubble_table()
    assert len(expected) == 32 * 31
    assert np.array_equal(encode(thermometer), expected)


def test_bubble_table_from_rtl(tmp_path):
    # The table is the RTL's own output, so it is regenerated here in Icarus.
    # Without iverilog this test fails rather than passes.
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "single_bubbles_tb", "-o", str(binary),
                    str(ROOT / "rtl" / "pentac_encoder.sv"), str(CASES / "single_bubbles_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    lines = [line for line in output.split("\n") if re.fullmatch(r"#.*|[01]{31} \d+", line)]
    assert lines == (CASES / "single_bubbles.txt").read_text().strip().split("\n")


# PARAMETER FILES

def test_parameters_read():
    parameters = read_parameters(CASES / "parameters_tt.json")
    assert parameters.corner == "tt" and parameters.seed is None
    assert parameters.lag_s.shape == (31,)
    assert parameters.trip_v[12] == pytest.approx(parameters.tap_v[12] + parameters.offset_v[12])


@pytest.mark.parametrize("case, words", [
    ("parameters_absent.json", "No such file"),
    ("parameters_cut.json", "not JSON"),
    ("parameters_no_lag.json", "no lag_s"),
    ("parameters_short.json", "offset_v holds 30"),
    ("parameters_nan.json", "noise_v of tap 7"),
    ("parameters_text.json", "tap_v of tap 4"),
    ("parameters_kick_one.json", "kick_fraction"),
    ("parameters_no_source.json", "sources"),
])
def test_parameters_refused(case, words):
    with pytest.raises(ParameterError, match=words):
        read_parameters(CASES / case)


@pytest.fixture
def command(tmp_path, monkeypatch, capsys):
    """Run a model bench with tests/cases/fake_blocks.py for the block benches."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setenv("SIGNOFF_VDD", str(RAILS.vdd))
    monkeypatch.setenv("SIGNOFF_VREFP", str(RAILS.vrefp))
    monkeypatch.setenv("SIGNOFF_VREFN", str(RAILS.vrefn))

    def go(script, case, *options):
        monkeypatch.setenv("PARAMETERS_CASE", case)
        code = load(script).main(["--blocks", str(CASES / "fake_blocks.py"), *map(str, options)])
        out, err = capsys.readouterr()
        figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", out)}
        return code, figures, err

    go.folder = tmp_path
    return go


def test_model_enob_bench(command):
    code, figures, _ = command("model_enob", "parameters_tt.json")
    assert code == 0
    assert set(figures) == {"enob_bits", "sinad_db", "enob_noiseless_bits", "noise_estimate_mv"}
    assert 4.5 < figures["enob_bits"] <= figures["enob_noiseless_bits"] < 4.85
    assert figures["noise_estimate_mv"] == pytest.approx(0.8)


@pytest.mark.parametrize("case", ["fail", "parameters_cut.json", "parameters_short.json"])
def test_model_enob_bench_fails(command, case):
    code, figures, err = command("model_enob", case)
    assert code == 1
    assert figures == {}
    assert err.startswith("error: model_enob:")


@pytest.mark.parametrize("name, value, words", [
    ("SIGNOFF_CORNER", "ss_cold", "corner tt"),
    ("SIGNOFF_SEED", "3", "seed None"),
    ("SIGNOFF_VREFP", "1.5", "references"),
])
def test_model_enob_bench_other_run(command, monkeypatch, name, value, words):
    monkeypatch.setenv(name, value)
    code, _, err = command("model_enob", "parameters_tt.json")
    assert code == 1 and words in err


# AGREEMENT

@pytest.mark.parametrize("first, second", [(4, 20), (20, 4)])
def test_worst_level_error(first, second):
    model = ideal_levels()
    ramp = [(k, level) for k, level in enumerate(ideal_levels(), start=1)]
    ramp[first] = (first + 1, ramp[first][1] + 0.2 * LSB)
    ramp[second] = (second + 1, ramp[second][1] - 0.3 * LSB)
    assert worst_level_error(model, ramp, LSB) == (second + 1, pytest.approx(0.3))


def test_worst_level_error_missing():
    ramp = [(k, level) for k, level in enumerate(ideal_levels(), start=1) if k != 31]
    with pytest.raises(MeasureError, match=r"\[31\]"):
        worst_level_error(ideal_levels(), ramp, LSB)


@pytest.mark.parametrize("first, second", [(4, 20), (20, 4)])
def test_agreement_on_ramp(tmp_path, first, second):
    # Transistor transitions at k + 0.3 and k - 0.4 LSB fall in the brackets
    # (k + 0.125, k + 0.375) and (k - 0.625, k - 0.375), whose midpoints lie
    # 0.25 and 0.5 LSB from the ideal model. The record's CK edges are
    # interpolated on an uneven grid, which moves the brackets by under 1e-4 LSB.
    levels = ideal_levels()
    levels[first] += 0.3 * LSB
    levels[second] -= 0.4 * LSB
    record, _, _ = ramp_record(codes_for=lambda held: convert(held, levels))
    write_table(tmp_path / "ramp.txt", record)
    worst, error, mean = load("agreement").compare(Parameters.ideal(), tmp_path, RAILS, from_ns=300)
    assert worst == second + 1
    assert error == pytest.approx(0.5, abs=1e-3)
    assert mean == pytest.approx((0.5 - 0.25) / 31, abs=1e-3)


def test_agreement_no_ramp(tmp_path):
    with pytest.raises(MeasureError, match="ramp.txt"):
        load("agreement").compare(Parameters.ideal(), tmp_path, RAILS, from_ns=300)


def test_agreement_bench_fails_without_blocks(command):
    code, figures, err = command("agreement", "fail", "--from-ns", 300)
    assert code == 1 and figures == {}


def test_ramp_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    from pentac.command import command_deck
    deck = command_deck(ROOT / "bench" / "ramp.sp", tmp_path).split("\n")
    assert deck[0].startswith("Pentac 128-cycle ramp")
    assert deck[1:3] == [f'.include "{tmp_path}/header.spice"', f'.include "{tmp_path}/cells.spice"']
    text = "\n".join(deck)
    assert "$ROOT" not in text and "\nxcore.xclock " in text and ".probe i(xcore.xclock,9)" in text
    assert 'sim_args=["./pentac_encoder.vvp"]' in text
    assert (tmp_path / "pentac_encoder.vvp").resolve() == ROOT / "build" / "cosim" / "pentac_encoder.vvp"
