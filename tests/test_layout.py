# ----------------------------------------------------------------------------
# test_layout.py   Layout generators drawn from the design point
# ----------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from pownoise.layout import build, tech
from pownoise.layout.primitives import Box, Canvas, Gate, abba, mos_row, via_stack

ROOT = Path(__file__).resolve().parents[1]
DESIGN = json.loads((ROOT / "design" / "tia.json").read_text())


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    return layout, top, region


def gates(region):
    return (region(tech.GATPOLY) & region(tech.ACTIV)).merged()

# ----------------------------------------------------------------------------
# Whole cells
# ----------------------------------------------------------------------------


def test_pair_has_every_finger_and_two_dummies_per_row(tmp_path):
    out = tmp_path / "tia_pair.gds"
    build.build("tia_pair", DESIGN, out)
    _, top, region = read(out)
    fingers = gates(region)
    pair = DESIGN["pair"]
    assert top.name == "tia_pair"
    assert fingers.count() == 2 * pair["fingers"] + 2 * pair["rows"]
    widths = {round(p.bbox().height() * tech.DBU_UM, 3) for p in fingers.each()}
    lengths = {round(p.bbox().width() * tech.DBU_UM, 3) for p in fingers.each()}
    assert widths == {pair["w_um"] / pair["fingers"]}
    assert lengths == {pair["l_um"]}


def test_pair_gates_lie_in_pSD_NWell_and_thick_oxide(tmp_path):
    out = tmp_path / "tia_pair.gds"
    build.build("tia_pair", DESIGN, out)
    _, _, region = read(out)
    fingers = gates(region)
    for layer in (tech.PSD, tech.NWELL, tech.THICKGATEOX):
        assert (fingers - region(layer)).is_empty()


def test_mirror_finger_count_and_no_pSD_on_gates(tmp_path):
    out = tmp_path / "tia_mirror.gds"
    build.build("tia_mirror", DESIGN, out)
    _, top, region = read(out)
    fingers = gates(region)
    expected = (2 * DESIGN["mirror"]["fingers"] + 2) + 2 * (DESIGN["cascode"]["fingers"] + 2)
    assert top.name == "tia_mirror"
    assert fingers.count() == expected
    assert (fingers & region(tech.PSD)).is_empty()
    assert (fingers - region(tech.THICKGATEOX)).is_empty()


def test_pair_follows_a_new_design_point(tmp_path):
    design = copy.deepcopy(DESIGN)
    design["pair"].update(w_um=80.0, l_um=2.0, fingers=16)
    out = tmp_path / "tia_pair.gds"
    build.build("tia_pair", design, out)
    _, _, region = read(out)
    fingers = gates(region)
    assert fingers.count() == 2 * 16 + 4
    assert {round(p.bbox().width() * tech.DBU_UM, 3) for p in fingers.each()} == {2.0}

# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("change, words", [
    (dict(fingers=12), "ABBA"),
    (dict(fingers=42), "two-finger units"),
    (dict(rows=3), "two rows"),
    (dict(l_um=0.395), "minimum"),
])
def test_pair_refuses_a_design_it_cannot_draw(tmp_path, change, words):
    design = copy.deepcopy(DESIGN)
    design["pair"].update(change)
    with pytest.raises(ValueError, match=words):
        build.build("tia_pair", design, tmp_path / "x.gds")


def test_hv_nmos_length_limit_is_exact():
    layout = db.Layout()
    canvas = Canvas(layout, layout.create_cell("row"))
    mos_row(canvas, 0, 0, 2000, tech.GATE_L_MIN_HV_NMOS, [Gate("top")], "nmos")
    with pytest.raises(ValueError, match="minimum"):
        mos_row(canvas, 0, 0, 2000, tech.GATE_L_MIN_HV_NMOS - tech.GRID, [Gate("top")], "nmos")


def test_abba_order_and_refusal():
    assert abba(8) == list("ABBAABBA")
    with pytest.raises(ValueError):
        abba(6)


def test_via_stack_keeps_its_endcaps_and_refuses_a_small_box():
    layout = db.Layout()
    canvas = Canvas(layout, layout.create_cell("via"))
    box = Box(0, 0, 1000, 300)
    via_stack(canvas, box)
    vias = db.Region(canvas.cell.shapes(canvas.layer(tech.VIA1)))
    inner = db.Region(db.Box(50, 50, 950, 250))
    assert vias.count() == 2
    assert (vias - inner).is_empty()
    with pytest.raises(ValueError):
        via_stack(canvas, Box(0, 0, 1000, 280))
