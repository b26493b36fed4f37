# ----------------------------------------------------------------------------
# test_mismatch.py   One-sigma mismatch against the kit's own Monte Carlo
# ----------------------------------------------------------------------------
# The kit also draws each instance's w and l by a fixed sigma, which
# vt_sigma_v and beta_sigma leave out, so each run samples twice from one
# seed: as loaded, and with dl_mm and dw_mm at 0.
#
# ngspice-45 does not seed the kit's agauss draws from `set rndseed`, so two
# runs with one rndseed draw differently. `setseed N` and `reset` fix them.
import math

import numpy as np
import pytest

from pownoise import kit, mismatch, spice

W_UM    = 20.0
L_UM    = 1.0
FINGERS = 2
I_A     = 20e-6
SAMPLES = 200
SEED    = 4242
DEVICES = ("sg13_hv_pmos", "sg13_hv_nmos")

# Sampling error of a standard deviation from 200 samples is about 5 %.
TOLERANCE = 0.20


def deck(device):
    """Monte Carlo deck of two equal diode-connected `device`s."""
    prefix = device.replace("sg13_", "sg13g2_", 1)
    dl_m = mismatch.length_sigma_um(device) * 1e-6
    dw_m = mismatch.width_sigma_um(device) * 1e-6
    # Sources at ground; a pmos's drains sit below it, an nmos's above.
    feed = "{node} 0" if kit.device(device).polarity < 0 else "0 {node}"
    size = f"w={W_UM:g}u l={L_UM:g}u ng={FINGERS}"
    lines = [
        f"* mismatch Monte Carlo of two {device}, {size}, {I_A:g} A each",
        f".lib {kit.models() / kit.MODEL_LIBRARY} mos_tt_mismatch",
        "",
        "* The pair under the kit's mismatch draws",
        *(f"I{n} {feed.format(node=f'd{n}')} {I_A:g}" for n in (1, 2, 3, 4, 5)),
        f"X1 d1 d1 0 0 {device} {size}",
        f"X2 d2 d2 0 0 {device} {size}",
        "* Nominal devices (no draws): as drawn, one sigma longer, one sigma wider",
        f"X3 d3 d3 0 0 {device} {size} mm_ok=0",
        f"X4 d4 d4 0 0 {device} w={W_UM:g}u l={L_UM * 1e-6 + dl_m:.12g} ng={FINGERS} mm_ok=0",
        f"X5 d5 d5 0 0 {device} w={W_UM * 1e-6 + dw_m:.12g} l={L_UM:g}u ng={FINGERS} mm_ok=0",
        "",
        ".control",
        f"let n = {SAMPLES}",
        "let vkit = vector(n)",
        "let vcore = vector(n)",
        "* Every agauss of the deck is drawn again at each reset, from the seed on",
        f"setseed {SEED}",
        "let k = 0",
        "while k < n",
        "  reset",
        "  op",
        "  let vkit[k] = v(d1) - v(d2)",
        "  let k = k + 1",
        "end",
        "* The same seed with w and l as drawn: only delvto and factuo vary",
        f"alterparam {prefix}_dl_mm = 0",
        f"alterparam {prefix}_dw_mm = 0",
        f"setseed {SEED}",
        "let k = 0",
        "while k < n",
        "  reset",
        "  op",
        "  let vcore[k] = v(d1) - v(d2)",
        "  let k = k + 1",
        "end",
        "* Nominal V_GS, gm and I_D, and its changes for one sigma of L and W",
        f"let gm = @n.x3.n{device}[gm]",
        f"let ids = abs(@n.x3.n{device}[ids])",
        "let vgs = abs(v(d3))",
        "let vgs_dl = abs(v(d4)) - abs(v(d3))",
        "let vgs_dw = abs(v(d5)) - abs(v(d3))",
        'echo "gm = $&gm"',
        'echo "ids = $&ids"',
        'echo "vgs = $&vgs"',
        'echo "vgs_dl = $&vgs_dl"',
        'echo "vgs_dw = $&vgs_dw"',
        "* Seeded again with the kit as loaded, the first draw comes back",
        f"alterparam {prefix}_dl_mm = {dl_m:.12g}",
        f"alterparam {prefix}_dw_mm = {dw_m:.12g}",
        f"setseed {SEED}",
        "reset",
        "op",
        "let again = v(d1) - v(d2)",
        "let first = vkit[0]",
        'echo "again = $&again"',
        'echo "first = $&first"',
        "* The samples, copied into a plot whose scale is their index",
        "setplot new",
        "let sample = vector(n)",
        "let kit = vkit",
        "let core = vcore",
        "setscale sample",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata samples.dat kit core",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


FIGURES = ["gm", "ids", "vgs", "vgs_dl", "vgs_dw", "again", "first"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Figures and samples of one ngspice run per device."""
    base = tmp_path_factory.mktemp("mismatch")
    jobs = [spice.Job(deck(device), FIGURES, base / device, name=f"mismatch {device}")
            for device in DEVICES]
    results = {}
    for device, figures in zip(DEVICES, spice.run_many(jobs)):
        samples = spice.read_columns(base / device / "samples.dat", ["kit", "core"], SAMPLES)
        results[device] = figures, samples
    return results


def core_sigma_v(device, figures):
    """sqrt(2) times one device's V_GS sigma from delvto and factuo."""
    vt = mismatch.vt_sigma_v(device, W_UM, L_UM)
    beta = mismatch.beta_sigma(device, W_UM, L_UM)
    return math.sqrt(2.0 * (vt ** 2 + (beta * figures["ids"] / figures["gm"]) ** 2))


def geometry_sigma_v(figures):
    """sqrt(2) times one device's V_GS sigma from the kit's draws of w and l."""
    return math.sqrt(2.0 * (figures["vgs_dl"] ** 2 + figures["vgs_dw"] ** 2))


# ----------------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", DEVICES)
def test_every_sample_is_a_new_draw(runs, device):
    figures, samples = runs[device]
    assert figures["ids"] == pytest.approx(I_A, rel=1e-6)
    for name in ("kit", "core"):
        values = samples[name]
        assert len(np.unique(values)) == SAMPLES, name
        assert np.std(values) > 1e-4, name
        # No systematic offset between two equal devices
        assert abs(np.mean(values)) < 4.0 * np.std(values) / math.sqrt(SAMPLES), name
    assert not np.array_equal(samples["kit"], samples["core"])


@pytest.mark.parametrize("device", DEVICES)
def test_setseed_fixes_the_draws(runs, device):
    figures, _ = runs[device]
    assert figures["again"] == figures["first"]


@pytest.mark.parametrize("device", DEVICES)
def test_delvto_and_factuo_meet_the_monte_carlo(runs, device):
    figures, samples = runs[device]
    sampled = np.std(samples["core"], ddof=1)
    predicted = core_sigma_v(device, figures)
    assert sampled == pytest.approx(predicted, rel=TOLERANCE)


@pytest.mark.parametrize("device", DEVICES)
def test_the_kits_whole_draw_adds_the_geometry(runs, device):
    figures, samples = runs[device]
    sampled = np.std(samples["kit"], ddof=1)
    predicted = math.hypot(core_sigma_v(device, figures), geometry_sigma_v(figures))
    assert sampled == pytest.approx(predicted, rel=TOLERANCE)


# ----------------------------------------------------------------------------
# The kit's numbers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, vt, beta", [
    ("sg13_hv_nmos", 0.007, 0.005),
    ("sg13_hv_pmos", 0.0045, 0.004),
])
def test_coefficients_are_one_sigma_over_the_root_of_the_area(device, vt, beta):
    assert mismatch.vt_sigma_v(device, 1.0, 1.0) == pytest.approx(vt)
    assert mismatch.beta_sigma(device, 1.0, 1.0) == pytest.approx(beta)
    assert mismatch.vt_sigma_v(device, 40.0, 4.0, m=2) == pytest.approx(vt / math.sqrt(320))
    assert mismatch.beta_sigma(device, 400.0, 1.0) == pytest.approx(beta / 20.0)
    assert mismatch.length_sigma_um(device) == pytest.approx(0.003)
    assert mismatch.width_sigma_um(device) == pytest.approx(0.003)


def test_sizes_may_be_arrays():
    sigma = mismatch.vt_sigma_v("sg13_hv_pmos", np.array([1.0, 4.0]), 1.0)
    assert sigma == pytest.approx([0.0045, 0.00225])
    assert isinstance(mismatch.beta_sigma("sg13_hv_pmos", 1.0, 1.0), float)


def test_an_unknown_device_is_refused():
    with pytest.raises(kit.KitError, match="unknown device nokit_pmos"):
        mismatch.vt_sigma_v("nokit_pmos", 20.0, 1.0)
    with pytest.raises(kit.KitError, match="unknown device nokit_pmos"):
        mismatch.beta_sigma("nokit_pmos", 20.0, 1.0)


@pytest.mark.parametrize("w, l, m", [(0.0, 1.0, 1), (20.0, 0.0, 1), (20.0, 1.0, 0),
                                     (-1.0, 1.0, 1), (math.nan, 1.0, 1)])
def test_a_size_that_is_not_positive_is_refused(w, l, m):
    with pytest.raises(ValueError, match="positive, finite"):
        mismatch.vt_sigma_v("sg13_hv_pmos", w, l, m)
    with pytest.raises(ValueError, match="positive, finite"):
        mismatch.beta_sigma("sg13_hv_nmos", w, l, m)


def test_a_missing_kit_file_or_parameter_is_named(tmp_path, monkeypatch):
    models = tmp_path / "models"
    models.mkdir()
    monkeypatch.setattr(kit, "models", lambda kit_name=kit.NAME: models)
    with pytest.raises(kit.KitError, match="sg13g2_moshv_mismatch.lib"):
        mismatch.vt_sigma_v("sg13_hv_pmos", 20.0, 1.0)

    source = kit.root() / "libs.tech" / "ngspice" / "models"
    parameters = (source / mismatch.PARAMETER_FILE).read_text()
    (models / mismatch.SUBCIRCUIT_FILE).write_text(
        (source / mismatch.SUBCIRCUIT_FILE).read_text())
    (models / mismatch.PARAMETER_FILE).write_text(
        parameters.replace("sg13g2_hv_pmos_factuo_mm", "sg13g2_hv_pmos_factuo_gone"))
    with pytest.raises(kit.KitError, match="sg13g2_hv_pmos_factuo_mm missing"):
        mismatch.beta_sigma("sg13_hv_pmos", 20.0, 1.0)


def test_a_draw_of_another_sigma_count_is_read_as_such(tmp_path, monkeypatch):
    source = kit.root() / "libs.tech" / "ngspice" / "models"
    models = tmp_path / "models"
    models.mkdir()
    (models / mismatch.PARAMETER_FILE).write_text(
        (source / mismatch.PARAMETER_FILE).read_text())
    (models / mismatch.SUBCIRCUIT_FILE).write_text(
        (source / mismatch.SUBCIRCUIT_FILE).read_text().replace(
            "(mm_ok != 1 ? 0 : 1)", "(mm_ok != 1 ? 0 : 3)"))
    monkeypatch.setattr(kit, "models", lambda kit_name=kit.NAME: models)
    assert mismatch.vt_sigma_v("sg13_hv_pmos", 1.0, 1.0) == pytest.approx(0.0015)
