# ---------------------------------------------------------------------------
# trim.py   Reading error of tsense after a one-point trim
# ---------------------------------------------------------------------------

import sys

import reading as R
from hoatzin import readout
from hoatzin.models import xhigh_po

CORRECTION = R.ROOT / "sizing" / "readout.toml"


def control(run):
    lines = R.period("27c", R.REFERENCE, run.vdd) + R.period("run", run.celsius, run.vdd)
    if abs(run.celsius - R.REFERENCE) < R.PROBE_AWAY:
        lines += R.probe("hot", R.PROBE_HOT)
    return lines


def main():
    try:
        run = R.environment()
        law = xhigh_po.law()
        log, seconds = R.simulate(run, "trim", R.deck(run, "trim: P27 at 27 C, then P at the corner", control(run)))
        found = R.values(log, ("period_27c_us", "period_run_us", "probe_27c_ohm", "probe_run_ohm"))
        away = R.probe_temperature(run.celsius)
        probe = found["probe_run_ohm"] if away == run.celsius else R.values(log, ("probe_hot_ohm",))["probe_hot_ohm"]
        R.check_probe(found["probe_27c_ohm"], probe, away, law)
        period, period27 = found["period_run_us"], found["period_27c_us"]

        # the readout's fit reads this, so it is written before the readout runs
        (run.folder / "reading.toml").write_text(
            f"celsius       = {run.celsius:g}\n"
            f"period_us     = {period:.6f}\n"
            f"period_27c_us = {period27:.6f}\n"
            f"process       = \"{run.process}\"\n")

        table = readout.load(CORRECTION)
        misread = table.error(period, period27, run.celsius)
        raw = readout.raw(period, period27, table.law) - run.celsius
    except (OSError, R.ReadingError, readout.ReadoutError, xhigh_po.ModelError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"period_us = {period:.6g}")
    print(f"period_27c_us = {period27:.6g}")
    print(f"raw_error_c = {raw:.4f}")
    print(f"error_c = {misread:.4f}")
    print(f"trim: ngspice took {seconds:.0f} s for two readings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
