# ---------------------------------------------------------------------------
# test_comparator.py   Window margin of the comparator bench
# ---------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import comparator as C  # noqa: E402

LOG = """slope_mv_per_us = 14.11
preamp_gain = 12.74
preamp_tau_us = 0.76
lag_mv = 25.5
arm_offset_mv = -5.1
arm_delay_us = 0.097
travel_mv = 1.378
strongarm_trip_mv = 0.250
lead_mv = 1.509
window_left_mv = 1.759
strobe_mhz = 86.08
trip_slew_mv_per_us = 408.3
balance_slew_mv_per_us = 247.3
"""

ARM, STRONGARM = 4.29, 4.04


def test_margin_by_hand():
    found = C.figures(LOG)
    left, sigma_ramp, sigmas = C.margin(found, ARM, STRONGARM)
    seconds = ((ARM / 408.3) ** 2 + (STRONGARM / 247.3) ** 2) ** 0.5
    assert left == pytest.approx(1.759)
    assert sigma_ramp == pytest.approx(14.11 * seconds)
    assert sigmas == pytest.approx(1.759 / (14.11 * seconds))


def test_margin_just_either_side_of_four_sigma():
    found = C.figures(LOG)
    at_four = C.margin(found, ARM, STRONGARM)[2] / 4
    assert C.margin(found, ARM * at_four * 0.999, STRONGARM * at_four * 0.999)[2] > 4
    assert C.margin(found, ARM * at_four * 1.001, STRONGARM * at_four * 1.001)[2] < 4


@pytest.mark.parametrize("name", ["trip_slew_mv_per_us", "balance_slew_mv_per_us"])
def test_slower_outputs_narrow_the_margin(name):
    found = C.figures(LOG)
    slow = {**found, name: found[name] / 2}
    assert C.margin(slow, ARM, STRONGARM)[2] < C.margin(found, ARM, STRONGARM)[2]


def test_each_stage_refers_through_its_own_slew():
    """Swapping the two slews moves the margin, so neither sigma is referred
    through the other stage's slew."""
    found = C.figures(LOG)
    swapped = {**found, "trip_slew_mv_per_us": found["balance_slew_mv_per_us"],
               "balance_slew_mv_per_us": found["trip_slew_mv_per_us"]}
    assert C.margin(swapped, ARM, STRONGARM)[2] != pytest.approx(C.margin(found, ARM, STRONGARM)[2], rel=1e-3)


def test_late_arming_leaves_no_window():
    found = {**C.figures(LOG), "window_left_mv": -0.2}
    left, _, sigmas = C.margin(found, ARM, STRONGARM)
    assert left < 0 and sigmas < 0


@pytest.mark.parametrize("text", [LOG.replace("window_left_mv = 1.759\n", ""),
                                  LOG.replace("window_left_mv = 1.759", "window_left_mv = early"),
                                  LOG + "window_left_mv = 1.759\n",
                                  LOG.replace("preamp_gain = 12.74", "preamp_gain = 0"),
                                  LOG.replace("trip_slew_mv_per_us = 408.3", "trip_slew_mv_per_us = -408.3"),
                                  LOG.replace("slope_mv_per_us = 14.11", "slope_mv_per_us = -14.11")])
def test_garbled_log_fails(text):
    with pytest.raises(ValueError):
        C.figures(text)


@pytest.mark.parametrize("sigmas", [(0.0, STRONGARM), (ARM, 0.0)])
def test_zero_sigma_fails(sigmas):
    with pytest.raises(ValueError):
        C.margin(C.figures(LOG), *sigmas)


def test_sigmas_from_the_committed_sizing():
    assert all(value > 0 for value in C.offset_sigmas())


GOOD = "[predicted]\narm_offset_sigma_mv = 4.29\nstrongarm_offset_sigma_mv = 4.04\n"


@pytest.mark.parametrize("text", ["[predicted]\n", GOOD.replace("4.29", "0.0"), GOOD.replace("4.04", "\"4\""),
                                  GOOD.replace("arm_offset_sigma_mv = 4.29\n", ""), "[predicted\n"])
def test_sizing_without_a_sigma_fails(tmp_path, text):
    path = tmp_path / "tsense.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        C.offset_sigmas(path)


def test_sizing_with_both_sigmas_reads(tmp_path):
    path = tmp_path / "tsense.toml"
    path.write_text(GOOD)
    assert C.offset_sigmas(path) == (4.29, 4.04)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(ValueError):
        C.offset_sigmas(tmp_path / "missing.toml")
