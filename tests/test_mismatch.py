# ---------------------------------------------------------------------------
# test_mismatch.py   Threshold and offset sigma from the kit's models
# ---------------------------------------------------------------------------

import math

import pytest

from hoatzin.sizing import mismatch as M

GLOBAL = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
FET    = ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n+ delvto = {{{}}}\n.ends sky130_fd_pr__nfet_01v8\n"


def kit_copy(folder, delvto):
    """The combined folder layout with one nfet subcircuit of the given delvto."""
    (folder / "continuous").mkdir(parents=True)
    (folder / M.GLOBAL).write_text(GLOBAL)
    (folder / M.FET).write_text(FET.format(delvto))
    return folder / "sky130.lib.spice"


# ---------------------------------------------------------------------------
# Kit values
# ---------------------------------------------------------------------------


def test_pfet_sigma_is_the_constant_over_root_area():
    assert M.threshold_sigma("pfet", 4, 0.15) == pytest.approx(5.856e-3 / math.sqrt(0.6), rel=1e-9)


def test_nfet_sigma_carries_the_geometry_factors():
    w, l = 0.5, 0.15
    factors = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    assert M.threshold_sigma("nfet", w, l) == pytest.approx(3.356e-3 / math.sqrt(w * l) * factors, rel=1e-9)


def test_pfet_matches_worse_than_nfet():
    assert M.threshold_sigma("pfet", 1, 1) > M.threshold_sigma("nfet", 1, 1)


# ---------------------------------------------------------------------------
# Offset
# ---------------------------------------------------------------------------


def test_pair_alone_is_root_two_device_sigmas():
    assert M.offset_sigma([("nfet", 2, 1, 1)]) == pytest.approx(math.sqrt(2) * M.threshold_sigma("nfet", 2, 1))


def test_sum_does_not_depend_on_order():
    pair, load = ("nfet", 2, 1, 1), ("pfet", 4, 2, 0.6)
    assert M.offset_sigma([pair, load]) == pytest.approx(M.offset_sigma([load, pair]), rel=1e-12)


def test_zero_weight_adds_nothing():
    pair = ("nfet", 2, 1, 1)
    assert M.offset_sigma([pair, ("pfet", 1, 1, 0)]) == M.offset_sigma([pair])


def test_weight_just_below_zero_fails():
    with pytest.raises(M.MismatchError, match="weight"):
        M.offset_sigma([("nfet", 2, 1, 1), ("pfet", 1, 1, -1e-12)])


# ---------------------------------------------------------------------------
# Faults
# ---------------------------------------------------------------------------


def test_unknown_symbol_in_delvto_fails(tmp_path):
    models = kit_copy(tmp_path, "sw_mm_vth0_sky130_fd_pr__nfet_01v8*stray_factor/sqrt(l*w*mult)")
    with pytest.raises(M.MismatchError, match=r"models_fet\.spice.*stray_factor"):
        M.threshold_sigma("nfet", 1, 1, models)


def test_missing_models_file_fails(tmp_path):
    models = kit_copy(tmp_path, "1")
    (tmp_path / M.FET).unlink()
    with pytest.raises(M.MismatchError, match=r"models_fet\.spice: unreadable"):
        M.threshold_sigma("nfet", 1, 1, models)


def test_unknown_kind_fails():
    with pytest.raises(M.MismatchError, match="nokit"):
        M.threshold_sigma("nokit", 1, 1)


@pytest.mark.parametrize("w, l", [(0, 1), (1, 0), (-1, 1)])
def test_size_not_positive_fails(w, l):
    with pytest.raises(M.MismatchError, match="positive"):
        M.threshold_sigma("nfet", w, l)
