#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "spice"))

import sizes  # noqa: E402
from pentac.command import Ngspice, command_deck  # noqa: E402
from pentac.table import MeasureError  # noqa: E402

# Range ends of each tail and the side of the tap's decoupling square
RANGE_ENDS = {"p": (1, sizes.PTAIL_TAPS), "n": (sizes.PTAIL_TAPS + 1, sizes.TAPS)}
TAP_CAP_SIDE = {"p": 50, "n": 31.6}
MAX_STEP_PS = 200        # with RELTOL, checked against 5 ps by make step-check
RELTOL = 1e-5            # at the default 1e-3, 5 ps for the same trips takes 3.5 times as long
SEARCH_STEPS = 9         # bisection runs over +-25.6 mV, 0.1 mV left
FIGURE = re.compile(r"^(offset_mv|hysteresis_mv) = (\S+)\s*$", re.M)


def dut(tail, range_end, max_step_ps, search_steps=SEARCH_STEPS, reltol=RELTOL):
    """Tap, comparator of the tap's flavour with its sizes, the run's step control and its search."""
    tap = RANGE_ENDS[tail][range_end]
    c = sizes.comparator(tap)
    clock = "ckb" if tail == "p" else "ck"
    return "\n".join([
        f"* tap {tap}, {c.vt} pair",
        f".param tap={tap} tap_cap_side={TAP_CAP_SIDE[tail]} max_step={max_step_ps}p search_steps={search_steps}",
        f"XDUT vin tap {clock} smp smpb q qb vdda 0 {c.cell} {c.params()}",
        f".option reltol={reltol:g}",
        "",
    ])


def figures(log):
    """The search's figures as printed by the deck; a log without the offset is no result."""
    found = FIGURE.findall(log)
    if "offset_mv" not in dict(found):
        raise MeasureError("the search printed no offset")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset and hysteresis of a range-end comparator.")
    parser.add_argument("--tail", choices="pn", required=True)
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP_PS)
    parser.add_argument("--search-steps", type=int, default=SEARCH_STEPS)
    parser.add_argument("--reltol", type=float, default=RELTOL)
    options = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        value = float(os.environ["SIGNOFF_RANGE_END"])
        if value not in (0, 1):
            raise ValueError(value)
        range_end = int(value)
    except (KeyError, ValueError) as error:
        print(f"error: offset: SIGNOFF_DIR and SIGNOFF_RANGE_END (0 or 1) must be set ({error})", file=sys.stderr)
        return 1

    (folder / "dut.spice").write_text(dut(options.tail, range_end, options.max_step_ps, options.search_steps, options.reltol))
    try:
        log = Ngspice(command_deck(ROOT / "bench" / "offset.sp", folder), folder, "offset").result()
        for name, value in figures(log):
            print(f"{name} = {value}")
    except MeasureError as error:
        print(f"error: offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
