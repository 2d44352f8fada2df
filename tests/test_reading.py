# ---------------------------------------------------------------------------
# test_reading.py   Helpers of the period reading benches
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from hoatzin import readout
from hoatzin.models import xhigh_po
from hoatzin.models.xhigh_po import Law

sys.path.insert(0, str(ROOT / "benches"))
import line as L  # noqa: E402
import powerup as P  # noqa: E402
import reading as R  # noqa: E402
import trim  # noqa: E402

LAW       = Law(tc1=-2.47e-3, tc2=2.7e-6, tnom=25.0)
PROBE_OHM = 1.2e5       # test resistor at 27 C
PERIOD_27 = 46.4        # us
STROBES   = "strobes_27c = 52\nstrobes_run = 49\n"
TABLE     = readout.Readout(LAW, 0.012, -0.0004)


def run_in(folder, header="header.spice", celsius=0.0):
    return R.Run(str(folder / header), str(folder / "tsense.spice"), folder, "tt", 1.8, celsius)


# ---------------------------------------------------------------------------
# Values from the log
# ---------------------------------------------------------------------------


def test_one_line_per_name_reads():
    log = "noise\nperiod_run_us = 46.4\nprobe_run_ohm = 1.2e5\n"
    assert R.values(log, ("period_run_us", "probe_run_ohm")) == {"period_run_us": 46.4, "probe_run_ohm": 1.2e5}


@pytest.mark.parametrize("log, reason", [
    ("period_27c_us = 46.4\n", "0 lines of period_run_us"),
    ("period_run_us = 46.4\nperiod_run_us = 46.5\n", "2 lines of period_run_us"),
    ("period_run_us = failed\n", "is not a number"),
    ("period_run_us = 0\n", "is not positive"),
    ("period_run_us = -46.4\n", "is not positive"),
    ("period_run_us = nan\n", "is not a number"),
])
def test_bad_value_fails(log, reason):
    with pytest.raises(R.ReadingError, match=reason):
        R.values(log, ("period_run_us",))


# ---------------------------------------------------------------------------
# Test resistor
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("celsius", [0.0, 50.0])
@pytest.mark.parametrize("factor", [1 - 0.99 * R.LAW_MARGIN, 1 + 0.99 * R.LAW_MARGIN])
def test_resistor_on_its_law_passes(celsius, factor):
    probe = PROBE_OHM * LAW.ratio(celsius, 27.0) * factor
    assert R.check_probe(PROBE_OHM, probe, celsius, LAW) == pytest.approx(probe / PROBE_OHM)


@pytest.mark.parametrize("celsius", [0.0, 50.0])
@pytest.mark.parametrize("factor", [1 - 1.01 * R.LAW_MARGIN, 1 + 1.01 * R.LAW_MARGIN])
def test_resistor_just_off_its_law_fails(celsius, factor):
    with pytest.raises(R.ReadingError, match="did not take effect"):
        R.check_probe(PROBE_OHM, PROBE_OHM * LAW.ratio(celsius, 27.0) * factor, celsius, LAW)


@pytest.mark.parametrize("celsius", [0.0, 50.0])
def test_resistor_without_the_copy_fails(celsius):
    with pytest.raises(R.ReadingError, match="did not take effect"):
        R.check_probe(PROBE_OHM, PROBE_OHM, celsius, LAW)


@pytest.mark.parametrize("celsius, probe", [
    (0.0, 0.0), (50.0, 50.0), (27.0, 50.0), (20.0, 50.0),
    (17.0, 17.0), (17.1, 50.0), (37.0, 37.0), (36.9, 50.0),
])
def test_probe_temperature(celsius, probe):
    assert R.probe_temperature(celsius) == probe


@pytest.mark.parametrize("celsius, lines", [(0.0, 0), (50.0, 0), (27.0, 4), (20.0, 4)])
def test_law_probe_only_near_27(tmp_path, celsius, lines):
    assert len(R.law_probe(run_in(tmp_path, celsius=celsius))) == lines


def test_confirm_law_reads_the_run_away_from_27(tmp_path):
    log = (f"probe_27c_ohm = {PROBE_OHM}\nprobe_run_ohm = {PROBE_OHM * LAW.ratio(0.0)!r}\n"
           f"probe_away_ohm = {PROBE_OHM}\n")
    R.confirm_law(log, run_in(tmp_path, celsius=0.0), "run", LAW)


def test_confirm_law_reads_the_extra_probe_near_27(tmp_path):
    run = run_in(tmp_path, celsius=27.0)
    flat = f"probe_27c_ohm = {PROBE_OHM}\nprobe_run_ohm = {PROBE_OHM}\n"
    with pytest.raises(R.ReadingError, match="0 lines of probe_away_ohm"):
        R.confirm_law(flat, run, "run", LAW)
    with pytest.raises(R.ReadingError, match="did not take effect"):
        R.confirm_law(flat + f"probe_away_ohm = {PROBE_OHM}\n", run, "run", LAW)
    R.confirm_law(flat + f"probe_away_ohm = {PROBE_OHM * LAW.ratio(50.0)!r}\n", run, "run", LAW)


# ---------------------------------------------------------------------------
# Environment and deck
# ---------------------------------------------------------------------------


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """SIGNOFF_* as the runner sets them, with a nominal header."""
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n.param MC_MM_SWITCH=0\n.param vdd=1.8\n")
    for name, value in {"HEADER": header, "NETLIST": tmp_path / "tsense.spice", "DIR": tmp_path,
                        "PROCESS": "tt", "VDD": "1.8", "TEMP": "0"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return header


def test_environment_reads(tmp_path, signoff):
    assert R.environment() == run_in(tmp_path)


def test_mismatch_samples_are_refused(signoff):
    signoff.write_text("* corner header\n.param MC_MM_SWITCH=1\n.param vdd=1.8\n")
    with pytest.raises(R.ReadingError, match="mismatch samples"):
        R.environment()


def test_missing_variable_fails(signoff, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(R.ReadingError, match="SIGNOFF_NETLIST must be set"):
        R.environment()


def test_temperature_not_a_number_fails(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(R.ReadingError, match="must be numbers"):
        R.environment()


def test_deck_includes_the_copy_ahead_of_the_header(tmp_path):
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        pytest.fail(f"no sky130A kit under PDK_ROOT {root!r}")
    run = run_in(tmp_path)
    lines = R.deck(run, "deck test", ["op"]).splitlines()
    assert lines.index(f".include \"{R.MODEL_COPY}\"") < lines.index(f".include \"{run.header}\"")
    assert f".subckt {xhigh_po.WRAPPER}" in (tmp_path / R.MODEL_COPY).read_text()


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("errors, steeper", [
    ((0.40, 0.10, 0.0), (0.10 - 0.40) / (1.8 - 1.62)),
    ((0.0, 0.05, -0.30), (-0.30 - 0.05) / (1.98 - 1.8)),
    ((-0.10, 0.20, 0.25), (0.20 + 0.10) / (1.8 - 1.62)),
])
def test_sensitivity_is_the_steeper_half(errors, steeper):
    assert L.sensitivity(dict(zip(L.SUPPLIES, errors))) == pytest.approx(steeper)


def trim_log(period, strobes=STROBES):
    return (f"period_27c_us = {PERIOD_27}\nprobe_27c_ohm = {PROBE_OHM}\n"
            f"period_run_us = {period}\nprobe_run_ohm = {PROBE_OHM * LAW.ratio(0.0, 27.0)!r}\n{strobes}")


@pytest.fixture
def trim_on(tmp_path, monkeypatch):
    """trim on a given log instead of ngspice's."""
    monkeypatch.setattr(R, "environment", lambda: run_in(tmp_path))
    monkeypatch.setattr(R, "deck", lambda run, title, control: "")
    monkeypatch.setattr(xhigh_po, "law", lambda *arguments: LAW)
    monkeypatch.setattr(readout, "load", lambda path: TABLE)

    def on(log):
        monkeypatch.setattr(R, "simulate", lambda run, name, text: (log, 0.0))
        return trim.main()
    return on


def test_trim_error_by_hand(tmp_path, trim_on, capsys):
    period = 49.9
    assert trim_on(trim_log(period)) == 0
    printed = dict(row.split(" = ") for row in capsys.readouterr().out.splitlines() if " = " in row)
    assert float(printed["error_c"]) == pytest.approx(TABLE.error(period, PERIOD_27, 0.0), abs=5e-5)
    assert (printed["strobes_27c"], printed["strobes_run"]) == ("52", "49")
    with open(tmp_path / "reading.toml", "rb") as handle:
        assert tomllib.load(handle) == {"celsius": 0, "period_us": period, "period_27c_us": PERIOD_27,
                                        "process": "tt"}


@pytest.mark.parametrize("strobes, reason", [
    ("", "0 lines of strobes_27c"),
    ("strobes_27c = 52\n", "0 lines of strobes_run"),
    ("strobes_27c = nan\nstrobes_run = 49\n", "strobes_27c = nan is not a number"),
    ("strobes_27c = \nstrobes_run = 49\n", "0 lines of strobes_27c"),
])
def test_trim_without_its_strobes_fails(trim_on, capsys, strobes, reason):
    assert trim_on(trim_log(49.9, strobes)) == 1
    assert reason in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Strobes
# ---------------------------------------------------------------------------


def test_period_measures_its_strobes():
    lines = R.period("27c", 27.0, 1.8)
    for measure in ("armed_27c when v(xdut.arm)=0.9 rise=1 td=$&released",
                    "latched_27c when v(xdut.q)=0.9 rise=1 td=$&armed_27c",
                    "first_strobe_27c when v(xdut.clkb)=0.9 fall=1 td=$&armed_27c",
                    "last_strobe_27c when v(xdut.clkb)=0.9 fall=last from=$&armed_27c to=$&latched_27c"):
        assert f"meas tran {measure}" in lines
    for name in ("strobes_27c", "strobe_ns_27c", "quantisation_pct_27c"):
        assert f"echo \"{name} = $&{name}\"" in lines


def slowing_ring(count=52, first=2.3e-6, period=11e-9, slowing=0.03e-9):
    """CLKB fall times of a ring that slows by a fixed step each strobe."""
    falls = [first]
    for index in range(count - 1):
        falls.append(falls[-1] + period + index * slowing)
    return falls


def strobe_deck(falls, latched, opened):
    """ARM at 2 us, CLKB falling at the given times, the latch set at
    `latched` and the switch released at 1 us and opened at `opened`."""
    edges = [(0.0, 1.8)]
    for fall, following in zip(falls, falls[1:] + [falls[-1] + 10e-9]):
        rise = (fall + following) / 2
        edges += [(fall - 0.5e-9, 1.8), (fall + 0.5e-9, 0.0), (rise - 0.5e-9, 0.0), (rise + 0.5e-9, 1.8)]
    clkb = "\n".join(f"+ {time:.6e} {volts:g}" for time, volts in edges)
    return "\n".join([
        "* strobe count",
        ".subckt tsense vdd vss en out",
        "varm   arm   0 pwl(0 0 2u 0 2.001u 1.8)",
        f"vq     q     0 pwl(0 0 {latched:.6e} 0 {latched + 1e-9:.6e} 1.8)",
        f"vreset reset 0 pwl(0 1.8 1u 1.8 1.001u 0 {latched:.6e} 0 {latched + 1e-9:.6e} 1.8 "
        f"{opened:.6e} 1.8 {opened + 1e-9:.6e} 0)",
        "vclkb  clkb  0 pwl(",
        clkb,
        "+ )",
        ".ends",
        "xdut vdd 0 en out tsense",
        ".control",
        f"tran 0.1n {opened + 0.5e-6:.6e}",
        "meas tran released when v(xdut.reset)=0.9 fall=1",
        "meas tran opened when v(xdut.reset)=0.9 fall=2",
        *R.strobes("run", "0.9", "released", "opened"),
        ".endc",
        ".end",
        ""])


# The ring slows some 15 % over a window, so an estimate from its first
# periods overstates the count; the set edge follows the deciding fall.
@pytest.mark.parametrize("after, strobes", [(1e-9, 52), (-1e-9, 51)])
def test_strobe_count_on_a_slowing_ring(tmp_path, simulator, after, strobes):
    falls = slowing_ring()
    latched = falls[51] + after
    opened = 4e-6
    (tmp_path / "strobes.sp").write_text(strobe_deck(falls, latched, opened))
    done = subprocess.run(["ngspice", "-b", "strobes.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = R.values(done.stdout + done.stderr, ("strobes_run", "strobe_ns_run", "quantisation_pct_run"))
    mean = (falls[strobes - 1] - falls[0]) / (strobes - 1)
    assert found["strobes_run"] == strobes
    assert found["strobe_ns_run"] == pytest.approx(mean * 1e9, rel=1e-4)
    assert found["quantisation_pct_run"] == pytest.approx(mean / (opened - 1.0005e-6) * 100, rel=1e-3)


def test_powerup_prints_the_strobes_of_each_window():
    case = P.LOCKUP[0]
    log = ("steady_0 = 1.2e-05\nsteady_1 = 5.98e-05\nstrobes_steady = 52\n"
           "held_sr_0 = 1.8\nheld_sa_0 = 1.8\nheld_tff_0 = 1.8\n"
           "open_0_0 = 1.21e-05\nopen_0_1 = 5.99e-05\nopen_0_2 = 1.077e-04\n"
           "strobes_0_second = 52\nstrobes_0_third = 51\n")
    lines = P.figures(log, [case], 1.8)
    assert [line for line in lines if line.startswith("strobes_")] == [
        "strobes_steady = 52", "strobes_second = 52", "strobes_third = 51"]
    with pytest.raises(R.ReadingError, match="0 lines of strobes_0_third"):
        P.figures(log.replace("strobes_0_third = 51\n", ""), [case], 1.8)


def test_powerup_case_without_its_openings_has_no_strobes():
    log = "held_sr_0 = 1.8\nheld_sa_0 = 1.8\nheld_tff_0 = 1.8\nopen_0_0 = 1.21e-05\n"
    lines = P.figures(log, P.LOCKUP, 1.8, steady=46e-6)
    assert f"period_error_pct = {P.MISSING:.4f}" in lines
    assert not [line for line in lines if line.startswith("strobes_")]
