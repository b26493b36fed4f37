# ----------------------------------------------------------------------------
# test_check_design.py   Predictions against signed-off figures
# ----------------------------------------------------------------------------

from dataclasses import fields

import pytest

from pownoise import check_design, design
from pownoise.check_design import FIGURES, CheckError

HEAD = "figure,corner,value,unit\n"

# Signed-off figures of one corner, one per gated figure
MEASURED = {"supply": 0.14, "crossover": 10.0, "phase_margin": 80.0, "loop_gain": 700.0,
            "swing_high": 2.3, "swing_low": 0.6, "powerup": 1.0, "offset_mean": -1.0,
            "offset_3sigma": 1.3}


def prediction(corner="tt", **values):
    """A Prediction that meets MEASURED exactly unless told otherwise."""
    exact = {"supply_ma": 0.14, "crossover_mhz": 10.0, "phase_margin_deg": 80.0,
             "loop_gain_10hz": 700.0, "swing_high_v": 2.3, "swing_low_v": 0.6,
             "offset_mv": -1.0, "sigma3_mv": 1.3}
    exact.update(values)
    filled = {item.name: 0.0 for item in fields(design.Prediction)}
    filled.update(exact, corner=corner)
    return design.Prediction(**filled)


def measured(corner="tt", **values):
    figures = dict(MEASURED, **values)
    return {(name, corner): value for name, value in figures.items()}


def verdict(predicted, listed=()):
    entries = check_design.compare([predicted], measured())
    return check_design.judge(entries, set(listed))


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, inside, outside", [
    ("supply_ma",        0.14 * 1.0999, 0.14 * 1.1001),
    ("supply_ma",        0.14 * 0.9001, 0.14 * 0.8999),
    ("crossover_mhz",    10.999,        11.001),
    ("crossover_mhz",    9.001,         8.999),
    ("phase_margin_deg", 84.999,        85.001),
    ("phase_margin_deg", 75.001,        74.999),
    ("loop_gain_10hz",   700 * 10 ** (2.999 / 20), 700 * 10 ** (3.001 / 20)),
    ("loop_gain_10hz",   700 / 10 ** (2.999 / 20), 700 / 10 ** (3.001 / 20)),
    ("swing_high_v",     2.3999,        2.4001),
    ("swing_low_v",      0.5001,        0.4999),
    ("offset_mv",        -1.4999,       -1.5001),
    ("offset_mv",        -0.5001,       -0.4999),
    ("sigma3_mv",        1.3 * 1.2999,  1.3 * 1.3001),
    ("sigma3_mv",        1.3 * 0.7001,  1.3 * 0.6999),
])
def test_just_past_each_limit(name, inside, outside):
    failures, kept, healed = verdict(prediction(**{name: inside}))
    assert not failures
    failures, kept, healed = verdict(prediction(**{name: outside}))
    figures = [figure.name for figure in FIGURES.values() if figure.attribute == name]
    assert sorted(failure.split()[0] for failure in failures) == sorted(figures)


def test_offset_of_the_wrong_sign_fails_its_mean_alone():
    failures, _, _ = verdict(prediction(offset_mv=+1.0))
    assert len(failures) == 1 and failures[0].startswith("offset_mean at tt")


def test_negative_loop_gain_misses():
    failures, _, _ = verdict(prediction(loop_gain_10hz=-700.0))
    assert failures and "loop_gain" in failures[0]


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

def test_listed_miss_is_kept_not_failed():
    listed = check_design.parse_listed("text [miss crossover tt +12.3%] more")
    failures, kept, healed = verdict(prediction(crossover_mhz=12.3), listed)
    assert not failures
    assert [entry.figure.name for entry in kept] == ["crossover"]
    assert kept[0].listed_text() == "[miss crossover tt +23.0%]"


def test_listed_miss_that_meets_its_limit_is_reported():
    failures, kept, healed = verdict(prediction(), {("crossover", "tt")})
    assert not failures and not kept
    assert [entry.figure.name for entry in healed] == ["crossover"]


def test_listed_miss_without_a_figure_fails():
    failures, _, _ = verdict(prediction(), {("crossover", "fs")})
    assert failures and "crossover fs" in failures[0]


@pytest.mark.parametrize("reason, message", [
    ("[miss crossover tt]", "garbled"),
    ("[miss speed tt +1%]", "garbled"),
    ("[miss crossover nokit +1%]", "garbled"),
    ("[miss crossover tt +1%] [miss crossover tt -2%]", "listed twice"),
    ("[miss crossover tt +1%", "garbled"),
])
def test_garbled_listing_fails(reason, message):
    with pytest.raises(CheckError, match=message):
        check_design.parse_listed(reason)


# ----------------------------------------------------------------------------
# Figure files
# ----------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def whole_file():
    rows = [f"{name},tt,{value},x" for name, value in MEASURED.items()]
    return HEAD + "\n".join(rows) + "\n"


def test_figure_file_reads(tmp_path):
    values = check_design.read_measured(write(tmp_path / "f.csv", "# made by\n" + whole_file()))
    assert values == measured()


@pytest.mark.parametrize("text, message", [
    ("figure,corner,value\n", "first line must be"),
    (whole_file() + "supply,tt,1,mA,extra\n", "has 5 fields"),
    (whole_file() + "speed,tt,1,x\n", "unknown figure 'speed'"),
    (whole_file().replace("supply,tt,0.14", "supply,tt,lots"), "'lots' is not a number"),
    (whole_file().replace("supply,tt,0.14", "supply,tt,nan"), "'nan' is not finite"),
    (whole_file() + "supply,tt,0.2,mA\n", "supply at tt is there twice"),
    (HEAD + "supply,tt,0.14,mA\n", "holds no crossover"),
])
def test_bad_figure_file_fails(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        check_design.read_measured(write(tmp_path / "f.csv", text))


def test_missing_figure_file_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        check_design.read_measured(tmp_path / "none.csv")


def test_unknown_corner_in_figure_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="unknown corner nokit"):
        check_design.read_measured(write(tmp_path / "f.csv", whole_file() + "supply,nokit,1,mA\n"))


def test_committed_figures_read():
    values = check_design.read_measured(check_design.MEASURED)
    for corner in design.CORNERS:
        for name in FIGURES:
            if not name.startswith("offset_"):
                assert (name, corner) in values
    for corner in ("tt", "ss_high_hot", "ss_low_hot", "ff_high_cold", "ff_low_cold"):
        assert ("offset_mean", corner) in values and ("offset_3sigma", corner) in values


# ----------------------------------------------------------------------------
# Collection from a sign-off run
# ----------------------------------------------------------------------------

def spec_folder(tmp_path, drop=None):
    spec, swing = tmp_path / "spec", tmp_path / "swing"
    swing.mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    for corner in design.CORNERS:
        rows += [f"supply_current,{corner},0.14,mA,layout",
                 f"phase_margin,{corner},83.7,deg,layout",
                 f"powerup,{corner},0.97,mV,layout"]
        folder = spec / "loop" / corner
        folder.mkdir(parents=True)
        log = "gain_10hz           =  7.104186e+02\ngain_10hz = 710.419\nugf = 9.75134\n"
        if drop != corner:
            (folder / "run.log").write_text(log)
        (swing / f"{corner}.log").write_text(f"swing {corner}: gain0=702.37, high=2.3019, "
                                             "low=0.57014\n")
    rows += ['offset_3sigma,"tt, 3sigma of 40 samples",-2.3657,mV,layout',
             'offset_3sigma,"tt, 3sigma of 40 samples",0.2490,mV,layout']
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return spec, swing


def test_collect_reads_every_figure(tmp_path):
    rows = check_design.collect(*spec_folder(tmp_path))
    found = {(name, corner): value for name, corner, value, _ in rows}
    assert found["loop_gain", "tt"] == pytest.approx(710.419, abs=0)
    assert found["crossover", "fs"] == pytest.approx(9.75134, abs=0)
    assert found["swing_high", "sf"] == pytest.approx(2.3019, abs=0)
    assert found["swing_low", "sf"] == pytest.approx(0.57014, abs=0)
    assert found["offset_3sigma", "tt"] == pytest.approx((2.3657 + 0.2490) / 2, rel=1e-12)
    assert found["offset_mean", "tt"] == pytest.approx((-2.3657 + 0.2490) / 2, rel=1e-12)


def test_collect_without_a_loop_log_fails(tmp_path):
    with pytest.raises(CheckError, match="run.log missing"):
        check_design.collect(*spec_folder(tmp_path, drop="ss_low_hot"))


def test_collect_of_a_log_without_its_figure_fails(tmp_path):
    spec, swing = spec_folder(tmp_path)
    (swing / "tt.log").write_text("swing tt: gain0=702.37\n")
    with pytest.raises(CheckError, match="prints no high"):
        check_design.collect(spec, swing)
