# ---------------------------------------------------------------------------
# test_sizing_check.py   Sizing predictions held against ngspice
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys

import pytest

from conftest import FAULTS, ROOT, SIZING, TABLES
from hoatzin.sizing import check as K

POINT = {"id": 100e-9, "gm": 2.4e-6, "gm_id": 24.0}


# ---------------------------------------------------------------------------
# Tolerances
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("key", ["id", "gm", "gm_id"])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_tolerance_is_held_at_its_edge(key, sign):
    inside = dict(POINT, **{key: POINT[key] * (1 + sign * 0.99 * K.TOLERANCE[key])})
    outside = dict(POINT, **{key: POINT[key] * (1 + sign * 1.01 * K.TOLERANCE[key])})
    assert K.misses("M", POINT, inside) == []
    found = K.misses("M", POINT, outside)
    assert [row[1] for row in found] == [key]


@pytest.mark.parametrize("key", ["current", "vref"])
@pytest.mark.parametrize("sign", [1, -1])
def test_core_tolerances_are_held_at_their_edge(key, sign):
    assert not K.outside(key, 100.0, 100.0 * (1 + sign * 0.99 * K.TOLERANCE[key]))
    assert K.outside(key, 100.0, 100.0 * (1 + sign * 1.01 * K.TOLERANCE[key]))


@pytest.mark.parametrize("sign", [1, -1])
def test_slope_tolerance_is_absolute_at_its_edge(sign):
    assert not K.outside("slope", 0.01, 0.01 + sign * 0.99 * K.SLOPE_TOLERANCE)
    assert K.outside("slope", 0.01, 0.01 + sign * 1.01 * K.SLOPE_TOLERANCE)
    assert K.outside("slope", -0.5, 0.5)


def test_missing_simulated_figure_fails():
    with pytest.raises(K.CheckError, match="no simulated gm"):
        K.misses("M", POINT, {"id": 1e-7, "gm_id": 24.0})


def test_tolerances_catch_a_factor_of_two():
    assert all(tolerance < 0.5 for tolerance in K.TOLERANCE.values())


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(K.CheckError, match="unreadable"):
        K.load(tmp_path / "none.toml")


def test_garbled_sizing_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(SIZING.read_text()[:3000] + "\n[predicted.MN1\n")
    with pytest.raises(K.CheckError, match="unreadable"):
        K.load(path)


def test_sizing_file_without_predictions_fails(tmp_path):
    path = tmp_path / "bare.toml"
    path.write_text(SIZING.read_text().split("[core]")[0])
    with pytest.raises(K.CheckError, match=r"needs \[device"):
        K.load(path)


def test_prediction_without_a_figure_fails(tmp_path):
    path = tmp_path / "short.toml"
    text = SIZING.read_text()
    head, tail = text.split("[predicted.MN1]\n", 1)
    path.write_text(head + "[predicted.MN1]\n" + tail.replace("gm_id", "gm_over_id", 1))
    with pytest.raises(K.CheckError, match="predicted.MN1 lacks gm_id"):
        K.load(path)


# ---------------------------------------------------------------------------
# Committed sizing and planted faults
# ---------------------------------------------------------------------------


def run_check(sizing):
    return subprocess.run([sys.executable, "-m", "hoatzin.sizing.check", str(sizing)], cwd=ROOT,
                          capture_output=True, text=True)


def test_committed_sizing_holds_against_ngspice(simulator):
    done = run_check(SIZING)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "check: 0 of" in done.stdout


@pytest.mark.parametrize("fault", ["swap_device_tables", "double_drain_current"])
def test_planted_fault_is_caught(tmp_path, simulator, fault):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "hoatzin", copy / "hoatzin", ignore=shutil.ignore_patterns("__pycache__"))
    with open(FAULTS / f"{fault}.patch") as patch:
        applied = subprocess.run(["patch", "-p1", "-d", str(copy)], stdin=patch, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    sizing = tmp_path / "tsense_core.toml"
    sized = subprocess.run([sys.executable, "-m", "hoatzin.sizing.tsense_core", str(TABLES), str(sizing)],
                           cwd=copy, capture_output=True, text=True)
    assert sized.returncode == 0, sized.stdout + sized.stderr
    done = run_check(sizing)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "check: 0 of" not in done.stdout
