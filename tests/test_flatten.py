import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spice"))

import sizes  # noqa: E402
from flatten import flatten, read_subcircuits  # noqa: E402

LIBRARY = """\
.subckt top A B VDD VSS
XMID A inner VDD VSS middle w=2
XLOAD inner VSS kit_cap w=3 l=3
.ends
.subckt middle IN OUT VDD VSS w=1 l=0.15
* a comment
XN OUT IN VSS VSS kit_nfet w={w} l={l} ad={0.29*w}
+ pd={2*w+0.58}
XP OUT IN VDD VDD kit_pfet w={2*w} l=0.15 ; trailing comment
.ends
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "library.spice"
    path.write_text(LIBRARY)
    return read_subcircuits([path])


def test_two_levels(cells):
    lines = flatten(cells, "top", "xtop", ["a", "b", "vdd", "0"], {}, {"middle"})
    assert lines == [
        "xtop.xmid.xn xtop.inner a 0 0 kit_nfet w=2 l=0.15 ad=0.58 pd=4.58",
        "xtop.xmid.xp xtop.inner a vdd vdd kit_pfet w=4 l=0.15",
        "xtop.xload xtop.inner 0 kit_cap w=3 l=3",
    ]


def test_defaults_and_kept_instances(cells):
    lines = flatten(cells, "middle", "xm", ["i", "o", "vdd", "0"], {}, set())
    assert lines[0] == "xm.xn o i 0 0 kit_nfet w=1 l=0.15 ad=0.29 pd=2.58"
    kept = flatten(cells, "top", "xtop", ["a", "b", "vdd", "0"], {}, set())
    assert kept[0] == "xtop.xmid a xtop.inner vdd 0 middle w=2"


def test_unknown_parameter_and_wrong_ports(tmp_path, cells):
    with pytest.raises(ValueError, match="3 nets"):
        flatten(cells, "top", "xtop", ["a", "b", "vdd"], {}, set())
    path = tmp_path / "bad.spice"
    path.write_text(".subckt bad A\nXR A 0 kit_res w={width}\n.ends\n")
    with pytest.raises(ValueError, match="width"):
        flatten(read_subcircuits([path]), "bad", "xb", ["a"], {}, set())


def test_ramp_core_carries_every_comparator():
    text = (ROOT / "bench" / "ramp_core.inc").read_text()
    cells = read_subcircuits([ROOT / "spice" / "pentac_core.spice",
                              *(ROOT / "spice").glob("pentac_cmp_[np]tail*.spice")])
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("xcore.")]
    assert len(instances) == len(set(instances))
    for c in sizes.COMPARATORS:
        latch = next(line for line in text.splitlines() if line.startswith(f"xcore.xcmp{c.tap}.xsa "))
        assert latch.split()[10:] == [c.latch, *c.latch_params().split()]
        lifted = [name for name in instances if name.startswith(f"xcore.xcmp{c.tap}.")]
        assert len(lifted) == len(cells[c.cell].body)
        for pin in (".xsa,8", ".xsr,5", ".xswip,4", ".xswrp,4"):
            assert f".probe i(xcore.xcmp{c.tap}{pin})" in text
    core_line = (ROOT / "bench" / "core.inc").read_text().split("\n", 1)[1].replace("\n+", "")
    nets = [word for word in core_line.split()[1:-1]]
    assert nets == ["0" if port in ("VSSA", "VSSD") else port.lower() for port in cells["pentac_core"].ports]
