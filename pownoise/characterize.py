# ----------------------------------------------------------------------------
# characterize.py   DC and .noise sweeps of single hv MOS devices
# ----------------------------------------------------------------------------
"""Each device is swept alone at each MOS corner, V_SB and length, W fixed.
The DC run sweeps V_GS at every V_DS of the plan and writes I_D, gm, gmb, gds,
C_GG, C_GS, C_GD and PSP's saturation voltage vdss. The noise run then biases the device at V_GS values taken
from the DC run for a list of gm/ID targets and writes the gate-referred
voltage noise. Voltages and currents are magnitudes, so a PMOS reads like an
NMOS, and V_SB is the source-to-bulk reverse bias of either.
"""

import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, spice, tables

DC_COLUMNS    = ("id", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "vdss")
NOISE_COLUMNS = ("vsb_v", "l_um", "vgs_v", "id_a", "gm_s", "cgg_f", "sid_a2_hz", "sig_a2_hz", "cigid",
                 "svg_v2_hz")

# PSP's channel noise figures of the operating point, by the names of the
# noise run's printed values
PSP_NOISE = {"sid": "sid_a2_hz", "sig": "sig_a2_hz", "cigid": "cigid"}


class CharacterizeError(RuntimeError):
    """A plan over its limits, or a sweep whose results cannot be used."""


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    devices:           tuple = tuple(kit.DEVICES)
    corners:           tuple = tuple(kit.CORNERS)
    w_um:              float = 10.0
    lengths_um:        tuple = (0.6, 0.8, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0)
    vgs_stop_v:        float = kit.SUPPLY_V
    vgs_step_v:        float = 0.01
    vds_v:             tuple = (0.05, 0.1, 0.2, 0.3, 0.4, 0.55, 0.7, 1.0, 1.3, 1.65, 2.5,
                                3.3)
    noise_vds_v:       float = 1.0
    vsb_v:             tuple = (0.0, 0.4, 0.8, 1.2)
    vsb_devices:       tuple = ("sg13_hv_nmos", "sg13_hv_pmos")
    gm_id_targets:     tuple = (2.5, 3.0, 4.0, 5.0, 6.0, 7.5, 10.0, 12.5, 15.0, 17.5, 20.0,
                                22.5, 25.0, 27.5, 30.0, 32.5, 35.0)
    min_bias_points:   int   = 4
    min_vsb_points:    int   = 4
    freq_start_hz:     float = 1.0
    freq_stop_hz:      float = 10e6
    points_per_decade: int   = 10
    max_sweep_points:  int   = 4000
    max_noise_points:  int   = 2000
    max_runs:          int   = 900
    kit_name:          str   = kit.NAME

    def lengths(self, device):
        """The plan's lengths with the device's minimum added, ascending."""
        shortest = kit.device(device).l_min_um
        return tuple(sorted({shortest, *(length for length in self.lengths_um
                                          if length >= shortest)}))

    def vsb(self, device):
        """The plan's V_SB values for a device; V_SB = 0 alone where it has no axis."""
        return tuple(self.vsb_v) if device in self.vsb_devices else (0.0,)

    def vgs_points(self):
        return int(round(self.vgs_stop_v / self.vgs_step_v)) + 1

    def vgs_v(self):
        return np.linspace(0.0, self.vgs_step_v * (self.vgs_points() - 1), self.vgs_points())

    def freq_points(self):
        decades = np.log10(self.freq_stop_hz / self.freq_start_hz)
        return int(np.floor(decades * self.points_per_decade + 1e-9)) + 1

    def freq_hz(self):
        steps = np.arange(self.freq_points()) / self.points_per_decade
        return self.freq_start_hz * 10.0 ** steps

    def runs(self):
        return 2 * sum(len(self.lengths(device)) * len(self.vsb(device)) * len(self.corners)
                       for device in self.devices)

    def check(self):
        """Refuse a plan that passes a limit or leaves the kit's ranges."""
        kit.check(self.kit_name)
        for corner in self.corners:
            kit.corner(corner)
        for device in self.devices:
            for length in self.lengths(device):
                kit.check_size(device, self.w_um, length)

        sweep = self.vgs_points() * len(self.vds_v)
        if sweep > self.max_sweep_points:
            raise CharacterizeError(
                f"DC sweep of {sweep} points ({self.vgs_points()} V_GS x {len(self.vds_v)} "
                f"V_DS) passes the limit of {self.max_sweep_points} points")
        noise = len(self.gm_id_targets) * self.freq_points()
        if noise > self.max_noise_points:
            raise CharacterizeError(
                f"noise run of {noise} points ({len(self.gm_id_targets)} bias points x "
                f"{self.freq_points()} frequencies) passes the limit of "
                f"{self.max_noise_points} points")
        if self.runs() > self.max_runs:
            raise CharacterizeError(
                f"{self.runs()} ngspice runs pass the limit of {self.max_runs} runs")

        if self.noise_vds_v not in self.vds_v:
            raise CharacterizeError(
                f"noise V_DS {self.noise_vds_v} V is not among the DC sweep's V_DS")
        if not self.vds_v or max(self.vds_v) > kit.SUPPLY_V or min(self.vds_v) <= 0:
            raise CharacterizeError(f"V_DS values must lie in (0, {kit.SUPPLY_V}] V")
        if self.vgs_stop_v > kit.SUPPLY_V:
            raise CharacterizeError(f"V_GS sweep ends above {kit.SUPPLY_V} V")
        vsb = tuple(self.vsb_v)
        if not vsb or vsb[0] != 0.0 or any(b <= a for a, b in zip(vsb, vsb[1:])):
            raise CharacterizeError("V_SB values must start at 0 V and rise")
        if vsb[-1] > kit.SUPPLY_V:
            raise CharacterizeError(f"V_SB values must lie in [0, {kit.SUPPLY_V}] V")
        unknown = [device for device in self.vsb_devices if device not in kit.DEVICES]
        if unknown:
            kit.device(unknown[0])
        if self.vsb_devices and len(vsb) < self.min_vsb_points:
            raise CharacterizeError(
                f"{len(vsb)} V_SB values, fewer than {self.min_vsb_points}")
        if len(self.gm_id_targets) < self.min_bias_points:
            raise CharacterizeError(
                f"{len(self.gm_id_targets)} gm/ID targets, fewer than "
                f"{self.min_bias_points} bias points")
        return self


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _instance(device):
    """ngspice name of the model instance inside the kit's subcircuit."""
    return f"@n.xm1.n{device}"


def _head(device, corner, vsb_v, l_um, plan, what):
    """Title, models and the device between held gate, drain and bulk sources."""
    _, temp_c = kit.corner(corner)
    sign = kit.device(device).polarity
    return [f"* {device} {corner} V_SB = {vsb_v:g} V, L = {l_um} um, {what}\n"
            f"{kit.model_line(corner, plan.kit_name)}\n"
            f".temp {temp_c}\n",
            f"Vd d 0 dc {sign * plan.noise_vds_v}",
            "Vg g 0 dc 0 ac 1",
            f"Vb b 0 dc {-sign * vsb_v + 0.0:g}",
            f"XM1 d g 0 b {device} w={plan.w_um}u l={l_um}u ng=1 m=1"]


CONTROL = [".control", "set wr_singlescale", "set wr_vecnames"]


def dc_deck(device, corner, vsb_v, l_um, plan):
    """V_GS sweeps at every V_DS, then one .ac point for the capacitance
    that PSP leaves out of its operating-point values."""
    sign = kit.device(device).polarity
    pin = _instance(device)
    lines = [*_head(device, corner, vsb_v, l_um, plan, "DC sweeps"), *CONTROL,
             f"save i(Vd) i(Vg) {pin}[gm] {pin}[gmb] {pin}[gds] {pin}[cgg] {pin}[cgs] "
             f"{pin}[cgd] {pin}[cgsol] {pin}[cgdol] {pin}[vdss]"]

    # V_GS sweeps
    stop = sign * plan.vgs_step_v * (plan.vgs_points() - 1)
    for index, vds in enumerate(plan.vds_v):
        lines += [f"alter Vd dc = {sign * vds}",
                  f"dc Vg 0 {stop:.6g} {sign * plan.vgs_step_v}",
                  f"let id = {-sign} * i(Vd)",
                  f"let gm = {pin}[gm]",
                  f"let gmb = {pin}[gmb]",
                  f"let gds = {pin}[gds]",
                  f"let cgg = {pin}[cgg] + {pin}[cgsol] + {pin}[cgdol]",
                  f"let cgs = {pin}[cgs] + {pin}[cgsol]",
                  f"let cgd = {pin}[cgd] + {pin}[cgdol]",
                  f"let vdss = abs({pin}[vdss])",
                  f"wrdata dc_{index:02d}.dat {' '.join(DC_COLUMNS)}"]

    # Gate-bulk overlap, which PSP does not report
    lines += [f"alter Vd dc = {sign * plan.noise_vds_v}",
              "alter Vg dc = 0",
              "op",
              f"let cgg_op = {pin}[cgg] + {pin}[cgsol] + {pin}[cgdol]",
              'echo "cgg_op = $&cgg_op"',
              "ac lin 1 100k 100k",
              "let cgg_ac = -imag(i(Vg))/(2*pi*1e5)",
              'echo "cgg_ac = $&cgg_ac"',
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def noise_deck(device, corner, vsb_v, l_um, vgs_list, plan):
    """One .op and one .noise per V_GS.

    A CCVS of 1 ohm turns the drain current into the output voltage, so the
    output density is the drain noise current with gate and drain held. The
    .op prints PSP's white channel noise sid, its induced gate noise sig
    (at 1 kHz) and their correlation cigid, which a held gate hides.
    """
    sign = kit.device(device).polarity
    pin = _instance(device)
    lines = [*_head(device, corner, vsb_v, l_um, plan, "noise"), "Hsense out 0 Vd 1",
             *CONTROL]
    for index, vgs in enumerate(vgs_list):
        lines += [f"alter Vg dc = {sign * vgs:.6f}",
                  "op",
                  f"let id_{index} = {-sign} * i(Vd)",
                  f"let gm_{index} = {pin}[gm]",
                  f"let cgg_{index} = {pin}[cgg] + {pin}[cgsol] + {pin}[cgdol]",
                  f'echo "id_{index} = $&id_{index}"',
                  f'echo "gm_{index} = $&gm_{index}"',
                  f'echo "cgg_{index} = $&cgg_{index}"',
                  *(line for name in PSP_NOISE
                    for line in (f"let {name}_{index} = {pin}[{name}]",
                                 f'echo "{name}_{index} = $&{name}_{index}"')),
                  f"noise v(out) Vg dec {plan.points_per_decade} "
                  f"{plan.freq_start_hz:g} {plan.freq_stop_hz:g}",
                  "setplot previous",
                  f"wrdata noise_{index:02d}.dat onoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Bias points
# ----------------------------------------------------------------------------

def bias_points(vgs, id_a, gm_s, targets):
    """V_GS for each reachable gm/ID target, from one V_GS sweep.

    Only the top of the sweep where gm/ID falls steadily as V_GS rises is
    used. Below it PSP's gm/ID wobbles on its weak-inversion plateau, and at
    the lowest currents junction leakage adds to the drain current. Targets
    above that branch are left out and returned apart.
    """
    vgs, id_a, gm_s = map(np.asarray, (vgs, id_a, gm_s))
    if np.count_nonzero(id_a > 0) < 2:
        raise CharacterizeError("the sweep has no positive drain current")
    ratio = np.where(id_a > 0, gm_s / np.where(id_a > 0, id_a, 1.0), -np.inf)
    start = tables.falling_branch(ratio)
    branch_vgs, branch_ratio = vgs[start:], ratio[start:]
    if len(branch_ratio) < 2 or not np.isfinite(branch_ratio).all():
        raise CharacterizeError("gm/ID does not fall with V_GS at the top of the sweep")

    reached, missed = [], []
    for target in targets:
        if branch_ratio[-1] <= target <= branch_ratio[0]:
            reached.append(float(np.interp(target, branch_ratio[::-1], branch_vgs[::-1])))
        else:
            missed.append(target)
    return reached, missed


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _fresh(folder):
    """An empty run folder, so that no file of an earlier run is read."""
    if folder.exists():
        shutil.rmtree(folder)
    return folder


def characterize(plan, work, *, executor=None, workers=None, ngspice="ngspice"):
    """Run the plan and return the raw results per (device, corner) and
    notes on the gm/ID targets that were out of reach.

    Each result holds the DC arrays [V_SB, length, V_DS, V_GS], the measured
    gate-bulk overlap per V_SB and length, and the noise points of every V_SB
    and length.
    """
    plan.check()
    work = Path(work)
    own = executor is None
    if own:
        executor = ThreadPoolExecutor(max_workers=workers or 1)
    try:
        return _characterize(plan, work, executor, ngspice)
    finally:
        if own:
            executor.shutdown()


def _characterize(plan, work, executor, ngspice):
    keys = [(device, corner, vsb, length) for device in plan.devices
            for corner in plan.corners for vsb in plan.vsb(device)
            for length in plan.lengths(device)]
    dc = _dc_runs(plan, keys, work, executor, ngspice)
    bias, notes = _bias_points(plan, keys, dc)
    noise = _noise_runs(plan, keys, bias, work, executor, ngspice)

    # Results per device and corner
    results = {}
    for device in plan.devices:
        for corner in plan.corners:
            lengths, body = plan.lengths(device), plan.vsb(device)
            slices = [(vsb, length) for vsb in body for length in lengths]
            overlaps = {key: dc[(device, corner, *key)][1] for key in slices}
            points = [dict(point, cgg_f=point["cgg_f"] + overlaps[key])
                      for key in slices for point in noise[(device, corner, *key)]]
            results[(device, corner)] = {
                "vsb_v":         np.array(body),
                "l_um":          np.array(lengths),
                "vds_v":         np.array(plan.vds_v),
                "vgs_v":         plan.vgs_v(),
                **{name: np.array([[[sweep[name] for sweep in dc[(device, corner, vsb,
                                                                   length)][0]]
                                    for length in lengths] for vsb in body])
                   for name in DC_COLUMNS},
                "cgb_overlap_f": np.array([[overlaps[vsb, length] for length in lengths]
                                           for vsb in body]),
                "noise":         {name: np.array([point[name] for point in points])
                                  for name in NOISE_COLUMNS},
                "freq_hz":       plan.freq_hz(),
            }
    return results, notes


def _label(key):
    device, corner, vsb, length = key
    body = f" V_SB={vsb:g}" if vsb else ""
    return f"{device} {corner}{body} L={length:g}"


def _folder(work, key, kind):
    device, corner, vsb, length = key
    return _fresh(Path(work) / device / corner / f"vsb{vsb:g}" / f"{kind}_l{length:g}")


def _dc_runs(plan, keys, work, executor, ngspice):
    """Per key, the V_GS sweeps at every V_DS and the gate-bulk overlap."""
    jobs = [spice.Job(dc_deck(*key, plan), ["cgg_op", "cgg_ac"],
                      _folder(work, key, "dc"),
                      name=f"{_label(key)} dc")
            for key in keys]
    figures = spice.run_many(jobs, executor=executor, ngspice=ngspice)
    rows = plan.vgs_points()
    runs = {}
    for key, job, printed in zip(keys, jobs, figures):
        sweeps = [spice.read_columns(job.folder / f"dc_{index:02d}.dat", DC_COLUMNS, rows)
                  for index in range(len(plan.vds_v))]
        runs[key] = (sweeps, printed["cgg_ac"] - printed["cgg_op"])
    return runs


def _bias_points(plan, keys, dc):
    """Per key, V_GS of the reachable gm/ID targets, and notes on the rest."""
    at_noise_vds = plan.vds_v.index(plan.noise_vds_v)
    bias, unreached = {}, {}
    for key in keys:
        sweep = dc[key][0][at_noise_vds]
        reached, missed = bias_points(plan.vgs_v(), sweep["id"], sweep["gm"],
                                      plan.gm_id_targets)
        if len(reached) < plan.min_bias_points:
            raise CharacterizeError(
                f"{_label(key)} um: only {len(reached)} gm/ID targets reached, fewer "
                f"than {plan.min_bias_points}")
        if missed:
            unreached.setdefault((*key[:3], tuple(missed)), []).append(key[3])
        bias[key] = reached

    notes = [f"{device} {corner}{f' V_SB = {vsb:g} V' if vsb else ''}: gm/ID "
             f"{', '.join(f'{target:g}' for target in missed)} "
             f"1/V out of reach at L = {', '.join(f'{length:g}' for length in lengths)} um"
             for (device, corner, vsb, missed), lengths in unreached.items()]
    return bias, notes


def _noise_runs(plan, keys, bias, work, executor, ngspice):
    """Per key, one dict per bias point with its operating point and PSD."""
    names = {key: [f"{kind}_{index}" for index in range(len(bias[key]))
                   for kind in ("id", "gm", "cgg", *PSP_NOISE)] for key in keys}
    jobs = [spice.Job(noise_deck(*key, bias[key], plan), names[key],
                      _folder(work, key, "noise"),
                      name=f"{_label(key)} noise")
            for key in keys]
    figures = spice.run_many(jobs, executor=executor, ngspice=ngspice)
    rows = plan.freq_points()
    runs = {}
    for key, job, printed in zip(keys, jobs, figures):
        points = []
        for index, vgs in enumerate(bias[key]):
            density = spice.read_columns(job.folder / f"noise_{index:02d}.dat",
                                         ["onoise_spectrum"], rows)["onoise_spectrum"]
            gm = printed[f"gm_{index}"]
            points.append({"vsb_v":     key[2],
                           "l_um":      key[3],
                           "vgs_v":     vgs,
                           "id_a":      printed[f"id_{index}"],
                           "gm_s":      gm,
                           "cgg_f":     printed[f"cgg_{index}"],
                           **{column: printed[f"{name}_{index}"]
                              for name, column in PSP_NOISE.items()},
                           "svg_v2_hz": (density / gm) ** 2})
        runs[key] = points
    return runs
