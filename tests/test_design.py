# ----------------------------------------------------------------------------
# test_design.py   Sizes and predicted figures of design.py
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import replace

import numpy as np
import pytest

from pownoise import design, mismatch, passives, tables

FIRST_CUT = design.Point(400.0, 1.0, 50.0, 4.0, 5.9, 100e3, 1.5e-12, 10e-12)

pytestmark = pytest.mark.skipif(not tables.path("sg13_hv_pmos", "tt").is_file(),
                                reason="needs the tables of make tables")


@pytest.fixture(scope="module")
def surfaces():
    return design.Surfaces()


@pytest.fixture(scope="module")
def first_cut(surfaces):
    return design.derive(FIRST_CUT, surfaces)


@pytest.fixture(scope="module")
def balance(first_cut, surfaces):
    return design.operating_point(first_cut, "tt", surfaces)


@pytest.fixture(scope="module")
def typical(first_cut, surfaces):
    return design.predict(first_cut, "tt", surfaces)


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def test_first_cut_point_gives_the_drawn_sizes(first_cut):
    drawn = json.loads(open("design/tia.json").read())
    for key in design.SIZE_KEYS:
        assert first_cut[key] == drawn[key], key


def test_committed_first_cut_file_matches_its_point(first_cut):
    committed = design.read("design/first_cut.json")
    for key in design.SIZE_KEYS:
        assert committed[key] == first_cut[key], key
    assert committed["point"] == FIRST_CUT
    assert committed["made_by"].startswith("pownoise design --pair-w 400")


def test_pair_rounds_up_to_whole_units_of_four_fingers(surfaces):
    data = design.derive(replace(FIRST_CUT, pair_w_um=401.0), surfaces)
    assert data["pair"]["fingers"] == 44
    assert data["pair"]["w_um"] == pytest.approx(44 * 9.11, abs=0)


def test_bias_follows_the_tail_by_its_ratio(surfaces):
    data = design.derive(replace(FIRST_CUT, pair_i_ua=10.0), surfaces)
    assert data["tail"]["i_ua"] == 20.0
    assert data["bias_n"]["i_ua"] == pytest.approx(4.0, abs=1e-9)
    assert data["tail"]["fingers"] == 5 * data["bias_p"]["fingers"]
    assert data["tail"]["w_um"] == pytest.approx(5 * data["bias_p"]["w_um"], abs=1e-9)


@pytest.mark.parametrize("change, message", [
    (dict(pair_w_um=0.0), "pair_w_um = 0 is not positive"),
    (dict(pair_i_ua=-5.0), "pair_i_ua = -5 is not positive"),
    (dict(r_f_ohm=math.inf), "r_f_ohm = inf is not positive and finite"),
    (dict(c_dut_f=-1e-12), "c_dut_f = -1e-12 F is negative"),
    (dict(mirror_gm_id=math.nan), "mirror_gm_id is not a number"),
])
def test_bad_point_fails(surfaces, change, message):
    with pytest.raises(design.DesignError, match=message):
        design.derive(replace(FIRST_CUT, **change), surfaces)


def test_mirror_gm_id_beyond_the_table_fails(surfaces):
    with pytest.raises(design.DesignError, match="mirror gm/ID 60 1/V outside the table"):
        design.derive(replace(FIRST_CUT, mirror_gm_id=60.0), surfaces)


# ----------------------------------------------------------------------------
# Design files
# ----------------------------------------------------------------------------

def test_design_file_round_trip(first_cut, tmp_path):
    path = design.write(first_cut, tmp_path / "design.json")
    again = design.read(path)
    assert again["point"] == FIRST_CUT
    assert math.isinf(again["point"].r_dut_ohm)
    assert json.loads(path.read_text())["point"]["r_dut_ohm"] is None


@pytest.mark.parametrize("text, message", [
    (None, "can't be read"),
    ("{", "is not JSON"),
    ("[1]", "does not hold an object"),
    ('{"pair": {}}', "lacks mirror, cascode"),
])
def test_bad_design_file_fails(tmp_path, text, message):
    path = tmp_path / "design.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(design.DesignError, match=message):
        design.read(path)


@pytest.mark.parametrize("role, key, value, message", [
    ("tail", "device", "sg13_hv_nmos", "the tail is sg13_hv_nmos, not sg13_hv_pmos"),
    ("mirror", "w_um", 0, "mirror w_um is 0, not a positive number"),
    ("feedback_r", "segments", 0, "feedback_r is not rppd in whole segments"),
])
def test_wrong_part_fails(first_cut, tmp_path, role, key, value, message):
    data = json.loads(json.dumps({k: v for k, v in first_cut.items() if k != "point"}))
    data[role][key] = value
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    with pytest.raises(design.DesignError, match=message):
        design.read(path)


def test_unknown_corner_fails(first_cut, surfaces):
    with pytest.raises(design.DesignError, match="unknown corner nokit_tt"):
        design.predict(first_cut, "nokit_tt", surfaces)


def test_corners_are_the_locked_ones():
    import tomllib
    locked = tomllib.loads(open("signoff/tia.limits.toml").read())["corner"]
    assert [corner["name"] for corner in locked] == list(design.CORNERS)
    for corner in locked:
        ours = design.CORNERS[corner["name"]]
        assert (ours.mos, ours.res, ours.cap, ours.temp_c) == (
            corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
            corner["temp"])
        assert design.kit.corner(ours.mos)[1] == ours.temp_c


# ----------------------------------------------------------------------------
# Surfaces
# ----------------------------------------------------------------------------

def test_surface_without_a_body_axis_refuses_a_raised_source():
    arrays = tables.read("sg13_hv_nmos", "tt")
    flat = {key: (value[:1] if key.startswith("dc_") and key not in (
        "dc_l_um", "dc_vds_v", "dc_vgs_v") else value) for key, value in arrays.items()}
    surface = design.Surface(flat)
    surface.values(1.0, 1.0, 0.0, 1.0)
    with pytest.raises(design.DesignError, match="holds V_SB = 0 only"):
        surface.values(1.0, 1.0, 0.4, 1.0)


def test_solve_returns_nan_beyond_the_table(surfaces):
    pmos = surfaces("sg13_hv_pmos", "tt")
    assert np.isnan(pmos.solve_vgs(1.0, 1.0, 1.0, 0.0))
    assert 0.5 < pmos.solve_vgs(1e-6, 1.0, 1.0, 0.0) < 1.5


# ----------------------------------------------------------------------------
# Predictions against hand calculations
# ----------------------------------------------------------------------------

def test_supply_is_the_three_branches(balance):
    reference = (design.VDD_V - balance.vcas_v) / balance.r_b_ohm
    assert balance.i_ref_a == pytest.approx(reference, rel=1e-6)
    assert balance.r_b_ohm == pytest.approx(
        8 * passives.rppd_ohm(1.0, 43.6, "typ", 27.0), rel=1e-9)
    assert balance.i_tail_a == pytest.approx(5 * balance.i_bias_a, rel=0.05)
    assert balance.supply_a == pytest.approx(
        balance.i_ref_a + balance.i_bias_a + balance.i_tail_a, rel=1e-12)


def test_loop_gain_at_10_hz_is_gm_times_output_resistance(balance):
    m1, mc1, ml1 = (balance.devices[name] for name in ("M1", "MC1", "ML1"))
    cascode = (1 + (mc1.gm_s + mc1.gmb_s) / ml1.gds_s) / mc1.gds_s + 1 / ml1.gds_s
    hand = m1.gm_s / (m1.gds_s + 1 / cascode)
    gain = np.real(design.loop_gain(balance, design.TEST_HZ, 10e-12)[0])
    assert gain == pytest.approx(hand, rel=0.01)


def test_transimpedance_is_r_f_less_one_over_gm(balance):
    zt = abs(design.transimpedance(balance, design.ZT_HZ, 10e-12)[0])
    hand = balance.r_f_ohm - 1 / balance.devices["M1"].gm_s
    assert zt == pytest.approx(hand, rel=0.002)


def test_bandwidth_is_near_the_feedback_pole(typical):
    assert typical.f3db_khz == pytest.approx(typical.pole_khz, rel=0.05)


def test_systematic_offset_is_the_drain_difference_over_gain(balance, typical):
    m1, m2 = balance.devices["M1"], balance.devices["M2"]
    hand = -(m2.vds_v - m1.vds_v) * m2.gds_s / m1.gm_s
    assert typical.offset_mv < 0
    assert typical.offset_mv / 1e3 == pytest.approx(hand, rel=0.15)


def test_mismatch_sigma_holds_the_kit_terms(first_cut, balance, surfaces):
    m1, ml1 = balance.devices["M1"], balance.devices["ML1"]
    area = 2 * (mismatch.vt_sigma_v("sg13_hv_pmos", 400, 1) ** 2
                + (ml1.gm_s / m1.gm_s * mismatch.vt_sigma_v("sg13_hv_nmos", 40, 4)) ** 2
                + (mismatch.beta_sigma("sg13_hv_pmos", 400, 1) ** 2
                   + mismatch.beta_sigma("sg13_hv_nmos", 40, 4) ** 2) / m1.gm_id ** 2)
    sigma = design.offset_sigma(first_cut, balance, surfaces)
    assert math.sqrt(area) < sigma < 1.05 * math.sqrt(area)


def test_first_cut_keeps_its_headroom_and_swing(typical):
    assert typical.headroom_v > design.HEADROOM_V
    assert typical.swing_high_v > design.VREF_V + design.SWING_VPP / 2
    assert typical.swing_low_v < design.VREF_V - design.SWING_VPP / 2
    assert typical.swing_low_v < typical.floor_v
    assert typical.swing_high_v < typical.ceiling_v
    assert typical.cascode_room_v > 0


def test_sensor_resistance_takes_the_loop_gain_below_one(balance):
    gain = np.real(design.loop_gain(balance, design.TEST_HZ, 10e-12, 1e3)[0])
    hand = balance.devices["M1"].gm_s * 1e3
    assert gain < 1
    assert gain == pytest.approx(hand, rel=0.15)


def test_short_pair_with_a_weak_mirror_has_millivolts_of_offset(surfaces):
    point = design.Point(2000.0, 0.42, 105.0, 2.0, 20.0)
    prediction = design.predict(design.derive(point, surfaces), "tt", surfaces)
    assert -13.0 < prediction.offset_mv < -6.0


def test_strongly_inverted_pair_at_fs_breaks_the_headroom_rule(surfaces):
    data = design.derive(design.Point(40.0, 2.0, 100.0, 4.0, 5.9), surfaces)
    prediction = design.predict(data, "fs", surfaces)
    assert prediction.headroom_v < design.HEADROOM_V
    assert "tail headroom" in prediction.broken()


def test_first_cut_breaks_no_rule_at_any_corner(first_cut, surfaces):
    for corner in ("ss_low_hot", "ff_high_cold"):
        prediction = design.predict(first_cut, corner, surfaces)
        assert prediction.broken() == []
        assert prediction.headroom_v > design.HEADROOM_V + 0.1


def test_pair_that_leaves_the_tail_no_room_fails_naming_it(surfaces):
    data = design.derive(design.Point(20.0, 4.0, 60.0, 4.0, 5.9), surfaces)
    with pytest.raises(design.DesignError, match="MT at fs: V_SD = .* as the pair's V_SG"):
        design.operating_point(data, "fs", surfaces)


@pytest.mark.parametrize("pair_l, mirror_l", [(0.4, 4.0), (1.0, 0.45), (1.0, 8.0)])
def test_lengths_at_the_ends_of_the_tables_are_predicted(surfaces, pair_l, mirror_l):
    data = design.derive(design.Point(400.0, pair_l, 50.0, mirror_l, 5.9), surfaces)
    prediction = design.predict(data, "tt", surfaces)
    assert 0 < prediction.sigma3_mv < 20
    assert prediction.broken() == []


@pytest.mark.parametrize("change, message", [
    (dict(mirror_l_um=9.0), "mirror: L = 9 um outside the tables' 0.45 to 8 um"),
    (dict(pair_l_um=9.0), "pair: L = 9 um outside the tables' 0.4 to 8 um"),
    (dict(pair_l_um=0.35), "pair: sg13_hv_pmos: length 0.35 um outside 0.4 to 10.0 um"),
    (dict(pair_w_um=0.2), "pair: sg13_hv_pmos: finger width"),
])
def test_size_outside_the_kit_or_tables_fails(surfaces, change, message):
    with pytest.raises(design.DesignError, match=message):
        design.derive(replace(FIRST_CUT, **change), surfaces)


def test_small_bias_keeps_the_reference_two_um_wide(surfaces):
    data = design.derive(replace(FIRST_CUT, pair_i_ua=5.0), surfaces)
    assert data["bias_n"]["w_um"] == 2.0
    assert data["bias_n"]["i_ua"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("ohm, segments, length", [
    (101.43e3, 9, 43.6),
    (90.0e3, 8, 43.6),
    (95.0e3, 9, None),
    (18.0e3, 2, None),
])
def test_resistor_rule(surfaces, ohm, segments, length):
    sizing = design.corner("tt")
    segment = passives.rppd_ohm(1.0, 43.6, "typ", 27.0)
    part = design._resistor(design.RULES, ohm, segment, sizing)
    assert part["segments"] == segments
    if length is not None:
        assert part["l_um"] == length
    else:
        assert part["l_um"] < 43.6
        realised = segments * passives.rppd_ohm(1.0, part["l_um"], "typ", 27.0)
        assert realised == pytest.approx(ohm, rel=0.001)


def test_sensor_resistance_scales_the_output_offset(first_cut, surfaces, typical):
    prediction = design.predict(first_cut, "tt", surfaces, r_dut_ohm=100e3)
    assert prediction.offset_mv == pytest.approx(2 * typical.offset_mv, rel=0.05)


def test_sensor_resistance_of_one_kilohm_has_no_crossover(first_cut, surfaces):
    prediction = design.predict(first_cut, "tt", surfaces, r_dut_ohm=1e3)
    assert prediction.loop_gain_10hz < 1
    assert math.isnan(prediction.crossover_mhz)
    assert "no crossover" in prediction.broken()
    assert "none" in design.prediction_table([prediction])
