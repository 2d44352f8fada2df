# ---------------------------------------------------------------------------
# test_sizing_core.py   One-device sizing, pair solve and the core's sizing
# ---------------------------------------------------------------------------

import math
import shutil
import tomllib

import numpy as np
import pytest

from conftest import SIZING, TABLES
from hoatzin.sizing.__main__ import main as sizing_command
from hoatzin.lut.table import Library
from hoatzin.sizing import core as C
from hoatzin.sizing import pair
from hoatzin.sizing import tsense_core as S

LIBRARY = Library(TABLES)


def nfet(**targets):
    return C.size(LIBRARY, "nfet", 5.0, "tt", 27, vds=0.45, finger=14.0, **targets)


# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------


def test_any_two_targets_give_the_same_device():
    first = nfet(id=100e-9, gm_id=24.0)
    second = nfet(gm=2.4e-6, gm_id=24.0)
    third = nfet(gm=2.4e-6, id=100e-9)
    assert first.fingers == second.fingers == third.fingers
    assert second.id == pytest.approx(100e-9, rel=1e-3)
    assert first.vgs == pytest.approx(third.vgs, abs=1e-6)


def test_intrinsic_gain_target():
    point = C.size(LIBRARY, "nfet", 5.0, "tt", 27, vds=0.45, finger=14.0, id=100e-9, gm_gds=150.0)
    assert point.fingers >= 1 and point.id == pytest.approx(100e-9, rel=1e-6)


@pytest.mark.parametrize("targets, message", [
    ({"id": 100e-9}, "give two"),
    ({"id": 100e-9, "gm": 2e-6, "gm_id": 20.0}, "give two"),
    ({"gm_id": 20.0, "gm_gds": 100.0}, "both fix the gate voltage"),
    ({"id": -1e-9, "gm_id": 20.0}, "positive"),
    ({"id": 100e-9, "gm_id": float("nan")}, "positive"),
])
def test_bad_targets_fail(targets, message):
    with pytest.raises(C.SizingError, match=message):
        nfet(**targets)


def test_gm_id_just_above_the_plateau_fails():
    peak = max(LIBRARY.table("nfet", 14.0, "tt", 27).curves(5.0, 0.45, 0.0)["gm"]
               / LIBRARY.table("nfet", 14.0, "tt", 27).curves(5.0, 0.45, 0.0)["id"])
    nfet(id=100e-9, gm_id=0.999 * peak)
    with pytest.raises(C.SizingError, match="outside the tables"):
        nfet(id=100e-9, gm_id=1.001 * peak)


def test_length_outside_the_tables_fails():
    with pytest.raises(C.SizingError, match="L = 20 lies outside"):
        C.size(LIBRARY, "pfet", 20.0, "tt", 27, vds=0.5, id=100e-9, gm_id=10.0)


def test_unknown_device_fails():
    with pytest.raises(C.SizingError, match="nokit"):
        C.size(LIBRARY, "nokit", 5.0, "tt", 27, vds=0.5, id=100e-9, gm_id=10.0)


def test_finger_without_a_table_fails():
    with pytest.raises(C.SizingError, match="no table has 3 um fingers"):
        C.size(LIBRARY, "nfet", 5.0, "tt", 27, vds=0.5, finger=3.0, id=100e-9, gm_id=20.0)


def test_finger_past_the_set_maximum_fails():
    with pytest.raises(C.SizingError, match="exceed the set maximum"):
        C.size(LIBRARY, "nfet", 5.0, "tt", 27, vds=0.5, finger=14.0, max_finger=2.0, id=100e-9, gm_id=20.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(C.SizingError, match="no tables for device 'nfet'"):
        C.size(Library(tmp_path), "nfet", 5.0, "tt", 27, vds=0.5, id=100e-9, gm_id=20.0)


def test_garbled_table_fails(tmp_path):
    for path in TABLES.glob("nfet_w14_*.npz"):
        shutil.copy(path, tmp_path / path.name)
    (tmp_path / "nfet_w14_tt_27c.npz").write_bytes(b"garbled")
    with pytest.raises(C.SizingError, match="unreadable"):
        C.size(Library(tmp_path), "nfet", 5.0, "tt", 27, vds=0.5, id=100e-9, gm_id=20.0)


# ---------------------------------------------------------------------------
# Fingers
# ---------------------------------------------------------------------------


def test_widest_finger_within_the_rounding_is_taken():
    limit = C.ROUNDING
    inside = 14.0 / (1 - 0.99 * limit)
    outside = 14.0 / (1 - 1.01 * limit)
    assert C.choose_finger([1.0, 2.0, 14.0], inside, 14.0) == 14.0
    assert C.choose_finger([1.0, 2.0, 14.0], outside, 14.0) == 2.0
    assert C.choose_finger([14.0, 2.0, 1.0], outside, 14.0) == 2.0
    assert C.choose_finger([14.0, 2.0, 1.0], inside, 14.0) == 14.0


def test_closest_finger_when_none_rounds_within():
    assert C.choose_finger([2.0, 14.0], 1.3, 14.0) == 2.0
    assert C.choose_finger([14.0, 2.0], 1.3, 14.0) == 2.0
    with pytest.raises(C.SizingError, match="at most 0.5 um"):
        C.choose_finger([1.0, 2.0], 3.0, 0.5)


def test_rounded_count_is_re_solved_at_its_density():
    point = C.size(LIBRARY, "pfet", 8.0, "tt", 27, vds=0.16, finger=2.0, id=100e-9, gm_id=13.0)
    assert point.fingers == 1 and point.id == pytest.approx(100e-9, rel=1e-6)
    assert point.ideal_w != point.w


# ---------------------------------------------------------------------------
# Inversion coefficient and the pair, by hand
# ---------------------------------------------------------------------------


def test_inversion_coefficient_by_hand():
    # EKV: gm/ID over its plateau is 2 / (1 + sqrt(1 + 4 IC))
    assert C.inversion_coefficient(30.0, 30.0) == pytest.approx(0.0, abs=1e-12)
    assert C.inversion_coefficient(30.0 * 2 / (1 + math.sqrt(1.4)), 30.0) == pytest.approx(0.1, rel=1e-9)
    assert C.inversion_coefficient(30.0 * 2 / (1 + math.sqrt(5.0)), 30.0) == pytest.approx(1.0, rel=1e-9)


def test_pair_voltage_against_weak_inversion_by_hand():
    # with both bodies at VSS, V(S) = n kT/q ln 8 only when the slope factor is 1;
    # the solve must land between kT/q ln 8 and n kT/q ln 8 with n from the tables
    source, one = pair.source_voltage(LIBRARY, "tt", 27, 100e-9, 14.0, 5.0, 8)
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    slope = 1 + one.gmb / one.gm
    assert thermal * math.log(8) < source < slope * thermal * math.log(8)
    assert source == pytest.approx(0.066, abs=0.003)


def test_branch_current_returns_the_sized_current():
    source, _ = pair.source_voltage(LIBRARY, "tt", 27, 100e-9, 14.0, 5.0, 8)
    assert pair.branch_current(LIBRARY, "tt", 27, source / 100e-9, 14.0, 5.0, 8) == pytest.approx(100e-9, rel=1e-4)


# ---------------------------------------------------------------------------
# Sizing of tsense_core
# ---------------------------------------------------------------------------


def committed_command():
    for line in SIZING.read_text().splitlines():
        if line.startswith("# Command: "):
            return line[len("# Command: "):]
    pytest.fail("the sizing file does not name its command")


def test_committed_sizing_is_the_tools_output(tmp_path):
    out = tmp_path / "tsense_core.toml"
    S.write(TABLES, out, command=committed_command())
    assert out.read_text() == SIZING.read_text()


def test_sizing_meets_its_own_targets():
    with open(SIZING, "rb") as handle:
        core = tomllib.load(handle)["core"]
    assert core["current_na"] == pytest.approx(100.0, rel=0.005)
    for process in S.PROCESSES:
        assert abs(core[f"vref_slope_{process}_mv_per_k"]) <= S.SLOPE_MAX * 1e3


def test_quarter_microamp_tail_halves_the_tail(tmp_path):
    devices, _, summary = S.solve(TABLES, S.TAILS[1])
    full, _, _ = S.solve(TABLES, S.TAILS[0])
    assert summary["predicted_tail_na"] == pytest.approx(250.0, rel=0.1)
    assert devices["M0"]["units"] == pytest.approx(full["M0"]["units"] / 2, abs=1)


def test_slope_limit_just_under_the_best_fails():
    library = Library(TABLES)
    resistors = {(p, t): S.resistor.load(TABLES, p, t) for p in S.PROCESSES for t in S.TEMPS}
    rp_length = tomllib.loads(SIZING.read_text())["device"]["RP"]["length"]
    _, slopes, _, _ = S.reference(library, resistors, rp_length, S.SLOPE_MAX)
    worst = max(abs(value) for value in slopes.values())
    S.reference(library, resistors, rp_length, worst * 1.001)
    with pytest.raises(C.SizingError, match="no whole number of RP segments"):
        S.reference(library, resistors, rp_length, worst * 0.999)


def test_missing_table_writes_nothing(tmp_path):
    tables = tmp_path / "lut"
    shutil.copytree(TABLES, tables)
    (tables / "nfet_w14_ss_50c.npz").unlink()
    out = tmp_path / "tsense_core.toml"
    assert S.main([str(tables), str(out)]) == 1
    assert not out.exists()
    out.write_text("kept")
    assert S.main([str(tables), str(out)]) == 1
    assert out.read_text() == "kept"


def test_command_line_sizes_one_device(capsys):
    assert sizing_command([str(TABLES), "nfet", "--l", "5", "--vds", "0.45", "--id", "100n", "--gm-id", "24"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["fingers"]) == 1 and float(printed["finger_um"]) == 14
    assert sizing_command([str(TABLES), "nokit", "--l", "5", "--vds", "0.45", "--id", "100n", "--gm-id", "24"]) == 1


# ---------------------------------------------------------------------------
# Curve searches
# ---------------------------------------------------------------------------


def test_crossing_takes_the_highest_gate_voltage():
    vgs = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    rising_then_falling = np.array([10.0, 30.0, 20.0, 25.0, 10.0])
    assert C.crossing(vgs, rising_then_falling, 20.0, "gm/ID") == pytest.approx(0.3 + 0.1 / 3)
    assert C.crossing(vgs, rising_then_falling[::-1], 20.0, "gm/ID") == pytest.approx(0.35)
    with pytest.raises(C.SizingError, match="outside the tables"):
        C.crossing(vgs, rising_then_falling, 31.0, "gm/ID")


class Curves:
    def __init__(self, ratio):
        self.vgs = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
        self.ratio = np.array(ratio)

    def curves(self, length, vds, vsb):
        return {"gm": self.ratio * 1e-9, "id": np.full(self.ratio.size, 1e-9)}


class Tables:
    def __init__(self, ratio):
        self.one = Curves(ratio)

    def table(self, kind, finger, process, temp):
        return self.one


def test_plateau_is_the_greatest_gm_id_above_a_tenth_of_a_volt():
    assert C.weak_inversion_peak(Tables([40.0, 25.0, 27.0, 20.0, 10.0]), "nfet", 5, 14, "tt", 27, 0.4) == 27.0
    assert C.weak_inversion_peak(Tables([40.0, 30.0, 25.0, 27.0, 10.0]), "nfet", 5, 14, "tt", 27, 0.4) == 27.0
