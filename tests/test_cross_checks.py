# ----------------------------------------------------------------------------
# test_cross_checks.py   Built device tables against independent ngspice runs
# ----------------------------------------------------------------------------
"""Each check reads one point of the tables that `make tables` built and
meets it with a deck of its own. The tables must exist; a missing table
fails the test."""

from pathlib import Path

import numpy as np
import pytest

from pownoise import kit, spice, tables

ROOT   = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"


def _point(arrays, l_um, vds_v, gm_id, vsb_v=0.0):
    """Indices [V_SB, L, V_DS, V_GS] of the sweep point nearest gm_id on the
    falling branch."""
    s = int(np.flatnonzero(np.isclose(arrays["dc_vsb_v"], vsb_v))[0])
    i = int(np.flatnonzero(np.isclose(arrays["dc_l_um"], l_um))[0])
    j = int(np.flatnonzero(np.isclose(arrays["dc_vds_v"], vds_v))[0])
    ratio = np.nan_to_num(arrays["dc_gm_id"][s, i, j], nan=-np.inf)
    start = tables.falling_branch(ratio)
    k = start + int(np.argmin(np.abs(ratio[start:] - gm_id)))
    return s, i, j, k


def _deck(device, corner, l_um, vgs, vds, body):
    sign = kit.device(device).polarity
    _, temp_c = kit.corner(corner)
    return "\n".join([
        f"* cross-check {device} {corner}",
        kit.model_line(corner),
        f".temp {temp_c}",
        f"Vd d 0 dc {sign * vds} ac 0",
        f"Vg g 0 dc {sign * vgs:.6f} ac 0",
        f"XM1 d g 0 0 {device} w=10u l={l_um}u ng=1 m=1",
        ".control", *body, ".endc", ".end", ""])


def _lifted_deck(device, corner, l_um, vgs, vds, vsb, body):
    """The device with its bulk at 0 and its source moved away from the bulk
    by vsb, gate and drain moved with it, so that the source junction is
    reverse-biased as in the table's deck, where the bulk moves instead."""
    sign = kit.device(device).polarity
    _, temp_c = kit.corner(corner)
    source = sign * vsb
    return "\n".join([
        f"* cross-check {device} {corner} V_SB = {vsb:g} V, bulk at 0",
        kit.model_line(corner),
        f".temp {temp_c}",
        f"Vs s 0 dc {source:.6f}",
        f"Vd d 0 dc {source + sign * vds:.6f}",
        f"Vg g 0 dc {source + sign * vgs:.6f}",
        f"XM1 d g s 0 {device} w=10u l={l_um}u ng=1 m=1",
        ".control", *body, ".endc", ".end", ""])


def _report(name, table_value, check_value):
    print(f"\n{name}: table {table_value:.6g}, check {check_value:.6g}, "
          f"ratio {table_value / check_value:.5f}")


# ----------------------------------------------------------------------------
# gm against a finite difference of I_D
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_gm_meets_the_slope_of_two_op_runs(tmp_path, device):
    arrays = tables.read(device, "tt", TABLES)
    point = _point(arrays, 2.0, 1.0, 10.0)
    vgs, step = float(arrays["dc_vgs_v"][point[-1]]), 0.005
    sign = kit.device(device).polarity
    body = []
    for name, value in (("low", vgs - step), ("high", vgs + step)):
        body += [f"alter Vg dc = {sign * value:.6f}", "op",
                 f"let id_{name} = {-sign} * i(Vd)", f'echo "id_{name} = $&id_{name}"']
    figures = spice.run(_deck(device, "tt", 2.0, vgs, 1.0, body), ["id_low", "id_high"],
                        tmp_path / "run")
    slope = (figures["id_high"] - figures["id_low"]) / (2 * step)
    _report(f"gm {device} tt L=2 V_GS={vgs:.2f}", arrays["dc_gm_s"][point], slope)
    assert arrays["dc_gm_s"][point] == pytest.approx(slope, rel=0.005)


# ----------------------------------------------------------------------------
# C_GG and C_GD against the gate current of an .ac run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_capacitances_meet_the_gate_current_of_an_ac_run(tmp_path, device):
    arrays = tables.read(device, "tt", TABLES)
    point = _point(arrays, 2.0, 1.0, 10.0)
    vgs = float(arrays["dc_vgs_v"][point[-1]])
    body = ["alter Vg ac = 1", "ac lin 1 100k 100k",
            "let cgg = -imag(i(Vg))/(2*pi*1e5)", 'echo "cgg = $&cgg"',
            "alter Vg ac = 0", "alter Vd ac = 1", "ac lin 1 100k 100k",
            "let cgd = imag(i(Vg))/(2*pi*1e5)", 'echo "cgd = $&cgd"']
    figures = spice.run(_deck(device, "tt", 2.0, vgs, 1.0, body), ["cgg", "cgd"],
                        tmp_path / "run")
    _report(f"C_GG {device} tt L=2 V_GS={vgs:.2f}", arrays["dc_cgg_f"][point],
            figures["cgg"])
    _report(f"C_GD {device} tt L=2 V_GS={vgs:.2f}", arrays["dc_cgd_f"][point],
            figures["cgd"])
    assert arrays["dc_cgg_f"][point] == pytest.approx(figures["cgg"], rel=0.002, abs=0)
    assert arrays["dc_cgd_f"][point] == pytest.approx(figures["cgd"], rel=0.01, abs=0)


# ----------------------------------------------------------------------------
# gamma in strong inversion
# ----------------------------------------------------------------------------

def test_gamma_meets_4kt_gamma_over_gm_and_the_model_s_channel_noise(tmp_path):
    device = "sg13_hv_nmos"
    noise = tables.read_noise(device, "tt", TABLES)
    pick = np.flatnonzero(np.isclose(noise["noise_l_um"], 2.0) & (noise["noise_vsb_v"] == 0))
    ratio = noise["noise_gm_s"][pick] / noise["noise_id_a"][pick]
    point = pick[np.argmin(np.abs(ratio - 5.0))]
    gm, gamma = noise["noise_gm_s"][point], noise["noise_gamma"][point]
    assert gm / noise["noise_id_a"][point] == pytest.approx(5.0, abs=0.1)

    # By hand, 4 k T gamma / gm at 300.15 K
    by_hand = 4 * 1.380649e-23 * 300.15 * gamma / gm
    _report("white PSD NMOS tt L=2 gm/ID=5 (V^2/Hz)", noise["noise_white_v2_hz"][point],
            by_hand)
    assert noise["noise_white_v2_hz"][point] == pytest.approx(by_hand, rel=1e-9, abs=0)
    top = noise["noise_svg_v2_hz"][point, -1]
    assert 1.0 < top / by_hand < 1.1

    # The model's own channel noise, sid / (4 k T gm), at the same bias
    pin = f"@n.xm1.n{device}"
    body = ["op", f"let sid = {pin}[sid]", f"let gm = {pin}[gm]",
            'echo "sid = $&sid"', 'echo "gm = $&gm"']
    deck = _deck(device, "tt", 2.0, float(noise["noise_vgs_v"][point]), 1.0, body)
    figures = spice.run(deck, ["sid", "gm"], tmp_path / "run")
    channel = figures["sid"] / (4 * 1.380649e-23 * 300.15 * figures["gm"])
    _report("gamma NMOS tt L=2 gm/ID=5", gamma, channel)
    assert figures["gm"] == pytest.approx(gm, rel=1e-4)
    assert gamma == pytest.approx(channel, rel=0.03)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_pmos_at_ff_carries_more_current_than_at_tt_in_strong_inversion():
    tt = tables.read("sg13_hv_pmos", "tt", TABLES)
    ff = tables.read("sg13_hv_pmos", "ff", TABLES)
    i = int(np.flatnonzero(np.isclose(tt["dc_l_um"], 1.0))[0])
    j = int(np.flatnonzero(np.isclose(tt["dc_vds_v"], 1.0))[0])
    strong = int(np.flatnonzero(np.isclose(tt["dc_vgs_v"], 1.5))[0])
    ratio = ff["dc_id_a"][0, i, j, strong] / tt["dc_id_a"][0, i, j, strong]
    _report("I_D PMOS ff over tt, L=1 |V_GS|=1.5", ff["dc_id_a"][0, i, j, strong],
            tt["dc_id_a"][0, i, j, strong])
    assert 1.15 < ratio < 1.5

    # At -40 C the threshold rises, so in weak inversion the order turns over
    weak = int(np.flatnonzero(np.isclose(tt["dc_vgs_v"], 0.4))[0])
    assert ff["dc_id_a"][0, i, j, weak] < 0.5 * tt["dc_id_a"][0, i, j, weak]


# ----------------------------------------------------------------------------
# V_SB
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_v_sb_axis_meets_a_device_with_its_source_lifted(tmp_path, device):
    arrays = tables.read(device, "tt", TABLES)
    point = _point(arrays, 1.0, 1.0, 10.0, vsb_v=0.8)
    vgs, step = float(arrays["dc_vgs_v"][point[-1]]), 0.005
    sign = kit.device(device).polarity
    source = sign * 0.8

    # I_D at the table's |V_GS|, and gm from two .op runs either side of it
    body = []
    for name, value in (("mid", vgs), ("low", vgs - step), ("high", vgs + step)):
        body += [f"alter Vg dc = {source + sign * value:.6f}", "op",
                 f"let id_{name} = {-sign} * i(Vd)", f'echo "id_{name} = $&id_{name}"']
    deck = _lifted_deck(device, "tt", 1.0, vgs, 1.0, 0.8, body)
    figures = spice.run(deck, ["id_mid", "id_low", "id_high"], tmp_path / "run")
    slope = (figures["id_high"] - figures["id_low"]) / (2 * step)
    _report(f"I_D {device} tt L=1 V_SB=0.8 V_GS={vgs:.3f}", arrays["dc_id_a"][point],
            figures["id_mid"])
    _report(f"gm {device} tt L=1 V_SB=0.8 V_GS={vgs:.3f}", arrays["dc_gm_s"][point], slope)
    assert arrays["dc_gm_id"][point] == pytest.approx(10.0, abs=0.2)
    assert arrays["dc_id_a"][point] == pytest.approx(figures["id_mid"], rel=0.002)
    assert arrays["dc_gm_s"][point] == pytest.approx(slope, rel=0.005)

    # The same |V_GS| at V_SB = 0 carries several times the current
    unbiased = arrays["dc_id_a"][(0, *point[1:])]
    assert unbiased > 2 * figures["id_mid"]


def test_body_effect_at_0_8_v_lifts_v_gs_by_0_2_to_0_45_v():
    table = tables.DeviceTable.load("sg13_hv_pmos", "tt", TABLES)
    lift = (table.at("dc_vgs_v", 10.0, 1.0, vsb_v=0.8)
            - table.at("dc_vgs_v", 10.0, 1.0, vsb_v=0.0))
    print(f"\n|V_GS| lift PMOS tt L=1 gm/ID=10, V_SB 0 to 0.8 V: {lift:.4f} V")
    assert 0.2 < lift < 0.45


# ----------------------------------------------------------------------------
# Saturation voltage
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_vdss_meets_the_op_of_its_own_run(tmp_path, device):
    arrays = tables.read(device, "tt", TABLES)
    point = _point(arrays, 2.0, 1.0, 5.0)
    vgs = float(arrays["dc_vgs_v"][point[-1]])
    pin = f"@n.xm1.n{device}"
    body = ["op", f"let vdss = abs({pin}[vdss])", 'echo "vdss = $&vdss"']
    figures = spice.run(_deck(device, "tt", 2.0, vgs, 1.0, body), ["vdss"], tmp_path / "run")
    _report(f"vdss {device} tt L=2 V_GS={vgs:.2f}", arrays["dc_vdss_v"][point],
            figures["vdss"])
    assert arrays["dc_vdss_v"][point] == pytest.approx(figures["vdss"], rel=0.002)

    # Strong inversion at gm/ID 5 puts vdss well above 4 U_T and below V_GS
    assert 0.15 < figures["vdss"] < vgs


# ----------------------------------------------------------------------------
# Design surfaces between the swept V_SB and V_DS
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, density", [("sg13_hv_nmos", 4e-6), ("sg13_hv_pmos", 1.2e-6)])
def test_design_surface_between_swept_v_sb_and_v_ds_meets_a_lifted_device(tmp_path, device,
                                                                          density):
    from pownoise import design
    vsb, vds = 0.6, 0.85
    surface = design.Surface(tables.read(device, "tt", TABLES))
    vgs = float(surface.solve_vgs(density, 1.0, vds, vsb))
    values = surface.values(vgs, vds, vsb, 1.0)
    pin = f"@n.xm1.n{device}"
    body = ["op", f"let id = {-kit.device(device).polarity} * i(Vd)",
            f"let gm = {pin}[gm]", f"let gds = {pin}[gds]",
            'echo "id = $&id"', 'echo "gm = $&gm"', 'echo "gds = $&gds"']
    deck = _lifted_deck(device, "tt", 1.0, vgs, vds, vsb, body)
    figures = spice.run(deck, ["id", "gm", "gds"], tmp_path / "run")
    for name in ("id", "gm", "gds"):
        _report(f"{name} {device} tt L=1 V_SB={vsb} V_DS={vds} V_GS={vgs:.3f}",
                float(values[name]) * 10, figures[name])
    assert float(values["id"]) * 10 == pytest.approx(figures["id"], rel=0.03)
    assert float(values["gm"]) * 10 == pytest.approx(figures["gm"], rel=0.03)
    assert float(values["gds"]) * 10 == pytest.approx(figures["gds"], rel=0.15)
