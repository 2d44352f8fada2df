# ---------------------------------------------------------------------------
# core.py   gm/ID sizing of one transistor from the lookup tables
# ---------------------------------------------------------------------------

import bisect
import math
from dataclasses import dataclass

import numpy as np

from hoatzin.lut.table import TableError

TARGETS  = ("gm", "id", "gm_id", "gm_gds")
ROUNDING = 0.15          # width error a finger count may leave


class SizingError(ValueError):
    pass


@dataclass
class Sized:
    kind:    str
    length:  float
    finger:  float
    fingers: int
    process: str
    temp:    float
    vds:     float
    vsb:     float
    vgs:     float
    vth:     float
    vdsat:   float
    id:      float
    gm:      float
    gds:     float
    gmb:     float
    cgg:     float
    cgd:     float
    ideal_w: float

    @property
    def w(self):
        return self.finger * self.fingers

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def gm_gds(self):
        return self.gm / self.gds


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------


def root(function, low, high, tolerance, what):
    """Illinois regula falsi on a bracketed sign change."""
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise SizingError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    side = 0
    for _ in range(100):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if f_middle * f_high > 0:
            high, f_high = middle, f_middle
            if side == -1:
                f_low /= 2
            side = -1
        else:
            low, f_low = middle, f_middle
            if side == 1:
                f_high /= 2
            side = 1
        if abs(high - low) < tolerance or f_middle == 0:
            return middle
    raise SizingError(f"{what}: no convergence")


def crossing(vgs, values, target, what):
    """The gate voltage where a curve meets the target, the highest such point,
    so the deep subthreshold tail is never picked."""
    offset = values - target
    found = np.nonzero((offset[:-1] * offset[1:] <= 0) & (values[:-1] != values[1:]))[0]
    if found.size == 0:
        raise SizingError(f"{what} = {target:.4g} lies outside the tables "
                          f"({np.min(values):.4g} to {np.max(values):.4g})")
    upper = int(found[-1]) + 1
    low, high = values[upper - 1], values[upper]
    share = (target - low) / (high - low)
    return vgs[upper - 1] + share * (vgs[upper] - vgs[upper - 1])


def at(vgs, curves, point):
    """Every quantity at one gate voltage; logarithmic ones interpolate as logs."""
    upper = min(max(bisect.bisect_left(vgs, point), 1), len(vgs) - 1)
    share = (point - vgs[upper - 1]) / (vgs[upper] - vgs[upper - 1])
    out = {}
    for name, values in curves.items():
        low, high = float(values[upper - 1]), float(values[upper])
        if name in ("id", "gm", "gds", "gmb") and low > 0 and high > 0:
            out[name] = math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
        else:
            out[name] = low + share * (high - low)
    return out


def density_gate(vgs, curves, density):
    """Gate voltage for a current per um; the current rises with the gate."""
    current = curves["id"]
    if not current[0] <= density <= current[-1]:
        raise SizingError(f"ID/W = {density:.4g} A/um lies outside the tables ({current[0]:.4g} to {current[-1]:.4g})")
    logs = np.log(np.maximum(current, 1e-30))
    return crossing(vgs, logs, math.log(density), "ln(ID/W)")


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------


def scaled(kind, length, finger, fingers, process, temp, vds, vsb, point, values, ideal):
    """A point of the tables, per um quantities scaled to the drawn width."""
    width = finger * fingers
    return Sized(kind=kind, length=length, finger=finger, fingers=fingers, process=process, temp=temp,
                 vds=vds, vsb=vsb, vgs=point, vth=values["vth"], vdsat=values["vdsat"],
                 id=values["id"] * width, gm=values["gm"] * width, gds=values["gds"] * width,
                 gmb=values["gmb"] * width, cgg=values["cgg"] * width, cgd=values["cgd"] * width,
                 ideal_w=ideal)


def targets_of(given):
    named = {key: value for key, value in given.items() if value is not None}
    unknown = sorted(set(named) - set(TARGETS))
    if unknown:
        raise SizingError(f"unknown targets {', '.join(unknown)}")
    if len(named) != 2:
        raise SizingError(f"give two of {', '.join(TARGETS)}, not {len(named)}")
    for key, value in named.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizingError(f"{key} must be a positive number, got {value!r}")
    if set(named) == {"gm_id", "gm_gds"}:
        raise SizingError("gm/ID and gm/gds both fix the gate voltage; give gm or ID for the size")
    return named


def choose_finger(widths, ideal, most):
    """The widest tabled finger that rounds the width within ROUNDING, else the closest."""
    usable = sorted((width for width in widths if width <= most + 1e-9), reverse=True)
    if not usable:
        raise SizingError(f"no table has fingers of at most {most:g} um; the tables hold {widths}")

    def error(width):
        return abs(max(1, round(ideal / width)) * width - ideal) / ideal
    for width in usable:
        if error(width) <= ROUNDING:
            return width
    return min(usable, key=error)


def size(library, kind, length, process, temp, vds, vsb=0.0, finger=None, max_finger=None, **given):
    """Width, finger count and operating point for two of gm, id, gm_id, gm_gds.

    The fingers are as wide as a table's fixed width, so the prediction holds for
    the width the layout draws; the count is rounded and the point re-solved."""
    try:
        named = targets_of(given)
        widths = library.widths(kind) if kind in ("nfet", "pfet") else []
        if not widths:
            raise SizingError(f"no tables for device {kind!r} in {library.folder}")
        if finger is not None and finger not in widths:
            raise SizingError(f"no table has {finger:g} um fingers for {kind}; the tables hold {widths}")

        probe = library.table(kind, finger or widths[-1], process, temp)
        curves = probe.curves(length, vds, vsb)
        vgs = probe.vgs
        gm_id_curve = curves["gm"] / curves["id"]

        if "gm_id" in named:
            point = crossing(vgs, gm_id_curve, named["gm_id"], "gm/ID")
        elif "gm_gds" in named:
            point = crossing(vgs, curves["gm"] / curves["gds"], named["gm_gds"], "gm/gds")
        else:
            point = crossing(vgs, gm_id_curve, named["gm"] / named["id"], "gm/ID")
        values = at(vgs, curves, point)
        current = named["id"] if "id" in named else named["gm"] / (values["gm"] / values["id"])
        ideal = current / values["id"]

        if finger is None:
            chosen = choose_finger(widths, ideal, max_finger if max_finger is not None else widths[-1])
            if chosen != probe.width:
                return size(library, kind, length, process, temp, vds, vsb, finger=chosen, **given)
            finger = chosen
        elif max_finger is not None and finger > max_finger + 1e-9:
            raise SizingError(f"{finger:g} um fingers exceed the set maximum of {max_finger:g} um")

        fingers = max(1, round(ideal / finger))
        point = density_gate(vgs, curves, current / (fingers * finger))
        values = at(vgs, curves, point)
    except TableError as error:
        raise SizingError(str(error)) from None

    return scaled(kind, length, finger, fingers, process, temp, vds, vsb, point, values, ideal)


def operate(library, kind, length, finger, fingers, process, temp, vds, vsb=0.0, current=None, vgs=None):
    """Operating point of a drawn device, from its current or its gate voltage."""
    if (current is None) == (vgs is None):
        raise SizingError("give the current or the gate voltage")
    try:
        table = library.table(kind, finger, process, temp)
        curves = table.curves(length, vds, vsb)
    except TableError as error:
        raise SizingError(str(error)) from None
    width = finger * fingers
    point = density_gate(table.vgs, curves, current / width) if current is not None else vgs
    if not table.vgs[0] <= point <= table.vgs[-1]:
        raise SizingError(f"VGS = {point:.4g} V lies outside the tables")
    values = at(table.vgs, curves, point)
    return scaled(kind, length, finger, fingers, process, temp, vds, vsb, point, values, width)


def weak_inversion_peak(library, kind, length, finger, process, temp, vds, vsb=0.0):
    """The plateau of gm/ID in weak inversion, its largest value above 0.1 V of VGS."""
    table = library.table(kind, finger, process, temp)
    curves = table.curves(length, vds, vsb)
    ratio = curves["gm"] / curves["id"]
    valid = table.vgs > 0.1
    return float(np.max(ratio[valid]))


def inversion_coefficient(gm_id, peak):
    """EKV inversion coefficient from gm/ID against the weak-inversion plateau."""
    share = min(gm_id / peak, 1.0)
    return ((2.0 / share - 1.0) ** 2 - 1.0) / 4.0
