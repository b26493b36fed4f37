# ----------------------------------------------------------------------------
# test_characterize.py   Tests of the single-device sweeps
# ----------------------------------------------------------------------------
import dataclasses
import stat

import numpy as np
import pytest

from pownoise import characterize, kit, spice
from tests.cases import table_cases as cases

PLAN = characterize.Plan()

# The kit's shortest sg13_hv_pmos alone, at two V_SB
SMALL = characterize.Plan(devices=("sg13_hv_pmos",), corners=("tt",), lengths_um=(),
                          vsb_v=(0.0, 0.8), min_vsb_points=2)


# ----------------------------------------------------------------------------
# Plan and its limits
# ----------------------------------------------------------------------------

def test_default_plan_counts():
    assert PLAN.vgs_points() == 331
    assert PLAN.freq_points() == 71
    assert PLAN.freq_hz()[[0, -1]] == pytest.approx([1.0, 10e6])
    assert len(PLAN.gm_id_targets) == 17
    assert PLAN.gm_id_targets[0] == 2.5 and PLAN.gm_id_targets[-1] == 35.0
    assert list(PLAN.gm_id_targets) == sorted(PLAN.gm_id_targets)
    assert PLAN.vsb("sg13_hv_pmos") == (0.0, 0.4, 0.8, 1.2)
    assert PLAN.vsb("sg13_hv_nmos") == (0.0, 0.4, 0.8, 1.2)
    assert PLAN.lengths("sg13_hv_nmos")[0] == 0.45
    assert PLAN.lengths("sg13_hv_pmos")[0] == 0.40
    assert PLAN.lengths("sg13_hv_nmos")[-1] == 8.0
    assert 2.0 in PLAN.lengths("sg13_hv_nmos") and 2.0 in PLAN.lengths("sg13_hv_pmos")
    assert len(PLAN.vds_v) == 12
    assert PLAN.runs() == 800
    PLAN.check()


@pytest.mark.parametrize("change, message", [
    (dict(max_sweep_points=331 * 12 - 1), "DC sweep of 3972 points .* passes the limit of 3971"),
    (dict(max_noise_points=17 * 71 - 1), "noise run of 1207 points .* passes the limit of 1206"),
    (dict(max_runs=799), "800 ngspice runs pass the limit of 799 runs"),
    (dict(min_vsb_points=5), "4 V_SB values, fewer than 5"),
    (dict(vsb_v=(0.0, 0.4, 0.8)), "3 V_SB values, fewer than 4"),
])
def test_limit_just_past_fails(change, message):
    with pytest.raises(characterize.CharacterizeError, match=message):
        dataclasses.replace(PLAN, **change).check()


@pytest.mark.parametrize("change", [
    dict(max_sweep_points=331 * 12), dict(max_noise_points=17 * 71), dict(max_runs=800),
    dict(vsb_v=(0.0, 0.4, 0.8), min_vsb_points=3), dict(vsb_v=(0.0, 1.1, 2.2, 3.3))])
def test_limit_just_met_passes(change):
    dataclasses.replace(PLAN, **change).check()


def test_finer_step_passes_the_sweep_limit():
    with pytest.raises(characterize.CharacterizeError, match="DC sweep of 7932 points"):
        dataclasses.replace(PLAN, vgs_step_v=0.005).check()


@pytest.mark.parametrize("change, message", [
    (dict(noise_vds_v=1.2), "noise V_DS 1.2 V is not among"),
    (dict(vds_v=(0.1, 1.0, 3.31)), "V_DS values must lie in"),
    (dict(vgs_stop_v=3.31), "V_GS sweep ends above 3.3 V"),
    (dict(gm_id_targets=(5.0, 10.0, 15.0)), "3 gm/ID targets, fewer than 4"),
    (dict(vsb_v=(0.1, 0.4, 0.8, 1.2)), "V_SB values must start at 0 V and rise"),
    (dict(vsb_v=(0.0, 0.8, 0.4, 1.2)), "V_SB values must start at 0 V and rise"),
    (dict(vsb_v=(0.0, 0.4, 0.4, 1.2)), "V_SB values must start at 0 V and rise"),
    (dict(vsb_v=()), "V_SB values must start at 0 V and rise"),
    (dict(vsb_v=(0.0, 1.1, 2.2, 3.31)), r"V_SB values must lie in \[0, 3.3\] V"),
])
def test_plan_out_of_range_fails(change, message):
    with pytest.raises(characterize.CharacterizeError, match=message):
        dataclasses.replace(PLAN, **change).check()


@pytest.mark.parametrize("change, message", [
    (dict(kit_name="nokit"), "kit nokit is not supported"),
    (dict(corners=("tt", "mos_ff")), "unknown MOS corner mos_ff"),
    (dict(devices=("sg13_lv_nmos",)), "unknown device sg13_lv_nmos"),
    (dict(vsb_devices=("sg13_hv_pmos", "sg13_lv_pmos")), "unknown device sg13_lv_pmos"),
    (dict(w_um=10.01), "finger width 10.01 um outside"),
    (dict(lengths_um=(1.0, 10.01)), "length 10.01 um outside"),
])
def test_plan_outside_the_kit_fails(change, message):
    with pytest.raises(kit.KitError, match=message):
        dataclasses.replace(PLAN, **change).check()


# ----------------------------------------------------------------------------
# Bias points
# ----------------------------------------------------------------------------

def test_bias_points_meet_their_targets():
    vgs = PLAN.vgs_v()
    id_a, gm_s = cases.sweep(vgs, 1.0, 10.0, 27.0, 1.0)
    reached, missed = characterize.bias_points(vgs, id_a, gm_s, (5.0, 15.0, 25.0, 40.0))
    assert missed == [40.0]
    ratio = np.interp(reached, vgs, gm_s / id_a)
    assert ratio == pytest.approx([5.0, 15.0, 25.0], abs=0.05)
    assert reached == sorted(reached, reverse=True)


def test_wobble_below_the_falling_branch_is_left_out():
    vgs = np.linspace(0, 1, 11)
    ratio = np.array([20, 27, 26.5, 27.2, 26, 24, 20, 15, 10, 6, 4.0])
    id_a = np.logspace(-10, -4, 11)
    reached, missed = characterize.bias_points(vgs, id_a, ratio * id_a, (5.0, 25.0, 27.5))
    assert missed == [27.5]
    assert reached == pytest.approx([0.95, 0.45])


def test_sweep_that_rises_at_its_top_fails():
    vgs = np.linspace(0, 1, 5)
    id_a = np.logspace(-8, -4, 5)
    with pytest.raises(characterize.CharacterizeError, match="does not fall"):
        characterize.bias_points(vgs, id_a, id_a * np.array([25, 20, 10, 5, 6.0]), (5.0,))


def test_sweep_without_current_fails():
    vgs = np.linspace(0, 1, 5)
    with pytest.raises(characterize.CharacterizeError, match="no positive drain current"):
        characterize.bias_points(vgs, np.zeros(5), np.zeros(5), (5.0,))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_pmos_deck_drives_negative_voltages_and_lifts_its_bulk():
    deck = characterize.dc_deck("sg13_hv_pmos", "ss", 0.8, 2.0, PLAN)
    assert kit.model_line("ss") in deck
    assert ".temp 85.0" in deck
    assert "alter Vd dc = -0.1" in deck and "alter Vd dc = -3.3" in deck
    assert "dc Vg 0 -3.3 -0.01" in deck
    assert "let id = 1 * i(Vd)" in deck
    assert "\nVb b 0 dc 0.8\n" in deck
    assert "XM1 d g 0 b sg13_hv_pmos w=10.0u l=2.0u ng=1 m=1" in deck


@pytest.mark.parametrize("vsb, line", [(0.0, "Vb b 0 dc 0"), (0.4, "Vb b 0 dc -0.4")])
def test_nmos_deck_holds_its_bulk_v_sb_below_the_source(vsb, line):
    deck = characterize.dc_deck("sg13_hv_nmos", "tt", vsb, 1.0, PLAN)
    assert f"\n{line}\n" in deck
    assert "XM1 d g 0 b sg13_hv_nmos" in deck


def test_nmos_noise_deck_has_one_op_and_noise_per_point():
    deck = characterize.noise_deck("sg13_hv_nmos", "ff", 0.0, 1.0, [1.1, 0.8, 0.6], PLAN)
    assert ".temp -40.0" in deck
    assert "\nVb b 0 dc 0\n" in deck
    assert deck.count("\nop\n") == 3
    assert deck.count("noise v(out) Vg dec 10 1 1e+07") == 3
    assert "alter Vg dc = 0.800000" in deck
    assert "let id_2 = -1 * i(Vd)" in deck
    for name in ("sid", "sig", "cigid"):
        assert f"let {name}_1 = @n.xm1.nsg13_hv_nmos[{name}]" in deck
        assert f'echo "{name}_1 = ${name}_1"'.replace("$", "$&") in deck


def test_dc_deck_writes_gmb_beside_gm():
    deck = characterize.dc_deck("sg13_hv_nmos", "tt", 0.0, 1.0, PLAN)
    assert "let gmb = @n.xm1.nsg13_hv_nmos[gmb]" in deck
    assert deck.count("wrdata dc_") == len(PLAN.vds_v)
    assert "wrdata dc_00.dat id gm gmb gds cgg cgs cgd" in deck


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_small_run_gives_consistent_arrays(tmp_path):
    assert SMALL.runs() == 4
    results, notes = characterize.characterize(SMALL, tmp_path, workers=2)
    raw = results[("sg13_hv_pmos", "tt")]
    assert list(raw["vsb_v"]) == [0.0, 0.8]
    assert list(raw["l_um"]) == [0.4]
    for name in characterize.DC_COLUMNS:
        assert raw[name].shape == (2, 1, 12, 331), name
    assert raw["cgb_overlap_f"].shape == (2, 1)
    assert (raw["cgd"] > 0).all()
    assert (raw["cgg"] > raw["cgs"]).all() and (raw["cgg"] > raw["cgd"]).all()
    assert (raw["cgb_overlap_f"] >= 0).all()
    assert ((raw["vdss"] > 0) & (raw["vdss"] < 3.3)).all()

    # Noise points at every target up to the weak-inversion plateau, which
    # lies between 25 and 27.5 1/V at V_SB = 0 and between 27.5 and 30 1/V
    # at 0.8 V; the targets beyond are noted
    noise = raw["noise"]
    targets = np.array(PLAN.gm_id_targets)
    low, high = targets[targets <= 25.0], targets[targets <= 27.5]
    assert (len(low), len(high)) == (13, 14)
    assert notes == [
        "sg13_hv_pmos tt: gm/ID 27.5, 30, 32.5, 35 1/V out of reach at L = 0.4 um",
        "sg13_hv_pmos tt V_SB = 0.8 V: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.4 um"]
    assert len(noise["l_um"]) == len(low) + len(high)
    assert noise["svg_v2_hz"].shape == (len(low) + len(high), 71)
    assert list(noise["vsb_v"]) == [0.0] * len(low) + [0.8] * len(high)
    ratio = noise["gm_s"] / noise["id_a"]
    assert ratio == pytest.approx([*low, *high], abs=0.1)
    assert (raw["gmb"][:, :, PLAN.vds_v.index(1.0), -1] > 0).all()
    assert ((noise["cigid"] > 0) & (noise["cigid"] < 1)).all()
    assert (noise["sid_a2_hz"] > 0).all() and (noise["sig_a2_hz"] > 0).all()
    assert (noise["svg_v2_hz"][:, 0] > noise["svg_v2_hz"][:, -1]).all()

    # The reverse-biased bulk raises |V_GS| at every gm/ID both V_SB reach
    lifted = noise["vgs_v"][len(low):2 * len(low)]
    assert (lifted > noise["vgs_v"][:len(low)] + 0.1).all()


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        characterize.characterize(SMALL, tmp_path, ngspice=str(tmp_path / "none"))


def _fake_ngspice(tmp_path, script):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    return str(fake)


def test_failed_deck_fails(tmp_path):
    fake = _fake_ngspice(tmp_path, "echo 'Error: unknown subckt: sg13_hv_pmos'\n")
    with pytest.raises(spice.SpiceError, match="sg13_hv_pmos tt L=0.4 dc: ngspice reported"):
        characterize.characterize(SMALL, tmp_path / "work", ngspice=fake)


def test_deck_that_writes_no_sweep_fails_despite_an_old_file(tmp_path):
    folder = tmp_path / "work" / "sg13_hv_pmos" / "tt" / "vsb0" / "dc_l0.4"
    folder.mkdir(parents=True)
    (folder / "dc_00.dat").write_text("v-sweep id\n0 1\n")
    fake = _fake_ngspice(tmp_path, "echo 'cgg_op = 1e-15'\necho 'cgg_ac = 1e-15'\n")
    with pytest.raises(spice.SpiceError, match="data file missing: .*dc_00.dat"):
        characterize.characterize(SMALL, tmp_path / "work", ngspice=fake)


def test_nokit_fails_before_any_run(tmp_path):
    plan = dataclasses.replace(SMALL, kit_name="nokit")
    with pytest.raises(kit.KitError, match="kit nokit is not supported"):
        characterize.characterize(plan, tmp_path)
    assert not (tmp_path / "sg13_hv_pmos").exists()
