# ----------------------------------------------------------------------------
# test_flicker.py   Tests of the flicker fit on made-up tables
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import json
import math

import numpy as np
import pytest

from pownoise import flicker
from tests.cases import flicker_cases as cases

PMOS    = flicker.Coefficients(3.0e-25, 1.55, 1.15)
BOWED   = flicker.Coefficients(3.0e-23, 1.9, 1.05, kf_slope=1.7, kf_curve=-0.3)
LENGTHS = (0.4, 1.0, 2.0, 4.0, 8.0)


def fit(noise):
    return flicker.fit_noise(noise, cases.COX)


def assert_recovered(found, truth):
    assert found.kf == pytest.approx(truth.kf, rel=1e-6, abs=0)
    for name in ("af", "ef", "kf_slope", "kf_curve"):
        assert getattr(found, name) == pytest.approx(getattr(truth, name), abs=1e-7), name


def one_length(truth, rows):
    """Flicker points of the bias points `rows` of a table at L = 1 um."""
    return flicker.points(cases.picked(cases.table({1.0: truth}), rows))


# ----------------------------------------------------------------------------
# Recovery of known coefficients
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("truth", [PMOS, BOWED], ids=["fixed KF", "bowed KF"])
def test_one_set_at_every_length_is_recovered(truth):
    result = fit(cases.table({length: truth for length in LENGTHS}))
    assert result.lengths_um == (0.4, 1.0, 4.0, 8.0)
    for found in result.sets:
        assert_recovered(found, truth)
    assert abs(result.one_set.db) < 1e-6
    assert abs(result.worst.db) < 1e-6
    assert abs(result.held_out.db) < 1e-6
    assert result.body is None
    assert flicker.passes(result)


def test_sets_per_length_are_recovered_and_interpolated():
    # Every coefficient linear in log L, so the held-out length interpolates exactly
    def truth(length):
        step = math.log2(length)
        return flicker.Coefficients(2e-25 * 10 ** (0.3 * step), 1.5 + 0.05 * step,
                                    1.1 + 0.02 * step, 1.7 - 0.1 * step, -0.3 + 0.05 * step)

    result = fit(cases.table({length: truth(length) for length in LENGTHS}))
    assert result.lengths_um == (0.4, 1.0, 4.0, 8.0)
    for length, found in zip(result.lengths_um, result.sets):
        assert_recovered(found, truth(length))
    assert abs(result.one_set.db) > flicker.LIMIT_DB
    assert abs(result.worst.db) < 1e-6
    assert abs(result.held_out.db) < 1e-6
    assert_recovered(result.coefficients(2.0), truth(2.0))


@pytest.mark.parametrize("truth, bows", [(PMOS, False), (BOWED, True)])
def test_a_fixed_kf_misses_a_bowed_table_alone(truth, bows):
    result = fit(cases.table({length: truth for length in LENGTHS}))
    assert (abs(result.plain.db) > flicker.LIMIT_DB) is bows
    assert abs(result.worst.db) < 1e-6


def test_kf_held_constant_has_neither_slope_nor_curve():
    rows = np.arange(2, 9)
    bowed = flicker.fit_points(one_length(BOWED, rows), cases.COX, bowed=False)
    assert bowed.kf_slope == 0.0
    assert bowed.kf_curve == 0.0
    assert_recovered(flicker.fit_points(one_length(PMOS, rows), cases.COX, bowed=False), PMOS)


@pytest.mark.parametrize("rows, bowed", [([5, 6], False), ([3, 4, 5, 6], True)])
def test_the_fewest_bias_points_recover_the_set(rows, bowed):
    truth = BOWED if bowed else PMOS
    assert_recovered(flicker.fit_points(one_length(truth, rows), cases.COX, bowed=bowed), truth)


# ln KF, AF, s and c are four unknowns along the one bias curve of a length
@pytest.mark.parametrize("rows, bowed, fewest", [([4, 5, 6], True, 4), ([5], False, 2)])
def test_too_few_currents_fail(rows, bowed, fewest):
    with pytest.raises(flicker.FlickerError, match=f"case: the fit needs at least {fewest} "
                                                   "currents and two frequencies"):
        flicker.fit_points(one_length(BOWED, rows), cases.COX, "case", bowed=bowed)


def test_one_frequency_fails():
    chosen = one_length(BOWED, [3, 4, 5, 6])
    chosen = chosen.take(chosen.freq_hz == cases.FREQ_HZ[0])
    with pytest.raises(flicker.FlickerError, match="at least 4 currents and two frequencies"):
        flicker.fit_points(chosen, cases.COX)


# ----------------------------------------------------------------------------
# Fitted span of gm/ID
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gm_id, inside", [
    (2.5 * 0.99 - 0.01, False), (2.5 * 0.99 + 0.01, True), (2.5, True),
    (35.0, True), (35.0 * 1.01 - 0.01, True), (35.0 * 1.01 + 0.01, False),
])
def test_span_edges(gm_id, inside):
    assert bool(flicker.in_span(gm_id)) is inside


def disturbed(noise, select, decibels=6.0):
    """`noise` with the PSD of the bias points where `select(gm/ID)` moved."""
    rows = select(noise.gm_s / noise.id_a)
    noise.svg_v2_hz[rows] *= 10 ** (decibels / 10)
    return noise


def test_points_outside_the_span_take_no_part():
    noise = disturbed(cases.table({length: BOWED for length in LENGTHS}),
                      lambda gm_id: ~flicker.in_span(gm_id))
    assert np.count_nonzero(~flicker.in_span(noise.gm_s / noise.id_a)) == 3 * len(LENGTHS)
    result = fit(noise)
    for found in result.sets:
        assert_recovered(found, BOWED)
    assert abs(result.held_out.db) < 1e-6


def test_a_point_inside_the_span_moves_the_fit():
    noise = disturbed(cases.table({length: BOWED for length in LENGTHS}),
                      lambda gm_id: (gm_id > 16) & (gm_id < 18))
    assert abs(fit(noise).worst.db) > 1.0


def bowed_kf(gm_id):
    """KF of BOWED at gm/ID from its slope 1.7 and curvature -0.3 in u = ln(gm/ID / 10)."""
    u = math.log(gm_id / 10.0)
    return 3.0e-23 * math.exp(1.7 * u - 0.3 * u * u)


def test_kf_follows_its_quadratic_beyond_the_span():
    assert BOWED.kf_at(10.0) == BOWED.kf
    for gm_id in (2.0, 2.49, 2.5, 5.0, 35.0, 35.01, 40.0):
        assert BOWED.kf_at(gm_id) == pytest.approx(bowed_kf(gm_id), rel=1e-12, abs=0), gm_id

    # Nothing is held at either edge
    assert BOWED.kf_at(2.0) != pytest.approx(BOWED.kf_at(2.5), rel=0.01, abs=0)
    assert BOWED.kf_at(40.0) != pytest.approx(BOWED.kf_at(35.0), rel=0.01, abs=0)
    assert BOWED.kf_at(2.0) == pytest.approx(8.9410e-25, rel=1e-4, abs=0)
    assert BOWED.kf_at(40.0) == pytest.approx(1.7792e-22, rel=1e-4, abs=0)

    # Arrays take the same values
    spread = BOWED.kf_at(np.array([2.0, 5.0, 40.0]))
    assert spread == pytest.approx([bowed_kf(2.0), bowed_kf(5.0), bowed_kf(40.0)],
                                   rel=1e-12, abs=0)


@pytest.mark.parametrize("gm_id", [2.0, 40.0])
def test_the_psd_beyond_the_span_takes_the_quadratic_kf(gm_id):
    current, gm = 10e-6, gm_id * 10e-6
    expected = bowed_kf(gm_id) * current**BOWED.af / (cases.COX * 1e-12 * 1e3**BOWED.ef * gm**2)
    assert flicker.psd(BOWED, cases.COX, 1.0, current, gm, 1e3) == pytest.approx(
        expected, rel=1e-12, abs=0)


# ----------------------------------------------------------------------------
# Sets between and beyond the fitted lengths
# ----------------------------------------------------------------------------

def test_coefficients_hold_their_end_values_outside_the_fitted_lengths():
    low = BOWED
    high = dataclasses.replace(cases.scaled(BOWED, 6.0), kf_slope=1.2, kf_curve=0.1)
    result = fit(cases.table({1.0: low, 2.0: cases.midway(low, high), 4.0: high}))
    assert_recovered(result.coefficients(0.5), low)
    assert_recovered(result.coefficients(9.0), high)
    assert_recovered(result.coefficients(2.0), cases.midway(low, high))
    assert abs(result.held_out.db) < 1e-6

    # Slope and curvature linear in ln L, for arrays of lengths too
    spread = result.coefficients(np.array([0.5, 2.0, 9.0]))
    assert spread.kf_slope == pytest.approx([1.7, 1.45, 1.2], abs=1e-7)
    assert spread.kf_curve == pytest.approx([-0.3, -0.1, 0.1], abs=1e-7)
    assert result.coefficients(math.sqrt(2.0)).kf_slope == pytest.approx(1.575, abs=1e-7)


def test_fitted_psd_follows_equation_5_16():
    result = fit(cases.table({length: BOWED for length in LENGTHS}))
    current, gm = 10e-6, 150e-6
    u = math.log(1.5)
    kf = BOWED.kf * math.exp(BOWED.kf_slope * u + BOWED.kf_curve * u * u)
    expected = kf * current**BOWED.af / (cases.COX * 1e-12 * 1e3**BOWED.ef * gm**2)
    assert result.psd(1.0, cases.W_UM, current, gm, 1e3) == pytest.approx(expected, rel=1e-6, abs=0)
    # Twice the current at the same gm/ID and width raises it by 2^(AF - 2)
    ratio = (result.psd(1.0, cases.W_UM, 2 * current, 2 * gm, 1e3)
             / result.psd(1.0, cases.W_UM, current, gm, 1e3))
    assert ratio == pytest.approx(2 ** (BOWED.af - 2), rel=1e-6)


@pytest.mark.parametrize("factor", [4.0, 0.25])
def test_flicker_falls_with_gate_area_at_a_fixed_current_density(factor):
    result = fit(cases.table({length: BOWED for length in LENGTHS}))
    current, gm = 10e-6, 150e-6
    narrow = result.psd(1.0, cases.W_UM, current, gm, 1e3)
    wide = result.psd(1.0, factor * cases.W_UM, factor * current, factor * gm, 1e3)
    assert wide == pytest.approx(narrow / factor, rel=1e-9, abs=0)


def test_a_table_of_two_widths_is_refused():
    noise = cases.table({length: PMOS for length in LENGTHS})
    noise.w_um[0] = 20.0
    with pytest.raises(flicker.FlickerError, match="widths 10, 20 um"):
        fit(noise)


def test_a_table_of_one_length_besides_the_held_out_one_fails():
    with pytest.raises(flicker.FlickerError, match="the fit needs two lengths besides 2 um"):
        fit(cases.table({1.0: PMOS, 2.0: PMOS}))


def test_every_bias_point_weighs_the_same():
    # Two bias points at each current, one lending ten frequencies and one the
    # outer two of those; the latter lie 2 dB high, so equal weights put KF
    # 1 dB high, where equal points would put it 0.33 dB high
    rows = []
    for current in (1e-6, 4e-6, 16e-6):
        for frequencies, decibels in ((cases.FREQ_HZ[:10], 0.0), (cases.FREQ_HZ[[0, 9]], 2.0)):
            bias = len({row[5] for row in rows})
            truth = cases.scaled(PMOS, decibels)
            for freq in frequencies:
                part = flicker.psd(truth, cases.COX, 1.0, current, 20 * current, freq)
                rows.append((1.0, current, 20 * current, freq, part, bias, 0.0))
    columns = [np.array(column) for column in zip(*rows)]
    found = flicker.fit_points(flicker.Points(*columns), cases.COX, bowed=False)
    assert found.kf == pytest.approx(PMOS.kf * 10 ** 0.1, rel=1e-6, abs=0)
    assert found.af == pytest.approx(PMOS.af, abs=1e-7)
    assert found.ef == pytest.approx(PMOS.ef, abs=1e-7)


# ----------------------------------------------------------------------------
# The 1 dB of the fitted points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error, good", [(0.99, True), (1.01, False), (-0.99, True),
                                         (-1.01, False)])
def test_worst_residual_within_1_db(error, good):
    noise = cases.spread(cases.table({length: BOWED for length in (1.0, 2.0, 4.0)},
                                     white=1e-3), 5, 3, error)
    result = fit(noise)
    for found in result.sets:
        assert_recovered(found, BOWED)
    assert result.worst.db == pytest.approx(-error, abs=1e-6)
    assert (result.worst.l_um, result.worst.id_a) == (1.0, noise.id_a[5])
    assert result.worst.freq_hz == cases.FREQ_HZ[3]
    assert abs(result.held_out.db) < 1e-6
    assert flicker.passes(result) is good
    assert flicker.misses(result) == ([] if good else [f"worst residual {-error:+.2f} dB"])


@pytest.mark.parametrize("values, index", [([0.3, -1.2, 0.9], 1), ([0.9, -1.2, 0.3], 1),
                                           ([-0.4, 0.5], 1), ([0.5, -0.4], 0)])
def test_worst_takes_the_largest_magnitude(values, index):
    assert flicker.worst(values) == (index, values[index])


def test_worst_of_nothing_fails():
    with pytest.raises(flicker.FlickerError, match="no residual"):
        flicker.worst([])


@pytest.mark.parametrize("first, second", [(0.4, -0.8), (-0.8, 0.4)])
def test_worst_residual_lies_at_the_larger_disturbance(first, second):
    noise = cases.table({length: BOWED for length in (1.0, 2.0, 4.0)}, white=1e-3)
    for (row, column), decibels in (((3, 2), first), ((25, 1), second)):
        noise = cases.spread(noise, row, column, decibels)
    result = fit(noise)
    (row, column), larger = (((3, 2), first) if abs(first) > abs(second)
                             else ((25, 1), second))
    assert result.worst.l_um == noise.l_um[row]
    assert result.worst.id_a == noise.id_a[row]
    assert result.worst.freq_hz == noise.freq_hz[column]
    assert result.worst.db == pytest.approx(-larger, abs=1e-6)


# ----------------------------------------------------------------------------
# The 1 dB error of the held-out length
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error, good", [(0.99, True), (1.01, False), (-0.99, True),
                                         (-1.01, False)])
def test_held_out_length_within_1_db(error, good):
    low, high = BOWED, cases.scaled(BOWED, 4.0)
    middle = cases.scaled(cases.midway(low, high), error)
    result = fit(cases.table({1.0: low, 2.0: middle, 4.0: high}, white=1e-3))
    assert result.lengths_um == (1.0, 4.0)
    assert result.held_out.db == pytest.approx(-error, abs=1e-6)
    assert result.held_out.l_um == 2.0
    assert abs(result.worst.db) < 1e-6
    assert flicker.passes(result) is good
    assert flicker.misses(result) == ([] if good else [f"error at 2 um {-error:+.2f} dB"])


def test_held_out_length_is_judged_between_equal_sets():
    result = fit(cases.table({1.0: PMOS, 2.0: cases.scaled(PMOS, 1.01), 4.0: PMOS}))
    assert_recovered(result.coefficients(2.0), PMOS)
    assert result.held_out.db == pytest.approx(-1.01, abs=1e-6)
    assert flicker.misses(result) == ["error at 2 um -1.01 dB"]


# ----------------------------------------------------------------------------
# Points above V_SB = 0
# ----------------------------------------------------------------------------

def with_body(error, corner="tt", vsb_v=0.8):
    """Fitted lengths and 2 um at V_SB = 0, and the same at `vsb_v` with KF
    `error` dB higher."""
    low, high = BOWED, cases.scaled(BOWED, 4.0)
    sets = {1.0: low, 2.0: cases.midway(low, high), 4.0: high}
    above = cases.table({length: cases.scaled(each, error) for length, each in sets.items()},
                        white=1e-3, corner=corner, vsb_v=vsb_v)
    return cases.joined(cases.table(sets, white=1e-3, corner=corner), above)


@pytest.mark.parametrize("error, good", [(0.99, True), (1.01, False), (-0.99, True),
                                         (-1.01, False)])
def test_points_above_vsb_0_within_1_db(error, good):
    result = fit(with_body(error))
    assert_recovered(result.sets[0], BOWED)
    assert_recovered(result.sets[1], cases.scaled(BOWED, 4.0))
    assert result.points == 2 * 7 * len(cases.FREQ_HZ)
    assert abs(result.worst.db) < 1e-6
    assert abs(result.held_out.db) < 1e-6
    assert result.body.db == pytest.approx(-error, abs=1e-6)
    assert flicker.passes(result) is good
    assert flicker.misses(result) == ([] if good else
                                      [f"error above V_SB = 0 {-error:+.2f} dB"])


def test_points_above_vsb_0_take_no_part_in_the_fit():
    plain = fit(with_body(0.0))
    moved = fit(with_body(6.0))
    assert moved.sets == plain.sets
    assert moved.points == plain.points
    assert moved.body.db == pytest.approx(-6.0, abs=1e-6)


def test_a_table_whose_points_above_vsb_0_lend_no_frequency_fails():
    noise = with_body(0.0)
    above = noise.vsb_v > 0
    noise.svg_v2_hz[above] = noise.white_v2_hz[above, None] * 1.5
    with pytest.raises(flicker.FlickerError, match="no usable flicker point above V_SB = 0"):
        fit(noise)


# ----------------------------------------------------------------------------
# Frequencies the fit uses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, used", [(10.0, 3), (9.99, 2)])
def test_frequencies_stop_where_flicker_falls_below_ten_times_white(ratio, used):
    noise = cases.table({1.0: PMOS, 2.0: PMOS, 4.0: PMOS})
    white = noise.white_v2_hz[0]
    noise.svg_v2_hz[0, :] = white * 100
    noise.svg_v2_hz[0, 2] = white * (1 + ratio)
    noise.svg_v2_hz[0, 3:] = white * 2
    assert np.count_nonzero(flicker.usable(noise)[0]) == used


def test_no_frequency_is_taken_back_above_the_first_gap():
    noise = cases.table({1.0: PMOS, 2.0: PMOS, 4.0: PMOS})
    white = noise.white_v2_hz[0]
    noise.svg_v2_hz[0, :] = white * 100
    noise.svg_v2_hz[0, 5] = white * 2
    assert np.flatnonzero(flicker.usable(noise)[0]).tolist() == [0, 1, 2, 3, 4]


@pytest.mark.parametrize("row, counted", [(5, True), (0, False)])
def test_a_bias_point_without_flicker_fails_inside_the_span_only(row, counted):
    noise = cases.table({length: PMOS for length in LENGTHS})
    result = fit(noise)
    assert result.bias_unused == 0
    assert flicker.passes(result)

    assert flicker.usable(noise)[row].any()
    assert bool(flicker.in_span(noise.gm_s[row] / noise.id_a[row])) is counted
    noise.svg_v2_hz[row, :] = noise.white_v2_hz[row] * 1.5
    result = fit(noise)
    assert result.bias_unused == (1 if counted else 0)
    assert flicker.passes(result) is not counted
    assert flicker.misses(result) == (
        ["1 bias points without flicker above the white part"] if counted else [])


def test_a_bias_point_above_vsb_0_without_flicker_is_counted():
    noise = with_body(0.0)
    row = int(np.flatnonzero(noise.vsb_v > 0)[5])
    noise.svg_v2_hz[row, :] = noise.white_v2_hz[row] * 1.5
    result = fit(noise)
    assert result.bias_unused == 1
    assert not flicker.passes(result)


def test_a_table_without_the_held_out_length_fails():
    noise = cases.table({1.0: PMOS, 4.0: PMOS})
    with pytest.raises(flicker.FlickerError, match="no bias point at the held-out length 2 um"):
        fit(noise)


def test_a_table_without_flicker_fails():
    noise = cases.table({1.0: PMOS, 2.0: PMOS, 4.0: PMOS})
    noise.svg_v2_hz[:] = noise.white_v2_hz[:, None] * 1.5
    with pytest.raises(flicker.FlickerError, match="no usable flicker point"):
        fit(noise)


# ----------------------------------------------------------------------------
# Missing or garbled tables
# ----------------------------------------------------------------------------

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(flicker.FlickerError, match="sg13_hv_pmos_tt.npz missing; `make tables`"):
        flicker.read_noise(tmp_path, "sg13_hv_pmos", "tt")


def test_a_table_that_is_no_archive_fails(tmp_path):
    (tmp_path / "sg13_hv_pmos_tt.npz").write_bytes(b"not an archive\n")
    with pytest.raises(flicker.FlickerError, match="not a readable .npz"):
        flicker.read_noise(tmp_path, "sg13_hv_pmos", "tt")


def test_a_table_without_its_keys_fails(tmp_path):
    noise = cases.table({1.0: PMOS, 2.0: PMOS, 4.0: PMOS})
    np.savez(tmp_path / "sg13_hv_pmos_tt.npz", **cases.arrays(noise))
    with pytest.raises(flicker.FlickerError, match="lacks format"):
        flicker.read_noise(tmp_path, "sg13_hv_pmos", "tt")


def test_good_arrays_are_taken_whole():
    noise = with_body(0.5)
    read = flicker.noise_from_arrays(cases.arrays(noise), "sg13_hv_pmos", "tt")
    assert np.array_equal(read.svg_v2_hz, noise.svg_v2_hz)
    assert np.array_equal(read.vsb_v, noise.vsb_v)
    assert (read.device, read.corner) == ("sg13_hv_pmos", "tt")


def test_a_table_without_vsb_is_at_vsb_0():
    noise = cases.table({1.0: PMOS})
    bare = flicker.Noise(noise.device, noise.corner, freq_hz=noise.freq_hz,
                         **{name: getattr(noise, name) for name in flicker.ROWS
                            if name != "vsb_v"})
    assert np.array_equal(bare.vsb_v, np.zeros(noise.l_um.size))


def garbled(change):
    arrays = cases.arrays(cases.table({1.0: PMOS, 2.0: PMOS, 4.0: PMOS}))
    change(arrays)
    return arrays


@pytest.mark.parametrize("change, message", [
    (lambda a: a.pop("noise_gm_s"), "lacks noise_gm_s"),
    (lambda a: a.update(noise_svg_v2_hz=a["noise_svg_v2_hz"][:, :-1]),
     r"noise_svg_v2_hz has shape \(30, 30\), expected \(30, 31\)"),
    (lambda a: a.update(noise_id_a=a["noise_id_a"][:-1]), "noise_id_a has shape"),
    (lambda a: a["noise_white_v2_hz"].__setitem__(4, np.nan), "noise_white_v2_hz .* not finite"),
    (lambda a: a["noise_id_a"].__setitem__(0, -1e-6), "noise_id_a .* not positive"),
    (lambda a: a["noise_gm_s"].__setitem__(3, 0.0), "noise_gm_s .* not positive"),
    (lambda a: a.update(noise_freq_hz=a["noise_freq_hz"][::-1].copy()), "does not rise"),
    (lambda a: a.update(noise_l_um=np.array([], dtype=float)), "noise_l_um has shape"),
    (lambda a: a.update(noise_gamma=np.array(["x"] * 30)), "noise_gamma is not numeric"),
    (lambda a: a.pop("noise_vsb_v"), "lacks noise_vsb_v"),
    (lambda a: a["noise_vsb_v"].__setitem__(2, -0.4), "noise_vsb_v holds a negative value"),
    (lambda a: a.update(noise_vsb_v=a["noise_vsb_v"][:-1]),
     r"noise_vsb_v has shape \(29,\), expected \(30,\)"),
    (lambda a: a.update(noise_vsb_v=a["noise_vsb_v"][:, None]),
     r"noise_vsb_v has shape \(30, 1\), expected \(30,\)"),
    (lambda a: a["noise_vsb_v"].__setitem__(7, np.inf), "noise_vsb_v .* not finite"),
])
def test_garbled_arrays_fail(change, message):
    with pytest.raises(flicker.FlickerError, match=message):
        flicker.noise_from_arrays(garbled(change), "sg13_hv_pmos", "tt", source="case")


def test_an_unknown_device_or_corner_is_refused(tmp_path):
    with pytest.raises(flicker.kit.KitError, match="unknown device"):
        flicker.read_noise(tmp_path, "sg13_lv_nmos", "tt")
    with pytest.raises(flicker.kit.KitError, match="unknown MOS corner"):
        flicker.read_noise(tmp_path, "sg13_hv_pmos", "typical")


# ----------------------------------------------------------------------------
# Stored fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("above", [True, False])
def test_a_stored_fit_reads_back(tmp_path, above):
    noise = with_body(0.5) if above else cases.table(
        {1.0: BOWED, 2.0: cases.midway(BOWED, PMOS), 4.0: PMOS})
    result = fit(noise)
    flicker.write_fit([result], tmp_path / "fit.json")
    again = flicker.load(tmp_path / "fit.json")[result.device, result.corner]
    assert again.sets == result.sets
    assert again.sets[0].kf_slope == pytest.approx(BOWED.kf_slope, abs=1e-7)
    assert again.sets[0].kf_curve == pytest.approx(BOWED.kf_curve, abs=1e-7)
    for name in ("one_set", "plain", "worst", "held_out", "body"):
        assert getattr(again, name) == getattr(result, name), name
    assert (again.body is None) is not above
    assert again.w_um == cases.W_UM
    assert again.psd(2.0, 40.0, 4e-6, 8e-5, 1e3) == pytest.approx(
        result.psd(2.0, 40.0, 4e-6, 8e-5, 1e3), rel=1e-6, abs=0)


def test_a_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(flicker.FlickerError, match="missing; `make flicker`"):
        flicker.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text('{"fits": [{"device": "sg13_hv_pmos"}]}')
    with pytest.raises(flicker.FlickerError, match="can't be read"):
        flicker.load(tmp_path / "bad.json")


def drop_set_key(name):
    return lambda row: row["sets"][0].pop(name)


@pytest.mark.parametrize("change, message", [
    (drop_set_key("kf_slope"), "'kf_slope'"),
    (drop_set_key("kf_curve"), "'kf_curve'"),
    (lambda row: row.pop("plain"), "'plain'"),
    (lambda row: row.pop("body"), "'body'"),
    (lambda row: row["sets"].pop(), "1 sets for 2 lengths"),
])
def test_a_stored_fit_of_the_old_form_fails(tmp_path, change, message):
    stored = flicker.to_json([fit(with_body(0.5))])
    change(stored["fits"][0])
    (tmp_path / "old.json").write_text(json.dumps(stored))
    with pytest.raises(flicker.FlickerError, match=f"can't be read: {message}"):
        flicker.load(tmp_path / "old.json")


# ----------------------------------------------------------------------------
# Report, plots and command
# ----------------------------------------------------------------------------

def shifted(error, corner="tt", device="sg13_hv_pmos"):
    """A table whose held-out length lies `error` dB off."""
    low, high = PMOS, cases.scaled(PMOS, 4.0)
    middle = cases.scaled(cases.midway(low, high), error)
    return cases.table({1.0: low, 2.0: middle, 4.0: high}, corner=corner, device=device)


@pytest.mark.parametrize("errors, named", [((0.5, 0.9), "ss"), ((0.9, 0.5), "tt")])
def test_report_names_the_worst_held_out_error(errors, named):
    noises = [shifted(errors[0], "tt"), shifted(errors[1], "ss")]
    fits = [fit(noise) for noise in noises]
    text = flicker.report(fits, noises)
    assert f"worst error at 2 um is {-max(errors):+.2f} dB (sg13_hv_pmos at {named}," in text
    assert "Every fit is within 1 dB." in text
    assert "Written by `make flicker`" in text
    assert "Above V_SB = 0" not in text


@pytest.mark.parametrize("residuals, above, residual_at, above_at", [
    ((0.3, 0.6), (0.7, 0.2), "ss", "tt"),
    ((0.6, 0.3), (0.2, 0.7), "tt", "ss"),
])
def test_report_names_the_worst_residual_and_error_above_vsb_0(residuals, above,
                                                               residual_at, above_at):
    noises = [cases.spread(with_body(error, corner), 5, 3, residual)
              for residual, error, corner in zip(residuals, above, ("tt", "ss"))]
    text = flicker.report([fit(noise) for noise in noises], noises)
    assert (f"The worst residual of the fits is {-max(residuals):+.2f} dB "
            f"(sg13_hv_pmos at {residual_at}, L = 1 um,") in text
    assert (f"Above V_SB = 0 the worst error is {-max(above):+.2f} dB "
            f"(sg13_hv_pmos at {above_at}, L = ") in text
    assert "| One set (dB) | Fixed KF (dB) |" in text
    assert "| Error above V_SB = 0 (dB) | At | Result |" in text
    assert "| sg13_hv_pmos | ss | above 0 |" in text
    assert "Every fit is within 1 dB." in text


def test_report_holds_no_unfilled_field():
    noises = [with_body(0.5)]
    text = flicker.report([fit(noise) for noise in noises], noises)
    assert "{" not in text and "}" not in text
    assert "the worst error at 2 um and the worst error above V_SB = 0." in text


def test_report_names_the_fits_over_the_limit():
    noises = [shifted(0.5, "tt"), shifted(1.01, "ss"),
              cases.spread(with_body(1.2, "ff"), 5, 3, 1.01)]
    text = flicker.report([fit(noise) for noise in noises], noises)
    assert "2 of 3 fits fail: sg13_hv_pmos at ss, sg13_hv_pmos at ff." in text
    assert "| fail: error at 2 um -1.01 dB |" in text
    assert "| fail: worst residual -1.01 dB, error above V_SB = 0 -1.20 dB |" in text


@pytest.mark.parametrize("noise", [shifted(0.0), with_body(0.3)], ids=["V_SB = 0", "V_SB axis"])
def test_plot_is_a_png(tmp_path, noise):
    flicker.plot(fit(noise), noise, tmp_path / "plot.png")
    assert (tmp_path / "plot.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_writes_everything_and_fails_past_1_db(tmp_path, monkeypatch):
    errors = {("sg13_hv_pmos", "ss"): 1.01}
    drawn = []
    monkeypatch.setattr(flicker, "read_noise", lambda folder, device, corner:
                        shifted(errors.get((device, corner), 0.0), corner, device))
    monkeypatch.setattr(flicker, "plot", lambda fit, noise, path: drawn.append(path))
    args = argparse.Namespace(tables=tmp_path, fit=tmp_path / "fit.json",
                              report=tmp_path / "doc" / "flicker_fit.md",
                              plots=tmp_path / "plots", figures=tmp_path / "doc" / "figures")
    assert flicker.run(args) == 1
    assert len(flicker.load(args.fit)) == 10
    assert "sg13_hv_pmos at ss" in args.report.read_text()
    assert len([path for path in drawn if path.parent == args.plots]) == 10
    assert sorted(path.name for path in drawn if path.parent == args.figures) == [
        "flicker_sg13_hv_nmos.png", "flicker_sg13_hv_pmos.png"]

    errors.clear()
    assert flicker.run(args) == 0


def test_command_line_fails_on_missing_tables(tmp_path, capsys):
    from pownoise import cli
    status = cli.main(["flicker", "--tables", str(tmp_path), "--fit", str(tmp_path / "fit.json"),
                       "--report", str(tmp_path / "report.md")])
    assert status == 1
    assert "pownoise flicker: table" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()
