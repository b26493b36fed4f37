# ----------------------------------------------------------------------------
# test_flicker_spice.py   Fitted flicker PSD against an own .noise run
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from pownoise import flicker, kit, spice

ROOT      = Path(__file__).resolve().parents[1]
TABLES    = ROOT / "build" / "tables"
DEVICE    = "sg13_hv_pmos"
CORNER    = "tt"
L_UM      = 0.4
GM_ID     = 10.0
FINGERS   = 4
TOLERANCE = 1.0     # dB, under half the 3 dB of a factor of 2

DECK = """* {device} W = {w_um} um in {fingers} fingers, gate-referred noise
{library}
.temp {temp_c}
Vd dd 0 dc {vds}
Vsense dd d 0
Hout out 0 Vsense 1
Vg g 0 dc {vgs} ac 1
XM1 d g 0 0 {device} w={w_um}u l={l_um}u ng={fingers} m=1
.control
op
let id = abs(i(Vd))
let gm = @n.xm1.n{device}[gm]
echo "id = $&id"
echo "gm = $&gm"
noise v(out) Vg dec 1 1k 100k
setplot previous
let svg_1k = inoise_spectrum[0]^2
let svg_100k = inoise_spectrum[2]^2
echo "svg_1k = $&svg_1k"
echo "svg_100k = $&svg_100k"
.endc
.end
"""


def own_run(folder, corner, l_um, gm_id, scale, fingers):
    """The fit at `corner`, the table's bias point nearest `gm_id` at `l_um`, and
    an own run `scale` times the tables' width in `fingers` fingers."""
    noise = flicker.read_noise(TABLES, DEVICE, corner)
    fit = flicker.fit_noise(noise, kit.OXIDE_CAPACITANCE[DEVICE])
    rows = np.flatnonzero(np.isclose(noise.l_um, l_um))
    row = rows[np.argmin(np.abs(noise.gm_s[rows] / noise.id_a[rows] - gm_id))]

    sign = kit.device(DEVICE).polarity
    _, temp_c = kit.corner(corner)
    w_um = noise.w_um[row] * scale
    deck = DECK.format(device=DEVICE, w_um=f"{w_um:g}", l_um=l_um, fingers=fingers,
                       library=kit.model_line(corner), temp_c=temp_c,
                       vds=sign * noise.vds_v[row], vgs=f"{sign * noise.vgs_v[row]:.6f}")
    run = spice.run(deck, ["id", "gm", "svg_1k", "svg_100k"], folder,
                    name=f"flicker crosscheck {corner} W = {w_um:g} um")
    white = (4 * 1.380649e-23 * (temp_c + 273.15) * noise.gamma[row] / run["gm"])
    return fit, noise, row, w_um, run, white


@pytest.fixture(scope="module")
def crosscheck(tmp_path_factory):
    """The fit at tt, the table's bias point, and an own run four times as wide."""
    return own_run(tmp_path_factory.mktemp("flicker_crosscheck"), CORNER, L_UM, GM_ID,
                   FINGERS, FINGERS)


@pytest.fixture(scope="module")
def narrow(tmp_path_factory):
    """A tenth of the tables' width at ss, where AF is largest, so that an error in
    the width factor's exponent shows most."""
    return own_run(tmp_path_factory.mktemp("flicker_narrow"), "ss", 1.0, 12.5, 0.1, 1)


@pytest.mark.parametrize("freq_hz, figure", [(1e3, "svg_1k"), (1e5, "svg_100k")])
def test_fit_plus_white_meets_the_own_run(crosscheck, freq_hz, figure):
    fit, _, _, w_um, run, white = crosscheck
    part = fit.psd(L_UM, w_um, run["id"], run["gm"], freq_hz)
    error = 10 * math.log10((part + white) / run[figure])
    assert abs(error) <= TOLERANCE, f"{error:+.2f} dB at {freq_hz:g} Hz"

    # A factor of 2 in the flicker part would show
    doubled = 10 * math.log10((2 * part + white) / (part + white))
    assert doubled > 2 * TOLERANCE


def test_the_run_is_four_tables_wide(crosscheck):
    _, noise, row, w_um, run, _ = crosscheck
    assert w_um == pytest.approx(FINGERS * noise.w_um[row])
    assert run["id"] == pytest.approx(FINGERS * noise.id_a[row], rel=1e-3)
    assert run["gm"] == pytest.approx(FINGERS * noise.gm_s[row], rel=1e-3)


def test_equation_5_16_alone_misses_the_wider_device(crosscheck):
    # Without the width factor the fitted AF would scale flicker with W^(AF - 2)
    fit, _, _, _, run, white = crosscheck
    bare = flicker.psd(fit.coefficients(L_UM), fit.cox, L_UM, run["id"], run["gm"], 1e3)
    error = 10 * math.log10((bare + white) / run["svg_1k"])
    assert abs(error) > 2 * TOLERANCE


@pytest.mark.parametrize("freq_hz, figure", [(1e3, "svg_1k"), (1e5, "svg_100k")])
def test_fit_meets_a_narrow_device_at_ss(narrow, freq_hz, figure):
    fit, _, _, w_um, run, white = narrow
    part = fit.psd(1.0, w_um, run["id"], run["gm"], freq_hz)
    error = 10 * math.log10((part + white) / run[figure])
    assert abs(error) <= TOLERANCE, f"{error:+.2f} dB at {freq_hz:g} Hz"

    # The width factor is (10)^(AF - 1) here, several dB, so a wrong sign shows
    factor = 10 * math.log10(10 ** (fit.coefficients(1.0).af - 1))
    assert factor > 2 * TOLERANCE
