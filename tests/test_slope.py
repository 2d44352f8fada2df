# ---------------------------------------------------------------------------
# test_slope.py   Predicted period slope against the trim bench
# ---------------------------------------------------------------------------

import json

import pytest

from hoatzin.sizing import slope as S

PERIODS = {0: 50.0, 27: 46.4, 50: 43.3}


def scaled(factor):
    """Periods whose slope is the reference slope times a factor, 27 C kept."""
    middle = PERIODS[27]
    return {0: middle + factor * (PERIODS[0] - middle), 27: middle, 50: middle + factor * (PERIODS[50] - middle)}


def literal(value):
    return json.dumps(value) if isinstance(value, str) else repr(value)


def trim_folder(tmp_path, zero=None, fifty=None):
    """tt_0c and tt_50c readings as the trim bench writes them; None drops a key."""
    folder = tmp_path / "trim"
    for celsius, changes in ((0, zero), (50, fifty)):
        values = {"celsius": float(celsius), "period_us": PERIODS[celsius], "period_27c_us": PERIODS[27],
                  "process": "tt"}
        values.update(changes or {})
        path = folder / S.CORNERS[celsius] / "reading.toml"
        path.parent.mkdir(parents=True)
        path.write_text("".join(f"{key:<13} = {literal(value)}\n"
                                for key, value in values.items() if value is not None))
    return folder


def sizing_file(tmp_path, slope, period):
    path = tmp_path / "sizing.toml"
    path.write_text(f"[predicted]\nperiod_slope_pct_per_k = {slope!r}\nperiod_tt_27c_us       = {period!r}\n")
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
# Trim readings
# ---------------------------------------------------------------------------


def test_readings_are_read(tmp_path):
    assert S.measured(trim_folder(tmp_path)) == PERIODS


def test_missing_corner_fails(tmp_path):
    folder = trim_folder(tmp_path)
    (folder / "tt_50c" / "reading.toml").unlink()
    (folder / "tt_50c").rmdir()
    with pytest.raises(S.SlopeError, match="tt_50c/reading.toml: unreadable"):
        S.measured(folder)


def test_garbled_reading_fails(tmp_path):
    folder = trim_folder(tmp_path)
    (folder / "tt_0c" / "reading.toml").write_text("celsius = 0\nperiod_us = 50.0 us\n")
    with pytest.raises(S.SlopeError, match="garbled"):
        S.measured(folder)


@pytest.mark.parametrize("zero, fifty, reason", [
    ({"period_us": None}, None, r"missing keys \['period_us'\]"),
    (None, {"period_27c_us": None}, r"missing keys \['period_27c_us'\]"),
    (None, {"period_us": "failed"}, "period_us = 'failed' is not a number"),
    ({"period_27c_us": float("nan")}, None, "is not a number"),
    (None, {"period_us": 0.0}, "period_us 0.0 is not a period"),
    ({"period_27c_us": -46.4}, None, "period_27c_us -46.4 is not a period"),
    (None, {"process": "ss"}, "process 'ss'"),
    ({"celsius": 27.0}, None, "celsius = 27, not the 0 C"),
    (None, {"celsius": 0.0}, "celsius = 0, not the 50 C"),
])
def test_bad_reading_fails(tmp_path, zero, fifty, reason):
    with pytest.raises(S.SlopeError, match=reason):
        S.measured(trim_folder(tmp_path, zero, fifty))


@pytest.mark.parametrize("corner", ["zero", "fifty"])
def test_periods_at_27c_just_apart_fail(tmp_path, corner):
    apart = {"period_27c_us": PERIODS[27] * (1 + 1.01 * S.AGREEMENT)}
    with pytest.raises(S.SlopeError, match="differ by more than 0.1%"):
        S.measured(trim_folder(tmp_path, **{corner: apart}))


@pytest.mark.parametrize("corner", ["zero", "fifty"])
def test_periods_at_27c_just_together_read_as_their_mean(tmp_path, corner):
    other = PERIODS[27] * (1 + 0.99 * S.AGREEMENT)
    periods = S.measured(trim_folder(tmp_path, **{corner: {"period_27c_us": other}}))
    assert periods[27] == pytest.approx((PERIODS[27] + other) / 2, rel=1e-12)


def test_sizing_without_prediction_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[predicted]\nperiod_tt_27c_us = 46.0\n")
    with pytest.raises(S.SlopeError, match="no predicted period slope"):
        S.predicted(path)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------


def test_command_holds_inside(tmp_path):
    sizing = sizing_file(tmp_path, S.slope_of(PERIODS), PERIODS[27])
    assert S.main([str(sizing), str(trim_folder(tmp_path))]) == 0


def test_command_fails_outside(tmp_path, capsys):
    sizing = sizing_file(tmp_path, 2 * S.slope_of(PERIODS), PERIODS[27])
    assert S.main([str(sizing), str(trim_folder(tmp_path))]) == 1
    assert "outside" in capsys.readouterr().err


def test_command_fails_on_a_missing_folder(tmp_path, capsys):
    sizing = sizing_file(tmp_path, S.slope_of(PERIODS), PERIODS[27])
    assert S.main([str(sizing), str(tmp_path / "none")]) == 1
    assert "unreadable" in capsys.readouterr().err
