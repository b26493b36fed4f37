# ----------------------------------------------------------------------------
# flicker_cases.py   Noise tables made from equation 5.16
# ----------------------------------------------------------------------------
import dataclasses
import math

import numpy as np

from pownoise import flicker

BOLTZMANN  = 1.380649e-23
KELVIN     = 300.15
SLOPE      = 1.05               # weak-inversion slope factor
THERMAL_V  = 0.025865
COX        = 5e-3               # F/m2
FREQ_HZ    = np.logspace(1, 7, 31)
W_UM       = 10.0

# Inversion coefficients of the bias points, gm/ID 36.5, 36.1, then seven
# from 31.4 down to 3.5 inside the fitted span, then 2.1 1/V. A slope factor
# this low lets weak inversion pass the span's top at 35 1/V.
INVERSION  = np.array([0.01, 0.02, 0.2, 0.5, 1.0, 2.5, 10.0, 30.0, 100.0, 300.0])


def bias(l_um):
    """Currents and gm of one length's bias points, after the EKV form."""
    specific = 2 * SLOPE * 300e-4 * COX * THERMAL_V**2 * W_UM / l_um
    current = INVERSION * specific
    gm = 2 * current / (SLOPE * THERMAL_V * (1 + np.sqrt(1 + 4 * INVERSION)))
    return current, gm


def table(sets, *, white=None, gamma=0.7, same_bias=False, device="sg13_hv_pmos",
          corner="tt", cox=COX, vsb_v=0.0):
    """Noise of the lengths in `sets` ({L in um: Coefficients}), all at `vsb_v`.

    The white part is 4kT gamma/gm unless `white` gives its ratio to the
    flicker part at the highest frequency. With `same_bias` every length has
    the currents and gm of L = 1 um.
    """
    rows = {key: [] for key in ("l", "id", "gm", "svg", "white")}
    for length, coefficients in sets.items():
        current, gm = bias(1.0 if same_bias else length)
        for each_current, each_gm in zip(current, gm):
            part = flicker.psd(coefficients, cox, length, each_current, each_gm, FREQ_HZ)
            floor = (part[-1] * white if white is not None
                     else 4 * BOLTZMANN * KELVIN * gamma / each_gm)
            rows["l"].append(length)
            rows["id"].append(each_current)
            rows["gm"].append(each_gm)
            rows["svg"].append(part + floor)
            rows["white"].append(floor)
    count = len(rows["l"])
    return flicker.Noise(device, corner,
                         l_um=np.array(rows["l"]), w_um=np.full(count, W_UM),
                         vgs_v=np.full(count, 1.0), vds_v=np.full(count, 1.65),
                         id_a=np.array(rows["id"]), gm_s=np.array(rows["gm"]),
                         freq_hz=FREQ_HZ.copy(), svg_v2_hz=np.array(rows["svg"]),
                         white_v2_hz=np.array(rows["white"]), gamma=np.full(count, gamma),
                         vsb_v=np.full(count, float(vsb_v)))


def picked(noise, rows):
    """The bias points `rows` of `noise`, in that order, repeats allowed."""
    return flicker.Noise(noise.device, noise.corner, freq_hz=noise.freq_hz.copy(),
                         **{name: getattr(noise, name)[rows].copy() for name in flicker.ROWS})


def joined(*noises):
    """One table of the bias points of every table given, in turn."""
    first = noises[0]
    return flicker.Noise(first.device, first.corner, freq_hz=first.freq_hz.copy(),
                         **{name: np.concatenate([getattr(each, name) for each in noises])
                            for name in flicker.ROWS})


def spread(noise, row, column, decibels):
    """`noise` with the flicker part of bias point `row` at `column` moved by
    `decibels`, and two copies of that bias point moved back by half as much.

    The three average to the truth in log, so a fit to them stays exact and
    leaves a residual of exactly -decibels at the moved point. The copies go
    last, so the rows of the table keep their numbers.
    """
    out = picked(noise, np.concatenate([np.arange(noise.l_um.size), [row, row]]))
    for index, share in ((row, 1.0), (-2, -0.5), (-1, -0.5)):
        part = out.svg_v2_hz[index, column] - out.white_v2_hz[index]
        out.svg_v2_hz[index, column] = (out.white_v2_hz[index]
                                        + part * 10 ** (share * decibels / 10))
    return out


def arrays(noise):
    """The table's keys as tables.py stores them."""
    return {f"noise_{name}": getattr(noise, name) for name in
            ("l_um", "w_um", "vgs_v", "vds_v", "id_a", "gm_s", "freq_hz", "svg_v2_hz",
             "white_v2_hz", "gamma", "vsb_v")}


def scaled(coefficients, decibels):
    """The same set with KF moved by `decibels`."""
    return dataclasses.replace(coefficients, kf=coefficients.kf * 10 ** (decibels / 10))


def midway(low, high):
    """The set halfway between two in log L, for lengths a factor 4 apart."""
    return flicker.Coefficients(math.sqrt(low.kf * high.kf), (low.af + high.af) / 2,
                                (low.ef + high.ef) / 2, (low.kf_slope + high.kf_slope) / 2,
                                (low.kf_curve + high.kf_curve) / 2)
