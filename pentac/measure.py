from dataclasses import dataclass

import numpy as np

from pentac.table import MeasureError

BITS = 5
CODES = 1 << BITS
OUTPUTS = ("d0", "d1", "d2", "d3", "d4")  # DOUT columns, LSB first


@dataclass(frozen=True)
class Rails:
    vdd: float
    vrefp: float
    vrefn: float

    def __post_init__(self):
        if not self.vdd > 0:
            raise MeasureError(f"vdd of {self.vdd} V")
        if not self.vrefp > self.vrefn:
            raise MeasureError(f"vrefp {self.vrefp} V is not above vrefn {self.vrefn} V")

    @property
    def lsb(self):
        return (self.vrefp - self.vrefn) / CODES

    @property
    def threshold(self):
        return self.vdd / 2

    def tap(self, k):
        return self.vrefn + k * self.lsb


# EDGES AND WINDOWS

def rising_edges(t, v, level):
    """Interpolated instants at which v rises through level (below means
    strictly under it, above means at or over it)."""
    below = v < level
    i = np.flatnonzero(below[:-1] & ~below[1:])
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def falling_edges(t, v, level):
    return rising_edges(t, -v, -level)


def window_mean(t, y, start, stop):
    """Trapezoidal average of y over [start, stop] on the raw time points,
    with both ends interpolated."""
    if not stop > start:
        raise MeasureError(f"empty window {start:.4g} s to {stop:.4g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"window {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns leaves the record "
            f"({t[0] * 1e9:.3f} ns to {t[-1] * 1e9:.3f} ns)"
        )
    first = np.searchsorted(t, start, side="right")
    last = np.searchsorted(t, stop, side="left")
    times = np.concatenate(([start], t[first:last], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[first:last], [np.interp(stop, t, y)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def sample_edges(edges, start, count):
    """Indices of the first count edges at or after start."""
    first = int(np.searchsorted(edges, start, side="left"))
    if first + count > len(edges):
        raise MeasureError(
            f"{len(edges) - first} clock edges after {start * 1e9:.3f} ns, {count} needed"
        )
    return np.arange(first, first + count)


# OUTPUT CODES

def read_codes(t, bits, edges, samples, latency, threshold):
    """Code of each sample edge, with bits[0] the LSB, each bit compared with
    threshold in the middle of the cycle between edges n+latency and
    n+latency+1."""
    samples = np.asarray(samples)
    if samples.size == 0:
        return np.zeros(0, dtype=int)
    last = samples[-1] + latency + 1
    if last >= len(edges):
        raise MeasureError(
            f"{last - len(edges) + 1} clock edges missing after the last sample "
            f"at {edges[samples[-1]] * 1e9:.3f} ns (latency {latency})"
        )

    # The clock is gated, so an output read across a stopped clock would
    # belong to another conversion. Refuse a read that spans a gap.
    period = float(np.median(np.diff(edges)))
    span = edges[samples + latency + 1] - edges[samples]
    stalled = np.flatnonzero(span > (latency + 1.5) * period)
    if stalled.size:
        where = edges[samples[stalled[0]]] * 1e9
        raise MeasureError(f"clock stops within {latency + 1} cycles of the sample at {where:.3f} ns")

    instants = (edges[samples + latency] + edges[samples + latency + 1]) / 2
    codes = np.zeros(samples.size, dtype=int)
    for weight, bit in enumerate(bits):
        codes += (np.interp(instants, t, bit) > threshold).astype(int) << weight
    return codes


# RAMP

def dnl_abs_max(codes, samples_per_lsb):
    """Worst |DNL| that the sample brackets allow over codes 1 to 30.

    A code holding n samples of a ramp that steps 1/s LSB a sample is
    (n - 1)/s to (n + 1)/s LSB wide, so the bound is |n/s - 1| + 1/s.
    """
    counts = np.bincount(np.asarray(codes), minlength=CODES)[:CODES]
    inner = counts[1:CODES - 1]
    worst = np.abs(inner / samples_per_lsb - 1) + 1 / samples_per_lsb
    return float(worst.max()), counts


def code_density_levels(codes, inputs):
    """Transition levels from a ramp: level k sits between the inputs that
    rank m_k and m_k + 1, where m_k samples read below code k. Returns
    (k, level) pairs for the levels that the ramp brackets."""
    codes = np.asarray(codes)
    ranked = np.sort(np.asarray(inputs, dtype=float))
    levels = []
    for k in range(1, CODES):
        below = int(np.count_nonzero(codes < k))
        if 0 < below < len(ranked):
            levels.append((k, (ranked[below - 1] + ranked[below]) / 2))
    return levels


def source_power(t, currents, voltages, start, stop):
    """Average power delivered by each source over [start, stop]. Currents
    are positive when delivered by the source."""
    return {name: voltages[name] * window_mean(t, currents[name], start, stop) for name in currents}


# POWER BY BLOCK

PARTS_TOLERANCE = 1e-3  # largest VDDA power that the blocks may leave unaccounted, as a fraction


def block_columns(taps):
    """Columns of the VDDA current into each block: clock generator, then each
    tap's comparator and SR latch."""
    return ["i_clkgen", *(f"i_{part}{k}" for k in range(1, taps + 1) for part in ("cmp", "sr"))]


@dataclass(frozen=True)
class BlockPower:
    ptail: float  # comparators of the PMOS tails, W
    ntail: float
    sr: float  # SR latches
    clkgen: float
    ladder: float  # VREFP and VREFN
    buffers: float  # VDDD, the thermometer buffers
    gap: float  # VDDA less its blocks
    comparators: dict  # tap: W
    latches: dict  # tap: W

    @property
    def parts(self):
        return self.ptail + self.ntail + self.sr + self.clkgen + self.ladder + self.buffers


def power_by_block(t, table, rails, ptail_taps, taps, start, stop):
    """Average power of each block over [start, stop] from the supply currents
    of the record (positive when delivered). Fails when the VDDA blocks leave
    more than PARTS_TOLERANCE of the VDDA power unaccounted."""
    def mean_power(name, volts):
        return volts * window_mean(t, table[name], start, stop)

    comparators = {k: mean_power(f"i_cmp{k}", rails.vdd) for k in range(1, taps + 1)}
    latches = {k: mean_power(f"i_sr{k}", rails.vdd) for k in range(1, taps + 1)}
    clkgen = mean_power("i_clkgen", rails.vdd)
    vdda = mean_power("i_vdda", rails.vdd)
    ptail = sum(comparators[k] for k in ptail_taps)
    ntail = sum(power for k, power in comparators.items() if k not in ptail_taps)
    sr = sum(latches.values())
    gap = vdda - (clkgen + ptail + ntail + sr)
    if not abs(gap) <= PARTS_TOLERANCE * abs(vdda):
        raise MeasureError(f"the VDDA blocks add up to {(vdda - gap) * 1e3:.4f} mW of {vdda * 1e3:.4f} mW")
    return BlockPower(ptail, ntail, sr, clkgen,
                      mean_power("i_vrefp", rails.vrefp) + mean_power("i_vrefn", rails.vrefn),
                      mean_power("i_vddd", rails.vdd), gap, comparators, latches)


# SINE

def ideal_codes(inputs, rails):
    raw = np.floor((np.asarray(inputs) - rails.vrefn) / rails.lsb)
    return np.clip(raw, 0, CODES - 1).astype(int)


def sine_code_error(codes, inputs, rails):
    """Largest |code - ideal| and the ideal codes."""
    ideal = ideal_codes(inputs, rails)
    return int(np.max(np.abs(np.asarray(codes) - ideal))), ideal


# WAKE-UP

@dataclass
class WakeEvent:
    enable: float  # instant EN rises, s
    final: float  # median code once settled
    t_wake: float  # s
    dead: bool  # final code outside its range


def wake(t, en, ck, bits, rails, latency, window, settle, final_min, final_max):
    """One WakeEvent for each rising crossing of en."""
    enables = rising_edges(t, en, rails.threshold)
    if enables.size == 0:
        raise MeasureError("en never rises")
    edges = rising_edges(t, ck, rails.threshold)

    events = []
    for enable in enables:
        samples = np.flatnonzero((edges >= enable) & (edges <= enable + window))
        if samples.size == 0:
            raise MeasureError(f"no clock edge within the window after en at {enable * 1e9:.3f} ns")
        codes = read_codes(t, bits, edges, samples, latency, rails.threshold)
        instants = edges[samples]

        settled = codes[instants >= enable + settle]
        if settled.size == 0:
            raise MeasureError(f"no sample between settling and the window end after {enable * 1e9:.3f} ns")
        final = float(np.median(settled))

        if not final_min <= final <= final_max:
            events.append(WakeEvent(enable, final, window, True))
            continue

        bad = np.flatnonzero(np.abs(codes - final) > 1)
        if bad.size == 0:
            t_wake = instants[0] - enable
        elif bad[-1] + 1 < instants.size:
            t_wake = instants[bad[-1] + 1] - enable
        else:
            t_wake = window
        events.append(WakeEvent(enable, final, float(t_wake), False))
    return events


def worst_wake(events):
    """The event with the longest wake-up (the earlier one on a tie)."""
    return max(events, key=lambda event: (event.t_wake, -event.enable))


# SLEEP

def sleep_currents(t, clk, currents, threshold, start, stop=None):
    """Average delivered current of each source and the window used: whole
    periods of clk from start to its last rising edge before stop, or start
    to stop where clk does not toggle. stop defaults to the end of the record."""
    stop = t[-1] if stop is None else stop
    if start >= t[-1] or stop <= start:
        raise MeasureError(f"no record between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns")
    if stop > t[-1]:
        raise MeasureError(f"record ends at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    edges = rising_edges(t, clk, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size >= 2:
        window = (edges[0], edges[-1])
    else:
        window = (max(start, t[0]), stop)
    return {name: window_mean(t, current, *window) for name, current in currents.items()}, window


# KICKBACK

def window_peak(t, y, start, stop):
    """The value of y of largest magnitude over [start, stop], ends interpolated."""
    if not stop > start or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns is empty or leaves the record")
    first = np.searchsorted(t, start, side="right")
    last = np.searchsorted(t, stop, side="left")
    values = np.concatenate(([np.interp(start, t, y)], y[first:last], [np.interp(stop, t, y)]))
    return float(values[np.argmax(np.abs(values))])


def signed_worst(values):
    """The value of largest magnitude, the earlier one on a tie."""
    values = list(values)
    return max(values, key=lambda value: (abs(value), -values.index(value)))


@dataclass(frozen=True)
class Kick:
    tap_peak: float  # LSB
    tap_mean: float
    vin_peak: float
    vin_mean: float
    hold: float  # nan where no hold nodes are given
    edges: int


def kickback(t, ck, vin, vsrc, taps, rails, window, band, holds=None, hold_offset=0.0):
    """Kick on VIN and on each tap over [edge, edge + window] at the clock edges
    where vsrc sits within band LSB of the nominal tap. The first edge of each
    level of the staircase is left out.

    The VIN kick is vin - vsrc. The tap kick is the tap's move from its own
    mean over the level, less the VIN kick, so a static ladder error does not
    count as kick. Peaks are the signed worst over every window, means the
    average over the windows. holds maps the tap number to the latch's two
    input nodes (VIN side, tap side); their difference at edge + hold_offset,
    against the tap's mean less vsrc, is the error of the held input.
    Returns a dict from the tap number to a Kick.
    """
    edges = rising_edges(t, ck, rails.threshold)
    if edges.size == 0:
        raise MeasureError("ck never rises")
    held = np.interp(edges, t, vsrc)

    # A level starts wherever vsrc moved since the previous edge.
    moved = np.abs(np.diff(held)) > 1e-3 * rails.lsb
    first_of_level = np.concatenate(([True], moved))

    vin_gap = vin - vsrc
    results = {}
    for k, tap in taps.items():
        chosen = edges[(np.abs(held - rails.tap(k)) < band * rails.lsb) & ~first_of_level]
        if chosen.size < 2:
            raise MeasureError(f"{chosen.size} clock edges with vsrc held at tap {k}, 2 needed")
        level = window_mean(t, tap, chosen[0], chosen[-1])
        tap_gap = tap - level - vin_gap
        spans = [(edge, edge + window) for edge in chosen]
        hold = float("nan")
        if holds is not None:
            vin_side, tap_side = holds[k]
            instants = chosen + hold_offset
            errors = (np.interp(instants, t, tap_side) - np.interp(instants, t, vin_side)
                      - (level - np.interp(instants, t, vsrc)))
            hold = signed_worst(errors) / rails.lsb
        results[k] = Kick(
            tap_peak=signed_worst(window_peak(t, tap_gap, *span) for span in spans) / rails.lsb,
            tap_mean=float(np.mean([window_mean(t, tap_gap, *span) for span in spans])) / rails.lsb,
            vin_peak=signed_worst(window_peak(t, vin_gap, *span) for span in spans) / rails.lsb,
            vin_mean=float(np.mean([window_mean(t, vin_gap, *span) for span in spans])) / rails.lsb,
            hold=hold,
            edges=int(chosen.size),
        )
    return results


# APERTURE

def aperture_delay(t, vsrc, hold, edges, offset, longest, steepness=0.5, unmatched=None):
    """Median delay d at which vsrc(edge - d) equals the held input at
    edge + offset, over the edges where vsrc is steep (at least steepness
    times its steepest slope over the record) and so the delay is well
    defined. longest bounds the search. A held input that matches no source
    value in that time fails, unless unmatched is a list, which then
    collects the instants of such samples and leaves them out."""
    slope = np.abs(np.gradient(vsrc, t))
    at_edges = np.interp(edges, t, slope)
    steep = edges[(at_edges >= steepness * slope.max()) & (edges - longest >= t[0])]
    if steep.size == 0:
        raise MeasureError("no sample edge where the source is steep")
    delays = []
    lags = np.linspace(0.0, longest, 2001)
    for edge in steep:
        target = np.interp(edge + offset, t, hold)
        gap = np.interp(edge - lags, t, vsrc) - target
        crossing = np.flatnonzero(np.sign(gap[:-1]) != np.sign(gap[1:]))
        if crossing.size == 0:
            if unmatched is None:
                raise MeasureError(f"the held input at {edge * 1e9:.3f} ns matches no source value "
                                   f"in the {longest * 1e9:g} ns before")
            unmatched.append(edge)
            continue
        i = crossing[0]
        delays.append(lags[i] + gap[i] * (lags[i + 1] - lags[i]) / (gap[i] - gap[i + 1]))
    if not delays:
        raise MeasureError(f"no held input matches a source value in the {longest * 1e9:g} ns before it")
    return float(np.median(delays))


def tap_delays(t, vsrc, holds, edges, rails, offset, longest, band):
    """Aperture delay of each comparator, from the samples at which vsrc lies
    within band LSB of its tap and is at least half as steep as at its
    steepest. holds maps the tap number to its VIN-side held input, its
    tap-side held input and its tap. The comparator sees VIN-side less
    tap-side, so the input it holds is that difference plus the tap, and what
    the opening switches put on both holds alike drops out.

    Returns the delays of the taps that have such samples (taps at the peaks
    of a sine have none) and the taps left out because no held input of
    theirs matched the source within longest. If that leaves no tap, it fails."""
    delays, missed = {}, []
    held = np.interp(edges, t, vsrc)
    for k, (vin_side, tap_side, tap) in holds.items():
        hold = vin_side - tap_side + tap
        near = edges[np.abs(held - rails.tap(k)) < band * rails.lsb]
        if near.size == 0:
            continue
        unmatched = []
        try:
            delays[k] = aperture_delay(t, vsrc, hold, near, offset, longest, 0.5, unmatched)
        except MeasureError as error:
            if "steep" in str(error):
                continue
            missed.append(k)
    if not delays:
        raise MeasureError(f"no tap has a held input that matches the source (left out: {missed})")
    return delays, missed
