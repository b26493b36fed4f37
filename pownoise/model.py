# ----------------------------------------------------------------------------
# model.py   Input-referred current noise of the R-TIA amplifier
# ----------------------------------------------------------------------------
"""The amplifier is the OTA of "Ultra-low-noise readout circuits for
magnetoresistive sensors", section 5.2.3: a PMOS pair M1 (gate at the
inverting input, drain at the output) and M2 (gate at vref), the NMOS mirror
ML1 (at the output) and ML2 (diode, on M2's side), and the PMOS tail MT.
Every quantity broadcasts as numpy arrays do; doc/model.rst gives the
equations.
"""

import argparse
import json
import math
import os
import sys
import time
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import flicker, kit, tables

DEVICES = ("M1", "M2", "ML1", "ML2", "MT")
ROLES   = {"pair": "sg13_hv_pmos", "mirror": "sg13_hv_nmos", "tail": "sg13_hv_pmos"}
ROLE_OF = {"M1": "pair", "M2": "pair", "ML1": "mirror", "ML2": "mirror", "MT": "tail"}
VDS_V   = 1.0    # |V_DS| of every device, that of the tables' noise runs
VDD_V   = kit.SUPPLY_V
VREF_V  = 1.65
FLAGS   = ("pair_well_at_vdd",)

BENCH_POINTS = 100_000
BENCH_REPEAT = 5
BENCH_SEED   = 1


class ModelError(ValueError):
    """A design, frequency or look-up the model can't evaluate."""


# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

@dataclass
class Design:
    """One design point, or many, as numpy-broadcastable fields.

    pair_i_a is the drain current of each pair device; each mirror device
    carries pair_i_a and the tail 2 pair_i_a. pair_well_at_vdd is True where
    the pair's NWell and guard ring sit on vdd, as in the block, so that its
    |V_SB| is vdd_v - vref_v - |V_SG|, and False where its bulk sits on the
    common source, so that V_SB = 0. It sets the small-signal circuit of the
    pair's bulks as well.
    """
    pair_w_um:        object
    pair_l_um:        object
    pair_i_a:         object
    mirror_w_um:      object
    mirror_l_um:      object
    tail_w_um:        object
    tail_l_um:        object
    r_f_ohm:          object = 100e3
    c_f_f:            object = 1.5e-12
    c_dut_f:          object = 10e-12
    r_dut_ohm:        object = np.inf
    vdd_v:            object = VDD_V
    vref_v:           object = VREF_V
    pair_well_at_vdd: object = True

    @classmethod
    def from_json(cls, path, **passives):
        """The sizes of a design file such as design/tia.json.

        R_F, C_F, C_DUT, R_DUT, the supplies and the pair's well keep their
        defaults unless given.
        """
        path = Path(path)
        try:
            data = json.loads(path.read_text())
            pair, mirror, tail = data["pair"], data["mirror"], data["tail"]
            sizes = {key: float(part[field]) for key, part, field in (
                ("pair_w_um", pair, "w_um"), ("pair_l_um", pair, "l_um"),
                ("pair_i_ua", pair, "i_ua"), ("mirror_w_um", mirror, "w_um"),
                ("mirror_l_um", mirror, "l_um"), ("mirror_i_ua", mirror, "i_ua"),
                ("tail_w_um", tail, "w_um"), ("tail_l_um", tail, "l_um"),
                ("tail_i_ua", tail, "i_ua"))}
            devices = {role: data[role]["device"] for role in ROLES}
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ModelError(f"design {path} can't be read: {error}") from None
        for role, device in devices.items():
            if device != ROLES[role]:
                raise ModelError(f"design {path}: the {role} is {device}, "
                                 f"the model knows {ROLES[role]}")
        pair_i = sizes["pair_i_ua"]
        if not (math.isclose(sizes["mirror_i_ua"], pair_i)
                and math.isclose(sizes["tail_i_ua"], 2 * pair_i)):
            raise ModelError(f"design {path}: mirror {sizes['mirror_i_ua']:g} uA and tail "
                             f"{sizes['tail_i_ua']:g} uA do not follow a pair current of "
                             f"{pair_i:g} uA")
        return cls(sizes["pair_w_um"], sizes["pair_l_um"], pair_i / 1e6,
                   sizes["mirror_w_um"], sizes["mirror_l_um"],
                   sizes["tail_w_um"], sizes["tail_l_um"], **passives)

    def arrays(self):
        """Every field as an array: numbers as floats checked for sign, flags as booleans."""
        values = {}
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name in FLAGS:
                flag = np.asarray(value)
                if flag.dtype != bool:
                    raise ModelError(f"design field {field.name} holds {flag.dtype} values, "
                                     "not True or False")
                values[field.name] = flag
                continue
            try:
                values[field.name] = np.asarray(value, dtype=float)
            except (TypeError, ValueError):
                raise ModelError(f"design field {field.name} is not numeric") from None
        positive = ("pair_w_um", "pair_l_um", "pair_i_a", "mirror_w_um", "mirror_l_um",
                    "tail_w_um", "tail_l_um", "r_f_ohm", "r_dut_ohm", "vdd_v", "vref_v")
        for name in positive:
            value = values[name]
            if np.isnan(value).any() or (value <= 0).any():
                raise ModelError(f"design field {name} holds a value that is not positive")
        for name in ("c_f_f", "c_dut_f"):
            value = values[name]
            if np.isnan(value).any() or (value < 0).any():
                raise ModelError(f"design field {name} holds a negative value or NaN")
        for name in positive[:7] + ("r_f_ohm", "c_f_f", "c_dut_f", "vdd_v", "vref_v"):
            if np.isinf(values[name]).any():
                raise ModelError(f"design field {name} holds an infinite value")
        try:
            np.broadcast_shapes(*(value.shape for value in values.values()))
        except ValueError:
            shapes = ", ".join(f"{name} {value.shape}" for name, value in values.items())
            raise ModelError(f"design fields do not broadcast: {shapes}") from None
        if (values["vdd_v"] <= values["vref_v"]).any():
            raise ModelError("design field vdd_v holds a supply at or below vref_v")
        return values


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

@dataclass
class OperatingPoint:
    """One device role at every design point; NaN where in_tables is False."""
    device:     str
    w_um:       np.ndarray
    l_um:       np.ndarray
    id_a:       np.ndarray
    vsb_v:      np.ndarray    # |V_SB|
    vgs_v:      np.ndarray    # |V_GS|
    gm_id:      np.ndarray    # 1/V
    gm_s:       np.ndarray
    gmb_s:      np.ndarray
    ic:         np.ndarray    # inversion coefficient of equation 5.18
    cgg_f:      np.ndarray
    cgs_f:      np.ndarray
    cgd_f:      np.ndarray
    cgb_f:      np.ndarray    # C_GG less C_GS and C_GD
    gamma:      np.ndarray
    cigid:      np.ndarray    # correlation of the induced gate noise
    c_ig_f:     np.ndarray    # its i_g = j omega C_ig i_dc / gm
    ft_hz:      np.ndarray
    fingers:    np.ndarray    # of at most the kit's widest finger
    r_sub_ohm:  np.ndarray    # substrate network, bulk and well
    r_gate_ohm: np.ndarray
    in_tables:  np.ndarray    # current density reached at this L and V_SB
    in_span:    np.ndarray    # gm/ID inside the flicker fit's span
    gamma_held: np.ndarray    # gm/ID beyond the noise points, their nearest holds


def _contiguous_span(finite, label):
    """First and last index of each row's finite run; -1 for an empty row."""
    low = np.full(finite.shape[0], -1)
    high = np.full(finite.shape[0], -1)
    for row, mask in enumerate(finite):
        index = np.flatnonzero(mask)
        if index.size == 0:
            continue
        if index[-1] - index[0] + 1 != index.size:
            raise ModelError(f"{label}: row {row} of the gm/ID grid has a gap")
        low[row], high[row] = index[0], index[-1]
    return low, high


def _assemble(device, w_um, l_um, id_a, vsb_v, gm_id, reached, values, held):
    """OperatingPoint from gm/ID and the per-width values of a look-up."""
    def masked(value):
        return np.where(reached, value, np.nan)

    gm = masked(gm_id * id_a)
    cgg = masked(values["dc_cgg_f"] * w_um)
    cgs = masked(values["dc_cgs_f"] * w_um)
    cgd = masked(values["dc_cgd_f"] * w_um)
    count = kit.fingers(device, w_um)
    return OperatingPoint(
        device=device, w_um=w_um, l_um=l_um, id_a=id_a, vsb_v=masked(vsb_v),
        vgs_v=masked(values["dc_vgs_v"]), gm_id=masked(gm_id), gm_s=gm,
        gmb_s=masked(values["dc_gmb_s"] * w_um), ic=masked(values["dc_ic"]),
        cgg_f=cgg, cgs_f=cgs, cgd_f=cgd, cgb_f=cgg - cgs - cgd,
        gamma=masked(values["gamma"]), cigid=masked(values["cigid"]),
        c_ig_f=masked(values["c_ig_f"] * w_um), ft_hz=gm / (2 * np.pi * cgg),
        fingers=count, r_sub_ohm=kit.substrate_ohm(device, w_um, count),
        r_gate_ohm=kit.gate_ohm(device, w_um, l_um, count), in_tables=reached,
        in_span=reached & flicker.in_span(np.nan_to_num(gm_id)), gamma_held=reached & held)


class Lookup:
    """Operating points of one device from its table at one |V_DS| and |V_SB|.

    Every column is held on the tables' gm/ID grid at each length, and
    interpolated as tables.DeviceTable does: linear in log L and in gm/ID,
    in the log of the value except for V_GS, which is linear. The inverse
    look-up from current density to gm/ID is exact for that interpolation.
    The noise columns, gamma and, where given, the induced gate noise's
    cigid and C_ig per um of width, share the gm/ID grid and are linear in
    their values.
    """

    COLUMNS = ("dc_gmb_s", "dc_cgg_f", "dc_cgs_f", "dc_cgd_f", "dc_ic", "dc_vgs_v")
    LINEAR  = ("dc_vgs_v",)

    def __init__(self, device, corner, lengths_um, gm_id_grid, log_density, columns,
                 gamma_lengths_um, gamma, cigid=None, c_ig_f=None, vsb_v=0.0):
        self.device = device
        self.corner = corner
        self.vsb_v = float(vsb_v)
        self.label = f"{device} {corner} at V_SB = {self.vsb_v:g} V"
        self.lengths_um = np.asarray(lengths_um, dtype=float)
        self.gm_id_grid = np.asarray(gm_id_grid, dtype=float)
        if self.lengths_um.size < 2 or np.any(np.diff(self.lengths_um) <= 0):
            raise ModelError(f"{self.label}: lengths must rise, two at least")
        if self.gm_id_grid.size < 2 or np.any(np.diff(self.gm_id_grid) <= 0):
            raise ModelError(f"{self.label}: the gm/ID grid must rise")
        if not np.array_equal(np.asarray(gamma_lengths_um, float), self.lengths_um):
            raise ModelError(f"{self.label}: the noise points are not at the DC lengths")
        self.log_l = np.log(self.lengths_um)

        # Density, the look-up's own axis
        log_density = np.asarray(log_density, dtype=float)
        finite = np.isfinite(log_density)
        self.low, self.high = _contiguous_span(finite, f"{self.label} I_D/W")
        for row, (low, high) in enumerate(zip(self.low, self.high)):
            if low >= 0 and np.any(np.diff(log_density[row, low:high + 1]) >= 0):
                raise ModelError(f"{self.label}: I_D/W does not fall with gm/ID at "
                                 f"L = {self.lengths_um[row]:g} um")
        self.log_density = np.where(finite, log_density, 0.0)

        # Columns, finite wherever the density is
        if sorted(columns) != sorted(self.COLUMNS):
            raise ModelError(f"{self.label}: columns {', '.join(sorted(columns))}, "
                             f"not {', '.join(sorted(self.COLUMNS))}")
        self.columns = {}
        for key, values in columns.items():
            values = np.asarray(values, dtype=float)
            if values.shape != log_density.shape:
                raise ModelError(f"{self.label}: {key} has shape {values.shape}, "
                                 f"not {log_density.shape}")
            if not np.isfinite(values[finite]).all():
                raise ModelError(f"{self.label}: {key} is not finite where I_D/W is")
            self.columns[key] = np.where(finite, values, 0.0)

        gamma = np.asarray(gamma, dtype=float)
        noisy = np.isfinite(gamma)
        self.gamma_low, self.gamma_high = _contiguous_span(noisy, f"{self.label} gamma")
        if np.any(self.gamma_low < 0):
            raise ModelError(f"{self.label}: a length has no noise point")
        self.noise = {}
        for key, values in (("gamma", gamma), ("cigid", cigid), ("c_ig_f", c_ig_f)):
            values = np.zeros_like(gamma) if values is None else np.asarray(values, float)
            if values.shape != gamma.shape or not np.isfinite(values[noisy]).all():
                raise ModelError(f"{self.label}: {key} is not finite at every noise point")
            self.noise[key] = np.where(noisy, values, 0.0)
        self.steps = int(np.ceil(np.log2(self.gm_id_grid.size))) + 1
        self._pairs = {}

    @classmethod
    def from_table(cls, table, vds_v=VDS_V, vsb_v=0.0):
        """Look-up of a tables.DeviceTable at one swept |V_SB|, per um of width."""
        width = float(table.arrays["w_um"])
        log_density, logarithmic = table.grid("dc_id_w_a_um", vds_v, vsb_v)
        if not logarithmic:
            raise ModelError(f"{table.device}: I_D/W is not held in log")
        columns = {}
        for key in cls.COLUMNS:
            values, logarithmic = table.grid(key, vds_v, vsb_v)
            if bool(logarithmic) == (key in cls.LINEAR):
                raise ModelError(f"{table.device}: {key} is held "
                                 f"{'in log' if logarithmic else 'linear'}, not as the "
                                 "look-up reads it")
            per_width = key not in cls.LINEAR and key != "dc_ic"
            columns[key] = values - math.log(width) if per_width else values
        gamma_lengths, gamma = table.gamma_grid(vsb_v)
        _, cigid = table.noise_grid("noise_cigid", vsb_v)
        _, c_ig = table.noise_grid("noise_c_ig_f", vsb_v)
        return cls(table.device, table.corner, table.lengths, tables.GM_ID_GRID,
                   log_density, columns, gamma_lengths, gamma, cigid, c_ig / width,
                   vsb_v=vsb_v)

    # Where a length lies among the table's lengths
    def _bracket(self, l_um):
        x = np.log(l_um)
        inside = (l_um >= self.lengths_um[0]) & (l_um <= self.lengths_um[-1])
        row = np.clip(np.searchsorted(self.log_l, x, side="right") - 1,
                      0, self.log_l.size - 2)
        weight = (x - self.log_l[row]) / (self.log_l[row + 1] - self.log_l[row])
        weight = np.where(inside, np.clip(weight, 0.0, 1.0), 0.0)
        return row, weight, inside

    @staticmethod
    def _span(low, high, row, weight):
        """Grid nodes usable at a weight between two rows.

        A row of zero weight does not narrow the span.
        """
        below = np.where(weight == 0, low[row], np.where(
            weight == 1, low[row + 1], np.maximum(low[row], low[row + 1])))
        above = np.where(weight == 0, high[row], np.where(
            weight == 1, high[row + 1], np.minimum(high[row], high[row + 1])))
        return below, above

    def _paired(self, values):
        """values with the step to the next length as the imaginary part.

        A blend between two lengths then reads one element of this copy
        rather than one of each row, which halves the gathers of every
        look-up. The copy is made once per array.
        """
        entry = self._pairs.get(id(values))
        if entry is None or entry[0] is not values:
            step = np.zeros_like(values)
            step[:-1] = np.diff(values, axis=0)
            entry = (values, values + 1j * step)
            self._pairs[id(values)] = entry
        return entry[1]

    def _blend(self, values, row, weight, node):
        paired = self._paired(values)[row, node]
        return paired.real + weight * paired.imag

    def _cell(self, values, row, weight, node, share):
        return ((1.0 - share) * self._blend(values, row, weight, node)
                + share * self._blend(values, row, weight, node + 1))

    def gm_id(self, l_um, density_a_um):
        """gm/ID at L and I_D/W, with the mask of points the table reaches.

        Returns (gm_id, reached, row, weight, node, share); gm_id is NaN
        where the table does not reach.
        """
        l_um, density = np.broadcast_arrays(np.asarray(l_um, float),
                                            np.asarray(density_a_um, float))
        row, weight, inside = self._bracket(l_um)
        below, above = self._span(self.low, self.high, row, weight)
        with np.errstate(divide="ignore", invalid="ignore"):
            target = np.log(density)
        reached = inside & (below >= 0) & (above > below) & np.isfinite(target)
        below = np.where(reached, below, 0)
        above = np.where(reached, above, 1)
        top = self._blend(self.log_density, row, weight, below)
        bottom = self._blend(self.log_density, row, weight, above)
        reached &= (target <= top) & (target >= bottom)

        # Bisection over the nodes; the density falls as gm/ID rises
        low, high = below, above
        for _ in range(self.steps):
            middle = (low + high) // 2
            higher = self._blend(self.log_density, row, weight, middle) >= target
            low = np.where(higher, middle, low)
            high = np.where(higher, high, middle)
        node = np.minimum(low, above - 1)
        first = self._blend(self.log_density, row, weight, node)
        second = self._blend(self.log_density, row, weight, node + 1)
        share = np.clip((first - target) / (first - second), 0.0, 1.0)
        grid = self.gm_id_grid
        value = grid[node] + share * (grid[node + 1] - grid[node])
        return np.where(reached, value, np.nan), reached, row, weight, node, share

    def density(self, l_um, gm_id):
        """I_D/W in A/um at L and gm/ID; NaN where the table does not reach."""
        l_um, gm_id = np.broadcast_arrays(np.asarray(l_um, float), np.asarray(gm_id, float))
        row, weight, inside = self._bracket(l_um)
        below, above = self._span(self.low, self.high, row, weight)
        grid = self.gm_id_grid
        with np.errstate(invalid="ignore"):
            node = np.clip(np.searchsorted(grid, gm_id, side="right") - 1, 0, grid.size - 2)
        reached = inside & (below >= 0) & (above > below) & np.isfinite(gm_id)
        below = np.where(reached, below, 0)
        above = np.where(reached, above, 1)
        reached &= (gm_id >= grid[below]) & (gm_id <= grid[above])
        node = np.clip(node, below, above - 1)
        share = np.clip((gm_id - grid[node]) / (grid[node + 1] - grid[node]), 0.0, 1.0)
        value = np.exp(self._cell(self.log_density, row, weight, node, share))
        return np.where(reached, value, np.nan)

    def edge(self, l_um, density_a_um):
        """|V_GS| at the end of the reach that a current density lies beyond.

        Returns (vgs_v, side). side is +1 where the density lies above the
        strong-inversion end, whose |V_GS| is then below the device's, -1
        where it lies below the weak-inversion end, whose |V_GS| is then
        above it, and 0 where the density is reached or the length has no
        reach; vgs_v is NaN there.
        """
        l_um, density = np.broadcast_arrays(np.asarray(l_um, float),
                                            np.asarray(density_a_um, float))
        row, weight, inside = self._bracket(l_um)
        below, above = self._span(self.low, self.high, row, weight)
        usable = inside & (below >= 0) & (above > below) & (density > 0) & np.isfinite(density)
        below = np.where(usable, below, 0)
        above = np.where(usable, above, 1)
        with np.errstate(divide="ignore", invalid="ignore"):
            target = np.log(density)
        top = self._blend(self.log_density, row, weight, below)
        bottom = self._blend(self.log_density, row, weight, above)
        side = np.where(usable & (target > top), 1, np.where(usable & (target < bottom), -1, 0))
        vgs = self.columns["dc_vgs_v"]
        value = np.where(side > 0, self._blend(vgs, row, weight, below),
                         self._blend(vgs, row, weight, above))
        return np.where(side != 0, value, np.nan), side

    def values(self, l_um, located):
        """Per-width columns, V_GS and noise columns at points located by gm_id.

        Returns (values, held). held marks gm/ID beyond the noise points,
        where the noise columns are those of the nearest one.
        """
        gm_id, reached, row, weight, node, share = located
        values = {}
        for key, column in self.columns.items():
            value = self._cell(column, row, weight, node, share)
            values[key] = value if key in self.LINEAR else np.exp(value)

        # Noise columns, held at the nearest noise point beyond them
        below, above = self._span(self.gamma_low, self.gamma_high, row, weight)
        grid = self.gm_id_grid
        lowest, highest = grid[below], grid[above]
        held = reached & ((gm_id < lowest) | (gm_id > highest))
        kept = np.clip(np.where(reached, gm_id, lowest), lowest, highest)
        gamma_node = np.clip(np.searchsorted(grid, kept, side="right") - 1,
                             below, np.maximum(above - 1, below))
        gamma_share = np.clip((kept - grid[gamma_node])
                              / (grid[gamma_node + 1] - grid[gamma_node]), 0.0, 1.0)
        for key, column in self.noise.items():
            values[key] = self._cell(column, row, weight, gamma_node, gamma_share)
        return values, held

    def point(self, w_um, l_um, id_a):
        """OperatingPoint at width, length and drain current, at this look-up's V_SB."""
        w_um, l_um, id_a = np.broadcast_arrays(*(np.asarray(value, float)
                                                 for value in (w_um, l_um, id_a)))
        located = self.gm_id(l_um, id_a / w_um)
        values, held = self.values(l_um, located)
        return _assemble(self.device, w_um, l_um, id_a, np.full(w_um.shape, self.vsb_v),
                         located[0], located[1], values, held)


def root_bracket(excess):
    """Root of `excess`, which rises along its first axis over swept nodes.

    Returns (lower, share, found): the root lies at node lower plus share of
    the step to the next node, linear between the two. found is False where
    no two neighbouring nodes, both finite, bracket a root.
    """
    steps = np.diff(excess, axis=0)
    if np.any(steps[np.isfinite(steps)] <= 0):
        raise ModelError("the excess of the V_SB solve does not rise from node to node")
    with np.errstate(invalid="ignore"):
        crossing = (excess[:-1] <= 0) & (excess[1:] >= 0)
    found = crossing.any(axis=0)
    lower = np.argmax(crossing, axis=0)
    first = np.take_along_axis(excess, lower[None], axis=0)[0]
    second = np.take_along_axis(excess, lower[None] + 1, axis=0)[0]
    with np.errstate(invalid="ignore", divide="ignore"):
        share = np.where(found, first / (first - second), 0.0)
    return lower, np.clip(share, 0.0, 1.0), found


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

@dataclass
class Noise:
    """Input-referred current PSDs in A^2/Hz, broadcast over design and frequency.

    parts, parts_thermal and parts_flicker are keyed by DEVICES, and so are
    parts_substrate and parts_gate, the shares of parts_thermal that come
    from the substrate network and the gate resistance. transfer holds, per
    device, the input-referred PSD per V^2/Hz of a drain noise current over
    gm (flicker), transfer_channel the same for white channel noise with its
    induced gate noise, transfer_bulk per V^2/Hz at the inner bulk node, and
    transfer_gate per V^2/Hz in series with the gate. gate_v2_hz holds each
    device's gate-referred white PSD with its gate and bulk held, as a .noise
    run of the device alone gives it. op holds the operating point of each
    device.
    """
    corner:          str
    temp_c:          float
    freq_hz:         np.ndarray
    amplifier_a2_hz: np.ndarray
    rf_a2_hz:        np.ndarray
    rdut_a2_hz:      np.ndarray
    total_a2_hz:     np.ndarray
    parts:           dict
    parts_thermal:   dict
    parts_flicker:   dict
    parts_substrate: dict
    parts_gate:      dict
    transfer:        dict
    transfer_channel: dict
    transfer_bulk:   dict
    transfer_gate:   dict
    gate_v2_hz:      dict
    op:              dict

    @property
    def in_tables(self):
        """True where every device's current density lies in the tables."""
        return self.op["M1"].in_tables & self.op["ML1"].in_tables & self.op["MT"].in_tables

    @property
    def in_span(self):
        """Per device, True where gm/ID lies in the flicker fit's span."""
        return {device: self.op[device].in_span for device in DEVICES}


def transfers(values, freq, pair, mirror, tail):
    """Weights of each device's noise at the input, per DEVICES.

    Returns (transfer, transfer_channel, transfer_bulk, transfer_gate) as
    Noise holds them. values are Design.arrays(), whose pair_well_at_vdd
    chooses the pair's small-signal circuit point by point, with the bulks
    of M1 and M2 on their common source or on vdd.
    """
    well = values["pair_well_at_vdd"]
    omega = 2 * np.pi * freq

    # Admittances at the inverting input. With the well at vdd, M1's C_GB
    # lies from the input to ground.
    conductance = 1 / values["r_f_ohm"] + 1 / values["r_dut_ohm"]
    shunt = values["c_dut_f"] + values["c_f_f"] + pair.cgd_f
    outer = conductance + 1j * omega * shunt
    coupling = 1j * omega * pair.cgb_f
    grounded = outer + np.where(well, coupling, 0)

    # Common source. With the well at vdd only C_GS reaches it, and each
    # device drives it with gm + gmb, so body is gmb's part of the division.
    beta = pair.gmb_s / pair.gm_s
    gate_node = 1j * omega * np.where(well, pair.cgs_f, pair.cgg_f - pair.cgd_f)
    drive = np.where(well, pair.gm_s + pair.gmb_s, pair.gm_s)
    division = gate_node / (2 * (1 + gate_node / drive))
    body = np.where(well, pair.gmb_s / drive, 0.0) * division

    first = grounded + gate_node / 2 + division
    second = grounded + gate_node / 2 - division + 2 * body
    mirror_gain = np.square(mirror.gm_s / pair.gm_s)
    transfer = {
        "M1":  np.abs(first) ** 2,
        "M2":  np.abs(second) ** 2,
        "ML1": np.abs(grounded + gate_node / 2 + body) ** 2 * mirror_gain,
        "MT":  np.abs(division - body) ** 2 * np.square(tail.gm_s / pair.gm_s),
    }
    transfer["ML2"] = transfer["ML1"]
    transfer = {device: transfer[device] for device in DEVICES}

    # The share cigid^2 of the pair's channel noise comes with a gate
    # current j omega C_ig i_dc / gm, which M1 draws from the input
    correlated = np.square(pair.cigid)
    induced = 1j * omega * pair.c_ig_f
    transfer_channel = dict(transfer)
    transfer_channel["M1"] = ((1 - correlated) * transfer["M1"] + correlated * np.abs(
        first - induced * (1 + second / (2 * pair.gm_s))) ** 2)
    transfer_channel["M2"] = ((1 - correlated) * transfer["M2"] + correlated * np.abs(
        second - induced * first / (2 * pair.gm_s)) ** 2)

    # The pair's inner bulk moves the drain through gmb and the gate through
    # C_GB. With the well at vdd the bulk noise drives C_GB against ground,
    # so M1's reaches the input whole and M2's flows from vref to ground.
    # M1's gate resistance lies outside its capacitances, and the mirror's
    # and tail's gates sit on driven nodes.
    share = np.where(well, 0.0, division / pair.gm_s)
    transfer_bulk = {
        "M1":  np.abs(beta * first + coupling * (1 - share)) ** 2,
        "M2":  np.abs(beta * second + coupling * share) ** 2,
        "ML1": transfer["ML1"] * np.square(mirror.gmb_s / mirror.gm_s),
        "ML2": transfer["ML2"] * np.square(mirror.gmb_s / mirror.gm_s),
        "MT":  transfer["MT"] * np.square(tail.gmb_s / tail.gm_s),
    }
    transfer_gate = {
        "M1":  np.abs(outer - 1j * omega * pair.cgd_f) ** 2,
        "M2":  np.abs(grounded + 2 * body) ** 2,
        "ML1": transfer["ML1"], "ML2": transfer["ML2"], "MT": transfer["MT"],
    }
    return transfer, transfer_channel, transfer_bulk, transfer_gate


def pa_rthz(a2_hz):
    """A^2/Hz as pA/rtHz."""
    return np.sqrt(a2_hz) * 1e12


class Model:
    """The noise model at one corner, with its tables and flicker fit."""

    def __init__(self, corner="tt", tables_folder=tables.TABLES, fit_path=flicker.FIT):
        try:
            _, self.temp_c = kit.corner(corner)
        except kit.KitError as error:
            raise ModelError(str(error)) from None
        self.corner = corner
        self.kt = tables.BOLTZMANN * (self.temp_c + 273.15)
        fits = flicker.load(fit_path)

        self.lookups, self.swept, self.fits, self.table_w_um = {}, {}, {}, {}
        for role, device in ROLES.items():
            if device not in self.lookups:
                table = tables.DeviceTable.load(device, corner, tables_folder)
                self.swept[device] = tuple(Lookup.from_table(table, vsb_v=float(vsb))
                                           for vsb in table.vsb)
                self.lookups[device] = self.swept[device][0]
                self.table_w_um[device] = float(table.arrays["w_um"])
                if (device, corner) not in fits:
                    raise ModelError(f"fit {fit_path} holds no {device} at {corner}")
                fit = fits[device, corner]
                if not math.isclose(fit.w_um, float(table.arrays["w_um"])):
                    raise ModelError(f"fit {fit_path}: {device} fitted at W = {fit.w_um:g} um, "
                                     f"the table holds {float(table.arrays['w_um']):g} um")
                self.fits[device] = fit
        if len(self.swept[ROLES["pair"]]) < 2:
            raise ModelError(f"table of {ROLES['pair']} at {corner} holds V_SB = 0 alone; "
                             "the pair's well at vdd needs a V_SB axis")

    def current_a(self, role, w_um, l_um, gm_id, vsb_v=0.0):
        """Drain current that biases a device of a role at gm/ID and a swept |V_SB|;
        NaN beyond the tables."""
        return self._swept_at(role, vsb_v).density(l_um, gm_id) * np.asarray(w_um, float)

    def operating_points(self, design):
        """OperatingPoint of the pair at its own V_SB, the mirror and the tail."""
        values = design.arrays() if isinstance(design, Design) else design
        current = values["pair_i_a"]
        return {
            "pair":   self.pair_point(values),
            "mirror": self.lookups[ROLES["mirror"]].point(
                values["mirror_w_um"], values["mirror_l_um"], current),
            "tail":   self.lookups[ROLES["tail"]].point(
                values["tail_w_um"], values["tail_l_um"], 2 * current),
        }

    def pair_point(self, values):
        """OperatingPoint of the pair, whose |V_SB| is vdd - vref - |V_SG| where
        its well sits on vdd, and zero where its bulk sits on its source.

        |V_SG| is found at every swept V_SB at the pair's current density. The
        root of V_SB + V_SG = vdd - vref lies by linear interpolation between
        the two swept V_SB around it, and the operating point blends theirs
        at the same weight. A root outside the swept V_SB is outside the
        tables.
        """
        swept = self.swept[ROLES["pair"]]
        w_um, l_um, id_a, well, vdd, vref = np.broadcast_arrays(
            values["pair_w_um"], values["pair_l_um"], values["pair_i_a"],
            values["pair_well_at_vdd"], values["vdd_v"], values["vref_v"])
        if not well.any():
            return swept[0].point(w_um, l_um, id_a)

        # V_SG at every swept V_SB, on flat arrays
        shape = w_um.shape
        w_um, l_um, id_a, well, vdd, vref = (np.ravel(value) for value in (
            w_um, l_um, id_a, well, vdd, vref))
        located = [lookup.gm_id(l_um, id_a / w_um) for lookup in swept]
        nodes = np.array([lookup.vsb_v for lookup in swept])
        source_gate = np.stack([
            np.where(each[1], lookup._cell(lookup.columns["dc_vgs_v"], *each[2:]), np.nan)
            for lookup, each in zip(swept, located)])
        excess = nodes[:, None] + source_gate - (vdd - vref)

        # Root between two swept V_SB, or V_SB = 0 on the source
        lower, share, solved = root_bracket(excess)
        lower = np.where(well, lower, 0)
        share = np.where(well, share, 0.0)
        reached = np.where(well, solved, located[0][1])
        vsb = nodes[lower] + share * (nodes[lower + 1] - nodes[lower])

        # Blend of the two V_SB around each root. A look-up reads only the
        # points that use it, and the upper one none whose root lies on a node.
        gm_id = np.full(w_um.shape, np.nan)
        blended, held = {}, np.zeros(w_um.shape, bool)
        for index, lookup in enumerate(swept):
            first = lower == index
            second = (lower + 1 == index) & (share > 0)
            use = np.flatnonzero(first | second)
            if use.size == 0:
                continue
            part = tuple(value[use] for value in located[index])
            values, beyond = lookup.values(l_um[use], part)
            weight = np.where(first[use], 1.0 - share[use], share[use])
            for key, value in values.items():
                blended.setdefault(key, np.zeros(w_um.shape))[use] += weight * value
            gm_id[use] = np.where(first[use], 0.0, gm_id[use]) + weight * part[0]
            held[use] |= beyond
        point = _assemble(swept[0].device, w_um, l_um, id_a, vsb, gm_id, reached,
                          blended, held)
        for field in fields(point):
            value = getattr(point, field.name)
            if isinstance(value, np.ndarray):
                setattr(point, field.name, value.reshape(shape))
        return point

    def feedback_pole_hz(self, design):
        """Closed-loop pole 1/(2 pi R_F (C_F + C_GD of M1)) of an infinite-gain OTA."""
        values = design.arrays()
        pair = self.operating_points(values)["pair"]
        return 1 / (2 * np.pi * values["r_f_ohm"] * (values["c_f_f"] + pair.cgd_f))

    def noise(self, design, freq_hz, strict=False):
        """Noise of `design` at `freq_hz`.

        Where a device's current density lies outside its table,
        op[device].in_tables is False and its part, the amplifier's and the
        total are NaN at that design point. With strict=True such a point
        raises ModelError instead.
        """
        values = design.arrays()
        freq = np.asarray(freq_hz, dtype=float)
        if np.isnan(freq).any() or (freq <= 0).any() or np.isinf(freq).any():
            raise ModelError("every frequency must be positive and finite")
        points = self.operating_points(values)
        if strict:
            self._require(points, values)
        with np.errstate(invalid="ignore", divide="ignore"):
            return self._noise(values, freq, points)

    def _noise(self, values, freq, points):
        pair, mirror, tail = points["pair"], points["mirror"], points["tail"]
        kt4 = 4 * self.kt

        # Gate-referred PSD of each role, equations 5.13 and 5.16. The tables'
        # gamma holds the substrate network and gate resistance of their own
        # single finger, scaled with 1/W as the channel is; that share is
        # taken out and each device's own is put back in apart.
        channel, bulk, gate, alone, flick = {}, {}, {}, {}, {}
        for role, point in points.items():
            beta = point.gmb_s / point.gm_s
            width = self.table_w_um[point.device]
            own = width / point.w_um * (
                kit.substrate_ohm(point.device, width, 1) * np.square(beta)
                + kit.gate_ohm(point.device, width, point.l_um, 1))
            channel[role] = kt4 * (point.gamma / point.gm_s - own)
            bulk[role] = kt4 * point.r_sub_ohm
            gate[role] = kt4 * point.r_gate_ohm
            alone[role] = channel[role] + np.square(beta) * bulk[role] + gate[role]
            flick[role] = self.fits[point.device].psd(point.l_um, point.w_um, point.id_a,
                                                      point.gm_s, freq)

        transfer, transfer_channel, transfer_bulk, transfer_gate = transfers(
            values, freq, pair, mirror, tail)

        parts_substrate = {device: bulk[ROLE_OF[device]] * transfer_bulk[device]
                           for device in DEVICES}
        parts_gate = {device: gate[ROLE_OF[device]] * transfer_gate[device]
                      for device in DEVICES}
        parts_thermal = {device: channel[ROLE_OF[device]] * transfer_channel[device]
                         + parts_substrate[device] + parts_gate[device]
                         for device in DEVICES}
        parts_flicker = {device: flick[ROLE_OF[device]] * transfer[device]
                         for device in DEVICES}
        parts = {device: parts_thermal[device] + parts_flicker[device] for device in DEVICES}
        amplifier = sum(parts.values())
        shape = amplifier.shape
        rf = np.broadcast_to(4 * self.kt / values["r_f_ohm"], shape)
        rdut = np.broadcast_to(4 * self.kt / values["r_dut_ohm"], shape)
        op = {device: points[ROLE_OF[device]] for device in DEVICES}
        gate_v2_hz = {device: alone[ROLE_OF[device]] for device in DEVICES}
        return Noise(self.corner, self.temp_c, freq, amplifier, rf, rdut, amplifier + rf,
                     parts, parts_thermal, parts_flicker, parts_substrate, parts_gate,
                     transfer, transfer_channel, transfer_bulk, transfer_gate, gate_v2_hz, op)

    def _device(self, role):
        if role not in ROLES:
            raise ModelError(f"unknown role {role}; known: {', '.join(ROLES)}")
        return ROLES[role]

    def _swept_at(self, role, vsb_v):
        swept = self.swept[self._device(role)]
        for lookup in swept:
            if math.isclose(lookup.vsb_v, vsb_v, rel_tol=0, abs_tol=1e-9):
                return lookup
        raise ModelError(f"V_SB = {vsb_v:g} V is not one of the swept "
                         f"{', '.join(f'{lookup.vsb_v:g}' for lookup in swept)} V "
                         f"of {swept[0].device}")

    def _require(self, points, values):
        for role, point in points.items():
            missing = ~point.in_tables
            if missing.any():
                index = np.unravel_index(int(np.argmax(missing)), missing.shape)
                lookup = self.lookups[point.device]
                w, l, i = (float(point.w_um[index]), float(point.l_um[index]),
                           float(point.id_a[index]))
                if not lookup.lengths_um[0] <= l <= lookup.lengths_um[-1]:
                    reason = (f"L outside the table's {lookup.lengths_um[0]:g} to "
                              f"{lookup.lengths_um[-1]:g} um")
                elif role == "pair" and np.broadcast_to(values["pair_well_at_vdd"],
                                                        missing.shape)[index]:
                    reason = self._vsb_reason(values, missing.shape, index)
                else:
                    reason = "no gm/ID of the table gives that current density at that L"
                raise ModelError(f"{role} ({point.device} {self.corner}) at W = {w:g} um, "
                                 f"L = {l:g} um, I_D = {i:.4g} A, I_D/W = {i / w:.4g} A/um: "
                                 f"{reason}")

    def _vsb_reason(self, values, shape, index):
        """Why the pair with its well on vdd lies outside the tables at one point.

        Where a swept V_SB does not reach the pair's current density, |V_SG|
        at the end of that reach still bounds the pair's own: from below past
        the strong-inversion end, from above past the weak-inversion end. Such
        a bound alone can place the root outside the swept V_SB.
        """
        def one(name):
            return float(np.broadcast_to(values[name], shape)[index])

        swept = self.swept[ROLES["pair"]]
        nodes = np.array([lookup.vsb_v for lookup in swept])
        supply = one("vdd_v") - one("vref_v")
        l_um, density = one("pair_l_um"), one("pair_i_a") / one("pair_w_um")

        # Excess V_SB + V_SG - (vdd - vref) at each swept V_SB, with its bounds
        excess = np.full(nodes.size, np.nan)
        lowest = np.full(nodes.size, -np.inf)
        highest = np.full(nodes.size, np.inf)
        for position, lookup in enumerate(swept):
            located = lookup.gm_id(l_um, density)
            if located[1]:
                excess[position] = (lookup.vsb_v + float(lookup.values(
                    l_um, located)[0]["dc_vgs_v"]) - supply)
                lowest[position] = highest[position] = excess[position]
                continue
            vgs, side = lookup.edge(l_um, density)
            if side > 0:
                lowest[position] = lookup.vsb_v + float(vgs) - supply
            elif side < 0:
                highest[position] = lookup.vsb_v + float(vgs) - supply

        # The root lies below the first swept V_SB or above the last
        finite = np.flatnonzero(np.isfinite(excess))
        edges = f"{nodes[0]:g} to {nodes[-1]:g} V"
        if lowest[0] > 0:
            side, node = "below", nodes[0]
            pick = finite[:2] if finite.size and finite[0] == 0 else finite[:0]
        elif highest[-1] < 0:
            side, node = "above", nodes[-1]
            pick = finite[-2:] if finite.size and finite[-1] == nodes.size - 1 else finite[:0]
        else:
            return ("no gm/ID of the table gives that current density at that L at the "
                    "swept V_SB around the pair's own")
        if pick.size < 2:
            return (f"the pair's V_SB would lie {side} {node:g} V, outside the "
                    f"table's {edges}")
        first, second = pick
        wanted = nodes[first] - excess[first] * (nodes[second] - nodes[first]) / (
            excess[second] - excess[first])
        return f"the pair's V_SB would be {wanted:.2f} V, outside the table's {edges}"


# ----------------------------------------------------------------------------
# Benchmark
# ----------------------------------------------------------------------------

def random_designs(count, seed=BENCH_SEED):
    """Design points spread over the search box, at a fixed seed."""
    draw = np.random.default_rng(seed)

    def spread(low, high):
        return np.exp(draw.uniform(np.log(low), np.log(high), count))

    return Design(pair_w_um=spread(2, 1000), pair_l_um=spread(0.4, 8),
                  pair_i_a=spread(1e-6, 300e-6), mirror_w_um=spread(10, 200),
                  mirror_l_um=spread(1, 8), tail_w_um=spread(20, 400),
                  tail_l_um=spread(1, 4))


def bench(model, count=BENCH_POINTS, repeat=BENCH_REPEAT, freq_hz=50e3):
    """(points per second, share inside the tables, seconds) of the fastest run."""
    design = random_designs(count)
    best = math.inf
    for _ in range(repeat):
        start = time.perf_counter()
        result = model.noise(design, freq_hz)
        best = min(best, time.perf_counter() - start)
    return count / best, float(np.mean(result.in_tables)), best


def breakdown(model, design, freqs_hz):
    """Lines of each device's part of one design, in pA/rtHz."""
    noise = model.noise(design, np.asarray(freqs_hz, dtype=float), strict=True)
    lines = [f"{'':<10}" + "".join(f"{f / 1e3:>12g} kHz" for f in freqs_hz)]

    def row(label, values):
        return f"{label:<10}" + "".join(f"{value:>16.4f}" for value in pa_rthz(values))

    # sub and rg are the substrate network's and the gate resistance's shares of th
    for device in DEVICES:
        lines.append(row(f"{device} th", noise.parts_thermal[device]))
        lines.append(row(f"{device} sub", noise.parts_substrate[device]))
        lines.append(row(f"{device} rg", noise.parts_gate[device]))
        lines.append(row(f"{device} fl", noise.parts_flicker[device]))
    lines += [row("amplifier", noise.amplifier_a2_hz), row("R_F", noise.rf_a2_hz),
              row("total", noise.total_a2_hz)]
    lines.append("")
    for device in ("M1", "ML1", "MT"):
        op = noise.op[device]
        lines.append(f"{device:<4} {op.device}  W {float(op.w_um):g} um  L {float(op.l_um):g} um  "
                     f"I_D {float(op.id_a) * 1e6:.4g} uA  gm/ID {float(op.gm_id):.3f} 1/V  "
                     f"gm {float(op.gm_s) * 1e6:.2f} uS  IC {float(op.ic):.3g}  "
                     f"C_GG {float(op.cgg_f) * 1e15:.1f} fF  C_GD {float(op.cgd_f) * 1e15:.2f} fF  "
                     f"gamma {float(op.gamma):.3f}  in span {bool(op.in_span)}")
        lines.append(f"{'':<4} V_SB {float(op.vsb_v):.3f} V  V_GS {float(op.vgs_v):.3f} V  "
                     f"{int(op.fingers)} fingers  gmb/gm {float(op.gmb_s / op.gm_s):.3f}  "
                     f"C_GB {float(op.cgb_f) * 1e15:.1f} fF  R_sub {float(op.r_sub_ohm):.1f} ohm  "
                     f"R_G {float(op.r_gate_ohm):.2f} ohm  cigid {float(op.cigid):.3f}  "
                     f"C_ig {float(op.c_ig_f) * 1e15:.1f} fF")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m pownoise.model",
        description="Time the noise model over random design points at one frequency, "
                    "or, with --design, print each device's part of one design in pA/rtHz.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tables", type=Path, default=tables.TABLES)
    parser.add_argument("--fit", type=Path, default=flicker.FIT)
    parser.add_argument("--points", type=int, default=BENCH_POINTS)
    parser.add_argument("--repeat", type=int, default=BENCH_REPEAT)
    parser.add_argument("--design", type=Path, help="design file such as design/tia.json")
    parser.add_argument("--freq", type=float, nargs="+", default=[50e3, 500e3, 5e6],
                        help="frequencies in Hz for --design")
    args = parser.parse_args(argv)
    if args.points < 1 or args.repeat < 1:
        parser.error("--points and --repeat must be 1 or more")

    try:
        start = time.perf_counter()
        model = Model(args.corner, args.tables, args.fit)
        loading = time.perf_counter() - start
        if args.design:
            print(f"{args.design} at {args.corner}, pA/rtHz")
            print("\n".join(breakdown(model, Design.from_json(args.design), args.freq)))
            return 0
    except (ModelError, tables.TableError, flicker.FlickerError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    load = " ".join(f"{value:.2f}" for value in os.getloadavg())
    rate, share, best = bench(model, args.points, args.repeat)
    print(f"bench-model: {args.points} design points at 50 kHz, {args.corner}, "
          f"fastest of {args.repeat} runs {best * 1e3:.1f} ms, "
          f"{share * 100:.1f}% of them inside the tables")
    print(f"bench-model: {rate:.3g} design points per second; tables and fit loaded in "
          f"{loading:.2f} s; load average before {load}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
