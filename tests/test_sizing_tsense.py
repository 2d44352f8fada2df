# ---------------------------------------------------------------------------
# test_sizing_tsense.py   Sizing of the ramp, comparators, strobe and logic
# ---------------------------------------------------------------------------

import tomllib

import pytest

from conftest import MODELS, ROOT, SIZING, TABLES
from hoatzin.sizing import tsense as T
from hoatzin.sizing.core import SizingError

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
    period = farads * core["vref_tt_27c_v"] / charge + predicted["delay_tt_27c_ns"] * 1e-9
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
    alone = 2 ** 0.5 * 5.856e-3 / (arm["w"] * arm["l"]) ** 0.5 * 1e3
    assert predicted["arm_offset_sigma_mv"] > alone
    difference = (predicted["arm_offset_sigma_mv"] ** 2 + predicted["strongarm_offset_sigma_mv"] ** 2) ** 0.5
    assert predicted["offset_difference_sigma_mv"] == pytest.approx(difference, rel=1e-4)


def test_window_follows_the_source_voltage(fresh):
    predicted = tomllib.loads(fresh.read_text())["predicted"]
    core = tomllib.loads(SIZING.read_text())["core"]
    assert predicted["window_tt_27c_mv"] == pytest.approx((core["vref_v"] - core["varm_v"]) * 1e3, rel=2e-3)
    assert predicted["window_ss_0c_mv"] / predicted["window_tt_27c_mv"] == pytest.approx(0.918, abs=0.01)
    assert predicted["window_ff_0c_mv"] < predicted["window_tt_27c_mv"] < predicted["window_ff_50c_mv"]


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


@pytest.mark.parametrize("tap", ["tap      = 0", "tap      = 1.5", "tap      = \"1\""])
def test_core_without_a_whole_tap_fails(tmp_path, tap):
    text = SIZING.read_text()
    assert "tap      = 1\n" in text
    path = tmp_path / "core.toml"
    path.write_text(text.replace("tap      = 1\n", tap + "\n"))
    with pytest.raises(SizingError, match="no tap"):
        T.load_core(path)


def test_garbled_core_fails(tmp_path):
    path = tmp_path / "core.toml"
    path.write_text("[core\ncurrent_na = 1")
    assert T.main([str(path), str(TABLES), str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()


def test_tiny_capacitor_fails():
    with pytest.raises(SizingError, match="under 2 um"):
        T.square(1e-15, 2e-15)
