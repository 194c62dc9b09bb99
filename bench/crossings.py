#!/usr/bin/env python3
"""Writes build/crossings/pentac.toml: the sign-off configuration with the corners
replaced by the crossings that the specification's ranges allow, for design runs
outside CI. Nothing here is judged by CI."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CROSSINGS = '''# CORNERS
# Crossings of the specification's ranges, for design runs only

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"
params = {vrefp = 1.6, vrefn = 0.2}

[[corner]]
name = "ff_lowv_hot"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"
params = {vrefp = 1.6, vrefn = 0.2}

[[corner]]
name = "ss_cold_low_rc"
process = "ss"
vdd = 1.62
temp = -20
res = "low"
cap = "low"
params = {vrefp = 1.6, vrefn = 0.2}

[[corner]]
name = "ff_hot_high_rc"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"
params = {vrefp = 1.6, vrefn = 0.2}

'''


def main():
    limits = (ROOT / "signoff/pentac.limits.toml").read_text()
    head, rest = limits.split("# CORNERS", 1)
    body = rest[rest.index("# SPECIFICATION ROWS"):]
    # Rows fixed to corners that are not crossings run at every crossing instead.
    body = re.sub(r'(?m)^corners = \[.*\]\n', "", body)
    body = re.sub(r'(?m)^reason = ".*"\n', "", body)
    out = ROOT / "build/crossings"
    out.mkdir(parents=True, exist_ok=True)
    (out / "pentac.limits.toml").write_text(head + CROSSINGS + body)

    config = (ROOT / "signoff/pentac.toml").read_text()
    config = config.replace('include = "signoff/pentac.limits.toml"', 'include = "build/crossings/pentac.limits.toml"')
    config = re.sub(r'(?m)^corners = \[.*\]\n', "", config)
    config = re.sub(r'(?m)^reason = ".*"\n', "", config)
    (out / "pentac.toml").write_text(config)
    return 0


if __name__ == "__main__":
    sys.exit(main())
