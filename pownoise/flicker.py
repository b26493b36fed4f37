# ----------------------------------------------------------------------------
# flicker.py   Fit of KF, AF and EF to the .noise tables
# ----------------------------------------------------------------------------

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, plots, tables

LIMIT_DB           = 1.0    # worst residual of one set; error at the held-out length
HELD_OUT_L_UM      = 2.0
FLICKER_OVER_WHITE = 10.0   # flicker part at least this many times the white part
SPOT_HZ            = 100.0  # frequency of the plot over current

# Bias points fitted, by gm/ID in 1/V. The noise runs meet their gm/ID
# targets within 0.1%, hence the slack.
GM_ID_LOW          = 2.5
GM_ID_HIGH         = 35.0
GM_ID_SLACK        = 0.01
GM_ID_REFERENCE    = 10.0   # where KF is quoted

FIT     = tables.TABLES / "flicker_fit.json"
REPORT  = Path("doc/flicker_fit.md")
PLOTS   = Path("build/plots")
FIGURES = Path("doc/figures")
COMMAND = "make flicker"

NOISE_KEYS = ("noise_l_um", "noise_w_um", "noise_vgs_v", "noise_vds_v", "noise_id_a",
              "noise_gm_s", "noise_freq_hz", "noise_svg_v2_hz", "noise_white_v2_hz",
              "noise_gamma", "noise_vsb_v")
ROWS = ("l_um", "w_um", "vgs_v", "vds_v", "id_a", "gm_s", "svg_v2_hz", "white_v2_hz",
        "gamma", "vsb_v")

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
    vsb_v:       np.ndarray = None   # [n], zero where not given

    def __post_init__(self):
        if self.vsb_v is None:
            self.vsb_v = np.zeros_like(self.l_um)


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
    if np.any(values["noise_vsb_v"] < 0):
        raise FlickerError(f"{source}: noise_vsb_v holds a negative value")
    if np.any(np.diff(freq) <= 0):
        raise FlickerError(f"{source}: noise_freq_hz does not rise")

    return Noise(device, corner, freq_hz=freq,
                 **{name: values[f"noise_{name}"] for name in ROWS})


def read_noise(folder, device, corner):
    """Noise of one device and corner, through the table reader of tables.py."""
    try:
        arrays = tables.read_noise(device, corner, folder)
    except tables.TableError as error:
        raise FlickerError(str(error)) from None
    return noise_from_arrays(arrays, device, corner,
                             source=f"table {tables.path(device, corner, folder)}")


# ----------------------------------------------------------------------------
# Equation 5.16
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Coefficients:
    """KF at gm/ID = GM_ID_REFERENCE, with the slope and curvature of log KF
    in u = log(gm/ID / GM_ID_REFERENCE), and AF and EF."""
    kf:       float   # SI: V2 F Hz^(EF-1) S2 / A^AF, with C_ox in F/m2 and L in m
    af:       float
    ef:       float
    kf_slope: float = 0.0
    kf_curve: float = 0.0

    def kf_at(self, gm_id):
        """KF at gm/ID, the quadratic carried on beyond the fitted span."""
        u = np.log(np.asarray(gm_id, dtype=float) / GM_ID_REFERENCE)
        return self.kf * np.exp(self.kf_slope * u + self.kf_curve * np.square(u))


def psd(coefficients, cox, l_um, id_a, gm_s, freq_hz):
    """Gate-referred flicker PSD in V2/Hz, KF(gm/ID) I^AF / (C_ox L^2 f^EF gm^2)."""
    length = np.asarray(l_um, dtype=float) * 1e-6
    kf = coefficients.kf_at(np.asarray(gm_s, dtype=float) / np.asarray(id_a, dtype=float))
    return (kf * np.power(id_a, coefficients.af)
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
    vsb_v:         np.ndarray

    def __len__(self):
        return self.l_um.size

    def take(self, mask):
        return Points(*(getattr(self, name)[mask] for name in
                        ("l_um", "id_a", "gm_s", "freq_hz", "flicker_v2_hz", "bias",
                         "vsb_v")))


def in_span(gm_id):
    """True where a gm/ID lies in the fitted span, within its slack."""
    gm_id = np.asarray(gm_id, dtype=float)
    return ((gm_id >= GM_ID_LOW * (1 - GM_ID_SLACK))
            & (gm_id <= GM_ID_HIGH * (1 + GM_ID_SLACK)))


def within_span(noise):
    """The bias points of `noise` whose gm/ID lies in the fitted span."""
    keep = in_span(noise.gm_s / noise.id_a)
    rows = {name: getattr(noise, name)[keep] for name in ROWS}
    return Noise(noise.device, noise.corner, freq_hz=noise.freq_hz, **rows)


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
                  noise.freq_hz[columns], flicker[rows, columns], rows, noise.vsb_v[rows])


def fit_points(chosen, cox, label="the points", bowed=True):
    """KF with its slope and curvature in log gm/ID, AF and EF of `chosen`,
    by least squares in log(PSD). With bowed=False, KF is held constant as
    in equation 5.16."""
    if len(chosen) == 0:
        raise FlickerError(f"{label}: no frequency has flicker {FLICKER_OVER_WHITE:g} "
                           "times above the white part")
    fewest = 4 if bowed else 2
    if np.unique(chosen.id_a).size < fewest or np.unique(chosen.freq_hz).size < 2:
        raise FlickerError(f"{label}: the fit needs at least {fewest} currents and two "
                           "frequencies with flicker above the white part")
    target = np.log(chosen.flicker_v2_hz * cox * (chosen.l_um * 1e-6)**2
                    * np.square(chosen.gm_s))
    u = np.log(chosen.gm_s / chosen.id_a / GM_ID_REFERENCE)
    columns = [np.ones(len(chosen)), np.log(chosen.id_a), -np.log(chosen.freq_hz)]
    design = np.column_stack(columns + ([u, np.square(u)] if bowed else []))

    # Each bias point weighs one in all, whatever number of frequencies it lends
    _, inverse, counts = np.unique(chosen.bias, return_inverse=True, return_counts=True)
    weight = 1.0 / np.sqrt(counts[inverse])
    solution, _, rank, _ = np.linalg.lstsq(design * weight[:, None], target * weight,
                                           rcond=None)
    if rank < design.shape[1]:
        raise FlickerError(f"{label}: currents, gm/ID and frequencies do not fix KF, its "
                           "slope and curvature, AF and EF")
    return Coefficients(math.exp(solution[0]), *(float(value) for value in solution[1:]))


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

    Outside the fitted lengths the nearest set holds. An array of lengths
    gives arrays of the same shape, a single length floats.
    """
    if len(sets) == 1:
        return sets[0]
    grid = np.log(lengths_um)
    where = np.log(np.asarray(l_um, dtype=float))
    kf = np.exp(np.interp(where, grid, [math.log(each.kf) for each in sets]))
    values = [np.interp(where, grid, [getattr(each, name) for each in sets])
              for name in ("af", "ef", "kf_slope", "kf_curve")]
    if where.ndim == 0:
        return Coefficients(float(kf), *(float(value) for value in values))
    return Coefficients(kf, *values)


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
    w_um:        float    # width of the tables' devices
    lengths_um:  tuple    # fitted lengths, ascending
    sets:        tuple    # Coefficients per fitted length
    one_set:     Spot     # worst residual of one set over the fitted lengths
    plain:       Spot     # worst residual per length with KF held constant
    worst:       Spot     # worst residual of the fit kept
    held_out:    Spot     # worst error at the held-out length
    held_out_um: float
    points:      int      # points the fit used
    bias_unused: int      # bias points with no usable frequency
    body:        object = None   # Spot, worst error at V_SB above 0, where swept

    def coefficients(self, l_um):
        return coefficients_at(self.lengths_um, self.sets, l_um)

    def psd(self, l_um, w_um, id_a, gm_s, freq_hz):
        """Fitted gate-referred flicker PSD in V2/Hz of a device W wide.

        Equation 5.16 holds at the tables' width. At another width it is
        taken at the current and gm per tables' width and divided by the
        width ratio, which scales it by (w_um / W_tables)^(1 - AF). Flicker
        then falls with gate area at a fixed current density, as in the
        kit's models, where 5.16 alone would scale with W^(AF - 2).
        """
        coefficients = self.coefficients(l_um)
        return (psd(coefficients, self.cox, l_um, id_a, gm_s, freq_hz)
                * np.power(self.w_um / np.asarray(w_um, dtype=float), coefficients.af - 1))


def fit_noise(noise, cox, held_out_um=HELD_OUT_L_UM):
    """Fit one set per length to every length but the held-out one.

    One set over those lengths is fitted too, for its worst residual alone.
    Only bias points at V_SB = 0 whose gm/ID lies in the fitted span take
    part. The points at higher V_SB are compared with the fit, as the
    held-out length is.
    """
    label = f"{noise.device} {noise.corner}"
    widths = np.unique(noise.w_um)
    if widths.size != 1:
        listed = ", ".join(f"{width:g}" for width in widths)
        raise FlickerError(f"{label}: the tables hold widths {listed} um, and the fit takes one")
    noise = within_span(noise)
    if not np.any(np.isclose(noise.l_um, held_out_um)):
        raise FlickerError(f"{label}: no bias point at the held-out length {held_out_um:g} um")
    every = points(noise)
    chosen = every.take(every.vsb_v == 0)
    biased = every.take(every.vsb_v > 0)
    held = np.isclose(chosen.l_um, held_out_um)
    if not np.any(held):
        raise FlickerError(f"{label}: no usable flicker point at the held-out length "
                           f"{held_out_um:g} um")
    fitted, left_out = chosen.take(~held), chosen.take(held)
    lengths = tuple(float(each) for each in np.unique(fitted.l_um))
    if np.unique(noise.vsb_v[noise.vsb_v > 0]).size and len(biased) == 0:
        raise FlickerError(f"{label}: no usable flicker point above V_SB = 0")

    if len(lengths) < 2:
        raise FlickerError(f"{label}: the fit needs two lengths besides {held_out_um:g} um")

    # One set, and KF held constant, for comparison
    one = (fit_points(fitted, cox, label),)
    one_spot = spot(lengths, one, cox, fitted)
    plain = tuple(fit_points(fitted.take(fitted.l_um == length), cox,
                             f"{label} L = {length:g} um", bowed=False) for length in lengths)
    plain_spot = spot(lengths, plain, cox, fitted)

    # One set per length
    sets = tuple(fit_points(fitted.take(fitted.l_um == length), cox,
                            f"{label} L = {length:g} um") for length in lengths)

    body = spot(lengths, sets, cox, biased) if len(biased) else None
    return Fit(noise.device, noise.corner, cox, float(widths[0]), lengths, sets, one_spot,
               plain_spot, spot(lengths, sets, cox, fitted), spot(lengths, sets, cox, left_out),
               held_out_um, len(fitted), int(noise.l_um.size - np.unique(every.bias).size),
               body)


def misses(fit, limit_db=LIMIT_DB):
    """What lies more than `limit_db` off: the fitted points, the held-out
    length, the points above V_SB = 0 and bias points that lend no frequency."""
    found = []
    if abs(fit.worst.db) > limit_db:
        found.append(f"worst residual {fit.worst.db:+.2f} dB")
    if abs(fit.held_out.db) > limit_db:
        found.append(f"error at {fit.held_out_um:g} um {fit.held_out.db:+.2f} dB")
    if fit.body is not None and abs(fit.body.db) > limit_db:
        found.append(f"error above V_SB = 0 {fit.body.db:+.2f} dB")
    if fit.bias_unused:
        found.append(f"{fit.bias_unused} bias points without flicker above the white part")
    return found


def passes(fit, limit_db=LIMIT_DB):
    """True when the fitted points, the held-out length and the points above
    V_SB = 0 lie within `limit_db` of the fit, and every bias point is used."""
    return not misses(fit, limit_db)


# ----------------------------------------------------------------------------
# Stored fit
# ----------------------------------------------------------------------------

def to_json(fits):
    rows = []
    for fit in fits:
        rows.append({
            "device": fit.device, "corner": fit.corner, "cox_f_m2": fit.cox,
            "w_um": fit.w_um, "lengths_um": list(fit.lengths_um),
            "sets": [{"kf": each.kf, "af": each.af, "ef": each.ef,
                      "kf_slope": each.kf_slope, "kf_curve": each.kf_curve}
                     for each in fit.sets],
            "one_set": vars(fit.one_set), "plain": vars(fit.plain), "worst": vars(fit.worst),
            "held_out": vars(fit.held_out), "held_out_um": fit.held_out_um,
            "points": fit.points, "bias_unused": fit.bias_unused,
            "body": None if fit.body is None else vars(fit.body),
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
            fit = Fit(row["device"], row["corner"], float(row["cox_f_m2"]), float(row["w_um"]),
                      tuple(float(each) for each in row["lengths_um"]),
                      tuple(Coefficients(float(each["kf"]), float(each["af"]),
                                         float(each["ef"]), float(each["kf_slope"]),
                                         float(each["kf_curve"])) for each in row["sets"]),
                      Spot(**row["one_set"]), Spot(**row["plain"]), Spot(**row["worst"]),
                      Spot(**row["held_out"]),
                      float(row["held_out_um"]), int(row["points"]), int(row["bias_unused"]),
                      None if row["body"] is None else Spot(**row["body"]))
            if len(fit.sets) != len(fit.lengths_um):
                raise ValueError(f"{len(fit.sets)} sets for {len(fit.lengths_um)} lengths")
            fits[fit.device, fit.corner] = fit
    except (ValueError, KeyError, TypeError) as error:
        raise FlickerError(f"fit {path} can't be read: {error}") from None
    return fits


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def microamps(current_a):
    return f"{current_a * 1e6:.3g} uA"


def hertz(freq_hz):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if freq_hz >= scale:
            return f"{freq_hz / scale:.3g} {unit}"
    return f"{freq_hz:.3g} Hz"


def where(spot_, length=True):
    parts = [f"L = {spot_.l_um:g} um"] if length else []
    return ", ".join(parts + [microamps(spot_.id_a), hertz(spot_.freq_hz)])


def residuals_by_gm_id(fit, noise, biased=False):
    """{gm/ID to 0.5 1/V: worst residual in dB} over every usable point at
    V_SB = 0, or above it with `biased`."""
    chosen = points(noise)
    chosen = chosen.take(chosen.vsb_v > 0 if biased else chosen.vsb_v == 0)
    if len(chosen) == 0:
        return {}
    model = np.array([fit.psd(length, fit.w_um, current, gm, freq) for length, current, gm, freq
                      in zip(chosen.l_um, chosen.id_a, chosen.gm_s, chosen.freq_hz)])
    residuals = residual_db(model, chosen.flicker_v2_hz)
    ratio = np.round(2 * chosen.gm_s / chosen.id_a) / 2
    return {float(value): worst(residuals[ratio == value])[1] for value in np.unique(ratio)}


def report(fits, noises):
    """doc/flicker_fit.md for `fits` and the tables they were made from."""
    first = {}
    for noise in noises:
        first.setdefault(noise.device, noise)
    lengths = " and ".join(
        f"{', '.join(f'{each:g}' for each in np.unique(noise.l_um))} um ({device})"
        for device, noise in first.items())
    body = " and ".join(
        f"V_SB = {', '.join(f'{each:g}' for each in np.unique(noise.vsb_v))} V ({device})"
        for device, noise in first.items())
    sample = noises[0]
    worst_fit = fits[worst([fit.worst.db for fit in fits])[0]]
    worst_held = fits[worst([fit.held_out.db for fit in fits])[0]]
    biased = [fit for fit in fits if fit.body is not None]
    plain_worst = max(abs(fit.plain.db) for fit in fits)
    failed = [fit for fit in fits if not passes(fit)]
    rows = [(fit, residuals_by_gm_id(fit, noise)) for fit, noise in zip(fits, noises)]
    rows += [(fit, residuals_by_gm_id(fit, noise, biased=True))
             for fit, noise in zip(fits, noises) if fit.body is not None]
    columns = sorted({value for _, band in rows for value in band})

    lines = [
        "# Flicker fit of sg13_hv_nmos and sg13_hv_pmos",
        "",
        f"Written by `{COMMAND}` (`pownoise flicker`) from the device tables that "
        "`make tables` writes to build/tables/. Edits are lost when it runs again.",
        "",
        "## 1 Model",
        "",
        "The gate-referred flicker PSD of each device follows equation 5.16 of "
        "\"Ultra-low-noise readout circuits for magnetoresistive sensors\", section 5.2.4,",
        "",
        "    S_V,flicker = KF(gm/ID) * I_ds^AF / (C_ox * L^2 * f^EF * g_m^2)",
        "",
        "in SI units (A, S, m, Hz, F/m2, V2/Hz), with",
        "",
        f"    KF(gm/ID) = KF * exp(s * u + c * u^2),   u = ln(gm/ID / {GM_ID_REFERENCE:g} 1/V)",
        "",
        f"so KF is its value at gm/ID = {GM_ID_REFERENCE:g} 1/V, and s and c are the slope "
        "and the curvature of ln KF in ln gm/ID. Equation 5.16 with a fixed KF is a "
        "straight line in ln I_ds and ln g_m, while the models' flicker bows against it, "
        f"so that a fixed KF fitted per length misses by up to {plain_worst:.1f} dB "
        f"between gm/ID {GM_ID_LOW:g} and {GM_ID_HIGH:g} 1/V (section 4). C_ox is the typical "
        "value of each device, "
        + " and ".join(f"{kit.OXIDE_CAPACITANCE[name] * 1e3:.3f} fF/um2 ({name})"
                       for name in kit.DEVICES)
        + ", from the oxide thickness of the kit's model cards. The corners scale the "
        "oxide thickness by 0.96 to 1.04, and the fit at each corner takes that into KF.",
        "",
        f"At one length and width the bias sets I_ds and gm/ID together, so AF and the "
        "slope s share the fit's dependence on the bias, and AF comes out near 2. AF is "
        "then no physical exponent of its own. Below "
        f"{GM_ID_LOW:g} and above {GM_ID_HIGH:g} 1/V the quadratic is carried on, where "
        "the noise model flags a device as outside the fit's span.",
        "",
        f"The coefficients hold for devices of the tables' width, W = {sample.w_um[0]:g} um. "
        "A device of another width W is taken at the current and g_m it would have at "
        f"{sample.w_um[0]:g} um, and its PSD is divided by W / {sample.w_um[0]:g} um, so "
        f"the PSD is multiplied by ({sample.w_um[0]:g} um / W)^(AF - 1). Flicker then "
        "falls with the gate area at a fixed current density, as in the kit's models, "
        "whatever AF is.",
        "",
        "## 2 Fit",
        "",
        "KF, s, c, AF and EF are fitted by least squares to the logarithm of the flicker "
        "part of the .noise tables, which is the gate-referred PSD less its white part. "
        f"The tables hold {sample.l_um.size} bias points for {sample.device} at "
        f"{sample.corner}, at lengths of {lengths}, at {body}, from "
        f"{hertz(sample.freq_hz[0])} to {hertz(sample.freq_hz[-1])}. The fit takes the "
        f"bias points at V_SB = 0 whose gm/ID lies from {GM_ID_LOW:g} to {GM_ID_HIGH:g} "
        "1/V, from a mirror in strong inversion to a pair in weak inversion, as far as "
        "the noise points of each corner reach. Each bias point lends the fit its frequencies from "
        "the lowest up to the first at which the flicker part is less than "
        f"{FLICKER_OVER_WHITE:g} times the white part, so an error of half the white part "
        "moves a fitted point by at most 0.2 dB. Higher frequencies are not used, even "
        "where the PSD rises again. Every bias point weighs the same in the fit, however "
        "many frequencies it lends, so the points in weak inversion, whose flicker meets "
        "the white part at lower frequencies, are not outweighed by those in strong "
        "inversion.",
        "",
        "The fit is made at each of the five MOS corners "
        f"({', '.join(kit.CORNERS)}), at the corner's temperature, so the noise model has "
        "coefficients of its own at every locked corner.",
        "",
        f"One set is fitted per length, at every length except {HELD_OUT_L_UM:g} um. "
        "Between fitted lengths, ln KF, s, c, AF and EF are interpolated linearly in ln L, "
        "and outside them the set of the nearest length holds. One set over every length "
        "is fitted as well, and section 4 gives its worst residual to show what the sets "
        "per length gain. "
        f"The bias points at {HELD_OUT_L_UM:g} um take no part in "
        "any fit and are compared with it, and so are the bias points above V_SB = 0. "
        f"A fit is accepted when no fitted point, no point at {HELD_OUT_L_UM:g} um and no "
        f"point above V_SB = 0 lies more than {LIMIT_DB:g} dB off, and when every bias "
        "point in the span lends the fit at least one frequency.",
        "",
        "## 3 Coefficients",
        "",
        "The following table gives the coefficients of each device and corner, one row per "
        "fitted length.",
        "",
        f"| Device | Corner | L (um) | KF at {GM_ID_REFERENCE:g} 1/V | s | c | AF | EF |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for fit in fits:
        for length, each in zip(fit.lengths_um, fit.sets):
            lines.append(f"| {fit.device} | {fit.corner} | {length:g} | {each.kf:.4g} | "
                         f"{each.kf_slope:+.3f} | {each.kf_curve:+.3f} | "
                         f"{each.af:.4f} | {each.ef:.4f} |")

    spans = []
    for device in kit.DEVICES:
        sets = [each for fit in fits if fit.device == device for each in fit.sets]
        if sets:
            spans.append(f"{device} has AF from {min(e.af for e in sets):.2f} to "
                         f"{max(e.af for e in sets):.2f} and EF from "
                         f"{min(e.ef for e in sets):.3f} to {max(e.ef for e in sets):.3f}")
    lines += ["", "Over every corner and length, " + ", and ".join(spans) + "."]

    lines += [
        "",
        "## 4 Residuals",
        "",
        "The following table gives, for each device and corner, the points the fit used, "
        "the bias points that lend it no frequency, the worst residual of one set over "
        f"every length, that of a fixed KF per length, the worst residual of the sets per length, the worst error at {HELD_OUT_L_UM:g} um and the "
        "worst error above V_SB = 0. Residuals are the fit over the .noise flicker part "
        "in dB, each with the bias point and frequency where it lies.",
        "",
        f"| Device | Corner | Points | Bias points unused | One set (dB) | Fixed KF (dB) | "
        f"Worst residual (dB) | At | Error at {HELD_OUT_L_UM:g} um (dB) | At | "
        "Error above V_SB = 0 (dB) | At | Result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for fit in fits:
        result = "pass" if passes(fit) else "fail: " + ", ".join(misses(fit))
        above = (("", "") if fit.body is None
                 else (f"{fit.body.db:+.2f}", where(fit.body)))
        lines.append(
            f"| {fit.device} | {fit.corner} | {fit.points} | {fit.bias_unused} | "
            f"{fit.one_set.db:+.2f} | {fit.plain.db:+.2f} | {fit.worst.db:+.2f} | "
            f"{where(fit.worst)} | "
            f"{fit.held_out.db:+.2f} | {where(fit.held_out, length=False)} | "
            f"{above[0]} | {above[1]} | {result} |")

    summary = (f"The worst residual of the fits is {worst_fit.worst.db:+.2f} dB "
               f"({worst_fit.device} at {worst_fit.corner}, {where(worst_fit.worst)}), and "
               f"the worst error at {HELD_OUT_L_UM:g} um is {worst_held.held_out.db:+.2f} dB "
               f"({worst_held.device} at {worst_held.corner}, "
               f"{where(worst_held.held_out, length=False)}).")
    if biased:
        worst_body = biased[worst([fit.body.db for fit in biased])[0]]
        summary += (f" Above V_SB = 0 the worst error is {worst_body.body.db:+.2f} dB "
                    f"({worst_body.device} at {worst_body.corner}, "
                    f"{where(worst_body.body)}).")
    lines += [
        "",
        summary,
        "",
        (f"Every fit is within {LIMIT_DB:g} dB." if not failed else
         f"{len(failed)} of {len(fits)} fits fail: " + ", ".join(
             f"{fit.device} at {fit.corner}" for fit in failed) + "."),
        "",
        "The following table gives the worst residual of the fit at each gm/ID of "
        "the tables, rounded to 0.5 1/V, over every length including the held-out one, "
        "one row at V_SB = 0 and one over the higher V_SB where the tables have them.",
        "",
        "| Device | Corner | V_SB | " + " | ".join(f"{value:g}" for value in columns) + " |",
        "|---|---|---|" + "---|" * len(columns),
    ]
    for index, (fit, band) in enumerate(rows):
        cells = [f"{band[value]:+.2f}" if value in band else "" for value in columns]
        level = "0" if index < len(fits) else "above 0"
        lines.append(f"| {fit.device} | {fit.corner} | {level} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## 5 Figures",
        "",
        "Each figure shows one device at tt and V_SB = 0. The left plot gives the .noise "
        "flicker part (markers) at the frequencies the fit used and the fit (lines) for "
        "the lowest and highest current of three lengths, the held-out length dashed. The "
        f"right plot gives both at {hertz(SPOT_HZ)} over the drain current for every "
        "length, with markers only where that frequency is used. "
        f"`{COMMAND}` writes them, and the same plots at every corner to build/plots/.",
        "",
    ]
    for device in kit.DEVICES:
        lines += [f"![{device} at tt](figures/flicker_{device}.png)", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot(fit, noise, path):
    """Fitted flicker PSD over the .noise points of one device and corner, at V_SB = 0."""
    pyplot = plots.pyplot()
    keep = noise.vsb_v == 0
    noise = Noise(noise.device, noise.corner, freq_hz=noise.freq_hz,
                  **{name: getattr(noise, name)[keep] for name in ROWS})
    mask = usable(noise)
    flicker = noise.svg_v2_hz - noise.white_v2_hz[:, None]
    lengths = np.unique(noise.l_um)
    colours = pyplot.get_cmap("viridis")(np.linspace(0, 0.9, lengths.size))
    colour = {float(length): each for length, each in zip(lengths, colours)}
    held = np.isclose(lengths, fit.held_out_um)
    shown = sorted({float(lengths[0]), float(lengths[held][0]), float(lengths[-1])})

    figure, (spectra, over_current) = pyplot.subplots(1, 2, figsize=(11, 4.6))

    # Spectra at three lengths
    for length in shown:
        rows = [row for row in np.flatnonzero(noise.l_um == length)
                if np.count_nonzero(mask[row]) >= 2]
        if not rows:
            continue
        rows = sorted(rows, key=lambda row: noise.id_a[row])
        style = "--" if math.isclose(length, fit.held_out_um) else "-"
        for row, marker in ((rows[0], "o"), (rows[-1], "s")):
            used = mask[row]
            frequency = noise.freq_hz[used]
            spectra.loglog(frequency, flicker[row, used], marker, color=colour[length],
                           markersize=4, fillstyle="none")
            spectra.loglog(frequency, fit.psd(length, fit.w_um, noise.id_a[row],
                                              noise.gm_s[row], frequency),
                           style, color=colour[length],
                           label=f"L = {length:g} um, {microamps(noise.id_a[row])}")
    spectra.set_xlabel("f (Hz)")
    spectra.set_ylabel("gate-referred flicker PSD (V$^2$/Hz)")
    spectra.set_title(f"{fit.device} at {fit.corner}, W = {fit.w_um:g} um: spectra")
    spectra.grid(True, which="major", alpha=0.3)
    spectra.legend(fontsize=7)

    # One frequency over current
    column = int(np.argmin(np.abs(np.log(noise.freq_hz / SPOT_HZ))))
    frequency = noise.freq_hz[column]
    for length in lengths:
        rows = np.flatnonzero(noise.l_um == length)
        rows = rows[np.argsort(noise.id_a[rows])]
        used = rows[mask[rows, column]]
        style = "--" if math.isclose(length, fit.held_out_um) else "-"
        over_current.loglog(noise.id_a[used], flicker[used, column], "o",
                            color=colour[length], markersize=4, fillstyle="none")
        over_current.loglog(noise.id_a[rows],
                            fit.psd(float(length), fit.w_um, noise.id_a[rows],
                                    noise.gm_s[rows], frequency),
                            style, color=colour[length], label=f"L = {length:g} um")
    over_current.set_xlabel("I_D (A)")
    over_current.set_ylabel(f"flicker PSD at {hertz(frequency)} (V$^2$/Hz)")
    over_current.set_title(f"{fit.device} at {fit.corner}: over current")
    over_current.grid(True, which="major", alpha=0.3)
    over_current.legend(fontsize=7)

    plots.save(figure, path, f"markers: .noise flicker part; lines: fit; dashed: "
                             f"{fit.held_out_um:g} um, held out. Written by {COMMAND}.")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--tables", type=Path, default=tables.TABLES,
                        help="folder of the .npz tables (default: %(default)s)")
    parser.add_argument("--fit", type=Path, default=FIT,
                        help="fitted coefficients, JSON (default: %(default)s)")
    parser.add_argument("--report", type=Path, default=REPORT,
                        help="report, Markdown (default: %(default)s)")
    parser.add_argument("--plots", type=Path, default=PLOTS,
                        help="folder of the plots at every corner (default: %(default)s)")
    parser.add_argument("--figures", type=Path, default=FIGURES,
                        help="folder of the figures at tt that the report shows "
                             "(default: %(default)s)")


def run(args):
    """Fit every device at every corner, write the fit, the report and the plots.

    Returns 1 when a fit fails passes().
    """
    noises, fits = [], []
    for device in kit.DEVICES:
        for corner in kit.CORNERS:
            noise = read_noise(args.tables, device, corner)
            noises.append(noise)
            fits.append(fit_noise(noise, kit.OXIDE_CAPACITANCE[device]))

    write_fit(fits, args.fit)
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(fits, noises))
    for fit, noise in zip(fits, noises):
        plot(fit, noise, args.plots / f"flicker_{fit.device}_{fit.corner}.png")
        if fit.corner == "tt":
            plot(fit, noise, args.figures / f"flicker_{fit.device}.png")

    status = 0
    for fit in fits:
        above = "" if fit.body is None else f", above V_SB = 0 {fit.body.db:+.2f} dB"
        verdict = "" if passes(fit) else "; fails: " + ", ".join(misses(fit))
        print(f"  {fit.device} {fit.corner}: worst residual {fit.worst.db:+.2f} dB, "
              f"error at {fit.held_out_um:g} um {fit.held_out.db:+.2f} dB{above}{verdict}")
        if not passes(fit):
            status = 1
    print(f"flicker: fit {args.fit}, report {args.report}, plots {args.plots}")
    if status:
        print(f"flicker: a fit is more than {LIMIT_DB:g} dB off or leaves a bias point unused",
              file=sys.stderr)
    return status
