# ----------------------------------------------------------------------------
# test_cli.py   Tests of the command line
# ----------------------------------------------------------------------------
import pytest

from pownoise import cli


def _options(parser):
    return [option for action in parser._actions for option in action.option_strings
            if option not in ("-h", "--help")]


@pytest.mark.parametrize("command", ["characterize", "plot", "check-model", "model-figure"])
def test_help_explains_every_option(capsys, command):
    with pytest.raises(SystemExit) as stop:
        cli.main([command, "--help"])
    assert stop.value.code == 0
    text = capsys.readouterr().out
    sub = cli.parser()._subparsers._group_actions[0].choices[command]
    for action in sub._actions:
        assert action.help, action.option_strings
    for option in _options(sub):
        assert option in text


def test_characterize_help_names_the_sweeps(capsys):
    with pytest.raises(SystemExit):
        cli.main(["characterize", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    for words in ("from 0 to 3.3 V", "gm/ID = 2.5 to 35 1/V", "from 1 Hz to 1e+07 Hz",
                  "is 0, 0.4, 0.8, 1.2 V for sg13_hv_nmos and sg13_hv_pmos",
                  "Every limit is a count"):
        assert words in text


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit"], "kit nokit is not supported"),
    (["--max-runs", "799"], "800 ngspice runs pass the limit of 799 runs"),
    (["--max-sweep-points", "3971"], "DC sweep of 3972 points"),
    (["--workers", "0"], "--workers 0 is below 1"),
    (["--corner", "mos_tt"], "unknown MOS corner mos_tt"),
])
def test_characterize_refuses_with_a_message(capsys, tmp_path, arguments, message):
    code = cli.main(["characterize", "--out", str(tmp_path), "--work", str(tmp_path),
                     *arguments])
    assert code == 1
    assert message in capsys.readouterr().err


def test_characterize_without_ngspice_fails(capsys, tmp_path):
    code = cli.main(["characterize", "--device", "sg13_hv_nmos", "--corner", "tt",
                     "--out", str(tmp_path / "tables"), "--work", str(tmp_path / "work"),
                     "--ngspice", str(tmp_path / "none")])
    assert code == 1
    assert "ngspice not found" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


def test_plot_without_tables_fails(capsys, tmp_path):
    code = cli.main(["plot", "--tables", str(tmp_path), "--out", str(tmp_path / "plots")])
    assert code == 1
    assert "missing; `make tables` builds it" in capsys.readouterr().err


def test_characterize_and_plot_one_corner(capsys, tmp_path):
    tables, plots = tmp_path / "tables", tmp_path / "plots"
    assert cli.main(["characterize", "--device", "sg13_hv_nmos", "--corner", "ss",
                     "--out", str(tables), "--work", str(tmp_path / "work"),
                     "--workers", "2"]) == 0
    # At ss the weak-inversion plateau of sg13_hv_nmos lies below 25 1/V at every length
    out = capsys.readouterr().out
    assert ("note: sg13_hv_nmos ss: gm/ID 25, 27.5, 30, 32.5, 35 1/V out of reach at "
            "L = 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um\n") in out
    assert "gm/ID 22.5" not in out
    assert (tables / "sg13_hv_nmos_ss.npz").is_file()
    assert cli.main(["plot", "--device", "sg13_hv_nmos", "--corner", "ss",
                     "--tables", str(tables), "--out", str(plots)]) == 0
    assert (plots / "sg13_hv_nmos_ss.png").stat().st_size > 10000
