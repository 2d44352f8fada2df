# ---------------------------------------------------------------------------
# test_sizing_tsense.py   Sizing of the ramp, comparators, strobe and logic
# ---------------------------------------------------------------------------

import tomllib

import pytest

from conftest import MODELS, ROOT, SIZING, TABLES, run_deck
from hoatzin.netlist import tsense as netlist_writer
from hoatzin.sizing import tsense as T
from hoatzin.sizing.core import SizingError
from hoatzin.sizing.mismatch import threshold_sigma

TOP = ROOT / "sizing" / "tsense.toml"


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    out = tmp_path_factory.mktemp("sizing") / "tsense.toml"
    command = f"python -m hoatzin.sizing.tsense {SIZING.relative_to(ROOT)} tests/cases/lut sizing/tsense.toml"
    T.write(SIZING.relative_to(ROOT), TABLES, out, command)
    return out


def test_committed_file_is_the_generators(fresh):
    assert fresh.read_text() == TOP.read_text()


def test_period_and_slope_by_hand(fresh):
    sizing = tomllib.loads(fresh.read_text())
    core = tomllib.loads(SIZING.read_text())["core"]
    predicted = sizing["predicted"]
    cr = sizing["part"]["ramp"]["CR"]
    farads = cr["w"] * cr["l"] * cr["units"] * 2e-15
    assert predicted["cr_pf"] == pytest.approx(farads * 1e12)
    charge = predicted["copy_ratio"] * core["current_tt_27c_na"] * 1e-9
    ramp = core["vref_tt_27c_v"] + predicted["lag_tt_27c_mv"] * 1e-3
    period = farads * ramp / charge + predicted["delay_tt_27c_ns"] * 1e-9
    assert predicted["period_tt_27c_us"] == pytest.approx(period * 1e6, rel=1e-4)

    # 1/T and the resistor's first-order term about 27 C; the pair's
    # intercept and VGS(MNR) move it by a few hundredths
    expected = -100 / 300.15 + 100 * core["rp_tc1"]
    assert predicted["period_slope_pct_per_k"] == pytest.approx(expected, abs=0.05)


def test_reset_covers_twelve_switch_time_constants(fresh):
    predicted = tomllib.loads(fresh.read_text())["predicted"]
    tau = predicted["switch_ohm"] * predicted["cr_pf"] * 1e-12
    assert predicted["switch_tau_ns"] == pytest.approx(tau * 1e9, rel=1e-4)
    assert predicted["reset_least_ns"] == pytest.approx(T.RESET_TAUS * tau * 1e9, rel=1e-4)
    assert predicted["delay_ss_0c_ns"] >= predicted["reset_least_ns"]


def test_dummy_is_half_the_switch(fresh):
    ramp = tomllib.loads(fresh.read_text())["part"]["ramp"]
    assert ramp["MDM"]["w"] == pytest.approx(ramp["MSW"]["w"] / 2)
    assert ramp["MDM"]["l"] == ramp["MSW"]["l"]


def test_offsets_from_the_kit(fresh):
    sizing = tomllib.loads(fresh.read_text())
    predicted, strongarm = sizing["predicted"], sizing["part"]["strongarm"]
    pair = 5.856e-3 / (strongarm["M1"]["w"] * strongarm["M1"]["l"]) ** 0.5
    assert predicted["strongarm_offset_sigma_mv"] == pytest.approx(2 ** 0.5 * pair * 1e3, rel=1e-3)
    arm = sizing["part"]["arm"]["M1"]
    alone = 2 ** 0.5 * threshold_sigma(arm["kind"], arm["w"], arm["l"], MODELS) * 1e3
    assert predicted["arm_offset_sigma_mv"] > alone
    difference = (predicted["arm_offset_sigma_mv"] ** 2 + predicted["strongarm_offset_sigma_mv"] ** 2) ** 0.5
    assert predicted["offset_difference_sigma_mv"] == pytest.approx(difference, rel=1e-4)


def test_window_lies_in_the_arming_stage(fresh):
    """The wide device on OP makes the stage trip below the preamplifier's
    balance; the preamplifier's loads stay symmetric."""
    sizing = tomllib.loads(fresh.read_text())
    arm, preamp = sizing["part"]["arm"], sizing["part"]["preamp"]
    assert arm["M1"]["w"] > arm["M2"]["w"] and arm["M1"]["l"] == arm["M2"]["l"]
    assert preamp["M3"] == preamp["M4"] and preamp["M5"] == preamp["M6"]
    assert preamp["M5"]["w"] < preamp["M3"]["w"]


def test_window_and_margin_by_hand(fresh):
    predicted = tomllib.loads(fresh.read_text())["predicted"]
    assert predicted["window_tt_27c_mv"] == pytest.approx(predicted["arm_window_mv"] / predicted["gain_tt_27c"],
                                                           rel=1e-4)
    left = predicted["window_tt_27c_mv"] - predicted["arm_travel_mv"]
    sigma = predicted["offset_difference_sigma_mv"] / predicted["gain_tt_27c"]
    assert predicted["margin_tt_27c_sigma"] == pytest.approx(left / sigma, rel=1e-4)


def test_window_grows_with_temperature(fresh):
    """W is a difference of two gate voltages in weak inversion at one
    current, so it follows absolute temperature and is least at 0 C."""
    predicted = tomllib.loads(fresh.read_text())["predicted"]
    for process in ("tt", "ss", "ff"):
        cold, warm, hot = (predicted[f"window_{process}_{temp}c_mv"] for temp in (0, 27, 50))
        assert cold < warm < hot
        assert cold / warm == pytest.approx(273.15 / 300.15, abs=0.05)


def test_strobes_and_step_by_hand(fresh):
    predicted = tomllib.loads(fresh.read_text())["predicted"]
    step = predicted["strobe_mv"]
    charge = predicted["charge_na"] * 1e-9
    assert step == pytest.approx(charge / (predicted["cr_pf"] * 1e-12) * predicted["ring_period_ns"] * 1e-9 * 1e3,
                                 rel=2e-3)
    left = predicted["window_tt_27c_mv"] - predicted["arm_travel_mv"]
    assert predicted["strobes_tt_27c"] == pytest.approx(left / step + 1, rel=1e-4)
    assert predicted["quantisation_pct_tt_27c"] == pytest.approx(
        predicted["ring_period_ns"] * 1e-3 / predicted["period_tt_27c_us"] * 100, rel=1e-4)


PREAMP_DECK = """* preamplifier: gain, time constant and lag at one point
vsupply vdd   0 dc {vdd}
xcore   vdd   0 vref g vcp tsense_core
efollow follow 0 vref 0 1
vdiff   level follow dc 0 ac 1
xpre    vdd   0 g vcp level vref op on nb tsense_preamp
xarm    vdd   0 nb op on arm tsense_arm
xsa     vdd   0 vdd op on s tsense_strongarm
xramp   vdd   0 g vcp 0 vdd ramp tsense_ramp
.ic v(ramp)=0.4
.control
set num_threads=1
option noopiter
dc vdiff -0.001 0.001 0.001
let split = v(op) - v(on)
meas dc below find split at=-0.001
meas dc above find split at=0.001
ac dec 40 1k 100meg
let gain_ac = mag(v(op) - v(on))
meas ac gain_low find gain_ac at=1k
let corner = gain_low/sqrt(2)
meas ac pole when gain_ac=corner fall=1
tran 0.1n 6u 0 20n
meas tran early find v(ramp) at=4u
meas tran late find v(ramp) at=6u
let gain = (dc1.above - dc1.below)/0.002
let tau_us = 1/(2*pi*ac1.pole)*1e6
let slope_mv_per_us = (late - early)/2*1e3
print gain tau_us slope_mv_per_us
.endc
.end
"""


def test_gain_and_lag_against_ngspice(simulator, tmp_path):
    """The tables' gain, output time constant and small-signal lag against
    the preamplifier in ngspice at tt, 27 C and 1.8 V; a factor of 2 fails."""
    netlist = tmp_path / "tsense.spice"
    assert netlist_writer.main([str(SIZING), str(TOP), str(netlist)]) == 0
    deck = tmp_path / "preamp.sp"
    deck.write_text(PREAMP_DECK)
    figures, log = run_deck(tmp_path, deck, netlist)
    predicted = tomllib.loads(TOP.read_text())["predicted"]
    assert figures["gain"] == pytest.approx(predicted["preamp_gain"], rel=0.2), log[-2000:]
    assert figures["tau_us"] == pytest.approx(predicted["preamp_tau_us"], rel=0.3)
    lag = figures["slope_mv_per_us"] * figures["tau_us"]
    assert lag == pytest.approx(predicted["preamp_lag_mv"], rel=0.3)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------


def test_mim_density_from_the_kit():
    assert T.mim_density(MODELS) == pytest.approx(2e-15)


def test_mim_density_of_another_form_fails(tmp_path):
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = 2e-15\n")
    with pytest.raises(SizingError, match="expected form"):
        T.mim_density(tmp_path / "sky130.lib.spice")


def test_mim_density_without_the_file_fails(tmp_path):
    with pytest.raises(SizingError, match="no MIM parameters"):
        T.mim_density(tmp_path / "sky130.lib.spice")


def test_core_without_currents_fails(tmp_path):
    text = SIZING.read_text()
    path = tmp_path / "core.toml"
    path.write_text(text.replace("current_tt_50c_na", "current_xx_50c_na"))
    with pytest.raises(SizingError, match="lacks the branch currents"):
        T.load_core(path)


def test_garbled_core_fails(tmp_path):
    path = tmp_path / "core.toml"
    path.write_text("[core\ncurrent_na = 1")
    assert T.main([str(path), str(TABLES), str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()


def test_tiny_capacitor_fails():
    with pytest.raises(SizingError, match="under 2 um"):
        T.square(1e-15, 2e-15)
