# ---------------------------------------------------------------------------
# conftest.py   Shared paths and simulator guards for the tests
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoatzin.lut.table import model_library  # noqa: E402

SIZING = ROOT / "sizing" / "tsense_core.toml"
CASES  = ROOT / "tests" / "cases"
TABLES = CASES / "lut"
FAULTS = ROOT / "tests" / "faults"
MODELS = model_library()


@pytest.fixture
def simulator():
    """ngspice and the kit's models; a test that needs them fails without them."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not MODELS.is_file():
        pytest.fail(f"no model library at {MODELS}")
    return MODELS


def run_deck(folder, deck, netlist, process="tt", temp=27, vdd=1.8):
    """Run a bench deck on a netlist; returns its printed figures by name."""
    body = Path(deck).read_text().split("\n", 1)[1]
    text = (f"* {Path(deck).stem} test run\n.lib {MODELS} {process}\n.temp {temp}\n.param vdd={vdd}\n"
            f".include {netlist}\n{body}")
    path = Path(folder) / Path(deck).name
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / "ngspice.txt").write_text(log)
    figures = {}
    for match in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log):
        try:
            figures[match[1].lower()] = float(match[2])
        except ValueError:
            figures[match[1].lower()] = match[2]
    return figures, log
