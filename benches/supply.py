# ---------------------------------------------------------------------------
# supply.py   Mean supply current of tsense over whole periods
# ---------------------------------------------------------------------------

import sys

import reading as R
from hoatzin.models import xhigh_po

PERIODS = ("first", "second")
SECOND  = 60e-6     # s; between the first and second openings at 27 C
STOP    = "130u"    # bound past three openings; two periods at ss, 27 C take 101 us


def control(run):
    half = run.vdd / 2
    marks = ["released"] + [f"opened_{name}" for name in PERIODS]
    lines = R.probe("away", R.probe_temperature(run.celsius, run.celsius)) + [
        f"option temp={run.celsius:g}",
        f"stop when v(xdut.reset) < {half:g} when v(xdut.ramp) < {R.EMPTY:g} when time > {SECOND:g}",
        f"tran 0.1n {STOP} 0 200n",
        *[f"meas tran {mark} when v(xdut.reset)={half:g} fall={count}" for count, mark in enumerate(marks, 1)],
        f"meas tran drawn avg i(vsupply) from=released to={marks[-1]}",
        "let idd = -drawn*1e6",
        "echo \"idd_ua = $&idd\"",
        "let probe_run = -1/i(vprobe)[0]",
        "echo \"probe_run_ohm = $&probe_run\""]
    for name, start, end in zip(PERIODS, marks, marks[1:]):
        lines += R.strobes(name, f"{half:g}", start, end)
    return lines


def main():
    try:
        run = R.environment()
        law = xhigh_po.law()
        text = R.deck(run, f"supply: mean current over {len(PERIODS)} periods from EN release", control(run))
        log, seconds = R.simulate(run, "supply", text)
        found = R.values(log, ("idd_ua", "probe_run_ohm", "probe_away_ohm", *[f"strobes_{name}" for name in PERIODS]))
        away = R.probe_temperature(run.celsius, run.celsius)
        R.check_probe(found["probe_run_ohm"], found["probe_away_ohm"], away, law, reference=run.celsius)
    except (OSError, R.ReadingError, xhigh_po.ModelError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print(f"idd_ua = {found['idd_ua']:.4f}")
    for name in PERIODS:
        print(f"strobes_{name} = {found[f'strobes_{name}']:.0f}")
    print(f"supply: ngspice took {seconds:.0f} s for {len(PERIODS)} periods")
    return 0


if __name__ == "__main__":
    sys.exit(main())
