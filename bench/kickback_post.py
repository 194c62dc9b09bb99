#!/usr/bin/env python3
import sys
from pathlib import Path

# Run from the project root without an installed package.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pentac import post
from pentac.measure import kickback, signed_worst
from pentac.table import read_table


def measure(options, setup):
    taps = options.taps
    holds = [f"{side}{k}" for k in taps for side in ("hin", "href")]
    table = read_table(setup.directory / "kickback.txt",
                       ["ck", "vin", "vsrc", *(f"tap{k}" for k in taps), *holds])
    results = kickback(
        table["time"], table["ck"], table["vin"], table["vsrc"],
        {k: table[f"tap{k}"] for k in taps}, setup.rails,
        window=options.window_ns * 1e-9, band=options.band_lsb,
        holds={k: (table[f"hin{k}"], table[f"href{k}"]) for k in taps},
        hold_offset=options.hold_offset_ns * 1e-9,
    )

    for k in taps:
        post.note(f"tap {k} over {results[k].edges} clock edges")
    for name, peak, mean in (("kick", "tap_peak", "tap_mean"), ("vin_kick", "vin_peak", "vin_mean")):
        for k in taps:
            post.emit(f"{name}_tap{k}_lsb", getattr(results[k], peak))
            post.emit(f"{name}_tap{k}_mean_lsb", getattr(results[k], mean))
        post.emit(f"{name}_max_lsb", abs(signed_worst(getattr(result, peak) for result in results.values())))
    for k in taps:
        post.emit(f"hold_error_tap{k}_lsb", results[k].hold)
    post.emit("hold_error_max_lsb", abs(signed_worst(result.hold for result in results.values())))


def parser():
    parser = post.parser("kickback_post", "Kick on VIN, on the taps and on the held inputs.", latency=False)
    parser.add_argument("--taps", type=int, nargs="+", default=[1, 12, 13, 31])
    parser.add_argument("--window-ns", type=float, default=0.3, help="window after each CK edge")
    parser.add_argument("--band-lsb", type=float, default=0.25, help="vsrc within this of the nominal tap")
    parser.add_argument("--hold-offset-ns", type=float, default=-0.05,
                        help="held input read this long after the CK edge")
    return parser


def main(argv=None):
    return post.main(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
