import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture
def project(tmp_path):
    """The files that make reads before it builds anything, in a folder of their own."""
    for name in ("Makefile", "requirements.txt", "benches/targets.py", "signoff/catwalk.limits.toml", "layout/ring.tcl"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path
