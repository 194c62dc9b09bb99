import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from pentac.table import MeasureError

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# A scale factor may be followed by F for farads (1fF). Other trailing letters are refused,
# because ngspice takes them for a unit and reads 1.5x as 1.5 F without a warning.
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


def parse_value(text):
    """Return a SPICE number (1f, 1e-15, 0.001p, 2.5fF) as a float, or None."""
    match = VALUE.fullmatch(text)
    if not match:
        return None
    number, scale = match.groups()
    return float(number) * SCALES[scale.lower()] if scale else float(number)


def _logical_lines(stream):
    number, words = 0, []
    for index, raw in enumerate(stream, 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if words:
                words.extend(line[1:].split())
            continue
        if words:
            yield number, words
        number, words = index, line.split()
    if words:
        yield number, words


def read_couplings(path):
    """Capacitance between every two nets of a SPICE netlist, in farads.

    Nets are upper-cased, as SPICE is not case-sensitive. Parallel capacitors are summed,
    and a capacitor to a ground net (VSSA, 0) is a coupling to that net.
    """
    path = Path(path)
    couplings = defaultdict(lambda: defaultdict(float))
    count = 0
    try:
        with path.open() as stream:
            for number, words in _logical_lines(stream):
                if words[0][0] not in "cC":
                    continue
                if len(words) < 4:
                    raise MeasureError(f"{path}: line {number}: capacitor {words[0]} has no value")
                # A multiplier (m=2) or a model name would change the value, so nothing may follow it.
                if len(words) > 4:
                    raise MeasureError(f"{path}: line {number}: {words[0]} has more than a value ({' '.join(words[4:])})")
                first, second = words[1].upper(), words[2].upper()
                value = parse_value(words[3])
                if value is None:
                    raise MeasureError(f"{path}: line {number}: {words[0]} has value {words[3]!r}, not a number")
                count += 1
                if first == second:
                    continue
                couplings[first][second] += value
                couplings[second][first] += value
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    if not count:
        raise MeasureError(f"{path}: no capacitor")
    return {net: dict(neighbours) for net, neighbours in couplings.items()}


@dataclass(frozen=True)
class Row:
    neighbour: str  # neighbour of A
    mirror: str  # the same neighbour seen from B
    a_ff: float
    b_ff: float

    @property
    def difference_ff(self):
        return self.a_ff - self.b_ff


def compare_pairs(couplings, pairs, mirrors=()):
    """For each mirrored pair (A, B), one row for every neighbour n of either member,
    with C(A, n), C(B, mirror(n)) and their difference, worst absolute difference first.

    mirror(n) is n's partner when n is a member of a listed pair or of `mirrors` (pairs
    that map but are not reported), else n itself.
    """
    pairs = [(a.upper(), b.upper()) for a, b in pairs]
    mirror = {}
    for a, b in [*pairs, *((a.upper(), b.upper()) for a, b in mirrors)]:
        if a == b:
            raise MeasureError(f"pair {a}:{b} names one net twice")
        for net in (a, b):
            if net in mirror:
                raise MeasureError(f"net {net} is in two pairs")
            if net not in couplings:
                raise MeasureError(f"no capacitor on net {net}")
        mirror[a], mirror[b] = b, a

    report = {}
    for a, b in pairs:
        neighbours = set(couplings[a]) | {mirror.get(net, net) for net in couplings[b]}
        rows = []
        for net in neighbours:
            other = mirror.get(net, net)
            rows.append(Row(net, other, couplings[a].get(net, 0.0) * 1e15, couplings[b].get(other, 0.0) * 1e15))
        rows.sort(key=lambda row: (-abs(row.difference_ff), row.neighbour))
        report[(a, b)] = rows
    return report


def _pair(text):
    a, colon, b = text.partition(":")
    if not colon or not a or not b or ":" in b:
        raise argparse.ArgumentTypeError(f"{text!r} is not A:B")
    return a, b


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="pentac.couplings", description="Coupling of mirrored nets in an extracted netlist, and its asymmetry."
    )
    parser.add_argument("netlist", help="extracted SPICE netlist (build/extracted/CELL.spice)")
    parser.add_argument("--pair", type=_pair, action="append", required=True, metavar="A:B", help="mirrored nets")
    parser.add_argument(
        "--mirror", type=_pair, action="append", default=[], metavar="A:B", help="mirrored nets that are not reported"
    )
    parser.add_argument("--rows", type=int, default=6, help="rows shown a pair, worst first (0 for all)")
    options = parser.parse_args(argv)
    try:
        report = compare_pairs(read_couplings(options.netlist), options.pair, options.mirror)
    except MeasureError as error:
        print(f"error: {parser.prog}: {error}", file=sys.stderr)
        return 1

    for (a, b), rows in report.items():
        print(f"{a}:{b}")
        print(f"  {'neighbour of A':<16} {'mirror for B':<16} {'C(A) fF':>9} {'C(B) fF':>9} {'A-B fF':>8}")
        for row in rows[: options.rows or None]:
            print(f"  {row.neighbour:<16} {row.mirror:<16} {row.a_ff:9.4f} {row.b_ff:9.4f} {row.difference_ff:+8.4f}")
        if 0 < options.rows < len(rows):
            print(f"  ({len(rows) - options.rows} more)")
    for (a, b), rows in report.items():
        print(f"{a}:{b}.coupling_diff_max_ff = {abs(rows[0].difference_ff):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
