# ---------------------------------------------------------------------------
# test_offset.py   Predicted trip-point sigma against the Monte Carlo
# ---------------------------------------------------------------------------

import sys
import tomllib

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import offset as O  # noqa: E402

RECORD = ROOT / "runs" / "offset.toml"
SIZING = ROOT / "sizing" / "tsense.toml"


@pytest.fixture(scope="module")
def record():
    with open(RECORD, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="module")
def sizing():
    with open(SIZING, "rb") as handle:
        return tomllib.load(handle)


# ---------------------------------------------------------------------------
# Committed Monte Carlo
# ---------------------------------------------------------------------------


def test_record_is_of_the_committed_sizing(record):
    assert record["sizing"] == O.fingerprint(), "sizing files changed since runs/offset.toml: run make offset"


@pytest.mark.parametrize("comparator", O.COMPARATORS)
def test_prediction_within_a_factor_of_two(record, sizing, comparator):
    measured = record[comparator]["sigma_mv"]
    predicted = O.predictions(sizing)[comparator]
    assert record[comparator]["predicted_mv"] == pytest.approx(predicted, rel=1e-4)
    assert 0.5 < predicted / measured < 2.0


@pytest.mark.parametrize("comparator", O.COMPARATORS)
def test_record_sigma_from_its_trips(record, comparator):
    rows = record[comparator]
    assert rows["seeds"] == list(O.SEEDS)
    mean, sigma = O.summary(rows["trips_mv"])
    assert rows["mean_mv"] == pytest.approx(mean, abs=1e-4)
    assert rows["sigma_mv"] == pytest.approx(sigma, abs=1e-4)


# ---------------------------------------------------------------------------
# Decks and parsing
# ---------------------------------------------------------------------------


def test_strongarm_deck_holds_the_ramp_capacitor(sizing):
    text = O.deck("strongarm", "net.spice", "models.lib", 7, sizing)
    size = sizing["part"]["ramp"]["CR"]
    assert f"w={size['w']:g} l={size['l']:g} m={size['units']}" in text
    assert ".option seed=7" in text and "tt_mm" in text
    assert "xsa vdd 0 clkb ramp vref s tsense_strongarm" in text
    assert f"repeat {O.STEPS}" in text


def test_arm_deck_bisects_operating_points(sizing):
    text = O.deck("arm", "net.spice", "models.lib", 3, sizing)
    assert "xarm vdd 0 g ramp varm arm tsense_arm" in text
    assert "  op" in text and "tran" not in text


def test_trip_parses():
    assert O.trip("noise\ntrip_mv = -3.25\n") == -3.25


@pytest.mark.parametrize("log", ["", "trip_mv = 1\ntrip_mv = 2\n", "trip_mv = wide\n", "trip_mv = nan\n",
                                 f"trip_mv = {O.SPAN * 1e3 * 0.995}\n", f"trip_mv = {-O.SPAN * 1e3 * 0.995}\n"])
def test_garbled_or_edge_trip_fails(log):
    with pytest.raises(O.OffsetError):
        O.trip(log)


def test_trip_just_inside_the_search():
    assert O.trip(f"trip_mv = {O.SPAN * 1e3 * 0.985}\n") > 0


def test_one_trip_gives_no_sigma():
    with pytest.raises(O.OffsetError):
        O.summary([1.0])


def test_sizing_without_predictions_fails():
    with pytest.raises(O.OffsetError):
        O.predictions({"predicted": {"arm_offset_sigma_mv": 1.0}})


# ---------------------------------------------------------------------------
# Attempts
# ---------------------------------------------------------------------------


def test_change_resizes_one_device(tmp_path):
    netlist = tmp_path / "tsense.spice"
    netlist.write_text(".subckt tsense_strongarm VDD VSS CLKB INP INN S\n"
                       "XM1 X1 INP P VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1\n"
                       "XM2 X2 INN P VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1\n"
                       ".ends tsense_strongarm\n")
    copy = tmp_path / "copy"
    copy.mkdir()
    text = open(O.changed(netlist, ["strongarm.M1=14/1"], copy)).read()
    assert "XM1 X1 INP P VDD sky130_fd_pr__pfet_01v8 w=14 l=1 m=1" in text
    assert "XM2 X2 INN P VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1" in text


@pytest.mark.parametrize("change", ["strongarm.M1=14", "strongarm.M9=14/1", "ramp.M1=14/1"])
def test_bad_change_fails(tmp_path, change):
    netlist = tmp_path / "tsense.spice"
    netlist.write_text(".subckt tsense_strongarm VDD VSS CLKB INP INN S\n"
                       "XM1 X1 INP P VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1\n"
                       ".ends tsense_strongarm\n")
    with pytest.raises(O.OffsetError):
        O.changed(netlist, [change], tmp_path)


@pytest.mark.parametrize("name", ["strongarm_14x1", "strongarm_14x2"])
def test_attempts_record_their_changes(name):
    with open(ROOT / "runs" / "attempts" / f"{name}.toml", "rb") as handle:
        attempt = tomllib.load(handle)
    pair = name.split("_")[1].replace("x", "/")
    assert f"strongarm.M1={pair}" in attempt["changes"] and attempt["vref_mim"] == 35
    assert 0.5 < attempt["strongarm"]["predicted_mv"] / attempt["strongarm"]["sigma_mv"] < 2.0
