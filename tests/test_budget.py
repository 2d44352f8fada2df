# ---------------------------------------------------------------------------
# test_budget.py   Two-core CI budget from recorded seconds
# ---------------------------------------------------------------------------

import pytest

from conftest import ROOT
from hoatzin import budget as B

CORNERS = """
[[corner]]
name    = "tt_27c"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_0c"
process = "ss"
vdd     = 1.8
temp    = 0

[[corner]]
name    = "ff_50c"
process = "ff"
vdd     = 1.8
temp    = 50
"""

BENCHES = """
[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name       = "caps"
command    = "python3 benches/caps.py"
cell       = "core"
no_corners = "read from the extracted netlist"
"""

RECORD = """
[bench.ac]
readings = 2
seconds  = 5.0
source   = "case"

[bench.caps]
readings = 1
seconds  = 3.0
source   = "case"

[step.drc]
seconds = 11.0
source  = "case"
"""


PLAN = """
[plan]
strobes        = 5
fixed_seconds  = 10.0
strobe_seconds = 3.2
source         = "case"

[plan.estimate]
bisection_strobes = 14
ring_strobes      = 1
source            = "case"

[plan.wave]
factor = 2.0
source = "case"
"""


def row(name, figure, extra=""):
    return f'\n[[spec]]\nname   = "{name}"\nfigure = "{figure}"\nmax    = 1.0\n{extra}\n'


def project(tmp_path, text, record=RECORD):
    """A configuration that includes its corners, and a record, under tmp_path."""
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "runs").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "case.limits.toml").write_text(CORNERS)
    (tmp_path / "signoff" / "case.toml").write_text('include = "signoff/case.limits.toml"\n' + BENCHES + text)
    (tmp_path / "runs" / "budget.toml").write_text(record)
    return tmp_path / "signoff" / "case.toml", tmp_path / "runs" / "budget.toml"


def planned(name, form="full", readings=2, extra=""):
    return f'\n[plan.row.{name}]\nreadings = {readings}\nform     = "{form}"\n{extra}\n'


def counted(tmp_path, text, record=RECORD):
    result = B.budget(*project(tmp_path, text, record), root=tmp_path)
    return {line.name: line.runs for line in result.lines}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------


def test_row_runs_at_every_corner(tmp_path):
    result = B.budget(*project(tmp_path, row("gain", "ac.gain_db")), root=tmp_path)
    assert [(line.name, line.runs, line.seconds) for line in result.lines] == [("ac", 3, 10.0)]
    assert result.total == pytest.approx(3 * 10.0 / 2 + 11.0)


def test_rows_sharing_a_bench_at_the_same_corners_count_once(tmp_path):
    text = (row("gain", "ac.gain_db", 'corners = ["ss_0c", "ff_50c"]')
            + row("phase", "ac.phase_deg", 'corners = ["ff_50c", "ss_0c"]'))
    assert counted(tmp_path, text) == {"ac": 2}


def test_rows_at_other_corners_add_up(tmp_path):
    text = row("gain", "ac.gain_db", 'corners = ["ss_0c"]') + row("phase", "ac.phase_deg", 'corners = ["ff_50c"]')
    assert counted(tmp_path, text) == {"ac": 2}


def test_samples_and_at_multiply(tmp_path):
    text = row("gain", "ac.gain_db", 'corners = ["tt_27c", "ss_0c"]\nsamples = 5\nat = {temp = [0, 50], vdd = 1.8}')
    assert counted(tmp_path, text) == {"ac": 2 * 5 * 2}


def test_samples_add_to_the_nominal_runs(tmp_path):
    text = row("gain", "ac.gain_db") + row("gain_mc", "ac.gain_db", 'corners = ["tt_27c"]\nsamples = 4')
    assert counted(tmp_path, text) == {"ac": 3 + 4}


def test_scalar_at_counts_once_and_apart_from_the_corner_run(tmp_path):
    text = row("gain", "ac.gain_db", 'corners = ["tt_27c"]') + row("idd", "ac.idd_ua", 'corners = ["tt_27c"]\nat = {temp = 27}')
    assert counted(tmp_path, text) == {"ac": 2}


def test_no_corners_counts_one_run(tmp_path):
    text = row("coupling", "caps.b_ff") + row("coupling_mc", "caps.b_ff", "samples = 3")
    assert counted(tmp_path, text) == {"caps": 1}


def test_row_without_a_bench_runs_nothing(tmp_path):
    text = row("area", "core.area_um2") + row("gain", "ac.gain_db", 'stretch = true\ncorners = ["tt_27c"]')
    assert counted(tmp_path, text) == {"ac": 1}


def test_fault_on_a_schematic_item_reruns_the_row_at_its_corners(tmp_path):
    fault = '\n[[fault]]\nname  = "half_pair"\npatch = "tests/faults/half_pair.patch"\nfails = "spec:gain/schematic"\n'
    text = row("gain", "ac.gain_db", 'corners = ["ss_0c", "ff_50c"]\nsamples = 2') + row("phase", "ac.phase_deg") + fault
    result = B.budget(*project(tmp_path, text), root=tmp_path)
    assert [(line.name, line.runs) for line in result.lines] == [("ac", 3 + 4), ("fault half_pair (ac)", 4)]
    assert result.parallel == pytest.approx((7 + 4) * 10.0 / 2)


def test_other_fault_costs_its_recorded_seconds(tmp_path):
    fault = '\n[[fault]]\npatch = "tests/faults/ring_cut.patch"\nfails = "drc"\n'
    record = RECORD + '\n[fault.ring_cut]\nseconds = 40.0\nsource  = "case"\n'
    assert counted(tmp_path, row("gain", "ac.gain_db") + fault, record) == {"ac": 3, "fault ring_cut": 1}


def test_release_fault_is_not_run_in_ci(tmp_path):
    fault = '\n[[fault]]\nname    = "slow_check"\ncommand = "make slow"\nsays    = "slow"\nrelease = true\n'
    assert counted(tmp_path, row("gain", "ac.gain_db") + fault) == {"ac": 3}


# ---------------------------------------------------------------------------
# Limit
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("seconds, status, printed", [(996.3, 0, 3000), (996.4, 1, 3001)])
def test_limit_holds_just_under_and_fails_just_over(tmp_path, monkeypatch, capsys, seconds, status, printed):
    record = RECORD.replace("seconds  = 5.0", f"seconds  = {seconds}") + PLAN + planned("gain")
    project(tmp_path, row("gain", "ac.gain_db"), record)
    monkeypatch.chdir(tmp_path)
    assert B.main(["signoff/case.toml", "runs/budget.toml"]) == status
    assert capsys.readouterr().out.splitlines()[-2] == f"recorded:  {printed:>5} s of 3000 s"


@pytest.mark.parametrize("strobes, status, printed", [(308, 0, 2998), (309, 1, 3008)])
def test_plan_holds_just_under_and_fails_just_over(tmp_path, monkeypatch, capsys, strobes, status, printed):
    record = RECORD + PLAN.replace("strobes        = 5", f"strobes        = {strobes}") + planned("gain")
    project(tmp_path, row("gain", "ac.gain_db"), record)
    monkeypatch.chdir(tmp_path)
    assert B.main(["signoff/case.toml", "runs/budget.toml"]) == status
    assert capsys.readouterr().out.splitlines()[-1] == f"planned:   {printed:>5} s of 3000 s"


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------


def test_bench_without_a_recorded_entry_fails(tmp_path):
    text = row("gain", "ac.gain_db")
    record = RECORD.replace("[bench.ac]", "[bench.acx]")
    with pytest.raises(B.BudgetError, match=r"bench ac runs 3 times and has no \[bench.ac\] entry"):
        counted(tmp_path, text, record)


def test_fault_without_a_recorded_entry_fails(tmp_path):
    fault = '\n[[fault]]\nname  = "ring_cut"\npatch = "tests/faults/ring_cut.patch"\nfails = "drc"\n'
    with pytest.raises(B.BudgetError, match=r"no \[fault.ring_cut\] entry"):
        counted(tmp_path, row("gain", "ac.gain_db") + fault)


@pytest.mark.parametrize("change, reason", [
    (("[bench.ac]", "[bench.ac"), "garbled record"),
    (("seconds  = 5.0", "seconds  = 0.0"), "not positive"),
    (("seconds  = 5.0", "seconds  = -5.0"), "not positive"),
    (("seconds  = 5.0", 'seconds  = "5"'), "not a number"),
    (("readings = 2", "readings = 2.5"), "not a whole number"),
    (("readings = 2", "readings = 2\nminutes  = 3"), "unknown key minutes"),
    (("readings = 2\n", ""), "no readings"),
    (('source   = "case"\n\n[bench.caps]', '\n[bench.caps]'), "no source"),
    (("[step.drc]", "[steps.drc]"), "unknown key steps"),
])
def test_garbled_record_fails(tmp_path, change, reason):
    with pytest.raises(B.BudgetError, match=reason):
        counted(tmp_path, row("gain", "ac.gain_db"), RECORD.replace(*change, 1))


def test_missing_record_fails(tmp_path):
    config, record = project(tmp_path, row("gain", "ac.gain_db"))
    record.unlink()
    with pytest.raises(B.BudgetError, match="unreadable record"):
        B.budget(config, record, root=tmp_path)


def test_missing_configuration_fails(tmp_path):
    config, record = project(tmp_path, row("gain", "ac.gain_db"))
    with pytest.raises(B.BudgetError, match="unreadable configuration"):
        B.budget(tmp_path / "signoff" / "none.toml", record, root=tmp_path)
    (tmp_path / "signoff" / "case.limits.toml").unlink()
    with pytest.raises(B.BudgetError, match="case.limits.toml: unreadable configuration"):
        B.budget(config, record, root=tmp_path)


@pytest.mark.parametrize("text, reason", [
    (row("gain", "ac.gain_db") + "[[spec]\n", "garbled configuration"),
    (row("gain", "ac.gain_db", "margin = 3"), "unknown key margin"),
    (row("gain", "ac.gain_db", "samples = 0"), "not positive"),
    (row("gain", "ac.gain_db", 'corners = ["tt_0c"]'), "no \\[\\[corner\\]\\] named tt_0c"),
    (row("gain", "ac.gain_db", "at = {temp = []}"), "lists no value"),
    (row("gain", "ac_gain_db"), "not BENCH.NAME"),
    (row("gain", "ac.gain_db") + '\n[[fault]]\nname = "f"\nfails = "spec:phase"\n', "no \\[\\[spec\\]\\] row"),
])
def test_garbled_configuration_fails(tmp_path, text, reason):
    with pytest.raises(B.BudgetError, match=reason):
        counted(tmp_path, text)


def test_command_fails_on_a_missing_record(tmp_path, monkeypatch, capsys):
    project(tmp_path, row("gain", "ac.gain_db"))
    monkeypatch.chdir(tmp_path)
    assert B.main(["signoff/case.toml", "runs/none.toml"]) == 1
    assert "unreadable record" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------


def plan_of(tmp_path, text, plan):
    return B.plan(*project(tmp_path, text, RECORD + PLAN + plan), root=tmp_path)


def test_two_row_plan_sums_by_hand(tmp_path):
    text = row("gain", "ac.gain_db") + row("gain_mc", "ac.gain_db", 'corners = ["tt_27c"]\nsamples = 4')
    result = plan_of(tmp_path, text, planned("gain") + planned("gain_mc", "short", extra="wave     = true"))

    # full reading 10 + 5 x 3.2 = 26 s
    # short reading with the wave (10 + 15 x 3.2) x 2.0 = 116 s
    assert [(line.name, line.runs, line.readings, line.seconds) for line in result.lines] == [
        ("gain", 3, 2, pytest.approx(26.0)), ("gain_mc", 4, 2, pytest.approx(116.0))]
    assert result.total == pytest.approx((3 * 2 * 26.0 + 4 * 2 * 116.0) / 2 + 11.0)


def test_plan_counts_shared_runs_once_and_rows_without_a_bench(tmp_path):
    text = row("gain", "ac.gain_db") + row("phase", "ac.phase_deg") + row("shift", "noise.shift_c")
    result = plan_of(tmp_path, text, planned("gain") + planned("phase") + planned("shift", "short", 7))
    assert {line.name: line.runs for line in result.lines} == {"gain": 3, "phase": 0, "shift": 3}


def test_plan_without_a_row_fails(tmp_path):
    text = row("gain", "ac.gain_db") + row("phase", "ac.phase_deg", "stretch = true")
    with pytest.raises(B.BudgetError, match=r"row phase of .* has no \[plan.row.NAME\]"):
        plan_of(tmp_path, text, planned("gain"))


@pytest.mark.parametrize("change, reason", [
    (("strobes        = 5", 'strobes        = "52"'), "strobes = '52' is not a whole number"),
    (("strobes        = 5", "strobes        = 5.5"), "not a whole number"),
    (("fixed_seconds  = 10.0\n", ""), "no fixed_seconds"),
    (("[plan.wave]\nfactor = 2.0\n", "[plan.wave]\n"), "no factor"),
    (('form     = "full"', 'form     = "long"'), "none of full, short, recorded, none"),
    (('form     = "full"', 'form     = "recorded"\nwave     = true'), "unknown key wave"),
    (('readings = 2\nform     = "full"', 'readings = 1\nform     = "recorded"'), "readings = 1, and \\[bench.ac\\] records 2"),
    (('readings = 2\nform     = "full"', 'form   = "none"\nreason = "case"'), "runs nothing, but bench ac runs in CI"),
    (("[plan.row.gain]", "[plan.row.gains]"), "row gain of .* has no"),
])
def test_garbled_plan_fails(tmp_path, change, reason):
    record = (RECORD + PLAN + planned("gain")).replace(*change, 1)
    with pytest.raises(B.BudgetError, match=reason):
        B.plan(*project(tmp_path, row("gain", "ac.gain_db"), record), root=tmp_path)


def test_record_without_a_plan_fails(tmp_path):
    with pytest.raises(B.BudgetError, match=r"no \[plan\]"):
        B.plan(*project(tmp_path, row("gain", "ac.gain_db")), root=tmp_path)


# ---------------------------------------------------------------------------
# Sign-off configuration
# ---------------------------------------------------------------------------


def test_committed_record_reads():
    recorded = B.record(ROOT / "runs" / "budget.toml")
    assert {"psrr", "startup", "trim", "line", "supply", "residue", "powerup"} <= set(recorded["bench"])
    assert {"pytest", "drc", "lvs", "pex"} <= set(recorded["step"])


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: project:ci_budget in signoff/pending; the rows need hours on two cores")
def test_signoff_configuration_within_budget():
    result = B.budget(ROOT / "signoff" / "tsense.toml", ROOT / "runs" / "budget.toml", root=ROOT)
    assert result.total <= B.LIMIT_S, f"{result.total:.0f} s of {B.LIMIT_S} s"


def test_committed_plan_prices_every_row():
    result = B.plan(ROOT / "signoff" / "tsense.toml", ROOT / "runs" / "budget.toml", root=ROOT)
    runs = {line.name: (line.runs, line.form) for line in result.lines}
    assert runs["trim_error"] == (6, "full")
    assert runs["trim_error_mc"] == (80, "short")
    assert runs["noise_shift"] == (6, "short")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: project:ci_budget in signoff/pending; the planned short forms need hours on two cores")
def test_signoff_plan_within_budget():
    result = B.plan(ROOT / "signoff" / "tsense.toml", ROOT / "runs" / "budget.toml", root=ROOT)
    assert result.total <= B.LIMIT_S, f"{result.total:.0f} s of {B.LIMIT_S} s"
