# ---------------------------------------------------------------------------
# test_slope.py   Predicted period slope against the period bench
# ---------------------------------------------------------------------------

import pytest

from hoatzin.sizing import slope as S

PERIODS = {0: 50.0, 27: 46.4, 50: 43.3}


def scaled(factor):
    """Periods whose slope is the reference slope times a factor, 27 C kept."""
    middle = PERIODS[27]
    return {0: middle + factor * (PERIODS[0] - middle), 27: middle, 50: middle + factor * (PERIODS[50] - middle)}


def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Tolerances
# ---------------------------------------------------------------------------


def test_slope_by_hand():
    assert S.slope_of(PERIODS) == pytest.approx((43.3 - 50.0) / (50 * 46.4) * 100)


@pytest.mark.parametrize("factor", [1 - 0.99 * S.SLOPE_TOLERANCE, 1 + 0.99 * S.SLOPE_TOLERANCE])
def test_slope_inside_its_tolerance_holds(factor):
    expected = S.slope_of(PERIODS)
    assert S.misses(expected, PERIODS[27], scaled(factor)) == []


@pytest.mark.parametrize("factor", [1 - 1.01 * S.SLOPE_TOLERANCE, 1 + 1.01 * S.SLOPE_TOLERANCE, 2.0, 0.5])
def test_slope_just_past_its_tolerance_fails(factor):
    found = S.misses(S.slope_of(PERIODS), PERIODS[27], scaled(factor))
    assert len(found) == 1 and "outside" in found[0]


def test_wrong_sign_fails():
    found = S.misses(S.slope_of(PERIODS), PERIODS[27], scaled(-1.0))
    assert found and "opposite sense" in found[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_period_just_past_its_tolerance_fails(sign):
    expected = S.slope_of(PERIODS)
    inside = PERIODS[27] / (1 + sign * 0.99 * S.PERIOD_TOLERANCE)
    outside = PERIODS[27] / (1 + sign * 1.01 * S.PERIOD_TOLERANCE)
    assert S.misses(expected, inside, PERIODS) == []
    assert len(S.misses(expected, outside, PERIODS)) == 1


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------


def test_log_is_read(tmp_path):
    path = log(tmp_path, "noise\nperiod_0c_us = 50.0\nperiod_27c_us = 46.4\nperiod_50c_us = 43.3\n")
    assert S.measured(path) == PERIODS


@pytest.mark.parametrize("text, reason", [
    ("period_0c_us = 50.0\nperiod_27c_us = 46.4\n", "0 lines of period_50c_us"),
    ("period_0c_us = 50.0\nperiod_27c_us = 46.4\nperiod_50c_us = failed\n", "not a number"),
    ("period_0c_us = 50.0\nperiod_27c_us = 46.4\nperiod_50c_us = -3\n", "not a period"),
    ("period_0c_us = 50.0\nperiod_0c_us = 51.0\nperiod_27c_us = 46.4\nperiod_50c_us = 43\n", "2 lines"),
])
def test_garbled_log_fails(tmp_path, text, reason):
    with pytest.raises(S.SlopeError, match=reason):
        S.measured(log(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(S.SlopeError, match="unreadable"):
        S.measured(tmp_path / "none.log")


def test_sizing_without_prediction_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[predicted]\nperiod_tt_27c_us = 46.0\n")
    with pytest.raises(S.SlopeError, match="no predicted period slope"):
        S.predicted(path)


def test_command_fails_on_a_missing_log(tmp_path, capsys):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[predicted]\nperiod_tt_27c_us = 46.4\nperiod_slope_pct_per_k = -0.31\n")
    assert S.main([str(sizing), str(tmp_path / "none.log")]) == 1
    assert "unreadable" in capsys.readouterr().err
