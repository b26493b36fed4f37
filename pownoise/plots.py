# ----------------------------------------------------------------------------
# plots.py   Figures of the device tables
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from . import tables

BODY_L_UM = 1.0   # length of the V_SB plot


def pyplot():
    """matplotlib's pyplot on the Agg back end, which needs no display."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as module
    return module


def save(figure, target, caption=None):
    """Write `figure` to `target` as a PNG, with `caption` along its foot."""
    if caption is not None:
        figure.text(0.5, 0.005, caption, ha="center", fontsize=7)
        figure.tight_layout(rect=(0, 0.03, 1, 1))
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110, metadata={"Software": None})
    pyplot().close(figure)
    return target


def device_figure(arrays, target):
    """gm/ID against the inversion coefficient, and I_D/W against gm/ID, one
    curve per length, at the V_DS of the noise runs and V_SB = 0. Where the
    table has a V_SB axis, a third plot gives |V_GS| against gm/ID at every
    V_SB for one length."""
    device, corner = str(arrays["device"]), str(arrays["corner"])
    vds = float(arrays["noise_vds_v"][0])
    at_vds = int(np.argmin(np.abs(arrays["dc_vds_v"] - vds)))
    lengths = arrays["dc_l_um"]
    body = arrays["dc_vsb_v"]
    colours = pyplot().cm.viridis(np.linspace(0.0, 0.9, len(lengths)))

    count = 3 if len(body) > 1 else 2
    figure, panels = pyplot().subplots(1, count, figsize=(5.5 * count, 4.5))
    left, right = panels[:2]
    for index, (length, colour) in enumerate(zip(lengths, colours)):
        gm_id = arrays["dc_gm_id"][0, index, at_vds]
        start = tables.falling_branch(np.nan_to_num(gm_id, nan=-np.inf))
        shown = slice(start, None)
        label = f"L = {length:g} um"
        left.semilogx(arrays["dc_ic"][0, index, at_vds, shown], gm_id[shown],
                      color=colour, label=label)
        right.semilogy(gm_id[shown], arrays["dc_id_w_a_um"][0, index, at_vds, shown],
                       color=colour, label=label)

    # EKV curve of equation 5.17 with the n of the shortest and longest device
    ic = np.logspace(-3, 3, 200)
    ut = tables.thermal_voltage(float(arrays["temp_c"]))
    for index, style in ((0, ":"), (-1, "--")):
        n = float(arrays["ekv_n"][0, index])
        left.semilogx(ic, tables.ekv_gm_id(ic, n, ut), "k" + style, linewidth=1,
                      label=f"eq. 5.17, n = {n:.2f}")

    left.set(xlabel="inversion coefficient IC", ylabel="gm/ID (1/V)",
             xlim=(1e-3, 1e3), ylim=(0, None))
    right.set(xlabel="gm/ID (1/V)", ylabel="I_D/W (A/um)", xlim=(0, None))

    # V_GS over gm/ID at each V_SB
    if count == 3:
        body_plot = panels[2]
        index = int(np.argmin(np.abs(np.log(lengths / BODY_L_UM))))
        shades = pyplot().cm.plasma(np.linspace(0.0, 0.8, len(body)))
        for slab, (vsb, shade) in enumerate(zip(body, shades)):
            gm_id = arrays["dc_gm_id"][slab, index, at_vds]
            start = tables.falling_branch(np.nan_to_num(gm_id, nan=-np.inf))
            body_plot.plot(gm_id[start:], arrays["dc_vgs_v"][start:], color=shade,
                           label=f"V_SB = {vsb:g} V")
        body_plot.set(xlabel="gm/ID (1/V)", ylabel="|V_GS| (V)", xlim=(0, None),
                      title=f"L = {lengths[index]:g} um")
        body_plot.legend(fontsize=7)

    for axes in panels:
        axes.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=7, ncol=2)
    figure.suptitle(f"{device}, {corner} ({float(arrays['temp_c']):g} C), "
                    f"|V_DS| = {vds:g} V, V_SB = 0 unless marked, "
                    f"W = {float(arrays['w_um']):g} um")
    figure.subplots_adjust(left=0.06, right=0.98, bottom=0.11, top=0.9, wspace=0.22)

    return save(figure, target)


def plot(devices, corners, folder, out):
    """One PNG per device and corner, named {device}_{corner}.png."""
    written = []
    for device in devices:
        for corner in corners:
            arrays = tables.read(device, corner, folder)
            written.append(device_figure(arrays, Path(out) / f"{device}_{corner}.png"))
    return written
