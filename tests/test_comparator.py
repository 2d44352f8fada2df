# ---------------------------------------------------------------------------
# test_comparator.py   Window margin of the comparator bench
# ---------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import comparator as C  # noqa: E402

LOG = """slope_mv_per_us = 14.11
preamp_gain = 19.37
preamp_tau_us = 0.541
lag_mv = 18.58
arm_offset_mv = -4.125
arm_delay_us = 0.0778
travel_mv = 1.098
strongarm_trip_mv = 0.526
lead_mv = 1.772
strobe_mhz = 86.08
"""


def test_margin_by_hand():
    found = C.figures(LOG)
    left, sigma_ramp, sigmas = C.margin(found, 5.632)
    assert left == pytest.approx(1.772 + 0.526)
    assert sigma_ramp == pytest.approx(5.632 / 19.37)
    assert sigmas == pytest.approx((1.772 + 0.526) * 19.37 / 5.632)


def test_margin_just_either_side_of_four_sigma():
    found = C.figures(LOG)
    left = found["lead_mv"] + found["strongarm_trip_mv"]
    at_four = left * found["preamp_gain"] / 4
    assert C.margin(found, at_four * 0.999)[2] > 4
    assert C.margin(found, at_four * 1.001)[2] < 4


def test_lower_gain_narrows_the_margin():
    found = C.figures(LOG)
    low = {**found, "preamp_gain": 15.0}
    high = {**found, "preamp_gain": 25.0}
    assert C.margin(low, 5.632)[2] < C.margin(found, 5.632)[2] < C.margin(high, 5.632)[2]


def test_late_arming_leaves_no_window():
    found = {**C.figures(LOG), "lead_mv": -0.8}
    left, _, sigmas = C.margin(found, 5.632)
    assert left < 0 and sigmas < 0


@pytest.mark.parametrize("text", [LOG.replace("lead_mv = 1.772\n", ""),
                                  LOG.replace("lead_mv = 1.772", "lead_mv = early"),
                                  LOG + "lead_mv = 1.772\n",
                                  LOG.replace("preamp_gain = 19.37", "preamp_gain = 0"),
                                  LOG.replace("slope_mv_per_us = 14.11", "slope_mv_per_us = -14.11")])
def test_garbled_log_fails(text):
    with pytest.raises(ValueError):
        C.figures(text)


def test_zero_sigma_fails():
    with pytest.raises(ValueError):
        C.margin(C.figures(LOG), 0.0)


def test_sigma_from_the_committed_sizing():
    assert C.offset_sigma() > 0


@pytest.mark.parametrize("text", ["[predicted]\n", "[predicted]\noffset_difference_sigma_mv = 0.0\n",
                                  "[predicted]\noffset_difference_sigma_mv = \"2\"\n", "[predicted\n"])
def test_sizing_without_a_sigma_fails(tmp_path, text):
    path = tmp_path / "tsense.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        C.offset_sigma(path)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(ValueError):
        C.offset_sigma(tmp_path / "missing.toml")
