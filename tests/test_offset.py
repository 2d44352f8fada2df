# ---------------------------------------------------------------------------
# test_offset.py   Predicted trip-point sigmas against the Monte Carlo
# ---------------------------------------------------------------------------

import statistics
import sys
import tomllib

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import offset as O  # noqa: E402

RECORD = ROOT / "runs" / "offset.toml"
SIZING = ROOT / "sizing" / "tsense.toml"
CORE   = ROOT / "sizing" / "tsense_core.toml"

LOG = """noise
zero_mv = -0.5
arm_mv = -4.25
strongarm_mv = -0.75
unarmed_mv = -7.5
"""


@pytest.fixture(scope="module")
def record():
    with open(RECORD, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="module")
def sizing():
    with open(SIZING, "rb") as handle:
        return tomllib.load(handle)


def samples():
    return {1: {"zero": 0.0,  "arm": -4.0, "strongarm": 0.5},
            2: {"zero": 1.0,  "arm": -3.5, "strongarm": 0.75},
            3: {"zero": -1.0, "arm": -4.5, "strongarm": -1.25}}


NOMINAL   = {"zero": 0.0, "arm": -4.0, "strongarm": 0.0}
PREDICTED = {"strongarm": 0.25, "arm": 0.25, "window": 0.35}


# ---------------------------------------------------------------------------
# Committed Monte Carlo
# ---------------------------------------------------------------------------


def test_record_is_of_the_committed_sizing(record):
    assert record["sizing"] == O.fingerprint(), "sizing files changed since runs/offset.toml: run make offset"


@pytest.mark.parametrize("section", O.FIGURES)
def test_prediction_within_a_factor_of_two(record, sizing, section):
    gain, predicted = O.predictions(sizing)
    assert record["preamp_gain"] == pytest.approx(gain, abs=1e-4)
    assert record[section]["predicted_mv"] == pytest.approx(predicted[section], abs=1e-4)
    assert 0.5 <= record[section]["sigma_mv"] / predicted[section] <= 2.0


def test_record_figures_from_its_trips(record):
    seeds = record["seeds"]
    assert seeds == list(O.SEEDS)
    trips = {seed: {name: record["trips"][f"{name}_mv"][index] for name in O.TRIPS}
             for index, seed in enumerate(seeds)}
    nominal = {name: record["nominal"][f"{name}_mv"] for name in O.TRIPS}
    predicted = {section: record[section]["predicted_mv"] for section in O.FIGURES}
    for section, figures in O.sections(trips, nominal, predicted).items():
        rows = record[section]
        assert rows["values_mv"] == pytest.approx(list(figures["values"].values()), abs=2e-4)
        assert rows["mean_mv"] == pytest.approx(figures["mean"], abs=2e-4)
        assert rows["sigma_mv"] == pytest.approx(figures["sigma"], abs=2e-4)
        assert rows["nominal_mv"] == pytest.approx(figures["nominal"], abs=2e-4)
    window = record["window"]["values_mv"]
    assert record["window"]["least_mv"] == min(window)
    assert seeds[window.index(min(window))] == record["window"]["least_seed"]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def test_deck_runs_every_trip_on_the_whole_block_once():
    text = O.deck("net.spice", "models.lib", 7)
    instances = [line for line in text.splitlines() if line.lower().startswith("x")]
    assert instances == ["xdut vdd 0 en out tsense"]
    assert "tsense_" not in text
    for name in O.TRIPS:
        assert text.count(f'echo "{name}_mv = $&{name}_mv"') == 1
    assert text.count(f"repeat {O.STEPS}") == len(O.TRIPS)
    assert ".lib models.lib tt_mm" in text and ".option seed=7" in text
    assert "set num_threads=1" in text
    assert "vdiff xdut.ramp level dc 0" in text and "ven en 0 dc 0" in text


def test_nominal_deck_draws_no_mismatch():
    text = O.deck("net.spice", "models.lib")
    assert ".lib models.lib tt\n" in text
    assert "seed" not in text and "tt_mm" not in text


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------


def test_trips_parse():
    assert O.trips(LOG) == {"zero": -0.5, "arm": -4.25, "strongarm": -0.75}


@pytest.mark.parametrize("name", [*O.TRIPS, "unarmed"])
def test_missing_figure_fails(name):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith(f"{name}_mv"))
    with pytest.raises(O.OffsetError):
        O.trips(log)


EDGE = O.SPAN * 1e3 * 0.995


@pytest.mark.parametrize("old, new", [("strongarm_mv = -0.75", "strongarm_mv = wide"),
                                      ("strongarm_mv = -0.75", "strongarm_mv = nan"),
                                      ("strongarm_mv = -0.75", "strongarm_mv = -0.75\nstrongarm_mv = 0.1"),
                                      ("unarmed_mv = -7.5",    "unarmed_mv = none"),
                                      ("strongarm_mv = -0.75", f"strongarm_mv = {EDGE}"),
                                      ("zero_mv = -0.5",       f"zero_mv = {-EDGE}")])
def test_garbled_repeated_or_edge_figure_fails(old, new):
    with pytest.raises(O.OffsetError):
        O.trips(LOG.replace(old, new))


def test_trip_just_inside_the_search():
    assert O.trip(f"arm_mv = {O.SPAN * 1e3 * 0.985}\n", "arm") > 0


def test_ring_stopped_above_the_arming_trip_fails():
    with pytest.raises(O.OffsetError, match="arming trip"):
        O.trips(LOG.replace("unarmed_mv = -7.5", "unarmed_mv = -4.0"))


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------


def test_sections_refer_each_trip():
    found = O.sections(samples(), NOMINAL, PREDICTED)
    assert found["strongarm"]["values"] == {1: 0.5, 2: -0.25, 3: -0.25}
    assert found["arm"]["values"] == {1: -4.0, 2: -4.5, 3: -3.5}
    assert found["window"]["values"] == {1: 4.5, 2: 4.25, 3: 3.25}
    assert found["window"]["nominal"] == 4.0
    sigma = statistics.stdev([4.5, 4.25, 3.25])
    assert found["window"]["sigma"] == pytest.approx(sigma)
    assert found["window"]["ratio"] == pytest.approx(sigma / 0.35)
    assert O.least(found["window"]["values"]) == (3, 3.25)


def test_one_sample_gives_no_sigma():
    with pytest.raises(O.OffsetError):
        O.sections({1: samples()[1]}, NOMINAL, PREDICTED)


@pytest.mark.parametrize("ratio", [2.001, 0.4995])
def test_sigma_just_past_the_factor_fails(ratio):
    found = {"arm": {"sigma": ratio * 0.25, "predicted": 0.25, "ratio": ratio}}
    assert len(O.misses(found)) == 1


@pytest.mark.parametrize("ratio", [1.999, 0.5005])
def test_sigma_just_inside_the_factor_passes(ratio):
    assert O.misses({"arm": {"sigma": ratio * 0.25, "predicted": 0.25, "ratio": ratio}}) == []


def test_predictions_are_referred_to_the_ramp():
    gain, predicted = O.predictions({"predicted": {"preamp_gain": 16.0, "arm_offset_sigma_mv": 4.0,
                                                   "strongarm_offset_sigma_mv": 8.0,
                                                   "offset_difference_sigma_mv": 12.0}})
    assert gain == 16.0
    assert predicted == {"strongarm": 0.5, "arm": 0.25, "window": 0.75}


@pytest.mark.parametrize("predicted", [{"arm_offset_sigma_mv": 1.0},
                                       {"preamp_gain": 16.0, "arm_offset_sigma_mv": 1.0,
                                        "strongarm_offset_sigma_mv": 1.0},
                                       {"preamp_gain": 0.0, "arm_offset_sigma_mv": 1.0,
                                        "strongarm_offset_sigma_mv": 1.0, "offset_difference_sigma_mv": 1.4},
                                       {"preamp_gain": "17", "arm_offset_sigma_mv": 1.0,
                                        "strongarm_offset_sigma_mv": 1.0, "offset_difference_sigma_mv": 1.4}])
def test_sizing_without_predictions_fails(predicted):
    with pytest.raises(O.OffsetError):
        O.predictions({"predicted": predicted})


def test_record_renders_and_reads_back():
    found = O.sections(samples(), NOMINAL, PREDICTED)
    text = O.render(samples(), NOMINAL, found, 16.0, "python benches/offset.py net out")
    record = tomllib.loads(text)
    assert record["generator"] == "benches/offset.py" and "Generated by" in text
    assert record["seeds"] == [1, 2, 3]
    assert record["trips"]["strongarm_mv"] == [0.5, 0.75, -1.25]
    assert record["nominal"]["arm_mv"] == -4.0
    assert record["window"]["least_seed"] == 3 and record["window"]["least_mv"] == 3.25
    assert record["arm"]["about"] == "arm_mv - zero_mv"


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


def test_unchanged_sizes_give_the_sizing_files_predictions(sizing, simulator):
    with open(CORE, "rb") as handle:
        core = tomllib.load(handle)
    gain, predicted = O.resized(sizing, core, [], simulator)
    committed_gain, committed = O.predictions(sizing)
    assert gain == pytest.approx(committed_gain, rel=1e-4)
    assert predicted == pytest.approx(committed, rel=1e-4)
    _, larger = O.resized(sizing, core, ["strongarm.M1=28/0.3"], simulator)
    assert larger["strongarm"] < predicted["strongarm"] and larger["arm"] == pytest.approx(predicted["arm"])


@pytest.mark.parametrize("name", ["strongarm_14x1", "strongarm_14x2"])
def test_attempts_record_their_changes(name):
    with open(ROOT / "runs" / "attempts" / f"{name}.toml", "rb") as handle:
        attempt = tomllib.load(handle)
    pair = name.split("_")[1].replace("x", "/")
    assert f"strongarm.M1={pair}" in attempt["changes"] and attempt["vref_mim"] == 35
    assert 0.5 < attempt["strongarm"]["predicted_mv"] / attempt["strongarm"]["sigma_mv"] < 2.0
