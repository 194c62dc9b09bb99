import importlib.util
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "pentac_slice.py"
LVTN = (125, 44)


@pytest.fixture(scope="module")
def drawing():
    spec = importlib.util.spec_from_file_location("pentac_slice_drawing", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
