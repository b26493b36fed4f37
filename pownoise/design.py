# ----------------------------------------------------------------------------
# design.py   Whole OTA from a design point, and its figures per corner
# ----------------------------------------------------------------------------

import json
import math
import shlex
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from . import junctions, kit, mismatch, passives, tables

VDD_V          = kit.SUPPLY_V
VREF_V         = 1.65
SWING_VPP      = 1.0      # about vref, for the swing margins
HEADROOM_V     = 0.1      # tail V_SD above its saturation voltage
TEST_HZ        = 10.0     # the loop bench reads its DC gain here
DC_HZ          = 1e-3     # the loop gain at DC, below every pole of the loop
ZT_HZ          = 1e3      # and the ac bench its transimpedance here
FREQ_START_HZ  = 1.0
FREQ_STOP_HZ   = 10e9
POINTS_PER_DEC = 100
BISECTIONS     = 36
REFINEMENTS    = 7
ROOT_NODES     = 33       # of the bias branches' scans, across the supply
SCAN_STEP      = 10       # V_GS nodes between the points of a root's scan
SWING_STEP_V   = 0.005
FIXED_POINT    = 12       # most passes of the node solves that feed each other
SETTLED_V      = 1e-4     # last pass's move of the common source
DENSITY_FLOOR  = 1e-18    # A/um, below which a current counts as none
LENGTH_STEP    = 0.02     # relative, for V_GS against L
CAPACITOR_SIDE_UM = (1.0, 1000.0)

ROLES = ("pair", "mirror", "cascode", "tail", "bias_p", "bias_n")
DEVICE_OF = {"pair": "sg13_hv_pmos", "mirror": "sg13_hv_nmos", "cascode": "sg13_hv_nmos",
             "tail": "sg13_hv_pmos", "bias_p": "sg13_hv_pmos", "bias_n": "sg13_hv_nmos"}


class DesignError(ValueError):
    """A design point, design file or corner that can't be derived or predicted."""


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:   str
    mos:    str
    res:    str
    cap:    str
    temp_c: float


# The locked corners of signoff/tia.limits.toml. The device tables hold each
# MOS corner at exactly the temperature of these corners.
CORNERS = {corner.name: corner for corner in (
    Corner("tt",           "tt", "typ", "typ",  27.0),
    Corner("ss_high_hot",  "ss", "wcs", "wcs",  85.0),
    Corner("ss_low_hot",   "ss", "bcs", "bcs",  85.0),
    Corner("ff_high_cold", "ff", "wcs", "wcs", -40.0),
    Corner("ff_low_cold",  "ff", "bcs", "bcs", -40.0),
    Corner("sf",           "sf", "typ", "typ",  27.0),
    Corner("fs",           "fs", "typ", "typ",  27.0),
)}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise DesignError(f"unknown corner {name}; known: {', '.join(CORNERS)}") from None


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

# Every device but the pair and the mirror follows from these. The widths per
# uA and the lengths are the first cut's, so that its point gives its sizes.
RULES = {
    "widest_finger_um":     10.0,
    "finger_step_um":       0.01,
    "pair_finger_multiple": 4,
    "even_finger_multiple": 2,
    "sizing_corner":        "tt",
    "sizing_vds_v":         1.0,
    "cascode_l_um":         1.0,
    "cascode_w_um_per_ua":  0.4,
    "tail_l_um":            2.0,
    "bias_ratio":           5,
    "bias_p_l_um":          2.0,
    "bias_p_w_um_per_ua":   0.7,
    "bias_n_l_um":          4.0,
    "bias_n_w_um_per_ua":   0.1,
    "bias_n_min_w_um":      2.0,
    "segment_w_um":         1.0,
    "segment_l_um":         43.6,
    "resistor_tolerance":   0.02,
    "capacitor_step_um":    0.1,
}

RULE_TEXT = (
    "The pair's W rounds up to a multiple of 4 fingers of at most 10 um, and the "
    "mirror's W, from its gm/ID at tt, V_DS = 1 V and V_SB = 0, to an even count; "
    "finger widths round to 0.01 um. The cascodes are 1 um long with 0.4 um of W per "
    "uA. The bias branches each carry a fifth of the tail current: bias_n is 4 um long "
    "with 0.1 um per uA and at least 2 um wide, bias_p 2 um long with 0.7 um per uA in "
    "an even finger count, and the tail has five times bias_p's fingers of the same "
    "width and length. R_B holds vdd less MREF's V_GS at the reference current at tt. "
    "R_B and R_F are the nearest whole count of 1 x 43.6 um rppd segments at tt where "
    "that lands within 2% of the value, and otherwise one more segment, each shortened "
    "to give it. C_F is a square cap_cmim whose side rounds to 0.1 um at the typical "
    "corner.")


# ----------------------------------------------------------------------------
# Design point
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    pair_w_um:    float
    pair_l_um:    float
    pair_i_ua:    float
    mirror_l_um:  float
    mirror_gm_id: float
    r_f_ohm:      float = 100e3
    c_f_f:        float = 1.5e-12
    c_dut_f:      float = 10e-12
    r_dut_ohm:    float = math.inf

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise DesignError(f"design point {item.name} is not a number")
            if item.name == "c_dut_f":
                if value < 0 or math.isinf(value):
                    raise DesignError(f"design point c_dut_f = {value:g} F is negative "
                                      "or infinite")
            elif value <= 0 or (math.isinf(value) and item.name != "r_dut_ohm"):
                raise DesignError(f"design point {item.name} = {value:g} is not positive "
                                  "and finite")
        return self

    def as_json(self):
        values = {item.name: getattr(self, item.name) for item in fields(self)}
        values["r_dut_ohm"] = None if math.isinf(self.r_dut_ohm) else self.r_dut_ohm
        return values

    @classmethod
    def from_json(cls, values):
        values = dict(values)
        if values.get("r_dut_ohm") is None:
            values["r_dut_ohm"] = math.inf
        names = {item.name for item in fields(cls)}
        unknown = sorted(set(values) - names)
        if unknown:
            raise DesignError(f"design point has unknown fields {', '.join(unknown)}")
        try:
            return cls(**{key: float(value) for key, value in values.items()}).check()
        except TypeError as error:
            raise DesignError(f"design point incomplete: {error}") from None


# ----------------------------------------------------------------------------
# Device surfaces
# ----------------------------------------------------------------------------

# Table key of each column, and the columns held in log
COLUMNS = {"id": "dc_id_a", "gm": "dc_gm_s", "gmb": "dc_gmb_s", "gds": "dc_gds_s",
           "cgg": "dc_cgg_f", "cgs": "dc_cgs_f", "cgd": "dc_cgd_f", "vdss": "dc_vdss_v"}
LOGARITHMIC = ("id", "gm", "gmb", "gds")
PER_WIDTH   = ("id", "gm", "gmb", "gds", "cgg", "cgs", "cgd")
SHIFT_GM_ID = 10.0     # 1/V, where each V_SB's shift of V_GS is read


class Surface:
    """One device at one MOS corner by terminal voltages, per um of width.

    Each swept V_SB is interpolated in log L, V_DS and V_GS, in the log of
    the currents and conductances and linear in the rest. Between two swept
    V_SB the sweeps are blended at equal distance from each one's own shift
    of V_GS, read where gm/ID is 10 1/V, rather than at equal V_GS: the body
    effect moves the threshold, and a blend at fixed V_GS misses the current
    between two sweeps by up to 14%.
    """

    def __init__(self, arrays):
        self.device = str(arrays["device"])
        self.corner = str(arrays["corner"])
        self.vsb = np.asarray(arrays["dc_vsb_v"], float)
        self.lengths = np.asarray(arrays["dc_l_um"], float)
        self.vds = np.asarray(arrays["dc_vds_v"], float)
        self.vgs = np.asarray(arrays["dc_vgs_v"], float)
        width = float(arrays["w_um"])
        stack = []
        for column, key in COLUMNS.items():
            values = np.asarray(arrays[key], float)
            if column in PER_WIDTH:
                values = values / width
            if column in LOGARITHMIC:
                values = np.log(np.maximum(values, DENSITY_FLOOR))
            stack.append(values)
        values = np.stack(stack, axis=-1)
        self.data = values
        self.flat = values.reshape(-1, values.shape[-1])
        self.flat_first = np.ascontiguousarray(values[..., 0]).ravel()
        self.log_lengths = np.log(self.lengths)

        # Shift of V_GS of each swept V_SB against V_SB = 0
        log_id = values[..., 0]
        gm_id = np.exp(values[..., 1] - log_id)
        shift = np.zeros(log_id.shape[:3])
        for i in range(len(self.lengths)):
            for j in range(len(self.vds)):
                reference = _crossing(self.vgs, gm_id[0, i, j], log_id[0, i, j])
                for slab in range(len(self.vsb)):
                    shift[slab, i, j] = _at_density(self.vgs, log_id[slab, i, j],
                                                    reference) - _at_density(
                        self.vgs, log_id[0, i, j], reference)
        self.shift = shift

    @classmethod
    def load(cls, device, mos_corner, folder=tables.TABLES):
        return cls(tables.read(device, mos_corner, folder))

    def _raw(self, vgs, vds, vsb, l_um, first_only=False):
        """Interpolated columns [..., column] at the terminal voltages, or the
        log of the current alone; NaN outside the table."""
        vgs, vds, vsb, l_um = (np.asarray(value, float) for value in (vgs, vds, vsb, l_um))
        shape = np.broadcast_shapes(vgs.shape, vds.shape, vsb.shape, l_um.shape)
        vgs, vds, vsb, l_um = (np.broadcast_to(value, shape).ravel()
                               for value in (vgs, vds, vsb, l_um))
        if len(self.vsb) == 1 and np.any(vsb != 0):
            raise DesignError(f"{self.device} {self.corner}: the table holds V_SB = 0 "
                              f"only, and a device sits at V_SB = {float(np.max(vsb)):.3f} V")
        row, row_share, row_in = _locate(self.log_lengths, np.log(l_um))
        column, column_share, column_in = _locate(self.vds, vds)

        # Swept V_SB around each point and the blend's weight; a device on
        # its source reads the V_SB = 0 sweep alone
        gate_in = (vgs >= self.vgs[0] - 1e-12) & (vgs <= self.vgs[-1] + 1e-12)
        if len(self.vsb) == 1 or not np.any(vsb):
            parts = ((0, None, vgs),)
            body_in, here = vsb == 0, 0.0
        else:
            lower, weight, body_in = _locate(self.vsb, vsb)
            upper = lower + 1
            low_shift = _bilinear(self.shift[lower], row, row_share, column, column_share)
            high_shift = _bilinear(self.shift[upper], row, row_share, column, column_share)
            here = low_shift + weight * (high_shift - low_shift)
            parts = ((lower, 1.0 - weight, vgs - here + low_shift),
                     (upper, weight, vgs - here + high_shift))

        # Trilinear in log L, V_DS and V_GS on the flattened table
        table = self.flat_first if first_only else self.flat
        count, depth = len(self.vds), len(self.vgs)
        step = self.vgs[1] - self.vgs[0]
        corners = [(row * count + column, (1 - row_share) * (1 - column_share)),
                   (row * count + column + 1, (1 - row_share) * column_share),
                   ((row + 1) * count + column, row_share * (1 - column_share)),
                   ((row + 1) * count + column + 1, row_share * column_share)]
        result = 0.0
        for slab, share, moved in parts:
            moved = np.minimum(np.maximum(moved, self.vgs[0]), self.vgs[-1])
            moved[np.isnan(moved)] = self.vgs[0]
            node = np.minimum(((moved - self.vgs[0]) / step).astype(int), depth - 2)
            node_share = (moved - self.vgs[node]) / step
            offset = slab * (len(self.lengths) * count) if np.ndim(slab) else 0
            part = 0.0
            for cell, weight in corners:
                index = (offset + cell) * depth + node
                low, high = table[index], table[index + 1]
                if first_only:
                    part = part + weight * (low + node_share * (high - low))
                else:
                    part = part + weight[:, None] * (low + node_share[:, None] * (high - low))
            if share is None:
                result = part
            else:
                factor = share if first_only else share[:, None]
                result = result + np.where(factor > 0, factor * part, 0.0)
        inside = row_in & column_in & body_in & gate_in & np.isfinite(here)
        if first_only:
            result = np.where(inside, result, np.nan)
            return result.reshape(shape)
        result = np.where(inside[:, None], result, np.nan)
        return result.reshape(*shape, -1)

    def values(self, vgs, vds, vsb, l_um):
        """Per-width I_D, gm, gmb, gds (A/um, S/um) and C_GG, C_GS, C_GD (F/um),
        and the saturation voltage vdss (V)."""
        raw = self._raw(vgs, vds, vsb, l_um)
        result = {}
        for index, column in enumerate(COLUMNS):
            value = raw[..., index]
            result[column] = np.exp(value) if column in LOGARITHMIC else value
        return result

    def log_density(self, vgs, vds, vsb, l_um):
        return self._raw(vgs, vds, vsb, l_um, first_only=True)

    def span(self, what, value):
        """Refuse a V_DS, V_SB or L outside the table."""
        axis = {"V_DS": self.vds, "V_SB": self.vsb, "L": self.lengths}[what]
        value = np.asarray(value, float)
        low, high = axis[0], axis[-1]
        if np.any(value < low - 1e-12) or np.any(value > high + 1e-12):
            worst = value[np.argmax(np.maximum(low - value, value - high))] \
                if value.ndim else float(value)
            raise DesignError(f"{self.device} {self.corner}: {what} = {float(worst):.4g} "
                              f"outside the table's {low:g} to {high:g}")

    def solve_vgs(self, density, l_um, vds=None, vsb=0.0, vds_of=None, vsb_of=None):
        """|V_GS| at which the device carries `density` A/um.

        V_DS and V_SB are fixed, or functions of V_GS (a diode has
        vds_of = lambda vgs: vgs). The current is read at every V_GS of the
        table at once, the root taken in the highest step that crosses the
        density and refined by REFINEMENTS secant steps. NaN where the table
        does not reach the density, or where V_DS or V_SB leave it.
        """
        target = np.log(np.asarray(density, float))
        shape = np.broadcast_shapes(np.shape(target), np.shape(l_um),
                                    np.shape(vds) if vds_of is None else (),
                                    np.shape(vsb) if vsb_of is None else ())

        # V_DS and V_SB are held inside the table while V_GS sweeps, and the
        # root counts only where its own lie inside
        def terminals(vgs):
            drain = vds_of(vgs) if vds_of is not None else vds
            body = vsb_of(vgs) if vsb_of is not None else vsb
            return drain, body

        def excess(vgs):
            drain, body = terminals(vgs)
            drain = np.clip(drain, self.vds[0], self.vds[-1])
            body = np.clip(body, self.vsb[0], self.vsb[-1])
            return self.log_density(vgs, drain, body, l_um) - target

        nodes = self.vgs[::SCAN_STEP]
        if nodes[-1] != self.vgs[-1]:
            nodes = np.append(nodes, self.vgs[-1])
        root, reached = rising_root(excess, nodes, shape)
        drain, body = terminals(root)
        reached &= ((drain >= self.vds[0] - 1e-9) & (drain <= self.vds[-1] + 1e-9)
                    & (body >= self.vsb[0] - 1e-9) & (body <= self.vsb[-1] + 1e-9))
        return np.where(reached, root, np.nan)


def rising_root(excess, nodes, shape):
    """Root of `excess`, which rises through zero once along `nodes`, for
    arrays of `shape`; returns (root, reached).

    excess is read at every node at once, on a leading axis, and the root
    taken in the highest step that crosses zero by false position, the kept
    end's value halved when the same end stays twice (Illinois), so it
    cannot stall.
    """
    grid = np.broadcast_to(nodes.reshape((-1,) + (1,) * len(shape)), (len(nodes),) + shape)
    swept = excess(grid)
    crossing = (swept[:-1] < 0) & (swept[1:] >= 0)
    reached = crossing.any(axis=0)
    step = len(nodes) - 2 - np.argmax(crossing[::-1], axis=0)
    low, high = nodes[step], nodes[step + 1]
    below = np.take_along_axis(swept, step[None], axis=0)[0]
    above = np.take_along_axis(swept, step[None] + 1, axis=0)[0]
    root = low
    kept = np.zeros(shape, int)
    for _ in range(REFINEMENTS):
        with np.errstate(divide="ignore", invalid="ignore"):
            root = np.where(above > below, low - below * (high - low) / (above - below),
                            0.5 * (low + high))
        here = excess(root)
        rising = here >= 0
        below = np.where(rising & (kept > 0), 0.5 * below, below)
        above = np.where(~rising & (kept < 0), 0.5 * above, above)
        kept = np.where(rising, 1, -1)
        high, above = np.where(rising, root, high), np.where(rising, here, above)
        low, below = np.where(rising, low, root), np.where(rising, below, here)
    return root, reached


def _locate(axis, value):
    """Index of the step of a rising axis that holds each value, the share
    along it, and whether the value lies on the axis at all."""
    index = np.minimum(np.maximum(np.searchsorted(axis, value, side="right") - 1, 0),
                       len(axis) - 2)
    share = np.minimum(np.maximum((value - axis[index]) / (axis[index + 1] - axis[index]),
                                  0.0), 1.0)
    inside = (value >= axis[0] - 1e-12) & (value <= axis[-1] + 1e-12)
    return index, share, inside


def _bilinear(grid, row, row_share, column, column_share):
    """grid[point, i, j] between rows and columns, one point each."""
    points = np.arange(len(row))
    return ((1 - row_share) * ((1 - column_share) * grid[points, row, column]
                               + column_share * grid[points, row, column + 1])
            + row_share * ((1 - column_share) * grid[points, row + 1, column]
                           + column_share * grid[points, row + 1, column + 1]))


def _crossing(vgs, gm_id, log_id):
    """ln I_D/W where a sweep's gm/ID falls through SHIFT_GM_ID."""
    falling = np.flatnonzero((gm_id[:-1] >= SHIFT_GM_ID) & (gm_id[1:] < SHIFT_GM_ID))
    if falling.size == 0:
        return float(np.median(log_id[np.isfinite(log_id)]))
    k = falling[-1]
    share = (gm_id[k] - SHIFT_GM_ID) / (gm_id[k] - gm_id[k + 1])
    return float(log_id[k] + share * (log_id[k + 1] - log_id[k]))


def _at_density(vgs, log_id, target):
    """V_GS at which a sweep first reaches ln I_D/W = target from above the
    leakage, linear between the sweep's points."""
    rising = np.maximum.accumulate(log_id)
    above = np.flatnonzero(rising >= target)
    if above.size == 0:
        return float(vgs[-1])
    k = above[0]
    if k == 0:
        return float(vgs[0])
    share = (target - rising[k - 1]) / (rising[k] - rising[k - 1])
    return float(vgs[k - 1] + share * (vgs[k] - vgs[k - 1]))


class Surfaces:
    """Both devices at every MOS corner, loaded when first asked for."""

    def __init__(self, folder=tables.TABLES):
        self.folder = Path(folder)
        self._loaded = {}

    def __call__(self, device, mos_corner):
        key = (device, mos_corner)
        if key not in self._loaded:
            self._loaded[key] = Surface.load(device, mos_corner, self.folder)
        return self._loaded[key]


def _reach(value, what):
    if not np.all(np.isfinite(value)):
        raise DesignError(f"{what} lies outside the device tables")
    return float(value)


def _size(device, finger_um, l_um, role):
    """Refuse a finger or length outside the kit's range, or a length outside
    the tables."""
    try:
        kit.check_size(device, finger_um, l_um)
    except kit.KitError as error:
        raise DesignError(f"{role}: {error}") from None


# ----------------------------------------------------------------------------
# Sizes from the point
# ----------------------------------------------------------------------------

def _fingers(w_um, multiple, rules):
    count = multiple * math.ceil(w_um / (multiple * rules["widest_finger_um"]) - 1e-9)
    count = max(count, multiple)
    step = rules["finger_step_um"]
    finger = round(w_um / count / step) * step
    return count, round(finger * count, 6), round(finger, 6)


def _device(role, w_um, l_um, fingers, i_ua):
    return {"device": DEVICE_OF[role], "w_um": w_um, "l_um": l_um, "fingers": fingers,
            "i_ua": round(i_ua, 6)}


def derive(point, surfaces, rules=RULES, command=""):
    """The design file of a point: its sizes, the point and the rules."""
    point.check()
    sizing = corner(rules["sizing_corner"])
    vds = rules["sizing_vds_v"]
    current = point.pair_i_ua

    # Pair
    count, w_um, _ = _fingers(point.pair_w_um, rules["pair_finger_multiple"], rules)
    _size(DEVICE_OF["pair"], w_um / count, point.pair_l_um, "pair")
    sizes = {"pair": dict(_device("pair", w_um, point.pair_l_um, count, current), rows=2)}

    # Mirror, from its gm/ID
    nmos = surfaces("sg13_hv_nmos", sizing.mos)
    for role, l_um in (("pair", point.pair_l_um), ("mirror", point.mirror_l_um)):
        lengths = surfaces(DEVICE_OF[role], sizing.mos).lengths
        if not lengths[0] <= l_um <= lengths[-1]:
            raise DesignError(f"{role}: L = {l_um:g} um outside the tables' "
                              f"{lengths[0]:g} to {lengths[-1]:g} um")
    density = _mirror_density(nmos, point.mirror_l_um, point.mirror_gm_id, vds)
    count, w_um, finger = _fingers(current * 1e-6 / density, rules["even_finger_multiple"],
                                   rules)
    _size("sg13_hv_nmos", finger, point.mirror_l_um, "mirror")
    sizes["mirror"] = _device("mirror", w_um, point.mirror_l_um, count, current)

    # Cascodes
    count, w_um, finger = _fingers(rules["cascode_w_um_per_ua"] * current,
                                   rules["even_finger_multiple"], rules)
    _size("sg13_hv_nmos", finger, rules["cascode_l_um"], "cascode")
    sizes["cascode"] = _device("cascode", w_um, rules["cascode_l_um"], count, current)

    # Tail and bias branches
    tail_ua = 2 * current
    bias_ua = tail_ua / rules["bias_ratio"]
    count, w_um, finger = _fingers(rules["bias_p_w_um_per_ua"] * bias_ua,
                                   rules["even_finger_multiple"], rules)
    _size("sg13_hv_pmos", finger, rules["bias_p_l_um"], "bias_p")
    sizes["tail"] = _device("tail", round(finger * count * rules["bias_ratio"], 6),
                            rules["tail_l_um"], count * rules["bias_ratio"], tail_ua)
    sizes["bias_p"] = _device("bias_p", w_um, rules["bias_p_l_um"], count, bias_ua)
    w_um = round(round(max(rules["bias_n_w_um_per_ua"] * bias_ua, rules["bias_n_min_w_um"])
                       / rules["finger_step_um"]) * rules["finger_step_um"], 6)
    if w_um > rules["widest_finger_um"]:
        raise DesignError(f"MREF and MBN need {w_um:g} um in one finger, more than "
                          f"{rules['widest_finger_um']:g} um")
    _size("sg13_hv_nmos", w_um, rules["bias_n_l_um"], "bias_n")
    sizes["bias_n"] = _device("bias_n", w_um, rules["bias_n_l_um"], 1, bias_ua)

    # R_B from MREF's V_GS at the reference current
    vgs = _reach(nmos.solve_vgs(bias_ua * 1e-6 / w_um, rules["bias_n_l_um"],
                                vds_of=lambda v: v), "MREF at its reference current")
    segment = passives.rppd_ohm(rules["segment_w_um"], rules["segment_l_um"], sizing.res,
                                sizing.temp_c)
    sizes["bias_r"] = _resistor(rules, (VDD_V - vgs) / (bias_ua * 1e-6), segment, sizing)
    sizes["feedback_r"] = _resistor(rules, point.r_f_ohm, segment, sizing)

    # C_F, a square at the typical corner
    side = _capacitor_side(point.c_f_f, sizing, rules)
    sizes["feedback_c"] = {"device": "cap_cmim", "w_um": side, "l_um": side}

    return {"made_by": command or "pownoise design", "point": point,
            "rules": dict(rules, text=RULE_TEXT), **sizes}


def _mirror_density(surface, l_um, gm_id, vds):
    """I_D/W in A/um of an NMOS at gm/ID, V_SB = 0 and a V_DS."""
    grid = surface.vgs[1:]
    values = surface.values(grid, vds, 0.0, l_um)
    ratio = values["gm"] / values["id"]
    falling = np.flatnonzero(np.diff(ratio) >= 0)
    start = falling[-1] + 1 if falling.size else 0
    ratio, density = ratio[start:], values["id"][start:]
    if not ratio[-1] <= gm_id <= ratio[0]:
        raise DesignError(f"mirror gm/ID {gm_id:g} 1/V outside the table's "
                          f"{ratio[-1]:.3g} to {ratio[0]:.3g} 1/V at L = {l_um:g} um")
    return float(np.exp(np.interp(gm_id, ratio[::-1], np.log(density[::-1]))))


def _resistor(rules, ohm, segment, sizing):
    """Whole segments of the rule's length where their nearest count lands
    within the rule's share of the value, else one more segment, each
    shortened to give the value at the sizing corner."""
    width, length = rules["segment_w_um"], rules["segment_l_um"]
    count = max(1, int(round(ohm / segment)))
    if abs(count * segment - ohm) <= rules["resistor_tolerance"] * ohm:
        return {"device": "rppd", "w_um": width, "l_um": length, "segments": count}
    count = math.ceil(ohm / segment)
    low, high = 0.0, length
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if passives.rppd_ohm(width, middle, sizing.res, sizing.temp_c) * count < ohm:
            low = middle
        else:
            high = middle
    step = rules["finger_step_um"]
    shortened = round(round(0.5 * (low + high) / step) * step, 6)
    if shortened <= 0:
        raise DesignError(f"a resistance of {ohm:.4g} ohm is below one rppd segment's ends")
    return {"device": "rppd", "w_um": width, "l_um": shortened, "segments": count}


def _capacitor_side(c_f_f, sizing, rules):
    step = rules["capacitor_step_um"]
    low, high = CAPACITOR_SIDE_UM
    smallest = passives.cmim_farad(low, low, sizing.cap, sizing.temp_c)
    largest = passives.cmim_farad(high, high, sizing.cap, sizing.temp_c)
    if not smallest <= c_f_f <= largest:
        raise DesignError(f"C_F of {c_f_f:g} F needs a cap_cmim side outside {low:g} "
                          f"to {high:g} um")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if passives.cmim_farad(middle, middle, sizing.cap, sizing.temp_c) < c_f_f:
            low = middle
        else:
            high = middle
    return round(round(0.5 * (low + high) / step) * step, 6)


# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

SIZE_KEYS = ("pair", "mirror", "cascode", "tail", "bias_p", "bias_n", "bias_r",
             "feedback_r", "feedback_c")


def read(path):
    """A design file: its sizes, and its point where it has one."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DesignError(f"design {path} can't be read: {error.strerror}") from None
    except ValueError as error:
        raise DesignError(f"design {path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise DesignError(f"design {path} does not hold an object")
    missing = [key for key in SIZE_KEYS if key not in data]
    if missing:
        raise DesignError(f"design {path} lacks {', '.join(missing)}")
    for role in ROLES:
        part = data[role]
        if part.get("device") != DEVICE_OF[role]:
            raise DesignError(f"design {path}: the {role} is {part.get('device')}, "
                              f"not {DEVICE_OF[role]}")
        for key in ("w_um", "l_um", "fingers", "i_ua"):
            value = part.get(key)
            if not isinstance(value, (int, float)) or not value > 0:
                raise DesignError(f"design {path}: {role} {key} is {value!r}, "
                                  "not a positive number")
    for role in ("bias_r", "feedback_r"):
        part = data[role]
        if part.get("device") != "rppd" or not int(part.get("segments", 0)) >= 1:
            raise DesignError(f"design {path}: {role} is not rppd in whole segments")
    if data["feedback_c"].get("device") != "cap_cmim":
        raise DesignError(f"design {path}: feedback_c is not cap_cmim")
    if "point" in data:
        data["point"] = Point.from_json(data["point"])
    return data


def write(data, path):
    """Write a design file with one part per line; a half-written file never
    takes the final name."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = []
    for key, value in data.items():
        if isinstance(value, Point):
            value = value.as_json()
        lines.append(f'  "{key}": {json.dumps(value)}')
    partial = path.with_name(path.name + ".partial")
    partial.write_text("{\n" + ",\n".join(lines) + "\n}\n")
    partial.replace(path)
    return path


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

@dataclass
class Bias:
    """One device's small-signal values at its operating point."""
    id_a:   float
    vgs_v:  float
    vds_v:  float
    vsb_v:  float
    gm_s:   float
    gmb_s:  float
    gds_s:  float
    cgs_f:  float
    cgd_f:  float
    cgb_f:  float
    vdss_v: float          # PSP's saturation voltage
    cdb_f:  float = 0.0
    csb_f:  float = 0.0

    @property
    def gm_id(self):
        return self.gm_s / self.id_a

    @property
    def room_v(self):
        """|V_DS| above the saturation voltage."""
        return self.vds_v - self.vdss_v


def _bias(surface, part, vgs, vds, vsb):
    """Small-signal values of a device of the design at its terminal voltages;
    arrays where the voltages are, NaN outside the table."""
    w_um, l_um = _number(part, "w_um"), _number(part, "l_um")
    values = surface.values(vgs, np.clip(vds, surface.vds[0], surface.vds[-1]),
                            np.clip(vsb, surface.vsb[0], surface.vsb[-1]), l_um)
    inside = ((vds >= surface.vds[0] - 1e-9) & (vds <= surface.vds[-1] + 1e-9)
              & (vsb >= surface.vsb[0] - 1e-9) & (vsb <= surface.vsb[-1] + 1e-9))

    def scaled(key, factor=w_um):
        value = np.where(inside, values[key] * factor, np.nan)
        return float(value) if np.ndim(value) == 0 else value

    cgg, cgs, cgd = scaled("cgg"), scaled("cgs"), scaled("cgd")
    return Bias(id_a=scaled("id"), vgs_v=vgs, vds_v=vds, vsb_v=vsb, gm_s=scaled("gm"),
                gmb_s=scaled("gmb"), gds_s=scaled("gds"), cgs_f=cgs, cgd_f=cgd,
                cgb_f=cgg - cgs - cgd, vdss_v=scaled("vdss", 1.0))


def _solve(surface, part, id_a, vds=None, vsb=0.0, vds_of=None, vsb_of=None, what=""):
    """|V_GS| of a device of the design at its current; a scalar that the
    table does not reach fails, an array holds NaN there."""
    density = np.asarray(id_a, float) / _number(part, "w_um")
    root = surface.solve_vgs(density, _number(part, "l_um"), vds, vsb, vds_of, vsb_of)
    if np.ndim(root) == 0 and not np.isfinite(root):
        raise DesignError(f"{what} at {surface.corner}: {float(density) * 1e6:.4g} uA/um at "
                          f"L = {_number(part, 'l_um'):g} um lies outside the tables, or its "
                          "V_DS or V_SB does")
    return float(root) if np.ndim(root) == 0 else root


@dataclass
class OperatingPoint:
    corner:     Corner
    r_b_ohm:    float
    r_f_ohm:    float
    c_f_f:      float
    i_ref_a:    float
    i_bias_a:   float
    i_tail_a:   float
    vcas_v:     float
    vpbias_v:   float
    source_v:   float     # the pair's common source
    dm_v:       float     # M2's drain, the mirror's gates
    x1_v:       float     # ML1's drain
    x2_v:       float
    offset_v:   float     # v(in) - vref at the balance point
    devices:    dict = field(default_factory=dict)

    @property
    def supply_a(self):
        return self.i_ref_a + self.i_bias_a + self.i_tail_a


def _number(part, key):
    """A size of a part, a float or an array of one per design."""
    value = np.asarray(part[key], float)
    return float(value) if value.ndim == 0 else value


def _resistance(part, point_corner):
    """R of a chain of rppd segments at a corner. R is linear in a segment's
    length at its width, so two lengths give it for any."""
    width = float(np.max(part["w_um"])) if np.ndim(part["w_um"]) else float(part["w_um"])
    short, long = (passives.rppd_ohm(width, length, point_corner.res, point_corner.temp_c)
                   for length in (10.0, 50.0))
    per_um = (long - short) / 40.0
    ohm = _number(part, "segments") * (short + per_um * (_number(part, "l_um") - 10.0))
    return ohm


def operating_point(data, corner_name, surfaces, vdd=VDD_V, vref=VREF_V):
    """DC operating point of the OTA in its loop, at a locked corner.

    Every size may be an array with one value per design; the values of the
    point are then arrays too, NaN where a design leaves the tables.
    """
    at = corner(corner_name)
    nmos = surfaces("sg13_hv_nmos", at.mos)
    pmos = surfaces("sg13_hv_pmos", at.mos)
    pair, mirror, cascode = data["pair"], data["mirror"], data["cascode"]
    tail, bias_p, bias_n = data["tail"], data["bias_p"], data["bias_n"]
    r_b = _resistance(data["bias_r"], at)
    r_f = _resistance(data["feedback_r"], at)
    c_f = passives.cmim_farad(float(data["feedback_c"]["w_um"]),
                              float(data["feedback_c"]["l_um"]), at.cap, at.temp_c)

    # Reference: R_B from vdd into the MREF diode, which sets vcas
    l_ref, w_ref = _number(bias_n, "l_um"), _number(bias_n, "w_um")
    shape = np.broadcast_shapes(np.shape(r_b), np.shape(w_ref), np.shape(l_ref))
    nodes = np.linspace(nmos.vds[0], vdd - nmos.vds[0], ROOT_NODES)
    vcas, found = rising_root(
        lambda v: nmos.log_density(v, v, 0.0, l_ref) + np.log(w_ref * r_b / (vdd - v)),
        nodes, shape)

    # MBN into the MBP diode, which sets the tail's gate
    def mbn(vsg):
        return nmos.log_density(vcas, vdd - vsg, 0.0, l_ref) + np.log(w_ref)
    l_bp, w_bp = _number(bias_p, "l_um"), _number(bias_p, "w_um")
    vsg_bias, reached = rising_root(
        lambda v: pmos.log_density(v, v, 0.0, l_bp) + np.log(w_bp) - mbn(v), nodes, shape)
    found &= reached
    if np.ndim(found) == 0 and not found:
        raise DesignError(f"the bias branches at {at.name} find no operating point in "
                          "the tables")
    vcas = np.where(found, vcas, np.nan) if np.ndim(found) else float(vcas)
    vsg_bias = np.where(found, vsg_bias, np.nan) if np.ndim(found) else float(vsg_bias)
    i_ref = (vdd - vcas) / r_b
    i_bias = np.exp(mbn(vsg_bias))

    # Pair and tail feed each other through the common source
    l_tail, w_tail = _number(tail, "l_um"), _number(tail, "w_um")
    source = vref + 1.0
    dm = x2 = 0.5
    moved = np.inf
    for _ in range(FIXED_POINT):
        room = vdd - source
        if np.ndim(room) == 0 and not pmos.vds[0] <= room <= pmos.vds[-1]:
            raise DesignError(f"MT at {at.name}: V_SD = {room:.4g} V outside the "
                              f"table's {pmos.vds[0]:g} to {pmos.vds[-1]:g} V, as the pair's "
                              "V_SG leaves the tail no room")
        i_tail = np.exp(pmos.log_density(vsg_bias, room, 0.0, l_tail)) * w_tail
        half = i_tail / 2
        before = source

        dm, vgs_mc2, x2 = _mirror_side(nmos, mirror, cascode, half, vcas, x2)

        # M2 at vref, its well at vdd
        vsg2 = _solve(pmos, pair, half, vds_of=lambda v: vref + v - dm,
                      vsb_of=lambda v: vdd - vref - v, what="M2")
        source = vref + vsg2
        moved = np.abs(source - before)
        if np.all(moved <= SETTLED_V):
            break
    settled = ~(moved > SETTLED_V)
    if np.ndim(settled) == 0 and not settled:
        raise DesignError(f"the pair's common source at {at.name} still moves by "
                          f"{float(moved) * 1e3:.2f} mV after {FIXED_POINT} passes")
    source = np.where(settled, source, np.nan) if np.ndim(settled) else source

    # Output side, with the output at vref: MC1 sets x1 and ML1 the mirrored current
    vgs_mc1 = _solve(nmos, cascode, half, vds_of=lambda v: vref - (vcas - v),
                     vsb_of=lambda v: vcas - v, what="MC1")
    x1 = vcas - vgs_mc1
    l_mirror = _number(mirror, "l_um")
    mirrored = half * np.exp(nmos.log_density(dm, x1, 0.0, l_mirror)
                             - nmos.log_density(dm, x2, 0.0, l_mirror))

    # M1 carries the mirrored current with its gate and drain at vref + offset
    vsg1 = _solve(pmos, pair, mirrored, vds_of=lambda v: v, vsb=vdd - source, what="M1")
    offset = source - vsg1 - vref

    point = OperatingPoint(at, r_b, r_f, c_f, i_ref, i_bias, i_tail, vcas, vdd - vsg_bias,
                           source, dm, x1, x2, offset)
    vsb_pair = vdd - source
    point.devices = {
        "M1":  _bias(pmos, pair, vsg1, vsg1, vsb_pair),
        "M2":  _bias(pmos, pair, vsg2, source - dm, vsb_pair),
        "MC1": _bias(nmos, cascode, vgs_mc1, vref - x1, x1),
        "MC2": _bias(nmos, cascode, vgs_mc2, dm - x2, x2),
        "ML1": _bias(nmos, mirror, dm, x1, 0.0),
        "ML2": _bias(nmos, mirror, dm, x2, 0.0),
        "MT":  _bias(pmos, tail, vsg_bias, vdd - source, 0.0),
    }
    _junctions(point, data, vdd, vref)
    return point


def _mirror_side(nmos, mirror, cascode, current, vcas, x2):
    """(dm, MC2's V_GS, x2): ML2, the diode through its cascode, at its
    current with its drain at the last x2, and MC2 above it."""
    dm = _solve(nmos, mirror, current, vds=x2, what="ML2")
    vgs_mc2 = _solve(nmos, cascode, current, vds_of=lambda v: dm - (vcas - v),
                     vsb_of=lambda v: vcas - v, what="MC2")
    return dm, vgs_mc2, vcas - vgs_mc2


def _junctions(point, data, vdd, vref):
    """Drain and source junctions of the devices on the loop's nodes."""
    mos = point.corner.mos
    devices = point.devices

    # A node that left the tables, or a width that a rule refused, is NaN,
    # and its junction is read at 0 V and 1 um
    def junction(function, role, reverse):
        part = data[role]
        width = np.asarray(part["w_um"], float)
        reverse = np.asarray(reverse, float)
        known = np.isfinite(reverse) & np.isfinite(width)
        value = function(part["device"], np.where(np.isfinite(width), width, 1.0),
                         np.asarray(part["fingers"]).astype(int),
                         np.where(known, np.maximum(reverse, 0.0), 0.0), mos)
        value = np.where(known, value, np.nan)
        return float(value) if value.ndim == 0 else value

    def drain(role, reverse):
        return junction(junctions.drain_farad, role, reverse)

    def source(role, reverse):
        return junction(junctions.source_farad, role, reverse)

    devices["M1"].cdb_f = drain("pair", vdd - vref)
    devices["M2"].cdb_f = drain("pair", vdd - point.dm_v)
    devices["M1"].csb_f = source("pair", vdd - point.source_v)
    devices["MC1"].cdb_f = drain("cascode", vref)
    devices["MC2"].cdb_f = drain("cascode", point.dm_v)
    devices["MC1"].csb_f = source("cascode", point.x1_v)
    devices["MC2"].csb_f = source("cascode", point.x2_v)
    devices["ML1"].cdb_f = drain("mirror", point.x1_v)
    devices["ML2"].cdb_f = drain("mirror", point.x2_v)
    devices["MT"].cdb_f = drain("tail", vdd - point.source_v)


# ----------------------------------------------------------------------------
# Small-signal circuit
# ----------------------------------------------------------------------------

# Nodes of the loop: the Tian probe's voltage source lies from b to a, so the
# OTA drives a and the feedback network hangs on b
NODES = ("in", "a", "b", "s", "dm", "x1", "x2")
GROUND = None

# Device: (drain, gate, source); bulks and bias gates are AC ground
TERMINALS = {
    "M1":  ("a",  "in",   "s"),
    "M2":  ("dm", GROUND, "s"),
    "MT":  ("s",  GROUND, GROUND),
    "MC1": ("a",  GROUND, "x1"),
    "MC2": ("dm", GROUND, "x2"),
    "ML1": ("x1", "dm",   GROUND),
    "ML2": ("x2", "dm",   GROUND),
}


def admittance(point, omega, c_dut_f, r_dut_ohm):
    """Nodal admittance matrices [..., f, n, n] of the OTA and its feedback.

    The leading axes are those of the operating point's values, one design
    each, and f those of omega.
    """
    count = len(NODES)
    index = {name: number for number, name in enumerate(NODES)}
    jw = 1j * np.asarray(omega, float)

    def each(value):
        return np.asarray(value, float)[..., None]

    values = [each(getattr(point.devices[name], key)) for name in TERMINALS
              for key in ("gm_s", "cdb_f")] + [each(point.r_f_ohm), each(point.c_f_f)]
    batch = np.broadcast_shapes(jw.shape, *(value.shape for value in values))
    y = np.zeros(batch + (count, count), complex)

    def branch(first, second, value):
        for node, other in ((first, second), (second, first)):
            if node is None:
                continue
            y[..., index[node], index[node]] += value
            if other is not None:
                y[..., index[node], index[other]] -= value

    def source(drain, control_plus, control_minus, value):
        """Current value x (v+ - v-) from drain to the device's source node."""
        for node, sign in ((drain[0], 1), (drain[1], -1)):
            if node is None:
                continue
            if control_plus is not None:
                y[..., index[node], index[control_plus]] += sign * value
            if control_minus is not None:
                y[..., index[node], index[control_minus]] -= sign * value

    for name, (drain, gate, source_node) in TERMINALS.items():
        device = point.devices[name]
        source((drain, source_node), gate, source_node, each(device.gm_s))
        source((drain, source_node), GROUND, source_node, each(device.gmb_s))
        branch(drain, source_node, each(device.gds_s))
        branch(gate, source_node, jw * each(device.cgs_f))
        branch(gate, drain, jw * each(device.cgd_f))
        branch(gate, GROUND, jw * each(device.cgb_f))
        branch(drain, GROUND, jw * each(device.cdb_f))
        branch(source_node, GROUND, jw * each(device.csb_f))

    # Feedback network and sensor
    branch("b", "in", 1 / each(point.r_f_ohm) + jw * each(point.c_f_f))
    branch("in", GROUND, jw * each(c_dut_f) + 1 / each(r_dut_ohm))
    return y


def _with_probe(y):
    """The matrices with the probe's source from b to a and its current."""
    count = y.shape[-1]
    a, b = NODES.index("a"), NODES.index("b")
    full = np.zeros(y.shape[:-2] + (count + 1, count + 1), complex)
    full[..., :count, :count] = y
    full[..., b, count] += 1
    full[..., a, count] -= 1
    full[..., count, b] += 1
    full[..., count, a] -= 1
    return full


def _drive(full, node):
    drive = np.zeros(full.shape[:-1], complex)
    drive[..., node] = 1
    return drive


def loop_gain(point, freq_hz, c_dut_f, r_dut_ohm=math.inf):
    """Loop gain T [..., f] by the loop bench's Tian probe between a and b."""
    freq_hz = np.atleast_1d(np.asarray(freq_hz, float))
    full = _with_probe(admittance(point, 2 * np.pi * freq_hz, c_dut_f, r_dut_ohm))
    b = NODES.index("b")

    # Voltage injection, then current injection into b
    vb1 = _solved(full, _drive(full, -1))[..., b]
    i2 = -_solved(full, _drive(full, b))[..., -1]
    total = i2 + vb1
    return -total / (1 + total)


def _solved(matrices, drive):
    """Node voltages of each circuit; NaN for one whose values are not finite."""
    finite = np.isfinite(matrices).all(axis=(-2, -1))
    safe = np.where(finite[..., None, None], matrices, np.eye(matrices.shape[-1]))
    result = np.linalg.solve(safe, drive[..., None])[..., 0]
    return np.where(finite[..., None], result, np.nan)


def transimpedance(point, freq_hz, c_dut_f, r_dut_ohm=math.inf):
    """v(out) [..., f] per ampere into `in`, with the probe shorted."""
    freq_hz = np.atleast_1d(np.asarray(freq_hz, float))
    full = _with_probe(admittance(point, 2 * np.pi * freq_hz, c_dut_f, r_dut_ohm))
    return _solved(full, _drive(full, NODES.index("in")))[..., NODES.index("a")]


# ----------------------------------------------------------------------------
# Output swing
# ----------------------------------------------------------------------------

def _level_point(base, data, surfaces, levels, vdd, vref):
    """Operating points with the output held at each of `levels` by an input
    current; NaN values where a device leaves the tables."""
    at = base.corner
    nmos = surfaces("sg13_hv_nmos", at.mos)
    pmos = surfaces("sg13_hv_pmos", at.mos)
    pair, mirror, cascode = data["pair"], data["mirror"], data["cascode"]
    levels = np.asarray(levels, float)
    signal = (levels - vref) / base.r_f_ohm
    first = np.maximum((base.i_tail_a + signal) / 2, DENSITY_FLOOR)
    second = np.maximum((base.i_tail_a - signal) / 2, DENSITY_FLOOR)

    # Mirror side and M2 as at balance, at M2's current
    vcas = base.vcas_v
    dm = np.full(levels.shape, base.dm_v)
    x2 = np.full(levels.shape, base.x2_v)
    for _ in range(FIXED_POINT):
        before = x2
        dm, vgs_mc2, x2 = _mirror_side(nmos, mirror, cascode, second, vcas, x2)
        if np.all(~(np.abs(x2 - before) > SETTLED_V)):
            break
    vsg2 = _solve(pmos, pair, second, vds_of=lambda v: vref + v - dm,
                  vsb_of=lambda v: vdd - vref - v)
    source = vref + vsg2

    # Output side at each level: MC1 and ML1 carry M2's current, M1 the rest
    vgs_mc1 = _solve(nmos, cascode, second, vds_of=lambda v: levels - (vcas - v),
                     vsb_of=lambda v: vcas - v)
    x1 = vcas - vgs_mc1
    vgs_ml1 = _solve(nmos, mirror, second, vds=x1)
    vsg1 = _solve(pmos, pair, first, vds=source - levels, vsb=vdd - source)

    point = OperatingPoint(at, base.r_b_ohm, base.r_f_ohm, base.c_f_f, base.i_ref_a,
                           base.i_bias_a, base.i_tail_a, vcas, base.vpbias_v, source, dm,
                           x1, x2, 0.0)
    vsb_pair = vdd - source
    point.devices = {
        "M1":  _bias(pmos, pair, vsg1, source - levels, vsb_pair),
        "M2":  _bias(pmos, pair, vsg2, source - dm, vsb_pair),
        "MC1": _bias(nmos, cascode, vgs_mc1, levels - x1, x1),
        "MC2": _bias(nmos, cascode, vgs_mc2, dm - x2, x2),
        "ML1": _bias(nmos, mirror, vgs_ml1, x1, 0.0),
        "ML2": _bias(nmos, mirror, dm, x2, 0.0),
        "MT":  replace(base.devices["MT"]),
    }
    _junctions(point, data, vdd, vref)
    return point


def swing(base, data, surfaces, c_dut_f, r_dut_ohm=math.inf, vdd=VDD_V, vref=VREF_V):
    """Output levels above and below vref where the loop gain at 10 Hz has
    fallen to half of its value at vref, as the swing bench finds them.

    The gain is found on a grid of SWING_STEP_V on each side, and the level
    between the last grid point above half and the first below it by linear
    interpolation. A level where a device leaves the tables counts as below.
    """
    rest = float(np.real(loop_gain(base, TEST_HZ, c_dut_f, r_dut_ohm)[0]))
    edges = []
    for end in (vdd - SWING_STEP_V, SWING_STEP_V):
        count = int(round(abs(end - vref) / SWING_STEP_V))
        levels = vref + np.sign(end - vref) * SWING_STEP_V * np.arange(count + 1)
        point = _level_point(base, data, surfaces, levels, vdd, vref)
        with np.errstate(invalid="ignore"):
            gain = np.real(loop_gain(point, TEST_HZ, c_dut_f, r_dut_ohm))[..., 0]
        gain = np.where(np.isfinite(gain), gain, -np.inf)
        below = np.flatnonzero(gain < rest / 2)
        if below.size == 0 or below[0] == 0:
            raise DesignError(f"the loop gain does not fall to half between vref and "
                              f"{end:.2f} V")
        k = below[0]
        if np.isfinite(gain[k]):
            share = (gain[k - 1] - rest / 2) / (gain[k - 1] - gain[k])
        else:
            share = 0.0
        edges.append(float(levels[k - 1] + share * (levels[k] - levels[k - 1])))
    return edges[0], edges[1]


# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------

@dataclass
class Prediction:
    corner:           str
    supply_ma:        float
    tail_ua:          float
    reference_ua:     float
    pair_ua:          float   # each pair device, at balance
    swing_high_v:     float
    swing_low_v:      float
    ceiling_v:        float   # pair source less M1's vdss
    floor_v:          float   # x1 plus MC1's vdss
    headroom_v:       float   # tail V_SD less its vdss
    cascode_room_v:   float   # least V_DS less vdss of MC1 and MC2
    mirror_room_v:    float   # least V_DS less vdss of ML1 and ML2
    loop_gain_10hz:   float
    loop_gain_dc:     float
    crossover_mhz:    float   # NaN where the loop gain never reaches 1
    phase_margin_deg: float
    zt_kohm:          float
    f3db_khz:         float
    pole_khz:         float   # 1 / (2 pi R_F (C_F + C_GD of M1))
    offset_mv:        float   # systematic, v(out) - vref
    sigma3_mv:        float   # mismatch at the input, 3 sigma
    pair_vsb_v:       float
    pair_gm_id:       float

    def broken(self):
        """Rules of the design that this corner breaks, by name."""
        rules = (("tail headroom", self.headroom_v >= HEADROOM_V),
                 ("cascode in triode", self.cascode_room_v >= 0),
                 ("mirror in triode", self.mirror_room_v >= 0),
                 ("swing above vref", self.swing_high_v >= VREF_V + SWING_VPP / 2),
                 ("swing below vref", self.swing_low_v <= VREF_V - SWING_VPP / 2),
                 ("no crossover", np.isfinite(self.crossover_mhz)))
        return [name for name, met in rules if not met]


def frequencies():
    decades = math.log10(FREQ_STOP_HZ / FREQ_START_HZ)
    count = int(round(decades * POINTS_PER_DEC)) + 1
    return np.logspace(math.log10(FREQ_START_HZ), math.log10(FREQ_STOP_HZ), count)


def crossover(freq, gain):
    """Frequency and phase margin where |T| [..., f] first falls through 1,
    NaN where it never does."""
    magnitude = np.abs(gain)
    falls = (magnitude[..., :-1] >= 1) & (magnitude[..., 1:] < 1)
    found = falls.any(axis=-1)
    k = np.argmax(falls, axis=-1)

    def take(values, offset):
        return np.take_along_axis(values, (k + offset)[..., None], axis=-1)[..., 0]

    with np.errstate(divide="ignore", invalid="ignore"):
        first, second = np.log(take(magnitude, 0)), np.log(take(magnitude, 1))
        share = first / (first - second)
    log_f = np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k]))
    phase = np.unwrap(np.angle(gain), axis=-1)
    at = take(phase, 0) + share * (take(phase, 1) - take(phase, 0))
    return (np.where(found, np.exp(log_f), np.nan),
            np.where(found, 180 + np.degrees(at), np.nan))


def bandwidth(freq, zt):
    """(|Z_T| at ZT_HZ, the frequency above it where |Z_T| [..., f] first
    falls by 3 dB), as the ac bench reads them; NaN where it never falls.
    freq must hold ZT_HZ."""
    start = int(np.flatnonzero(np.isclose(freq, ZT_HZ, rtol=1e-9))[0])
    freq = freq[start:]
    with np.errstate(divide="ignore", invalid="ignore"):
        level = 20 * np.log10(np.abs(zt[..., start:]))
    reference = level[..., 0]
    edge = reference - 3.0
    below = level[..., 1:] < edge[..., None]
    found = below.any(axis=-1)
    k = np.argmax(below, axis=-1)
    upper = np.take_along_axis(level, (k + 1)[..., None], axis=-1)[..., 0]
    lower = np.take_along_axis(level, k[..., None], axis=-1)[..., 0]
    with np.errstate(divide="ignore", invalid="ignore"):
        share = (lower - edge) / (lower - upper)
    log_f = np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k]))
    return 10 ** (reference / 20), np.where(found, np.exp(log_f), np.nan)


def output_offset(offset_v, r_f_ohm, r_dut_ohm, dc_gain):
    """v(out) - vref of an input offset, through the sensor's divider."""
    return offset_v * (1 + r_f_ohm / r_dut_ohm) * dc_gain / (1 + dc_gain)


def offset_sigma(data, point, surfaces):
    """One sigma of the input offset from the pair's and mirror's mismatch.

    Each device has the kit's area-scaled draws of delvto and factuo, and a
    draw of its length and width of a fixed sigma. The layout extracts every
    finger as a device of its own, so those two average over the fingers.
    The mirror's shifts of V_GS reach the input in gm_L / gm_1.
    """
    m1, ml1 = point.devices["M1"], point.devices["ML1"]
    mos = point.corner.mos
    terms = []
    for role, device, weight in (("pair", m1, 1.0), ("mirror", ml1, ml1.gm_s / m1.gm_s)):
        part = data[role]
        name, w_um, l_um = part["device"], float(part["w_um"]), float(part["l_um"])
        fingers = int(part["fingers"])
        surface = surfaces(name, mos)
        shorter = max(l_um * (1 - LENGTH_STEP), surface.lengths[0])
        longer = min(l_um * (1 + LENGTH_STEP), surface.lengths[-1])
        vgs = [_solve(surface, dict(part, l_um=length), device.id_a, vds=device.vds_v,
                      vsb=device.vsb_v, what=f"{role} for its length's sensitivity")
               for length in (shorter, longer)]
        per_um = (vgs[1] - vgs[0]) / (longer - shorter)
        length = per_um * mismatch.length_sigma_um(name) / math.sqrt(fingers)
        width = (mismatch.width_sigma_um(name) / (w_um / fingers) / math.sqrt(fingers)
                 / device.gm_id)
        terms += [weight * mismatch.vt_sigma_v(name, w_um, l_um),
                  weight * length,
                  weight * width,
                  mismatch.beta_sigma(name, w_um, l_um) / m1.gm_id]
    return math.sqrt(2 * sum(term ** 2 for term in terms))


def predict(data, corner_name, surfaces, c_dut_f=None, r_dut_ohm=None, vdd=VDD_V,
            vref=VREF_V):
    """Every predicted figure of a design at one locked corner.

    C_DUT and R_DUT default to the design point's, or to the block's 10 pF
    and none where the file has no point.
    """
    point = data.get("point") or Point(1.0, 1.0, 1.0, 1.0, 1.0)
    c_dut = point.c_dut_f if c_dut_f is None else c_dut_f
    r_dut = point.r_dut_ohm if r_dut_ohm is None else r_dut_ohm
    base = operating_point(data, corner_name, surfaces, vdd, vref)
    m1, mc1, tail = base.devices["M1"], base.devices["MC1"], base.devices["MT"]

    freq = frequencies()
    gain = loop_gain(base, freq, c_dut, r_dut)
    unity, margin = (float(value) for value in crossover(freq, gain))
    zt, f3db = (float(value) for value in bandwidth(
        freq, transimpedance(base, freq, c_dut, r_dut)))
    if not math.isfinite(f3db):
        raise DesignError("the transimpedance never falls by 3 dB")
    high, low = swing(base, data, surfaces, c_dut, r_dut, vdd, vref)
    rest = float(np.real(loop_gain(base, TEST_HZ, c_dut, r_dut)[0]))
    dc = float(np.real(loop_gain(base, DC_HZ, c_dut, r_dut)[0]))
    offset = output_offset(base.offset_v, base.r_f_ohm, r_dut, dc)
    return Prediction(
        corner=corner_name,
        supply_ma=base.supply_a * 1e3,
        tail_ua=base.i_tail_a * 1e6,
        reference_ua=base.i_ref_a * 1e6,
        pair_ua=base.i_tail_a / 2 * 1e6,
        swing_high_v=high,
        swing_low_v=low,
        ceiling_v=base.source_v - m1.vdss_v,
        floor_v=base.x1_v + mc1.vdss_v,
        headroom_v=tail.room_v,
        cascode_room_v=min(mc1.room_v, base.devices["MC2"].room_v),
        mirror_room_v=min(base.devices["ML1"].room_v, base.devices["ML2"].room_v),
        loop_gain_10hz=rest,
        loop_gain_dc=dc,
        crossover_mhz=unity / 1e6,
        phase_margin_deg=margin,
        zt_kohm=zt / 1e3,
        f3db_khz=f3db / 1e3,
        pole_khz=1 / (2 * math.pi * base.r_f_ohm * (base.c_f_f + m1.cgd_f)) / 1e3,
        offset_mv=offset * 1e3,
        sigma3_mv=3 * offset_sigma(data, base, surfaces) * 1e3,
        pair_vsb_v=vdd - base.source_v,
        pair_gm_id=m1.gm_id)


def predict_all(data, surfaces, corners=tuple(CORNERS), c_dut_f=None, r_dut_ohm=None):
    return [predict(data, name, surfaces, c_dut_f, r_dut_ohm) for name in corners]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

REPORT_COLUMNS = (
    ("corner",           "corner",       "{}"),
    ("supply_ma",        "I_DD mA",      "{:.4f}"),
    ("swing_high_v",     "high V",       "{:.3f}"),
    ("swing_low_v",      "low V",        "{:.3f}"),
    ("headroom_v",       "tail room V",  "{:.3f}"),
    ("cascode_room_v",   "casc room V",  "{:.3f}"),
    ("mirror_room_v",    "mirr room V",  "{:.3f}"),
    ("loop_gain_10hz",   "T(10 Hz)",     "{:.1f}"),
    ("crossover_mhz",    "f_c MHz",      "{:.3f}"),
    ("phase_margin_deg", "PM deg",       "{:.2f}"),
    ("zt_kohm",          "zt kOhm",      "{:.3f}"),
    ("f3db_khz",         "f3db kHz",     "{:.1f}"),
    ("offset_mv",        "V_os mV",      "{:+.3f}"),
    ("sigma3_mv",        "3 sigma mV",   "{:.3f}"),
)


def size_table(data):
    rows = [f"{'part':<11} {'device':<13} {'W um':>9} {'L um':>6} {'fingers':>8} "
            f"{'I uA':>8}"]
    for key in SIZE_KEYS:
        part = data[key]
        count = part.get("fingers", part.get("segments", ""))
        current = part.get("i_ua", "")
        rows.append(f"{key:<11} {part['device']:<13} {part['w_um']:>9g} {part['l_um']:>6g} "
                    f"{count:>8} {current:>8}")
    return "\n".join(rows)


def prediction_table(predictions):
    widths = [max(len(title), 10) for _, title, _ in REPORT_COLUMNS]
    head = "  ".join(f"{title:>{width}}" for (_, title, _), width in zip(REPORT_COLUMNS,
                                                                         widths))
    rows = [head + "  rules broken"]
    for prediction in predictions:
        cells = []
        for (key, _, form), width in zip(REPORT_COLUMNS, widths):
            value = getattr(prediction, key)
            text = "none" if isinstance(value, float) and math.isnan(value) else \
                form.format(value)
            cells.append(f"{text:>{width}}")
        rows.append("  ".join(cells) + "  " + (", ".join(prediction.broken()) or "none"))
    return "\n".join(rows)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--design", type=Path,
                        help="design file to predict, such as design/tia.json")
    parser.add_argument("--tables", type=Path, default=tables.TABLES,
                        help="folder of the device tables (default: %(default)s)")
    parser.add_argument("--corner", action="append", metavar="CORNER",
                        help=f"locked corner, one of {', '.join(CORNERS)}; repeat for "
                             "more (default: all)")
    point = parser.add_argument_group("design point, written to --out")
    point.add_argument("--pair-w", type=float, metavar="UM", help="pair width in um")
    point.add_argument("--pair-l", type=float, metavar="UM", help="pair length in um")
    point.add_argument("--pair-i", type=float, metavar="UA", help="current of each pair "
                                                                  "device in uA")
    point.add_argument("--mirror-l", type=float, metavar="UM", help="mirror length in um")
    point.add_argument("--mirror-gm-id", type=float, metavar="1/V",
                       help="mirror gm/ID at tt")
    point.add_argument("--rf", type=float, default=100e3, metavar="OHM",
                       help="R_F (default: %(default)g)")
    point.add_argument("--cf", type=float, default=1.5e-12, metavar="F",
                       help="C_F (default: %(default)g)")
    point.add_argument("--cdut", type=float, default=10e-12, metavar="F",
                       help="C_DUT (default: %(default)g)")
    point.add_argument("--rdut", type=float, default=math.inf, metavar="OHM",
                       help="sensor resistance from in to vref (default: none)")
    point.add_argument("--out", type=Path, help="design file to write from the point")


def run(args):
    surfaces = Surfaces(args.tables)
    given = [args.pair_w, args.pair_l, args.pair_i, args.mirror_l, args.mirror_gm_id]
    if any(value is not None for value in given):
        if None in given or args.out is None:
            raise DesignError("a design point needs --pair-w, --pair-l, --pair-i, "
                              "--mirror-l, --mirror-gm-id and --out")
        point = Point(*given, r_f_ohm=args.rf, c_f_f=args.cf, c_dut_f=args.cdut,
                      r_dut_ohm=args.rdut)
        command = "pownoise " + " ".join(shlex.quote(word) for word in args.argv)
        data = derive(point, surfaces, command=command)
        write(data, args.out)
        print(f"design: wrote {args.out}")
        data = read(args.out)
    elif args.design is not None:
        data = read(args.design)
    else:
        raise DesignError("give --design FILE or a design point with --out")

    corners = args.corner or list(CORNERS)
    for name in corners:
        corner(name)
    print(size_table(data))
    print()
    print(prediction_table(predict_all(data, surfaces, corners)))
    return 0
