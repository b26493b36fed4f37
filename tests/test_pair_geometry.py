# ----------------------------------------------------------------------------
# test_pair_geometry.py   Command-line tests of the pair geometry rules
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from rules import pair_geometry
from tests.cases import pair_cases

SCRIPT    = Path(__file__).resolve().parents[1] / "rules" / "pair_geometry.py"
FULL_ROWS = ("D" + "ABBA" * 5 + "D", "D" + "BAAB" * 5 + "D")


def run(tmp_path, *args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=tmp_path, timeout=120)


def line(result, start):
    found = [text for text in result.stdout.splitlines() if text.startswith(start)]
    assert len(found) == 1, result.stdout
    return found[0]


def assert_ok(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "pair geometry: ok"


def assert_fails(result, *rules):
    assert result.returncode != 0, result.stdout
    last = result.stdout.splitlines()[-1]
    assert last.startswith("pair geometry: FAIL"), result.stdout
    for rule in rules:
        assert rule in last
        assert "FAIL" in line(result, rule)
    assert "pair geometry: ok" not in result.stdout


def assert_error(result):
    assert result.returncode != 0
    assert "pair geometry: error:" in result.stderr
    assert "pair geometry: ok" not in result.stdout


# ----------------------------------------------------------------------------
# Pairs that pass
# ----------------------------------------------------------------------------

def test_good_pair_passes(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "good.gds")
    result = run(tmp_path, gds)
    assert_ok(result)
    for rule in ("rule A", "rule B", "rule C"):
        assert line(result, rule).endswith(": ok")
    assert "M1 (8.3000, 4.0000) um, M2 (8.3000, 4.0000) um" in line(result, "rule A")
    assert "M1 8, M2 8, dummies 4, others 0" in result.stdout


def test_full_size_pair_passes(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "full.gds", rows=FULL_ROWS)
    result = run(tmp_path, gds)
    assert_ok(result)
    assert "M1 40 fingers 80.000 um, M2 40 fingers 80.000 um" in line(result, "rule C")


def test_pair_placed_in_a_top_cell_passes(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "wrapped.gds", wrapper="tia_ota")
    assert_ok(run(tmp_path, gds))
    assert_ok(run(tmp_path, gds, "--cell", "tia_pair"))


def test_fingers_found_by_the_function(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "good.gds")
    layout, cell = pair_geometry.load_cell(gds)
    fingers, rows, labels = pair_geometry.extract(layout, cell)
    assert [len(members) for members in rows] == [10, 10]
    for members in rows:
        ends = (fingers[members[0]], fingers[members[-1]])
        assert all(finger.dummy and finger.gate == "tail" for finger in ends)
    drains = {finger.left for finger in fingers if finger.gate == "inn"}
    drains |= {finger.right for finger in fingers if finger.gate == "inn"}
    assert drains == {"out", "tail"}
    assert labels["inn"] == {"inn"}


# ----------------------------------------------------------------------------
# Rule A, centroids
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("shift, passes", [
    ({"inn": 1},   True),
    ({"inn": -1},  True),
    ({"inn": 2},   False),
    ({"inn": -2},  False),
    ({"vref": 1},  True),
    ({"vref": 2},  False),
    ({"vref": -2}, False),
])
def test_centroid_offset_at_default_tolerance(tmp_path, shift, passes):
    gds = pair_cases.draw_pair(tmp_path / "shift.gds", shift=shift)
    result = run(tmp_path, gds)
    if passes:
        assert_ok(result)
    else:
        assert_fails(result, "rule A")
        assert line(result, "rule B").endswith(": ok")
        assert line(result, "rule C").endswith(": ok")


@pytest.mark.parametrize("offset, tolerance, passes", [
    (2, 2,   True),
    (3, 2,   False),
    (1, 0,   False),
    (0, 0,   True),
])
def test_centroid_offset_at_given_tolerance(tmp_path, offset, tolerance, passes):
    gds = pair_cases.draw_pair(tmp_path / "shift.gds", shift={"inn": offset})
    result = run(tmp_path, gds, "--tolerance-nm", tolerance)
    if passes:
        assert_ok(result)
    else:
        assert_fails(result, "rule A")


@pytest.mark.parametrize("rows", [("DAAD", "DBBD"), ("DBBD", "DAAD")])
def test_rows_not_interleaved_fail_in_y(tmp_path, rows):
    gds = pair_cases.draw_pair(tmp_path / "split.gds", rows=rows)
    result = run(tmp_path, gds)
    assert_fails(result, "rule A")
    assert "offset (0.000, " in line(result, "rule A")
    assert line(result, "rule C").endswith(": ok")


@pytest.mark.parametrize("rows", [("DAABBD", "DAABBD"), ("DBBAAD", "DBBAAD")])
def test_devices_side_by_side_fail_in_x(tmp_path, rows):
    gds = pair_cases.draw_pair(tmp_path / "sides.gds", rows=rows)
    result = run(tmp_path, gds)
    assert_fails(result, "rule A")
    assert ", 0.000) nm" in line(result, "rule A")


def test_negative_tolerance_is_refused(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "good.gds")
    result = run(tmp_path, gds, "--tolerance-nm", -1)
    assert result.returncode != 0
    assert "pair geometry: ok" not in result.stdout


# ----------------------------------------------------------------------------
# Rule B, dummies at the row ends
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rows, where", [
    ((".ABBAD", "DBAABD"), "row 1 left end"),
    (("DABBA.", "DBAABD"), "row 1 right end"),
    (("DABBAD", ".BAABD"), "row 2 left end"),
    (("DABBAD", "DBAAB."), "row 2 right end"),
])
def test_row_ending_in_a_device_fails(tmp_path, rows, where):
    gds = pair_cases.draw_pair(tmp_path / "ends.gds", rows=rows)
    result = run(tmp_path, gds)
    assert_fails(result, "rule B")
    assert where in line(result, "rule B")
    assert line(result, "rule A").endswith(": ok")
    assert line(result, "rule C").endswith(": ok")


@pytest.mark.parametrize("side", ["left", "right"])
def test_end_dummy_with_floating_gate_fails(tmp_path, side):
    gds = pair_cases.draw_pair(tmp_path / "open.gds", open_gate=side)
    result = run(tmp_path, gds)
    assert_fails(result, "rule B")
    assert f"row 1 {side} end" in line(result, "rule B")


# ----------------------------------------------------------------------------
# Rule C, finger count and width
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rows, counts", [
    (("DAABAD", "DBAABD"), "M1 10 fingers 20.000 um, M2 6 fingers"),
    (("DBBBAD", "DBAABD"), "M1 6 fingers 12.000 um, M2 10 fingers"),
])
def test_unequal_finger_counts_fail(tmp_path, rows, counts):
    gds = pair_cases.draw_pair(tmp_path / "count.gds", rows=rows)
    result = run(tmp_path, gds)
    assert_fails(result, "rule C")
    assert counts in line(result, "rule C")


@pytest.mark.parametrize("net, widths", [
    ("inn",  "M1 8 fingers 15.500 um, M2 8 fingers 16.000 um"),
    ("vref", "M1 8 fingers 16.000 um, M2 8 fingers 15.500 um"),
])
def test_unequal_gate_width_fails(tmp_path, net, widths):
    gds = pair_cases.draw_pair(tmp_path / "narrow.gds", narrow=net)
    result = run(tmp_path, gds)
    assert_fails(result, "rule C")
    assert widths in line(result, "rule C")


def test_pair_without_m2_fingers_fails(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "lonely.gds", rows=("DAAD", "DAAD"))
    result = run(tmp_path, gds)
    assert_fails(result, "rule A", "rule C")
    assert "no fingers in M2" in line(result, "rule A")


# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("absent", ["inn", "vref"])
def test_missing_label_fails(tmp_path, absent):
    labels = [net for net in pair_cases.NETS if net != absent]
    gds = pair_cases.draw_pair(tmp_path / "unlabelled.gds", labels=labels)
    result = run(tmp_path, gds)
    assert_error(result)
    assert f"no label {absent}" in result.stderr


def test_inn_shorted_to_vref_fails(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "short.gds", short_inn_vref=True)
    result = run(tmp_path, gds)
    assert_fails(result, "labels")
    assert "inn and vref" in line(result, "labels")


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
    assert "no gate finger" in result.stderr


def test_ring_without_pair_fails(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "ring_only.gds", rows=())
    assert_error(run(tmp_path, gds))
