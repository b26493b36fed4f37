# ----------------------------------------------------------------------------
# conftest.py   Repository root on the import path, netlists of the cells
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    """Folder of the cells' netlists, written by xschem through `make netlist`."""
    build = tmp_path_factory.mktemp("build")
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "netlist", f"BUILD={build}"],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return build / "netlist"
