# ----------------------------------------------------------------------------
# test_optimize.py   Requests, margins and searches of pownoise size
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pownoise import cli, design, optimize, tables
from pownoise.optimize import CONSTRAINTS, SizeError

BLOCK = optimize.Request(10e-12, 1.5e-12, 100e3, 50e3, 0.3e-3)
ARGUMENTS = ["--cdut", "10p", "--cfb", "1.5p", "--rf", "100k", "--freq", "50k",
             "--idd", "0.3m"]

built = pytest.mark.skipif(not tables.path("sg13_hv_pmos", "tt").is_file(),
                           reason="needs the tables of make tables")


@pytest.fixture(scope="module")
def evaluator():
    return optimize.Evaluator(BLOCK)


# ----------------------------------------------------------------------------
# Request
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, number", [
    ("10p", 10e-12), ("1.5p", 1.5e-12), ("100k", 100e3), ("0.3m", 0.3e-3), ("10M", 10e6),
    ("1.5e-12", 1.5e-12), ("50", 50.0), ("2u", 2e-6)])
def test_values_with_prefixes(text, number):
    assert optimize.value(text, "x") == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("text", ["10x", "", "p", "1.5pp", "ten"])
def test_garbled_value_fails(text):
    with pytest.raises(SizeError, match="is not a number with a prefix"):
        optimize.value(text, "cdut")


@pytest.mark.parametrize("change, message", [
    (dict(c_dut_f=0.0), "--cdut 0 is not positive"),
    (dict(c_f_f=-1e-12), "--cfb -1e-12 is not positive"),
    (dict(r_f_ohm=0.0), "--rf 0 is not positive"),
    (dict(freq_hz=-5.0), "--freq -5 is not positive"),
    (dict(idd_a=0.0), "--idd 0 is not positive"),
    (dict(r_dut_ohm=0.0), "--rdut 0 is not positive"),
    (dict(min_bw_hz=math.inf), "--min-bw inf is not finite"),
])
def test_bad_request_fails(change, message):
    fields = dict(c_dut_f=10e-12, c_f_f=1.5e-12, r_f_ohm=100e3, freq_hz=50e3, idd_a=0.3e-3)
    fields.update(change)
    with pytest.raises(SizeError, match=message):
        optimize.Request(**fields).check()


def test_box_round_trip():
    variables = {"pair_w_um": np.array([2.0, 400.0]), "pair_l_um": np.array([0.4, 1.0]),
                 "pair_i_ua": np.array([1.0, 50.0]), "mirror_l_um": np.array([8.0, 4.0]),
                 "mirror_gm_id": np.array([25.0, 5.9])}
    unit = optimize.unit_of(variables)
    assert unit[0, 0] == pytest.approx(0.0, abs=1e-12)
    assert unit[0, 3] == pytest.approx(1.0, abs=1e-12)
    back = optimize.physical(unit)
    for name, number in variables.items():
        assert back[name] == pytest.approx(number, rel=1e-12)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def figures(**change):
    """Figures of one design at one corner that meet every bound of BLOCK."""
    base = {"supply_a": 0.2e-3, "zt_ohm": 100e3, "f3db_hz": 1e6, "crossover_hz": 10e6,
            "phase_margin_deg": 80.0, "loop_gain": 700.0, "offset_v": -1e-3,
            "headroom_v": 0.4, "cascode_v": 0.2, "mirror_v": 0.1, "swing_high": 0.8,
            "swing_low": 0.8}
    base.update(change)
    return {name: np.array([number]) for name, number in base.items()}


def margin(evaluator, name, **change):
    return float(evaluator.margins(figures(**change))[name][0])


@built
@pytest.mark.parametrize("name, inside, outside", [
    ("supply", dict(supply_a=0.285e-3 * 0.999), dict(supply_a=0.285e-3 * 1.001)),
    ("loop_gain", dict(loop_gain=10 ** (40.501 / 20)), dict(loop_gain=10 ** (40.499 / 20))),
    ("bandwidth", dict(f3db_hz=220.1e3), dict(f3db_hz=219.9e3)),
    ("phase_margin", dict(phase_margin_deg=55.01), dict(phase_margin_deg=54.99)),
    ("transimpedance", dict(zt_ohm=123.74e3), dict(zt_ohm=123.76e3)),
    ("transimpedance", dict(zt_ohm=76.26e3), dict(zt_ohm=76.24e3)),
    ("offset", dict(offset_v=-1.899e-3), dict(offset_v=-1.901e-3)),
    ("offset", dict(offset_v=+1.899e-3), dict(offset_v=+1.901e-3)),
    ("headroom", dict(headroom_v=0.111), dict(headroom_v=0.109)),
    ("cascode", dict(cascode_v=0.011), dict(cascode_v=0.009)),
    ("mirror", dict(mirror_v=0.011), dict(mirror_v=0.009)),
    ("swing_high", dict(swing_high=0.521), dict(swing_high=0.519)),
    ("swing_low", dict(swing_low=0.521), dict(swing_low=0.519)),
])
def test_each_margin_just_past_its_bound(evaluator, name, inside, outside):
    assert margin(evaluator, name, **inside) > 0
    assert margin(evaluator, name, **outside) < 0


@built
def test_the_written_design_is_held_to_the_command_s_own_bounds(evaluator):
    past = dict(supply_a=0.3e-3 * 0.99)
    assert margin(evaluator, "supply", **past) < 0
    assert float(evaluator.margins(figures(**past), tightened=False)["supply"][0]) > 0


def test_steps_turn_inward_at_the_upper_edge():
    step = optimize.STEP
    unit = np.array([0.0, 0.5, 1.0, 1.0 - step / 2, 1.0 - 2 * step])
    assert list(optimize.lengths(unit)) == [optimize.STEP, optimize.STEP, -optimize.STEP,
                                            -optimize.STEP, optimize.STEP]
    for step in optimize.steps(unit):
        assert np.all((unit + step >= 0) & (unit + step <= 1))
        assert np.count_nonzero(step) == 1


@built
def test_a_figure_outside_the_tables_is_infeasible_not_an_error(evaluator):
    assert margin(evaluator, "phase_margin", phase_margin_deg=np.nan) == optimize.INFEASIBLE


def test_starts_take_the_quietest_feasible_in_either_order():
    units = np.array([[0.1] * 5, [0.5] * 5, [0.9] * 5])
    good = np.zeros((len(CONSTRAINTS), 7))
    bad = good.copy()
    bad[0, 3] = -1.0
    for noise in ([-250.0, -251.0, -260.0], [-251.0, -250.0, -260.0]):
        chosen = optimize.starts(units, np.array(noise), np.array([good, good, bad]), count=1)
        assert chosen == [int(np.argmin(noise[:2]))]


def test_starts_keep_their_distance():
    units = np.array([[0.5] * 5, [0.51] * 5, [0.9] * 5])
    margins = np.zeros((3, len(CONSTRAINTS), 7))
    chosen = optimize.starts(units, np.array([-3.0, -2.0, -1.0]), margins, count=2)
    assert chosen == [0, 2]


def test_a_bound_that_every_sample_breaks_is_named_first():
    margins = np.ones((2, len(CONSTRAINTS), 7))
    margins[:, CONSTRAINTS.index("loop_gain"), 2] = [-3.0, -2.0]
    margins[:, CONSTRAINTS.index("phase_margin"), :] = optimize.INFEASIBLE
    best, name, _, corner = optimize.nearest_miss(margins)
    assert (best, name, corner) == (1, "loop_gain", 2)


def test_otherwise_the_nearest_sample_s_worst_bound_is_named():
    margins = np.ones((2, len(CONSTRAINTS), 7))
    margins[0, CONSTRAINTS.index("offset"), 4] = -0.5
    margins[1, CONSTRAINTS.index("supply"), 6] = -0.2
    best, name, _, corner = optimize.nearest_miss(margins)
    assert (best, name, corner) == (1, "supply", 6)
    margins[1, CONSTRAINTS.index("supply"), 6] = -0.7
    best, name, _, corner = optimize.nearest_miss(margins)
    assert (best, name, corner) == (0, "offset", 4)


# ----------------------------------------------------------------------------
# Designs the search must reject or prefer
# ----------------------------------------------------------------------------

@built
def test_short_pair_with_a_weak_mirror_breaks_the_offset_bound(evaluator):
    unit = optimize.unit_of({"pair_w_um": 2000.0, "pair_l_um": 0.42, "pair_i_ua": 105.0,
                             "mirror_l_um": 2.0, "mirror_gm_id": 20.0})
    search = optimize.Search(evaluator)
    result = search.result(unit)
    assert not result.feasible
    assert result.margins[CONSTRAINTS.index("offset")].min() < 0


@built
def test_first_cut_meets_every_bound_of_the_block(evaluator):
    unit = optimize.unit_of({"pair_w_um": 400.0, "pair_l_um": 1.0, "pair_i_ua": 50.0,
                             "mirror_l_um": 4.0, "mirror_gm_id": 5.9})
    result = optimize.Search(evaluator).result(unit)
    assert result.feasible


@built
def test_a_point_past_the_supply_budget_is_infeasible(evaluator):
    unit = optimize.unit_of({"pair_w_um": 400.0, "pair_l_um": 1.0, "pair_i_ua": 120.0,
                             "mirror_l_um": 4.0, "mirror_gm_id": 5.9})
    result = optimize.Search(evaluator).result(unit)
    assert result.margins[CONSTRAINTS.index("supply")].min() < 0
    assert not result.feasible


@built
def test_grid_beats_a_poor_point(evaluator):
    poor = optimize.unit_of({"pair_w_um": 100.0, "pair_l_um": 2.0, "pair_i_ua": 20.0,
                             "mirror_l_um": 2.0, "mirror_gm_id": 10.0})
    counts = {"pair_w_um": 7, "pair_l_um": 4, "pair_i_ua": 7, "mirror_l_um": 3,
              "mirror_gm_id": 4}
    beaten, levels, own = optimize.grid_check(evaluator, poor, counts, log=lambda text: None)
    assert len(beaten) > 0
    assert np.all(levels < own.noise_db - optimize.GRID_LIMIT_DB)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (["--cdut", "0"], "--cdut 0 is not positive"),
    (["--idd", "0"], "--idd 0 is not positive"),
    (["--rf", "=-100k"], "--rf -100000 is not positive"),
    (["--freq", "fifty"], "--freq 'fifty' is not a number"),
    (["--corner", "nokit_tt"], "unknown corner nokit_tt"),
])
def test_bad_command_leaves_the_design_file(capsys, tmp_path, change, message):
    target = tmp_path / "tia.json"
    target.write_text("as it was\n")
    arguments = list(ARGUMENTS)
    flag, number = change
    if flag in arguments:
        at = arguments.index(flag)
        del arguments[at:at + 2]

    # A negative number goes as --flag=value, which argparse takes as a value
    arguments += [flag + number] if number.startswith("=") else [flag, number]
    code = cli.main(["size", *arguments, "--out", str(target)])
    error = capsys.readouterr().err
    assert code == 1
    assert message in error and len(error.strip().splitlines()) == 1
    assert target.read_text() == "as it was\n"


def test_missing_tables_fail_in_one_line(capsys, tmp_path):
    target = tmp_path / "tia.json"
    code = cli.main(["size", *ARGUMENTS, "--tables", str(tmp_path / "none"),
                     "--out", str(target)])
    error = capsys.readouterr().err
    assert code == 1
    assert "missing; `make tables` builds it" in error and len(error.strip().splitlines()) == 1
    assert not target.exists()


def test_design_file_that_is_a_folder_fails_before_the_search(capsys, tmp_path):
    code = cli.main(["size", *ARGUMENTS, "--out", str(tmp_path)])
    error = capsys.readouterr().err
    assert code == 1
    assert "is a folder, not a design file" in error


@built
@pytest.mark.parametrize("cfb, message", [("1f", "needs a cap_cmim side outside 1 to 1000 um"),
                                          ("10n", "needs a cap_cmim side outside")])
def test_feedback_capacitor_beyond_the_cell_fails(cfb, message):
    with pytest.raises(design.DesignError, match=message):
        optimize.Evaluator(optimize.Request(10e-12, optimize.value(cfb, "cfb"), 100e3, 50e3,
                                            0.3e-3))


@built
def test_own_point_past_the_budget_fails_the_grid_check(capsys, tmp_path, evaluator):
    data = design.derive(BLOCK.point({"pair_w_um": 400.0, "pair_l_um": 1.0,
                                      "pair_i_ua": 120.0, "mirror_l_um": 4.0,
                                      "mirror_gm_id": 5.9}), evaluator.surfaces)
    data["size"] = {"request": {"c_dut_f": 10e-12, "c_f_f": 1.5e-12, "r_f_ohm": 100e3,
                                "freq_hz": 50e3, "idd_a": 0.3e-3}, "corners": ["ff_low_cold"]}
    path = design.write(data, tmp_path / "tia.json")
    code = cli.main(["check-optimizer", "--design", str(path)])
    assert code == 1
    assert "own point breaks supply at ff_low_cold" in capsys.readouterr().out


@built
def test_sensor_of_one_kilohm_gets_no_design(capsys, tmp_path):
    target = tmp_path / "tia.json"
    code = cli.main(["size", *ARGUMENTS, "--rdut", "1k", "--out", str(target)])
    error = capsys.readouterr().err
    assert code == 1
    assert "no design meets the minimum loop gain of 40 dB" in error
    assert not target.exists()
