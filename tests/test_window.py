# ---------------------------------------------------------------------------
# test_window.py   Arming window, strobes and cost of a reading
# ---------------------------------------------------------------------------

import pytest

from hoatzin.sizing import window as W

FIGURES = {"slope_mv_per_us": 14.8, "strobe_mhz": 106.0, "window_left_mv": 2.36, "sigma_ramp_mv": 0.3356,
           "window_margin_sigma": 2.36 / 0.3356}

PERIODS = {"period_tt_0c_us": 55.2911, "period_tt_27c_us": 47.2337, "period_tt_50c_us": 41.5563}

FIXED, PER_STROBE = 10.0, 3.2


def log(figures=FIGURES):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def margin(sigmas, sigma=0.3356):
    """Figures whose window is the given number of ramp sigmas."""
    return {**FIGURES, "window_left_mv": sigmas * sigma, "sigma_ramp_mv": sigma, "window_margin_sigma": sigmas}


def at(name, figures=FIGURES, period=47.2337):
    return W.corner(name, figures, period, FIXED, PER_STROBE)


def write_runs(folder, runs):
    for name, text in runs.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "command.log").write_text(text)
    return folder


def command(tmp_path, runs, trim=None):
    """The tool run on a sizing file, a budget record and the given logs."""
    tmp_path.mkdir(exist_ok=True)
    sizing = tmp_path / "tsense.toml"
    sizing.write_text("[predicted]\nwindow_sigmas = 4.0\n" + "".join(f"{key} = {value}\n"
                                                                    for key, value in PERIODS.items()))
    budget = tmp_path / "budget.toml"
    budget.write_text(f"[plan]\nfixed_seconds = {FIXED}\nstrobe_seconds = {PER_STROBE}\n")
    arguments = [str(sizing), str(write_runs(tmp_path / "comparator", runs)), str(budget)]
    if trim is not None:
        arguments += ["--trim", str(write_runs(tmp_path / "trim", trim))]
    return W.main(arguments)


# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------


def test_corner_by_hand():
    # step 14.8 / 106.0 = 0.139623 mV; N = 2.36 / 0.139623 + 1 = 17.9027
    item = at("tt_27c")
    assert item.strobes == pytest.approx(17.9027, abs=1e-4)
    assert item.quantisation == pytest.approx(0.0199729, abs=1e-7)      # 100 / (106.0 * 47.2337)
    assert item.seconds == pytest.approx(10.0 + 3.2 * 18)
    assert item.recomputed_sigma == pytest.approx(7.03218, abs=1e-5)


def test_closed_window_runs_the_deciding_strobe_only():
    item = at("ss_0c", {**FIGURES, "window_left_mv": -0.5, "window_margin_sigma": -0.5 / 0.3356})
    assert item.strobes == 1
    assert item.seconds == FIXED + PER_STROBE


@pytest.mark.parametrize("key", ["slope_mv_per_us", "strobe_mhz", "sigma_ramp_mv"])
def test_non_positive_figure_fails(key):
    with pytest.raises(W.WindowError, match="tt_0c"):
        at("tt_0c", {**FIGURES, key: 0.0})


def test_worst_in_both_orders():
    narrow = at("ss_0c", margin(5.0, 0.40), period=55.2911)
    wide = at("ff_50c", {**margin(7.4, 0.35), "strobe_mhz": 95.0}, period=41.5563)
    for corners in ([narrow, wide], [wide, narrow]):
        least, most, coarsest = W.worst(corners)
        assert least is narrow
        assert most is wide
        assert coarsest is wide


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------


def test_margin_just_over_four_sigma_holds():
    assert W.misses([at("tt_27c", margin(4.0 * 1.001))], 4.0) == []


def test_margin_just_under_four_sigma_fails():
    found = W.misses([at("tt_27c"), at("ss_50c", margin(4.0 * 0.999))], 4.0)
    assert len(found) == 1 and found[0].startswith("ss_50c: margin")


def test_margin_just_under_four_sigma_fails_the_command(tmp_path, capsys):
    assert command(tmp_path, {"tt_27c": log(margin(4.0 * 0.999))}) == 1
    assert "tt_27c: margin" in capsys.readouterr().err
    assert command(tmp_path / "over", {"tt_27c": log(margin(4.0 * 1.001))}) == 0


@pytest.mark.parametrize("factor, fails", [(1.009, False), (1.011, True), (0.991, False), (0.989, True)])
def test_bench_margin_against_its_quotient(factor, fails):
    figures = {**FIGURES, "window_margin_sigma": FIGURES["window_margin_sigma"] * factor}
    found = W.misses([at("tt_27c", figures)], 4.0)
    assert bool(found) == fails


@pytest.mark.parametrize("factor, fails", [(0.999, False), (1.001, True)])
def test_step_just_either_side_of_its_limit(factor, fails):
    period = 100 / (FIGURES["strobe_mhz"] * W.STEP_LIMIT * factor)
    found = W.misses([at("tt_27c"), at("ff_50c", period=period)], 4.0)
    assert [line.split(":")[0] for line in found] == (["ff_50c"] if fails else [])


@pytest.mark.parametrize("factor, fails", [(1.49, False), (1.51, True), (1 / 1.49, False), (1 / 1.51, True)])
def test_strobes_just_either_side_of_agreement(factor, fails):
    item = at("tt_27c")
    compared = W.agreement([item], {"tt_27c": item.strobes / factor})
    assert compared[0][3] == pytest.approx(factor)
    assert bool(W.misses([item], 4.0, compared)) == fails


def test_strobes_past_agreement_fail_the_command(tmp_path, capsys):
    assert command(tmp_path, {"tt_27c": log()}, trim={"tt_27c": "strobes_run = 12\n"}) == 0
    assert command(tmp_path / "past", {"tt_27c": log()}, trim={"tt_27c": "strobes_run = 11\n"}) == 1
    assert "tt_27c: 17.9 strobes predicted against 11 counted" in capsys.readouterr().err


def test_agreement_without_a_shared_corner_fails():
    with pytest.raises(W.WindowError):
        W.agreement([at("tt_0c")], {"tt_50c": 18.0})


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------


def test_runs_read_per_corner(tmp_path):
    runs = W.comparator_runs(write_runs(tmp_path, {"tt_0c": log(), "ff_50c": log()}))
    assert runs == {"tt_0c": FIGURES, "ff_50c": FIGURES}


def test_missing_comparator_run_fails(tmp_path, capsys):
    assert command(tmp_path, {}) == 1
    assert "no run of the comparator bench" in capsys.readouterr().err


def test_corner_without_its_log_fails(tmp_path, capsys):
    (tmp_path / "comparator" / "ss_0c").mkdir(parents=True)
    assert command(tmp_path, {"tt_27c": log()}) == 1
    assert "ss_0c/command.log: unreadable comparator log" in capsys.readouterr().err


@pytest.mark.parametrize("name", W.FIGURES)
def test_log_missing_a_figure_fails(tmp_path, capsys, name):
    figures = {key: value for key, value in FIGURES.items() if key != name}
    assert command(tmp_path, {"tt_27c": log(figures)}) == 1
    assert f"0 lines of {name}" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path, capsys):
    assert command(tmp_path, {"tt_27c": log().replace("window_left_mv = 2.36", "window_left_mv = abc")}) == 1
    assert "window_left_mv = abc is not a number" in capsys.readouterr().err


def test_sizing_without_window_sigmas_fails():
    with pytest.raises(W.WindowError):
        W.window_sigmas({"predicted": PERIODS})
    with pytest.raises(W.WindowError):
        W.window_sigmas({})


def test_plan_costs(tmp_path):
    path = tmp_path / "budget.toml"
    path.write_text("[plan]\nfixed_seconds = 10.0\nstrobe_seconds = 3.2\n")
    assert W.plan_costs(path) == (10.0, 3.2)
    path.write_text("[plan]\nfixed_seconds = 10.0\n")
    with pytest.raises(W.WindowError):
        W.plan_costs(path)
    with pytest.raises(W.WindowError):
        W.plan_costs(tmp_path / "missing.toml")


@pytest.mark.parametrize("text", ["error_c = 0.0\n", "strobes_run = many\n", "strobes_run = 4\nstrobes_run = 5\n"])
def test_garbled_trim_run_fails(tmp_path, text):
    write_runs(tmp_path, {"tt_0c": text})
    with pytest.raises(W.WindowError):
        W.counted_strobes(tmp_path)
