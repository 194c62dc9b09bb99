#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spice"))
sys.path.insert(0, str(ROOT))

import gen_core  # noqa: E402
import sizes  # noqa: E402
from pentac.command import Ngspice  # noqa: E402
from pentac.table import MeasureError  # noqa: E402

TAPS = gen_core.TAPS
BENCH = ROOT / "bench"


class BlockError(Exception):
    pass


# SETTING

class Setting:
    def __init__(self, out):
        self.out = out
        self.corner = os.environ["SIGNOFF_CORNER"]
        seed = os.environ.get("SIGNOFF_SEED", "")
        self.seed = int(seed) if seed else None
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vrefp = float(os.environ["SIGNOFF_VREFP"])
        self.vrefn = float(os.environ["SIGNOFF_VREFN"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.lsb = (self.vrefp - self.vrefn) / 32
        self.seconds = {}
        self.extrapolated = set()

    def tap(self, k):
        return self.vrefn + k * self.lsb


def comparator(k, vin, tap, clock, smp, smpb, q, qb):
    """Instance line of the core's comparator at tap k, with the core's sizes."""
    c = sizes.comparator(k)
    return f"XCMP{k} {vin} {tap} {clock} {smp} {smpb} {q} {qb} vdda 0 {c.cell} {c.params()}"


def ptail(k):
    return k <= gen_core.PTAIL_TAPS


def mim_side(femto):
    """Side (um) of a kit MIM square of the given capacitance, as gen_core's wire estimates."""
    return f"{(femto / 2) ** 0.5:.3g}"


# RUNNING NGSPICE

ERRORS = re.compile(r"error|abort|too small|singular|no convergence|failed", re.IGNORECASE)


def fill(setting, template, name, **fields):
    text = (BENCH / template).read_text()
    fields = {"HEADER": f".include {setting.header}", "NETLIST": f".include {setting.netlist}", **fields}
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BlockError(f"{template}: fields left unfilled: {left}")
    deck = setting.out / f"{name}.sp"
    deck.write_text(text)
    return deck


class Run:
    """One ngspice run of a filled deck in the output folder, started at once. log() waits
    for it and fails on an error line or a non-zero exit; stop() ends it if it still runs."""

    def __init__(self, setting, deck):
        self.setting, self.deck, self.start = setting, deck, time.monotonic()
        self.spice = Ngspice(deck.read_text(), setting.out, deck.stem)

    def log(self):
        try:
            text = self.spice.result()
        except MeasureError as error:
            raise BlockError(str(error)) from error
        finally:
            self.setting.seconds[self.deck.stem] = time.monotonic() - self.start
        bad = [line for line in text.splitlines() if ERRORS.search(line)]
        if bad:
            raise BlockError(f"{self.deck.name}: {bad[:5]}")
        return text

    def stop(self):
        self.spice.stop()


def run(setting, deck):
    return Run(setting, deck).log()


def rows(log, word, width):
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == width + 2 and fields[0] == word:
            found[int(fields[1])] = [float(value) for value in fields[2:]]
    return found


# TRIP POINTS

SEARCH_V = 0.0256        # either side of the tap, over 5 sigma of the worst pair
SEARCH_STEPS = 8         # 0.2 mV left
TRIP_MAX_STEP_PS = 40    # against 5 ps in make step-check: up to 0.61 mV, on the pending list
TRIP_RELTOL = 1e-3       # ngspice's default


def trip_deck(setting, max_step_ps=TRIP_MAX_STEP_PS, steps=SEARCH_STEPS, reltol=TRIP_RELTOL):
    lines = []
    for k in range(1, TAPS + 1):
        lines += [
            f"* tap {k}",
            f"VIN{k} vins{k} 0 {setting.tap(k):.6f}",
            f"RIN{k} vins{k} vin{k} 100",
            f"VTAP{k} taps{k} 0 {setting.tap(k):.6f}",
            f"XRTAP{k} taps{k} tap{k} 0 sky130_fd_pr__res_high_po w=1.41 l=1",
            f"XCTAP{k} tap{k} 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6",
            comparator(k, f"vin{k}", f"tap{k}", "ckb" if ptail(k) else "ck", "smp", "smpb", f"q{k}", f"qb{k}"),
            f"XBQ{k} q{k} 0 0 vdda vdda qbuf{k} sky130_fd_sc_hd__buf_2",
            f"XBQB{k} qb{k} 0 0 vdda vdda qbbuf{k} sky130_fd_sc_hd__buf_2",
        ]
    taps = range(1, TAPS + 1)
    return fill(setting, "model_trip.sp", "trip",
                CLOCK=clock_generator(setting, "0.1n"), CLOCKWIRES=clock_wires(tails=False),
                COMPARATORS="\n".join(lines),
                SAVES=" ".join(f"q{k} qb{k}" for k in taps),
                TAPS=" ".join(str(k) for k in taps),
                TAPVOLTS=" ".join(f"{setting.tap(k):.6f}" for k in taps),
                STEPS=steps, SEARCH_MV=f"{SEARCH_V * 1e3:g}", MAX_STEP=f"{max_step_ps:g}p", RELTOL=f"{reltol:g}",
                LOWS=" ".join(f"{-SEARCH_V:g}" for _ in taps),
                HIGHS=" ".join(f"{SEARCH_V:g}" for _ in taps),
                ZEROS=" ".join("0" for _ in taps),
                ONES=" ".join("1" for _ in taps))


def trip_points(log):
    found = rows(log, "trip", 4)
    offsets = []
    for k in range(1, TAPS + 1):
        if k not in found:
            raise BlockError(f"trip: no result for tap {k}")
        trip, seen_low, seen_high, apart = found[k]
        if not (seen_low and seen_high):
            raise BlockError(f"trip: tap {k} toggled nowhere within +-{SEARCH_V * 1e3:g} mV of its tap")
        if not apart:
            raise BlockError(f"trip: tap {k} left Q and QB together in a run")
        offsets.append(trip)
    return offsets


# LADDER TAPS AND LAG

TAIL_GATE_FF = 9         # estimated gate load of one parked tail on CK or CKB
# The parked latches hold Q and QB still, so each output's buffer is its input capacitance
# (buf_2 pin A, 1.7 fF in the kit's tt Liberty) in the wire estimate: a third less
# simulation time, and nothing that moves.
BUFFER_INPUT_FF = 1.7
# The slopes of 3 and 6 LSB a cycle bracket the steepest slope of the 5 MHz sine at
# -0.5 dBFS (4.7 LSB a cycle). The lag grows with the slope, because every hold restarts
# from its last held level each cycle, so steeper ramps give a longer lag (up to 1.9 ns
# more at taps 10 to 12 with 4 and 8 LSB a cycle at ss_cold).
RAMP_LSB_PER_CYCLE = 3
RAMP_DELAY = 7e-9        # as in model_front.sp
HISTORY = 8e-9           # ramp a sample needs behind it


def read_columns(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path.name}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 10:
        raise BlockError(f"{path.name}: unreadable table")
    return {name: data[:, i] for i, name in enumerate(names)}


def crossings(t, v, level, rising):
    """Instants at which v crosses level upwards (rising) or downwards, interpolated."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def level_error(source, held, level):
    """Source less held input where the held input passes level, interpolated between
    the two samples around it, or extrapolated by at most one spacing past the last.
    Returns the value and whether it was extrapolated."""
    if held.size < 3 or np.any(np.diff(held) <= 0):
        raise BlockError("held input does not rise with the ramp")
    i = int(np.clip(np.searchsorted(held, level), 1, held.size - 1))
    share = (level - held[i - 1]) / (held[i] - held[i - 1])
    if not -1 <= share <= 2:
        raise BlockError(f"level {level:.4f} V lies more than a sample spacing beyond the held levels")
    errors = source[i - 1:i + 1] - held[i - 1:i + 1]
    return float(errors[0] + share * (errors[1] - errors[0])), not 0 <= share <= 1


def front_deck(setting):
    taps = range(1, TAPS + 1)
    lines = []
    for k in taps:
        clock = "park_p" if ptail(k) else "park_n"
        lines += [
            comparator(k, "vin", f"tap{k}", clock, "smp", "smpb", f"q{k}", f"qb{k}"),
            gen_core.wire(f"VIN{k}", "vin", "0", gen_core.WIRE_VIN_FF),
            gen_core.wire(f"TAP{k}", f"tap{k}", "0", gen_core.WIRE_TAP_FF),
            gen_core.wire(f"Q{k}", f"q{k}", "0", gen_core.WIRE_Q_FF + BUFFER_INPUT_FF),
            gen_core.wire(f"QB{k}", f"qb{k}", "0", gen_core.WIRE_Q_FF + BUFFER_INPUT_FF),
        ]
    slope = RAMP_LSB_PER_CYCLE * setting.lsb / 10e-9
    ramp_start, ramp_end = setting.vrefn - 4 * setting.lsb, setting.vrefp + 4 * setting.lsb
    holds = [f"v(xcmp{k}.hin)" for k in taps]
    tap_nodes = [f"tap{k}" for k in taps]
    # Two slopes, so that the pedestal of the opening switches and the lag can be told
    # apart. Each is a deck of its own, so that the two run side by side.
    decks = []
    for run, rate in ((1, slope), (2, 2 * slope)):
        stop = RAMP_DELAY + (ramp_end - ramp_start) / rate
        decks.append(fill(setting, "model_front.sp", f"front{run}",
                          CLOCK=clock_generator(setting, "5n"), CLOCKWIRES=clock_wires(),
                          TAPNODES=" ".join(tap_nodes),
                          SLOPE=f"{rate:.6g}", START=f"{ramp_start:.6g}", END=f"{ramp_end:.6g}",
                          STOP=f"{stop * 1e9:.1f}n", OUTPUT=f"front{run}.txt",
                          COMPARATORS="\n".join(lines),
                          SAVES=" ".join(tap_nodes + holds)))
    return decks, slope, ramp_start, ramp_end


def front_end(setting, made):
    """Taps and lags from the front deck's two ramps, once its run has ended."""
    taps = range(1, TAPS + 1)
    _, slope, ramp_start, ramp_end = made
    tables = [read_columns(setting.out / f"front{r}.txt") for r in (1, 2)]

    # Taps at the last three switch openings of the slower run
    table = tables[0]
    half = setting.vdd / 2
    openings = crossings(table["time"], table["smp"], half, rising=False)
    if openings.size < 5:
        raise BlockError(f"front: {openings.size} switch openings seen")
    tap_v = []
    for k in taps:
        values = np.interp(openings[-3:], table["time"], table[f"tap{k}"])
        if np.ptp(values) > 0.05 * setting.lsb:
            raise BlockError(f"front: tap {k} moves {np.ptp(values) * 1e3:.2f} mV between openings")
        tap_v.append(float(np.mean(values)))

    # Lag: the source less the held input, at the held level of the tap on each slope. The
    # pedestal depends on the level alone, so the difference of the two slopes drops it.
    errors = {k: [] for k in taps}
    for table, rate in zip(tables, (slope, 2 * slope)):
        t = table["time"]
        instants = crossings(t, table["ck"], half, rising=True)
        instants = instants[(instants > RAMP_DELAY + HISTORY) & (instants < RAMP_DELAY + (ramp_end - ramp_start) / rate)]
        source = np.interp(instants, t, table["vsrc"])
        for k in taps:
            held = np.interp(instants, t, table[f"v(xcmp{k}.hin)"])
            try:
                error, outside = level_error(source, held, setting.tap(k))
            except BlockError as problem:
                raise BlockError(f"front: tap {k} on the ramp of {rate:.3g} V/s: {problem}") from problem
            errors[k].append(error)
            if outside:
                setting.extrapolated.add(k)
    lag_s = []
    for k in taps:
        lag = (errors[k][1] - errors[k][0]) / slope
        if not 0 < lag < 10e-9:
            raise BlockError(f"front: tap {k} lag {lag * 1e9:.3f} ns out of reason")
        lag_s.append(float(lag))
    return tap_v, lag_s


# KICK AND INTEGRATION TIME

SLICE_TAPS = (gen_core.PTAIL_TAPS, gen_core.PTAIL_TAPS + 1)
INTEGRATION_SWING = 0.35   # share of VDDA the first latch output moves before regeneration takes over


def clock_generator(setting, first_edge):
    """The core's clock generator as the converter drives it, from a CLK source behind two
    kit inverters and EN high from the start; CLK first rises at first_edge."""
    return "\n".join([
        f"VCLK clk_src 0 pulse(0 {{vdd}} {first_edge} 100p 100p 4.9n 10n)",
        "VEN en_src 0 {vdd}",
        "XCLKDRV1 clk_src 0 0 vbench vbench clk_b sky130_fd_sc_hd__inv_2",
        "XCLKDRV2 clk_b 0 0 vbench vbench clk sky130_fd_sc_hd__inv_4",
        "XENDRV1 en_src 0 0 vbench vbench en_b sky130_fd_sc_hd__inv_2",
        "XENDRV2 en_b 0 0 vbench vbench en sky130_fd_sc_hd__inv_2",
        "XCLOCK clk en ck ckb ckd ena smp smpb vdda 0 pentac_clkgen",
        "* The enable latch is bistable at the operating point, so it is started in its set state.",
        f".nodeset v(xclock.enabled)={setting.vdd}",
    ])


def clock_wires(tails=True):
    """MIM squares for the core's clock wires; with tails, also the estimated gate load of
    the parked tails, which a deck with live comparators has as transistors."""
    tail = TAIL_GATE_FF if tails else 0
    nmos_tails = TAPS - gen_core.PTAIL_TAPS
    ck = mim_side(gen_core.WIRE_CLOCK_ROOT_FF + (gen_core.WIRE_CLOCK_FF + tail) * nmos_tails)
    ckb = mim_side(gen_core.WIRE_CLOCK_ROOT_FF + (gen_core.WIRE_CLOCK_FF + tail) * gen_core.PTAIL_TAPS)
    smp = mim_side(gen_core.WIRE_CLOCK_ROOT_FF + gen_core.WIRE_SAMPLE_FF * TAPS)
    return "\n".join([
        f"XCWCK ck 0 sky130_fd_pr__cap_mim_m3_1 w={ck} l={ck}",
        f"XCWCKB ckb 0 sky130_fd_pr__cap_mim_m3_1 w={ckb} l={ckb}",
        "XCWCKD ckd 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16",
        f"XCWSMP smp 0 sky130_fd_pr__cap_mim_m3_1 w={smp} l={smp}",
        f"XCWSMPB smpb 0 sky130_fd_pr__cap_mim_m3_1 w={smp} l={smp}",
    ])


def memory_fraction(held):
    """Part of the previous held difference left at the next sample, from the held
    inputs at five samples: at a level, over it, back, under it, back."""
    fraction = float((held[2] - held[4]) / (held[1] - held[3]))
    if not -0.5 < fraction < 1:
        raise BlockError(f"kick fraction {fraction:.3f} out of reason")
    return fraction


def kick(setting):
    lines = []
    for k in range(1, TAPS + 1):
        lines.append(gen_core.wire(f"VIN{k}", "vin", "0", gen_core.WIRE_VIN_FF))
        if k in SLICE_TAPS:
            continue
        wsn, wsp = sizes.SWITCH_NMOS[k - 1], sizes.SWITCH_PMOS[k - 1]
        lines += [
            f"XSN{k} vin smp hold{k} 0 sky130_fd_pr__nfet_01v8_lvt w={wsn:g} l=0.15 "
            f"ad={0.29 * wsn:.4g} as={0.29 * wsn:.4g} pd={2 * wsn + 0.58:.4g} ps={2 * wsn + 0.58:.4g}",
            f"XSP{k} vin smpb hold{k} vdda sky130_fd_pr__pfet_01v8_lvt w={wsp:g} l=0.35 "
            f"ad={0.29 * wsp:.4g} as={0.29 * wsp:.4g} pd={2 * wsp + 0.58:.4g} ps={2 * wsp + 0.58:.4g}",
            f"XCH{k} hold{k} 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
            f"XCWH{k} hold{k} 0 sky130_fd_pr__cap_mim_m3_1 w=3.74 l=3.74",
        ]
    probes = [f"v(xslice.{node}{k})" for k in SLICE_TAPS for node in ("hin", "href", "outp", "outm")]
    deck = fill(setting, "model_kick.sp", "kick", HOLDS="\n".join(lines), SAVES=" ".join(probes),
                CLOCK=clock_generator(setting, "5n"), CLOCKWIRES=clock_wires())
    run(setting, deck)
    table = read_columns(setting.out / "kick.txt")
    t = table["time"]
    half = setting.vdd / 2
    instants = crossings(t, table["ck"], half, rising=True)
    if instants.size < 5:
        raise BlockError(f"kick: {instants.size} sampling instants, 5 expected")

    # Held difference at each instant: over, back, under, back
    fraction, integration = {}, {}
    for k in SLICE_TAPS:
        held = np.interp(instants[:5], t, table[f"v(xslice.hin{k})"] - table[f"v(xslice.href{k})"])
        if held[1] - held[3] < 4 * setting.lsb:
            raise BlockError(f"kick: held input of tap {k} swings {(held[1] - held[3]) * 1e3:.1f} mV for an 8 LSB step")
        fraction[k] = memory_fraction(held)

        # Integration time of the first decision, from the tail edge to the first output's move
        if ptail(k):
            edge = crossings(t, table["ckb"], half, rising=False)[0]
            moved = np.maximum(table[f"v(xslice.outp{k})"], table[f"v(xslice.outm{k})"]) > INTEGRATION_SWING * setting.vdd
        else:
            edge = instants[0]
            moved = np.minimum(table[f"v(xslice.outp{k})"], table[f"v(xslice.outm{k})"]) < (1 - INTEGRATION_SWING) * setting.vdd
        after = np.nonzero(moved & (t > edge))[0]
        if after.size == 0:
            raise BlockError(f"kick: the tap-{k} latch outputs never left their reset level")
        integration[k] = float(t[after[0]] - edge)
    return fraction, integration


# NOISE

BOLTZMANN = 1.380649e-23
HOLD_F = 0.2e-12           # each hold capacitor, without its wiring, for the sampled kT/C


def noise(setting, integration):
    deck = fill(setting, "model_noise.sp", "noise")
    log = run(setting, deck)
    if "SPARSE" not in log:
        raise BlockError("noise: the run did not report the sparse solver, and KLU breaks .noise")
    currents = rows(log, "current", 3)
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    sampled = math.sqrt(2 * BOLTZMANN * kelvin / HOLD_F)
    result = {}
    for k in SLICE_TAPS:
        if k not in currents:
            raise BlockError(f"noise: no operating point for tap {k}")
        plus, minus, _ = currents[k]
        if min(abs(plus), abs(minus)) < 1e-6 or abs(plus - minus) > 0.5 * max(abs(plus), abs(minus)):
            raise BlockError(f"noise: tap-{k} latch not balanced at the operating point ({plus:.3g} A, {minus:.3g} A)")
        table = read_columns(setting.out / f"noise{k}.txt")
        f, density = table["frequency"], table["inoise_spectrum"]
        if not np.all(np.isfinite(density)) or np.max(table["onoise_spectrum"]) <= 0:
            raise BlockError(f"noise: tap-{k} spectrum is empty or not finite")
        # inoise_spectrum is in V/sqrt(Hz); the integrator's window is a sinc of its duration
        window = np.sinc(f * integration[k]) ** 2
        latch = math.sqrt(np.trapezoid(density ** 2 * window, f))
        white = float(np.interp(1e8, f, density))
        if not 1e-9 < white < 1e-6:
            raise BlockError(f"noise: tap-{k} density {white:.3g} V/sqrt(Hz) at 100 MHz is out of reason")
        result[k] = (math.sqrt(latch ** 2 + sampled ** 2), latch, sampled)
    return result


def main():
    parser = argparse.ArgumentParser(description="block simulations that set the model's parameters")
    parser.add_argument("--out", type=Path, required=True, help="folder for the decks, logs and parameters.json")
    parser.add_argument("--trip-only", action="store_true",
                        help="run the trip search alone and print each tap's trip (mV), for make step-check")
    parser.add_argument("--trip-max-step-ps", type=float, default=TRIP_MAX_STEP_PS)
    parser.add_argument("--trip-reltol", type=float, default=TRIP_RELTOL)
    parser.add_argument("--search-steps", type=int, default=SEARCH_STEPS)
    options = parser.parse_args()
    options.out.mkdir(parents=True, exist_ok=True)
    setting = Setting(options.out.resolve())

    if options.trip_only:
        try:
            offsets = trip_points(Run(setting, trip_deck(setting, options.trip_max_step_ps, options.search_steps,
                                                      options.trip_reltol)).log())
        except BlockError as error:
            print(f"model_blocks: {error}", file=sys.stderr)
            return 1
        for k, offset in enumerate(offsets, 1):
            print(f"trip_tap{k}_mv = {offset * 1e3:.4f}")
        return 0

    # The three long decks run side by side, and beside the short ones, so that a model run
    # takes about as long as its longest deck. Each is one ngspice thread.
    started = []
    try:
        front = front_deck(setting)
        trip = Run(setting, trip_deck(setting))
        started.append(trip)
        fronts = []
        for deck in front[0]:
            fronts.append(Run(setting, deck))
            started.append(fronts[-1])
        fraction, integration = kick(setting)
        noise_by_tail = noise(setting, integration)
        for run in fronts:
            run.log()
        tap_v, lag_s = front_end(setting, front)
        offset_v = trip_points(trip.log())
    except BlockError as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    finally:
        for each in started:
            each.stop()

    def by_tail(values):
        return [values[SLICE_TAPS[0]] if ptail(k) else values[SLICE_TAPS[1]] for k in range(1, TAPS + 1)]

    extrapolated = sorted(setting.extrapolated)
    noise_v = by_tail({k: total for k, (total, _, _) in noise_by_tail.items()})
    parameters = {
        "corner": setting.corner,
        "seed": setting.seed,
        "vrefn": setting.vrefn,
        "vrefp": setting.vrefp,
        "tap_v": tap_v,
        "offset_v": offset_v,
        "lag_s": lag_s,
        "kick_fraction": by_tail(fraction),
        "noise_v": noise_v,
        "sources": {
            "tap_v": "schematic pentac_ladder, clock generator and the 31 comparators' switches, holds and parked "
                     "latches (model_front.sp); ladder settled from the operating point, mean of the taps at the "
                     "last three switch openings",
            "offset_v": "schematic comparators of each tap's cell (pair flavour) at the core's sizes, each with its own "
                        "100 ohm VIN source, ideal tap behind res_high_po and 1 pF, buf_2 loads, all clocked "
                        f"by the schematic pentac_clkgen with the core's clock wires (model_trip.sp); one bisection for all 31, {SEARCH_STEPS} steps over "
                        f"+-{SEARCH_V * 1e3:g} mV, trip point to 0.2 mV",
            "lag_s": "schematic core VIN network (100 ohm, 4 pF MIM, 31 comparators on one node, latches parked) "
                     "with the clock generator (model_front.sp); delay behind the source at CK rising, from the "
                     f"source less the held input at the tap's level on ramps of {RAMP_LSB_PER_CYCLE} and "
                     f"{2 * RAMP_LSB_PER_CYCLE} LSB a cycle, so the "
                     "pedestal drops out"
                     + (f"; taps {extrapolated} extrapolated past the last held level" if extrapolated else ""),
            "kick_fraction": "extracted pentac_slice with the clock generator, the 4 pF MIM and the other 29 "
                             "comparators' VIN switches and holds (model_kick.sp); held difference after 4 LSB "
                             "steps up and down, tap 12 for taps 1-12, tap 13 for taps 13-31",
            "noise_v": "estimate: .noise of the extracted pentac_slice latches at the start of evaluation "
                       "(model_noise.sp), input-referred, weighted by the integration window "
                       f"({integration[SLICE_TAPS[0]] * 1e9:.2f} ns tap 12, {integration[SLICE_TAPS[1]] * 1e9:.2f} ns "
                       "tap 13, from model_kick.sp), plus the sampled 2kT/C of the two 0.2 pF holds",
        },
        "figures": {
            "offset_sigma_mv": float(np.std(offset_v) * 1e3),
            "offset_worst_mv": float(np.max(np.abs(offset_v)) * 1e3),
            "tap_error_worst_lsb": float(max(abs(v - setting.tap(k)) for k, v in enumerate(tap_v, 1)) / setting.lsb),
            "lag_min_ns": float(min(lag_s) * 1e9),
            "lag_max_ns": float(max(lag_s) * 1e9),
            "kick_fraction_ptail": fraction[SLICE_TAPS[0]],
            "kick_fraction_ntail": fraction[SLICE_TAPS[1]],
            "noise_ptail_mv": noise_by_tail[SLICE_TAPS[0]][0] * 1e3,
            "noise_ntail_mv": noise_by_tail[SLICE_TAPS[1]][0] * 1e3,
            "seconds": float(sum(setting.seconds.values())),
        },
    }
    for name in ("tap_v", "offset_v", "lag_s", "kick_fraction", "noise_v"):
        values = parameters[name]
        if len(values) != TAPS or not all(math.isfinite(value) for value in values):
            print(f"model_blocks: {name} is not {TAPS} finite numbers", file=sys.stderr)
            return 1
    (setting.out / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    for name, seconds in setting.seconds.items():
        print(f"model_blocks: {name} took {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
