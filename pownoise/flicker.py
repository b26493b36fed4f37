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

# Bias points fitted, by gm/ID in 1/V. Equation 5.16 bows against the kit's
# models at both ends of the tables' 5 to 25 1/V, by up to 1.9 dB, so the
# fit keeps to the span the input pair, the mirror and the tail are biased
# in. The noise runs meet their gm/ID targets within 0.1%, hence the slack.
GM_ID_LOW          = 7.5
GM_ID_HIGH         = 20.0
GM_ID_SLACK        = 0.01

FIT     = tables.TABLES / "flicker_fit.json"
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


def in_span(gm_id):
    """True where a gm/ID lies in the fitted span, within its slack."""
    gm_id = np.asarray(gm_id, dtype=float)
    return ((gm_id >= GM_ID_LOW * (1 - GM_ID_SLACK))
            & (gm_id <= GM_ID_HIGH * (1 + GM_ID_SLACK)))


def within_span(noise):
    """The bias points of `noise` whose gm/ID lies in the fitted span."""
    keep = in_span(noise.gm_s / noise.id_a)
    rows = {name: getattr(noise, name)[keep] for name in
            ("l_um", "w_um", "vgs_v", "vds_v", "id_a", "gm_s", "svg_v2_hz",
             "white_v2_hz", "gamma")}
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
                  noise.freq_hz[columns], flicker[rows, columns], rows)


def fit_points(chosen, cox, label="the points"):
    """KF, AF and EF of `chosen` by least squares in log(PSD)."""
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

    # Each bias point weighs one in all, whatever number of frequencies it lends
    _, inverse, counts = np.unique(chosen.bias, return_inverse=True, return_counts=True)
    weight = 1.0 / np.sqrt(counts[inverse])
    solution, _, rank, _ = np.linalg.lstsq(design * weight[:, None], target * weight,
                                           rcond=None)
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

    Outside the fitted lengths the nearest set holds. An array of lengths
    gives arrays of the same shape, a single length floats.
    """
    if len(sets) == 1:
        return sets[0]
    grid = np.log(lengths_um)
    where = np.log(np.asarray(l_um, dtype=float))
    kf = np.exp(np.interp(where, grid, [math.log(each.kf) for each in sets]))
    af = np.interp(where, grid, [each.af for each in sets])
    ef = np.interp(where, grid, [each.ef for each in sets])
    if where.ndim == 0:
        return Coefficients(float(kf), float(af), float(ef))
    return Coefficients(kf, af, ef)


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


def fit_noise(noise, cox, held_out_um=HELD_OUT_L_UM, limit_db=LIMIT_DB):
    """Fit one set to every length but the held-out one, or one set per length
    when one set leaves a point more than `limit_db` off.

    Only bias points whose gm/ID lies in the fitted span take part.
    """
    label = f"{noise.device} {noise.corner}"
    widths = np.unique(noise.w_um)
    if widths.size != 1:
        listed = ", ".join(f"{width:g}" for width in widths)
        raise FlickerError(f"{label}: the tables hold widths {listed} um, and the fit takes one")
    noise = within_span(noise)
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

    return Fit(noise.device, noise.corner, cox, float(widths[0]), lengths, sets, one_spot,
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
            "w_um": fit.w_um, "lengths_um": list(fit.lengths_um),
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
            fit = Fit(row["device"], row["corner"], float(row["cox_f_m2"]), float(row["w_um"]),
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


def residuals_by_gm_id(fit, noise):
    """{gm/ID to 0.5 1/V: worst residual in dB} over every usable point."""
    chosen = points(noise)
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
    sample = noises[0]
    per_length = [fit for fit in fits if fit.per_length]
    worst_fit = fits[worst([fit.worst.db for fit in fits])[0]]
    worst_held = fits[worst([fit.held_out.db for fit in fits])[0]]
    failed = [fit for fit in fits if not passes(fit)]
    bands = [residuals_by_gm_id(fit, noise) for fit, noise in zip(fits, noises)]
    columns = sorted({value for band in bands for value in band})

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
        "    S_V,flicker = KF * I_ds^AF / (C_ox * L^2 * f^EF * g_m^2)",
        "",
        "in SI units (A, S, m, Hz, F/m2, V2/Hz). C_ox is the typical value of each device, "
        + " and ".join(f"{kit.OXIDE_CAPACITANCE[name] * 1e3:.3f} fF/um2 ({name})"
                       for name in kit.DEVICES)
        + ", from the oxide thickness of the kit's model cards. The corners scale the "
        "oxide thickness by 0.96 to 1.04, and the fit at each corner takes that into KF.",
        "",
        f"The coefficients hold for devices of the tables' width, W = {sample.w_um[0]:g} um. "
        "A device of another width W is taken at the current and g_m it would have at "
        f"{sample.w_um[0]:g} um, and its PSD is divided by W / {sample.w_um[0]:g} um, so "
        f"equation 5.16 is multiplied by ({sample.w_um[0]:g} um / W)^(AF - 1). Without "
        "that factor a fitted AF above 1 would make the flicker of a wide device fall "
        "more slowly than its gate area grows, where the kit's models scale it with the "
        "area at a fixed current density.",
        "",
        "## 2 Fit",
        "",
        "KF, AF and EF are fitted by least squares to the logarithm of the flicker part of "
        "the .noise tables, which is the gate-referred PSD less its white part. The tables "
        f"hold {sample.l_um.size} bias points for {sample.device} at {sample.corner}, at "
        f"lengths of {lengths}, from {hertz(sample.freq_hz[0])} to "
        f"{hertz(sample.freq_hz[-1])}. The fit takes the bias points whose gm/ID lies "
        f"from {GM_ID_LOW:g} to {GM_ID_HIGH:g} 1/V, the span in which the input pair, the "
        "mirror and the tail are biased. Equation 5.16 is a straight line in log I_ds and "
        "log g_m, while the models' flicker bows against it over the tables' whole span, so "
        "a fit to every bias point is off by up to 1.9 dB at both ends and by more than "
        f"{LIMIT_DB:g} dB at {HELD_OUT_L_UM:g} um at six of the ten corners. Section 4 "
        "gives the residuals of the fit kept over every gm/ID of the tables, outside the "
        "span too. Each bias point lends the fit its frequencies from "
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
        f"One set is fitted per device and corner to every length except "
        f"{HELD_OUT_L_UM:g} um. When that set leaves any point more than {LIMIT_DB:g} dB "
        "off, one set is fitted per length instead. Between fitted lengths, log KF, AF "
        "and EF are interpolated linearly in log L, and outside them the set of the "
        f"nearest length holds. The bias points at {HELD_OUT_L_UM:g} um are left out of "
        f"every fit and compared with the fit at {HELD_OUT_L_UM:g} um, and the fit is "
        f"accepted when none of them lies more than {LIMIT_DB:g} dB off.",
        "",
        "## 3 Coefficients",
        "",
        "The following table gives the coefficients of each device and corner, one row for "
        "one set and one row per fitted length otherwise.",
        "",
        "| Device | Corner | L (um) | KF | AF | EF |",
        "|---|---|---|---|---|---|",
    ]
    for fit in fits:
        rows = (zip(fit.lengths_um, fit.sets) if fit.per_length
                else [(None, fit.sets[0])])
        for length, each in rows:
            span = (f"{length:g}" if length is not None
                    else f"{fit.lengths_um[0]:g} to {fit.lengths_um[-1]:g}")
            lines.append(f"| {fit.device} | {fit.corner} | {span} | {each.kf:.4g} | "
                         f"{each.af:.4f} | {each.ef:.4f} |")

    spans = []
    for device in kit.DEVICES:
        af = [each.af for fit in fits if fit.device == device for each in fit.sets]
        ef = [each.ef for fit in fits if fit.device == device for each in fit.sets]
        if af:
            spans.append(f"{device} has AF from {min(af):.2f} to {max(af):.2f} and EF from "
                         f"{min(ef):.3f} to {max(ef):.3f}")
    lines += ["", "Over every corner and length, " + ", and ".join(spans) + "."]

    lines += [
        "",
        "## 4 Residuals",
        "",
        "The following table gives, for each device and corner, the points the fit used, "
        "the bias points that lend it no frequency, the worst residual of one set, the "
        f"worst residual of the fit kept and the worst error at {HELD_OUT_L_UM:g} um. "
        "Residuals are the fit over the .noise flicker part in dB, each with the bias "
        "point and frequency where it lies.",
        "",
        f"| Device | Corner | Points | Bias points unused | One set (dB) | Fit kept | "
        f"Worst residual (dB) | At | Error at {HELD_OUT_L_UM:g} um (dB) | At | Result |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for fit in fits:
        kept = "per length" if fit.per_length else "one set"
        result = "pass" if passes(fit) else f"fail, over {LIMIT_DB:g} dB"
        lines.append(
            f"| {fit.device} | {fit.corner} | {fit.points} | {fit.bias_unused} | "
            f"{fit.one_set.db:+.2f} | {kept} | {fit.worst.db:+.2f} | {where(fit.worst)} | "
            f"{fit.held_out.db:+.2f} | {where(fit.held_out, length=False)} | {result} |")

    lines += [
        "",
        f"One set per length was needed for {len(per_length)} of {len(fits)} fits. "
        f"The worst residual of the fits kept is {worst_fit.worst.db:+.2f} dB "
        f"({worst_fit.device} at {worst_fit.corner}, {where(worst_fit.worst)}), and the "
        f"worst error at {HELD_OUT_L_UM:g} um is {worst_held.held_out.db:+.2f} dB "
        f"({worst_held.device} at {worst_held.corner}, "
        f"{where(worst_held.held_out, length=False)}).",
        "",
        (f"Every fit is within {LIMIT_DB:g} dB at {HELD_OUT_L_UM:g} um." if not failed else
         f"{len(failed)} of {len(fits)} fits are more than {LIMIT_DB:g} dB off at "
         f"{HELD_OUT_L_UM:g} um: " + ", ".join(f"{fit.device} at {fit.corner}"
                                               for fit in failed) + "."),
        "",
        "The following table gives the worst residual of the fit kept at each gm/ID of "
        "the tables, rounded to 0.5 1/V, over every length including the held-out one. "
        f"Columns below {GM_ID_LOW:g} and above {GM_ID_HIGH:g} 1/V lie outside the fitted "
        "span, where the noise model extrapolates the fit.",
        "",
        "| Device | Corner | " + " | ".join(f"{value:g}" for value in columns) + " |",
        "|---|---|" + "---|" * len(columns),
    ]
    for fit, band in zip(fits, bands):
        cells = [f"{band[value]:+.2f}" if value in band else "" for value in columns]
        lines.append(f"| {fit.device} | {fit.corner} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## 5 Figures",
        "",
        "Each figure shows one device at tt. The left plot gives the .noise flicker part "
        "(markers) at the frequencies the fit used and the fit (lines) for the lowest and "
        "highest current of three lengths, the held-out length dashed. The right plot "
        f"gives both at {hertz(SPOT_HZ)} over the drain current for every length, with "
        "markers only where that frequency is used. "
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
    """Fitted flicker PSD over the .noise points of one device and corner."""
    pyplot = plots.pyplot()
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

    Returns 1 when a fit is more than LIMIT_DB off at the held-out length.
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
        kept = f"{len(fit.sets)} sets" if fit.per_length else "one set"
        verdict = "" if passes(fit) else f", over {LIMIT_DB:g} dB"
        print(f"  {fit.device} {fit.corner}: {kept}, worst residual {fit.worst.db:+.2f} dB, "
              f"error at {fit.held_out_um:g} um {fit.held_out.db:+.2f} dB{verdict}")
        if not passes(fit):
            status = 1
    print(f"flicker: fit {args.fit}, report {args.report}, plots {args.plots}")
    if status:
        print(f"flicker: a fit is more than {LIMIT_DB:g} dB off at {HELD_OUT_L_UM:g} um",
              file=sys.stderr)
    return status
