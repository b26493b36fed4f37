# ----------------------------------------------------------------------------
# test_passives_corners.py   rppd and cap_cmim values against ngspice
# ----------------------------------------------------------------------------
import math
import shutil
import tomllib
from pathlib import Path

import pytest

from pownoise import kit, passives, spice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = tomllib.loads((ROOT / "signoff" / "tia.limits.toml").read_text())

SEGMENT = (1.0, 43.6)      # R_F and R_B segments, w and l in um
CF = (31.6, 31.6)          # C_F
SEGMENTS = 9               # R_F
CHAIN_V = 0.9              # across the series of nine, 0.1 V a segment
AC_HZ = 1e6

# (res corner, cap corner, temperature) of each locked corner
LOCKED = {entry["name"]: (entry.get("res", "typ"), entry.get("cap", "typ"), float(entry["temp"]))
          for entry in LIMITS["corner"]}
SETS = sorted(set(LOCKED.values()))
CHAIN_SET = LOCKED["ss_high_hot"]

# Voltages across the single segments of each deck: the 0 V limit (against
# 1 mV), and a few hundred mV either way
SINGLE = ((0.0, 1e-3), (0.3, 0.3), (-0.3, -0.3))


def deck(res, cap, temp):
    w, l = SEGMENT
    lines = [f"* passives at res {res}, cap {cap}, {temp} C",
             passives.res_line(res), passives.cap_line(cap), f".temp {temp}"]
    for index, (_, volts) in enumerate(SINGLE):
        lines += [f"Vs{index} s{index} 0 dc {volts}",
                  f"XRS{index} s{index} 0 0 rppd w={w}u l={l}u m=1 b=0"]
    chain = (res, cap, temp) == CHAIN_SET
    if chain:
        lines.append(f"Vchain c0 0 dc {CHAIN_V}")
        for index in range(SEGMENTS):
            end = f"c{index + 1}" if index < SEGMENTS - 1 else "0"
            lines.append(f"XRF{index + 1} c{index} {end} 0 rppd w={w}u l={l}u m=1 b=0")
    lines += ["Vc ca 0 dc 0 ac 1", f"XCF ca 0 cap_cmim w={CF[0]}u l={CF[1]}u m=1",
              ".control", "op"]
    figures = []
    for index, (_, volts) in enumerate(SINGLE):
        lines += [f"let r_{index} = {volts} / (-i(Vs{index}))", f'echo "r_{index} = $&r_{index}"']
        figures.append(f"r_{index}")
    if chain:
        lines += [f"let r_chain = {CHAIN_V} / (-i(Vchain))", 'echo "r_chain = $&r_chain"']
        figures.append("r_chain")
    lines += [f"ac lin 1 {AC_HZ} {AC_HZ}",
              f"let c_f = imag(-i(Vc)) / (2 * {math.pi} * {AC_HZ})", 'echo "c_f = $&c_f"',
              ".endc", ".end", ""]
    return "\n".join(lines), figures + ["c_f"]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Figures of one ngspice deck per locked (res, cap, temperature) set."""
    folder = tmp_path_factory.mktemp("passives")
    jobs = []
    for index, (res, cap, temp) in enumerate(SETS):
        text, figures = deck(res, cap, temp)
        jobs.append(spice.Job(text, figures, folder / f"set{index}", name=f"{res} {cap} {temp}"))
    return dict(zip(SETS, spice.run_many(jobs)))


# ----------------------------------------------------------------------------
# Against ngspice at the locked corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", list(LOCKED))
def test_rppd_segment_meets_ngspice_at_every_locked_corner(corner, measured):
    res, cap, temp = LOCKED[corner]
    figures = measured[(res, cap, temp)]
    for index, (v_across, _) in enumerate(SINGLE):
        ohm = passives.rppd_ohm(*SEGMENT, res, temp, v_across=v_across)
        assert ohm == pytest.approx(figures[f"r_{index}"], rel=2e-3), (corner, v_across)


def test_series_of_nine_meets_ngspice(measured):
    res, _, temp = CHAIN_SET
    ohm = SEGMENTS * passives.rppd_ohm(*SEGMENT, res, temp, v_across=CHAIN_V / SEGMENTS)
    assert ohm == pytest.approx(measured[CHAIN_SET]["r_chain"], rel=2e-3)


@pytest.mark.parametrize("corner", passives.CORNERS)
def test_cmim_meets_ngspice_ac(corner, measured):
    sets = [entry for entry in SETS if entry[1] == corner]
    assert sets, f"no locked corner has cap {corner}"
    for res, cap, temp in sets:
        farad = passives.cmim_farad(*CF, cap, temp)
        assert farad == pytest.approx(measured[(res, cap, temp)]["c_f"], rel=5e-3), (cap, temp)


# ----------------------------------------------------------------------------
# The kit's numbers, by hand
# ----------------------------------------------------------------------------

def test_typical_values_follow_the_cards():
    # rsh_rppd 260 ohm, weff = w + 0.006 um (subckt) + xw 0.006 um, two ends
    # of rzspec / w = 35 ohm; cj 1.5 fF/um2 and cjsw 40 aF/um at 27 C
    assert passives.rppd_ohm(1.0, 43.6, "typ", 27) == pytest.approx(
        260.0 * 43.6 / 1.012 + 2 * 35.0, rel=1e-6)
    assert passives.cmim_farad(31.6, 31.6, "typ", 27) == pytest.approx(
        1.5e-15 * 31.6 ** 2 + 2 * 40e-18 * (2 * 31.6), rel=1e-9)


def test_corners_and_temperature_move_the_values_as_the_cards_say():
    typ = passives.rppd_ohm(1.0, 43.6, "typ", 27)
    assert passives.rppd_ohm(1.0, 43.6, "bcs", 27) < typ < passives.rppd_ohm(1.0, 43.6, "wcs", 27)
    assert passives.rppd_ohm(1.0, 43.6, "typ", 85) > typ > passives.rppd_ohm(1.0, 43.6, "typ", -40)
    cap = passives.cmim_farad(31.6, 31.6, "typ", 27)
    assert passives.cmim_farad(31.6, 31.6, "bcs", 27) == pytest.approx(0.9 * cap, rel=5e-3)
    assert passives.cmim_farad(31.6, 31.6, "wcs", 27) == pytest.approx(1.1 * cap, rel=5e-3)


def test_voltage_dependence_is_below_ten_ppm_at_a_few_hundred_mv():
    zero = passives.rppd_ohm(1.0, 43.6, "typ", 27)
    for volts in (0.1, 0.3, -0.3):
        assert abs(passives.rppd_ohm(1.0, 43.6, "typ", 27, v_across=volts) / zero - 1) < 1e-5


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["xcs", "tt", "res_typ", "TYP", ""])
def test_an_unknown_corner_is_refused(name):
    message = rf"unknown passive corner '{name}'; known: typ, bcs, wcs"
    with pytest.raises(passives.PassiveError, match=message):
        passives.rppd_ohm(1.0, 43.6, name, 27)
    with pytest.raises(passives.PassiveError, match=message):
        passives.cmim_farad(31.6, 31.6, name, 27)
    assert issubclass(passives.PassiveError, ValueError)


@pytest.mark.parametrize("call", [passives.rppd_ohm, passives.cmim_farad])
def test_non_positive_sizes_are_refused(call):
    with pytest.raises(passives.PassiveError, match=r"width 0(\.0)? um must be positive"):
        call(0, 10.0, "typ", 27)
    with pytest.raises(passives.PassiveError, match=r"length -5(\.0)? um must be positive"):
        call(1.0, -5.0, "typ", 27)
    with pytest.raises(passives.PassiveError, match="must be positive"):
        call(float("nan"), 10.0, "typ", 27)


def _kit_copy(folder):
    for name in (passives.RES_LIBRARY, passives.CAP_LIBRARY, passives.RES_DEVICES,
                 passives.CAP_DEVICES):
        shutil.copy(kit.models() / name, folder / name)
    return folder


def test_a_missing_kit_file_is_named(tmp_path):
    _kit_copy(tmp_path)
    (tmp_path / passives.CAP_DEVICES).unlink()
    with pytest.raises(passives.PassiveError, match=f"kit file missing: .*{passives.CAP_DEVICES}"):
        passives.load(tmp_path)


def test_a_missing_parameter_is_named(tmp_path):
    _kit_copy(tmp_path)
    path = tmp_path / passives.RES_LIBRARY
    text = path.read_text()
    start = text.index(".LIB res_wcs")
    path.write_text(text[:start] + text[start:].replace("rsh_rppd", "rsh_other", 1))
    with pytest.raises(passives.PassiveError, match="section res_wcs sets no rsh_rppd"):
        passives.load(tmp_path)


def test_a_card_parameter_without_a_rule_is_named(tmp_path):
    _kit_copy(tmp_path)
    path = tmp_path / passives.RES_DEVICES
    path.write_text(path.read_text().replace("+tc1rc=-950e-6", "+tc1rc=-950e-6\n+isa=1e-18", 1))
    with pytest.raises(passives.PassiveError, match="r3_cmc isa = 1e-18, which passives.py"):
        passives.load(tmp_path)
    path.write_text(path.read_text().replace("+isa=1e-18", "+sw_nokit=1", 1))
    with pytest.raises(passives.PassiveError, match="res_rppd sets sw_nokit, which passives.py"):
        passives.load(tmp_path)
