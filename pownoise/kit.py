# ----------------------------------------------------------------------------
# kit.py   SG13G2 facts used by the tool
# ----------------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NAME = "ihp-sg13g2"


class KitError(ValueError):
    """A kit, device or corner that the tool does not know."""


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:       str
    polarity:   int      # +1 NMOS, -1 PMOS
    w_min_um:   float    # per finger
    w_max_um:   float    # per finger
    l_min_um:   float
    l_max_um:   float


# Limits of the kit's PCells (sg13g2_tech_mod.json, nmosHV_* and pmosHV_*)
DEVICES = {
    "sg13_hv_nmos": Device("sg13_hv_nmos", +1, 0.30, 10.0, 0.45, 10.0),
    "sg13_hv_pmos": Device("sg13_hv_pmos", -1, 0.30, 10.0, 0.40, 10.0),
}

# Gate oxide capacitance in F/m2, epsroxo = 3.9 over toxo of the typical
# corner (sg13g2_moshv_parm.lib, models sg13g2_hv_nmos_psp and
# sg13g2_hv_pmos_psp). The other corners scale toxo by 0.96 to 1.04.
OXIDE_CAPACITANCE = {
    "sg13_hv_nmos": 3.9 * 8.8541878128e-12 / 7.4256e-9,
    "sg13_hv_pmos": 3.9 * 8.8541878128e-12 / 6.945e-9,
}


# ----------------------------------------------------------------------------
# Parasitic resistances
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Parasitics:
    """Gate and substrate resistances of one device's PSP card.

    The card sets rbulko and rwello to a coefficient times ng/w, and PSP
    puts NF times each in every finger, so the substrate network of a
    device is the coefficient over the finger width, whatever the finger
    count. The gate resistance follows PSP's RG with the gate contacted at
    both ends (ngcon = 2 in the kit's subcircuit): a distributed part per
    finger, the fingers in parallel, and rgo once for the device.
    """
    bulk_ohm_um:  float    # rbulko * w / ng
    well_ohm_um:  float    # rwello * w / ng
    rshg_ohm:     float    # gate sheet resistance, per square
    rgo_ohm:      float    # gate resistance beside the distributed part
    rint_ohm_um2: float    # gate contact resistance
    lvaro_um:     float    # length offset and its 1/L term
    lvarl:        float
    xgw_um:       float    # gate contact to channel edge, PSP's default


# sg13g2_moshv_parm.lib, models sg13g2_hv_nmos_psp and sg13g2_hv_pmos_psp
PARASITICS = {
    "sg13_hv_nmos": Parasitics(2000.0, 2000.0, 20.0, 35.0, 3.0856, 0.03499, -0.09125, 0.1),
    "sg13_hv_pmos": Parasitics(2000.0, 1000.0, 40.0, 15.0, 0.0, -0.001735, 0.0, 0.1),
}
GATE_CONTACTS = 2


def fingers(name, w_um):
    """Fewest fingers that keep each within the device's widest finger."""
    widest = device(name).w_max_um
    return np.maximum(1.0, np.ceil(np.asarray(w_um, dtype=float) / widest - 1e-9))


def substrate_ohm(name, w_um, count):
    """Bulk plus well resistance of the substrate network, in ohm."""
    card = _parasitics(name)
    finger = np.asarray(w_um, dtype=float) / count
    return (card.bulk_ohm_um + card.well_ohm_um) / finger


def gate_ohm(name, w_um, l_um, count):
    """Gate resistance of `count` fingers in parallel, in ohm."""
    card = _parasitics(name)
    finger = np.asarray(w_um, dtype=float) / count
    l_um = np.asarray(l_um, dtype=float)
    length = l_um + card.lvaro_um * (1.0 + card.lvarl / l_um)
    spread = card.rshg_ohm * (finger / (3 * GATE_CONTACTS) + card.xgw_um) / (
        GATE_CONTACTS * length)
    return (spread + card.rint_ohm_um2 / (finger * length)) / count + card.rgo_ohm


def _parasitics(name):
    device(name)
    return PARASITICS[name]


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

MODEL_LIBRARY = "cornerMOShv.lib"

# MOS corner to library section and temperature in C, as locked for the TIA
CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss": ("mos_ss", 85.0),
    "ff": ("mos_ff", -40.0),
    "sf": ("mos_sf", 27.0),
    "fs": ("mos_fs", 27.0),
}

SUPPLY_V = 3.3


# ----------------------------------------------------------------------------
# Look-ups
# ----------------------------------------------------------------------------

def check(kit=NAME):
    """Refuse every kit but SG13G2."""
    if kit != NAME:
        raise KitError(f"kit {kit} is not supported; pownoise knows {NAME} only")
    return kit


def root(kit=NAME):
    """The kit's folder under $PDK_ROOT."""
    check(kit)
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit


def models(kit=NAME):
    return root(kit) / "libs.tech" / "ngspice" / "models"


def spiceinit(kit=NAME):
    return root(kit) / "libs.tech" / "ngspice" / ".spiceinit"


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise KitError(f"unknown device {name}; known: {', '.join(DEVICES)}") from None


def corner(name):
    """(library section, temperature in C) of a MOS corner."""
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown MOS corner {name}; known: {', '.join(CORNERS)}") from None


def model_line(corner_name, kit=NAME):
    """The .lib line that loads the hv MOS models of a corner."""
    section, _ = corner(corner_name)
    return f".lib {models(kit) / MODEL_LIBRARY} {section}"


def check_size(name, w_um, l_um):
    """Refuse a finger width or length outside the kit's range."""
    part = device(name)
    if not part.w_min_um <= w_um <= part.w_max_um:
        raise KitError(f"{name}: finger width {w_um} um outside "
                       f"{part.w_min_um} to {part.w_max_um} um")
    if not part.l_min_um <= l_um <= part.l_max_um:
        raise KitError(f"{name}: length {l_um} um outside "
                       f"{part.l_min_um} to {part.l_max_um} um")
