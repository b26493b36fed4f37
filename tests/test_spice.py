# ----------------------------------------------------------------------------
# test_spice.py   Tests of the ngspice runner
# ----------------------------------------------------------------------------
import stat

import pytest

from pownoise import spice

DIVIDER = """* divider
V1 a 0 2
R1 a b 1k
R2 b 0 1k
.control
op
let half = v(b)
{lines}
.endc
.end
"""


def divider(*lines):
    return DIVIDER.format(lines="\n".join(lines))


# ----------------------------------------------------------------------------
# Runs that pass
# ----------------------------------------------------------------------------

def test_figures_are_returned(tmp_path):
    deck = divider('echo "half = $&half"', 'echo "twice = 2.5e-3"')
    figures = spice.run(deck, ["half"], tmp_path / "run")
    assert figures["half"] == pytest.approx(1.0)
    assert figures["twice"] == pytest.approx(2.5e-3)


def test_run_folder_holds_deck_log_and_start_up_file(tmp_path):
    folder = tmp_path / "run"
    spice.run(divider('echo "half = $&half"'), ["half"], folder, seed=7)
    init = (folder / ".spiceinit").read_text()
    assert init.startswith(spice.SPICEINIT.read_text())
    assert "set num_threads=1" in init
    assert "set rndseed=7" in init
    assert (folder / "run.sp").is_file()
    assert "half = 1" in (folder / "run.log").read_text()


def test_kit_models_load_whatever_the_environment_says(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    deck = """* one hv nmos
.lib cornerMOShv.lib mos_tt
Vd d 0 1
Vg g 0 1
XM1 d g 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
.control
op
let id = -i(Vd) * 1e6
echo "id_ua = $&id"
.endc
.end
"""
    figures = spice.run(deck, ["id_ua"], tmp_path / "run")
    assert 1 < figures["id_ua"] < 100


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run(divider(), [], tmp_path / "run", ngspice=str(tmp_path / "none"))


def test_missing_kit_start_up_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SPICEINIT", tmp_path / "nokit" / ".spiceinit")
    with pytest.raises(spice.SpiceError, match="kit start-up file missing"):
        spice.run(divider(), [], tmp_path / "run")


def test_nonzero_exit_fails(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'half = 1'\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run(divider(), ["half"], tmp_path / "run", ngspice=str(fake))


def test_error_line_fails(tmp_path):
    deck = divider("let wrong = nosuch", 'echo "half = $&half"')
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        spice.run(deck, ["half"], tmp_path / "run")


def test_failed_measure_fails(tmp_path):
    deck = """* measure out of range
V1 a 0 pulse(0 1 1u 1n 1n 1 2)
R1 a b 1k
C1 b 0 1n
.control
tran 10n 5u
meas tran late find v(b) at=9u
echo "half = 0.5"
.endc
.end
"""
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        spice.run(deck, ["half"], tmp_path / "run")


def test_missing_figure_fails(tmp_path):
    deck = divider('echo "other = $&half"')
    with pytest.raises(spice.SpiceError, match="not printed: half"):
        spice.run(deck, ["half"], tmp_path / "run")


def test_unparsable_figure_fails(tmp_path):
    deck = divider('echo "half = 1,0"')
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.run(deck, ["half"], tmp_path / "run")


def test_figure_that_is_not_finite_fails(tmp_path):
    deck = divider('echo "half = nan"')
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.run(deck, ["half"], tmp_path / "run")


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, last", [("1.0", "2.5e+01"), ("2.5e+01", "1.0")])
def test_last_value_of_a_name_counts(first, last):
    text = f"gain = {first}\nnote: x\ngain  =  {last} at= 3\n"
    assert spice.parse(text, ["gain"]) == {"gain": float(last)}


def test_unread_words_are_ignored_unless_expected():
    text = "title = first\nvalue = 3\n"
    assert spice.parse(text, ["value"]) == {"value": 3.0}
    with pytest.raises(spice.SpiceError, match="title = first is not a number"):
        spice.parse(text, ["title"])


def test_empty_log_fails():
    with pytest.raises(spice.SpiceError, match="not printed: a, b"):
        spice.parse("", ["a", "b"])


# ----------------------------------------------------------------------------
# Several runs through an executor
# ----------------------------------------------------------------------------

def scaled(factor):
    return divider(f"let value = half * {factor}", 'echo "value = $&value"')


def test_runs_keep_their_order(tmp_path):
    jobs = [spice.Job(scaled(factor), ["value"], tmp_path / f"run{factor}", name=f"x{factor}")
            for factor in (3, 1, 2)]
    figures = spice.run_many(jobs)
    assert [each["value"] for each in figures] == pytest.approx([3, 1, 2])


def test_a_given_executor_is_used_and_left_open(tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as executor:
        jobs = [spice.Job(scaled(factor), ["value"], tmp_path / f"run{factor}")
                for factor in (1, 2)]
        assert len(spice.run_many(jobs, executor=executor)) == 2
        assert executor.submit(lambda: 5).result() == 5


def test_a_failed_run_among_good_ones_names_its_deck(tmp_path):
    jobs = [spice.Job(scaled(1), ["value"], tmp_path / "good", name="good"),
            spice.Job(divider(), ["value"], tmp_path / "silent", name="silent")]
    with pytest.raises(spice.SpiceError, match="deck silent: not printed: value"):
        spice.run_many(jobs)


def test_single_run_error_names_the_deck(tmp_path):
    with pytest.raises(spice.SpiceError, match="deck divider: not printed: half"):
        spice.run(divider(), ["half"], tmp_path / "run", name="divider")


# ----------------------------------------------------------------------------
# Data files written by wrdata
# ----------------------------------------------------------------------------

def test_columns_of_a_sweep_are_read(tmp_path):
    deck = """* sweep
V1 a 0 0
R1 a b 1k
R2 b 0 1k
.control
set wr_singlescale
set wr_vecnames
dc V1 0 1 0.25
let half = v(b)
let twice = 2 * v(a)
wrdata sweep.dat half twice
.endc
.end
"""
    spice.run(deck, [], tmp_path / "run")
    columns = spice.read_columns(tmp_path / "run" / "sweep.dat", ["twice", "half"], 5)
    assert columns["half"] == pytest.approx([0, 0.125, 0.25, 0.375, 0.5])
    assert columns["twice"] == pytest.approx([0, 0.5, 1, 1.5, 2])


def _data(tmp_path, text):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    return path


@pytest.mark.parametrize("rows, good", [(3, True), (2, False), (4, False)])
def test_row_count_must_match(tmp_path, rows, good):
    path = _data(tmp_path, " v-sweep a\n0 1\n1 2\n2 3\n")
    if good:
        assert list(spice.read_columns(path, ["a"], rows)["a"]) == [1, 2, 3]
    else:
        with pytest.raises(spice.SpiceError, match=f"3 rows where {rows} were expected"):
            spice.read_columns(path, ["a"], rows)


@pytest.mark.parametrize("text, message", [
    ("", "data file empty"),
    (" v-sweep a\n0 1\n", "no column b"),
    (" v-sweep a b\n0 1\n", "a row does not have 3 columns"),
    (" v-sweep a b\n0 1 x\n", "a value is not a number"),
    (" v-sweep a b\n0 1 nan\n", "a value is not finite"),
])
def test_garbled_data_file_fails(tmp_path, text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_columns(_data(tmp_path, text), ["a", "b"], 1)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="data file missing"):
        spice.read_columns(tmp_path / "none.dat", ["a"], 1)
