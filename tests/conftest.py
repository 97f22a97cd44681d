import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
GENERATOR = ROOT / "tests" / "cases" / "make_raw_cases.sh"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """The raw-file cases, written afresh by ngspice for the module that uses them."""
    folder = tmp_path_factory.mktemp("raw_cases")
    subprocess.run(["sh", str(GENERATOR), str(folder)], check=True)
    return folder
