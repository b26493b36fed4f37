# ----------------------------------------------------------------------------
# test_flicker.py   Tests of the flicker fit on made-up tables
# ----------------------------------------------------------------------------
import argparse
import math

import numpy as np
import pytest

from pownoise import flicker
from tests.cases import flicker_cases as cases

PMOS    = flicker.Coefficients(3.0e-25, 1.55, 1.15)
LENGTHS = (0.4, 1.0, 2.0, 4.0, 8.0)


def fit(noise):
    return flicker.fit_noise(noise, cases.COX)


# ----------------------------------------------------------------------------
# Recovery of known coefficients
# ----------------------------------------------------------------------------

def test_one_set_is_recovered():
    result = fit(cases.table({length: PMOS for length in LENGTHS}))
    assert not result.per_length
    assert result.sets[0].kf == pytest.approx(PMOS.kf, rel=1e-6)
    assert result.sets[0].af == pytest.approx(PMOS.af, abs=1e-7)
    assert result.sets[0].ef == pytest.approx(PMOS.ef, abs=1e-7)
    assert abs(result.worst.db) < 1e-6
    assert abs(result.held_out.db) < 1e-6
    assert flicker.passes(result)


def test_sets_per_length_are_recovered_and_interpolated():
    # KF, AF and EF linear in log L, so the held-out length interpolates exactly
    def truth(length):
        step = math.log2(length)
        return flicker.Coefficients(2e-25 * 10 ** (0.3 * step), 1.5 + 0.05 * step,
                                    1.1 + 0.02 * step)

    result = fit(cases.table({length: truth(length) for length in LENGTHS}))
    assert result.per_length
    assert result.lengths_um == (0.4, 1.0, 4.0, 8.0)
    for length, found in zip(result.lengths_um, result.sets):
        assert found.kf == pytest.approx(truth(length).kf, rel=1e-6)
        assert found.af == pytest.approx(truth(length).af, abs=1e-7)
        assert found.ef == pytest.approx(truth(length).ef, abs=1e-7)
    assert abs(result.one_set.db) > flicker.LIMIT_DB
    assert abs(result.worst.db) < 1e-6
    assert abs(result.held_out.db) < 1e-6
    assert result.coefficients(2.0).kf == pytest.approx(truth(2.0).kf, rel=1e-6)


# ----------------------------------------------------------------------------
# Fitted span of gm/ID
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gm_id, inside", [
    (7.5 * 0.99 - 0.01, False), (7.5 * 0.99 + 0.01, True), (7.5, True),
    (20.0, True), (20.0 * 1.01 - 0.01, True), (20.0 * 1.01 + 0.01, False),
])
def test_span_edges(gm_id, inside):
    assert bool(flicker.in_span(gm_id)) is inside


def disturbed(noise, select, decibels=6.0):
    """`noise` with the PSD of the bias points where `select(gm/ID)` moved."""
    rows = select(noise.gm_s / noise.id_a)
    noise.svg_v2_hz[rows] *= 10 ** (decibels / 10)
    return noise


def test_points_outside_the_span_take_no_part():
    noise = disturbed(cases.table({length: PMOS for length in LENGTHS}),
                      lambda gm_id: ~flicker.in_span(gm_id))
    result = fit(noise)
    assert not result.per_length
    assert result.sets[0].kf == pytest.approx(PMOS.kf, rel=1e-6)
    assert abs(result.held_out.db) < 1e-6


def test_a_point_inside_the_span_moves_the_fit():
    noise = disturbed(cases.table({length: PMOS for length in LENGTHS}),
                      lambda gm_id: (gm_id > 16) & (gm_id < 18))
    assert abs(fit(noise).worst.db) > 1.0


def test_coefficients_hold_their_end_values_outside_the_fitted_lengths():
    low, high = PMOS, cases.scaled(PMOS, 6.0)
    result = fit(cases.table({1.0: low, 2.0: cases.midway(low, high), 4.0: high}))
    assert result.per_length
    assert result.coefficients(0.5).kf == pytest.approx(low.kf, rel=1e-6)
    assert result.coefficients(9.0).kf == pytest.approx(high.kf, rel=1e-6)
    assert result.coefficients(2.0).kf == pytest.approx(math.sqrt(low.kf * high.kf), rel=1e-6)


def test_fitted_psd_follows_equation_5_16():
    result = fit(cases.table({length: PMOS for length in LENGTHS}))
    current, gm = 10e-6, 150e-6
    expected = PMOS.kf * current**PMOS.af / (cases.COX * 1e-12 * 1e3**PMOS.ef * gm**2)
    assert result.psd(1.0, cases.W_UM, current, gm, 1e3) == pytest.approx(expected, rel=1e-6)
    # Twice the current at the same gm/ID and width raises it by 2^(AF - 2)
    ratio = (result.psd(1.0, cases.W_UM, 2 * current, 2 * gm, 1e3)
             / result.psd(1.0, cases.W_UM, current, gm, 1e3))
    assert ratio == pytest.approx(2 ** (PMOS.af - 2), rel=1e-6)


@pytest.mark.parametrize("factor", [4.0, 0.25])
def test_flicker_falls_with_gate_area_at_a_fixed_current_density(factor):
    result = fit(cases.table({length: PMOS for length in LENGTHS}))
    current, gm = 10e-6, 150e-6
    narrow = result.psd(1.0, cases.W_UM, current, gm, 1e3)
    wide = result.psd(1.0, factor * cases.W_UM, factor * current, factor * gm, 1e3)
    assert wide == pytest.approx(narrow / factor, rel=1e-9)


def test_a_table_of_two_widths_is_refused():
    noise = cases.table({length: PMOS for length in LENGTHS})
    noise.w_um[0] = 20.0
    with pytest.raises(flicker.FlickerError, match="widths 10, 20 um"):
        fit(noise)


def test_every_bias_point_weighs_the_same():
    # Two bias points at each current, one lending ten frequencies and one the
    # outer two of those; the latter lie 2 dB high, so equal weights put KF
    # 1 dB high, where equal points would put it 0.33 dB high
    rows = []
    for current in (1e-6, 4e-6):
        for frequencies, decibels in ((cases.FREQ_HZ[:10], 0.0), (cases.FREQ_HZ[[0, 9]], 2.0)):
            bias = len({row[5] for row in rows})
            truth = cases.scaled(PMOS, decibels)
            for freq in frequencies:
                part = flicker.psd(truth, cases.COX, 1.0, current, 20 * current, freq)
                rows.append((1.0, current, 20 * current, freq, part, bias))
    columns = [np.array(column) for column in zip(*rows)]
    found = flicker.fit_points(flicker.Points(*columns), cases.COX)
    assert found.kf == pytest.approx(PMOS.kf * 10 ** 0.1, rel=1e-6)
    assert found.af == pytest.approx(PMOS.af, abs=1e-7)
    assert found.ef == pytest.approx(PMOS.ef, abs=1e-7)


# ----------------------------------------------------------------------------
# The 1 dB that decides one set per length
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("half_spread, per_length", [(0.99, False), (1.01, True)])
def test_one_set_is_kept_up_to_1_db(half_spread, per_length):
    # Two fitted lengths with equal points, KF apart by twice the half spread
    low, high = PMOS, cases.scaled(PMOS, 2 * half_spread)
    noise = cases.table({1.0: low, 2.0: cases.midway(low, high), 4.0: high}, white=1e-3,
                        same_bias=True)
    result = fit(noise)
    assert abs(result.one_set.db) == pytest.approx(half_spread, abs=1e-6)
    assert result.per_length is per_length
    assert len(result.sets) == (2 if per_length else 1)


# ----------------------------------------------------------------------------
# The 1 dB error of the held-out length
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error, good", [(0.99, True), (1.01, False), (-0.99, True),
                                         (-1.01, False)])
def test_held_out_length_within_1_db(error, good):
    low, high = PMOS, cases.scaled(PMOS, 4.0)
    middle = cases.scaled(cases.midway(low, high), error)
    result = fit(cases.table({1.0: low, 2.0: middle, 4.0: high}, white=1e-3))
    assert result.per_length
    assert result.held_out.db == pytest.approx(-error, abs=1e-6)
    assert result.held_out.l_um == 2.0
    assert flicker.passes(result) is good


def test_held_out_length_is_judged_with_one_set_too():
    result = fit(cases.table({1.0: PMOS, 2.0: cases.scaled(PMOS, 1.01), 4.0: PMOS}))
    assert not result.per_length
    assert result.held_out.db == pytest.approx(-1.01, abs=1e-6)
    assert not flicker.passes(result)


# ----------------------------------------------------------------------------
# Worst residual
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, index", [([0.3, -1.2, 0.9], 1), ([0.9, -1.2, 0.3], 1),
                                           ([-0.4, 0.5], 1), ([0.5, -0.4], 0)])
def test_worst_takes_the_largest_magnitude(values, index):
    assert flicker.worst(values) == (index, values[index])


def test_worst_of_nothing_fails():
    with pytest.raises(flicker.FlickerError, match="no residual"):
        flicker.worst([])


@pytest.mark.parametrize("first, second", [(0.4, -0.8), (-0.8, 0.4)])
def test_worst_residual_lies_at_the_larger_disturbance(first, second):
    noise = cases.table({length: PMOS for length in LENGTHS})
    for (row, column), decibels in (((3, 2), first), ((24, 1), second)):
        assert flicker.usable(noise)[row, column]
        part = noise.svg_v2_hz[row, column] - noise.white_v2_hz[row]
        noise.svg_v2_hz[row, column] = noise.white_v2_hz[row] + part * 10 ** (decibels / 10)
    result = fit(noise)
    row, column = (3, 2) if abs(first) > abs(second) else (24, 1)
    assert result.worst.l_um == noise.l_um[row]
    assert result.worst.id_a == noise.id_a[row]
    assert result.worst.freq_hz == noise.freq_hz[column]
    assert -result.worst.db == pytest.approx(min(first, second), abs=0.05)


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


def test_bias_points_without_flicker_are_counted():
    noise = cases.table({length: PMOS for length in LENGTHS})
    before = fit(noise).bias_unused
    assert flicker.usable(noise)[5].any()
    noise.svg_v2_hz[5, :] = noise.white_v2_hz[5] * 1.5
    assert fit(noise).bias_unused == before + 1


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
    noise = cases.table({1.0: PMOS, 2.0: PMOS, 4.0: PMOS})
    read = flicker.noise_from_arrays(cases.arrays(noise), "sg13_hv_pmos", "tt")
    assert np.array_equal(read.svg_v2_hz, noise.svg_v2_hz)
    assert (read.device, read.corner) == ("sg13_hv_pmos", "tt")


def garbled(change):
    arrays = cases.arrays(cases.table({1.0: PMOS, 2.0: PMOS, 4.0: PMOS}))
    change(arrays)
    return arrays


@pytest.mark.parametrize("change, message", [
    (lambda a: a.pop("noise_gm_s"), "lacks noise_gm_s"),
    (lambda a: a.update(noise_svg_v2_hz=a["noise_svg_v2_hz"][:, :-1]),
     r"noise_svg_v2_hz has shape \(21, 30\), expected \(21, 31\)"),
    (lambda a: a.update(noise_id_a=a["noise_id_a"][:-1]), "noise_id_a has shape"),
    (lambda a: a["noise_white_v2_hz"].__setitem__(4, np.nan), "noise_white_v2_hz .* not finite"),
    (lambda a: a["noise_id_a"].__setitem__(0, -1e-6), "noise_id_a .* not positive"),
    (lambda a: a["noise_gm_s"].__setitem__(3, 0.0), "noise_gm_s .* not positive"),
    (lambda a: a.update(noise_freq_hz=a["noise_freq_hz"][::-1].copy()), "does not rise"),
    (lambda a: a.update(noise_l_um=np.array([], dtype=float)), "noise_l_um has shape"),
    (lambda a: a.update(noise_gamma=np.array(["x"] * 21)), "noise_gamma is not numeric"),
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

def test_a_stored_fit_reads_back(tmp_path):
    low, high = PMOS, cases.scaled(PMOS, 4.0)
    result = fit(cases.table({1.0: low, 2.0: cases.midway(low, high), 4.0: high}))
    flicker.write_fit([result], tmp_path / "fit.json")
    again = flicker.load(tmp_path / "fit.json")[result.device, result.corner]
    assert again.sets == result.sets
    assert again.held_out == result.held_out
    assert again.w_um == cases.W_UM
    assert again.psd(2.0, 40.0, 4e-6, 8e-5, 1e3) == pytest.approx(
        result.psd(2.0, 40.0, 4e-6, 8e-5, 1e3))


def test_a_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(flicker.FlickerError, match="missing; `make flicker`"):
        flicker.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text('{"fits": [{"device": "sg13_hv_pmos"}]}')
    with pytest.raises(flicker.FlickerError, match="can't be read"):
        flicker.load(tmp_path / "bad.json")


# ----------------------------------------------------------------------------
# Report, plots and command
# ----------------------------------------------------------------------------

def shifted(error, corner="tt", device="sg13_hv_pmos"):
    """A per-length table whose held-out length lies `error` dB off."""
    low, high = PMOS, cases.scaled(PMOS, 4.0)
    middle = cases.scaled(cases.midway(low, high), error)
    return cases.table({1.0: low, 2.0: middle, 4.0: high}, corner=corner, device=device)


@pytest.mark.parametrize("errors, named", [((0.5, 0.9), "ss"), ((0.9, 0.5), "tt")])
def test_report_names_the_worst_held_out_error(errors, named):
    noises = [shifted(errors[0], "tt"), shifted(errors[1], "ss")]
    fits = [fit(noise) for noise in noises]
    text = flicker.report(fits, noises)
    assert f"worst error at 2 um is {-max(errors):+.2f} dB (sg13_hv_pmos at {named}," in text
    assert "Every fit is within 1 dB at 2 um." in text
    assert "Written by `make flicker`" in text


def test_report_names_the_fits_over_the_limit():
    noises = [shifted(0.5, "tt"), shifted(1.01, "ss")]
    text = flicker.report([fit(noise) for noise in noises], noises)
    assert "1 of 2 fits are more than 1 dB off at 2 um: sg13_hv_pmos at ss." in text
    assert "| fail, over 1 dB |" in text


def test_plot_is_a_png(tmp_path):
    noise = shifted(0.0)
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
