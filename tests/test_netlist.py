# ----------------------------------------------------------------------------
# test_netlist.py   Netlists of the drawn schematics against the first cut
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from pownoise import netlist
from pownoise.netlist import NetlistError

CELLS    = ["tia_pair", "tia_mirror", "tia_ota", "tia_feedback", "tia"]
EXPECTED = Path(__file__).resolve().parent / "cases" / "first_cut.spice"

PAIR = """.subckt tia_pair inn vref out dm tail vdd
XM1 out inn  tail vdd sg13_hv_pmos w=400u l=1u ng=40 m=1
XM2 dm  vref tail vdd sg13_hv_pmos w=400u l=1u ng=40 m=1
.ends tia_pair
"""


def pair(tmp_path, text=PAIR):
    path = tmp_path / "tia_pair.spice"
    path.write_text(text)
    return netlist.read(path)["tia_pair"]


def found(expected_text, actual_text, tmp_path):
    expected = pair(tmp_path, expected_text)
    return netlist.differences(expected, pair(tmp_path, actual_text))


# ----------------------------------------------------------------------------
# Schematics as drawn
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_schematic_netlists_to_the_first_cut(netlists, cell):
    circuits = netlist.read(netlists / f"{cell}.spice")
    assert list(circuits) == [cell]
    assert netlist.differences(netlist.read(EXPECTED)[cell], circuits[cell]) == []


def test_expected_file_holds_every_cell():
    assert sorted(netlist.read(EXPECTED)) == sorted(CELLS)


# ----------------------------------------------------------------------------
# Differences
# ----------------------------------------------------------------------------

def test_port_order_differs(tmp_path):
    changed = PAIR.replace("inn vref out dm", "vref inn out dm")
    assert found(PAIR, changed, tmp_path) == [
        "ports vref inn out dm tail vdd, expected inn vref out dm tail vdd"]


def test_extra_and_missing_devices_both_ways(tmp_path):
    three = PAIR.replace(".ends", "XM3 dm vref tail vdd sg13_hv_pmos w=1u l=1u ng=1 m=1\n.ends")
    assert found(PAIR, three, tmp_path) == ["XM3 not expected"]
    assert found(three, PAIR, tmp_path) == ["XM3 missing"]


def test_swapped_gates_differ(tmp_path):
    swapped = PAIR.replace("out inn  tail", "out vref tail").replace("dm  vref tail", "dm inn tail")
    assert found(PAIR, swapped, tmp_path) == [
        "XM1 on out vref tail vdd, expected out inn tail vdd",
        "XM2 on dm inn tail vdd, expected dm vref tail vdd"]


def test_width_just_past_equal_differs(tmp_path):
    wider = PAIR.replace("XM2 dm  vref tail vdd sg13_hv_pmos w=400u",
                         "XM2 dm  vref tail vdd sg13_hv_pmos w=400.001u")
    assert found(PAIR, wider, tmp_path) == [
        "XM2 has l=1e-06 m=1 ng=40 w=0.000400001, expected l=1e-06 m=1 ng=40 w=0.0004"]
    assert found(wider, PAIR, tmp_path) != []


def test_model_differs(tmp_path):
    thin = PAIR.replace("XM1 out inn  tail vdd sg13_hv_pmos", "XM1 out inn tail vdd sg13_lv_pmos")
    assert found(PAIR, thin, tmp_path) == ["XM1 is sg13_lv_pmos, expected sg13_hv_pmos"]


def test_same_value_in_other_units_agrees(tmp_path):
    scaled = PAIR.replace("w=400u l=1u", "W=0.4m l=1000n")
    assert found(PAIR, scaled, tmp_path) == []


# ----------------------------------------------------------------------------
# Netlists that can't be read
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="No such file"):
        netlist.read(tmp_path / "tia_pair.spice")


def test_netlist_cut_short_fails(netlists, tmp_path):
    text = (netlists / "tia_ota.spice").read_text()
    cut = tmp_path / "tia_ota.spice"
    cut.write_text(text[: text.index("XMBN")])
    with pytest.raises(NetlistError, match="tia_ota has no .ends"):
        netlist.read(cut)


def test_empty_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no subcircuit"):
        pair(tmp_path, "** sch_path: tia_pair.sch\n")


@pytest.mark.parametrize("line, message", [
    ("XM1 out inn tail w=400u vdd sg13_hv_pmos", "after the parameters"),
    ("XM1 out inn tail vdd sg13_hv_pmos w= l=1u", "bad parameter"),
    ("XM1 out inn tail vdd sg13_hv_pmos w=1u w=2u", "bad parameter"),
    ("XM1 sg13_hv_pmos", "no nodes or no model"),
    ("XM2 dm vref tail vdd sg13_hv_pmos w=400u l=1u ng=40 m=1", "XM2 given twice"),
    ("*.PININFO inn:I\n.param w=1u", "not a device line"),
    (".subckt inner a b", "inside tia_pair"),
])
def test_garbled_line_fails(tmp_path, line, message):
    text = PAIR.replace(".ends", f"{line}\n.ends")
    with pytest.raises(NetlistError, match=message):
        pair(tmp_path, text)


def test_line_outside_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError, match="outside a subcircuit"):
        pair(tmp_path, "XM9 a b c d sg13_hv_pmos w=1u\n" + PAIR)


def test_ends_of_another_name_fails(tmp_path):
    with pytest.raises(NetlistError, match="closes tia_pair"):
        pair(tmp_path, PAIR.replace(".ends tia_pair", ".ends tia_mirror"))


def test_continued_line_is_joined(tmp_path):
    text = PAIR.replace("XM2 dm  vref tail vdd sg13_hv_pmos w=400u",
                        "XM2 dm  vref tail vdd\n+ sg13_hv_pmos w=400u")
    assert found(PAIR, text, tmp_path) == []


def test_continuation_of_nothing_fails(tmp_path):
    with pytest.raises(NetlistError, match="continuation of nothing"):
        pair(tmp_path, "+ vdd\n" + PAIR)


def test_subcircuit_given_twice_fails(tmp_path):
    with pytest.raises(NetlistError, match="without a new name"):
        pair(tmp_path, PAIR + PAIR)
