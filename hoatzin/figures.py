# ---------------------------------------------------------------------------
# figures.py   Figures that a simulation log prints by name
# ---------------------------------------------------------------------------

import math
import re


class FigureError(ValueError):
    pass


def printed(log, name, error=FigureError, where=""):
    """The one finite number that the log prints as 'name = value'; a
    caller's own error class and place name the failure."""
    lead = f"{where}: " if where else ""
    lines = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(lines) != 1:
        raise error(f"{lead}{len(lines)} lines of {name}, not one")
    try:
        value = float(lines[0])
    except ValueError:
        raise error(f"{lead}{name} = {lines[0]} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{lead}{name} = {lines[0]} is not a number")
    return value
