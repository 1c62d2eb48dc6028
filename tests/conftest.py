# -----------------------------------------------------------------------------
# conftest.py  Fixtures shared by the tester tests
# -----------------------------------------------------------------------------

import os
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """A stand-in ngspice first on PATH, whose behaviour FAKE_NGSPICE selects."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    shutil.copy(CASES / "fake_ngspice.py", program)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return monkeypatch
