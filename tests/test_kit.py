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
