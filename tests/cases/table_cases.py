# ----------------------------------------------------------------------------
# table_cases.py   Synthetic device of known n, I_spec and gamma
# ----------------------------------------------------------------------------
"""Raw results in the form characterize() returns, made from the EKV
relations of equations 5.17 and 5.18, a plain body effect on the threshold,
a power-law flicker noise and a known gamma, so that every derived column
has a value to meet.
"""

import numpy as np

from pownoise import characterize, kit, tables

N          = 1.40
ISPEC_SQ   = 3.0e-7    # A per square
VT         = 0.60      # V, at V_SB = 0
TWO_PHI    = 0.80      # V, surface potential of the body effect
BODY       = 2 * (N - 1) * np.sqrt(TWO_PHI)   # sqrt(V), so that gmb = (N - 1) gm at V_SB = 0
GAMMA      = 0.80
KF_V2      = 2.0e-12   # V^2 at 1 Hz for L = 1 um
EF         = 1.0
COX_F_UM2  = 4.5e-15
OVERLAP_F  = 2.0e-16   # gate-bulk overlap, per um of W
CGD_F_UM   = 0.35e-15
CIGID      = 0.5       # correlation of the induced gate noise
C_IG_F_UM2 = 1.5e-15   # its C_ig, per um2 of gate

# sg13_hv_pmos has the plan's V_SB axis of 0, 0.4, 0.8 and 1.2 V, and
# sg13_hv_nmos V_SB = 0 alone
PLAN = characterize.Plan(devices=("sg13_hv_nmos", "sg13_hv_pmos"), corners=("tt",),
                         lengths_um=(1.0, 2.0, 4.0), vds_v=(0.5, 1.0),
                         vsb_devices=("sg13_hv_pmos",))


def gm_id(ic, temp_c):
    return tables.ekv_gm_id(ic, N, tables.thermal_voltage(temp_c))


def threshold(vsb_v):
    """VT raised by the body effect, VT + BODY (sqrt(2 phi + V_SB) - sqrt(2 phi))."""
    return VT + BODY * (np.sqrt(TWO_PHI + vsb_v) - np.sqrt(TWO_PHI))


def gmb_share(vsb_v):
    """gmb/gm of the same body effect."""
    return BODY / (2 * np.sqrt(TWO_PHI + vsb_v))


def sweep(vgs, l_um, w_um, temp_c, vds_v, scale=1.0, vsb_v=0.0):
    """I_D and gm of one V_GS sweep, from the inverse EKV relation.

    V_GS - VT = n U_T (q - 1 + ln(q - 1)) with q = sqrt(1 + 4 IC); V_DS
    lifts the current by a fixed share so that the V_DS axis is not flat.
    """
    ut = tables.thermal_voltage(temp_c)
    ic_axis = np.logspace(-12, 5, 8000)
    q = np.sqrt(1 + 4 * ic_axis)
    vgs_axis = threshold(vsb_v) + N * ut * (q - 1 + np.log(q - 1))
    ic = np.exp(np.interp(vgs, vgs_axis, np.log(ic_axis)))
    ispec = scale * ISPEC_SQ * w_um / l_um
    id_a = ic * ispec * (1 + 0.02 * vds_v)
    return id_a, gm_id(ic, temp_c) * id_a


def raw(plan=PLAN, corner="tt", device="sg13_hv_nmos", spectrum=None, scale=1.0):
    """Raw results of one device and corner. `spectrum` may replace the PSD,
    and `scale` multiplies the specific current."""
    _, temp_c = kit.corner(corner)
    body = np.array(plan.vsb(device))
    lengths = np.array(plan.lengths(device))
    vgs = plan.vgs_v()
    w = plan.w_um
    shape = (len(body), len(lengths), len(plan.vds_v), len(vgs))
    arrays = {name: np.zeros(shape) for name in characterize.DC_COLUMNS}
    for slab, vsb in enumerate(body):
        for i, l_um in enumerate(lengths):
            for j, vds in enumerate(plan.vds_v):
                id_a, gm_s = sweep(vgs, l_um, w, temp_c, vds, scale, vsb)
                overdrive = vgs - threshold(vsb)
                intrinsic = (2 / 3) * COX_F_UM2 * w * l_um * np.clip(overdrive + 0.3, 0.1, 1)
                arrays["id"][slab, i, j] = id_a
                arrays["gm"][slab, i, j] = gm_s
                arrays["gmb"][slab, i, j] = gmb_share(vsb) * gm_s
                arrays["gds"][slab, i, j] = 0.02 * id_a / (1 + 0.02 * vds) + 1e-15
                arrays["cgs"][slab, i, j] = intrinsic + 0.5 * CGD_F_UM * w
                arrays["cgd"][slab, i, j] = CGD_F_UM * w
                arrays["cgg"][slab, i, j] = intrinsic + 1.5 * CGD_F_UM * w
                arrays["vdss"][slab, i, j] = np.hypot(np.clip(overdrive, 0, None),
                                                      2 * N * tables.thermal_voltage(temp_c))

    # Noise points at the gm/ID targets
    freq = plan.freq_hz()
    kt4 = 4 * tables.BOLTZMANN * (temp_c + 273.15)
    at_vds = plan.vds_v.index(plan.noise_vds_v)
    noise = {name: [] for name in characterize.NOISE_COLUMNS}
    for slab, vsb in enumerate(body):
        for i, l_um in enumerate(lengths):
            id_a, gm_s = arrays["id"][slab, i, at_vds], arrays["gm"][slab, i, at_vds]
            reached, _ = characterize.bias_points(vgs, id_a, gm_s, plan.gm_id_targets)
            for point in reached:
                point_id = float(np.interp(point, vgs, id_a))
                point_gm = float(np.interp(point, vgs, gm_s))
                psd = KF_V2 / l_um / freq ** EF + kt4 * GAMMA / point_gm
                induced = CIGID * 2e3 * np.pi * C_IG_F_UM2 * w * l_um / point_gm
                noise["vsb_v"].append(vsb)
                noise["l_um"].append(l_um)
                noise["vgs_v"].append(point)
                noise["id_a"].append(point_id)
                noise["gm_s"].append(point_gm)
                noise["cgg_f"].append(1e-15 * w * l_um)
                noise["sid_a2_hz"].append(kt4 * GAMMA * point_gm)
                noise["sig_a2_hz"].append(kt4 * GAMMA * point_gm * induced ** 2)
                noise["cigid"].append(CIGID)
                noise["svg_v2_hz"].append(psd if spectrum is None else spectrum(freq, psd))

    return {"vsb_v": body, "l_um": lengths, "vds_v": np.array(plan.vds_v), "vgs_v": vgs,
            **arrays,
            "cgb_overlap_f": OVERLAP_F * w * np.ones((len(body), len(lengths))),
            "noise": {name: np.array(values) for name, values in noise.items()},
            "freq_hz": freq}


def write_table(folder, corner="tt", plan=PLAN, device="sg13_hv_nmos", **options):
    """A synthetic table on disk, built as characterize would build it."""
    results = raw(plan, corner, device, **options)
    arrays = tables.build(results, device, corner, plan, "table_cases")
    return tables.write(arrays, tables.path(device, corner, folder))
