"""pytest set-up: the raw-file inputs are made by ngspice once per session into a
temporary folder (tests/cases/make_cases.py), never committed."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from make_cases import make_cases  # noqa: E402


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return make_cases(tmp_path_factory.mktemp("cases"))
