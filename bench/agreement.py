#!/usr/bin/env python3
import sys
from pathlib import Path

# Run from the project root without an installed package.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from pentac import post
from pentac.command import ROOT, Ngspice, block_parameters, command_deck
from pentac.measure import OUTPUTS, code_density_levels, read_codes, rising_edges, sample_edges
from pentac.model import comparator_levels, transition_levels, worst_level_error
from pentac.table import read_table


def compare(parameters, folder, rails, from_ns=99, samples=128, latency=2):
    """Model levels against the transistor ramp in folder/ramp.txt. Returns the
    worst transition, its signed error in LSB and the mean error in LSB.

    The ramp steps 1/4 LSB a sample from 1/8 LSB above a tap, so each
    transistor level is known to a bracket of two samples. Its midpoint is
    taken, 1/8 LSB at most from the true level."""
    table = read_table(Path(folder) / "ramp.txt", ["vsrc", "ck", *OUTPUTS])
    t, vsrc = table["time"], table["vsrc"]

    # TRANSISTOR LEVELS
    edges = rising_edges(t, table["ck"], rails.threshold)
    chosen = sample_edges(edges, from_ns * 1e-9, samples)
    codes = read_codes(t, [table[bit] for bit in OUTPUTS], edges, chosen, latency, rails.threshold)
    ramp = code_density_levels(codes, np.interp(edges[chosen], t, vsrc))

    # MODEL LEVELS
    # The model samples the same source at the same CK edges, from the first
    # edge that its longest lag keeps inside the record, so its holds carry
    # the same history into the ramp.
    history = edges[(edges - parameters.lag_s.max() >= t[0]) & (edges <= edges[chosen[-1]])]
    model = transition_levels(comparator_levels(parameters, t, vsrc, history))

    worst, error = worst_level_error(model, ramp, rails.lsb)
    mean = float(np.mean([model[k - 1] - level for k, level in ramp])) / rails.lsb
    return worst, error, mean


def measure(options, setup):
    # The transistor ramp, the longest run, starts first and runs beside the block benches.
    ramp = Ngspice(command_deck(ROOT / "bench" / "ramp.sp", setup.directory), setup.directory, "ramp")
    try:
        parameters = block_parameters(setup, Path(options.blocks))
        ramp.result()
    finally:
        ramp.stop()
    worst, error, mean = compare(parameters, setup.directory, setup.rails, options.from_ns, options.samples,
                                 options.latency)

    post.note("model levels against the transistor ramp's bracket midpoints, which lie within 1/8 LSB of the true level")
    post.emit("max_error_lsb", abs(error))
    post.emit("worst_transition", worst)
    post.emit("worst_error_lsb", error)
    post.emit("mean_error_lsb", mean)


def parser():
    parser = post.parser("agreement", "Model transition levels against the transistor ramp.", samples=128)
    parser.add_argument("--blocks", default="bench/model_blocks.py", help="block benches that write parameters.json")
    return parser


def main(argv=None):
    return post.main(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
