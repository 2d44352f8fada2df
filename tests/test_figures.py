# ---------------------------------------------------------------------------
# test_figures.py   Figures read from a simulation log by name
# ---------------------------------------------------------------------------

import pytest

from hoatzin.figures import FigureError, printed


class BenchError(ValueError):
    pass


def test_one_number_is_read():
    assert printed("x = 1\nswing_mv = 2.5e-3\n", "swing_mv") == 2.5e-3


@pytest.mark.parametrize("log", ["", "swing_mv = 1\nswing_mv = 2\n", "swing_mv = failed\n", "swing_mv = nan\n",
                                 "swing_mv = inf\n", "swing_mv_max = 1\n"])
def test_missing_repeated_or_garbled_figure_fails(log):
    with pytest.raises(FigureError):
        printed(log, "swing_mv")


def test_caller_error_class_and_place():
    with pytest.raises(BenchError, match=r"^nom: 0 lines of swing_mv, not one$"):
        printed("", "swing_mv", BenchError, "nom")
    with pytest.raises(BenchError, match=r"^swing_mv = x is not a number$"):
        printed("swing_mv = x\n", "swing_mv", BenchError)
