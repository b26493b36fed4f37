# ----------------------------------------------------------------------------
# test_reading.py   GDS input of the own layout checks
# ----------------------------------------------------------------------------

import pytest

from pownoise.layout.reading import CheckError, load_cell
from tests.cases import pair_cases


def test_single_top_cell_is_taken(tmp_path):
    _, cell = load_cell(pair_cases.draw_pair(tmp_path / "good.gds"))
    assert cell.name == "tia_pair"


def test_named_cell_is_taken_among_two_tops(tmp_path):
    gds = pair_cases.draw_two_tops(tmp_path / "two.gds")
    with pytest.raises(CheckError, match="2 top cells"):
        load_cell(gds)
    _, cell = load_cell(gds, "tia_pair_copy")
    assert cell.name == "tia_pair_copy"


def test_absent_cell_is_refused(tmp_path):
    gds = pair_cases.draw_pair(tmp_path / "good.gds")
    with pytest.raises(CheckError, match="tia_nothing"):
        load_cell(gds, "tia_nothing")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(CheckError, match="no GDS file"):
        load_cell(tmp_path / "absent.gds")


def test_empty_file_is_refused(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    with pytest.raises(CheckError, match="not a GDSII stream"):
        load_cell(gds)


@pytest.mark.parametrize("writer", [
    pair_cases.write_random,
    pair_cases.write_garbled,
    pair_cases.write_truncated,
])
def test_garbled_file_is_refused(tmp_path, writer):
    with pytest.raises(CheckError):
        load_cell(writer(tmp_path / "broken.gds"))
