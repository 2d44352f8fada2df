# ---------------------------------------------------------------------------
# trim.py   Reading error of tsense after a one-point trim
# ---------------------------------------------------------------------------

import sys

import reading as R
from hoatzin import readout
from hoatzin.models import xhigh_po


def control(run):
    return R.period("27c", R.REFERENCE, run.vdd) + R.period("run", run.celsius, run.vdd) + R.law_probe(run)


def main():
    try:
        run = R.environment()
        law = xhigh_po.law()
        log, seconds = R.simulate(run, "trim", R.deck(run, "trim: P27 at 27 C, then P at the corner", control(run)))
        R.confirm_law(log, run, "run", law)
        found = R.values(log, ("period_27c_us", "period_run_us", "strobes_27c", "strobes_run"))
        period, period27 = found["period_run_us"], found["period_27c_us"]

        # the readout's fit reads this, so it is written before the readout runs
        readout.record(run.folder, run.celsius, period, period27, run.process)

        table = readout.load(R.CORRECTION)
        misread = table.error(period, period27, run.celsius)
        raw = readout.raw(period, period27, table.law) - run.celsius
    except (OSError, R.ReadingError, readout.ReadoutError, xhigh_po.ModelError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"period_us = {period:.6g}")
    print(f"period_27c_us = {period27:.6g}")
    print(f"raw_error_c = {raw:.4f}")
    print(f"error_c = {misread:.4f}")
    print(f"strobes_27c = {found['strobes_27c']:.0f}")
    print(f"strobes_run = {found['strobes_run']:.0f}")
    print(f"trim: ngspice took {seconds:.0f} s for two readings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
