# ---------------------------------------------------------------------------
# test_startup.py   Start-up bench on the schematic, with and without kick
# ---------------------------------------------------------------------------

import re
import sys

import pytest

from conftest import MODELS, ROOT, SIZING, run_deck
from hoatzin.netlist import tsense_core as writer

sys.path.insert(0, str(ROOT / "benches"))

import startup  # noqa: E402

SLOW = ROOT / "benches" / "startup_slow.sp"


KICK = re.compile(r"(?m)^(XMKA?(?:_\d+)?) (\S+) R ")


def without_kick(text):
    """The kick chain and MKA with their gates on VSS."""
    assert len(KICK.findall(text)) == 17
    return KICK.sub(r"\1 \2 VSS ", text)


def header(folder, process="tt", temp=27, vdd=1.8):
    path = folder / "header.spice"
    path.write_text(f".lib {MODELS} {process}\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def bench(folder, netlist, vdd=1.8):
    logs = startup.simulate(folder, startup.decks(header(folder, vdd=vdd), netlist, vdd))
    found = {}
    for line in startup.figures(logs, vdd):
        name, value = (word.strip() for word in line.split("="))
        found[name] = value if value == "failed" else float(value)
    return found


def test_core_without_kick_is_failed(tmp_path, simulator):
    path = tmp_path / "core.spice"
    writer.write(SIZING, path)
    path.write_text(without_kick(path.read_text()))
    figures = bench(tmp_path, path)
    assert figures["settle_us"] == "failed"
    assert figures["settle_nom_us"] == "failed"
    assert 50 < figures["running_s_mv"] < 80
    figures, log = run_deck(tmp_path, SLOW, path)
    assert figures.get("settle_ms") == "failed", log[-3000:]
    assert 50 < figures["running_s_mv"] < 80


# ---------------------------------------------------------------------------
# Kick leakage into G once running
# ---------------------------------------------------------------------------

LIMIT_PA = 50.0

# The chain's top link leaks into G and MKA into A, and both add a
# current that is not PTAT.
LEAK_DECK = """* kick leakage
vsupply vdd 0 dc {vdd}
xdut vdd 0 vref g vcp tsense_core
.control
set num_threads=1
op
let chain = abs(@m.xdut.xmk_16.msky130_fd_pr__nfet_01v8[id])
let lift = abs(@m.xdut.xmka.msky130_fd_pr__nfet_01v8[id])
let kick_leak_pa = (chain + lift)*1e12
print kick_leak_pa
.endc
.end
"""


def kick_leak(folder, text):
    path = folder / "core.spice"
    path.write_text(text)
    deck = folder / "leak.sp"
    deck.write_text(LEAK_DECK)
    figures, log = run_deck(folder, deck, path, process="ff", temp=50, vdd=1.98)
    assert isinstance(figures.get("kick_leak_pa"), float), log[-2000:]
    return figures["kick_leak_pa"]


def test_kick_leaks_under_limit_at_ff_50c(tmp_path, simulator):
    path = tmp_path / "reference.spice"
    writer.write(SIZING, path)
    assert kick_leak(tmp_path, path.read_text()) < LIMIT_PA


def test_wide_short_kick_leaks_just_past_limit(tmp_path, simulator):
    path = tmp_path / "reference.spice"
    writer.write(SIZING, path)
    text, count = re.subn(r"(?m)^(XMK_16 G R) MK_15 (VSS sky130_fd_pr__nfet_01v8) w=\S+ l=\S+ m=\S+",
                          r"\1 VSS \2 w=8 l=0.15 m=36", path.read_text())
    assert count == 1
    assert LIMIT_PA < kick_leak(tmp_path, text) < 2 * LIMIT_PA


# ---------------------------------------------------------------------------
# Figures from set logs
# ---------------------------------------------------------------------------


def ramp_log(swing_mv, settle_us, final=1e-6, running=0.06):
    return (f"running_v = {running}\nsettle_s = {settle_us * 1e-6}\nfinal_error = {final}\n"
            f"swing_v = {swing_mv * 1e-3}\n")


def kick_log(lifted=0.6, before=0.06, running=0.06, swing_mv=0.0):
    return (f"running_v = {running}\nbefore_v = {before}\nlifted_v = {lifted}\nstep_v = 0.0002\n"
            f"swing_v = {swing_mv * 1e-3}\n")


def picked(order, kick=None):
    logs = {name: ramp_log(value, 10 * value) for name, value in zip(("low", "nom", "high"), order)}
    logs["kick"] = kick or kick_log()
    return dict((word.strip() for word in line.split("=")) for line in startup.figures(logs, 1.8))


def test_greatest_swing_and_settling_in_every_position():
    for order in ((3.0, 1.0, 2.0), (1.0, 3.0, 2.0), (1.0, 2.0, 3.0)):
        found = picked(order)
        assert float(found["swing_mv"]) == 3.0, order
        assert float(found["settle_us"]) == 30.0, order


def test_unsettled_supply_fails_the_settling_time():
    logs = {"low": ramp_log(0.1, 40), "nom": ramp_log(0.1, 30, final=0.011), "high": ramp_log(0.1, 20),
            "kick": kick_log()}
    found = dict((word.strip() for word in line.split("=")) for line in startup.figures(logs, 1.8))
    assert found["settle_us"] == "failed" and found["settle_nom_us"] == "failed"
    logs["nom"] = ramp_log(0.1, 30, final=0.0099)
    found = dict((word.strip() for word in line.split("=")) for line in startup.figures(logs, 1.8))
    assert float(found["settle_us"]) == 40.0


def test_kick_that_misses_r_or_a_running_core_fails():
    cases = {
        kick_log(lifted=1e6): "failed",
        kick_log(lifted=0.0): "failed",
        kick_log(lifted=0.049): "failed",
        kick_log(lifted=1.81): "failed",
        kick_log(before=0.0): "failed",
        kick_log(before=0.0607): "failed",
        kick_log(lifted=0.051, swing_mv=0.02): "0.02000",
        kick_log(lifted=1.79, before=0.0605, swing_mv=0.02): "0.02000",
    }
    for log, expected in cases.items():
        assert picked((1.0, 1.0, 1.0), log)["kick_swing_mv"] == expected, log


@pytest.mark.parametrize("log", ["", "running_v = 0.06\nsettle_s = 1e-05\nfinal_error = 1e-06\n",
                                 "running_v = 0.06\nsettle_s = 1e-05\nfinal_error = 1e-06\nswing_v = nan\n",
                                 "running_v = 0.06\nsettle_s = 1e-05\nfinal_error = 1e-06\nswing_v = 1\nswing_v = 2\n"])
def test_missing_or_garbled_figure_fails(log):
    logs = {"low": log, "nom": ramp_log(0.1, 30), "high": ramp_log(0.1, 20), "kick": kick_log()}
    with pytest.raises(startup.StartupError):
        startup.figures(logs, 1.8)


# ---------------------------------------------------------------------------
# Wire resistance folded
# ---------------------------------------------------------------------------

EXTRACTED = """* extracted
.subckt tsense_core VDD VSS VREF G VCP
X0 s__a_1t0 a__label4xt2 b VSS sky130_fd_pr__nfet_01v8 ad=0.1 w=14 l=5
X1 s RP_1__w_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=14.99
Rw0 s s__a_1t0 29.7
Rw1 a a__label4xt2 3.8e+06
Cw0 s__a_1t0 a__label4xt2 1.5e-15
Cw1 a a__label4xt2 2e-18
.ends tsense_core
"""


def test_fold_joins_each_net_and_keeps_devices_and_capacitance():
    text, count = startup.fold(EXTRACTED)
    assert count == 2
    lines = text.splitlines()
    assert "X0 s a b VSS sky130_fd_pr__nfet_01v8 ad=0.1 w=14 l=5" in lines
    assert "X1 s RP_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=14.99" in lines
    assert "Cw0 s a 1.5e-15" in lines
    assert not any(line.startswith(("Rw", "Cw1")) for line in lines)


@pytest.mark.parametrize("line", ["Rw9 s a 10", "Lx s a 1n", "+ w=1", "Cw9 s"])
def test_fold_refuses_what_it_cannot_fold(line):
    with pytest.raises(startup.StartupError):
        startup.fold(EXTRACTED.replace(".ends", f"{line}\n.ends"))
