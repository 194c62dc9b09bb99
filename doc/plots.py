#!/usr/bin/env python3
"""Draw the datasheet's curves from the folders that signoff leaves.

usage: python3 doc/plots.py --run build/signoff/pentac --sweep build/signoff/headroom_sweep
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pentac.measure import CODES, OUTPUTS, Rails, read_codes, rising_edges
from pentac.model import sinad_db
from pentac.table import MeasureError, read_table

CORNERS = {  # name: (vdd, label)
    "tt": (1.8, "tt, 1.8 V, 25 C"),
    "ss_cold": (1.62, "ss, 1.62 V, -20 C"),
    "ff_hot": (1.98, "ff, 1.98 V, 85 C"),
}
VREFP, VREFN = 1.6, 0.2
LSB = (VREFP - VREFN) / CODES


def pyplot():
    # Imported here so that the readers below can be tested without matplotlib.
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def figure(width=6.4, height=3.6):
    plt = pyplot()
    fig, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axes


def save(fig, path):
    plt = pyplot()
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    print(f"wrote {path}")


# RAMP

def ramp_samples(folder):
    path = folder / "ramp_samples.txt"
    table = read_table(path, ["vsrc", "vin", "code"])
    return table["vsrc"], table["code"].astype(int)


def code_widths(codes, samples_per_lsb=4):
    counts = np.bincount(codes, minlength=CODES)[:CODES]
    return counts[1:CODES - 1] / samples_per_lsb - 1


def plot_ramp(run, out):
    plt = pyplot()
    fig, (transfer, dnl) = plt.subplots(1, 2, figsize=(9.6, 3.8), dpi=100)
    for name, (_, label) in CORNERS.items():
        source, codes = ramp_samples(run / "spec" / "ramp" / name)
        transfer.step(source, codes, where="post", label=label, linewidth=1)
        dnl.plot(np.arange(1, CODES - 1), code_widths(codes), marker="o", markersize=3,
                 linewidth=0.8, label=label)
    ideal = np.linspace(VREFN, VREFP, 200)
    transfer.plot(ideal, np.clip(np.floor((ideal - VREFN) / LSB), 0, CODES - 1), color="grey",
                  linewidth=0.6, linestyle=":", label="ideal")
    transfer.set_xlabel("VIN source at the sampling edge (V)")
    transfer.set_ylabel("DOUT")
    transfer.set_title("128-cycle ramp, schematic")
    transfer.legend(fontsize=7)
    dnl.axhline(0.5, color="red", linewidth=0.8)
    dnl.axhline(-0.5, color="red", linewidth=0.8)
    dnl.set_xlabel("code")
    dnl.set_ylabel("samples / 4 - 1 (LSB)")
    dnl.set_title("code width from the ramp, 1/4 LSB a sample")
    dnl.legend(fontsize=7)
    for axes in (transfer, dnl):
        axes.grid(True, linewidth=0.4, alpha=0.6)
    save(fig, out / "ramp.png")


# WAKE

def plot_wake(run, out, latency=2):
    fig, axes = figure()
    vdd = CORNERS["ss_cold"][0]
    rails = Rails(vdd, VREFP, VREFN)
    # The specification's wake row runs the deck's default phase; the project's row the other.
    for name, label in (("ss_cold", "EN in a CLK high phase"), ("ss_cold_en_phase_1", "EN in a CLK low phase")):
        folder = run / "spec" / "wake" / name
        table = read_table(folder / "wake.txt", ["en", "ck", *OUTPUTS])
        t = table["time"]
        enable = rising_edges(t, table["en"], rails.threshold)
        if enable.size != 1:
            raise MeasureError(f"{folder}: {enable.size} rises of en, not one")
        edges = rising_edges(t, table["ck"], rails.threshold)
        samples = np.flatnonzero(edges >= enable[0])[:-(latency + 1)]
        codes = read_codes(t, [table[bit] for bit in OUTPUTS], edges, samples, latency, rails.threshold)
        axes.step((edges[samples] - enable[0]) * 1e9, codes, where="post", label=label)
    axes.axhspan(22, 25, color="green", alpha=0.1, label="codes 22 to 25 (final)")
    axes.axvline(200, color="red", linewidth=0.8, label="row 4 limit, 200 ns")
    axes.set_xlabel("time after EN rises (ns)")
    axes.set_ylabel("code of the sample")
    axes.set_title("wake-up at ss, 1.62 V, -20 C, DC at 3/4 scale, schematic")
    axes.legend(fontsize=7)
    save(fig, out / "wake.png")


# HEADROOM

FIGURE = re.compile(r"^(vov_ntail_mv|vov_ptail_mv)\s*=\s*(\S+)\s*$")


def headroom_figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{log}: {line.strip()!r} is not a number") from None
    if len(found) != 2:
        raise MeasureError(f"{log}: overdrive figures missing")
    return found


def plot_headroom(sweep, out):
    fig, axes = figure()
    for name, (_, label) in CORNERS.items():
        ntail, ptail = {}, {}
        for step in range(1, 20):
            found = headroom_figures(sweep / "spec" / "headroom" / f"{name}_sweep_{step}.0" / "run.log")
            ntail[12 + step] = found["vov_ntail_mv"]
            ptail[max(13 - step, 1)] = found["vov_ptail_mv"]
        taps = sorted(ptail) + sorted(ntail)
        values = [ptail[k] for k in sorted(ptail)] + [ntail[k] for k in sorted(ntail)]
        axes.plot(taps, values, marker="o", markersize=3, linewidth=0.8, label=label)
    axes.axvline(12.5, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(0, color="red", linewidth=0.8)
    axes.text(6, 20, "PMOS tail", ha="center", fontsize=8)
    axes.text(22, 20, "NMOS tail", ha="center", fontsize=8)
    axes.set_xlabel("tap")
    axes.set_ylabel("Vgs - Vth at peak channel current (mV)")
    axes.set_title("pair overdrive over every tap, schematic")
    axes.legend(fontsize=7)
    save(fig, out / "headroom.png")


# MODEL SPECTRUM

def model_codes(folder):
    return read_table(folder / "model_codes.txt", ["code"], index="sample")["code"]


def spectrum_db(codes):
    """One-sided power spectrum in dB of a full-scale sine (16 LSB of amplitude,
    half of VREFP - VREFN, as the model sets its level), with the bin of the
    signal, which is the largest bin above DC."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:(codes.size + 1) // 2] *= 2
    full_scale = (CODES / 2) ** 2 / 2 * codes.size ** 2  # mean square of the sine, times N^2
    signal = int(np.argmax(power[1:])) + 1
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / full_scale), signal


def worst_sample(folders):
    """The folder whose record has the least ENOB, with that ENOB."""
    worst = None
    for folder in folders:
        codes = model_codes(folder)
        _, signal = spectrum_db(codes)
        enob = (sinad_db(codes, signal) - 1.76) / 6.02
        if worst is None or enob < worst[1]:
            worst = (folder, enob)
    if worst is None:
        raise MeasureError("no model_enob sample folders")
    return worst


def plot_spectrum(run, out, corner="ss_cold"):
    folders = sorted((run / "spec" / "model_enob").glob(f"{corner}_sample_*"))
    folder, enob = worst_sample(folders)
    codes = model_codes(folder)
    level, signal = spectrum_db(codes)
    fig, axes = figure()
    bins = np.arange(level.size)
    frequency = bins * 100 / codes.size  # MHz at 100 MS/s
    axes.plot(frequency[1:], level[1:], linewidth=0.6)
    axes.plot(frequency[signal], level[signal], "o", markersize=3, color="red")
    axes.set_ylim(-110, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB of full scale)")
    axes.set_title(f"model at {corner}, {codes.size} samples, {frequency[signal]:.3f} MHz at -0.5 dBFS\n"
                   f"ENOB {enob:.2f} bits, {folder.name}, the least of {len(folders)} samples", fontsize=8)
    save(fig, out / "spectrum.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, required=True, help="signoff output folder of pentac.toml")
    parser.add_argument("--sweep", type=Path, required=True, help="output folder of make headroom-sweep")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(argv)
    try:
        plot_ramp(options.run, options.out)
        plot_wake(options.run, options.out)
        plot_headroom(options.sweep, options.out)
        plot_spectrum(options.run, options.out)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
