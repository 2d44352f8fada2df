# ---------------------------------------------------------------------------
# test_readout.py   Period readout, correction file and its generator
# ---------------------------------------------------------------------------

import pytest

from hoatzin import readout as R
from hoatzin.models.xhigh_po import Law, law

MADE_UP = Law(-2.47e-3, 2.7e-6, 25.0)
ZERO    = Law(0.0, 0.0, 25.0)
PERIOD  = 46.4      # us at 27 C

CORRECTION = """generator = "hoatzin.readout"

[law]
tc1  = -2.47e-3
tc2  = 2.7e-6
tnom = 25.0

[correction]
first  = 0.012
second = -0.0004
"""


def period_at(celsius, found=MADE_UP):
    return R.ratio_at(celsius, found) * PERIOD


def write_reading(folder, celsius, period, process="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reading.toml").write_text(f'celsius       = {celsius!r}\nperiod_us     = {period!r}\n'
                                         f'period_27c_us = {PERIOD!r}\nprocess       = "{process}"\n')


# ---------------------------------------------------------------------------
# Inverse
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("celsius", [50.0, 0.0])
def test_inverse_against_the_written_out_ratio(celsius):
    step, trim = celsius - 25.0, 27.0 - 25.0
    ratio = (300.15 / (celsius + 273.15)) * (1 - 2.47e-3 * step + 2.7e-6 * step ** 2) \
        / (1 - 2.47e-3 * trim + 2.7e-6 * trim ** 2)
    assert R.raw(ratio * PERIOD, PERIOD, MADE_UP) == pytest.approx(celsius, abs=1e-6)


def test_inverse_of_one_over_t_alone():
    assert R.raw(300.15 / 323.15 * PERIOD, PERIOD, ZERO) == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("celsius", [59.9, -9.9])
def test_ratio_just_inside_the_range_reads(celsius):
    assert R.raw(period_at(celsius), PERIOD, MADE_UP) == pytest.approx(celsius, abs=1e-6)


@pytest.mark.parametrize("celsius", [70.0, -20.0, 60.1, -10.1])
def test_ratio_outside_the_range_fails(celsius):
    with pytest.raises(R.ReadoutError, match="outside what -10 to 60 C gives"):
        R.raw(period_at(celsius), PERIOD, MADE_UP)


@pytest.mark.parametrize("period", [0.0, -1.0, float("nan"), float("inf"), "46.4", None])
def test_bad_period_fails(period):
    with pytest.raises(R.ReadoutError, match="is not a period"):
        R.raw(period, PERIOD, MADE_UP)
    with pytest.raises(R.ReadoutError, match="is not a period"):
        R.raw(PERIOD, period, MADE_UP)


def test_law_that_does_not_fall_fails():
    with pytest.raises(R.ReadoutError, match="does not make the period ratio fall"):
        R.raw(PERIOD, PERIOD, Law(5e-3, 0.0, 25.0))


# ---------------------------------------------------------------------------
# Resistor term
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("celsius, low, high", [(50.0, 15.0, 25.0), (0.0, -22.0, -12.0)])
def test_reading_without_the_resistor_term_misreads(celsius, low, high):
    kit = law()
    ratio = R.ratio_at(celsius, kit)
    assert R.raw(ratio * PERIOD, PERIOD, kit) == pytest.approx(celsius, abs=1e-6)

    # The zero law's reading lies outside -10 to 60 C, so raw() refuses it and
    # the test inverts P/P27 = 300.15/T_K directly.
    misread = 300.15 / ratio - 273.15
    assert low < misread - celsius < high
    with pytest.raises(R.ReadoutError, match="outside"):
        R.raw(ratio * PERIOD, PERIOD, ZERO)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------


def made_up_readings():
    """Raw errors of +1.4 C at 0 C and -0.7 C at 50 C."""
    return [(0.0, period_at(1.4), PERIOD), (50.0, period_at(49.3), PERIOD)]


def test_fit_reads_both_readings_exactly():
    readings = made_up_readings()
    first, second = R.fit(readings, MADE_UP)
    found = R.Readout(MADE_UP, first, second)
    for celsius, period, period27 in readings:
        assert R.raw(period, period27, MADE_UP) != pytest.approx(celsius, abs=0.5)
        assert found.error(period, period27, celsius) == pytest.approx(0.0, abs=1e-9)


def test_correction_is_zero_at_27c():
    first, second = R.fit(made_up_readings(), MADE_UP)
    assert R.Readout(MADE_UP, first, second).temperature(PERIOD, PERIOD) == pytest.approx(27.0, abs=1e-6)


def test_fit_at_one_temperature_fails():
    with pytest.raises(R.ReadoutError, match="both readings are at 50 C"):
        R.fit([(50.0, period_at(49.3), PERIOD), (50.0, period_at(49.0), PERIOD)], MADE_UP)


def test_fit_at_27c_fails():
    with pytest.raises(R.ReadoutError, match="where the correction is zero"):
        R.fit([(27.0, PERIOD, PERIOD), (50.0, period_at(49.3), PERIOD)], MADE_UP)


def test_singular_fit_fails():
    with pytest.raises(R.ReadoutError, match="singular"):
        R.fit([(0.0, period_at(49.3), PERIOD), (50.0, period_at(49.3), PERIOD)], MADE_UP)


# ---------------------------------------------------------------------------
# Correction file
# ---------------------------------------------------------------------------


def test_correction_file_loads(tmp_path):
    path = tmp_path / "readout.toml"
    path.write_text(CORRECTION)
    assert R.load(path) == R.Readout(MADE_UP, 0.012, -0.0004)


@pytest.mark.parametrize("old, new, reason", [
    ("second = -0.0004\n", "", r"\[correction\]: no second"),
    ("tnom = 25.0\n", "", r"\[law\]: no tnom"),
    ("tc1  = -2.47e-3", 'tc1  = "-2.47e-3"', "tc1 = '-2.47e-3' is not a number"),
    ("first  = 0.012", "first  = true", "first = True is not a number"),
    ("first  = 0.012", "first  = nan", "first = nan is not a number"),
    ("[correction]", "[correction", "garbled"),
    ('"hoatzin.readout"', '"hoatzin.sizing.tsense"', "generator 'hoatzin.sizing.tsense'"),
    ('generator = "hoatzin.readout"\n', "", "generator None"),
])
def test_garbled_correction_file_fails(tmp_path, old, new, reason):
    path = tmp_path / "readout.toml"
    path.write_text(CORRECTION.replace(old, new))
    with pytest.raises(R.ReadoutError, match=reason):
        R.load(path)


def test_missing_correction_file_fails(tmp_path):
    with pytest.raises(R.ReadoutError, match="unreadable"):
        R.load(tmp_path / "readout.toml")


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------


def trim_folder(tmp_path, process="tt"):
    kit = law()
    runs = tmp_path / "trim"
    write_reading(runs / "tt_0c", 0.0, period_at(1.4, kit))
    write_reading(runs / "tt_50c", 50.0, period_at(49.3, kit), process)
    return runs


def test_generator_writes_a_correction_that_loads(tmp_path, capsys):
    runs, out = trim_folder(tmp_path), tmp_path / "sizing" / "readout.toml"
    assert R.main([str(runs), str(out)]) == 0
    found = R.load(out)
    assert found.law == law()
    assert found.error(period_at(1.4, found.law), PERIOD, 0.0) == pytest.approx(0.0, abs=1e-9)
    assert found.error(period_at(49.3, found.law), PERIOD, 50.0) == pytest.approx(0.0, abs=1e-9)
    text = out.read_text()
    assert text.startswith("# " + "-" * 75 + "\n# readout.toml ")
    assert 'source = "sky130A/libs.tech/combined/continuous/models_resistors.spice"' in text
    assert "[fit.tt_0c]" in text and "[fit.tt_50c]" in text
    assert sorted(path.name for path in out.parent.iterdir()) == ["readout.toml"]


def test_generator_refuses_a_reading_not_at_tt(tmp_path, capsys):
    runs, out = trim_folder(tmp_path, process="ss"), tmp_path / "sizing" / "readout.toml"
    assert R.main([str(runs), str(out)]) == 1
    assert "fitted at tt only" in capsys.readouterr().err
    assert not out.parent.exists() or list(out.parent.iterdir()) == []


def test_generator_refuses_a_missing_corner(tmp_path, capsys):
    runs, out = trim_folder(tmp_path), tmp_path / "readout.toml"
    (runs / "tt_50c" / "reading.toml").unlink()
    (runs / "tt_50c").rmdir()
    assert R.main([str(runs), str(out)]) == 1
    assert "tt_50c/reading.toml: unreadable" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["trim"]


@pytest.mark.parametrize("old, new, reason", [
    ("period_us     = ", "period_ms     = ", "missing keys ['period_us'], unknown keys ['period_ms']"),
    ('process       = "tt"\n', "", "missing keys ['process']"),
    ("celsius       = 50.0", "celsius       = 0.0", "not the 50 C of corner tt_50c"),
    ("celsius       = 50.0", "celsius       = fifty", "garbled"),
])
def test_generator_refuses_a_garbled_reading(tmp_path, capsys, old, new, reason):
    runs, out = trim_folder(tmp_path), tmp_path / "readout.toml"
    path = runs / "tt_50c" / "reading.toml"
    path.write_text(path.read_text().replace(old, new))
    assert R.main([str(runs), str(out)]) == 1
    assert reason in capsys.readouterr().err
    assert not out.exists()


def test_recorded_reading_reads_back(tmp_path):
    R.record(tmp_path, 0.0, 56.0224, 47.8894, "tt")
    assert R.reading(tmp_path, 0.0) == (0.0, 56.0224, 47.8894)
