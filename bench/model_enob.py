#!/usr/bin/env python3
import sys
from pathlib import Path

# Run from the project root without an installed package.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pentac import post
from pentac.command import block_parameters
from pentac.model import convert_sine


def measure(options, setup):
    parameters = block_parameters(setup, Path(options.blocks))
    sine = convert_sine(parameters, options.samples, options.frequency_mhz * 1e6, options.level_dbfs)
    static = convert_sine(parameters, options.samples, options.frequency_mhz * 1e6, options.level_dbfs, noise=False)

    post.note(f"model, {options.samples} samples of a {sine.frequency / 1e6:.4f} MHz sine ({sine.cycles} cycles) "
              f"at {options.level_dbfs} dBFS, parameters of {parameters.corner} seed {parameters.seed}")
    post.note("comparator noise is an estimate from .noise, drawn with a fixed seed")
    post.emit("enob_bits", sine.enob_bits)
    post.emit("sinad_db", sine.sinad_db)
    post.emit("enob_noiseless_bits", static.enob_bits)
    post.emit("noise_estimate_mv", parameters.noise_v.max() * 1e3)
    write_codes(setup.directory / "model_codes.txt", sine.codes)


def write_codes(path, codes):
    """The record behind enob_bits, for the datasheet's spectrum (doc/plots.py)."""
    with open(path, "w") as stream:
        stream.write("sample code\n")
        for index, code in enumerate(codes):
            stream.write(f"{index} {int(code)}\n")


def parser():
    parser = post.parser("model_enob", "ENOB of the behavioural model on a coherent sine.", latency=False)
    parser.add_argument("--samples", type=int, default=4096)
    parser.add_argument("--blocks", default="bench/model_blocks.py", help="block benches that write parameters.json")
    parser.add_argument("--frequency-mhz", type=float, default=5.0, help="nearest coherent frequency is used")
    parser.add_argument("--level-dbfs", type=float, default=-0.5, help="of vrefp - vrefn")
    return parser


def main(argv=None):
    return post.main(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
