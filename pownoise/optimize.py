# ----------------------------------------------------------------------------
# optimize.py   Noise-optimal sizing under design.py's constraints
# ----------------------------------------------------------------------------

import math
import re
import shlex
import time
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.stats import qmc

from . import design, flicker, kit, model, passives, plots, tables

SEED          = 20261220
SAMPLES       = 256       # quasi-random points of the first look over the box
STARTS        = 3         # local searches, from the best distinct samples
START_SPACING = 0.15      # least distance of two starts, in the unit box
STEP          = 3e-3      # forward difference, in the unit box
ITERATIONS    = 20        # most steps of one local search
LEAST_STEPS   = 20        # currents below the optimum's read for the least
LEAST_DECADES = 0.6       # the span below the optimum's current they cover
FEASIBLE      = -1e-4     # least scaled margin that counts as met
INFEASIBLE    = -10.0     # margin of a figure outside the tables
FLAT_DB       = 0.5       # the least current within this of the optimum
EVALUATIONS   = 20000     # most design-corners that one request reads

# Search box of the five variables; True where the axis is logarithmic
BOX = {
    "pair_w_um":    (2.0,   20000.0, True),
    "pair_l_um":    (0.4,   8.0,     True),
    "pair_i_ua":    (1.0,   1000.0,  True),
    "mirror_l_um":  (0.45,  8.0,     True),
    "mirror_gm_id": (3.0,   25.0,    False),
}

# Margins that the command's own bounds are held to
MARGINS = {
    "supply":         0.05,    # of --idd
    "transimpedance": 0.05,    # of the 25% window about --rf
    "bandwidth":      0.10,    # above --min-bw
    "phase_margin":   5.0,     # degrees above --min-pm
    "offset":         0.05,    # of the 2 mV that the systematic offset may reach
    "loop_gain":      0.5,     # dB above --min-loop-gain
    "room":           0.01,    # V of each rule on V_DS above vdss
    "swing":          0.02,    # of the loop gain's half at the swing's levels
}
ZT_WINDOW    = 0.25
MAX_OFFSET_V = 2e-3

# The loop gain at DC and at the loop bench's 10 Hz, then the sweep for the
# crossover; the transimpedance at the ac bench's 1 kHz, then its sweep
FREQ_LOOP_HZ = np.concatenate([[design.DC_HZ, design.TEST_HZ], np.logspace(2, 10, 8 * 15 + 1)])
FREQ_ZT_HZ   = np.logspace(3, 9, 6 * 15 + 1)


class SizeError(ValueError):
    """A request that can't be sized, or inputs that can't be read."""


class Spent(Exception):
    """The search has used up its evaluations."""


# ----------------------------------------------------------------------------
# Request
# ----------------------------------------------------------------------------

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3,
            "M": 1e6, "G": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumkMG]?)$")


def value(text, name):
    """A number with an optional SPICE-style prefix: 10p, 1.5e-12, 0.3m, 10M."""
    match = NUMBER.match(str(text).strip())
    if match is None:
        raise SizeError(f"--{name} {text!r} is not a number with a prefix of "
                        f"{', '.join(key for key in PREFIXES if key)}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


@dataclass(frozen=True)
class Request:
    c_dut_f:          float
    c_f_f:            float
    r_f_ohm:          float
    freq_hz:          float
    idd_a:            float
    min_bw_hz:        float = 200e3
    min_pm_deg:       float = 50.0
    min_loop_gain_db: float = 40.0
    r_dut_ohm:        float = math.inf

    def check(self):
        names = {"c_dut_f": "cdut", "c_f_f": "cfb", "r_f_ohm": "rf", "freq_hz": "freq",
                 "idd_a": "idd", "min_bw_hz": "min-bw", "min_pm_deg": "min-pm",
                 "min_loop_gain_db": "min-loop-gain", "r_dut_ohm": "rdut"}
        for item in fields(self):
            number = getattr(self, item.name)
            if math.isnan(number) or (math.isinf(number) and item.name != "r_dut_ohm"):
                raise SizeError(f"--{names[item.name]} {number:g} is not finite")
            if number <= 0 and item.name != "min_loop_gain_db":
                raise SizeError(f"--{names[item.name]} {number:g} is not positive")
        return self

    def point(self, variables):
        return design.Point(*(float(variables[name]) for name in BOX),
                            r_f_ohm=self.r_f_ohm, c_f_f=self.c_f_f, c_dut_f=self.c_dut_f,
                            r_dut_ohm=self.r_dut_ohm)


def physical(unit):
    """The five variables of points of the unit box, as arrays."""
    unit = np.atleast_2d(unit)
    result = {}
    for column, (name, (low, high, logarithmic)) in enumerate(BOX.items()):
        share = np.clip(unit[:, column], 0.0, 1.0)
        result[name] = (low * (high / low) ** share if logarithmic
                        else low + (high - low) * share)
    return result


def unit_of(variables):
    columns = []
    for name, (low, high, logarithmic) in BOX.items():
        number = np.asarray(variables[name], float)
        columns.append(np.log(number / low) / np.log(high / low) if logarithmic
                       else (number - low) / (high - low))
    return np.stack(columns, axis=-1)


# ----------------------------------------------------------------------------
# Figures of many designs
# ----------------------------------------------------------------------------

CONSTRAINTS = ("supply", "transimpedance", "bandwidth", "phase_margin", "loop_gain",
               "offset", "headroom", "cascode", "mirror", "swing_high", "swing_low")


class Evaluator:
    """Noise at tt and the constraints at every corner, for arrays of designs."""

    def __init__(self, request, tables_folder=tables.TABLES, fit_path=flicker.FIT,
                 corners=tuple(design.CORNERS)):
        self.request = request.check()
        self.surfaces = design.Surfaces(tables_folder)
        self.model = model.Model("tt", tables_folder, fit_path)
        self.corners = corners
        self.evaluations = 0
        self.limit = EVALUATIONS
        rules, sizing = design.RULES, design.corner(design.RULES["sizing_corner"])
        self.rules, self.sizing = rules, sizing
        self.segment_ohm = passives.rppd_ohm(rules["segment_w_um"], rules["segment_l_um"],
                                             sizing.res, sizing.temp_c)
        self.feedback_r = design._resistor(rules, request.r_f_ohm, self.segment_ohm, sizing)
        side = design._capacitor_side(request.c_f_f, sizing, rules)
        self.feedback_c = {"device": "cap_cmim", "w_um": side, "l_um": side}

    # Sizes by design.py's rules, with widths unrounded
    def sizes(self, variables):
        rules = self.rules
        pair_w, pair_l = variables["pair_w_um"], variables["pair_l_um"]
        current = variables["pair_i_ua"]
        mirror_l, gm_id = variables["mirror_l_um"], variables["mirror_gm_id"]
        with np.errstate(invalid="ignore", divide="ignore"):
            density = self.model.current_a("mirror", 1.0, mirror_l, gm_id)
            mirror_w = current * 1e-6 / density

        def even(width):
            return 2 * np.ceil(np.nan_to_num(width, nan=1.0) / 20 - 1e-9).clip(1)

        cascode_w = rules["cascode_w_um_per_ua"] * current
        bias = 2 * current / rules["bias_ratio"]
        bias_p_w = rules["bias_p_w_um_per_ua"] * bias
        bias_p_fingers = even(bias_p_w)
        bias_n_w = np.maximum(rules["bias_n_w_um_per_ua"] * bias, rules["bias_n_min_w_um"])

        # R_B from MREF's V_GS at the reference current, at tt
        nmos = self.surfaces("sg13_hv_nmos", self.sizing.mos)
        vgs = nmos.solve_vgs(bias * 1e-6 / bias_n_w, rules["bias_n_l_um"],
                             vds_of=lambda v: v)
        segments = (design.VDD_V - vgs) / (bias * 1e-6) / self.segment_ohm

        def part(role, w_um, l_um, fingers, i_ua):
            return {"device": design.DEVICE_OF[role], "w_um": w_um, "l_um": l_um,
                    "fingers": fingers, "i_ua": i_ua}

        # A design whose sizes break a rule of design.py reads as outside the
        # tables, so that the search never reaches a point derive refuses
        broken = ((bias_n_w > rules["widest_finger_um"])
                  | (mirror_w / even(mirror_w) < kit.device("sg13_hv_nmos").w_min_um))
        mirror_w = np.where(broken, np.nan, mirror_w)

        ones = np.ones_like(pair_w)
        return {
            "pair":       part("pair", pair_w, pair_l, 4 * np.ceil(pair_w / 40 - 1e-9).clip(1),
                               current),
            "mirror":     part("mirror", mirror_w, mirror_l, even(mirror_w), current),
            "cascode":    part("cascode", cascode_w, rules["cascode_l_um"] * ones,
                               even(cascode_w), current),
            "tail":       part("tail", rules["bias_ratio"] * bias_p_w, rules["tail_l_um"] * ones,
                               rules["bias_ratio"] * bias_p_fingers, 2 * current),
            "bias_p":     part("bias_p", bias_p_w, rules["bias_p_l_um"] * ones,
                               bias_p_fingers, bias),
            "bias_n":     part("bias_n", bias_n_w, rules["bias_n_l_um"] * ones, ones, bias),
            "bias_r":     {"device": "rppd", "w_um": rules["segment_w_um"],
                           "l_um": rules["segment_l_um"], "segments": segments},
            "feedback_r": self.feedback_r,
            "feedback_c": self.feedback_c,
        }

    def noise(self, variables, sizes=None):
        """Input-referred noise at the request's frequency, at tt."""
        sizes = sizes or self.sizes(variables)
        request = self.request
        point = model.Design(
            pair_w_um=variables["pair_w_um"], pair_l_um=variables["pair_l_um"],
            pair_i_a=variables["pair_i_ua"] * 1e-6,
            mirror_w_um=np.nan_to_num(sizes["mirror"]["w_um"], nan=1.0),
            mirror_l_um=variables["mirror_l_um"],
            tail_w_um=sizes["tail"]["w_um"], tail_l_um=sizes["tail"]["l_um"],
            r_f_ohm=request.r_f_ohm, c_f_f=request.c_f_f, c_dut_f=request.c_dut_f,
            r_dut_ohm=request.r_dut_ohm)
        with np.errstate(invalid="ignore", over="ignore", divide="ignore"):
            noise = self.model.noise(point, request.freq_hz)
        bad = ~np.isfinite(sizes["mirror"]["w_um"])
        noise.total_a2_hz = np.where(bad, np.nan, noise.total_a2_hz)
        return noise

    def figures(self, sizes, corner_name):
        """Each constraint's figure at one corner, NaN where a design leaves the
        tables."""
        request = self.request
        with np.errstate(invalid="ignore", divide="ignore", over="ignore"):
            point = design.operating_point(sizes, corner_name, self.surfaces)
            gain = design.loop_gain(point, FREQ_LOOP_HZ, request.c_dut_f, request.r_dut_ohm)
            dc, rest = np.real(gain[..., 0]), np.real(gain[..., 1])
            crossover, margin = design.crossover(FREQ_LOOP_HZ[2:], gain[..., 2:])
            reference, edge = design.bandwidth(FREQ_ZT_HZ, design.transimpedance(
                point, FREQ_ZT_HZ, request.c_dut_f, request.r_dut_ohm))
            offset = design.output_offset(point.offset_v, request.r_f_ohm,
                                          request.r_dut_ohm, dc)
            swing = {}
            for name, level in (("swing_high", design.VREF_V + design.SWING_VPP / 2),
                                ("swing_low", design.VREF_V - design.SWING_VPP / 2)):
                levels = np.full(np.shape(point.source_v), level)
                shifted = design._level_point(point, sizes, self.surfaces, levels,
                                              design.VDD_V, design.VREF_V)
                swing[name] = np.real(design.loop_gain(shifted, design.TEST_HZ,
                                                       request.c_dut_f,
                                                       request.r_dut_ohm)[..., 0]) / rest
        devices = point.devices
        return {"supply_a": point.supply_a, "zt_ohm": reference, "f3db_hz": edge,
                "crossover_hz": crossover, "phase_margin_deg": margin, "loop_gain": dc,
                "offset_v": offset, "headroom_v": devices["MT"].room_v,
                "cascode_v": np.minimum(devices["MC1"].room_v, devices["MC2"].room_v),
                "mirror_v": np.minimum(devices["ML1"].room_v, devices["ML2"].room_v),
                **swing}

    def margins(self, figures, tightened=True):
        """Each constraint's margin, met where it is at least zero, scaled so
        that one unit is a sizeable miss. The search holds the command's
        bounds tightened by MARGINS, and the written design the bounds."""
        request = self.request
        rf = request.r_f_ohm
        share = MARGINS if tightened else dict.fromkeys(MARGINS, 0.0)
        with np.errstate(invalid="ignore", divide="ignore"):
            result = {
                "supply":         1 - figures["supply_a"]
                                  / (request.idd_a * (1 - share["supply"])),
                "transimpedance": 1 - np.abs(figures["zt_ohm"] - rf)
                                  / (ZT_WINDOW * rf * (1 - share["transimpedance"])),
                "bandwidth":      figures["f3db_hz"]
                                  / (request.min_bw_hz * (1 + share["bandwidth"])) - 1,
                "phase_margin":   (figures["phase_margin_deg"] - request.min_pm_deg
                                   - share["phase_margin"]) / 10,
                "loop_gain":      (20 * np.log10(figures["loop_gain"])
                                   - request.min_loop_gain_db - share["loop_gain"]) / 10,
                "offset":         (MAX_OFFSET_V * (1 - share["offset"])
                                   - np.abs(figures["offset_v"])) / 1e-3,
                "headroom":       (figures["headroom_v"] - design.HEADROOM_V
                                   - share["room"]) * 10,
                "cascode":        (figures["cascode_v"] - share["room"]) * 10,
                "mirror":         (figures["mirror_v"] - share["room"]) * 10,
                "swing_high":     figures["swing_high"] - 0.5 - share["swing"],
                "swing_low":      figures["swing_low"] - 0.5 - share["swing"],
            }
        return {name: np.where(np.isfinite(number), number, INFEASIBLE)
                for name, number in result.items()}

    def evaluate(self, unit, corners=None):
        """(amplifier noise in dB of A^2/Hz, {corner: {figure: [N]}}) of points
        of the unit box, at the given corners or every corner."""
        variables = physical(unit)
        sizes = self.sizes(variables)
        noise = self.noise(variables, sizes).amplifier_a2_hz
        figures = {corner_name: self.figures(sizes, corner_name)
                   for corner_name in (corners or self.corners)}
        self.evaluations += len(noise) * len(figures)
        with np.errstate(divide="ignore", invalid="ignore"):
            level = 10 * np.log10(noise)
        return np.where(np.isfinite(level), level, np.inf), figures

    def table(self, figures, corners, tightened=True):
        """Margins [constraint, corner] of one point's figures {corner: {figure}}."""
        columns = []
        for corner_name in corners:
            margins = self.margins(figures[corner_name], tightened)
            columns.append([margins[name] for name in CONSTRAINTS])
        return np.array(columns, float).T


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@dataclass
class Result:
    unit:      np.ndarray
    noise_db:  float
    margins:   np.ndarray     # [constraint, corner]
    feasible:  bool


class Search:
    """The local searches of one request, sharing one cache of evaluations.

    The cache holds each point's noise and its figures per corner. Every
    point is read together with its forward steps, which the gradients ask
    for next, so one call serves each step of SLSQP.
    """

    def __init__(self, evaluator):
        self.evaluator = evaluator
        self.noise = {}
        self.figures = {}

    def _key(self, unit):
        return np.round(np.clip(unit, 0.0, 1.0), 12).tobytes()

    def batch(self, units, corners=None):
        """[(noise dB, margins [constraint, corner])] of points at corners,
        evaluating in one call per corner what the cache lacks."""
        corners = tuple(corners or self.evaluator.corners)
        units = np.clip(np.atleast_2d(units), 0.0, 1.0)
        keys = [self._key(unit) for unit in units]
        missing = {}
        for key, unit in zip(keys, units):
            if any(name not in self.figures.get(key, {}) for name in corners):
                missing.setdefault(key, unit)
        if missing:
            if self.evaluator.evaluations + len(missing) * len(corners) > self.evaluator.limit:
                raise Spent
            fresh = np.array(list(missing.values()))
            noise, figures = self.evaluator.evaluate(fresh, corners)
            for index, key in enumerate(missing):
                self.noise[key] = noise[index]
                for corner_name, numbers in figures.items():
                    self.figures.setdefault(key, {})[corner_name] = {
                        name: number[index] for name, number in numbers.items()}
        return [(self.noise[key], self.evaluator.table(self.figures[key], corners))
                for key in keys]

    def with_steps(self, unit, corners=None):
        """The point and one step along each axis, evaluated together."""
        unit = np.clip(unit, 0.0, 1.0)
        return self.batch(np.array([unit, *(unit + step for step in steps(unit))]), corners)

    def local(self, start):
        """SLSQP from a start, with the amplifier noise in dB as the objective
        and every margin at every corner as an inequality; None where the
        evaluations run out first."""
        try:
            return self.result(self._slsqp(start, self.evaluator.corners))
        except Spent:
            return None

    def quietest(self):
        """The quietest point read at every corner that meets every constraint,
        whichever search read it, or None."""
        best = None
        corners = self.evaluator.corners
        for key, figures in self.figures.items():
            if not all(name in figures for name in corners):
                continue
            table = self.evaluator.table(figures, corners)
            level = self.noise[key]
            if np.min(table) >= FEASIBLE and np.isfinite(level) and (
                    best is None or level < best.noise_db):
                best = Result(np.frombuffer(key).copy(), float(level), table, True)
        return best

    def _slsqp(self, start, corners):
        def objective(unit):
            return self.with_steps(unit, corners)[0][0]

        def gradient(unit):
            values = self.with_steps(unit, corners)
            return np.array([(level - values[0][0]) / length
                             for (level, _), length in zip(values[1:], lengths(unit))])

        def constraints(unit):
            return self.with_steps(unit, corners)[0][1].ravel()

        def jacobian(unit):
            values = self.with_steps(unit, corners)
            base = values[0][1].ravel()
            return np.array([(table.ravel() - base) / length
                             for (_, table), length in zip(values[1:], lengths(unit))]).T

        outcome = minimize(objective, start, jac=gradient, method="SLSQP",
                           bounds=[(0.0, 1.0)] * len(start),
                           constraints=[{"type": "ineq", "fun": constraints,
                                         "jac": jacobian}],
                           options={"maxiter": ITERATIONS, "ftol": 1e-3})
        return np.clip(outcome.x, 0.0, 1.0)

    def result(self, unit):
        level, table = self.batch(unit)[0]
        return Result(np.clip(unit, 0.0, 1.0), float(level), table,
                      bool(np.min(table) >= FEASIBLE and np.isfinite(level)))


def steps(unit):
    """One step along each axis of the unit box, inward at its upper edge, so
    that a point on the edge still has a slope."""
    unit = np.clip(unit, 0.0, 1.0)
    return [np.eye(len(unit))[k] * length for k, length in enumerate(lengths(unit))]


def lengths(unit):
    """The signed length of each axis's step."""
    unit = np.clip(unit, 0.0, 1.0)
    return np.where(unit + STEP > 1.0, -STEP, STEP)


def starts(units, noise, margins, count=STARTS, spacing=START_SPACING):
    """The quietest feasible points, each at least `spacing` from the others."""
    feasible = np.flatnonzero((margins.min(axis=(1, 2)) >= FEASIBLE) & np.isfinite(noise))
    chosen = []
    for index in feasible[np.argsort(noise[feasible], kind="stable")]:
        if all(np.linalg.norm(units[index] - units[other]) >= spacing for other in chosen):
            chosen.append(index)
        if len(chosen) == count:
            break
    return chosen


# A bound that every sample breaks is named in this order, since a loop
# without gain has no crossover and no phase margin either
BLAME = ("loop_gain", "supply", "offset", "headroom", "swing_high", "swing_low", "cascode",
         "transimpedance", "bandwidth", "phase_margin")


def nearest_miss(margins):
    """(sample, constraint, row, corner) of the bound to name when no sample
    meets every constraint: the first of BLAME that every sample breaks, at
    the sample that comes nearest to it, or else the worst bound of the
    sample that comes nearest to meeting all."""
    broken = margins.min(axis=2) < FEASIBLE
    for name in BLAME:
        row = CONSTRAINTS.index(name)
        if broken[:, row].all():
            best = int(np.argmax(margins[:, row].min(axis=1)))
            return best, name, row, int(np.argmin(margins[best, row]))
    worst = margins.min(axis=(1, 2))
    best = int(np.argmax(worst))
    row, column = np.unravel_index(np.argmin(margins[best]), margins[best].shape)
    return best, CONSTRAINTS[row], row, column


def sample(count=SAMPLES, seed=SEED):
    """Scrambled Sobol points of the unit box, the same for every run."""
    return qmc.Sobol(d=len(BOX), scramble=True, seed=seed).random(count)


def size(evaluator, log=print, search=None):
    """The quietest point that meets every constraint at every corner, or a
    SizeError naming the bound that no sample meets."""
    search = search or Search(evaluator)
    units = sample()
    first = search.batch(units)
    noise = np.array([level for level, _ in first])
    margins = np.array([table for _, table in first])
    chosen = starts(units, noise, margins)
    log(f"size: {len(units)} samples, "
        f"{int(np.sum(margins.min(axis=(1, 2)) >= FEASIBLE))} meet every constraint")
    if not chosen:
        best, name, row, column = nearest_miss(margins)
        raise SizeError(_no_design(evaluator, name, units[best], margins[best, row, column],
                                   evaluator.corners[column]))

    # An end that misses its tightened bounds by a hair is not kept, but a
    # point that a search passed on its way often meets them all
    for index in chosen:
        result = search.local(units[index])
        if result is None:
            log(f"size: the search stopped at its limit of {evaluator.limit} "
                "design-corners")
            break
        log(f"size: from {_describe(units[index])} at {noise[index]:.2f} dB to "
            f"{_describe(result.unit)} at {result.noise_db:.2f} dB"
            f"{'' if result.feasible else ', which breaks a constraint'}")
    best = search.quietest()
    log(f"size: the quietest point read that meets every constraint is "
        f"{_describe(best.unit)} at {best.noise_db:.2f} dB")
    return best, search


def rounded(unit):
    """The variables of a point, each to four significant digits."""
    return {name: float(f"{float(number[0]):.4g}") for name, number in physical(unit).items()}


def _describe(unit):
    variables = physical(unit)
    return (f"W = {float(variables['pair_w_um'][0]):.4g} um, "
            f"L = {float(variables['pair_l_um'][0]):.3g} um, "
            f"I = {float(variables['pair_i_ua'][0]):.4g} uA, "
            f"mirror L = {float(variables['mirror_l_um'][0]):.3g} um at "
            f"{float(variables['mirror_gm_id'][0]):.3g} 1/V")


def _no_design(evaluator, name, unit, margin, corner_name):
    request = evaluator.request
    bounds = {
        "loop_gain":      f"the minimum loop gain of {request.min_loop_gain_db:g} dB",
        "supply":         f"the supply budget of {request.idd_a * 1e3:g} mA less "
                          f"{MARGINS['supply'] * 100:g}%",
        "transimpedance": f"a transimpedance within {ZT_WINDOW * 100:g}% of "
                          f"{request.r_f_ohm:g} ohm",
        "bandwidth":      f"the minimum bandwidth of {request.min_bw_hz:g} Hz",
        "phase_margin":   f"the minimum phase margin of {request.min_pm_deg:g} degrees",
        "offset":         f"a systematic offset of {MAX_OFFSET_V * 1e3:g} mV or less",
        "headroom":       f"the tail headroom of {design.HEADROOM_V:g} V",
        "cascode":        "the cascodes in saturation",
        "swing_high":     "1 Vpp of output swing above vref",
        "swing_low":      "1 Vpp of output swing below vref",
    }
    text = f"no design meets {bounds[name]}"
    if name == "loop_gain" and margin > INFEASIBLE:
        reached = request.min_loop_gain_db + 10 * margin
        text += f": the highest found is {reached:.1f} dB at {corner_name}"
        if math.isfinite(request.r_dut_ohm):
            text += (f", as the unbuffered OTA reaches at most about g_m R_DUT with "
                     f"R_DUT = {request.r_dut_ohm:g} ohm")
    else:
        text += f": the nearest sample misses it at {corner_name}"
    return text


def least_supply(search, best, flat_db=FLAT_DB):
    """The least worst-corner supply current of a point whose amplifier noise
    lies within flat_db of the best, every other constraint met.

    The pair's current is stepped down from the optimum's in one call, with
    its width held and with its width scaled along, and the least is taken
    among these and every point the searches read.
    """
    evaluator = search.evaluator
    supply_row = CONSTRAINTS.index("supply")
    others = [row for row in range(len(CONSTRAINTS)) if row != supply_row]
    width, current = list(BOX).index("pair_w_um"), list(BOX).index("pair_i_ua")
    low, high, _ = BOX["pair_i_ua"]
    span = np.log(high / low)
    shares = np.linspace(0.0, 1.0, LEAST_STEPS + 1)[1:]
    lines = []
    for scaled in (False, True):
        line = np.tile(best.unit, (LEAST_STEPS, 1))
        line[:, current] = best.unit[current] - shares * LEAST_DECADES * np.log(10) / span
        if scaled:
            low_w, high_w, _ = BOX["pair_w_um"]
            line[:, width] = best.unit[width] - shares * LEAST_DECADES * np.log(10) / np.log(
                high_w / low_w)
        lines.append(line)
    try:
        search.batch(np.clip(np.vstack(lines), 0.0, 1.0))
    except Spent:
        pass

    # The least of every point read that keeps within the noise and meets the
    # other constraints, the optimum among them
    result, least = best, math.inf
    for key, figures in search.figures.items():
        if not all(name in figures for name in evaluator.corners):
            continue
        table = evaluator.table(figures, evaluator.corners)
        if search.noise[key] > best.noise_db + flat_db or np.min(table[others]) < FEASIBLE:
            continue
        worst = max(figures[name]["supply_a"] for name in evaluator.corners)
        if worst < least:
            result = Result(np.frombuffer(key).copy(), float(search.noise[key]), table, True)
            least = worst
    return result, float(least)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

PARETO_MA = (0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5)
FIGURE    = Path("build/size/pareto.png")


def add_arguments(parser):
    parser.add_argument("--cdut", required=True, help="sensor capacitance, as 10p")
    parser.add_argument("--cfb", required=True, help="feedback capacitance C_F, as 1.5p")
    parser.add_argument("--rf", required=True, help="feedback resistance R_F, as 100k")
    parser.add_argument("--freq", required=True, help="frequency of the spot noise, as 50k")
    parser.add_argument("--idd", required=True,
                        help="supply budget at the worst locked corner, as 0.3m")
    parser.add_argument("--min-bw", default="200k", help="least bandwidth (default: 200k)")
    parser.add_argument("--min-pm", default="50", help="least phase margin in degrees "
                                                       "(default: 50)")
    parser.add_argument("--min-loop-gain", default="40",
                        help="least DC loop gain in dB (default: 40)")
    parser.add_argument("--rdut", help="sensor resistance from in to vref (default: none)")
    parser.add_argument("--out", type=Path, default=Path("design/tia.json"),
                        help="design file to write (default: %(default)s)")
    parser.add_argument("--pareto", action="store_true",
                        help="size at every budget of 0.05 to 1.5 mA instead, print the "
                             "optimum noise and its parts and plot them to --figure")
    parser.add_argument("--figure", type=Path, default=FIGURE,
                        help="PNG of --pareto (default: %(default)s)")
    parser.add_argument("--corner", action="append", metavar="CORNER",
                        help=f"locked corner to hold the constraints at, one of "
                             f"{', '.join(design.CORNERS)}; repeat for more (default: all)")
    parser.add_argument("--tables", type=Path, default=tables.TABLES,
                        help="folder of the device tables (default: %(default)s)")
    parser.add_argument("--fit", type=Path, default=flicker.FIT,
                        help="flicker fit (default: %(default)s)")


def corners_of(args):
    names = tuple(args.corner or design.CORNERS)
    for name in names:
        design.corner(name)
    return tuple(name for name in design.CORNERS if name in names)


def request_of(args):
    return Request(c_dut_f=value(args.cdut, "cdut"), c_f_f=value(args.cfb, "cfb"),
                   r_f_ohm=value(args.rf, "rf"), freq_hz=value(args.freq, "freq"),
                   idd_a=value(args.idd, "idd"), min_bw_hz=value(args.min_bw, "min-bw"),
                   min_pm_deg=value(args.min_pm, "min-pm"),
                   min_loop_gain_db=value(args.min_loop_gain, "min-loop-gain"),
                   r_dut_ohm=math.inf if args.rdut is None else value(args.rdut, "rdut")
                   ).check()


def parts_table(noise, freq_hz):
    """Each device's part of the input-referred noise, thermal and flicker."""
    rows = [f"{'device':<8} {'thermal':>12} {'flicker':>12} {'total':>12}   pA/rtHz at "
            f"{freq_hz:g} Hz"]
    for device in model.DEVICES:
        rows.append(f"{device:<8} {float(model.pa_rthz(noise.parts_thermal[device])):>12.5f} "
                    f"{float(model.pa_rthz(noise.parts_flicker[device])):>12.5f} "
                    f"{float(model.pa_rthz(noise.parts[device])):>12.5f}")
    for label, part in (("amplifier", noise.amplifier_a2_hz), ("R_F", noise.rf_a2_hz),
                        ("total", noise.total_a2_hz)):
        rows.append(f"{label:<8} {'':>12} {'':>12} {float(model.pa_rthz(part)):>12.5f}")
    return "\n".join(rows)


def constraint_margins(request, predictions):
    """Each constraint's worst figure over the corners of the rounded design,
    the command's own bound and the margin left to it, in the figure's unit.
    The search held the supply, transimpedance, bandwidth and phase margin
    to bounds tighter by MARGINS."""
    def worst(key, highest):
        values = [(getattr(prediction, key), prediction.corner) for prediction in predictions]
        return (max if highest else min)(values, key=lambda item: item[0])

    rows = []
    supply, where = worst("supply_ma", True)
    bound = request.idd_a * 1e3
    rows.append(("supply", where, supply, "mA", f"<= {bound:.4g}", bound - supply))
    high, where_high = worst("zt_kohm", True)
    low, where_low = worst("zt_kohm", False)
    rf = request.r_f_ohm / 1e3
    window = ZT_WINDOW * rf
    rows.append(("zt high", where_high, high, "kOhm", f"<= {rf + window:.4g}",
                 rf + window - high))
    rows.append(("zt low", where_low, low, "kOhm", f">= {rf - window:.4g}", low - rf + window))
    f3db, where = worst("f3db_khz", False)
    bound = request.min_bw_hz / 1e3
    rows.append(("bandwidth", where, f3db, "kHz", f">= {bound:.4g}", f3db - bound))
    margin, where = worst("phase_margin_deg", False)
    bound = request.min_pm_deg
    rows.append(("phase margin", where, margin, "deg", f">= {bound:.4g}", margin - bound))
    gain, where = worst("loop_gain_dc", False)
    gain_db = 20 * math.log10(gain) if gain > 0 else -math.inf
    rows.append(("loop gain", where, gain_db, "dB", f">= {request.min_loop_gain_db:g}",
                 gain_db - request.min_loop_gain_db))
    offsets = [(abs(prediction.offset_mv), prediction.corner) for prediction in predictions]
    offset, where = max(offsets, key=lambda item: item[0])
    rows.append(("offset", where, offset, "mV", f"<= {MAX_OFFSET_V * 1e3:g}",
                 MAX_OFFSET_V * 1e3 - offset))
    room, where = worst("headroom_v", False)
    rows.append(("tail headroom", where, room, "V", f">= {design.HEADROOM_V:g}",
                 room - design.HEADROOM_V))
    room, where = worst("cascode_room_v", False)
    rows.append(("cascode room", where, room, "V", ">= 0", room))
    room, where = worst("mirror_room_v", False)
    rows.append(("mirror room", where, room, "V", ">= 0", room))
    top = design.VREF_V + design.SWING_VPP / 2
    bottom = design.VREF_V - design.SWING_VPP / 2
    level, where = worst("swing_high_v", False)
    rows.append(("swing high", where, level, "V", f">= {top:g}", level - top))
    level, where = worst("swing_low_v", True)
    rows.append(("swing low", where, level, "V", f"<= {bottom:g}", bottom - level))
    return rows


def margins_text(rows):
    lines = [f"{'constraint':<14} {'corner':<13} {'figure':>10} {'unit':<5} {'bound':>12} "
             f"{'margin':>10}"]
    for name, where, number, unit, bound, margin in rows:
        lines.append(f"{name:<14} {where:<13} {number:>10.4g} {unit:<5} {bound:>12} "
                     f"{margin:>10.4g}")
    return "\n".join(lines)


def run(args):
    request = request_of(args)
    corners_of(args)
    if args.pareto:
        return pareto(request, args)
    if args.out.is_dir():
        raise SizeError(f"--out {args.out} is a folder, not a design file")
    command = "pownoise " + " ".join(shlex.quote(word) for word in args.argv)
    start = time.monotonic()
    evaluator = Evaluator(request, args.tables, args.fit, corners_of(args))
    best, search = size(evaluator)
    variables = rounded(best.unit)
    least, least_a = least_supply(search, best)
    elapsed = time.monotonic() - start

    # The rounded design, predicted in full at every corner
    surfaces = evaluator.surfaces
    data = design.derive(request.point(variables), surfaces, command=command)
    predictions = design.predict_all(data, surfaces, evaluator.corners)
    broken = {prediction.corner: prediction.broken() for prediction in predictions
              if prediction.broken()}
    rows = constraint_margins(request, predictions)
    missed = [row for row in rows if not row[5] >= 0]
    noise = evaluator.model.noise(model_design(data, request), request.freq_hz)

    print(design.size_table(data))
    print()
    print(parts_table(noise, request.freq_hz))
    held = [device for device in model.DEVICES if bool(np.any(noise.op[device].gamma_held))]
    if held:
        print(f"size: gm/ID of {', '.join(held)} lies beyond the noise points of the "
              "tables, so gamma is held at the nearest one")
    print()
    print(margins_text(rows))
    print()
    print(f"size: {evaluator.evaluations} design-corners evaluated in {elapsed:.1f} s")
    least_variables = rounded(least.unit)
    print(f"size: the least supply within {FLAT_DB:g} dB of the optimum is "
          f"{least_a * 1e3:.4f} mA at its worst corner, at {_describe(least.unit)}")
    if broken or missed:
        names = sorted({name for names in broken.values() for name in names}
                       | {row[0] for row in missed})
        raise SizeError(f"the rounded design breaks {', '.join(names)}; "
                        f"{args.out} is left as it was")

    data["size"] = {
        "command":   command,
        "request":   {item.name: (None if math.isinf(getattr(request, item.name))
                                  else getattr(request, item.name)) for item in fields(request)},
        "margins":   dict(MARGINS, zt_window=ZT_WINDOW, max_offset_v=MAX_OFFSET_V,
                          headroom_v=design.HEADROOM_V),
        "noise_pa_rthz": {"amplifier": float(model.pa_rthz(noise.amplifier_a2_hz)),
                          "total": float(model.pa_rthz(noise.total_a2_hz)),
                          **{device: float(model.pa_rthz(noise.parts[device]))
                             for device in model.DEVICES}},
        "corners":   list(evaluator.corners),
        "least_supply": {"supply_ma": round(least_a * 1e3, 6), **least_variables},
        "constraints": {row[0]: {"corner": row[1], "figure": row[2], "unit": row[3],
                                 "bound": row[4], "margin": row[5]} for row in rows},
    }
    data["predictions"] = {prediction.corner: {
        key: getattr(prediction, key) for key in (
            "supply_ma", "swing_high_v", "swing_low_v", "headroom_v", "cascode_room_v",
            "mirror_room_v", "loop_gain_10hz", "loop_gain_dc", "crossover_mhz",
            "phase_margin_deg", "zt_kohm", "f3db_khz", "offset_mv", "sigma3_mv")}
        for prediction in predictions}
    try:
        design.write(data, args.out)
    except OSError as error:
        raise SizeError(f"--out {args.out} can't be written: {error.strerror}") from None
    print(f"size: wrote {args.out}")
    return 0


def check(args):
    """The optimiser's point against a dense grid of the model."""
    data = design.read(args.design)
    request = request_of_design(data)
    corners = tuple(data["size"].get("corners") or design.CORNERS)
    for name in corners:
        design.corner(name)
    evaluator = Evaluator(request, args.tables, args.fit, corners)
    point = data["point"]
    optimum = unit_of({name: getattr(point, name) for name in BOX})
    start = time.monotonic()

    # The optimiser's own point must meet the command's bounds
    search = Search(evaluator)
    search.batch(optimum)
    figures = search.figures[search._key(optimum)]
    table = evaluator.table(figures, corners, tightened=False)
    if np.min(table) < FEASIBLE:
        row, column = np.unravel_index(np.argmin(table), table.shape)
        print(f"check-optimizer: FAIL, the optimiser's own point breaks "
              f"{CONSTRAINTS[row]} at {corners[column]}")
        return 1
    beaten, levels, own = grid_check(evaluator, optimum)
    print(f"check-optimizer: {evaluator.evaluations} design-corners in "
          f"{time.monotonic() - start:.1f} s")
    if len(beaten):
        best = int(np.argmin(levels))
        print(f"check-optimizer: FAIL, {len(beaten)} feasible grid points beat the "
              f"optimiser's {own.noise_db:.3f} dB by more than {GRID_LIMIT_DB:g} dB, the "
              f"quietest by {own.noise_db - levels[best]:.3f} dB at "
              f"{_describe(beaten[best])}")
        return 1
    print(f"check-optimizer: PASS, no feasible grid point beats the optimiser's "
          f"{own.noise_db:.3f} dB by more than {GRID_LIMIT_DB:g} dB")
    return 0


def add_check_arguments(parser):
    parser.add_argument("--design", type=Path, required=True,
                        help="design file written by pownoise size")
    parser.add_argument("--tables", type=Path, default=tables.TABLES,
                        help="folder of the device tables (default: %(default)s)")
    parser.add_argument("--fit", type=Path, default=flicker.FIT,
                        help="flicker fit (default: %(default)s)")


def pareto(request, args):
    """The optimum noise and its parts against the supply budget."""
    rows = []
    evaluator = Evaluator(request, args.tables, args.fit)
    search = Search(evaluator)
    for budget in PARETO_MA:
        evaluator.request = Request(**dict(
            {item.name: getattr(request, item.name) for item in fields(request)},
            idd_a=budget * 1e-3)).check()
        evaluator.evaluations = 0
        try:
            best, search = size_with(search)
            design.derive(evaluator.request.point(rounded(best.unit)), evaluator.surfaces)
        except (SizeError, design.DesignError) as error:
            print(f"pareto: {budget:g} mA: {error}")
            continue
        variables = physical(best.unit)
        noise = evaluator.noise(variables)
        rows.append((budget, noise))
        print(f"pareto: {budget:g} mA: amplifier "
              f"{float(model.pa_rthz(noise.amplifier_a2_hz[0])):.5f} pA/rtHz at "
              f"{_describe(best.unit)}")
    if not rows:
        raise SizeError("no budget gives a design")
    pareto_figure(rows, request, args.figure)
    print(f"pareto: wrote {args.figure}")
    return 0


def pareto_figure(rows, request, target):
    """Optimum amplifier noise and each device's part against the budget."""
    pyplot = plots.pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    budgets = [budget for budget, _ in rows]
    axes.plot(budgets, [float(model.pa_rthz(noise.amplifier_a2_hz[0])) for _, noise in rows],
              "k-o", label="amplifier")
    for device in model.DEVICES:
        axes.plot(budgets, [float(model.pa_rthz(noise.parts[device][0])) for _, noise in rows],
                  "--", label=device)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("supply budget at the worst corner (mA)")
    axes.set_ylabel(f"input-referred noise at {request.freq_hz:g} Hz (pA/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    return plots.save(figure, target,
                      f"C_DUT {request.c_dut_f * 1e12:g} pF, C_F {request.c_f_f * 1e12:g} pF, "
                      f"R_F {request.r_f_ohm:g} ohm, model at tt")


def model_design(data, request):
    """The noise model's design of a design file's sizes and a request's passives."""
    pair, mirror, tail = data["pair"], data["mirror"], data["tail"]
    return model.Design(pair_w_um=pair["w_um"], pair_l_um=pair["l_um"],
                        pair_i_a=pair["i_ua"] * 1e-6, mirror_w_um=mirror["w_um"],
                        mirror_l_um=mirror["l_um"], tail_w_um=tail["w_um"],
                        tail_l_um=tail["l_um"], r_f_ohm=request.r_f_ohm,
                        c_f_f=request.c_f_f, c_dut_f=request.c_dut_f,
                        r_dut_ohm=request.r_dut_ohm)


def size_with(search, log=print):
    """size() on an existing search, whose cache serves every budget."""
    return size(search.evaluator, log=log, search=search)


# ----------------------------------------------------------------------------
# Dense grid against the optimiser
# ----------------------------------------------------------------------------

GRID = {"pair_w_um": 25, "pair_l_um": 17, "pair_i_ua": 31, "mirror_l_um": 9,
        "mirror_gm_id": 12}
GRID_LIMIT_DB = 0.1
GRID_BATCH    = 512
SUPPLY_SLACK  = 0.05      # currents kept beyond the budget at the optimum's W and L


def grid_units(counts=GRID, axes_given=None):
    """Every point of a regular grid of the unit box, [N, 5], with any axis
    given in unit coordinates instead."""
    axes_given = axes_given or {}
    axes = [np.asarray(axes_given[name]) if name in axes_given
            else np.linspace(0.0, 1.0, counts[name]) for name in BOX]
    mesh = np.meshgrid(*axes, indexing="ij")
    return np.stack([axis.ravel() for axis in mesh], axis=-1)


def request_of_design(data):
    """The request that a design file written by size records."""
    try:
        recorded = dict(data["size"]["request"])
    except (KeyError, TypeError):
        raise SizeError("the design file holds no request of pownoise size") from None
    if recorded.get("r_dut_ohm") is None:
        recorded["r_dut_ohm"] = math.inf
    try:
        return Request(**{key: float(number) for key, number in recorded.items()}).check()
    except TypeError as error:
        raise SizeError(f"the design file's request is incomplete: {error}") from None


def grid_check(evaluator, optimum_unit, counts=GRID, limit_db=GRID_LIMIT_DB, log=print):
    """The feasible grid points quieter than the optimiser's point by more
    than limit_db, as (units, noise dB), and the optimiser's own noise.

    The model's noise is read at every grid point. Only points quieter than
    the optimiser's by more than limit_db are judged, and of those only the
    ones whose current does not pass the least that breaks the supply
    budget, since the supply current rises with the pair's current alone.
    """
    search = Search(evaluator)
    own = search.result(optimum_unit)

    # The grid's currents, and the one that uses up the supply budget at the
    # optimum's other variables, where the optimiser's point lies
    column = list(BOX).index("pair_i_ua")
    currents = np.linspace(0.0, 1.0, counts["pair_i_ua"])
    probe = np.tile(optimum_unit, (len(currents), 1))
    probe[:, column] = currents
    supply = np.array([table[CONSTRAINTS.index("supply")].min()
                       for _, table in search.batch(probe)])
    crossing = np.flatnonzero((supply[:-1] >= 0) & (supply[1:] < 0))
    if crossing.size:
        k = crossing[0]
        limit = currents[k] + supply[k] / (supply[k] - supply[k + 1]) * (
            currents[k + 1] - currents[k])
        currents = np.sort(np.append(currents, limit))
        supply = np.append(supply, 0.0)[np.argsort(np.append(np.linspace(
            0.0, 1.0, counts["pair_i_ua"]), limit))]

    units = grid_units(counts, {"pair_i_ua": currents})
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        level = 10 * np.log10(evaluator.noise(physical(units)).amplifier_a2_hz)
    level = np.where(np.isfinite(level), level, np.inf)
    quieter = np.flatnonzero(level < own.noise_db - limit_db)

    # A current whose probe breaks the budget by more than the slack is left
    # out; one the probe could not read is kept
    unread = supply == INFEASIBLE
    allowed = currents[(supply >= FEASIBLE - SUPPLY_SLACK) | unread]
    judged = quieter[np.isin(units[quieter, column], allowed)]
    log(f"grid: {len(units)} points, {len(quieter)} quieter than the optimiser's "
        f"{own.noise_db:.3f} dB by more than {limit_db:g} dB, {len(judged)} of them within "
        "the supply budget")

    feasible = []
    for first in range(0, len(judged), GRID_BATCH):
        part = judged[first:first + GRID_BATCH]
        for index, (_, table) in zip(part, search.batch(units[part])):
            if np.min(table) >= FEASIBLE:
                feasible.append(index)
    return units[feasible], level[feasible], own
