# ----------------------------------------------------------------------------
# mismatch.py   One-sigma local mismatch of the kit's hv MOS devices
# ----------------------------------------------------------------------------
# The kit draws delvto and factuo of each instance with a sigma of its
# coefficient over sqrt(m W L), W the total width in um, and w and l with a
# fixed sigma of 3 nm that does not shrink with area. The coefficients and
# the sigma count of agauss are read from the kit's mismatch files.

import functools
import math
import re
from pathlib import Path

import numpy as np

from . import kit

PARAMETER_FILE  = "sg13g2_moshv_mismatch.lib"
SUBCIRCUIT_FILE = "sg13g2_moshv_mod_mismatch.lib"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The sigma count, the third argument of agauss, as the kit writes it
_COUNT = r"\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*(" + NUMBER + r")\s*\)"
_AREA  = r"/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)"

# PSP instance parameter -> (nominal argument of agauss, scaled by the area)
_DRAWS = {
    "delvto": ("0", True),
    "factuo": ("1", True),
    "w":      ("w", False),
    "l":      ("l", False),
}
# PSP instance parameter -> suffix of its coefficient in the parameter file
_SUFFIX = {"delvto": "delvto_mm", "factuo": "factuo_mm", "w": "dw_mm", "l": "dl_mm"}


# ----------------------------------------------------------------------------
# One sigma of one device
# ----------------------------------------------------------------------------

def vt_sigma_v(device, w_um, l_um, m=1):
    """One sigma of delvto of one device, in V.

    w_um is the device's total width over all its fingers, l_um its length,
    m its multiplier.
    """
    return _area_scaled(device, "delvto", w_um, l_um, m)


def beta_sigma(device, w_um, l_um, m=1):
    """One sigma of factuo, the device's relative current factor, as a fraction."""
    return _area_scaled(device, "factuo", w_um, l_um, m)


def width_sigma_um(device):
    """One sigma of the drawn total width of one instance, in um, whatever its size."""
    return coefficient(device, "w") * 1e6


def length_sigma_um(device):
    """One sigma of the drawn length of one instance, in um, whatever its size."""
    return coefficient(device, "l") * 1e6


def coefficient(device, parameter):
    """One sigma coefficient of `parameter` (delvto, factuo, w or l) of `device`.

    It is the kit's coefficient over the sigma count of its agauss draw: in
    V um for delvto, um for factuo (a fraction times um), and m for w and l.
    """
    kit.device(device)
    if parameter not in _DRAWS:
        raise ValueError(f"unknown mismatch parameter {parameter}; known: {', '.join(_DRAWS)}")
    value, count = _kit_draws(str(kit.models()))[device][parameter]
    return value / count


def _area_scaled(device, parameter, w_um, l_um, m):
    kit.device(device)
    area = _area_um2(w_um, l_um, m)
    sigma = coefficient(device, parameter) / np.sqrt(area)
    return float(sigma) if np.ndim(sigma) == 0 else sigma


def _area_um2(w_um, l_um, m):
    w = np.asarray(w_um, dtype=float)
    l = np.asarray(l_um, dtype=float)
    m = np.asarray(m, dtype=float)
    for name, value in (("width", w), ("length", l), ("multiplier", m)):
        if not (np.all(np.isfinite(value)) and np.all(value > 0)):
            raise ValueError(f"mismatch needs a positive, finite {name}; got {value.tolist()}")
    return m * w * l


# ----------------------------------------------------------------------------
# The kit's files
# ----------------------------------------------------------------------------

def _read(folder, name):
    path = folder / name
    if not path.is_file():
        raise kit.KitError(f"kit mismatch file missing: {path}")
    return path, path.read_text(errors="replace")


@functools.lru_cache(maxsize=None)
def _kit_draws(models):
    """{device: {parameter: (coefficient, sigma count)}} from the kit in `models`."""
    folder = Path(models)
    parameter_path, parameters = _read(folder, PARAMETER_FILE)
    subcircuit_path, subcircuits = _read(folder, SUBCIRCUIT_FILE)

    draws = {}
    for device in kit.DEVICES:
        prefix = device.replace("sg13_", "sg13g2_", 1)
        body = _subcircuit(subcircuits, device, subcircuit_path)
        draws[device] = {}
        for parameter, (nominal, scaled) in _DRAWS.items():
            name = f"{prefix}_{_SUFFIX[parameter]}"
            value = _parameter(parameters, name, parameter_path)
            count = _sigma_count(body, parameter, nominal, name, scaled, subcircuit_path)
            draws[device][parameter] = (value, count)
    return draws


def _parameter(text, name, path):
    found = re.findall(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*({NUMBER})\s*$",
                       text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise kit.KitError(f"{path}: parameter {name} missing")
    if len(set(found)) > 1:
        raise kit.KitError(f"{path}: parameter {name} set more than once: {', '.join(found)}")
    value = float(found[0])
    if not (math.isfinite(value) and value > 0):
        raise kit.KitError(f"{path}: parameter {name} = {found[0]} is not a positive number")
    return value


def _subcircuit(text, device, path):
    match = re.search(rf"^\.subckt\s+{re.escape(device)}\b(.*?)^\.ends\b",
                      text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise kit.KitError(f"{path}: subcircuit {device} missing")
    return match.group(1)


def _sigma_count(body, parameter, nominal, coefficient_name, scaled, path):
    """The sigma count of every agauss draw of `parameter`; they must agree."""
    draws = re.findall(rf"(?<![\w.]){parameter}\s*=\s*'agauss\((.*?)\)'", body)
    if not draws:
        raise kit.KitError(f"{path}: no agauss draw of {parameter}")
    form = (rf"\s*{nominal}\s*,\s*{re.escape(coefficient_name)}\s*"
            + (_AREA if scaled else "") + rf"\s*,\s*{_COUNT}\s*")
    counts = set()
    for draw in draws:
        match = re.fullmatch(form, draw)
        if not match:
            raise kit.KitError(f"{path}: draw of {parameter} has an unknown form: "
                               f"agauss({draw})")
        counts.add(float(match.group(1)))
    if len(counts) != 1 or not next(iter(counts)) > 0:
        raise kit.KitError(f"{path}: draws of {parameter} disagree on the sigma count: "
                           f"{sorted(counts)}")
    return counts.pop()
