#!/usr/bin/env python3
import sys
from pathlib import Path

# Run from the project root without an installed package.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pentac import post
from pentac.measure import OUTPUTS, wake, worst_wake
from pentac.table import read_table


def measure(options, setup):
    rails = setup.rails
    table = read_table(setup.directory / "wake.txt", ["en", "ck", *OUTPUTS])
    events = wake(
        table["time"], table["en"], table["ck"], [table[bit] for bit in OUTPUTS], rails,
        latency=options.latency,
        window=options.window_ns * 1e-9,
        settle=options.settle_ns * 1e-9,
        final_min=options.final_min,
        final_max=options.final_max,
    )

    for event in events:
        if event.dead:
            post.note(f"en at {event.enable * 1e9:.3f} ns settles at code {event.final:g}, "
                      f"outside {options.final_min:g} to {options.final_max:g}, so the converter is taken as dead")
        else:
            post.note(f"en at {event.enable * 1e9:.3f} ns wakes in {event.t_wake * 1e9:.3f} ns to code {event.final:g}")

    worst = worst_wake(events)
    post.emit("t_wake_ns", worst.t_wake * 1e9)
    post.emit("final_code", worst.final)


def parser():
    parser = post.parser("wake_post", "Wake-up time after each rise of EN.")
    parser.add_argument("--window-ns", type=float, default=1000, help="samples taken this long after EN")
    parser.add_argument("--settle-ns", type=float, default=500, help="final code from samples after this")
    parser.add_argument("--final-min", type=float, default=22)
    parser.add_argument("--final-max", type=float, default=25)
    return parser


def main(argv=None):
    return post.main(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
