# ----------------------------------------------------------------------------
# flicker.py   Fit of KF, AF and EF to the .noise tables
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit

LIMIT_DB          = 1.0     # worst residual of one set; error at the held-out length
HELD_OUT_L_UM     = 2.0
FLICKER_OVER_WHITE = 10.0   # flicker part at least this many times the white part
SPOT_HZ           = 100.0   # frequency of the current plot

TABLES  = Path("build/tables")
FIT     = TABLES / "flicker_fit.json"
REPORT  = Path("doc/flicker_fit.md")
PLOTS   = Path("build/plots")
FIGURES = Path("doc/figures")
COMMAND = "make flicker"

NOISE_KEYS = ("noise_l_um", "noise_w_um", "noise_vgs_v", "noise_vds_v", "noise_id_a",
              "noise_gm_s", "noise_freq_hz", "noise_svg_v2_hz", "noise_white_v2_hz",
              "noise_gamma")

DB = 10.0 / math.log(10.0)


class FlickerError(ValueError):
    """A table that can't be fitted, or a fit that can't be read."""


# ----------------------------------------------------------------------------
# Noise tables
# ----------------------------------------------------------------------------

@dataclass
class Noise:
    """The .noise part of one device's table at one corner."""
    device:      str
    corner:      str
    l_um:        np.ndarray   # [n]
    w_um:        np.ndarray   # [n]
    vgs_v:       np.ndarray   # [n]
    vds_v:       np.ndarray   # [n]
    id_a:        np.ndarray   # [n]
    gm_s:        np.ndarray   # [n]
    freq_hz:     np.ndarray   # [m]
    svg_v2_hz:   np.ndarray   # [n, m], gate-referred
    white_v2_hz: np.ndarray   # [n]
    gamma:       np.ndarray   # [n]


def table_path(tables, device, corner):
    return Path(tables) / f"{device}_{corner}.npz"


def noise_from_arrays(arrays, device, corner, source="the table"):
    """Noise of `arrays` (a mapping of the noise keys), checked for shape and sign."""
    missing = [key for key in NOISE_KEYS if key not in arrays]
    if missing:
        raise FlickerError(f"{source} lacks {', '.join(missing)}")
    values = {}
    for key in NOISE_KEYS:
        try:
            values[key] = np.asarray(arrays[key], dtype=float)
        except (TypeError, ValueError):
            raise FlickerError(f"{source}: {key} is not numeric") from None

    freq = values["noise_freq_hz"]
    count = values["noise_l_um"].shape
    if len(count) != 1 or count[0] == 0:
        raise FlickerError(f"{source}: noise_l_um has shape {count}, expected (n,) with n > 0")
    if freq.ndim != 1 or freq.size < 2:
        raise FlickerError(f"{source}: noise_freq_hz has shape {freq.shape}, "
                           "expected (m,) with m > 1")
    expected = {key: count for key in NOISE_KEYS}
    expected["noise_freq_hz"] = freq.shape
    expected["noise_svg_v2_hz"] = (count[0], freq.size)
    for key in NOISE_KEYS:
        if values[key].shape != expected[key]:
            raise FlickerError(f"{source}: {key} has shape {values[key].shape}, "
                               f"expected {expected[key]}")
        if not np.all(np.isfinite(values[key])):
            raise FlickerError(f"{source}: {key} holds a value that is not finite")

    positive = ("noise_l_um", "noise_w_um", "noise_id_a", "noise_gm_s", "noise_freq_hz",
                "noise_svg_v2_hz", "noise_white_v2_hz")
    for key in positive:
        if np.any(values[key] <= 0):
            raise FlickerError(f"{source}: {key} holds a value that is not positive")
    if np.any(np.diff(freq) <= 0):
        raise FlickerError(f"{source}: noise_freq_hz does not rise")

    return Noise(device, corner, *(values[key] for key in NOISE_KEYS))


def read_noise(tables, device, corner):
    """Noise of build/tables/{device}_{corner}.npz."""
    kit.device(device)
    kit.corner(corner)
    path = table_path(tables, device, corner)
    if not path.is_file():
        raise FlickerError(f"table {path} missing; `make tables` writes it")
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {key: data[key] for key in data.files}
    except (OSError, ValueError, EOFError) as error:
        raise FlickerError(f"table {path} can't be read: {error}") from None
    return noise_from_arrays(arrays, device, corner, source=f"table {path}")


# ----------------------------------------------------------------------------
# Equation 5.16
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Coefficients:
    kf: float     # SI: V2 F Hz^(EF-1) S2 / A^AF, with C_ox in F/m2 and L in m
    af: float
    ef: float


def psd(coefficients, cox, l_um, id_a, gm_s, freq_hz):
    """Gate-referred flicker PSD in V2/Hz, KF I^AF / (C_ox L^2 f^EF gm^2)."""
    length = np.asarray(l_um, dtype=float) * 1e-6
    return (coefficients.kf * np.power(id_a, coefficients.af)
            / (cox * length**2 * np.power(freq_hz, coefficients.ef) * np.square(gm_s)))


@dataclass
class Points:
    """Flicker points chosen for the fit, one entry each."""
    l_um:          np.ndarray
    id_a:          np.ndarray
    gm_s:          np.ndarray
    freq_hz:       np.ndarray
    flicker_v2_hz: np.ndarray
    bias:          np.ndarray   # row of the table

    def __len__(self):
        return self.l_um.size

    def take(self, mask):
        return Points(*(getattr(self, name)[mask] for name in
                        ("l_um", "id_a", "gm_s", "freq_hz", "flicker_v2_hz", "bias")))


def usable(noise):
    """[n, m] mask of the frequencies each bias point lends the fit.

    A bias point lends its frequencies from the lowest up to the first where
    the flicker part falls below FLICKER_OVER_WHITE times the white part.
    Higher frequencies are never taken back, since a rise there is not flicker.
    """
    flicker = noise.svg_v2_hz - noise.white_v2_hz[:, None]
    above = flicker >= FLICKER_OVER_WHITE * noise.white_v2_hz[:, None]
    return np.cumprod(above, axis=1).astype(bool)


def points(noise):
    mask = usable(noise)
    rows, columns = np.nonzero(mask)
    flicker = noise.svg_v2_hz - noise.white_v2_hz[:, None]
    return Points(noise.l_um[rows], noise.id_a[rows], noise.gm_s[rows],
                  noise.freq_hz[columns], flicker[rows, columns], rows)


def fit_points(chosen, cox, label="the points"):
    """Least-squares KF, AF and EF of `chosen`, in log space."""
    if len(chosen) == 0:
        raise FlickerError(f"{label}: no frequency has flicker {FLICKER_OVER_WHITE:g} "
                           "times above the white part")
    if np.unique(chosen.id_a).size < 2 or np.unique(chosen.freq_hz).size < 2:
        raise FlickerError(f"{label}: the fit needs at least two currents and two "
                           "frequencies with flicker above the white part")
    target = np.log(chosen.flicker_v2_hz * cox * (chosen.l_um * 1e-6)**2
                    * np.square(chosen.gm_s))
    design = np.column_stack([np.ones(len(chosen)), np.log(chosen.id_a),
                              -np.log(chosen.freq_hz)])
    solution, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
    if rank < 3:
        raise FlickerError(f"{label}: currents and frequencies do not fix KF, AF and EF")
    return Coefficients(math.exp(solution[0]), float(solution[1]), float(solution[2]))


def residual_db(model_v2_hz, data_v2_hz):
    """Fit over data in dB, per point."""
    return DB * np.log(np.asarray(model_v2_hz) / np.asarray(data_v2_hz))


def worst(values):
    """Index and value of the entry of largest magnitude; the first of equals."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise FlickerError("no residual to judge")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


# ----------------------------------------------------------------------------
# Fit of one device at one corner
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spot:
    """Where a residual lies, and its value in dB."""
    db:      float
    l_um:    float
    id_a:    float
    freq_hz: float


def coefficients_at(lengths_um, sets, l_um):
    """KF, AF and EF at `l_um`, linear in log L between fitted lengths.

    Outside the fitted lengths the nearest set holds.
    """
    if len(sets) == 1:
        return sets[0]
    grid = np.log(lengths_um)
    where = math.log(l_um)
    kf = np.interp(where, grid, [math.log(each.kf) for each in sets])
    af = np.interp(where, grid, [each.af for each in sets])
    ef = np.interp(where, grid, [each.ef for each in sets])
    return Coefficients(math.exp(float(kf)), float(af), float(ef))


def evaluate(lengths_um, sets, cox, chosen):
    """Fitted PSD at every point of `chosen`."""
    out = np.empty(len(chosen))
    for length in np.unique(chosen.l_um):
        mask = chosen.l_um == length
        out[mask] = psd(coefficients_at(lengths_um, sets, length), cox, length,
                        chosen.id_a[mask], chosen.gm_s[mask], chosen.freq_hz[mask])
    return out


def spot(lengths_um, sets, cox, chosen):
    """Worst residual of the fit over `chosen`."""
    residuals = residual_db(evaluate(lengths_um, sets, cox, chosen), chosen.flicker_v2_hz)
    index, value = worst(residuals)
    return Spot(value, float(chosen.l_um[index]), float(chosen.id_a[index]),
                float(chosen.freq_hz[index]))


@dataclass
class Fit:
    device:      str
    corner:      str
    cox:         float
    lengths_um:  tuple    # fitted lengths, ascending
    sets:        tuple    # Coefficients per fitted length, or one for all
    one_set:     Spot     # worst residual of one set over the fitted lengths
    worst:       Spot     # worst residual of the fit kept
    held_out:    Spot     # worst error at the held-out length
    held_out_um: float
    points:      int      # points the fit used
    bias_unused: int      # bias points with no usable frequency

    @property
    def per_length(self):
        return len(self.sets) > 1

    def coefficients(self, l_um):
        return coefficients_at(self.lengths_um, self.sets, l_um)

    def psd(self, l_um, id_a, gm_s, freq_hz):
        """Fitted gate-referred flicker PSD in V2/Hz."""
        return psd(self.coefficients(l_um), self.cox, l_um, id_a, gm_s, freq_hz)


def fit_noise(noise, cox, held_out_um=HELD_OUT_L_UM, limit_db=LIMIT_DB):
    """Fit one set to every length but the held-out one, or one set per length
    when one set leaves a point more than `limit_db` off."""
    label = f"{noise.device} {noise.corner}"
    if not np.any(np.isclose(noise.l_um, held_out_um)):
        raise FlickerError(f"{label}: no bias point at the held-out length {held_out_um:g} um")
    chosen = points(noise)
    held = np.isclose(chosen.l_um, held_out_um)
    if not np.any(held):
        raise FlickerError(f"{label}: no usable flicker point at the held-out length "
                           f"{held_out_um:g} um")
    fitted, left_out = chosen.take(~held), chosen.take(held)
    lengths = tuple(float(each) for each in np.unique(fitted.l_um))

    # One set
    one = (fit_points(fitted, cox, label),)
    one_spot = spot(lengths, one, cox, fitted)

    # One set per length
    sets = one
    if abs(one_spot.db) > limit_db:
        if len(lengths) < 2:
            raise FlickerError(f"{label}: one set per length needs two fitted lengths")
        sets = tuple(fit_points(fitted.take(fitted.l_um == length), cox,
                                f"{label} L = {length:g} um") for length in lengths)

    return Fit(noise.device, noise.corner, cox, lengths, sets, one_spot,
               spot(lengths, sets, cox, fitted), spot(lengths, sets, cox, left_out),
               held_out_um, len(fitted), int(noise.l_um.size - np.unique(chosen.bias).size))


def passes(fit, limit_db=LIMIT_DB):
    """True when the held-out length lies within `limit_db` of the fit."""
    return abs(fit.held_out.db) <= limit_db


# ----------------------------------------------------------------------------
# Stored fit
# ----------------------------------------------------------------------------

def to_json(fits):
    rows = []
    for fit in fits:
        rows.append({
            "device": fit.device, "corner": fit.corner, "cox_f_m2": fit.cox,
            "lengths_um": list(fit.lengths_um),
            "sets": [{"kf": each.kf, "af": each.af, "ef": each.ef} for each in fit.sets],
            "one_set": vars(fit.one_set), "worst": vars(fit.worst),
            "held_out": vars(fit.held_out), "held_out_um": fit.held_out_um,
            "points": fit.points, "bias_unused": fit.bias_unused,
        })
    return {"command": COMMAND, "fits": rows}


def write_fit(fits, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(to_json(fits), indent=1) + "\n")


def load(path=FIT):
    """Fits of a flicker_fit.json, keyed by (device, corner)."""
    path = Path(path)
    if not path.is_file():
        raise FlickerError(f"fit {path} missing; `{COMMAND}` writes it")
    try:
        rows = json.loads(path.read_text())["fits"]
        fits = {}
        for row in rows:
            fit = Fit(row["device"], row["corner"], float(row["cox_f_m2"]),
                      tuple(float(each) for each in row["lengths_um"]),
                      tuple(Coefficients(float(each["kf"]), float(each["af"]),
                                         float(each["ef"])) for each in row["sets"]),
                      Spot(**row["one_set"]), Spot(**row["worst"]), Spot(**row["held_out"]),
                      float(row["held_out_um"]), int(row["points"]), int(row["bias_unused"]))
            if len(fit.sets) not in (1, len(fit.lengths_um)):
                raise ValueError(f"{len(fit.sets)} sets for {len(fit.lengths_um)} lengths")
            fits[fit.device, fit.corner] = fit
    except (ValueError, KeyError, TypeError) as error:
        raise FlickerError(f"fit {path} can't be read: {error}") from None
    return fits
