# ---------------------------------------------------------------------------
# line.py   Reading change of tsense with the supply
# ---------------------------------------------------------------------------

import sys

import reading as R
from hoatzin import readout
from hoatzin.models import xhigh_po

SUPPLIES = (1.62, 1.8, 1.98)
TRIM_VDD = 1.8


def tag(supply):
    return f"{supply:g}".replace(".", "p")


def control(run):
    lines = R.period("27c", R.REFERENCE, TRIM_VDD)
    for supply in SUPPLIES:
        lines += R.period(tag(supply), run.celsius, supply)
    return lines + R.law_probe(run)


def sensitivity(readings):
    """Reading change per volt of the steeper half of the sweep."""
    slopes = [(readings[high] - readings[low]) / (high - low) for low, high in zip(SUPPLIES, SUPPLIES[1:])]
    return max(slopes, key=abs)


def main():
    try:
        run = R.environment()
        law = xhigh_po.law()
        table = readout.load(R.CORRECTION)
        text = R.deck(run, "line: P27 at 27 C and 1.8 V, then P at 1.62, 1.8 and 1.98 V", control(run))
        log, seconds = R.simulate(run, "line", text)
        R.confirm_law(log, run, tag(SUPPLIES[0]), law)
        tags = ["27c"] + [tag(supply) for supply in SUPPLIES]
        found = R.values(log, [f"period_{name}_us" for name in tags] + [f"strobes_{name}" for name in tags]
                         + [f"lag_{tag(supply)}_mv" for supply in (SUPPLIES[0], SUPPLIES[-1])])
        readings = {supply: table.error(found[f"period_{tag(supply)}_us"], found["period_27c_us"], run.celsius)
                    for supply in SUPPLIES}
        slope = sensitivity(readings)
    except (OSError, R.ReadingError, readout.ReadoutError, xhigh_po.ModelError) as error:
        print(f"line: {error}", file=sys.stderr)
        return 1
    for supply in SUPPLIES:
        print(f"error_{tag(supply)}_c = {readings[supply]:.4f}")
    print(f"sensitivity_c_per_v = {slope:.4f}")
    for name in tags:
        print(f"strobes_{name} = {found[f'strobes_{name}']:.0f}")
    for supply in (SUPPLIES[0], SUPPLIES[-1]):
        print(f"lag_{tag(supply)}_mv = {found[f'lag_{tag(supply)}_mv']:.4f}")
    print(f"line: ngspice took {seconds:.0f} s for {len(SUPPLIES) + 1} readings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
