# ----------------------------------------------------------------------------
# test_tables.py   Tests of the device tables on a synthetic device
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from pownoise import kit, tables
from tests.cases import table_cases as cases

DEVICE = "sg13_hv_nmos"
BODY_DEVICE = "sg13_hv_pmos"


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    cases.write_table(folder)
    cases.write_table(folder, device=BODY_DEVICE)
    return folder


@pytest.fixture(scope="module")
def table(folder):
    return tables.DeviceTable.load(DEVICE, "tt", folder)


@pytest.fixture(scope="module")
def body_table(folder):
    return tables.DeviceTable.load(BODY_DEVICE, "tt", folder)


# ----------------------------------------------------------------------------
# Derived columns
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", [DEVICE, BODY_DEVICE])
def test_ekv_fit_finds_n_and_the_specific_current(folder, device):
    arrays = tables.read(device, "tt", folder)
    slabs = len(arrays["dc_vsb_v"])
    assert arrays["ekv_n"] == pytest.approx(np.full((slabs, 4), cases.N), rel=1e-6)
    per_length = cases.ISPEC_SQ * arrays["w_um"] / arrays["dc_l_um"] * (1 + 0.02 * 1.0)
    assert arrays["ekv_ispec_a"] == pytest.approx(np.tile(per_length, (slabs, 1)), rel=1e-6)
    assert arrays["ekv_fit_error"].max() < 1e-6


def test_inversion_coefficient_meets_equation_5_17(table):
    ut = tables.thermal_voltage(27.0)
    for gm_id in (5.0, 12.0, 25.0):
        ic = table.at("dc_ic", gm_id, 2.0)
        assert tables.ekv_gm_id(ic, cases.N, ut) == pytest.approx(gm_id, rel=1e-3)


def test_gamma_comes_back_from_the_white_part(table):
    arrays = table.arrays
    assert arrays["noise_gamma"] == pytest.approx(cases.GAMMA, rel=1e-6)
    kt4 = 4 * tables.BOLTZMANN * 300.15
    assert arrays["noise_white_v2_hz"] == pytest.approx(
        kt4 * cases.GAMMA / arrays["noise_gm_s"], rel=1e-6, abs=0)
    assert table.gamma(11.0, 1.3) == pytest.approx(cases.GAMMA, rel=1e-6)


def test_induced_gate_noise_comes_back_as_c_ig(table):
    arrays = table.arrays
    assert arrays["noise_cigid"] == pytest.approx(np.full(len(arrays["noise_l_um"]),
                                                          cases.CIGID))
    expected = cases.C_IG_F_UM2 * arrays["w_um"] * arrays["noise_l_um"]
    assert arrays["noise_c_ig_f"] == pytest.approx(expected, rel=1e-9, abs=0)
    assert table.noise_at("noise_c_ig_f", 11.0, 2.0) == pytest.approx(
        cases.C_IG_F_UM2 * 10.0 * 2.0, rel=1e-9, abs=0)


def test_uncorrelated_gate_noise_gives_no_c_ig():
    results = cases.raw()
    results["noise"]["cigid"] = np.zeros_like(results["noise"]["cigid"])
    arrays = tables.build(results, "sg13_hv_nmos", "tt", cases.PLAN, "table_cases")
    assert np.all(arrays["noise_c_ig_f"] == 0)
    assert np.isfinite(arrays["noise_c_ig_f"]).all()


def test_gmb_is_kept_beside_gm(table):
    arrays = table.arrays
    assert arrays["dc_gmb_s"] == pytest.approx((cases.N - 1) * arrays["dc_gm_s"], rel=1e-6, abs=0)
    assert table.at("dc_gmb_s", 12.0, 2.0) == pytest.approx(
        (cases.N - 1) * table.at("dc_gm_s", 12.0, 2.0), rel=1e-9)


def test_per_unit_columns(table):
    arrays = table.arrays
    w, lengths = arrays["w_um"], arrays["dc_l_um"][None, :, None, None]
    assert arrays["dc_id_w_a_um"] == pytest.approx(arrays["dc_id_a"] / w, rel=1e-6, abs=0)
    assert arrays["dc_cgg_area_f_um2"] == pytest.approx(
        arrays["dc_cgg_f"] / (w * lengths), rel=1e-6, abs=0)
    assert arrays["dc_ft_hz"] == pytest.approx(
        arrays["dc_gm_s"] / (2 * np.pi * arrays["dc_cgg_f"]))


def test_gate_bulk_overlap_is_added_to_c_gg(table):
    arrays = table.arrays
    raw = cases.raw()
    assert arrays["dc_cgg_f"] - raw["cgg"] == pytest.approx(
        np.full(raw["cgg"].shape, cases.OVERLAP_F * arrays["w_um"]), rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def test_current_per_width_scales_as_one_over_length(table):
    short, long_ = table.at("dc_id_w_a_um", 10.0, 1.0), table.at("dc_id_w_a_um", 10.0, 4.0)
    assert short / long_ == pytest.approx(4.0, rel=1e-3)
    middle = table.at("dc_id_w_a_um", 10.0, 2.0 ** 0.5)
    assert short / middle == pytest.approx(2.0 ** 0.5, rel=1e-3)


def test_v_ds_defaults_to_the_noise_runs(table):
    assert table.at("dc_id_w_a_um", 10.0, 1.0) == table.at("dc_id_w_a_um", 10.0, 1.0, 1.0)
    low = table.at("dc_id_w_a_um", 10.0, 1.0, 0.5)
    assert table.at("dc_id_w_a_um", 10.0, 1.0) / low == pytest.approx(1.02 / 1.01, rel=1e-3)


@pytest.mark.parametrize("l_um, good", [
    (0.45, True), (0.4499, False), (4.0, True), (4.0001, False)])
def test_length_range(table, l_um, good):
    if good:
        table.at("dc_id_w_a_um", 10.0, l_um)
    else:
        with pytest.raises(tables.TableError, match="outside the table"):
            table.at("dc_id_w_a_um", 10.0, l_um)


@pytest.mark.parametrize("vds, good", [(0.5, True), (0.4999, False), (1.0, True),
                                       (1.0001, False)])
def test_v_ds_range(table, vds, good):
    if good:
        table.at("dc_gm_s", 10.0, 1.0, vds)
    else:
        with pytest.raises(tables.TableError, match="V_DS"):
            table.at("dc_gm_s", 10.0, 1.0, vds)


def test_gm_id_past_the_weak_inversion_top_is_out_of_reach(table):
    top = 1 / (cases.N * tables.thermal_voltage(27.0))
    table.at("dc_id_w_a_um", top - 0.5, 1.0)
    with pytest.raises(tables.TableError, match="out of reach"):
        table.at("dc_id_w_a_um", top + 0.5, 1.0)


# The synthetic device's noise points run from the lowest target, 2.5 1/V,
# to 27.5 1/V, the last target below its weak-inversion top of 27.6 1/V
@pytest.mark.parametrize("gm_id, good", [(2.4, False), (2.6, True), (27.3, True),
                                         (28.0, False)])
def test_gamma_outside_the_noise_points_fails(table, gm_id, good):
    if good:
        assert table.gamma(gm_id, 1.0) == pytest.approx(cases.GAMMA, rel=1e-6)
        return
    with pytest.raises(tables.TableError, match="no .noise point"):
        table.gamma(gm_id, 1.0)


@pytest.mark.parametrize("vds, good", [(1.0, True), (1.0001, False), (0.5, True)])
def test_grid_is_the_column_at_a_swept_v_ds(table, vds, good):
    if not good:
        with pytest.raises(tables.TableError, match="not one of the swept"):
            table.grid("dc_id_w_a_um", vds)
        return
    values, logarithmic = table.grid("dc_id_w_a_um", vds)
    assert logarithmic
    node = int(np.flatnonzero(np.isclose(tables.GM_ID_GRID, 10.0))[0])
    row = int(np.flatnonzero(np.isclose(table.lengths, 2.0))[0])
    assert np.exp(values[row, node]) == pytest.approx(
        table.at("dc_id_w_a_um", 10.0, 2.0, vds), rel=1e-12)


def test_gamma_grid_meets_gamma_between_noise_points(table):
    lengths, grid = table.gamma_grid()
    row = int(np.flatnonzero(np.isclose(lengths, 2.0))[0])
    node = int(np.flatnonzero(np.isclose(tables.GM_ID_GRID, 12.3))[0])
    assert grid[row, node] == pytest.approx(table.gamma(12.3, 2.0), rel=1e-12)
    assert np.isnan(grid[row, 0])


def test_unknown_column_fails(table):
    with pytest.raises(tables.TableError, match="no DC column dc_vth"):
        table.at("dc_vth", 10.0, 1.0)


def test_unknown_noise_key_fails(table):
    with pytest.raises(tables.TableError, match="no noise key noise_sfl"):
        table.noise_at("noise_sfl", 10.0, 1.0)
    with pytest.raises(tables.TableError, match="no .noise point"):
        table.noise_at("noise_cigid", 28.0, 1.0)


# ----------------------------------------------------------------------------
# Interpolation in V_SB
# ----------------------------------------------------------------------------

def test_body_effect_lifts_v_gs_at_fixed_gm_id(body_table):
    assert list(body_table.vsb) == [0.0, 0.4, 0.8, 1.2]
    for vsb in (0.4, 0.8, 1.2):
        lift = (body_table.at("dc_vgs_v", 10.0, 2.0, vsb_v=vsb)
                - body_table.at("dc_vgs_v", 10.0, 2.0))
        assert lift == pytest.approx(cases.threshold(vsb) - cases.VT, abs=1e-4)


def test_v_sb_between_two_swept_values_is_their_linear_blend(body_table):
    low, high = (body_table.at("dc_vgs_v", 10.0, 2.0, vsb_v=vsb) for vsb in (0.4, 0.8))
    between = body_table.at("dc_vgs_v", 10.0, 2.0, vsb_v=0.5)
    assert between == pytest.approx(0.75 * low + 0.25 * high, rel=1e-12)
    assert low < between < high

    # Logarithmic columns blend in the log of the value
    low, high = (body_table.at("dc_gmb_s", 10.0, 2.0, vsb_v=vsb) for vsb in (0.4, 0.8))
    between = body_table.at("dc_gmb_s", 10.0, 2.0, vsb_v=0.5)
    assert between == pytest.approx(low ** 0.75 * high ** 0.25, rel=1e-12)
    assert high < between < low


def test_noise_points_blend_in_v_sb_the_same_way(body_table):
    low, high = (body_table.noise_at("noise_vgs_v", 10.0, 2.0, vsb) for vsb in (0.4, 0.8))
    between = body_table.noise_at("noise_vgs_v", 10.0, 2.0, 0.5)
    assert between == pytest.approx(0.75 * low + 0.25 * high, rel=1e-12)
    assert low < between < high
    assert body_table.gamma(10.0, 2.0, 0.5) == pytest.approx(cases.GAMMA, rel=1e-6)


@pytest.mark.parametrize("vsb, good", [(0.0, True), (-0.001, False), (1.2, True),
                                       (1.201, False)])
def test_v_sb_range(body_table, vsb, good):
    if good:
        body_table.at("dc_gm_s", 10.0, 1.0, vsb_v=vsb)
        body_table.noise_at("noise_gamma", 10.0, 1.0, vsb)
        return
    message = f"V_SB = {vsb} V outside the table's 0 to 1.2 V"
    with pytest.raises(tables.TableError, match=message):
        body_table.at("dc_gm_s", 10.0, 1.0, vsb_v=vsb)
    with pytest.raises(tables.TableError, match=message):
        body_table.noise_at("noise_gamma", 10.0, 1.0, vsb)


def test_table_without_the_axis_refuses_a_v_sb(table):
    assert list(table.vsb) == [0.0]
    with pytest.raises(tables.TableError, match="V_SB = 0.4 V outside the table's 0 to 0 V"):
        table.at("dc_gm_s", 10.0, 1.0, vsb_v=0.4)
    with pytest.raises(tables.TableError, match="V_SB = 0.4 V outside"):
        table.gamma(10.0, 1.0, 0.4)


def test_grid_wants_a_swept_v_sb(body_table):
    values, _ = body_table.grid("dc_vgs_v", vsb_v=0.8)
    node = int(np.flatnonzero(np.isclose(tables.GM_ID_GRID, 10.0))[0])
    row = int(np.flatnonzero(np.isclose(body_table.lengths, 2.0))[0])
    assert values[row, node] == pytest.approx(
        body_table.at("dc_vgs_v", 10.0, 2.0, vsb_v=0.8), rel=1e-12)
    with pytest.raises(tables.TableError, match="V_SB = 0.6 V is not one of the swept"):
        body_table.grid("dc_vgs_v", vsb_v=0.6)
    with pytest.raises(tables.TableError, match="V_SB = 0.6 V is not one of the swept"):
        body_table.noise_grid("noise_gamma", vsb_v=0.6)


def test_all_corners_pass_v_sb_on(folder, body_table):
    one = tables.Tables(BODY_DEVICE, ("tt",), folder)
    expected = body_table.at("dc_vgs_v", 10.0, 2.0, vsb_v=0.8)
    assert one.at("dc_vgs_v", "tt", 10.0, 2.0, vsb_v=0.8) == expected
    assert one.extreme("dc_vgs_v", 10.0, 2.0, vsb_v=0.8) == ("tt", expected)


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def two_corners(tmp_path_factory):
    folder = tmp_path_factory.mktemp("corners")
    cases.write_table(folder, "sf", scale=0.8)
    cases.write_table(folder, "fs", scale=1.3)
    return folder


@pytest.mark.parametrize("order", [("sf", "fs"), ("fs", "sf")])
def test_extreme_corner_in_either_order(two_corners, order):
    both = tables.Tables(DEVICE, order, two_corners)
    corner, value = both.extreme("dc_id_w_a_um", 10.0, 1.0, highest=True)
    assert corner == "fs"
    assert value == pytest.approx(both.at("dc_id_w_a_um", "fs", 10.0, 1.0))
    corner, _ = both.extreme("dc_id_w_a_um", 10.0, 1.0, highest=False)
    assert corner == "sf"


def test_tie_goes_to_the_first_corner(tmp_path):
    cases.write_table(tmp_path, "sf")
    cases.write_table(tmp_path, "fs")
    for order in (("sf", "fs"), ("fs", "sf")):
        both = tables.Tables(DEVICE, order, tmp_path)
        assert both.extreme("dc_id_w_a_um", 10.0, 1.0)[0] == order[0]


def test_corner_not_loaded_fails(two_corners):
    with pytest.raises(tables.TableError, match="corner tt not loaded"):
        tables.Tables(DEVICE, ("sf",), two_corners).at("dc_gm_s", "tt", 10.0, 1.0)


# ----------------------------------------------------------------------------
# Noise reader
# ----------------------------------------------------------------------------

def test_noise_reader_gives_the_agreed_keys(folder):
    noise = tables.read_noise(DEVICE, "tt", folder)
    assert set(noise) == {"noise_vsb_v", "noise_l_um", "noise_w_um", "noise_vgs_v",
                          "noise_vds_v", "noise_id_a", "noise_gm_s", "noise_freq_hz",
                          "noise_svg_v2_hz", "noise_white_v2_hz", "noise_gamma"}
    count, freqs = len(noise["noise_l_um"]), len(noise["noise_freq_hz"])
    assert noise["noise_svg_v2_hz"].shape == (count, freqs)
    assert freqs == 71
    assert noise["noise_freq_hz"][[0, -1]] == pytest.approx([1.0, 10e6])
    assert set(noise["noise_l_um"]) == {0.45, 1.0, 2.0, 4.0}
    assert (noise["noise_w_um"] == 10.0).all() and (noise["noise_vds_v"] == 1.0).all()
    assert (noise["noise_vsb_v"] == 0.0).all()


# ----------------------------------------------------------------------------
# Files that must fail
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing; `make tables` builds it"):
        tables.read(DEVICE, "tt", tmp_path)


def test_garbled_table_fails(tmp_path):
    tables.path(DEVICE, "tt", tmp_path).write_bytes(b"not a table\n" * 100)
    with pytest.raises(tables.TableError, match="not a readable .npz"):
        tables.read(DEVICE, "tt", tmp_path)


@pytest.mark.parametrize("share", [0.5, 0.99])
def test_truncated_table_fails(folder, tmp_path, share):
    whole = tables.path(DEVICE, "tt", folder).read_bytes()
    tables.path(DEVICE, "tt", tmp_path).write_bytes(whole[:int(len(whole) * share)])
    with pytest.raises(tables.TableError, match="table .* (not a readable|damaged)"):
        tables.read(DEVICE, "tt", tmp_path)


def _rewrite(folder, tmp_path, change, device=DEVICE):
    arrays = dict(np.load(tables.path(device, "tt", folder)))
    change(arrays)
    np.savez(tables.path(device, "tt", tmp_path), **arrays)


def test_table_without_a_key_fails(folder, tmp_path):
    _rewrite(folder, tmp_path, lambda arrays: arrays.pop("noise_gamma"))
    with pytest.raises(tables.TableError, match="lacks noise_gamma"):
        tables.read(DEVICE, "tt", tmp_path)


def test_table_of_another_format_fails(folder, tmp_path):
    _rewrite(folder, tmp_path, lambda arrays: arrays.update(format=np.array(3)))
    with pytest.raises(tables.TableError, match="has format 3, not 4"):
        tables.read(DEVICE, "tt", tmp_path)


def test_table_with_a_wrong_shape_fails(folder, tmp_path):
    _rewrite(folder, tmp_path, lambda arrays: arrays.update(dc_gm_s=arrays["dc_gm_s"][:-1]))
    with pytest.raises(tables.TableError, match="dc_gm_s has shape"):
        tables.read(DEVICE, "tt", tmp_path)


def test_table_with_a_short_spectrum_fails(folder, tmp_path):
    _rewrite(folder, tmp_path,
             lambda arrays: arrays.update(noise_svg_v2_hz=arrays["noise_svg_v2_hz"][:, :-1]))
    with pytest.raises(tables.TableError, match="noise_svg_v2_hz has shape"):
        tables.read(DEVICE, "tt", tmp_path)


def test_table_with_a_value_that_is_not_finite_fails(folder, tmp_path):
    def spoil(arrays):
        arrays["noise_gm_s"] = arrays["noise_gm_s"].copy()
        arrays["noise_gm_s"][3] = np.nan
    _rewrite(folder, tmp_path, spoil)
    with pytest.raises(tables.TableError, match="noise_gm_s holds a value that is not finite"):
        tables.read(DEVICE, "tt", tmp_path)


def test_table_of_another_device_fails(folder, tmp_path):
    _rewrite(folder, tmp_path, lambda arrays: arrays.update(device=np.array("sg13_hv_pmos")))
    with pytest.raises(tables.TableError, match="holds sg13_hv_pmos tt"):
        tables.read(DEVICE, "tt", tmp_path)


@pytest.mark.parametrize("axis", [[0.1, 0.4, 0.8, 1.2], [0.0, 0.8, 0.4, 1.2],
                                  [0.0, 0.4, 0.4, 1.2]])
def test_v_sb_axis_that_does_not_start_at_0_or_rise_fails(folder, tmp_path, axis):
    _rewrite(folder, tmp_path, lambda arrays: arrays.update(dc_vsb_v=np.array(axis)),
             BODY_DEVICE)
    with pytest.raises(tables.TableError, match="dc_vsb_v must start at 0 V and rise"):
        tables.read(BODY_DEVICE, "tt", tmp_path)


def test_noise_point_off_the_v_sb_axis_fails(folder, tmp_path):
    def spoil(arrays):
        arrays["noise_vsb_v"] = arrays["noise_vsb_v"].copy()
        arrays["noise_vsb_v"][-1] = 1.0
    _rewrite(folder, tmp_path, spoil, BODY_DEVICE)
    with pytest.raises(tables.TableError, match="noise point lies at a V_SB"):
        tables.read(BODY_DEVICE, "tt", tmp_path)


@pytest.mark.parametrize("key", tables.LENGTH_KEYS)
def test_length_key_of_the_old_shape_fails(folder, tmp_path, key):
    _rewrite(folder, tmp_path, lambda arrays: arrays.update({key: arrays[key][0]}),
             BODY_DEVICE)
    with pytest.raises(tables.TableError, match=rf"{key} has shape \(4,\), not \(4, 4\)"):
        tables.read(BODY_DEVICE, "tt", tmp_path)


def test_dc_key_of_the_old_shape_fails(folder, tmp_path):
    _rewrite(folder, tmp_path, lambda arrays: arrays.update(dc_gm_s=arrays["dc_gm_s"][0]),
             BODY_DEVICE)
    with pytest.raises(tables.TableError, match="dc_gm_s has shape"):
        tables.read(BODY_DEVICE, "tt", tmp_path)


def test_unknown_device_or_corner_fails(folder):
    with pytest.raises(kit.KitError, match="unknown device"):
        tables.read("sg13_lv_nmos", "tt", folder)
    with pytest.raises(kit.KitError, match="unknown MOS corner"):
        tables.read(DEVICE, "mos_tt", folder)


# ----------------------------------------------------------------------------
# Fits that must fail
# ----------------------------------------------------------------------------

def test_white_part_needs_eight_frequencies_below_f_t_over_10():
    freq = cases.PLAN.freq_hz()
    psd = 1e-17 / freq + 1e-17
    eighth = freq[7] * tables.FT_SHARE
    assert tables.white_part(freq, psd, eighth)[0] == pytest.approx(1e-17, rel=1e-6, abs=0)
    with pytest.raises(tables.TableError, match="only 7 frequencies"):
        tables.white_part(freq, psd, eighth * 0.999)


@pytest.mark.parametrize("share, good", [(0.26, True), (0.24, False)])
def test_white_part_must_show_at_the_top_frequency(share, good):
    freq = cases.PLAN.freq_hz()
    white = 1e-17
    flicker = white * (1 / share - 1) * freq[-1] / freq
    if good:
        assert tables.white_part(freq, flicker + white, 1e12)[0] == pytest.approx(
            white, rel=1e-6, abs=0)
    else:
        with pytest.raises(tables.TableError, match="flicker hides it"):
            tables.white_part(freq, flicker + white, 1e12)


def test_spectrum_that_is_not_flicker_plus_white_fails_the_build():
    bump = lambda freq, psd: psd * (1 + 0.3 * np.exp(-np.log(freq / 1e4) ** 2))
    with pytest.raises(tables.TableError, match="white-part fit misses"):
        tables.build(cases.raw(spectrum=bump), DEVICE, "tt", cases.PLAN, "test")


@pytest.mark.parametrize("spoiled", ["first", "last"])
def test_worst_white_fit_is_the_one_named(spoiled):
    raw = cases.raw()
    psd = raw["noise"]["svg_v2_hz"]
    index = 0 if spoiled == "first" else len(psd) - 1
    other = len(psd) - 1 - index
    freq = raw["freq_hz"]
    psd[index] = psd[index] * (1 + 0.5 * np.exp(-np.log(freq / 1e3) ** 2))
    psd[other] = psd[other] * (1 + 0.2 * np.exp(-np.log(freq / 1e3) ** 2))
    where = (f"V_SB = 0 V, L = {raw['noise']['l_um'][index]:g} um, "
             f"V_GS = {raw['noise']['vgs_v'][index]:.3f} V")
    with pytest.raises(tables.TableError, match=where):
        tables.build(raw, DEVICE, "tt", cases.PLAN, "test")


@pytest.mark.parametrize("margin, good", [(1.001, True), (0.999, False)])
def test_white_fit_limit_just_past_the_worst_residual(monkeypatch, margin, good):
    step = lambda freq, psd: psd * np.where(freq > 1e5, 1.1, 1.0)
    raw = cases.raw(spectrum=step)
    noise = raw["noise"]
    ft = noise["gm_s"] / (2 * np.pi * noise["cgg_f"])
    worst = max(tables.white_part(raw["freq_hz"], psd, top)[1]
                for psd, top in zip(noise["svg_v2_hz"], ft))
    monkeypatch.setattr(tables, "WHITE_FIT_LIMIT", worst * margin)
    if good:
        tables.build(raw, DEVICE, "tt", cases.PLAN, "test")
    else:
        with pytest.raises(tables.TableError, match="white-part fit misses"):
            tables.build(raw, DEVICE, "tt", cases.PLAN, "test")


def test_ekv_fit_needs_five_points():
    current = np.array([1e-9, 1e-8, 1e-7, 1e-6])
    gm = current * np.array([25.0, 20.0, 10.0, 4.0])
    with pytest.raises(tables.TableError, match="4 sweep points"):
        tables.fit_ekv(current, gm, 27.0)
