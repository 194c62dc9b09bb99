import numpy as np
import pytest

from pentac.measure import (
    code_density_levels,
    dnl_abs_max,
    falling_edges,
    aperture_delay,
    kickback,
    read_codes,
    rising_edges,
    sample_edges,
    sine_code_error,
    sleep_currents,
    source_power,
    wake,
    window_mean,
    worst_wake,
)
from pentac.table import MeasureError
from synthetic import (
    BITS,
    HIGH,
    LSB,
    PERIOD,
    RAILS,
    SETTLING,
    STAIRCASE,
    WAKE_LEAD,
    code_bits,
    convert,
    grid,
    ideal_levels,
    kick_record,
    pulse_train,
    ramp_record,
    sleep_record,
    wake_record,
)

# EDGES AND WINDOWS


def test_edges_are_interpolated():
    t = grid(200e-9)
    ck = pulse_train(t, 20e-9, 10)
    assert rising_edges(t, ck, 0.9) == pytest.approx(20e-9 + np.arange(10) * PERIOD, abs=1e-15)
    assert falling_edges(t, ck, 0.9) == pytest.approx(20e-9 + HIGH + np.arange(10) * PERIOD, abs=1e-15)


def test_window_mean_of_a_ramp():
    t = grid(100e-9)
    assert window_mean(t, t * 1e9, 10e-9, 30e-9) == pytest.approx(20, rel=1e-9)
    with pytest.raises(MeasureError, match="leaves the record"):
        window_mean(t, t, 90e-9, 110e-9)


def test_sample_edges_start_at_or_after():
    edges = np.arange(10) * 1e-9
    assert list(sample_edges(edges, 3e-9, 4)) == [3, 4, 5, 6]
    assert list(sample_edges(edges, 3.1e-9, 4)) == [4, 5, 6, 7]
    with pytest.raises(MeasureError, match="4 needed"):
        sample_edges(edges, 7e-9, 4)


# OUTPUT CODES

CODES = np.array([(7 * n + 3) % 32 for n in range(24)])


def code_record(latency=2, extra=3):
    count = len(CODES) + latency + extra
    t = grid(20e-9 + (count + 1) * PERIOD)
    edges = 20e-9 + np.arange(count) * PERIOD
    ck = pulse_train(t, 20e-9, count)
    bits = code_bits(t, edges, CODES, latency)
    return t, ck, [bits[name] for name in BITS]


def test_codes_at_latency():
    t, ck, bits = code_record()
    edges = rising_edges(t, ck, 0.9)
    samples = np.arange(len(CODES))
    assert list(read_codes(t, bits, edges, samples, 2, 0.9)) == list(CODES)

    # The record tells these readings apart, so the check above is sharp.
    assert list(read_codes(t, bits, edges, samples, 1, 0.9)) != list(CODES)
    assert list(read_codes(t, bits, edges, samples, 3, 0.9)) != list(CODES)
    assert list(read_codes(t, bits[::-1], edges, samples, 2, 0.9)) != list(CODES)
    falling = falling_edges(t, ck, 0.9)
    assert list(read_codes(t, bits, falling, samples, 2, 0.9)) != list(CODES)


def test_codes_need_edges_after_the_last_sample():
    t, ck, bits = code_record(extra=0)
    edges = rising_edges(t, ck, 0.9)
    with pytest.raises(MeasureError, match="1 clock edges missing"):
        read_codes(t, bits, edges, np.arange(len(CODES)), 2, 0.9)


def test_codes_refuse_a_stopped_clock():
    t, ck, bits = code_record()
    edges = rising_edges(t, ck, 0.9)
    edges[len(CODES) + 2:] += 50 * PERIOD
    with pytest.raises(MeasureError, match="clock stops"):
        read_codes(t, bits, edges, np.arange(len(CODES)), 2, 0.9)


# RAMP


def ramp_codes(levels, phase):
    return convert(RAILS.vrefn + (phase + np.arange(128) / 4) * LSB, levels)


def test_ideal_converter_reads_a_quarter_lsb():
    codes = ramp_codes(ideal_levels(), 0.125)
    dnl, counts = dnl_abs_max(codes, 4)
    assert dnl == 0.25
    assert np.all(counts == 4)


@pytest.mark.parametrize("phase", np.arange(0, 1, 0.05))
def test_wide_code_fails_at_every_phase(phase):
    levels = ideal_levels()
    levels[14] = RAILS.vrefn + 14.65 * LSB  # code 15 spans 14.65 to 16.35 LSB, 1.7 LSB wide
    levels[15] = RAILS.vrefn + 16.35 * LSB
    dnl, counts = dnl_abs_max(ramp_codes(levels, phase), 4)
    assert counts[15] in (6, 7)
    assert dnl > 0.5


def test_missing_code_reads_one_and_a_quarter():
    levels = ideal_levels()
    levels[19] = levels[20]  # code 20 never appears
    dnl, counts = dnl_abs_max(ramp_codes(levels, 0.125), 4)
    assert counts[20] == 0
    assert dnl == 1.25


def test_end_codes_are_not_judged():
    codes = ramp_codes(ideal_levels(), 0.125)
    assert dnl_abs_max(np.concatenate([[0] * 4, codes, [31] * 4]), 4)[0] == 0.25
    codes[:6] = 0  # code 1 loses two samples to code 0
    assert dnl_abs_max(codes, 4)[0] == 0.75


def test_code_density_levels():
    inputs = RAILS.vrefn + (0.125 + np.arange(128) / 4) * LSB
    levels = ideal_levels()
    levels[9] += 0.5 * LSB
    found = dict(code_density_levels(convert(inputs, levels), inputs))
    assert sorted(found) == list(range(1, 32))
    assert (found[10] - RAILS.vrefn) / LSB == pytest.approx(10.5)
    assert (found[11] - RAILS.vrefn) / LSB == pytest.approx(11)


def test_power_over_whole_sample_periods():
    first = 300e-9
    stop = first + 128 * PERIOD

    def spike(t, at):
        return np.where((t > at) & (t < at + 5e-9), 50e-3, 0.0)

    currents = {
        "i_vdda": lambda t: 0.5e-3 + spike(t, first - 40e-9) + spike(t, stop + 2e-9),
        "i_vddd": lambda t: 0.1e-3 + 2e-3 * pulse_train(t, first - 5 * PERIOD, 140) / RAILS.vdd,
        "i_vrefp": lambda t: np.full_like(t, 0.7e-3),
        "i_vrefn": lambda t: np.full_like(t, -0.7e-3),
    }
    record, edges, _ = ramp_record(currents=currents)
    voltages = {"i_vdda": RAILS.vdd, "i_vddd": RAILS.vdd, "i_vrefp": RAILS.vrefp, "i_vrefn": RAILS.vrefn}
    power = source_power(record["time"], {name: record[name] for name in currents}, voltages, first, stop)
    assert power["i_vdda"] == pytest.approx(0.9e-3, rel=1e-6)
    assert power["i_vddd"] == pytest.approx(1.8 * (0.1e-3 + 2e-3 * HIGH / PERIOD), rel=1e-3)
    assert power["i_vrefp"] == pytest.approx(1.12e-3, rel=1e-6)
    assert power["i_vrefn"] == pytest.approx(-0.14e-3, rel=1e-6)


# SINE


def test_sine_code_error():
    inputs = 0.9 + 0.66 * np.sin(2 * np.pi * np.arange(64) * 3 / 64 + 0.1)
    codes = convert(inputs, ideal_levels())
    assert sine_code_error(codes, inputs, RAILS)[0] == 0
    codes[10] += 1
    assert sine_code_error(codes, inputs, RAILS)[0] == 1
    codes[40] -= 2
    assert sine_code_error(codes, inputs, RAILS)[0] == 2


def test_sine_ideal_codes_clip():
    inputs = np.array([0.1, 0.2, 0.2 + 1.5 * LSB, 1.6, 1.7])
    assert list(sine_code_error(np.array([0, 0, 1, 31, 31]), inputs, RAILS)[1]) == [0, 0, 1, 31, 31]


# WAKE-UP

def run_wake(events, **changes):
    settings = dict(latency=2, window=1000e-9, settle=500e-9, final_min=22, final_max=25)
    settings.update(changes)
    t, en, ck, bits = wake_record(events)
    return wake(t, en, ck, bits, RAILS, **settings)


def test_wake_after_last_bad_sample():
    (event,) = run_wake([(200e-9, SETTLING)])
    assert event.final == 24
    assert not event.dead
    assert event.t_wake == pytest.approx(WAKE_LEAD + 10 * PERIOD, abs=1e-13)


def test_wake_with_no_bad_sample():
    (event,) = run_wake([(200e-9, [24] * 100)])
    assert event.t_wake == pytest.approx(WAKE_LEAD, abs=1e-13)


def test_dead_converter_takes_the_window():
    (event,) = run_wake([(200e-9, [0] * 100)])
    assert event.dead
    assert event.final == 0
    assert event.t_wake == pytest.approx(1000e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_events(order):
    quick = [0] * 4 + [23] * 96  # wakes at sample 4
    slow = [0] * 14 + [24] * 86  # wakes at sample 14
    events = run_wake(list(zip([200e-9, 1600e-9], [quick, slow][::order])))
    assert sorted(round(event.t_wake * 1e9, 3) for event in events) == [43, 143]
    worst = worst_wake(events)
    assert worst.t_wake == pytest.approx(WAKE_LEAD + 14 * PERIOD, abs=1e-13)
    assert worst.final == 24


def test_wake_needs_en_and_edges():
    t, en, ck, bits = wake_record([(200e-9, [24] * 100)])
    with pytest.raises(MeasureError, match="en never rises"):
        wake(t, np.zeros_like(en), ck, bits, RAILS, 2, 1000e-9, 500e-9, 22, 25)
    t, en, ck, bits = wake_record([(200e-9, [24] * 100)], edges_after=101)
    with pytest.raises(MeasureError, match="clock edges missing"):
        wake(t, en, ck, bits, RAILS, 2, 1000e-9, 500e-9, 22, 25)


# SLEEP


def test_sleep_over_whole_clock_periods():
    t, clk, currents = sleep_record()
    average, window = sleep_currents(t, clk, currents, 0.9, 500e-9)
    assert window == pytest.approx((500e-9, 1990e-9), abs=1e-15)
    assert average["i_vdda"] == pytest.approx(2e-6, rel=1e-5)
    assert average["i_vddd"] == pytest.approx(0.3e-6, rel=1e-9)
    assert average["i_vrefn"] == pytest.approx(-0.2e-6, rel=1e-9)


def test_sleep_with_clock_held():
    t, clk, currents = sleep_record(toggling=False)
    average, window = sleep_currents(t, clk, currents, 0.9, 500e-9)
    assert window == (500e-9, t[-1])
    # Pulses 50 to 200, less the 0.025 ns of the first one's rise before the window.
    pulses = (151e-9 - 0.025e-9) * 10e-6
    assert average["i_vdda"] == pytest.approx(1e-6 + pulses / (t[-1] - 500e-9), rel=1e-5)


def test_sleep_window_stops_at_the_last_edge_before_stop():
    t, clk, currents = sleep_record()
    average, window = sleep_currents(t, clk, currents, 0.9, 500e-9, 1004e-9)
    assert window == pytest.approx((500e-9, 1000e-9), abs=1e-15)
    assert average["i_vdda"] == pytest.approx(2e-6, rel=1e-5)


def test_sleep_window_must_lie_in_the_record():
    t, clk, currents = sleep_record()
    with pytest.raises(MeasureError):
        sleep_currents(t, clk, currents, 0.9, 900e-9, 800e-9)
    with pytest.raises(MeasureError):
        sleep_currents(t, clk, currents, 0.9, 500e-9, 3000e-9)


# KICKBACK

def test_kickback_static_tap_error_is_no_kick():
    t, ck, vin, vsrc, taps, _ = kick_record({1: 0.31, 12: -0.02, 13: 0.07, 31: 0.12})
    found = kickback(t, ck, vin, vsrc, taps, RAILS, 0.3e-9, 0.25)
    for k, vin_kick in ((1, 0.01), (13, 0.05), (31, 0.02)):
        assert found[k].vin_peak == pytest.approx(vin_kick, abs=1e-6)
        assert found[k].vin_mean == pytest.approx(vin_kick, abs=1e-6)
        assert found[k].tap_peak == pytest.approx(-vin_kick, abs=1e-6)
        assert found[k].edges == 3
    assert found[12].vin_peak == pytest.approx(-0.03, abs=1e-6)
    assert found[12].edges == 6  # half the edges at 12.1 LSB
    assert np.isnan(found[12].hold)


@pytest.mark.parametrize("first, second", [(0.2, -0.3), (0.3, -0.2), (-0.3, 0.2)])
def test_kickback_tap_peak_and_mean(first, second):
    # The spikes on the two levels near tap 12 differ in sign and size, in both orders.
    t, ck, vin, vsrc, taps, _ = kick_record({1: 0, 12: 0, 13: 0, 31: 0}, tap_spikes={12.0: first, 12.1: second})
    found = kickback(t, ck, vin, vsrc, taps, RAILS, 0.3e-9, 0.25)
    worst = first if abs(first) > abs(second) else second
    assert found[12].tap_peak == pytest.approx(worst + 0.03, rel=0.03)
    # Each trapezoid holds 0.15 ns of its height in a 0.3 ns window.
    assert found[12].tap_mean == pytest.approx((first + second) / 4 + 0.03, abs=0.01)
    assert found[13].tap_peak == pytest.approx(-0.05, abs=1e-3)


def test_kickback_window_start():
    # A spike that starts rising 50 ps after the edge is missed by a window that ends at 40 ps.
    t, ck, vin, vsrc, taps, _ = kick_record({1: 0, 12: 0, 13: 0, 31: 0}, tap_spikes={31.0: 0.4})
    assert kickback(t, ck, vin, vsrc, taps, RAILS, 0.3e-9, 0.25)[31].tap_peak == pytest.approx(0.38, abs=0.02)
    assert kickback(t, ck, vin, vsrc, taps, RAILS, 0.04e-9, 0.25)[31].tap_peak == pytest.approx(-0.026, abs=0.005)


@pytest.mark.parametrize("errors", [{1: 0.04, 12: -0.12, 13: 0.0, 31: 0.09}, {1: -0.12, 12: 0.04, 13: 0.09, 31: 0.0}])
def test_kickback_hold_error(errors):
    t, ck, vin, vsrc, taps, holds = kick_record({1: 0.2, 12: 0, 13: -0.1, 31: 0}, hold_errors=errors)
    found = kickback(t, ck, vin, vsrc, taps, RAILS, 0.3e-9, 0.25, holds=holds, hold_offset=-0.05e-9)
    for k, error in errors.items():
        assert found[k].hold == pytest.approx(error, abs=1e-6)


def test_kickback_needs_every_tap():
    t, ck, vin, vsrc, taps, _ = kick_record({1: 0, 12: 0, 13: 0, 31: 0}, STAIRCASE[:-2])
    with pytest.raises(MeasureError, match="tap 31"):
        kickback(t, ck, vin, vsrc, taps, RAILS, 0.3e-9, 0.25)


# APERTURE

def test_aperture_delay_of_a_delayed_hold():
    t = np.arange(0, 800e-9, 20e-12)
    source = lambda x: 0.9 + 0.66 * np.sin(2 * np.pi * 4.6875e6 * x + 0.1)
    edges = 100e-9 + np.arange(64) * 10e-9
    for delay in (0.7e-9, 1.9e-9):
        found = aperture_delay(t, source(t), source(t - delay), edges, -0.05e-9, 5e-9)
        assert found == pytest.approx(delay + 0.05e-9, abs=5e-12)


def test_aperture_delay_beyond_the_search_fails():
    t = np.arange(0, 800e-9, 20e-12)
    source = lambda x: 0.9 + 0.66 * np.sin(2 * np.pi * 4.6875e6 * x)
    edges = 100e-9 + np.arange(64) * 10e-9
    with pytest.raises(MeasureError, match="matches no source value"):
        aperture_delay(t, source(t), source(t - 8e-9), edges, 0.0, 5e-9)
