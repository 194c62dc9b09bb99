#!/usr/bin/env python3
import sys
from pathlib import Path

# Run from the project root without an installed package.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "spice"))

import numpy as np

from pentac import encoder, post
from pentac.measure import (
    CODES,
    OUTPUTS,
    PARTS_TOLERANCE,
    block_columns,
    code_density_levels,
    dnl_abs_max,
    power_by_block,
    read_codes,
    rising_edges,
    sample_edges,
    source_power,
)
from pentac.table import MeasureError, read_table
from sizes import PTAIL_TAPS, TAPS  # noqa: E402

SOURCES = ("i_vdda", "i_vddd", "i_vrefp", "i_vrefn")


def measure(options, setup):
    rails = setup.rails
    table = read_table(setup.directory / "ramp.txt",
                       ["vin", "vsrc", "ck", "en", *OUTPUTS, *SOURCES, *block_columns(TAPS)])
    t = table["time"]
    samples_per_lsb = options.samples_per_lsb or options.samples / CODES
    if samples_per_lsb <= 0:
        raise MeasureError(f"{samples_per_lsb} samples a LSB")

    # CODES
    edges = rising_edges(t, table["ck"], rails.threshold)
    samples = sample_edges(edges, options.from_ns * 1e-9, options.samples)
    codes = read_codes(t, [table[bit] for bit in OUTPUTS], edges, samples, options.latency, rails.threshold)
    dnl, counts = dnl_abs_max(codes, samples_per_lsb)
    instants = edges[samples]
    held = np.interp(instants, t, table["vsrc"])

    # POWER
    # Whole clock periods only, from the first sample's edge to the edge after the last.
    start, stop = edges[samples[0]], edges[samples[-1] + 1]
    voltages = {"i_vdda": rails.vdd, "i_vddd": rails.vdd, "i_vrefp": rails.vrefp, "i_vrefn": rails.vrefn}
    power = source_power(t, {name: table[name] for name in SOURCES}, voltages, start, stop)
    blocks = power_by_block(t, table, rails, range(1, PTAIL_TAPS + 1), TAPS, start, stop)

    # LEVELS FOR THE MODEL
    levels = code_density_levels(codes, held)
    with open(setup.directory / "ramp_levels.txt", "w") as stream:
        stream.write("code level_v level_lsb\n")
        for k, level in levels:
            stream.write(f"{k} {level:.7e} {(level - rails.vrefn) / rails.lsb:.5f}\n")
    with open(setup.directory / "ramp_samples.txt", "w") as stream:
        stream.write("time vsrc vin code\n")
        for instant, source, pin, code in zip(instants, held, np.interp(instants, t, table["vin"]), codes):
            stream.write(f"{instant:.9e} {source:.7e} {pin:.7e} {code}\n")

    post.emit("codes_seen", int(np.count_nonzero(counts)))
    post.emit("dnl_abs_max_lsb", dnl)
    post.emit("power_core_mw", sum(power.values()) * 1e3)
    for name in SOURCES:
        post.emit(f"power_{name[2:]}_mw", power[name] * 1e3)

    # BLOCKS
    post.note(f"core power by block; the VDDA blocks must account for all but {PARTS_TOLERANCE:.1%} of VDDA")
    for name in ("ptail", "ntail", "sr", "clkgen", "ladder", "buffers"):
        post.emit(f"power_{name}_mw", getattr(blocks, name) * 1e3)
    post.emit("power_parts_gap_mw", blocks.gap * 1e3)
    with open(setup.directory / "ramp_power.txt", "w") as stream:
        stream.write("tap comparator_uw sr_uw\n")
        for k in range(1, TAPS + 1):
            stream.write(f"{k} {blocks.comparators[k] * 1e6:.4f} {blocks.latches[k] * 1e6:.4f}\n")

    # ENCODER
    # The row is set at one corner, where the encoder's routed netlist is run through the
    # flow's power report with the thermometer activity of these codes. At other corners
    # power_mw is left out.
    if setup.corner == options.encoder_corner:
        work = setup.directory / "encoder_flow"
        encoder.run_flow(work)
        groups = encoder.encoder_power(work, codes, encoder.LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib")
        post.note("encoder power from report_power at sky130_fd_sc_hd__tt_025C_1v80, 100 MHz")
        post.emit("encoder_power_mw", groups["total_w"] * 1e3)
        for name in ("clock", "sequential", "combinational"):
            post.emit(f"encoder_{name}_mw", groups[f"{name}_w"] * 1e3)
        post.emit("power_mw", (sum(power.values()) + groups["total_w"]) * 1e3)


def parser():
    parser = post.parser("ramp_post", "Codes, DNL and power of the ramp bench.", samples=128)
    parser.add_argument("--samples-per-lsb", type=float, default=None, help="default: samples / 32")
    parser.add_argument("--encoder-corner", default=None,
                        help="run the encoder's flow and print power_mw at this corner")
    return parser


def main(argv=None):
    return post.main(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
