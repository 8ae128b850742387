import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def results_run(cases, tmp_path):
    """A copy of the small sign-off run that the results tests may change."""
    folder = tmp_path / "run"
    shutil.copytree(cases / "results_run", folder)
    return folder
