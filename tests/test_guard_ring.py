# ----------------------------------------------------------------------------
# test_guard_ring.py   Command-line tests of the guard-ring rule
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from rules import guard_ring
from tests.cases import pair_cases

SCRIPT = Path(__file__).resolve().parents[1] / "rules" / "guard_ring.py"


def run(tmp_path, *args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=tmp_path, timeout=120)


def assert_ok(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert "guard ring: ok" in result.stdout


def assert_missing(result):
    assert result.returncode != 0
    assert "guard ring missing" in result.stdout
    assert "guard ring: ok" not in result.stdout


def assert_error(result):
    assert result.returncode != 0
    assert "guard ring: error:" in result.stderr
    assert "guard ring: ok" not in result.stdout
    assert "guard ring missing" not in result.stdout


# ----------------------------------------------------------------------------
# Rings that pass
# ----------------------------------------------------------------------------

def test_good_pair_passes(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "good.gds")
    result = run(tmp_path, gds)
    assert_ok(result)
    assert "20 PMOS gates" in result.stdout


def test_notch_short_of_a_gap_passes(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "notch.gds", ring="notch")
    assert_ok(run(tmp_path, gds))


def test_full_size_pair_passes(tmp_path):
    rows = ("D" + "ABBA" * 5 + "D", "D" + "BAAB" * 5 + "D")
    gds = pair_cases.draw_pair(tmp_path / "full.gds", rows=rows)
    result = run(tmp_path, gds)
    assert_ok(result)
    assert "84 PMOS gates" in result.stdout


def test_pair_placed_in_a_top_cell_passes(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "wrapped.gds", wrapper="tia_ota")
    assert_ok(run(tmp_path, gds))
    assert_ok(run(tmp_path, gds, "--cell", "tia_pair"))


# ----------------------------------------------------------------------------
# Rings that fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ring, detail", [
    ("gap",           "no closed ring"),
    ("none",          "no n-tap"),
    ("separate_well", "not in one NWell"),
    ("uncontacted",   "no contact"),
])
def test_broken_ring_fails(tmp_path, ring, detail):
    gds = pair_cases.draw_pair(tmp_path / f"{ring}.gds", ring=ring)
    result = run(tmp_path, gds)
    assert_missing(result)
    assert detail in result.stdout


@pytest.mark.parametrize("ring, detail", [
    ("unstrapped",  "Metal1 does not close"),
    ("strap_gap",   "Metal1 does not close"),
    ("one_contact", "longer than 2 um has no contact"),
])
def test_unstrapped_ring_fails(tmp_path, ring, detail):
    gds = pair_cases.draw_pair(tmp_path / f"{ring}.gds", ring=ring)
    result = run(tmp_path, gds)
    assert_missing(result)
    assert detail in result.stdout


@pytest.mark.parametrize("gap, passes", [(1990, True), (2000, True), (2010, False)])
def test_contact_stretch_limit(tmp_path, gap, passes):
    pitch = pair_cases.CONT + gap
    gds = pair_cases.draw_pair(tmp_path / f"stretch_{gap}.gds", contact_pitch=pitch)
    result = run(tmp_path, gds)
    if passes:
        assert_ok(result)
    else:
        assert_missing(result)
        assert "longer than 2 um has no contact" in result.stdout


def test_gate_outside_the_ring_fails(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "outside.gds", gate_outside_ring=True)
    result = run(tmp_path, gds)
    assert_missing(result)
    assert "1 of 21 PMOS gates" in result.stdout


def test_gap_found_by_the_function(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "gap.gds", ring="gap")
    layout, cell = guard_ring.load_cell(gds)
    passed, message = guard_ring.check_guard_ring(layout, cell)
    assert not passed
    assert "no closed ring" in message


# ----------------------------------------------------------------------------
# Inputs that can't be judged
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert_error(run(tmp_path, tmp_path / "absent.gds"))


def test_garbled_file_fails(tmp_path):
    gds = pair_cases.write_garbled(tmp_path / "broken.gds")
    assert_error(run(tmp_path, gds))


def test_cell_without_pair_fails(tmp_path):
    gds = pair_cases.draw_unrelated(tmp_path / "unrelated.gds")
    result = run(tmp_path, gds)
    assert_error(result)
    assert "no PMOS gate" in result.stderr


def test_ring_without_pair_fails(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "ring_only.gds", rows=())
    result = run(tmp_path, gds)
    assert_error(result)
    assert "no PMOS gate" in result.stderr
