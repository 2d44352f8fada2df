# ---------------------------------------------------------------------------
# tsense.py   Sizing of the ramp, comparators, strobe and logic
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hoatzin.lut.table import Library, TableError, model_library
from hoatzin.sizing.core import SizingError, operate
from hoatzin.sizing.mismatch import MismatchError, offset_sigma, threshold_sigma
from hoatzin.sizing.pair import diode
from hoatzin.sizing.tsense_core import save, table

# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

PERIOD        = 47e-6       # ramp period at tt, 27 C
CR_UNITS      = 4
SWITCH        = (0.84, 0.42)
RESET_TAUS    = 12          # switch time constants in the reset, at ss, 0 C, 1.62 V
RESET_MARGIN  = 1.5         # delay over that least reset
LOW_SUPPLY    = 1.62
STARVE        = 2.0e-6      # ring stage current at tt, 27 C
TEMPS         = (0, 27, 50)

COPY          = ("pfet", 2.0, 16.0)   # PTAT copies: ramp, delay, detector load
COPY_VDS      = 0.2
TAIL          = ("pfet", 2.0, 8.0)    # ring bias
DETECTOR      = ("nfet", 1.0, 1.0)
STARVE_N      = ("nfet", 1.0, 0.5)
STARVE_P      = ("pfet", 1.0, 0.5)
BIAS_DIODE    = 4.0                   # length of the ring's bias diodes, 1 um fingers
WINDOW_SIGMAS = 4.0                   # offset difference the arming window must hold

SINK          = ("nfet", 1.0, 4.0)    # NB diode, tails and the arming stage's second-stage sink
PREAMP_PAIR   = ("nfet", 2.0, 1.0, 1)   # one finger, for little overlap onto the ramp
PREAMP_LOAD   = ("pfet", 10.0, 2.0)   # diode load, one finger
PREAMP_CROSS  = 8.0                   # cross-coupled load's finger, 0.8 of the diode
PREAMP_TAIL   = 4                     # sink copies
ARM_PAIR      = ("nfet", 2.0, 1.0)    # the device on ON
ARM_WIDE      = 13.0                  # finger of the device on OP, 6.5 times as wide
ARM_MIRROR    = ("pfet", 4.0, 1.0)
ARM_TAIL      = 4
ARM_CLAMP     = ("pfet", 1.0, 4.0)
ARM_GATE      = ("pfet", 1.0, 0.5)
STRONGARM     = ("pfet", 14.0, 0.3)
RING_STAGES   = 5

# devices the tables do not size: switches, cascodes, latches and gates,
# checked by the period, power-up and comparator benches
FIXED = {
    "ramp": {
        "MCC": {"kind": "pfet", "w": 2.0, "l": 2.0, "units": 1},
        "MSA": {"kind": "pfet", "w": 1.0, "l": 0.15, "units": 1},
        "MSB": {"kind": "pfet", "w": 1.0, "l": 0.15, "units": 1},
        "MDM": {"kind": "nfet", "w": SWITCH[0] / 2, "l": SWITCH[1], "units": 1},
    },
    "preamp": {
        "MB2": {"kind": "pfet", "w": 2.0, "l": 2.0, "units": 1},
    },
    "strobe": {
        **{name: {"kind": "pfet", "w": 1.0, "l": 0.15, "units": 1} for name in ("P0A", "P0B", "P1", "P2", "P3", "P4")},
        **{name: {"kind": "nfet", "w": 1.0, "l": 0.15, "units": 1} for name in ("N0A", "N0B")},
        **{name: {"kind": "nfet", "w": 0.5, "l": 0.15, "units": 1} for name in ("N1", "N2", "N3", "N4")},
        "CNB": {"kind": "mim", "w": 5.0, "l": 5.0, "units": 1},
        "CPB": {"kind": "mim", "w": 5.0, "l": 5.0, "units": 1},
    },
    "strongarm": {
        "MT": {"kind": "pfet", "w": 2.0, "l": 0.15, "units": 1},
        "M1": {"kind": STRONGARM[0], "w": STRONGARM[1], "l": STRONGARM[2], "units": 1},
        "M2": {"kind": STRONGARM[0], "w": STRONGARM[1], "l": STRONGARM[2], "units": 1},
        "M3": {"kind": "pfet", "w": 1.0, "l": 0.15, "units": 1},
        "M4": {"kind": "pfet", "w": 1.0, "l": 0.15, "units": 1},
        **{name: {"kind": "nfet", "w": 0.5, "l": 0.15, "units": 1} for name in ("M5", "M6", "R1", "R2", "R3", "R4")},
    },
    "logic": {
        "MD2": {"kind": "pfet", "w": 2.0, "l": 2.0, "units": 1},
        "MDS": {"kind": "nfet", "w": 0.5, "l": 0.15, "units": 1},
    },
}

GATES = {
    "inv":    {"pfet_w": 1.0, "nfet_w": 0.5, "l": 0.15},
    "buffer": {"pfet_w": 2.0, "nfet_w": 1.0, "l": 0.15},
    "nor2":   {"pfet_w": 2.0, "nfet_w": 0.5, "l": 0.15},
    "nor3":   {"pfet_w": 3.0, "nfet_w": 0.5, "l": 0.15},
    "tgate":  {"pfet_w": 1.0, "nfet_w": 0.5, "l": 0.15},
}

NOTES = {
    "ramp.MSA": "MSA and MSB steer the charging current to ground during the reset, so no current flows through the switch and the reset leaves no I R step on CR.",
    "ramp.MDM": "Half-size dummy on the inverted pulse.",
    "logic.MDS": "MDS empties CD only once QB is high, so the reset outlasts the latch's own clearing.",
    "strongarm.MT": "PMOS input pair, reset low; the ring's stopped phase holds it in reset. Its gates sit one load VSG below VDD, on the preamplifier's outputs, so its overdrive does not follow VDD. Each output drives one inverter, since unequal loads gave an offset of 5.6 mV at 1.8 V and 10.8 mV at 1.98 V.",
    "preamp.M3": "Diode loads M3 and M4 with the cross-coupled M5 and M6 at 0.8 of their width set the gain by a width ratio. Each is one wide 2 um finger, because the kit draws one threshold for all the fingers of an instance, and a cross pair nearer a loop gain of one spread the gain from 16 to 43 over 16 seeds.",
    "arm.M1": "M1 on OP is 6.5 times as wide as M2 on ON, so the stage trips while the preamplifier's output is still W below balance, with equal currents in the pair. W lies in the stage, never in the preamplifier's loads. A sink into the mirror's diode gave the same W, but the pair then tripped far off balance, where a nA of mismatch is several mV.",
    "arm.MC": "MC holds D2 a little below D1 until the stage trips, which shortens the swing to M5's threshold and so the arming delay.",
}

# ---------------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------------


def mim_density(models):
    """MIM farads per um2 at the typical corner, from the kit's parameters."""
    path = Path(models).parent / "continuous" / "parameters_cap_nom.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"no MIM parameters: {error}") from None
    found = re.search(r"(?m)^\.param\s+sw_cap_mim_ca\s*=\s*\{\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)", text)
    if not found:
        raise SizingError(f"{path}: no sw_cap_mim_ca of the expected form")
    return float(found[1])


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------


def mos(kind, finger, length, fingers):
    return {"kind": kind, "w": finger, "l": length, "units": fingers}


def square(capacitance, density, units=1):
    side = round((capacitance / units / density) ** 0.5, 1)
    if side < 2.0:
        raise SizingError(f"{capacitance * 1e15:.3g} fF needs a MIM side under 2 um")
    return {"kind": "mim", "w": side, "l": side, "units": units}


def mim_farads(size, density):
    return size["w"] * size["l"] * size["units"] * density


def units_for(library, spec, gate, current, vds):
    kind, finger, length = spec
    one = operate(library, kind, length, finger, 1, "tt", 27, vds=vds, vgs=gate)
    return max(1, round(current / one.id))


def solve(core, tables, models):
    library = Library(tables)
    summary = core["core"]
    gate = core["predicted"]["MP1"]["vgs"]
    branch = summary["current_na"] * 1e-9
    vref = {temp: summary[f"vref_tt_{temp}c_v"] for temp in TEMPS}
    density = mim_density(models)
    parts = {part: {name: dict(size) for name, size in devices.items()} for part, devices in FIXED.items()}
    predicted = {}

    # PTAT copies: one 2/16 finger at the mirror's gate carries about half
    kind, finger, length = COPY
    copy = operate(library, kind, length, finger, 1, "tt", 27, vds=COPY_VDS, vgs=gate)
    ratio = copy.id / branch
    if not 0.4 < ratio < 0.6:
        raise SizingError(f"a {finger:g}/{length:g} copy carries {ratio:.3f} of the branch, not about half")
    charge = {temp: ratio * summary[f"current_tt_{temp}c_na"] * 1e-9 for temp in TEMPS}
    slow = ratio * summary["current_ss_0c_na"] * 1e-9
    parts["ramp"]["MCH"] = mos(kind, finger, length, 1)
    parts["logic"]["MD1"] = mos(kind, finger, length, 1)
    parts["logic"]["MDL"] = mos(kind, finger, length, 1)

    # reset switch at ss, 0 C and the low supply; the tables hold 1 um fingers
    kind, drain = "nfet", 0.05
    switch = operate(library, kind, SWITCH[1], 1.0, 1, "ss", 0, vds=drain, vgs=LOW_SUPPLY)
    ohms = drain / (switch.id * SWITCH[0])
    parts["ramp"]["MSW"] = mos(kind, SWITCH[0], SWITCH[1], 1)

    # delay: the detector's gate voltage at the load's current is the threshold
    kind, finger, length = DETECTOR
    parts["logic"]["MDN"] = mos(kind, finger, length, 1)

    def threshold(process, temp, current):
        return operate(library, kind, length, finger, 1, process, temp, vds=0.9, current=current)

    # CR for the period, then CD for the least reset at the slow corner
    t_delay_guess = 0.5e-6
    cr = square((PERIOD - t_delay_guess) * charge[27] / vref[27], density, CR_UNITS)
    cr_farads = mim_farads(cr, density)
    parts["ramp"]["CR"] = cr
    tau = ohms * cr_farads
    least = RESET_TAUS * tau
    detector = threshold("ss", 0, slow)
    cd = square(RESET_MARGIN * least * slow / detector.vgs - detector.cgg, density)
    parts["logic"]["CD"] = cd
    cd_farads = mim_farads(cd, density) + detector.cgg
    delay_slow = cd_farads * detector.vgs / slow

    delays = {temp: cd_farads * threshold("tt", temp, charge[temp]).vgs / charge[temp] for temp in TEMPS}

    # ring bias: a 2/8 finger at the mirror's gate
    kind, finger, length = TAIL
    tail = operate(library, kind, length, finger, 1, "tt", 27, vds=0.4, vgs=gate)
    parts["strobe"]["MB0"] = mos(kind, finger, length, 1)

    # preamplifier, arming stage and StrongARM pair
    parts["preamp"]["MB1"] = mos(*COPY, 1)
    parts["preamp"]["MB3"] = mos(*SINK, 1)
    parts["preamp"]["MT"] = mos(*SINK, PREAMP_TAIL)
    parts["preamp"]["M1"] = parts["preamp"]["M2"] = mos(*PREAMP_PAIR)
    parts["preamp"]["M3"] = parts["preamp"]["M4"] = mos(*PREAMP_LOAD, 1)
    parts["preamp"]["M5"] = parts["preamp"]["M6"] = mos(PREAMP_LOAD[0], PREAMP_CROSS, PREAMP_LOAD[2], 1)
    parts["arm"] = {
        "MT": mos(*SINK, ARM_TAIL),
        "M1": mos(ARM_PAIR[0], ARM_WIDE, ARM_PAIR[2], 1),
        "M2": mos(*ARM_PAIR, 1),
        "M3": mos(*ARM_MIRROR, 1),
        "M4": mos(*ARM_MIRROR, 1),
        "MC": mos(*ARM_CLAMP, 1),
        "M5": mos(*ARM_GATE, 1),
        "M6": mos(*SINK, ARM_TAIL),
    }
    parts["preamp"] = {name: dict(size) for name, size in parts["preamp"].items()}
    stages = {(process, temp): preamplifier(library, parts, core, ratio, cr_farads, process, temp)
              for process, temp in WINDOW_CORNERS}
    arm_sigma, strongarm_sigma = offsets(library, parts, stages[("tt", 27)], models)
    difference = math.hypot(arm_sigma, strongarm_sigma)

    # ring: bias diodes, then starving devices for the stage current
    nb = diode(library, "nfet", BIAS_DIODE, 1.0, 1, "tt", 27, tail.id)
    pb = diode(library, "pfet", BIAS_DIODE, 1.0, 1, "tt", 27, tail.id)
    parts["strobe"]["MB1"] = mos("nfet", 1.0, BIAS_DIODE, 1)
    parts["strobe"]["MB2"] = mos("nfet", 1.0, BIAS_DIODE, 1)
    parts["strobe"]["MB3"] = mos("pfet", 1.0, BIAS_DIODE, 1)
    footer = units_for(library, STARVE_N, nb.vgs, STARVE, 0.3)
    header = units_for(library, STARVE_P, pb.vgs, STARVE, 0.3)
    for stage in range(5):
        parts["strobe"][f"F{stage}"] = mos(STARVE_N[0], STARVE_N[1], STARVE_N[2], footer)
        parts["strobe"][f"H{stage}"] = mos(STARVE_P[0], STARVE_P[1], STARVE_P[2], header)

    periods, lags = {}, {}
    for temp in TEMPS:
        stage = stages[("tt", temp)]
        lags[temp] = stage.lag
        periods[temp] = cr_farads * (vref[temp] + stage.lag) / charge[temp] + delays[temp]
    slope = (periods[50] - periods[0]) / (50 * periods[27]) * 100
    ring = ring_period(library, parts, gate)
    nominal = stages[("tt", 27)]
    strobe_mv = nominal.slope * ring * 1e3
    strobes = max(nominal.window - nominal.travel, 0.0) * 1e3 / strobe_mv + 1

    predicted.update({
        "copy_ratio":          ratio,
        "charge_na":           charge[27] * 1e9,
        "cr_pf":               cr_farads * 1e12,
        "switch_ohm":          ohms,
        "switch_tau_ns":       tau * 1e9,
        "reset_least_ns":      least * 1e9,
        "delay_ss_0c_ns":      delay_slow * 1e9,
        "detector_ss_0c_v":    detector.vgs,
        "cd_ff":               cd_farads * 1e15,
        "ring_bias_na":        tail.id * 1e9,
        "starve_footer_ua":    operate(library, STARVE_N[0], STARVE_N[2], STARVE_N[1], footer,
                                       "tt", 27, vds=0.3, vgs=nb.vgs).id * 1e6,
        "starve_header_ua":    operate(library, STARVE_P[0], STARVE_P[2], STARVE_P[1], header,
                                       "tt", 27, vds=0.3, vgs=pb.vgs).id * 1e6,
        "period_slope_pct_per_k": slope,
        "preamp_tail_na":      nominal.tail * 1e9,
        "preamp_gain":         nominal.gain,
        "preamp_lag_mv":       nominal.lag * 1e3,
        "preamp_tau_us":       nominal.tau * 1e6,
        "arm_window_mv":       nominal.window_out * 1e3,
        "arm_travel_mv":       nominal.travel * 1e3,
        "arm_offset_sigma_mv":        arm_sigma * 1e3,
        "strongarm_offset_sigma_mv":  strongarm_sigma * 1e3,
        "offset_difference_sigma_mv": difference * 1e3,
        "window_sigmas":       WINDOW_SIGMAS,
        "ring_period_ns":      ring * 1e9,
        "strobe_mv":           strobe_mv,
        "strobes_tt_27c":      strobes,
        "quantisation_pct_tt_27c": ring / periods[27] * 100,
    })
    for (process, temp), stage in stages.items():
        tag = f"{process}_{temp}c"
        predicted[f"gain_{tag}"] = stage.gain
        predicted[f"window_{tag}_mv"] = stage.window * 1e3
        predicted[f"margin_{tag}_sigma"] = (stage.window - stage.travel) * stage.gain / difference
    for temp in TEMPS:
        predicted[f"lag_tt_{temp}c_mv"] = lags[temp] * 1e3
        predicted[f"delay_tt_{temp}c_ns"] = delays[temp] * 1e9
        predicted[f"period_tt_{temp}c_us"] = periods[temp] * 1e6
    return parts, predicted


# ---------------------------------------------------------------------------
# Preamplifier and arming window
# ---------------------------------------------------------------------------

WINDOW_CORNERS = [(process, temp) for process in ("tt", "ss", "ff") for temp in TEMPS]
SUPPLY         = 1.8


@dataclass(frozen=True)
class Stage:
    tail:       float     # A
    gain:       float
    tau:        float     # s, at the outputs
    slope:      float     # V/s of the ramp
    lag:        float     # V at the input: slope times tau
    window_out: float     # V at the outputs where the arming stage trips
    window:     float     # the same at the input
    travel:     float     # V at the input during the arming delay


def point(library, size, current, process, temp, vds, vsb=0.0):
    """Operating point of one instance from the 1 um finger's table at the
    same current density, scaled to the instance's width."""
    width = size["w"] * size["units"]
    one = operate(library, size["kind"], size["l"], 1.0, 1, process, temp, vds=vds, vsb=vsb,
                  current=current / width)
    return one, width


def diode_point(library, size, current, process, temp):
    vds = 0.8
    for _ in range(4):
        one, width = point(library, size, current, process, temp, vds)
        vds = one.vgs
    return one, width


def preamplifier(library, parts, core, ratio, cr, process, temp):
    """Gain, lag and arming window of the preamplifier and arming stage at
    one corner and 1.8 V, with the core's branch current of that corner."""
    summary, pre, arm = core["core"], parts["preamp"], parts["arm"]
    branch = summary[f"current_{process}_{temp}c_na"] * 1e-9
    sink = ratio * branch
    tail = sink * pre["MT"]["units"]
    side = tail / 2

    # loads share the side's current by width at one VSG
    load, cross = pre["M3"], pre["M5"]
    diode, _ = diode_point(library, {**load, "w": 1.0, "units": 1}, side / (load["w"] + cross["w"]), process, temp)
    common = SUPPLY - diode.vgs
    pair, _ = point(library, pre["M1"], side, process, temp, vds=max(common - 0.2, 0.1))
    gm_in = pair.gm * pre["M1"]["w"] * pre["M1"]["units"]
    g_out = diode.gm * (load["w"] - cross["w"]) + diode.gds * (load["w"] + cross["w"]) \
        + pair.gds * pre["M1"]["w"] * pre["M1"]["units"]
    gain = gm_in / g_out

    # the wide arming device and the StrongARM's pair hang on OP
    arm_tail = sink * arm["MT"]["units"]
    wide, wide_width = point(library, arm["M1"], arm_tail / 2, process, temp, vds=0.3)
    strongarm = parts["strongarm"]["M1"]
    sa = operate(library, strongarm["kind"], strongarm["l"], 1.0, 1, process, temp, vds=0.05, vgs=diode.vgs)
    sa_width = strongarm["w"] * strongarm["units"]
    cap = (diode.cgg * (load["w"] + cross["w"]) + wide.cgg * wide_width + sa.cgg * sa_width
           + pair.cgd * pre["M1"]["w"] * pre["M1"]["units"])
    tau = cap / g_out
    slope = ratio * branch / cr
    lag = slope * tau

    # window: the wide device on OP needs W less gate voltage at the same current
    narrow, narrow_width = point(library, arm["M2"], arm_tail / 2, process, temp, vds=0.3)
    window_out = narrow.vgs - wide.vgs

    # arming delay: D2 leaves the clamp's level as the outputs slew past W
    mirror, _ = diode_point(library, arm["M3"], arm_tail / 2, process, temp)
    clamp, _ = diode_point(library, arm["MC"], arm_tail / 2, process, temp)
    swing = max(clamp.vgs - mirror.vgs, 0.02)
    node = (narrow.cgd * narrow_width + mirror.cgd * arm["M4"]["w"] + clamp.cgg * arm["MC"]["w"]
            + point(library, arm["M5"], 1e-9, process, temp, vds=0.9)[0].cgg * arm["M5"]["w"])
    gm_arm = narrow.gm * narrow_width
    delay = math.sqrt(2 * node * swing / (gm_arm * gain * slope))
    return Stage(tail, gain, tau, slope, lag, window_out, window_out / gain, slope * delay)


def offsets(library, parts, stage, models):
    """Offset sigma of the arming stage and the StrongARM at their own
    inputs, the preamplifier's outputs."""
    arm, strongarm = parts["arm"], parts["strongarm"]
    half = stage.tail / 2
    pair = gm_id_at(library, arm["M2"], half)
    mirror = gm_id_at(library, arm["M3"], half)

    # M5 compares D2 with its own threshold, so its offset reaches the input
    # divided by the first stage's gain, which the clamp holds down
    narrow, width = point(library, arm["M2"], half, "tt", 27, vds=0.3)
    level, _ = diode_point(library, arm["M3"], half, "tt", 27)
    clamp = operate(library, arm["MC"]["kind"], arm["MC"]["l"], 1.0, 1, "tt", 27, vds=level.vgs, vgs=level.vgs)
    first = narrow.gm * width / (clamp.gm * arm["MC"]["w"] + narrow.gds * width + level.gds * arm["M4"]["w"])
    try:
        sigma = {name: threshold_sigma(arm[name]["kind"], arm[name]["w"], arm[name]["l"], models)
                 for name in ("M1", "M2", "M3", "M4", "M5")}
        strongarm_sigma = offset_sigma([(strongarm["M1"]["kind"], strongarm["M1"]["w"], strongarm["M1"]["l"], 1.0)],
                                       models)
    except MismatchError as error:
        raise SizingError(str(error)) from None
    weight = mirror / pair
    arm_sigma = math.sqrt(sigma["M1"] ** 2 + sigma["M2"] ** 2 + (weight * sigma["M3"]) ** 2
                          + (weight * sigma["M4"]) ** 2 + (sigma["M5"] / first) ** 2)

    # The latch pairs are left out: they are referred through the
    # integration gain, and the Monte Carlo of runs/offset.toml holds the
    # input pair's term alone against the whole comparator.
    return arm_sigma, strongarm_sigma


def gm_id_at(library, size, current):
    """gm/ID of one instance at its current, from the 1 um finger's table at
    the same current density, since the fixed devices' fingers have no table."""
    return point(library, size, current, "tt", 27, vds=0.4)[0].gm_id


def ring_period(library, parts, gate):
    """Strobe period of the starved ring: each stage moves its next gate by
    half the supply on its header's current and again on its footer's."""
    strobe = parts["strobe"]
    load = sum(operate(library, strobe[name]["kind"], strobe[name]["l"], 1.0, 1, "tt", 27, vds=0.05,
                       vgs=SUPPLY).cgg * strobe[name]["w"] for name in ("P1", "N1"))
    bias = operate(library, TAIL[0], TAIL[2], TAIL[1], 1, "tt", 27, vds=0.4, vgs=gate).id
    nb = diode(library, "nfet", BIAS_DIODE, 1.0, 1, "tt", 27, bias)
    pb = diode(library, "pfet", BIAS_DIODE, 1.0, 1, "tt", 27, bias)
    footer = operate(library, STARVE_N[0], STARVE_N[2], STARVE_N[1], strobe["F1"]["units"], "tt", 27,
                     vds=0.3, vgs=nb.vgs).id
    header = operate(library, STARVE_P[0], STARVE_P[2], STARVE_P[1], strobe["H1"]["units"], "tt", 27,
                     vds=0.3, vgs=pb.vgs).id
    return RING_STAGES * load * SUPPLY / 2 * (1 / footer + 1 / header)


# ---------------------------------------------------------------------------
# Sizing file
# ---------------------------------------------------------------------------

SECTIONS = {
    "ramp":      "Ramp",
    "preamp":    "Preamplifier",
    "arm":       "Arming stage",
    "strobe":    "Strobe",
    "strongarm": "StrongARM comparator",
    "logic":     "Logic",
}


def render(parts, predicted, command, core_path):
    rows = ["# ---------------------------------------------------------------------------",
            "# tsense.toml   Device sizes of the ramp, comparators, strobe and logic",
            "# ---------------------------------------------------------------------------",
            "# Generated by hoatzin.sizing.tsense from the gm/ID tables; do not edit.",
            f"# Command: {command}",
            "# Widths and lengths in um; w is one finger, units multiply it.",
            "",
            'generator = "hoatzin.sizing.tsense"',
            f'core      = "{core_path}"',
            ""]
    rows += ["# ---------------------------------------------------------------------------",
             "# Gates",
             "# ---------------------------------------------------------------------------",
             ""]
    for kind, size in GATES.items():
        rows += table(f"gate.{kind}", size)
    for part, title in SECTIONS.items():
        rows += ["# ---------------------------------------------------------------------------",
                 f"# {title}",
                 "# ---------------------------------------------------------------------------",
                 ""]
        for name in sorted(parts[part]):
            note = NOTES.get(f"{part}.{name}")
            if note:
                rows += ["# " + line for line in textwrap.wrap(note, 74)]
            rows += table(f"part.{part}.{name}", parts[part][name])
    rows += ["# ---------------------------------------------------------------------------",
             "# Predictions at 1.8 V and tt, where no corner is named",
             "# ---------------------------------------------------------------------------",
             ""]
    rows += table("predicted", predicted)
    return "\n".join(rows)


def load_core(path):
    try:
        with open(path, "rb") as handle:
            core = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: unreadable core sizing ({error})") from None
    summary, points = core.get("core"), core.get("predicted")
    needed = (["current_na"]
              + [f"current_{process}_{temp}c_na" for process, temp in WINDOW_CORNERS]
              + [f"vref_tt_{temp}c_v" for temp in TEMPS])
    if not isinstance(summary, dict) or any(not isinstance(summary.get(key), (int, float)) for key in needed):
        raise SizingError(f"{path}: [core] lacks the branch currents or VREF at tt")
    if not isinstance(points, dict) or not isinstance(points.get("MP1", {}).get("vgs"), (int, float)):
        raise SizingError(f"{path}: no predicted gate voltage of MP1")
    return core


def write(core_path, tables, out, command=""):
    core = load_core(core_path)
    parts, predicted = solve(core, tables, model_library())
    save(render(parts, predicted, command, core_path), out)
    return predicted


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the ramp, comparators, strobe and logic of tsense")
    parser.add_argument("core", help="sizing file of tsense_core")
    parser.add_argument("tables", help="folder of the lookup tables")
    parser.add_argument("out", help="sizing file to write")
    arguments = parser.parse_args(argv)
    words = argv if argv is not None else sys.argv[1:]
    command = "python -m hoatzin.sizing.tsense " + " ".join(words)
    start = time.perf_counter()
    try:
        predicted = write(arguments.core, arguments.tables, arguments.out, command)
    except (SizingError, TableError, OSError) as error:
        print(f"tsense: {error}", file=sys.stderr)
        return 1
    print(f"tsense: wrote {arguments.out} in {time.perf_counter() - start:.3f} s; "
          f"CR = {predicted['cr_pf']:.3g} pF, period = {predicted['period_tt_27c_us']:.2f} us, "
          f"slope = {predicted['period_slope_pct_per_k']:.3f} %/K")
    return 0


if __name__ == "__main__":
    sys.exit(main())
