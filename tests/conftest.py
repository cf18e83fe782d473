# ------------------------------------------------------------------
# conftest.py  Shared fixtures for the tatune tests
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_cases  # noqa: E402


@pytest.fixture(scope="session")
def raw_files(tmp_path_factory):
    """ngspice raw files of the RC deck, made once per session."""
    return make_cases.make_raw(tmp_path_factory.mktemp("raw"))
