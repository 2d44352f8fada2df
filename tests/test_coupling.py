# ---------------------------------------------------------------------------
# test_coupling.py   Supply-side capacitance into the core nodes
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import coupling  # noqa: E402

NETLIST = """* hand-built extraction
.subckt tsense_core VDD VSS VREF G VCP
X0 b a s VSS sky130_fd_pr__nfet_01v8 w=14 l=5
C0 b VCP 2f
C1 GF b__3 1.5e-15
C2 b a 10f
C3 b VSS 5f
C4 msu_3 b 0.5f
C5 a G__label4xn1 7e-16
+
C6 s VDD 0.25f
C7 net_45_34 b 9f
C8 VREF O3 0.5f
C10 VREF T 4f
.ends
"""


def figures(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    environment = dict(os.environ, SIGNOFF_NETLIST=str(path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py")], env=environment,
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return done.returncode, values


def test_sums_match_a_hand_count(tmp_path):
    code, values = figures(tmp_path, NETLIST)
    assert code == 0
    assert values["b_from_supply_ff"] == pytest.approx(2.0 + 1.5 + 0.5)
    assert values["a_from_supply_ff"] == pytest.approx(0.7)
    assert values["s_from_supply_ff"] == pytest.approx(0.25)
    assert values["vref_from_supply_ff"] == pytest.approx(0.5)
    assert set(values) == {f"{victim.lower()}_from_supply_ff" for victim in ("A", "B", "S", "VREF")}


def test_pair_is_counted_in_either_order():
    found = coupling.couplings("C0 VCP b 1f\nC1 b GF 2f\n")
    assert coupling.into(found, "B") == pytest.approx(3.0)


@pytest.mark.parametrize("text, unit", [("1e-15", 1e-15), ("1f", 1e-15), ("1fF", 1e-15), ("2p", 2e-12),
                                        ("3a", 3e-18), ("1meg", 1e6)])
def test_values_and_units(text, unit):
    assert coupling.farads(text) == pytest.approx(unit)


def test_garbled_value_fails(tmp_path):
    code, values = figures(tmp_path, NETLIST.replace("2f", "two"))
    assert code != 0 and not values


def test_netlist_without_capacitors_fails(tmp_path):
    code, values = figures(tmp_path, "* nothing\n.subckt tsense_core A B\n.ends\n")
    assert code != 0 and not values


def test_missing_victim_fails(tmp_path):
    code, values = figures(tmp_path, "C0 b VCP 2f\nC1 a G 1f\nC2 s G 1f\n")
    assert code != 0 and not values


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py")], env=environment,
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0 and "_ff" not in done.stdout
