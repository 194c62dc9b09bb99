"""The drawing of the comparator cells: devices against the size table, and the kit's rule
licon.15, npc enclosing every poly licon by 0.1 um.

licon.15 is in the kit's sky130A.lydrc but not in sky130A_mr.drc, the KLayout deck the sign-off
runs, and Magic's full rules did not flag 0.09 um; these tests stand in for it. The check reads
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
LVTN = (125, 44)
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
    return load(ROOT / "layout" / "pentac_slice.py", "pentac_slice_drawing")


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


def test_pair_model_follows_the_size_table(drawing):
    for c in drawing.sizes.COMPARATORS:
        model, width, length, _ = drawing.device_sizes(c.tap)[f"{c.tail}tail.pair"]
        assert model == f"{'pfet' if c.tail == 'p' else 'nfet'}_01v8" + ("_lvt" if c.vt == "lvt" else "")
        assert (width, length) == c.pair


@pytest.mark.parametrize("tap", [1, 31])
def test_standard_vt_pair_has_no_lvtn(drawing, tap):
    layout = drawing.build(f"pentac_cmp_tap{tap}").layout
    top = layout.top_cell()
    lvtn = db.Region(top.begin_shapes_rec(layout.find_layer(*LVTN)))
    gates = db.Region(top.begin_shapes_rec(layout.find_layer(66, 20))) & db.Region(top.begin_shapes_rec(layout.find_layer(65, 20)))

    # pair fingers by their W and L
    c = drawing.sizes.comparator(tap)
    _, width, length, fingers = drawing.device_sizes(tap)[f"{c.tail}tail.pair"]
    finger = (round(length / layout.dbu), round(width / fingers / layout.dbu))
    pair_gates = db.Region([polygon for polygon in gates.each() if (polygon.bbox().width(), polygon.bbox().height()) == finger])
    assert not pair_gates.is_empty()
    assert (pair_gates & lvtn).is_empty()
