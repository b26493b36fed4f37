# ----------------------------------------------------------------------------
# test_picture.py   Tests of the layout picture writer
# ----------------------------------------------------------------------------
import json
import struct
from pathlib import Path

import pytest

from pownoise.layout import build, picture

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = json.loads((ROOT / "design" / "tia.json").read_text())


@pytest.fixture(scope="module")
def mirror_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("picture") / "tia_mirror.gds"
    build.build("tia_mirror", DESIGN, out)
    return out


def png_size(path):
    head = Path(path).read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_picture_follows_the_cell_aspect(mirror_gds, tmp_path):
    out = tmp_path / "mirror.png"
    assert picture.main([str(mirror_gds), "--cell", "tia_mirror", "--out", str(out)]) == 0
    width, height = png_size(out)
    assert width == 1200
    assert height == pytest.approx(1200 * 25.8 / 51.4, rel=0.02)


def test_unknown_cell_fails(mirror_gds, tmp_path, capsys):
    out = tmp_path / "none.png"
    assert picture.main([str(mirror_gds), "--cell", "tia_pair", "--out", str(out)]) == 1
    assert "no cell tia_pair" in capsys.readouterr().err
    assert not out.exists()


def test_missing_layout_fails(tmp_path, capsys):
    out = tmp_path / "none.png"
    assert picture.main([str(tmp_path / "absent.gds"), "--cell", "tia", "--out", str(out)]) == 1
    assert "not found" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_layout_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    out = tmp_path / "none.png"
    assert picture.main([str(garbled), "--cell", "tia", "--out", str(out)]) == 1
    assert "picture:" in capsys.readouterr().err
    assert not out.exists()
