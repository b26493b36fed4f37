# ----------------------------------------------------------------------------
# test_flicker_spice.py   Fitted flicker PSD against an own .noise run
# ----------------------------------------------------------------------------
import functools
import math
from dataclasses import dataclass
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

STRONG_GM_ID = 3.5  # 1/V, a mirror in strong inversion
BODY_VSB_V   = 0.8

DECK = """* {device} W = {w_um} um in {fingers} fingers, V_SB = {vsb_v} V, gate-referred noise
{library}
.temp {temp_c}
Vd dd 0 dc {vds}
Vsense dd d 0
Hout out 0 Vsense 1
Vg g 0 dc {vgs} ac 1
Vb b 0 dc {vb}
XM1 d g 0 b {device} w={w_um}u l={l_um}u ng={fingers} m=1
.control
op
let id = abs(i(Vd))
let gm = @n.xm1.n{device}[gm]
echo "id = $&id"
echo "gm = $&gm"
noise v(out) Vg dec 1 100 100k
setplot previous
let svg_100 = inoise_spectrum[0]^2
let svg_1k = inoise_spectrum[1]^2
let svg_100k = inoise_spectrum[3]^2
echo "svg_100 = $&svg_100"
echo "svg_1k = $&svg_1k"
echo "svg_100k = $&svg_100k"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Own runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bias:
    """A bias point of the tables, or one between two of them."""
    vgs_v: float
    vds_v: float
    id_a:  float
    gm_s:  float
    gamma: float


@dataclass(frozen=True)
class Crosscheck:
    fit:   flicker.Fit
    noise: flicker.Noise
    bias:  Bias
    l_um:  float
    w_um:  float
    run:   dict
    white: float     # V2/Hz, 4kT gamma / gm of the run


def table_bias(noise, l_um, vsb_v, gm_id):
    """The tables' bias at `gm_id`, at one length and V_SB.

    A target the tables hold within flicker.GM_ID_SLACK is taken as it is.
    Between two bias points every value is interpolated linearly in I_D/gm,
    which V_GS follows closely in strong inversion.
    """
    rows = np.flatnonzero(np.isclose(noise.l_um, l_um) & np.isclose(noise.vsb_v, vsb_v))
    inverse = noise.id_a[rows] / noise.gm_s[rows]
    order = np.argsort(inverse)
    rows, inverse = rows[order], inverse[order]
    assert inverse[0] <= 1 / gm_id <= inverse[-1], f"gm/ID {gm_id:g} outside the tables"

    names = ("vgs_v", "vds_v", "id_a", "gm_s", "gamma")
    nearest = rows[np.argmin(np.abs(inverse * gm_id - 1))]
    if abs(noise.gm_s[nearest] / noise.id_a[nearest] / gm_id - 1) <= flicker.GM_ID_SLACK:
        return Bias(*(float(getattr(noise, name)[nearest]) for name in names))
    return Bias(*(float(np.interp(1 / gm_id, inverse, getattr(noise, name)[rows]))
                  for name in names))


@functools.lru_cache(maxsize=None)
def fitted(device, corner):
    noise = flicker.read_noise(TABLES, device, corner)
    return noise, flicker.fit_noise(noise, kit.OXIDE_CAPACITANCE[device])


def own_run(folder, device, corner, l_um, vsb_v, gm_id, scale, fingers):
    """The fit at `corner`, the tables' bias at `gm_id`, `l_um` and `vsb_v`, and
    an own run `scale` times the tables' width in `fingers` fingers."""
    noise, fit = fitted(device, corner)
    bias = table_bias(noise, l_um, vsb_v, gm_id)

    sign = kit.device(device).polarity
    _, temp_c = kit.corner(corner)
    w_um = float(noise.w_um[0]) * scale
    deck = DECK.format(device=device, w_um=f"{w_um:g}", l_um=l_um, fingers=fingers,
                       vsb_v=f"{vsb_v:g}", library=kit.model_line(corner), temp_c=temp_c,
                       vds=sign * bias.vds_v, vgs=f"{sign * bias.vgs_v:.6f}",
                       vb=f"{-sign * vsb_v + 0.0:g}")
    run = spice.run(deck, ["id", "gm", "svg_100", "svg_1k", "svg_100k"], folder,
                    name=f"flicker crosscheck {device} {corner} W = {w_um:g} um")
    white = 4 * 1.380649e-23 * (temp_c + 273.15) * bias.gamma / run["gm"]
    return Crosscheck(fit, noise, bias, l_um, w_um, run, white)


def error_db(check, freq_hz, figure):
    """Fit plus white part over the own run, in dB."""
    part = check.fit.psd(check.l_um, check.w_um, check.run["id"], check.run["gm"], freq_hz)
    return 10 * math.log10((part + check.white) / check.run[figure])


def doubled_db(check, freq_hz):
    """What a factor of 2 in the flicker part would add to fit plus white, in dB."""
    part = check.fit.psd(check.l_um, check.w_um, check.run["id"], check.run["gm"], freq_hz)
    return 10 * math.log10((2 * part + check.white) / (part + check.white))


@pytest.fixture(scope="module")
def crosscheck(tmp_path_factory):
    """The fit at tt, the table's bias point, and an own run four times as wide."""
    return own_run(tmp_path_factory.mktemp("flicker_crosscheck"), DEVICE, CORNER, L_UM, 0.0,
                   GM_ID, FINGERS, FINGERS)


@pytest.fixture(scope="module")
def narrow(tmp_path_factory):
    """A tenth of the tables' width at ss, where AF is largest, so that an error in
    the width factor's exponent shows most."""
    return own_run(tmp_path_factory.mktemp("flicker_narrow"), DEVICE, "ss", 1.0, 0.0, 12.5,
                   0.1, 1)


@pytest.fixture(scope="module")
def strong(tmp_path_factory):
    """An nmos mirror in strong inversion at the held-out length, twice the
    tables' width in two fingers, between the tables' bias points at 3 and 4 1/V."""
    return own_run(tmp_path_factory.mktemp("flicker_strong"), "sg13_hv_nmos", CORNER, 2.0,
                   0.0, STRONG_GM_ID, 2.0, 2)


@pytest.fixture(scope="module")
def body(tmp_path_factory):
    """A pmos with its bulk 0.8 V above the source, at the tables' width."""
    return own_run(tmp_path_factory.mktemp("flicker_body"), DEVICE, CORNER, 1.0, BODY_VSB_V,
                   GM_ID, 1.0, 1)


# ----------------------------------------------------------------------------
# Wide and narrow pmos at V_SB = 0
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("freq_hz, figure", [(1e3, "svg_1k"), (1e5, "svg_100k")])
def test_fit_plus_white_meets_the_own_run(crosscheck, freq_hz, figure):
    error = error_db(crosscheck, freq_hz, figure)
    assert abs(error) <= TOLERANCE, f"{error:+.2f} dB at {freq_hz:g} Hz"

    # A factor of 2 in the flicker part would show
    assert doubled_db(crosscheck, freq_hz) > 2 * TOLERANCE


def test_the_run_is_four_tables_wide(crosscheck):
    assert crosscheck.w_um == pytest.approx(FINGERS * crosscheck.noise.w_um[0])
    assert crosscheck.run["id"] == pytest.approx(FINGERS * crosscheck.bias.id_a, rel=1e-3)
    assert crosscheck.run["gm"] == pytest.approx(FINGERS * crosscheck.bias.gm_s, rel=1e-3)


def test_equation_5_16_alone_misses_the_wider_device(crosscheck):
    # Without the width factor the fitted AF would scale flicker with W^(AF - 2)
    fit, run = crosscheck.fit, crosscheck.run
    bare = flicker.psd(fit.coefficients(L_UM), fit.cox, L_UM, run["id"], run["gm"], 1e3)
    error = 10 * math.log10((bare + crosscheck.white) / run["svg_1k"])
    assert abs(error) > 2 * TOLERANCE


@pytest.mark.parametrize("freq_hz, figure", [(1e3, "svg_1k"), (1e5, "svg_100k")])
def test_fit_meets_a_narrow_device_at_ss(narrow, freq_hz, figure):
    error = error_db(narrow, freq_hz, figure)
    assert abs(error) <= TOLERANCE, f"{error:+.2f} dB at {freq_hz:g} Hz"

    # The width factor is (10)^(AF - 1) here, several dB, so a wrong sign shows
    factor = 10 * math.log10(10 ** (narrow.fit.coefficients(1.0).af - 1))
    assert factor > 2 * TOLERANCE


# ----------------------------------------------------------------------------
# nmos in strong inversion, pmos above V_SB = 0
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("freq_hz, figure", [(100.0, "svg_100"), (1e3, "svg_1k")])
def test_fit_meets_a_mirror_in_strong_inversion(strong, freq_hz, figure):
    error = error_db(strong, freq_hz, figure)
    assert abs(error) <= TOLERANCE, f"{error:+.2f} dB at {freq_hz:g} Hz"
    assert doubled_db(strong, freq_hz) > 2 * TOLERANCE


def test_the_mirror_runs_between_the_tables_bias_points(strong):
    ratio = strong.run["gm"] / strong.run["id"]
    assert abs(ratio - STRONG_GM_ID) < 0.1, f"gm/ID {ratio:.3f} 1/V"
    assert flicker.GM_ID_LOW < ratio < 4.0
    assert strong.run["id"] == pytest.approx(2 * strong.bias.id_a, rel=0.05)


@pytest.mark.parametrize("freq_hz, figure", [(100.0, "svg_100"), (1e3, "svg_1k")])
def test_fit_meets_a_pmos_above_vsb_0(body, freq_hz, figure):
    error = error_db(body, freq_hz, figure)
    assert abs(error) <= TOLERANCE, f"{error:+.2f} dB at {freq_hz:g} Hz"
    assert doubled_db(body, freq_hz) > 2 * TOLERANCE


def test_the_pmos_run_sits_at_the_tables_bias_above_vsb_0(body):
    # With its bulk at the source the same V_GS draws about eight times the current
    ratio = body.run["gm"] / body.run["id"]
    assert abs(ratio / GM_ID - 1) <= flicker.GM_ID_SLACK, f"gm/ID {ratio:.3f} 1/V"
    assert body.run["id"] == pytest.approx(body.bias.id_a, rel=1e-3)
    assert body.run["gm"] == pytest.approx(body.bias.gm_s, rel=1e-3)


# ----------------------------------------------------------------------------
# Ends of the fitted span
# ----------------------------------------------------------------------------

# (device, corner, L in um, V_SB in V, gm/ID in 1/V): a pair in weak inversion
# at the cold corner above V_SB = 0, where the V_SB = 0 points end at 32.5 1/V,
# an nmos near its plateau at the cold corner, and a mirror at the span's
# strong end at the hot corner, at the held-out length
ENDS = {
    "pmos_ff_weak":   ("sg13_hv_pmos", "ff", 0.4, 0.8, 35.0),
    "nmos_ff_weak":   ("sg13_hv_nmos", "ff", 1.0, 0.0, 34.0),
    "nmos_ss_strong": ("sg13_hv_nmos", "ss", 2.0, 0.0, 2.5),
}


@pytest.fixture(scope="module", params=sorted(ENDS))
def end(request, tmp_path_factory):
    device, corner, l_um, vsb_v, gm_id = ENDS[request.param]
    return own_run(tmp_path_factory.mktemp(f"flicker_{request.param}"), device, corner, l_um,
                   vsb_v, gm_id, 1.0, 1)


@pytest.mark.parametrize("freq_hz, figure", [(100.0, "svg_100"), (1e3, "svg_1k")])
def test_fit_meets_the_ends_of_its_span(end, freq_hz, figure):
    error = error_db(end, freq_hz, figure)
    assert abs(error) <= TOLERANCE, f"{error:+.2f} dB at {freq_hz:g} Hz"
    assert doubled_db(end, freq_hz) > 2 * TOLERANCE
