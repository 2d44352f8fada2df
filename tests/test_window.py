# ---------------------------------------------------------------------------
# test_window.py   Arming window, strobes and cost of a reading
# ---------------------------------------------------------------------------

import pytest

from hoatzin.sizing import window as W

FIGURES = {"window_mv": 11.0, "arm_offset_mv": -0.25, "arm_delay_us": 0.27,
           "slope_mv_per_us": 15.6, "strobe_mhz": 85.0}

LOG = "\n".join(f"{name} = {value}" for name, value in FIGURES.items())


def sizing(sigma=2.0):
    return {"predicted": {"offset_difference_sigma_mv": sigma, "window_sigmas": 4.0, "period_tt_0c_us": 54.7,
                          "period_tt_27c_us": 46.7, "period_tt_50c_us": 41.1}}


def write_runs(folder, runs):
    for name, text in runs.items():
        (folder / name).mkdir()
        (folder / name / "command.log").write_text(text)
    return folder


# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------


def test_corner_by_hand():
    item = W.corner("tt_27c", FIGURES, 2.0, 4.0, 46.7, 10.0, 3.2)
    travel = 15.6 * 0.27
    left = 11.0 + 0.25 - travel
    assert item.travel_mv == pytest.approx(travel)
    assert item.left_mv == pytest.approx(left)
    assert item.margin_sigma == pytest.approx(left / 2.0)
    assert item.needed_mv == pytest.approx(travel - 0.25 + 4.0 * 2.0)
    assert item.strobes == pytest.approx(left / (15.6 / 85.0))
    assert item.quantisation == pytest.approx(100 / (85.0 * 46.7))
    assert item.seconds == pytest.approx(10.0 + 3.2 * 39)


def test_closed_window_runs_no_strobe():
    figures = {**FIGURES, "arm_delay_us": 1.0}
    item = W.corner("ss_0c", figures, 2.0, 4.0, 54.7, 10.0, 3.2)
    assert item.left_mv < 0 and item.margin_sigma < 0
    assert item.strobes == 0 and item.seconds == 10.0


@pytest.mark.parametrize("key", ["slope_mv_per_us", "strobe_mhz"])
def test_non_positive_figure_fails(key):
    with pytest.raises(W.WindowError):
        W.corner("tt_0c", {**FIGURES, key: 0.0}, 2.0, 4.0, 54.7, 10.0, 3.2)


def test_worst_in_both_orders():
    narrow = W.corner("ss_0c", {**FIGURES, "window_mv": 10.0}, 2.0, 4.0, 54.7, 10.0, 3.2)
    wide = W.corner("ff_50c", {**FIGURES, "window_mv": 11.8, "strobe_mhz": 95.0}, 2.0, 4.0, 41.1, 10.0, 3.2)
    for corners in ([narrow, wide], [wide, narrow]):
        least, most, coarsest = W.worst(corners)
        assert least is narrow
        assert most is wide
        assert coarsest is wide


def test_worst_of_nothing_fails():
    with pytest.raises(W.WindowError):
        W.worst([])


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------


def test_runs_read_per_corner(tmp_path):
    runs = W.comparator_runs(write_runs(tmp_path, {"tt_0c": LOG, "ff_50c": LOG}))
    assert set(runs) == {"tt_0c", "ff_50c"}
    corners = W.predict(sizing(), runs, 10.0, 3.2)
    assert {item.name for item in corners} == {"tt_0c", "ff_50c"}


@pytest.mark.parametrize("text", ["", LOG.replace("strobe_mhz = 85.0", "strobe_mhz = nan"),
                                  LOG.replace("window_mv = 11.0", "window_mv = eleven"),
                                  LOG + "\nwindow_mv = 11.0"])
def test_garbled_run_fails(tmp_path, text):
    with pytest.raises(W.WindowError):
        W.comparator_runs(write_runs(tmp_path, {"tt_0c": text}))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(W.WindowError):
        W.comparator_runs(tmp_path)


def test_sizing_without_sigma_fails():
    runs = {"tt_0c": FIGURES}
    with pytest.raises(W.WindowError):
        W.predict({"predicted": {"period_tt_0c_us": 54.7}}, runs, 10.0, 3.2)
    with pytest.raises(W.WindowError):
        W.predict({"predicted": {"offset_difference_sigma_mv": 2.0, "period_tt_0c_us": 54.7}}, runs, 10.0, 3.2)
    with pytest.raises(W.WindowError):
        W.predict({}, runs, 10.0, 3.2)


def test_plan_costs(tmp_path):
    path = tmp_path / "budget.toml"
    path.write_text("[plan]\nfixed_seconds = 10.0\nstrobe_seconds = 3.2\n")
    assert W.plan_costs(path) == (10.0, 3.2)
    path.write_text("[plan]\nfixed_seconds = 10.0\n")
    with pytest.raises(W.WindowError):
        W.plan_costs(path)
    with pytest.raises(W.WindowError):
        W.plan_costs(tmp_path / "missing.toml")


# ---------------------------------------------------------------------------
# Against the counted strobes
# ---------------------------------------------------------------------------


def test_strongarm_trip_adds_strobes():
    plain = W.corner("tt_0c", FIGURES, 2.0, 4.0, 54.7, 10.0, 3.2)
    later = W.corner("tt_0c", FIGURES, 2.0, 4.0, 54.7, 10.0, 3.2, trip_mv=0.8)
    assert later.strobes - plain.strobes == pytest.approx(0.8 / (15.6 / 85.0))
    assert later.margin_sigma == plain.margin_sigma


def test_strongarm_trip_read(tmp_path):
    path = tmp_path / "offset.toml"
    path.write_text("[strongarm]\nnominal_mv = 0.81\n")
    assert W.strongarm_trip(path) == 0.81
    path.write_text("[strongarm]\nsigma_mv = 10.6\n")
    with pytest.raises(W.WindowError):
        W.strongarm_trip(path)
    with pytest.raises(W.WindowError):
        W.strongarm_trip(tmp_path / "missing.toml")


@pytest.mark.parametrize("factor, fails", [(1.49, False), (1.51, True), (1 / 1.49, False), (1 / 1.51, True)])
def test_agreement_just_either_side(factor, fails):
    item = W.corner("tt_0c", FIGURES, 2.0, 4.0, 54.7, 10.0, 3.2)
    counted = {"tt_0c": item.strobes / factor}
    if fails:
        with pytest.raises(W.WindowError):
            W.agreement([item], counted)
    else:
        assert W.agreement([item], counted)[0][3] == pytest.approx(factor)


def test_agreement_without_a_shared_corner_fails():
    item = W.corner("tt_0c", FIGURES, 2.0, 4.0, 54.7, 10.0, 3.2)
    with pytest.raises(W.WindowError):
        W.agreement([item], {"tt_50c": 40.0})


def test_counted_strobes(tmp_path):
    write_runs(tmp_path, {"tt_0c": "error_c = 0.0\nstrobes_run = 44\n", "tt_50c": "strobes_run = 50\n"})
    assert W.counted_strobes(tmp_path) == {"tt_0c": 44.0, "tt_50c": 50.0}


@pytest.mark.parametrize("text", ["error_c = 0.0\n", "strobes_run = many\n", "strobes_run = 4\nstrobes_run = 5\n"])
def test_garbled_trim_run_fails(tmp_path, text):
    write_runs(tmp_path, {"tt_0c": text})
    with pytest.raises(W.WindowError):
        W.counted_strobes(tmp_path)
