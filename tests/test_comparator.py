# ---------------------------------------------------------------------------
# test_comparator.py   Window margin of the comparator bench
# ---------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import comparator as C  # noqa: E402

LOG = """arm_offset_mv = -0.25
arm_delay_us = 0.2794
strobe_mhz = 80.6
varm_v = 0.6808
window_mv = 10.02
slope_mv_per_us = 13.32
"""


def test_margin_by_hand():
    found = C.figures(LOG)
    travel, left, sigmas = C.margin(found, 2.0)
    assert travel == pytest.approx(13.32 * 0.2794)
    assert left == pytest.approx(10.02 + 0.25 - 13.32 * 0.2794)
    assert sigmas == pytest.approx(left / 2.0)


def test_margin_just_either_side_of_four_sigma():
    found = C.figures(LOG)
    _, left, _ = C.margin(found, 1.0)
    assert C.margin(found, left / 4 * 0.999)[2] > 4
    assert C.margin(found, left / 4 * 1.001)[2] < 4


@pytest.mark.parametrize("text", [LOG.replace("slope_mv_per_us = 13.32\n", ""),
                                  LOG.replace("window_mv = 10.02", "window_mv = wide"),
                                  LOG + "window_mv = 10.02\n"])
def test_garbled_log_fails(text):
    with pytest.raises(ValueError):
        C.figures(text)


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
