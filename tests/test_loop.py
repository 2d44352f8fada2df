# ---------------------------------------------------------------------------
# test_loop.py   Tian loop bench: netlist split and margin arithmetic
# ---------------------------------------------------------------------------

import cmath
import math
import os
import subprocess
import sys

import pytest

from conftest import ROOT, SIZING

sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402


# ---------------------------------------------------------------------------
# Margins against a two-pole loop solved in closed form
# ---------------------------------------------------------------------------

GAIN, POLE1, POLE2 = 1000.0, 100.0, 200e3


def two_pole(frequency):
    s = 1j * frequency
    return GAIN / ((1 + s / POLE1) * (1 + s / POLE2))


def sweep(function, start=1.0, stop=1e8, points=60):
    rows = []
    decades = math.log10(stop / start)
    for index in range(int(decades * points) + 1):
        frequency = start * 10 ** (index / points)
        value = function(frequency)
        rows.append((frequency, abs(value), math.degrees(cmath.phase(value))))
    return rows


def test_phase_margin_of_two_poles():
    low, high = 1.0, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    unity = low
    expected = 180 - math.degrees(math.atan(unity / POLE1) + math.atan(unity / POLE2))
    phase_margin, gain_margin, unity_khz = loop.margins(loop.unwrap(sweep(two_pole)))
    assert phase_margin == pytest.approx(expected, abs=0.3)
    assert unity_khz == pytest.approx(unity / 1e3, rel=0.01)
    assert gain_margin > 40


def test_gain_margin_of_three_poles():
    def three_pole(frequency):
        return two_pole(frequency) / (1 + 1j * frequency / 400e3)

    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        phase = math.degrees(math.atan(middle / POLE1) + math.atan(middle / POLE2) + math.atan(middle / 400e3))
        low, high = (middle, high) if phase < 180 else (low, middle)
    expected = -20 * math.log10(abs(three_pole(low)))
    _, gain_margin, _ = loop.margins(loop.unwrap(sweep(three_pole)))
    assert gain_margin == pytest.approx(expected, abs=0.2)


def test_first_unity_crossing_is_taken_in_either_order():
    rising = [(10.0, 5.0, -10.0), (100.0, 0.5, -80.0), (1e3, 2.0, -100.0), (1e4, 0.1, -150.0)]
    frequency, _ = loop.crossing(rising, 0, 1.0)
    assert 10.0 < frequency < 100.0
    falling = [(10.0, 5.0, -10.0), (100.0, 3.0, -80.0), (1e3, 0.5, -100.0), (1e4, 0.1, -150.0)]
    frequency, _ = loop.crossing(falling, 0, 1.0)
    assert 100.0 < frequency < 1e3


def test_loop_below_one_fails():
    rows = [(10.0 * 10 ** index, 0.9 / (index + 1), -90.0) for index in range(12)]
    with pytest.raises(ValueError, match="below one"):
        loop.margins(rows)


def test_loop_never_falling_to_one_fails():
    rows = [(10.0 * 10 ** index, 100.0, -90.0) for index in range(12)]
    with pytest.raises(ValueError, match="never falls"):
        loop.margins(rows)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("Index frequency gain phase\n0 1.0 garbled -3\n")
    with pytest.raises(ValueError):
        loop.read(path)


# ---------------------------------------------------------------------------
# Netlist split
# ---------------------------------------------------------------------------

TOY = """.subckt tsense_core VDD VSS VREF G VCP
XMD G G VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 m=1
XM6 G O2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=1
XMP1 PA G VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 m=1
XRF_1 G GF VSS sky130_fd_pr__res_xhigh_po_0p35 l=15
Cwire G__2 VSS 1f
XMP2 PB G__2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 m=1
.ends tsense_core
"""


def test_split_moves_readers_only():
    lines = loop.subcircuit(TOY, "tsense_core")
    out, readers = loop.split(lines, "g")
    text = "\n".join(out)
    assert readers == 3
    assert "XMD G G VDD VDD" in text
    assert "XM6 G O2 VSS VSS" in text
    assert "XMP1 PA g_loop VDD VDD" in text
    assert "XMP2 PB g_loop VDD VDD" in text
    assert "XRF_1 g_loop GF VSS" in text
    assert "Cwire G__2 VSS 1f" in text
    assert out[0].endswith(" g_loop") and out[0].startswith(".subckt tsense_core_loop")


def test_split_without_readers_fails():
    lines = loop.subcircuit(TOY.replace("XMP1 PA G ", "XMP1 PA H ").replace("XMP2 PB G__2 ", "XMP2 PB H ").replace("XRF_1 G ", "XRF_1 H "), "tsense_core")
    with pytest.raises(ValueError, match="no reader"):
        loop.split(lines, "g")


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no .subckt"):
        loop.subcircuit(".subckt other A B\n.ends\n", "tsense_core")


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], env=environment,
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout
