# ---------------------------------------------------------------------------
# compare.py   Freshly swept tables against the committed ones
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from hoatzin.lut import resistor
from hoatzin.lut import table as T

TOLERANCE = 1e-3            # relative, on every stored value


def differences(fresh, kept, tolerance=TOLERANCE):
    """Lines naming each table that is missing, unreadable or outside the tolerance."""
    fresh, kept = Path(fresh), Path(kept)
    names = sorted({path.name for folder in (fresh, kept) for path in folder.glob("*.npz")})
    if not names:
        return [f"no tables in {fresh} or {kept}"]
    found = []
    for name in names:
        try:
            new, old = T.load(fresh / name), T.load(kept / name)
        except T.TableError as error:
            found.append(str(error))
            continue
        axes = ("lengths", "vgs", "vds", "vsb")
        if any(not np.array_equal(getattr(new, axis), getattr(old, axis)) for axis in axes):
            found.append(f"{name}: axes differ")
            continue
        scale = np.maximum(np.abs(old.data), 1e-30)
        worst = float(np.max(np.abs(new.data - old.data) / scale))
        if worst > tolerance:
            found.append(f"{name}: values differ by up to {100 * worst:.3g} %")
    for process, temp in ((p, t) for p in ("tt", "ss", "ff") for t in (0, 27, 50)):
        try:
            new, old = resistor.load(fresh, process, temp), resistor.load(kept, process, temp)
        except resistor.ResistorError as error:
            found.append(str(error))
            continue
        if abs(new["ohm_per_um"] / old["ohm_per_um"] - 1) > tolerance:
            found.append(f"{resistor.FILE}: ohm_per_um at {process}, {temp} C differs")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold freshly swept tables to the committed ones")
    parser.add_argument("fresh")
    parser.add_argument("kept")
    arguments = parser.parse_args(argv)
    found = differences(arguments.fresh, arguments.kept)
    for line in found:
        print(f"compare: {line}", file=sys.stderr)
    print(f"compare: {len(found)} differences")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
