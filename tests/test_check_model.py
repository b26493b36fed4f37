# ----------------------------------------------------------------------------
# test_check_model.py   Limits, listed misses and failures of check-model
# ----------------------------------------------------------------------------
import csv
import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from pownoise import check_model, cli, flicker, model, pair_bench

ROOT   = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
FIT    = TABLES / "flicker_fit.json"
POINT  = check_model.Point(2.0, 0.4, 1.6, None)
OTHER  = check_model.Point(3.0, 0.4, 1.6, None)
WELL   = check_model.Point(2.0, 0.4, 1.6, None, well_at_vdd=True)


def entry(diff_db, point=POINT, freq="50kHz"):
    """A compared entry whose model lies `diff_db` over ngspice."""
    spice_pa = 1.0
    return check_model.Compared(point, freq, spice_pa * 10 ** (diff_db / 20), spice_pa,
                                1.0, 1.0)


def judged(entries, listed="", flicker_db=(8.0,)):
    return check_model.judge(entries, check_model.parse_listed(listed), np.array(flicker_db))


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("diff_db, fails", [(1.999, False), (-1.999, False), (2.001, True),
                                            (-2.001, True)])
def test_two_db_limit_edges(diff_db, fails):
    verdict = judged([entry(diff_db)])
    assert verdict.passed is not fails
    if fails:
        assert "more than 2 dB off and not listed" in verdict.failures[0]


@pytest.mark.parametrize("highest, fails", [(6.0, False), (5.99, True), (-3.0, True)])
def test_flicker_condition_edges(highest, fails):
    verdict = judged([entry(0.1)], flicker_db=(-4.0, highest, 1.0))
    assert verdict.passed is not fails
    if fails:
        assert "no grid point has a modelled flicker part 6 dB above its thermal part" in \
            verdict.failures[0]


def test_points_without_flicker_are_not_flicker_bound():
    assert not check_model.flicker_bound(np.array([-np.inf, 5.0]))
    verdict = judged([entry(0.1)], flicker_db=(-np.inf, -np.inf))
    assert "highest -inf dB" in verdict.failures[0]


@pytest.mark.parametrize("values", [(), (np.nan, 8.0), (np.inf, 1.0)])
def test_flicker_condition_without_figures_fails(values):
    with pytest.raises(check_model.CheckError, match="no flicker-to-thermal figure"):
        check_model.flicker_bound(np.array(values))


@pytest.mark.parametrize("model_pa, spice_pa", [(0.0, 1.0), (1.0, 0.0), (np.nan, 1.0),
                                                (1.0, np.inf)])
def test_figures_that_cant_be_compared_fail(model_pa, spice_pa):
    with pytest.raises(check_model.CheckError, match="can't be compared"):
        check_model.difference_db(model_pa, spice_pa)


# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_is_the_largest_magnitude_in_any_order(order):
    values = (0.4, -1.3, 1.1)
    entries = [entry(values[index], check_model.Point(index + 2.0, 1.0, 1.0, None))
               for index in order]
    found = check_model.worst(entries)
    assert found.diff_db == pytest.approx(-1.3)
    assert found.point.w_um == 3.0


def test_worst_of_equals_is_the_first():
    entries = [check_model.Compared(POINT, "50kHz", 2.0, 1.0, 1.0, 1.0),
               check_model.Compared(OTHER, "50kHz", 1.0, 2.0, 1.0, 1.0)]
    assert abs(entries[0].diff_db) == abs(entries[1].diff_db)
    assert check_model.worst(entries).point is POINT
    assert check_model.worst(entries[::-1]).point is OTHER


def test_worst_of_nothing_fails():
    with pytest.raises(check_model.CheckError, match="no point to judge"):
        check_model.worst([])


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

LISTING = "[miss W=2um L=0.4um I=1.6uA f=50kHz +2.31dB]"


def test_a_listed_miss_passes_and_is_printed():
    verdict = judged([entry(2.31), entry(0.2, OTHER)], f"known: {LISTING}.")
    assert verdict.passed
    assert [each.point for each in verdict.listed] == [POINT]


def test_an_unlisted_miss_fails_beside_a_listed_one():
    verdict = judged([entry(2.31), entry(-2.5, OTHER)], LISTING)
    assert not verdict.passed
    assert "1 of 2 comparisons" in verdict.failures[0]
    assert "W=3um L=0.4um I=1.6uA at 50kHz -2.50 dB" in verdict.failures[0]


def test_a_listing_at_another_frequency_does_not_cover_the_point():
    verdict = judged([entry(2.31, freq="5MHz")], LISTING)
    assert not verdict.passed


def test_a_listed_point_within_the_limit_is_reported():
    verdict = judged([entry(1.2)], LISTING)
    assert verdict.passed
    assert [(item.text(), each.diff_db) for item, each in verdict.healed] == \
        [(LISTING, pytest.approx(1.2))]


def test_a_listed_point_off_the_grid_fails():
    verdict = judged([entry(0.1)], "[miss W=7um L=0.4um I=1.6uA f=50kHz +2.31dB]")
    assert "listed misses not on the grid" in verdict.failures[0]


WELL_LISTING = "[miss W=2um L=0.4um I=1.6uA well=vdd f=50kHz +2.31dB]"


def test_a_listing_with_the_well_at_vdd_covers_that_point_alone():
    verdict = judged([entry(2.31, WELL), entry(0.2)], f"known: {WELL_LISTING}.")
    assert verdict.passed
    assert [each.point for each in verdict.listed] == [WELL]

    # The same point with the bulk on its source is another point
    verdict = judged([entry(0.2, WELL), entry(2.31)], WELL_LISTING)
    assert not verdict.passed
    assert "1 of 2 comparisons" in verdict.failures[0]
    assert "W=2um L=0.4um I=1.6uA at 50kHz +2.31 dB" in verdict.failures[0]
    assert [(item.text(), each.point) for item, each in verdict.healed] == \
        [(WELL_LISTING, WELL)]


def test_a_listing_on_the_source_does_not_cover_the_well_point():
    verdict = judged([entry(2.31, WELL), entry(0.2)], LISTING)
    assert not verdict.passed
    assert "W=2um L=0.4um I=1.6uA well=vdd at 50kHz +2.31 dB" in verdict.failures[0]


def test_a_listed_well_point_off_the_grid_fails():
    verdict = judged([entry(0.1)], WELL_LISTING)
    assert f"listed misses not on the grid: {WELL_LISTING}" in verdict.failures[0]


def test_listed_form_reads_back():
    text = check_model.listed_form(entry(-2.345))
    assert text == "[miss W=2um L=0.4um I=1.6uA f=50kHz -2.35dB]" or \
        text == "[miss W=2um L=0.4um I=1.6uA f=50kHz -2.34dB]"
    found = check_model.parse_listed(f"before {text} after")
    assert list(found) == [(2.0, 0.4, 1.6, None, False, "50kHz")]


def test_listed_form_with_the_well_at_vdd_reads_back():
    text = check_model.listed_form(entry(2.5, WELL, "5MHz"))
    assert text == "[miss W=2um L=0.4um I=1.6uA well=vdd f=5MHz +2.50dB]"
    found = check_model.parse_listed(f"before {text} and {LISTING} after")
    assert list(found) == [(2.0, 0.4, 1.6, None, True, "5MHz"),
                           (2.0, 0.4, 1.6, None, False, "50kHz")]
    assert found[2.0, 0.4, 1.6, None, True, "5MHz"].text() == text


@pytest.mark.parametrize("garbled", [
    "[miss W=2 L=0.4um I=1.6uA f=50kHz +2.31dB]",
    "[miss W=2um L=0.4um I=1.6uA f=50kHz +2.3dB]",
    "[miss W=2um L=0.4um I=1.6uA f=50k +2.31dB]",
    "[miss W=2um L=0.4um I=1.6uA f=50kHz +2.31dB",
    "[miss W=2um L=0.4um f=50kHz +2.31dB]",
    "[ miss W=2um L=0.4um I=1.6uA f=50kHz +2.31dB]",
    "[Miss W=2um L=0.4um I=1.6uA f=50kHz +2.31dB]",
    "[miss  W=2um L=0.4um I=1.6uA f=50kHz +2.31dB]",
    "[miss W=2um L=0.4um I=1.6uA well=source f=50kHz +2.31dB]",
    "[miss W=2um L=0.4um I=1.6uA well=VDD f=50kHz +2.31dB]",
    "[miss W=2um L=0.4um I=1.6uA well= f=50kHz +2.31dB]",
    "[miss W=2um L=0.4um I=1.6uA  well=vdd f=50kHz +2.31dB]",
    "[miss W=2um L=0.4um I=1.6uA f=50kHz well=vdd +2.31dB]",
    "[miss well=vdd W=2um L=0.4um I=1.6uA f=50kHz +2.31dB]",
    "[miss W=2um L=0.4um I=1.6uA well=vdd well=vdd f=50kHz +2.31dB]",
    "[miss W=2um L=0.4um I=1.6uA mirror=8um f=50kHz +2.31dB]",
    "[miss W=2um L=0.4um I=1.6uA well=vdd mirror=8um/3 f=50kHz +2.31dB]",
])
def test_a_garbled_listing_fails(garbled):
    with pytest.raises(check_model.CheckError, match="is garbled"):
        check_model.parse_listed(f"reason {garbled} and more")


def test_a_listing_given_twice_fails():
    with pytest.raises(check_model.CheckError, match="listed twice"):
        check_model.parse_listed(f"{LISTING} {LISTING}")
    with pytest.raises(check_model.CheckError, match="listed twice"):
        check_model.parse_listed(f"{WELL_LISTING} {WELL_LISTING.replace('+2.31', '+2.40')}")


def test_a_reason_without_listings_lists_nothing():
    assert check_model.parse_listed("the rule of finding 9 stays open; no misses") == {}


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\n\n" + "\n".join(rows) + "\n")
    return path


def test_pending_row_is_read(tmp_path):
    path = pending(tmp_path, "pownoise:r1:other    something",
                   f"{check_model.PENDING_KEY}    open {LISTING}")
    assert check_model.pending_reason(path) == f"open {LISTING}"


def test_pending_without_the_row_lists_nothing(tmp_path):
    assert check_model.pending_reason(pending(tmp_path, "pownoise:r1:other  x")) == ""


def test_pending_missing_or_doubled_fails(tmp_path):
    with pytest.raises(check_model.CheckError, match="missing"):
        check_model.pending_reason(tmp_path / "none")
    path = pending(tmp_path, f"{check_model.PENDING_KEY}  a", f"{check_model.PENDING_KEY}  b")
    with pytest.raises(check_model.CheckError, match="there twice"):
        check_model.pending_reason(path)


def test_committed_pending_row_parses():
    reason = check_model.pending_reason(ROOT / "signoff" / "pending")
    check_model.parse_listed(reason)


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

def test_grid_has_five_widths_four_currents_and_three_lengths():
    points = check_model.grid(large=(), optima=(), well=(), mirrors=())
    widths = sorted({point.w_um for point in points})
    assert len(widths) >= 5 and widths[0] == 2.0
    lengths = sorted({point.l_um for point in points})
    assert len(lengths) >= 3
    for length in lengths:
        currents = {point.i_ua for point in points if point.l_um == length}
        assert len(currents) >= 4
    assert len(points) == len(widths) * sum(len(each.currents_ua)
                                            for each in check_model.LENGTHS)
    assert check_model.CORNER == "tt"


def test_large_pairs_optima_and_well_points_follow_the_product_grid():
    points = check_model.grid()
    extra = (*check_model.LARGE_PAIRS, *check_model.OPTIMA, *check_model.EARLIER_OPTIMA,
             *check_model.WELL_AT_VDD, *check_model.MIRRORS)
    base = check_model.grid(large=(), optima=(), well=(), mirrors=())
    assert len(points) == len(base) + len(extra)
    assert [point.w_um for point in points[-len(extra):]] == [row[0] for row in extra]


def test_the_model_is_told_where_the_pairs_bulk_sits():
    points = check_model.grid()
    wells = [point for point in points if point.well_at_vdd]
    assert len(wells) == len(check_model.WELL_AT_VDD) + len(check_model.MIRRORS)
    for point in points:
        assert point.design.pair_well_at_vdd is point.well_at_vdd
        assert point.label.endswith(" well=vdd") is point.well_at_vdd
    sources = {point.key[:3] for point in points if not point.well_at_vdd}
    assert {point.key[:3] for point in wells if point.mirror is None} <= sources
    assert len({point.key for point in points}) == len(points)

    # Every large pair, every present optimum and one small pair per length
    rows = {row[:3] for row in check_model.WELL_AT_VDD}
    assert {row[:3] for row in (*check_model.LARGE_PAIRS, *check_model.OPTIMA)} <= rows
    for length in check_model.LENGTHS:
        assert any(l_um == length.l_um and w_um in check_model.WIDTHS_UM
                   and i_ua in length.currents_ua for w_um, l_um, i_ua in rows)

    # The stacked design keeps each point's well
    design = check_model.stacked(points)
    assert list(np.ravel(design.pair_well_at_vdd)) == [point.well_at_vdd for point in points]


def test_mirror_points_hold_their_mirror_at_its_gm_id():
    noise_model = model.Model("tt", TABLES, FIT)
    points = check_model.grid(lengths=(), large=(), optima=(), well=())
    assert len(points) == 2 * 2 * len(check_model.MIRROR_GM_ID)
    assert {point.mirror[1] for point in points} == {3.0, 6.0, 10.0, 25.0}
    assert len({point.mirror[0] for point in points}) == 2
    noise = noise_model.noise(check_model.stacked(points), 50e3)
    for index, point in enumerate(points):
        gm_id = float(np.ravel(noise.op["ML1"].gm_id)[index])
        assert gm_id == pytest.approx(point.mirror[1], rel=0.02), point.label
        assert point.design.mirror_l_um == point.mirror[0]


def test_listed_form_with_a_mirror_reads_back():
    text = "[miss W=100um L=1um I=10uA mirror=8um/25 well=vdd f=5MHz +2.31dB]"
    listed = check_model.parse_listed(f"x {text} y")
    entry = next(iter(listed.values()))
    assert entry.mirror == (8.0, 25.0) and entry.well_at_vdd
    assert entry.text() == text


def test_optima_lie_where_the_model_is_least_noisy():
    # Each optimum beats its neighbours in W and L at its own current
    noise_model = model.Model("tt", TABLES, FIT)
    for width, l_um, current, mirror, tail in check_model.OPTIMA:
        designs = [check_model.point(w, l, current, mirror, tail).design
                   for w, l in ((width, l_um), (width * 0.8, l_um), (width * 1.25, l_um),
                                (width, 0.5))]
        figures = [float(noise_model.noise(design, 50e3).amplifier_a2_hz)
                   for design in designs]
        assert figures[0] == min(figures), (width, figures)


def test_large_pairs_see_the_gate_capacitance():
    # A model that shaped M1 by C_GD, as M2 is, would move the largest pair
    # by more than the 2 dB limit plus the model's own error there.
    noise_model = model.Model("tt", TABLES, FIT)
    points = check_model.grid(lengths=(), large=check_model.LARGE_PAIRS, well=())
    noise = noise_model.noise(check_model.stacked(points), np.array([[500e3]]))
    amplifier = noise.amplifier_a2_hz[:, 0]
    without = amplifier - noise.parts["M1"][:, 0] + noise.parts["M2"][:, 0]
    shift_db = 10 * np.log10(without / amplifier)
    assert shift_db[0] > -0.5
    assert shift_db.min() < -2.5


@pytest.fixture(scope="module")
def predicted():
    noise_model = model.Model("tt", TABLES, FIT)
    return check_model.predict(noise_model, check_model.grid())


def test_every_device_but_the_optima_lies_in_the_fits_span(predicted):
    # An optimum's pair may lie in weak inversion beyond the span, its loads never
    optima = {row[:3] for row in (*check_model.OPTIMA, *check_model.EARLIER_OPTIMA)}
    for index, point in enumerate(check_model.grid()):
        gm_id = predicted.gm_id[index]
        if point.key[:3] in optima:
            expected = [] if flicker.in_span(gm_id) else ["pair"]
            assert predicted.outside[index] == expected, point.label
            assert gm_id > flicker.GM_ID_LOW, point.label
        else:
            assert not predicted.outside[index], point.label
            assert flicker.GM_ID_LOW <= gm_id <= flicker.GM_ID_HIGH, point.label


def test_model_puts_the_pair_at_its_own_vsb(predicted):
    for index, point in enumerate(check_model.grid()):
        if point.well_at_vdd:
            assert 0.4 < predicted.vsb_v[index] < 1.2, point.label
        else:
            assert predicted.vsb_v[index] == 0.0, point.label


def test_grid_holds_flicker_bound_small_pairs_and_thermal_bound_points(predicted):
    points = check_model.grid()
    bound = [point for point, value in zip(points, predicted.flicker_db)
             if value >= check_model.FLICKER_MARGIN_DB]
    assert bound and all(point.w_um * point.l_um <= 12 for point in bound)
    assert np.min(predicted.flicker_db) < -3


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def check(tmp_path, pending_path=None, tables=TABLES, fit=FIT):
    if pending_path is None:
        pending_path = pending(tmp_path, "pownoise:r1:other  x")
    return cli.main(["check-model", "--tables", str(tables), "--fit", str(fit),
                     "--pending", str(pending_path), "--work", str(tmp_path / "work"),
                     "--workers", "2"])


@pytest.fixture
def two_points(monkeypatch):
    """The two most flicker-bound points of the grid, W = 2 and 3 um."""
    points = [point for point in check_model.grid()
              if point.l_um == 0.4 and point.i_ua == 3.5 and point.w_um <= 3]
    monkeypatch.setattr(check_model, "grid", lambda: points)
    return points


def spoil(monkeypatch, index, column):
    """The model's figure of one point at one frequency raised by 2.5 dB."""
    real = check_model.predict

    def predict(noise_model, points):
        result = real(noise_model, points)
        result.amplifier_pa[index, column] *= 10 ** (2.5 / 20)
        return result

    monkeypatch.setattr(check_model, "predict", predict)


def compared_db(tmp_path, w_um, well, freq):
    """Model over ngspice of one point as the run wrote it to results.csv."""
    with (tmp_path / "work" / "results.csv").open() as stream:
        rows = [row for row in csv.DictReader(stream)
                if (float(row["w_um"]), row["well"], row["freq"]) == (w_um, well, freq)]
    assert len(rows) == 1
    return float(rows[0]["diff_db"])


@pytest.fixture
def spoiled(monkeypatch, two_points):
    """The first point at 50 kHz raised by 2.5 dB."""
    spoil(monkeypatch, 0, 0)
    return two_points


def test_a_spoiled_point_fails_the_run(tmp_path, capsys, spoiled):
    assert check(tmp_path) == 1
    out = capsys.readouterr().out
    figure = compared_db(tmp_path, 2.0, "source", "50kHz")
    assert figure > check_model.LIMIT_DB
    assert "check-model: FAIL, 1 of 6 comparisons more than 2 dB off and not listed" in out
    assert f"W=2um L=0.4um I=3.5uA at 50kHz {figure:+.2f} dB" in out


def test_the_spoiled_point_passes_once_listed(tmp_path, capsys, spoiled):
    listing = "[miss W=2um L=0.4um I=3.5uA f=50kHz +2.67dB]"
    path = pending(tmp_path, f"{check_model.PENDING_KEY}    model off by {listing}")
    assert check(tmp_path, path) == 0
    out = capsys.readouterr().out
    figure = compared_db(tmp_path, 2.0, "source", "50kHz")
    assert f"check-model: listed miss [miss W=2um L=0.4um I=3.5uA f=50kHz {figure:+.2f}dB]" in out
    assert "check-model: PASS" in out


@pytest.fixture
def well_points(monkeypatch):
    """The most flicker-bound point with the bulk on its source, and the
    400/1.0 um pair with its well at vdd, raised by 2.5 dB at 5 MHz."""
    points = [point for point in check_model.grid()
              if point.key in ((2.0, 0.4, 3.5, None, False), (400.0, 1.0, 54.0, None, True))]
    assert len(points) == 2
    monkeypatch.setattr(check_model, "grid", lambda: points)
    spoil(monkeypatch, 1, 2)
    return points


def test_a_spoiled_point_with_the_well_at_vdd_fails_the_run(tmp_path, capsys, well_points):
    assert check(tmp_path) == 1
    out = capsys.readouterr().out
    figure = compared_db(tmp_path, 400.0, "vdd", "5MHz")
    assert figure > check_model.LIMIT_DB
    assert "1 with the pair's bulk on its source and 1 with its well at vdd" in out
    assert f"W=400um L=1um I=54uA well=vdd at 5MHz {figure:+.2f} dB" in out
    assert "check-model: worst at   5MHz with the well at vdd: " in out

    # Listed on the source, the point still fails
    listing = "[miss W=400um L=1um I=54uA f=5MHz +2.50dB]"
    path = pending(tmp_path, f"{check_model.PENDING_KEY}    model off by {listing}")
    assert check(tmp_path, path) == 1
    out = capsys.readouterr().out
    assert f"listed misses not on the grid: {listing}" in out


def test_the_spoiled_well_point_passes_once_listed(tmp_path, capsys, well_points):
    listing = "[miss W=400um L=1um I=54uA well=vdd f=5MHz +2.50dB]"
    path = pending(tmp_path, f"{check_model.PENDING_KEY}    model off by {listing}")
    assert check(tmp_path, path) == 0
    out = capsys.readouterr().out
    figure = compared_db(tmp_path, 400.0, "vdd", "5MHz")
    assert (f"check-model: listed miss [miss W=400um L=1um I=54uA well=vdd f=5MHz "
            f"{figure:+.2f}dB]") in out
    assert "check-model: PASS" in out

    # The bench ran with the pair's well at vdd, at the model's V_SB
    with (tmp_path / "work" / "results.csv").open() as stream:
        rows = {row["well"]: row for row in csv.DictReader(stream)}
    assert float(rows["source"]["bench_vsb_v"]) == 0.0
    assert float(rows["vdd"]["bench_vsb_v"]) == pytest.approx(float(rows["vdd"]["vsb_v"]),
                                                              abs=0.01)
    assert "well at vdd" in (tmp_path / "work" / "point_001" / "run.sp").read_text()


def test_a_garbled_listing_fails_the_run(tmp_path, capsys, two_points):
    path = pending(tmp_path, f"{check_model.PENDING_KEY}    [miss W=2um L=0.4um I=1.6uA]")
    assert check(tmp_path, path) == 1
    assert "is garbled" in capsys.readouterr().err


def test_a_deck_that_prints_no_noise_figure_fails_the_run(tmp_path, capsys, monkeypatch,
                                                          two_points):
    real = pair_bench.deck

    def silent(*args, **kwargs):
        return "\n".join(line for line in real(*args, **kwargs).splitlines()
                         if not line.startswith('echo "in_5meg'))

    monkeypatch.setattr(pair_bench, "deck", silent)
    assert check(tmp_path) == 1
    assert "not printed: in_5meg" in capsys.readouterr().err


def test_missing_tables_fail_the_run(tmp_path, capsys):
    assert check(tmp_path, tables=tmp_path / "none") == 1
    assert re.search(r"table .*sg13_hv_\w+_tt\.npz missing", capsys.readouterr().err)


def test_garbled_tables_fail_the_run(tmp_path, capsys):
    folder = tmp_path / "tables"
    folder.mkdir()
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        (folder / f"{device}_tt.npz").write_bytes(b"PK\x03\x04 not a table")
    assert check(tmp_path, tables=folder) == 1
    assert "is not a readable .npz" in capsys.readouterr().err


def test_garbled_fit_fails_the_run(tmp_path, capsys):
    fit = tmp_path / "fit.json"
    fit.write_text('{"fits": [{"device": "sg13_hv_pmos"}]}')
    assert check(tmp_path, fit=fit) == 1
    assert "can't be read" in capsys.readouterr().err


def test_a_short_run_of_the_real_grid_passes(tmp_path, capsys, two_points):
    assert check(tmp_path) == 0
    out = capsys.readouterr().out
    assert "check-model: worst at  50kHz:" in out
    assert (tmp_path / "work" / "results.csv").is_file()
