#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# Run from the project root without an installed package.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pentac import encoder, post
from pentac.measure import falling_edges, sleep_currents, window_mean
from pentac.table import MeasureError, read_table

SOURCES = ("i_vdda", "i_vddd", "i_vrefp", "i_vrefn")
SHARE = "i_clkgen"


def measure(options, setup):
    table = read_table(setup.directory / "sleep.txt", ["clk", "en", *SOURCES, SHARE])

    # The tap capacitors charge towards VREFP after EN falls, so the row's window opens
    # no earlier than settle_ns after that edge.
    falls = falling_edges(table["time"], table["en"], setup.rails.threshold)
    if falls.size == 0:
        raise MeasureError("en never falls")
    start = max(options.from_ns, falls[0] * 1e9 + options.settle_ns)
    windows = [("", start, options.to_ns)]
    if options.held_from_ns is not None:
        windows.append(("_held", options.held_from_ns, None))

    figures = []
    for suffix, start, stop in windows:
        currents, (first, last) = sleep_currents(
            table["time"], table["clk"], {name: table[name] for name in (*SOURCES, SHARE)},
            setup.rails.threshold, start * 1e-9, None if stop is None else stop * 1e-9,
        )
        figures.append((suffix, currents, first, last))

    for suffix, currents, first, last in figures:
        post.note(f"i_off_core{suffix} averaged from {first * 1e9:.3f} ns to {last * 1e9:.3f} ns")
        post.emit(f"i_off_core{suffix}_ua", sum(abs(currents[name]) for name in SOURCES) * 1e6)
        for name in SOURCES:
            post.emit(f"{name}{suffix}_ua", abs(currents[name]) * 1e6)
        post.emit(f"i_off_clkgen{suffix}_ua", abs(currents[SHARE]) * 1e6)

    # A ladder still charging its taps shows as VREFP current that falls across the window.
    _, _, first, last = figures[0]
    middle = (first + last) / 2
    early = window_mean(table["time"], table["i_vrefp"], first, middle)
    late = window_mean(table["time"], table["i_vrefp"], middle, last)
    post.emit("i_vrefp_drift_ua", abs(early - late) * 1e6)

    # ENCODER
    # Leakage of every instance of the flow's final layout, fill and taps included, from the
    # kit's hottest fast Liberty. It is at 100 C, hotter than the 85 C corner, and at 1.95 V.
    # At other corners i_off_ua is left out.
    if setup.corner == options.encoder_corner:
        work = setup.directory / "encoder_flow"
        encoder.run_flow(work)
        leakage = encoder.encoder_leakage(work, encoder.LIBERTY / "sky130_fd_sc_hd__ff_100C_1v95.lib")
        post.note("encoder leakage from sky130_fd_sc_hd__ff_100C_1v95, hotter than the 85 C corner")
        post.emit("encoder_leakage_ua", leakage * 1e6)
        _, currents, _, _ = figures[0]
        post.emit("i_off_ua", (sum(abs(currents[name]) for name in SOURCES) + leakage) * 1e6)


def parser():
    parser = argparse.ArgumentParser(prog="sleep_post", description="Powered-down current of the sleep bench.")
    parser.add_argument("--from-ns", type=float, required=True, help="average from the first CLK edge after this")
    parser.add_argument("--to-ns", type=float, default=None, help="to the last CLK edge before this")
    parser.add_argument("--held-from-ns", type=float, default=None,
                        help="a second window, to the end of the record, with CLK held")
    parser.add_argument("--settle-ns", type=float, default=700,
                        help="the first window opens at least this long after EN falls")
    parser.add_argument("--encoder-corner", default=None,
                        help="run the encoder's flow and print i_off_ua at this corner")
    return parser


def main(argv=None):
    return post.main(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
