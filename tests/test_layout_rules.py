"""The kit's rule licon.15 on the drawn cells: npc encloses every poly licon by 0.1 um.

The rule is in the kit's sky130A.lydrc but not in sky130A_mr.drc, the KLayout deck the sign-off
runs, and Magic's full rules did not flag 0.09 um; this test stands in for it. The check reads
like the kit's line, npc.enclosing(licon.and(poly), 0.1), and also counts a poly licon that
npc does not cover at all.
"""
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).resolve().parent / "faults"
CELLS = ["pentac_slice", "pentac_cmp_tap1", "pentac_cmp_tap31"]
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
ENCLOSURE = 0.1  # um, licon.15


def npc_misses(layout):
    """Places (um) where npc encloses a poly licon by under 0.1 um or not at all."""
    top = layout.top_cell()

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            raise ValueError(f"no layer {layer[0]}/{layer[1]} in {top.name}")
        return db.Region(top.begin_shapes_rec(index))

    poly_licons = region(LICON) & region(POLY)
    if poly_licons.is_empty():
        raise ValueError(f"no poly licon in {top.name}")
    npc = region(NPC)
    short = npc.enclosing_check(poly_licons, round(ENCLOSURE / layout.dbu), False, db.Metrics.Euclidian)
    places = [pair.bbox().center() for pair in short.each()]
    places += [polygon.bbox().center() for polygon in (poly_licons - npc).each()]
    return sorted((round(p.x * layout.dbu, 3), round(p.y * layout.dbu, 3)) for p in places)


def load(script, name):
    spec = importlib.util.spec_from_file_location(name, script)
    module = importlib.util.module_from_spec(spec)
    saved = list(sys.path)
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path[:] = saved
    return module


def box_layout(npc_box):
    """One 0.17 um poly licon on a 0.15 um gate strip, with npc drawn as given (um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    shape = lambda layer, box: top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    shape(POLY, (-0.135, -0.165, 0.135, 0.165))
    shape(LICON, (-0.085, -0.085, 0.085, 0.085))
    layout.layer(*NPC)
    if npc_box:
        shape(NPC, npc_box)
    return layout


def test_enclosure_of_exactly_the_rule_passes():
    assert npc_misses(box_layout((-0.185, -0.185, 0.185, 0.185))) == []


@pytest.mark.parametrize("box", [(-0.175, -0.185, 0.185, 0.185), (-0.185, -0.185, 0.175, 0.185),
                                 (-0.185, -0.175, 0.185, 0.185), (-0.185, -0.185, 0.185, 0.175)])
def test_a_short_side_is_caught_on_each_side(box):
    assert npc_misses(box_layout(box))


def test_a_licon_without_npc_is_caught():
    assert npc_misses(box_layout(None)) == [(0.0, 0.0)]


def test_a_cell_without_poly_licons_fails():
    layout = box_layout((-0.185, -0.185, 0.185, 0.185))
    layout.top_cell().shapes(layout.find_layer(*POLY)).clear()
    with pytest.raises(ValueError):
        npc_misses(layout)


def test_a_cell_without_an_npc_layer_fails():
    layout = db.Layout()
    top = layout.create_cell("no_npc")
    top.shapes(layout.layer(*POLY)).insert(db.Box(-135, -165, 135, 165))
    top.shapes(layout.layer(*LICON)).insert(db.Box(-85, -85, 85, 85))
    with pytest.raises(ValueError):
        npc_misses(layout)


@pytest.fixture(scope="module")
def drawing():
    return load(ROOT / "layout" / "pentac_slice.py", "pentac_slice_rules")


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_cells_meet_licon_15(drawing, cell):
    assert npc_misses(drawing.build(cell).layout) == []


def test_planted_npc_at_the_gate_edge_is_caught(tmp_path):
    for folder in ("layout", "spice"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / "npc_gate_edge.patch")], cwd=tmp_path, check=True)
    planted = load(tmp_path / "layout" / "pentac_slice.py", "pentac_slice_npc_fault")
    misses = npc_misses(planted.build("pentac_cmp_tap1").layout)
    assert (-0.845, 2.31) in misses and (0.845, 2.31) in misses
