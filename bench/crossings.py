#!/usr/bin/env python3
"""Writes build/crossings/pentac.toml: the sign-off configuration with the corners
replaced by the crossings that the specification's ranges allow, for design runs
outside CI. Nothing here is judged by CI."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Crossings of the specification's ranges: name, process, supply, temperature, passives
CROSSINGS = [
    ("ss_cold", "ss", 1.62, -20, "high"),
    ("ff_lowv_hot", "ff", 1.62, 85, "low"),
    ("ss_cold_low_rc", "ss", 1.62, -20, "low"),
    ("ff_hot_high_rc", "ff", 1.98, 85, "high"),
]


def corners():
    text = "# CORNERS\n# Crossings of the specification's ranges, for design runs only\n\n"
    for name, process, vdd, temp, passives in CROSSINGS:
        text += (f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                 f'res = "{passives}"\ncap = "{passives}"\nparams = {{vrefp = 1.6, vrefn = 0.2}}\n\n')
    return text


def main():
    limits = (ROOT / "signoff/pentac.limits.toml").read_text()
    head, rest = limits.split("# CORNERS", 1)
    body = rest[rest.index("# SPECIFICATION ROWS"):]
    # Rows fixed to corners that are not crossings run at every crossing instead.
    body = re.sub(r'(?m)^corners = \[.*\]\n', "", body)
    body = re.sub(r'(?m)^reason = ".*"\n', "", body)
    out = ROOT / "build/crossings"
    out.mkdir(parents=True, exist_ok=True)
    (out / "pentac.limits.toml").write_text(head + corners() + body)

    config = (ROOT / "signoff/pentac.toml").read_text()
    config = config.replace('include = "signoff/pentac.limits.toml"', 'include = "build/crossings/pentac.limits.toml"')
    config = re.sub(r'(?m)^corners = \[.*\]\n', "", config)
    config = re.sub(r'(?m)^reason = ".*"\n', "", config)
    (out / "pentac.toml").write_text(config)
    return 0


if __name__ == "__main__":
    sys.exit(main())
