# ---------------------------------------------------------------------------
# pair.py   Ratio pair of the beta multiplier, solved from the tables
# ---------------------------------------------------------------------------

import math

from hoatzin.lut.resistor import segment_length, segment_ohms
from hoatzin.sizing.core import SizingError, operate, root

DIODE_ROUNDS = 4


def diode(library, kind, length, finger, fingers, process, temp, current):
    """A diode-connected device: its drain sits at its gate."""
    vds = 0.5
    for _ in range(DIODE_ROUNDS):
        point = operate(library, kind, length, finger, fingers, process, temp, vds=vds, current=current)
        vds = point.vgs
    return point


def source_voltage(library, process, temp, current, finger, length, ratio):
    """V(S) that solves VGS1 = VGS2(VSB = VS) + VS with both drains at A."""
    one = diode(library, "nfet", length, finger, 1, process, temp, current)

    def mismatch(vs):
        two = operate(library, "nfet", length, finger, ratio, process, temp,
                      vds=one.vgs - vs, vsb=vs, current=current)
        return one.vgs - two.vgs - vs

    high = min(0.4, one.vgs - 0.05)
    what = f"pair at {current:.4g} A, {process}, {temp:g} C, VSB 0 to {high:.3g} V"
    return root(mismatch, 0.0, high, 1e-7, what), one


def branch_current(library, process, temp, resistance, finger, length, ratio):
    """The core's branch current with RP fixed: V(S)(I) = I RP."""
    low, high = math.log(1e-9), math.log(2e-6)

    def excess(log_current):
        current = math.exp(log_current)
        return source_voltage(library, process, temp, current, finger, length, ratio)[0] - current * resistance

    what = f"branch current of 1 nA to 2 uA for RP = {resistance:.4g} ohm at {process}, {temp:g} C"
    return math.exp(root(excess, low, high, 1e-6, what))


def solve_rp(library, resistors, process, temp, current, finger, length, ratio, segments):
    """RP for the branch current, as whole segments of xhigh_po_0p35 on a 10 nm step:
    the segment length, RP in ohms, and V(S)."""
    source, _ = source_voltage(library, process, temp, current, finger, length, ratio)
    values = resistors[(process, temp)]
    piece = round(segment_length(values, source / current / segments), 2)
    if piece <= 0:
        raise SizingError(f"RP of {source / current:.4g} ohm is too short for {segments} segments")
    return piece, segments * segment_ohms(values, piece), source
