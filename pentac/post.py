import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from pentac.measure import Rails
from pentac.table import MeasureError


@dataclass(frozen=True)
class Setup:
    directory: Path
    corner: str
    rails: Rails


def _number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} is {text!r}, not a number") from None


def environment():
    """Run folder, corner and rails that signoff passes to a post script."""
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("SIGNOFF_DIR is not set")
    rails = Rails(_number("SIGNOFF_VDD"), _number("SIGNOFF_VREFP"), _number("SIGNOFF_VREFN"))
    return Setup(Path(directory), os.environ.get("SIGNOFF_CORNER", ""), rails)


def parser(prog, description, samples=None, latency=True):
    """Options of a post script. samples adds the sampled-record options
    (first sample edge and count), latency the cycles from sample to DOUT."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    if samples is not None:
        parser.add_argument("--from-ns", type=float, required=True, help="first sample edge at or after this time")
        parser.add_argument("--samples", type=int, default=samples)
    if latency:
        parser.add_argument("--latency", type=int, default=2, help="clock cycles from sample to DOUT")
    return parser


def emit(name, value):
    if isinstance(value, int) and not isinstance(value, bool):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {float(value):.6g}")


def note(text):
    print(f"note: {text}")


def main(parser, measure, argv=None):
    """Parse the options, measure and return the exit code. A record that
    cannot be measured ends the script with one line and exit code 1."""
    options = parser.parse_args(argv)
    try:
        measure(options, environment())
    except MeasureError as error:
        sys.stdout.flush()
        print(f"error: {parser.prog}: {error}", file=sys.stderr)
        return 1
    return 0
