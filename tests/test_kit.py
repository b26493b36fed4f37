# ----------------------------------------------------------------------------
# test_kit.py   Tests of the SG13G2 facts
# ----------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import pytest

from pownoise import kit

ROOT = Path(__file__).resolve().parents[1]


def test_an_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="kit nokit is not supported"):
        kit.check("nokit")
    with pytest.raises(kit.KitError):
        kit.models("nokit")


def test_corner_temperatures_follow_the_locked_corners():
    limits = tomllib.loads((ROOT / "signoff" / "tia.limits.toml").read_text())
    for entry in limits["corner"]:
        _, temperature = kit.corner(entry["process"])
        assert temperature == entry["temp"], entry["name"]


def test_every_corner_section_is_in_the_model_library():
    library = (kit.models() / kit.MODEL_LIBRARY).read_text()
    for name in kit.CORNERS:
        section, _ = kit.corner(name)
        assert f".LIB {section}\n" in library
        assert kit.model_line(name).endswith(f"{kit.MODEL_LIBRARY} {section}")


def test_oxide_capacitance_follows_the_model_cards():
    cards = (kit.models() / "sg13g2_moshv_parm.lib").read_text()
    for name in kit.DEVICES:
        flavour = name.split("_")[-1]
        match = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_{flavour}_toxo'", cards)
        assert match, name
        thickness = float(match.group(1))
        assert kit.OXIDE_CAPACITANCE[name] == pytest.approx(3.9 * 8.8541878128e-12 / thickness)
        assert 4e-3 < kit.OXIDE_CAPACITANCE[name] < 6e-3


def test_unknown_device_and_corner_are_refused():
    with pytest.raises(kit.KitError, match="unknown device"):
        kit.device("sg13_lv_nmos")
    with pytest.raises(kit.KitError, match="unknown MOS corner"):
        kit.corner("mos_tt")


@pytest.mark.parametrize("name, w, l, good", [
    ("sg13_hv_nmos", 1.0,   0.45, True),
    ("sg13_hv_nmos", 1.0,   0.44, False),
    ("sg13_hv_pmos", 1.0,   0.40, True),
    ("sg13_hv_pmos", 1.0,   0.39, False),
    ("sg13_hv_pmos", 10.0,  10.0, True),
    ("sg13_hv_pmos", 10.01, 1.0,  False),
    ("sg13_hv_nmos", 0.29,  1.0,  False),
    ("sg13_hv_nmos", 1.0,   10.01, False),
])
def test_sizes_inside_the_kit_range(name, w, l, good):
    if good:
        kit.check_size(name, w, l)
    else:
        with pytest.raises(kit.KitError):
            kit.check_size(name, w, l)


# ----------------------------------------------------------------------------
# Parasitic resistances
# ----------------------------------------------------------------------------

def _card(flavour):
    """Parameters of the non-RF card of one flavour, as text values."""
    cards = (kit.models() / "sg13g2_moshv_parm.lib").read_text()
    start = cards.index(f".model sg13g2_hv_{flavour}_psp ")
    end = cards.index(".model", start + 1)
    return dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", cards[start:end]))


def test_parasitics_follow_the_model_cards():
    for name, card in kit.PARASITICS.items():
        values = _card(name.split("_")[-1])
        assert values["rbulko"] == f"'{card.bulk_ohm_um * 1e-6:g} * ng/w'", name
        assert values["rwello"] == f"'{card.well_ohm_um * 1e-6:g} * ng/w'", name
        assert float(values["rshg"].strip("'")) == card.rshg_ohm
        assert float(values["rgo"].strip("'")) == card.rgo_ohm
        assert float(values["rint"]) == pytest.approx(card.rint_ohm_um2 * 1e-12, rel=1e-6, abs=0)
        assert float(values["lvaro"]) == pytest.approx(card.lvaro_um * 1e-6)
        assert float(values["lvarl"]) == card.lvarl
        assert "xgw" not in values and "ngcon" not in values
        assert float(values["rvpoly"]) == 0 and float(values["dlsil"]) == 0


@pytest.mark.parametrize("name", list(kit.DEVICES))
def test_parasitics_meet_the_operating_point_of_ngspice(name, tmp_path):
    from pownoise import spice
    sizes = [(10.0, 1, 1.0), (5.0, 1, 0.45), (100.0, 10, 0.45), (2000.0, 200, 4.0),
             (34.0, 4, 2.0)]
    sign = kit.device(name).polarity
    lines = ["* gate and substrate resistances", kit.model_line("tt"), ".temp 27",
             f"Vd d 0 dc {sign}", f"Vg g 0 dc {sign * 1.2}"]
    names = []
    for index, (w_um, count, l_um) in enumerate(sizes):
        lines.append(f"XM{index} d g 0 0 {name} w={w_um}u l={l_um}u ng={count} m=1")
    lines += [".control", "op"]
    for index in range(len(sizes)):
        pin = f"@n.xm{index}.n{name}"
        lines += [f"let rg_{index} = {pin}[rg]",
                  f"let rsub_{index} = ({pin}[lp_rbulk] + {pin}[lp_rwell]) / {sizes[index][1]}",
                  f'echo "rg_{index} = $&rg_{index}"', f'echo "rsub_{index} = $&rsub_{index}"']
        names += [f"rg_{index}", f"rsub_{index}"]
    lines += [".endc", ".end", ""]
    figures = spice.run("\n".join(lines), names, tmp_path / "run")
    for index, (w_um, count, l_um) in enumerate(sizes):
        assert float(kit.gate_ohm(name, w_um, l_um, count)) == pytest.approx(
            figures[f"rg_{index}"], rel=1e-5)
        assert float(kit.substrate_ohm(name, w_um, count)) == pytest.approx(
            figures[f"rsub_{index}"], rel=1e-5)


@pytest.mark.parametrize("w_um, count", [(0.3, 1), (10.0, 1), (10.01, 2), (20.0, 2),
                                         (17507.0, 1751)])
def test_fingers_are_at_most_the_widest(w_um, count):
    assert kit.fingers("sg13_hv_pmos", w_um) == count


def test_parasitics_of_an_unknown_device_are_refused():
    with pytest.raises(kit.KitError, match="unknown device"):
        kit.gate_ohm("sg13_lv_nmos", 10.0, 1.0, 1)
    with pytest.raises(kit.KitError, match="unknown device"):
        kit.substrate_ohm("sg13_lv_pmos", 10.0, 1)
