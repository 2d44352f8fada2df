# ---------------------------------------------------------------------------
# figures.py   Figures that a simulation log prints by name
# ---------------------------------------------------------------------------

import math
import re


class FigureError(ValueError):
    pass


def printed(log, name):
    """The one finite number that the log prints as 'name = value'."""
    lines = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(lines) != 1:
        raise FigureError(f"{len(lines)} lines of {name}, not one")
    try:
        value = float(lines[0])
    except ValueError:
        raise FigureError(f"{name} = {lines[0]} is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} = {lines[0]} is not a number")
    return value
