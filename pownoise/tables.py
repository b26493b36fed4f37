# ----------------------------------------------------------------------------
# tables.py   Device tables as .npz, derived columns and interpolation
# ----------------------------------------------------------------------------
"""One file per device and MOS corner, build/tables/{device}_{corner}.npz.

DC keys hold arrays over [V_SB, length, V_DS, V_GS] of one device of width
w_um. Noise keys hold one entry per bias point of the .noise runs. Voltages
and currents are magnitudes, so a PMOS reads like an NMOS.
"""

import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import least_squares

from . import kit

TABLES    = Path("build/tables")
FORMAT    = 4
BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

FT_SHARE         = 10     # white part fitted below f_T / FT_SHARE
WHITE_FIT_LIMIT  = 0.05   # largest log residual of the white-part fit
WHITE_FIT_POINTS = 8      # fewest frequencies below f_T / FT_SHARE
WHITE_MIN_SHARE  = 0.25   # least share of the PSD at the top fitted frequency
EKV_MIN_GM_ID    = 3.0    # 1/V, lowest gm/ID in the fit of n and I_spec
GM_ID_GRID       = np.round(np.arange(2.0, 40.0 + 1e-9, 0.1), 6)

SCALARS = ("format", "device", "corner", "kit", "temp_c", "w_um", "command")
DC_AXES = ("dc_vsb_v", "dc_l_um", "dc_vds_v", "dc_vgs_v")
DC_KEYS = ("dc_id_a", "dc_gm_s", "dc_gmb_s", "dc_gds_s", "dc_cgg_f", "dc_cgs_f", "dc_cgd_f",
           "dc_vdss_v", "dc_id_w_a_um", "dc_gm_id", "dc_ic", "dc_ft_hz", "dc_cgg_area_f_um2")
LENGTH_KEYS = ("dc_cgb_overlap_f", "ekv_n", "ekv_ispec_a", "ekv_fit_error")
NOISE_KEYS = ("noise_vsb_v", "noise_l_um", "noise_w_um", "noise_vgs_v", "noise_vds_v", "noise_id_a",
              "noise_gm_s", "noise_cgg_f", "noise_white_v2_hz", "noise_gamma",
              "noise_white_fit_error", "noise_sid_a2_hz", "noise_sig_a2_hz", "noise_cigid",
              "noise_c_ig_f")
GATE_NOISE_HZ = 1e3   # PSP gives its induced gate noise sig at this frequency
NOISE_READ = ("noise_vsb_v", "noise_l_um", "noise_w_um", "noise_vgs_v", "noise_vds_v", "noise_id_a",
              "noise_gm_s", "noise_freq_hz", "noise_svg_v2_hz", "noise_white_v2_hz",
              "noise_gamma")

# DC values that may be zero or negative keep linear interpolation
LINEAR = {"dc_vgs_v", "dc_vdss_v"}


class TableError(RuntimeError):
    """A table that is missing, unreadable, or asked outside its range."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def path(device, corner, folder=TABLES):
    return Path(folder) / f"{device}_{corner}.npz"


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def falling_branch(gm_id):
    """Index where the top of a V_GS sweep starts to fall steadily in gm/ID."""
    rising = np.flatnonzero(~(np.diff(gm_id) < 0))
    return int(rising[-1]) + 1 if len(rising) else 0


def ekv_gm_id(ic, n, ut):
    """gm/ID of equation 5.17 at inversion coefficient ic."""
    return 2.0 / (n * ut * (1.0 + np.sqrt(1.0 + 4.0 * ic)))


def fit_ekv(id_a, gm_s, temp_c):
    """n and the specific current of equations 5.17 and 5.18 from one sweep.

    The fit is least squares in log(gm/ID) over the falling branch of the
    sweep down to gm/ID = EKV_MIN_GM_ID. Returns (n, I_spec, largest
    relative error of gm/ID over the fitted points).
    """
    id_a, gm_s = np.asarray(id_a, float), np.asarray(gm_s, float)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(id_a > 0, gm_s / id_a, np.nan)
    start = falling_branch(np.nan_to_num(ratio, nan=-np.inf))
    use = np.zeros(len(ratio), bool)
    use[start:] = True
    use &= np.isfinite(ratio) & (ratio >= EKV_MIN_GM_ID)
    if use.sum() < 5:
        raise TableError(f"{use.sum()} sweep points for the fit of n and I_spec, fewer than 5")
    current, measured = id_a[use], ratio[use]

    ut = thermal_voltage(temp_c)
    n0 = 1.0 / (ut * measured[0])
    ispec0 = np.interp(0.5 * measured[0], measured[::-1], current[::-1]) / 2.0

    def residual(p):
        return np.log(ekv_gm_id(current / np.exp(p[1]), np.exp(p[0]), ut)) - np.log(measured)

    solution = least_squares(residual, [np.log(n0), np.log(ispec0)])
    n, ispec = np.exp(solution.x)
    return float(n), float(ispec), float(np.expm1(np.abs(solution.fun).max()))


def white_part(freq_hz, svg_v2_hz, ft_hz):
    """White level of a gate-referred PSD below f_T / FT_SHARE.

    S(f) = A / f^EF + S_white is fitted in log(S). Above about f_T / 10 the
    drain noise of a long device at low current no longer stays flat, so those
    frequencies are left out. The white part must reach WHITE_MIN_SHARE of
    the PSD at the highest frequency kept. Returns (S_white, largest log
    residual).
    """
    keep = freq_hz <= ft_hz / FT_SHARE
    if keep.sum() < WHITE_FIT_POINTS:
        raise TableError(f"only {keep.sum()} frequencies below f_T/{FT_SHARE} = "
                         f"{ft_hz / FT_SHARE:.3g} Hz, fewer than {WHITE_FIT_POINTS}")
    freq, psd = freq_hz[keep], svg_v2_hz[keep]
    slope = -np.log(psd[1] / psd[0]) / np.log(freq[1] / freq[0])
    start = [np.log(psd[0] * freq[0] ** slope), slope, np.log(psd[-1])]

    def residual(p):
        return np.log(np.exp(p[0]) * freq ** -p[1] + np.exp(p[2])) - np.log(psd)

    solution = least_squares(residual, start)
    white = float(np.exp(solution.x[2]))
    if white < WHITE_MIN_SHARE * psd[-1]:
        raise TableError(f"white part {white:.3g} V^2/Hz is under {WHITE_MIN_SHARE:g} of the "
                         f"PSD at {freq[-1]:.3g} Hz, so flicker hides it")
    return white, float(np.abs(solution.fun).max())


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(raw, device, corner, plan, command):
    """Arrays of one table from the raw results of characterize()."""
    _, temp_c = kit.corner(corner)
    w_um, lengths, body = plan.w_um, raw["l_um"], raw["vsb_v"]
    at_noise_vds = list(raw["vds_v"]).index(plan.noise_vds_v)

    # EKV fit per V_SB and length at the noise V_DS
    fits = [[fit_ekv(raw["id"][slab, index, at_noise_vds],
                     raw["gm"][slab, index, at_noise_vds], temp_c)
             for index in range(len(lengths))] for slab in range(len(body))]
    n, ispec, fit_error = (np.array([[fit[column] for fit in row] for row in fits])
                           for column in range(3))

    # DC columns
    overlap = raw["cgb_overlap_f"][:, :, None, None]
    cgg = raw["cgg"] + overlap
    id_a = raw["id"]
    positive = id_a > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(positive, raw["gm"] / id_a, np.nan)
        ic = np.where(positive, id_a / ispec[:, :, None, None], np.nan)
    area = w_um * lengths[None, :, None, None]

    # Noise columns
    noise = raw["noise"]
    freq = raw["freq_hz"]
    ft = noise["gm_s"] / (2 * np.pi * noise["cgg_f"])
    whites = [white_part(freq, psd, top) for psd, top in zip(noise["svg_v2_hz"], ft)]
    white, white_error = (np.array(column) for column in zip(*whites))
    worst = int(np.argmax(white_error))
    if white_error[worst] > WHITE_FIT_LIMIT:
        raise TableError(
            f"{device} {corner}: white-part fit misses by {white_error[worst]:.3f} in log "
            f"at V_SB = {noise['vsb_v'][worst]:g} V, L = {noise['l_um'][worst]:g} um, "
            f"V_GS = {noise['vgs_v'][worst]:.3f} V (limit {WHITE_FIT_LIMIT})")
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    count = len(noise["l_um"])

    # Induced gate noise i_g = j omega C_ig i_dc / gm, where i_dc is the
    # share cigid^2 of the channel noise that it is correlated with
    correlated = np.square(noise["cigid"]) * noise["sid_a2_hz"]
    with np.errstate(divide="ignore", invalid="ignore"):
        c_ig = np.where(correlated > 0, noise["gm_s"] * np.sqrt(
            noise["sig_a2_hz"] / correlated) / (2 * np.pi * GATE_NOISE_HZ), 0.0)

    return {
        "format":              np.array(FORMAT),
        "device":              np.array(device),
        "corner":              np.array(corner),
        "kit":                 np.array(plan.kit_name),
        "temp_c":              np.array(temp_c),
        "w_um":                np.array(w_um),
        "command":             np.array(command),
        "dc_vsb_v":            body,
        "dc_l_um":             lengths,
        "dc_vds_v":            raw["vds_v"],
        "dc_vgs_v":            raw["vgs_v"],
        "dc_id_a":             id_a,
        "dc_gm_s":             raw["gm"],
        "dc_gmb_s":            raw["gmb"],
        "dc_gds_s":            raw["gds"],
        "dc_cgg_f":            cgg,
        "dc_cgs_f":            raw["cgs"],
        "dc_cgd_f":            raw["cgd"],
        "dc_vdss_v":           raw["vdss"],
        "dc_id_w_a_um":        id_a / w_um,
        "dc_gm_id":            gm_id,
        "dc_ic":               ic,
        "dc_ft_hz":            raw["gm"] / (2 * np.pi * cgg),
        "dc_cgg_area_f_um2":   cgg / area,
        "dc_cgb_overlap_f":    raw["cgb_overlap_f"],
        "ekv_n":               n,
        "ekv_ispec_a":         ispec,
        "ekv_fit_error":       fit_error,
        "noise_vsb_v":         noise["vsb_v"],
        "noise_l_um":          noise["l_um"],
        "noise_w_um":          np.full(count, w_um),
        "noise_vgs_v":         noise["vgs_v"],
        "noise_vds_v":         np.full(count, plan.noise_vds_v),
        "noise_id_a":          noise["id_a"],
        "noise_gm_s":          noise["gm_s"],
        "noise_cgg_f":         noise["cgg_f"],
        "noise_freq_hz":       freq,
        "noise_svg_v2_hz":     noise["svg_v2_hz"],
        "noise_white_v2_hz":   white,
        "noise_gamma":         white * noise["gm_s"] / kt4,
        "noise_white_fit_error": white_error,
        "noise_sid_a2_hz":     noise["sid_a2_hz"],
        "noise_sig_a2_hz":     noise["sig_a2_hz"],
        "noise_cigid":         noise["cigid"],
        "noise_c_ig_f":        c_ig,
    }


def write(arrays, target):
    """Write one table; a half-written file never takes the final name."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    with partial.open("wb") as stream:
        np.savez_compressed(stream, **arrays)
    partial.replace(target)
    return target


# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------

def read(device, corner, folder=TABLES):
    """Every array of one table, checked for keys, shapes and values."""
    kit.device(device)
    kit.corner(corner)
    source = path(device, corner, folder)
    if not source.is_file():
        raise TableError(f"table {source} missing; `make tables` builds it")
    try:
        with np.load(source, allow_pickle=False) as stored:
            arrays = {key: stored[key] for key in stored.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zipfile.LargeZipFile) as error:
        raise TableError(f"table {source} is not a readable .npz: {error}") from None
    except Exception as error:  # zlib and zipfile raise their own types on a cut file
        raise TableError(f"table {source} is damaged: {type(error).__name__}: {error}") from None
    _check(arrays, device, corner, source)
    return arrays


def _check(arrays, device, corner, source):
    missing = [key for key in (*SCALARS, *DC_AXES, *DC_KEYS, *LENGTH_KEYS, *NOISE_KEYS,
                               "noise_freq_hz", "noise_svg_v2_hz") if key not in arrays]
    if missing:
        raise TableError(f"table {source} lacks {', '.join(missing)}")
    if int(arrays["format"]) != FORMAT:
        raise TableError(f"table {source} has format {int(arrays['format'])}, "
                         f"not {FORMAT}; rebuild it with `make tables`")
    if str(arrays["device"]) != device or str(arrays["corner"]) != corner:
        raise TableError(f"table {source} holds {arrays['device']} {arrays['corner']}")

    shape = tuple(len(arrays[axis]) for axis in DC_AXES)
    for key in DC_KEYS:
        if arrays[key].shape != shape:
            raise TableError(f"table {source}: {key} has shape {arrays[key].shape}, "
                             f"not {shape}")
    for key in LENGTH_KEYS:
        if arrays[key].shape != shape[:2]:
            raise TableError(f"table {source}: {key} has shape {arrays[key].shape}, "
                             f"not {shape[:2]}")
    count = len(arrays["noise_l_um"])
    for key in NOISE_KEYS:
        if arrays[key].shape != (count,):
            raise TableError(f"table {source}: {key} has shape {arrays[key].shape}")
    spectrum = (count, len(arrays["noise_freq_hz"]))
    if arrays["noise_svg_v2_hz"].shape != spectrum:
        raise TableError(f"table {source}: noise_svg_v2_hz has shape "
                         f"{arrays['noise_svg_v2_hz'].shape}, not {spectrum}")

    finite = [*DC_AXES, "dc_id_a", "dc_gm_s", "dc_gmb_s", "dc_gds_s", "dc_cgg_f", "dc_cgs_f",
              "dc_cgd_f", "dc_vdss_v", *LENGTH_KEYS, *NOISE_KEYS, "noise_freq_hz", "noise_svg_v2_hz"]
    for key in finite:
        if not np.isfinite(arrays[key]).all():
            raise TableError(f"table {source}: {key} holds a value that is not finite")
    if (arrays["noise_svg_v2_hz"] <= 0).any() or (arrays["noise_white_v2_hz"] <= 0).any():
        raise TableError(f"table {source}: a noise density is not positive")
    body = arrays["dc_vsb_v"]
    if body.size == 0 or body[0] != 0 or np.any(np.diff(body) <= 0):
        raise TableError(f"table {source}: dc_vsb_v must start at 0 V and rise")
    if not np.isin(arrays["noise_vsb_v"], body).all():
        raise TableError(f"table {source}: a noise point lies at a V_SB the DC sweeps "
                         "do not hold")


def read_noise(device, corner, folder=TABLES):
    """The .noise points of one table, for the flicker fit.

    Keys, n bias points and m frequencies:
      noise_vsb_v [n]                     |V_SB| (V)
      noise_l_um [n], noise_w_um [n]      drawn length and width (um)
      noise_vgs_v [n], noise_vds_v [n]    |V_GS| and |V_DS| (V)
      noise_id_a [n]                      |I_D| (A)
      noise_gm_s [n]                      gm (S)
      noise_freq_hz [m]                   frequencies (Hz)
      noise_svg_v2_hz [n, m]              gate-referred PSD S_In / gm^2 (V^2/Hz)
      noise_white_v2_hz [n]               its white part (V^2/Hz)
      noise_gamma [n]                     gamma of equation 5.13
    """
    arrays = read(device, corner, folder)
    return {key: arrays[key] for key in NOISE_READ}


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

class DeviceTable:
    """One device at one corner, interpolated in gm/ID, L, V_DS and V_SB."""

    def __init__(self, arrays):
        self.arrays = arrays
        self.device = str(arrays["device"])
        self.corner = str(arrays["corner"])
        self.vsb = arrays["dc_vsb_v"]
        self.lengths = arrays["dc_l_um"]
        self.vds = arrays["dc_vds_v"]
        self.noise_vds = float(arrays["noise_vds_v"][0]) if len(arrays["noise_vds_v"]) else None
        self._grids = {}

    @classmethod
    def load(cls, device, corner, folder=TABLES):
        return cls(read(device, corner, folder))

    def _grid(self, key, slab):
        """The key resampled onto GM_ID_GRID for every length and V_DS of one
        V_SB, as (interpolator, logarithmic)."""
        if (key, slab) in self._grids:
            return self._grids[key, slab]
        if key not in DC_KEYS and key != "dc_vgs_v":
            raise TableError(f"no DC column {key}; known: {', '.join(DC_KEYS)}, dc_vgs_v")
        gm_id = self.arrays["dc_gm_id"][slab]
        values = self.arrays[key]
        values = np.broadcast_to(values, gm_id.shape) if key == "dc_vgs_v" else values[slab]
        logarithmic = key not in LINEAR and key != "dc_gm_id"

        grid = np.full((len(self.lengths), len(self.vds), len(GM_ID_GRID)), np.nan)
        for i in range(len(self.lengths)):
            for j in range(len(self.vds)):
                ratio = np.nan_to_num(gm_id[i, j], nan=-np.inf)
                start = falling_branch(ratio)
                x, y = ratio[start:][::-1], values[i, j, start:][::-1]
                if len(x) < 2:
                    continue
                if logarithmic:
                    y = np.log(y)
                inside = (GM_ID_GRID >= x[0]) & (GM_ID_GRID <= x[-1])
                grid[i, j, inside] = np.interp(GM_ID_GRID[inside], x, y)
        if key == "dc_gm_id":
            grid[:] = GM_ID_GRID
        self._grids[key, slab] = (RegularGridInterpolator(
            (np.log(self.lengths), self.vds, GM_ID_GRID), grid,
            bounds_error=False, fill_value=np.nan), logarithmic)
        return self._grids[key, slab]

    def _where(self, l_um, vds_v, vsb_v=0.0):
        if vds_v is None:
            vds_v = self.noise_vds
        if not self.lengths[0] <= l_um <= self.lengths[-1]:
            raise TableError(f"{self.device} {self.corner}: L = {l_um} um outside the "
                             f"table's {self.lengths[0]:g} to {self.lengths[-1]:g} um")
        if not self.vds[0] <= vds_v <= self.vds[-1]:
            raise TableError(f"{self.device} {self.corner}: V_DS = {vds_v} V outside the "
                             f"table's {self.vds[0]:g} to {self.vds[-1]:g} V")
        if not self.vsb[0] <= vsb_v <= self.vsb[-1]:
            raise TableError(f"{self.device} {self.corner}: V_SB = {vsb_v} V outside the "
                             f"table's {self.vsb[0]:g} to {self.vsb[-1]:g} V")
        return vds_v

    def slabs(self, vsb_v):
        """[(V_SB index, weight)] of the one or two swept V_SB around vsb_v."""
        upper = int(np.searchsorted(self.vsb, vsb_v, side="left"))
        if upper < len(self.vsb) and np.isclose(self.vsb[upper], vsb_v, rtol=0, atol=1e-9):
            return [(upper, 1.0)]
        lower = upper - 1
        weight = (vsb_v - self.vsb[lower]) / (self.vsb[upper] - self.vsb[lower])
        return [(lower, 1.0 - weight), (upper, weight)]

    def slab(self, vsb_v):
        """Index of a swept V_SB."""
        match = np.flatnonzero(np.isclose(self.vsb, vsb_v, rtol=0, atol=1e-9))
        if match.size != 1:
            raise TableError(f"{self.device} {self.corner}: V_SB = {vsb_v} V is not one of "
                             f"the swept {', '.join(f'{v:g}' for v in self.vsb)} V")
        return int(match[0])

    def at(self, key, gm_id, l_um, vds_v=None, vsb_v=0.0):
        """Value of a DC column at gm/ID (1/V), L (um), |V_DS| and |V_SB| (V).

        V_DS defaults to that of the noise runs. Linear interpolation, in
        log(L), V_DS and V_SB and, for positive columns, in the log of the
        value.
        """
        vds_v = self._where(l_um, vds_v, vsb_v)
        value, logarithmic = 0.0, False
        for slab, weight in self.slabs(vsb_v):
            interpolator, logarithmic = self._grid(key, slab)
            value += weight * float(interpolator([np.log(l_um), vds_v, gm_id])[0])
        if not np.isfinite(value):
            raise TableError(f"{self.device} {self.corner}: gm/ID = {gm_id} 1/V out of reach "
                             f"at L = {l_um} um, V_DS = {vds_v} V, V_SB = {vsb_v} V")
        return float(np.exp(value)) if logarithmic else value

    def grid(self, key, vds_v=None, vsb_v=0.0):
        """A DC column on GM_ID_GRID at every length, at one swept |V_DS| and |V_SB|.

        Returns (values [L, gm/ID], logarithmic). The values are the log of
        the column where it interpolates in log, and NaN where a length does
        not reach that gm/ID. V_DS defaults to that of the noise runs.
        """
        vds_v = self.noise_vds if vds_v is None else vds_v
        match = np.flatnonzero(np.isclose(self.vds, vds_v))
        if match.size != 1:
            raise TableError(f"{self.device} {self.corner}: V_DS = {vds_v} V is not one of "
                             f"the swept {', '.join(f'{v:g}' for v in self.vds)} V")
        interpolator, logarithmic = self._grid(key, self.slab(vsb_v))
        return interpolator.values[:, int(match[0]), :], logarithmic

    def noise_grid(self, key="noise_gamma", vsb_v=0.0):
        """(lengths, values [L, gm/ID]) of one noise key on GM_ID_GRID at one
        swept |V_SB|.

        Linear in gm/ID between the noise points of each length, NaN outside
        them.
        """
        if key not in NOISE_KEYS:
            raise TableError(f"no noise key {key}; known: {', '.join(NOISE_KEYS)}")
        slab = self.slab(vsb_v)
        here = np.isclose(self.arrays["noise_vsb_v"], self.vsb[slab], rtol=0, atol=1e-9)
        lengths = np.unique(self.arrays["noise_l_um"][here])
        if ("noise", key, slab) not in self._grids:
            grid = np.full((len(lengths), len(GM_ID_GRID)), np.nan)
            for i, length in enumerate(lengths):
                pick = here & (self.arrays["noise_l_um"] == length)
                ratio = self.arrays["noise_gm_s"][pick] / self.arrays["noise_id_a"][pick]
                order = np.argsort(ratio)
                x, y = ratio[order], self.arrays[key][pick][order]
                inside = (GM_ID_GRID >= x[0]) & (GM_ID_GRID <= x[-1])
                grid[i, inside] = np.interp(GM_ID_GRID[inside], x, y)
            self._grids["noise", key, slab] = RegularGridInterpolator(
                (np.log(lengths), GM_ID_GRID), grid, bounds_error=False, fill_value=np.nan)
        return lengths, self._grids["noise", key, slab].values

    def gamma_grid(self, vsb_v=0.0):
        """(lengths, gamma [L, gm/ID]) on GM_ID_GRID, NaN outside the noise points."""
        return self.noise_grid("noise_gamma", vsb_v)

    def gamma(self, gm_id, l_um, vsb_v=0.0):
        """gamma of equation 5.13 from the .noise points, at the noise V_DS."""
        return self.noise_at("noise_gamma", gm_id, l_um, vsb_v)

    def noise_at(self, key, gm_id, l_um, vsb_v=0.0):
        """A noise key between the .noise points, in gm/ID, log(L) and V_SB."""
        self._where(l_um, None, vsb_v)
        value = 0.0
        for slab, weight in self.slabs(vsb_v):
            self.noise_grid(key, float(self.vsb[slab]))
            value += weight * float(self._grids["noise", key, slab]([np.log(l_um), gm_id])[0])
        if not np.isfinite(value):
            raise TableError(f"{self.device} {self.corner}: no .noise point brackets "
                             f"gm/ID = {gm_id} 1/V at L = {l_um} um, V_SB = {vsb_v} V")
        return value


class Tables:
    """Every corner of one device."""

    def __init__(self, device, corners=None, folder=TABLES):
        self.device = device
        self.corners = tuple(corners or kit.CORNERS)
        self.tables = {corner: DeviceTable.load(device, corner, folder)
                       for corner in self.corners}

    def at(self, key, corner, gm_id, l_um, vds_v=None, vsb_v=0.0):
        if corner not in self.tables:
            raise TableError(f"corner {corner} not loaded; loaded: {', '.join(self.corners)}")
        return self.tables[corner].at(key, gm_id, l_um, vds_v, vsb_v)

    def extreme(self, key, gm_id, l_um, vds_v=None, highest=True, vsb_v=0.0):
        """(corner, value) of the highest or lowest value over the corners.

        On a tie the corner listed first wins.
        """
        best = None
        for corner in self.corners:
            value = self.at(key, corner, gm_id, l_um, vds_v, vsb_v)
            if best is None or (value > best[1] if highest else value < best[1]):
                best = (corner, value)
        return best
