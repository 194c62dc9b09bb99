import numpy as np

from pentac.measure import Rails, block_columns

RAILS = Rails(vdd=1.8, vrefp=1.6, vrefn=0.2)
LSB = RAILS.lsb
PERIOD = 10e-9
HIGH = 7e-9  # an unequal duty cycle, so that reading on falling edges gives other codes
RISE = 200e-12  # wider than two grid steps, so that crossings interpolate exactly
DELAY = 1e-9  # DOUT changes this long after its clock edge
BITS = ("d0", "d1", "d2", "d3", "d4")
TAPS = 31


def grid(stop, step=50e-12, spread=0.3, seed=1):
    """Time points spaced unevenly, as ngspice writes them."""
    t = np.arange(0.0, stop, step)
    jitter = np.random.default_rng(seed).uniform(-spread, spread, t.size) * step
    jitter[0] = 0
    return np.sort(t + jitter)


def pulse_train(t, first, count, period=PERIOD, high=HIGH, rise=RISE, vdd=RAILS.vdd):
    """Pulses crossing vdd/2 upwards at first + k*period and downwards high later."""
    k = np.floor((t - first + rise / 2) / period)
    local = t - (first + k * period)
    level = np.clip(np.minimum(local / rise + 0.5, (high - local) / rise + 0.5), 0, 1)
    level[(k < 0) | (k >= count)] = 0
    return vdd * level


def code_bits(t, edges, codes, latency=2, delay=DELAY, vdd=RAILS.vdd):
    """DOUT bits showing codes[n] from edge n+latency to edge n+latency+1, plus delay."""
    starts = edges[latency:latency + len(codes)] + delay
    index = np.searchsorted(starts, t, side="right") - 1
    shown = np.where(index >= 0, np.asarray(codes)[np.clip(index, 0, None)], 0)
    return {name: vdd * ((shown >> b) & 1).astype(float) for b, name in enumerate(BITS)}


def convert(inputs, levels):
    """Codes of a converter whose transition k (1 to 31) lies at levels[k-1] volts."""
    return np.searchsorted(np.asarray(levels), np.asarray(inputs), side="right")


def ideal_levels():
    return RAILS.vrefn + np.arange(1, 32) * LSB


def ramp_record(codes_for=None, phase=0.125, samples=128, first=300e-9, latency=2, currents=None, blocks=None):
    """A ramp bench record: vsrc steps 1/4 LSB a cycle from vrefn + phase LSB."""
    count = samples + latency + 3
    t = grid(first + (count + 1) * PERIOD, step=100e-12)
    edges = first + np.arange(count) * PERIOD
    slope = LSB / 4 / PERIOD
    vsrc = RAILS.vrefn + phase * LSB + (t - first) * slope
    held = RAILS.vrefn + (phase + np.arange(count) / 4) * LSB
    codes = (codes_for or (lambda v: convert(v, ideal_levels())))(held)
    record = {"time": t, "vin": vsrc.copy(), "vsrc": vsrc, "ck": pulse_train(t, first, count),
              "en": np.full_like(t, RAILS.vdd)}
    record |= code_bits(t, edges, codes, latency)
    for name in ("i_vdda", "i_vddd", "i_vrefp", "i_vrefn"):
        record[name] = np.zeros_like(t) if currents is None else currents[name](t)
    # Unless blocks are given, the clock generator takes all of VDDA.
    for name in block_columns(TAPS):
        record[name] = np.zeros_like(t)
    record["i_clkgen"] = record["i_vdda"].copy()
    for name, current in (blocks or {}).items():
        record[name] = current(t)
    return record, edges, codes[:samples]


def write_table(path, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(f"{name:<14}" for name in names) + "\n")
        np.savetxt(stream, data, fmt="% .7e")


# WAKE-UP

WAKE_LEAD = 3e-9  # first CK edge after EN


def wake_record(events, edges_after=103):
    """events: (t_en, codes of the samples from t_en on)."""
    stop = max(enable for enable, _ in events) + (edges_after + 10) * PERIOD
    t = grid(stop)
    en = np.zeros_like(t)
    ck = np.zeros_like(t)
    edges, codes = [], []
    for enable, event_codes in events:
        assert len(event_codes) <= edges_after
        event_codes = list(event_codes) + [event_codes[-1]] * (edges_after - len(event_codes))
        en += pulse_train(t, enable, 1, period=1, high=(edges_after + 2) * PERIOD)
        ck += pulse_train(t, enable + WAKE_LEAD, edges_after)
        edges.extend(enable + WAKE_LEAD + np.arange(edges_after) * PERIOD)
        codes.extend(event_codes)
    bits = code_bits(t, np.array(edges), np.array(codes))
    return t, en, ck, [bits[name] for name in BITS]


SETTLING = [0] * 5 + [10, 30, 24, 24, 22] + [24, 23, 24, 25] * 22 + [24, 24]  # last bad sample is number 9


# SLEEP

SLEEP_EN_FALL = 50e-9

def sleep_record(toggling=True):
    t = grid(2004e-9, spread=0)
    clk = pulse_train(t, 0.0, 200, high=5e-9) if toggling else np.full_like(t, RAILS.vdd)
    early = np.where((t > 100e-9) & (t < 110e-9), 1e-3, 0.0)
    pulses = 10e-6 * pulse_train(t, 0.0, 201, high=1e-9) / RAILS.vdd
    currents = {
        "i_vdda": 1e-6 + pulses + early,
        "i_vddd": np.full_like(t, 0.3e-6),
        "i_vrefp": np.full_like(t, 0.5e-6),
        "i_vrefn": np.full_like(t, -0.2e-6),
        "i_clkgen": 0.4e-6 + 0.1 * pulses,
    }
    return t, clk, currents


def sleep_enable(t):
    """EN falling at SLEEP_EN_FALL."""
    return RAILS.vdd * np.clip((SLEEP_EN_FALL - t) / RISE + 0.5, 0, 1)


# KICKBACK

FIRST_EDGE = 20e-9
# Staircase positions in LSB above vrefn, four clock edges each.
STAIRCASE = [0.0, 1.0, 5.0, 12.0, 12.1, 13.0, 31.0, 20.0]
VIN_KICK = {1.0: 0.01, 12.0: -0.03, 12.1: -0.03, 13.0: 0.05, 31.0: 0.02}  # vin - vsrc, LSB


def trapezoid(t, starts, top, ramp=50e-12, width=100e-12):
    """Sum of trapezoids of height top, flat from each start for width, with
    linear ramps of ramp on both sides."""
    out = np.zeros_like(t)
    for start in starts:
        rise = np.clip((t - start + ramp) / ramp, 0, 1)
        fall = np.clip((start + width + ramp - t) / ramp, 0, 1)
        out += top * np.minimum(rise, fall)
    return out


def kick_record(tap_errors, staircase=STAIRCASE, tap_spikes=None, hold_errors=None):
    """tap_errors: tap number to its static error in LSB. tap_spikes: staircase
    position to the height in LSB of a short kick on the tap at that position,
    flat from 100 to 200 ps after each edge. hold_errors: tap number to the error of the
    held input in LSB, tap side minus VIN side."""
    count = 4 * len(staircase)
    t = grid(FIRST_EDGE + (count + 1) * PERIOD, step=10e-12, spread=0.2)
    ck = pulse_train(t, FIRST_EDGE, count)
    edges = FIRST_EDGE + np.arange(count) * PERIOD

    # Levels switch half a cycle before the first edge of each level.
    change = FIRST_EDGE + (4 * np.arange(1, len(staircase)) - 0.5) * PERIOD
    level = np.searchsorted(change, t, side="right")
    position = np.asarray(staircase)[level]
    vsrc = RAILS.vrefn + position * LSB

    # A kick plateau over each edge's window, and a 1 LSB upset at the first edge of a level.
    edge = np.clip(np.round((t - FIRST_EDGE) / PERIOD), 0, count - 1).astype(int)
    kick = np.array([VIN_KICK.get(p, 0.0) for p in staircase])[edge // 4] + np.where(edge % 4 == 0, 1.0, 0.0)
    plateau = pulse_train(t, FIRST_EDGE - 0.2e-9, count, high=0.9e-9) / RAILS.vdd
    vin = vsrc + kick * plateau * LSB

    taps = {}
    for k, error in tap_errors.items():
        taps[k] = np.full_like(t, RAILS.tap(k) + error * LSB)
        for where, height in (tap_spikes or {}).items():
            if abs(where - k) < 0.25:
                starts = [e + 100e-12 for n, e in enumerate(edges) if staircase[n // 4] == where]
                taps[k] += trapezoid(t, starts, height * LSB)
    holds = {k: (vsrc - (hold_errors or {}).get(k, 0.0) * LSB, taps[k].copy()) for k in tap_errors}
    return t, ck, vin, vsrc, taps, holds
