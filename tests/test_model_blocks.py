import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import model_blocks  # noqa: E402
from model_blocks import BlockError, crossings, level_error, memory_fraction, read_columns  # noqa: E402


def test_crossings_rising_and_falling():
    t = np.linspace(0, 38e-9, 3801)
    clock = np.where((t % 10e-9) < 5e-9, 0.0, 1.8)
    rising = crossings(t, clock, 0.9, rising=True)
    falling = crossings(t, clock, 0.9, rising=False)
    assert rising == pytest.approx([5e-9, 15e-9, 25e-9, 35e-9], abs=1e-11)
    assert falling == pytest.approx([10e-9, 20e-9, 30e-9], abs=1e-11)


def test_crossing_interpolated():
    t = np.array([0, 1, 2, 3.0])
    assert crossings(t, np.array([0, 0.5, 1.5, 2]), 1.0, rising=True) == pytest.approx([1.5])


def ramp_samples(slope, lag, pedestal, start=0.1, period=10e-9, count=20):
    instants = 20e-9 + period * np.arange(count)
    source = start + slope * instants
    held = start + slope * (instants - lag) + pedestal(start + slope * (instants - lag))
    return source, held


def test_lag_from_two_slopes_drops_the_pedestal():
    lag, slope, level = 3.9e-9, 13.1e6, 0.7253
    def pedestal(v):
        return 0.01 + 0.012 * (v - 0.7)
    slow, _ = level_error(*ramp_samples(slope, lag, pedestal), level)
    fast, _ = level_error(*ramp_samples(2 * slope, lag, pedestal), level)
    assert (fast - slow) / slope == pytest.approx(lag, rel=0.02)
    # One slope alone carries the pedestal
    assert slow / slope != pytest.approx(lag, rel=0.1)


def test_level_error_extrapolates_one_spacing_and_says_so():
    source, held = ramp_samples(13.1e6, 4e-9, lambda v: 0 * v)
    value, outside = level_error(source, held, held[-1] + 0.5 * (held[-1] - held[-2]))
    assert outside and value == pytest.approx(13.1e6 * 4e-9)
    value, outside = level_error(source, held, 0.5 * (held[3] + held[4]))
    assert not outside
    with pytest.raises(BlockError):
        level_error(source, held, held[-1] + 3 * (held[-1] - held[-2]))


def test_level_error_fails_on_a_held_input_that_does_not_rise():
    source, held = ramp_samples(13.1e6, 4e-9, lambda v: 0 * v)
    held[5] = held[4]
    with pytest.raises(BlockError):
        level_error(source, held, held[8])


def test_memory_fraction_known_answer():
    x, step, fraction = 0.747, 0.175, 0.08
    held = np.array([x, x + step, x + fraction * step, x - step, x - fraction * step])
    assert memory_fraction(held) == pytest.approx(fraction)
    # Swapping the over and under samples flips the sign, which the check refuses
    with pytest.raises(BlockError):
        memory_fraction(np.array([x, x - step, x + 0.9 * step, x + step, x - 0.9 * step]))


def test_read_columns_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(BlockError):
        read_columns(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vsrc ck\n0 1\n1 2 3\n")
    with pytest.raises(BlockError):
        read_columns(garbled)
    good = tmp_path / "good.txt"
    good.write_text("time vsrc\n" + "".join(f"{i} {2 * i}\n" for i in range(12)))
    assert read_columns(good)["vsrc"][3] == 6


def test_comparator_lines_follow_the_core():
    core = (Path(model_blocks.ROOT) / "spice" / "pentac_core.spice").read_text().split("\n")
    for k in (1, 5, 12, 13, 31):
        line = next(text for text in core if text.startswith(f"XCMP{k} "))
        ours = model_blocks.comparator(k, "VIN", f"TAP{k}", "CKB" if k <= 12 else "CK", "SMP", "SMPB",
                                       f"Q{k}", f"QB{k}").replace("vdda 0", "VDDA VSSA")
        assert ours == line


def trip_log(rows):
    return "\n".join(["Circuit: trip points", *(f"trip {k} {trip} {low} {high} {apart}" for k, trip, low, high, apart in rows),
                      "t_ck = 2.17e-09"])


def test_trip_points_read_per_tap():
    rows = [(k, (k - 16) * 1e-4, 1, 1, 1) for k in range(31, 0, -1)]
    offsets = model_blocks.trip_points(trip_log(rows))
    assert offsets[0] == pytest.approx(-15e-4) and offsets[30] == pytest.approx(15e-4)
    assert offsets == sorted(offsets)


@pytest.mark.parametrize("change, words", [
    (lambda rows: rows[:-1], "no result for tap 31"),
    (lambda rows: [(k, v, 1, 0 if k == 7 else 1, a) for k, v, _, _, a in rows], "tap 7 toggled nowhere"),
    (lambda rows: [(k, v, 0 if k == 8 else 1, h, a) for k, v, _, h, a in rows], "tap 8 toggled nowhere"),
    (lambda rows: [(k, v, lo, h, 0 if k == 13 else 1) for k, v, lo, h, _ in rows], "tap 13 left Q and QB together"),
])
def test_trip_points_refused(change, words):
    rows = [(k, 0.001, 1, 1, 1) for k in range(1, 32)]
    with pytest.raises(BlockError, match=words):
        model_blocks.trip_points(trip_log(change(rows)))


def test_trip_points_garbled():
    with pytest.raises((BlockError, ValueError)):
        model_blocks.trip_points("trip 3 0.001x 1 1 1\n")


def square(line):
    fields = dict(word.split("=") for word in line.split() if "=" in word)
    assert fields["w"] == fields["l"]
    return float(fields["w"])


def test_clock_wires_by_tail_count():
    # CK spans the 19 NMOS tails and CKB the 12 PMOS tails: 20 fF root, 3 fF of wire and
    # 9 fF of parked gate a tail, 2 fF/um2 of MIM; sides to three figures.
    with_tails = dict(line.split(None, 1) for line in model_blocks.clock_wires().splitlines())
    bare = dict(line.split(None, 1) for line in model_blocks.clock_wires(tails=False).splitlines())
    assert square(with_tails["XCWCK"]) == pytest.approx((248 / 2) ** 0.5, rel=0.005)
    assert square(with_tails["XCWCKB"]) == pytest.approx((164 / 2) ** 0.5, rel=0.005)
    assert square(bare["XCWCK"]) == pytest.approx((77 / 2) ** 0.5, rel=0.005)
    assert square(bare["XCWCKB"]) == pytest.approx((56 / 2) ** 0.5, rel=0.005)
    assert square(with_tails["XCWSMP"]) == square(bare["XCWSMP"]) == square(with_tails["XCWSMPB"])


def test_clock_generator_edge_and_start():
    class Setting:
        vdd = 1.62
    lines = model_blocks.clock_generator(Setting, "0.1n").splitlines()
    assert lines[0] == "VCLK clk_src 0 pulse(0 {vdd} 0.1n 100p 100p 4.9n 10n)"
    assert lines[-1] == ".nodeset v(xclock.enabled)=1.62"
    assert any(line.startswith("XCLOCK clk en ck ckb ckd ena smp smpb vdda 0 pentac_clkgen") for line in lines)
