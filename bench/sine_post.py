#!/usr/bin/env python3
import sys
from pathlib import Path

# Run from the project root without an installed package.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from pentac import post
from pentac.measure import OUTPUTS, read_codes, rising_edges, sample_edges, sine_code_error, tap_delays
from pentac.table import read_table


def measure(options, setup):
    rails = setup.rails
    holds = [f"{name}{k}" for k in range(1, 32) for name in ("hin", "href", "tap")]
    table = read_table(setup.directory / "sine.txt", ["vsrc", "ck", *holds, *OUTPUTS])
    t = table["time"]

    edges = rising_edges(t, table["ck"], rails.threshold)
    samples = sample_edges(edges, options.from_ns * 1e-9, options.samples)
    codes = read_codes(t, [table[bit] for bit in OUTPUTS], edges, samples, options.latency, rails.threshold)

    # The delays come from the held inputs themselves, never from the codes, so
    # they cannot absorb a gain, offset or code error.
    delays, missed = tap_delays(t, table["vsrc"], {k: (table[f"hin{k}"], table[f"href{k}"], table[f"tap{k}"]) for k in range(1, 32)}, edges[samples], rails,
                        options.hold_offset_ns * 1e-9, options.longest_ns * 1e-9, options.band_lsb)
    delay = float(np.median(list(delays.values())))
    error, ideal = sine_code_error(codes, np.interp(edges[samples] - delay, t, table["vsrc"]), rails)

    late = max(delays, key=delays.get)
    early = min(delays, key=delays.get)
    post.note(f"aperture delay from {len(delays)} taps, {delays[early] * 1e9:.3f} ns at tap {early} "
              f"to {delays[late] * 1e9:.3f} ns at tap {late}")
    if missed:
        post.note(f"taps {missed} left out: no held input of theirs matches the source within the search")
    post.emit("aperture_delay_ns", delay * 1e9)
    post.emit("aperture_taps", len(delays))
    post.emit("aperture_spread_ns", (delays[late] - delays[early]) * 1e9)
    post.emit("code_error_max_lsb", error)
    post.emit("code_errors", int(np.count_nonzero(codes != ideal)))


def parser():
    parser = post.parser("sine_post", "Aperture delay and worst code error of the sine bench.", samples=64)
    parser.add_argument("--hold-offset-ns", type=float, default=-0.05,
                        help="held input read this long after the CK edge")
    parser.add_argument("--longest-ns", type=float, default=5, help="longest aperture delay searched")
    parser.add_argument("--band-lsb", type=float, default=3, help="samples this close to a tap time its comparator")
    return parser


def main(argv=None):
    return post.main(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
