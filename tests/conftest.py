import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def cases():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def run_tool():
    def run(script, *args, env=None):
        return subprocess.run([sys.executable, str(ROOT / "tools" / script), *map(str, args)],
                              capture_output=True, text=True, env=env, cwd="/")
    return run


# GARBLED INPUTS
def _non_numeric(lines):
    return lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:]


def _short_row(lines):
    return lines[:3] + [" ".join(lines[3].split()[:-1]) + "\n"] + lines[4:]


def _header_only(lines):
    return lines[:1]


GARBLES = {
    "non_numeric": (_non_numeric, "line 4 has a non-numeric field"),
    "short_row": (_short_row, "line 4 has [0-9]+ fields, the header has"),
    "header_only": (_header_only, "0 data rows"),
}


@pytest.fixture(params=sorted(GARBLES))
def garble(request, tmp_path):
    """Copy of a case file spoilt one way, with the message it must raise."""
    spoil, message = GARBLES[request.param]

    def make(source):
        lines = Path(source).read_text().splitlines(keepends=True)
        path = tmp_path / f"{request.param}_{Path(source).name}"
        path.write_text("".join(spoil(lines)))
        return path, message
    return make
