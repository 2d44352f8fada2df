# ---------------------------------------------------------------------------
# check.py   Predictions of a sizing file against ngspice
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hoatzin.lut.table import MODELS, model_library
from hoatzin.models import xhigh_po
from hoatzin.netlist import tsense_core as writer

# relative tolerances; a doubled ID or a table of the other device type
# misses each of them many times over
TOLERANCE = {
    "id":      0.05,
    "gm":      0.05,
    "gm_id":   0.03,
    "current": 0.05,
    "vref":    0.01,
}
SLOPE_TOLERANCE = 0.05      # mV/K of VREF between 0 and 50 C
SLOPE_MAX       = 0.1       # mV/K of VREF in ngspice, the sizing target

CORNERS = (("tt", 27), ("tt", 0), ("tt", 50), ("ss", 0), ("ss", 50), ("ff", 0), ("ff", 50))


class CheckError(ValueError):
    pass


def library_path():
    path = model_library()
    if not path.is_file():
        raise CheckError(f"no model library at {path}")
    return path


def load(path):
    try:
        with open(path, "rb") as handle:
            sizing = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: unreadable sizing file ({error})") from None
    devices, predicted, core = sizing.get("device"), sizing.get("predicted"), sizing.get("core")
    if not isinstance(devices, dict) or not isinstance(predicted, dict) or not isinstance(core, dict) or not predicted:
        raise CheckError(f"{path}: needs [device.*], [predicted.*] and [core] tables")
    for name, point in predicted.items():
        if name not in devices or devices[name].get("kind") not in MODELS:
            raise CheckError(f"{path}: predicted.{name} has no transistor in [device.*]")
        for key in ("vgs", "vds", "vsb", "id", "gm", "gm_id"):
            if not isinstance(point.get(key), (int, float)):
                raise CheckError(f"{path}: predicted.{name} lacks {key}")
    return sizing


def relative(measured, expected):
    return (measured - expected) / expected


def outside(key, expected, measured):
    if key == "slope":
        return abs(measured - expected) > SLOPE_TOLERANCE
    if key == "flat":
        return abs(measured) > SLOPE_MAX
    return abs(relative(measured, expected)) > TOLERANCE[key]


def misses(name, predicted, simulated):
    """Rows of (name, figure, predicted, simulated, error) outside their tolerance."""
    found = []
    for key in ("id", "gm", "gm_id"):
        if key not in simulated:
            raise CheckError(f"{name}: no simulated {key}")
        if outside(key, predicted[key], simulated[key]):
            found.append((name, key, predicted[key], simulated[key], relative(simulated[key], predicted[key])))
    return found


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------


def run(folder, text):
    Path(folder, "check.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    values = {}
    for match in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", log):
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            pass
    if done.returncode != 0:
        raise CheckError(f"ngspice failed:\n{log[-1500:]}")
    return values, log


def device_deck(sizing, models):
    lines = ["* sized devices at their predicted points", f".lib {models} tt", ".temp 27"]
    reads = []
    for name, point in sizing["predicted"].items():
        size = sizing["device"][name]
        sign = 1 if size["kind"] == "nfet" else -1
        model = MODELS[size["kind"]]
        node = name.lower()
        lines += [f"vg_{node} g_{node} 0 {sign * point['vgs']:.6g}",
                  f"vd_{node} d_{node} 0 {sign * point['vds']:.6g}",
                  f"vb_{node} b_{node} 0 {-sign * point['vsb']:.6g}",
                  f"x{node} d_{node} g_{node} 0 b_{node} {model} w={size['w']:g} l={size['l']:g} m={int(size['units'])}"]
        reads += [f"echo {node}_id = $&@m.x{node}.m{model}[id]",
                  f"echo {node}_gm = $&@m.x{node}.m{model}[gm]"]
    lines += [".control", "set num_threads=1", "op", *reads, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate_devices(sizing, models):
    with tempfile.TemporaryDirectory(prefix="check_devices_") as folder:
        values, log = run(folder, device_deck(sizing, models))
    out = {}
    for name, point in sizing["predicted"].items():
        node = name.lower()
        if f"{node}_id" not in values or f"{node}_gm" not in values:
            raise CheckError(f"no operating point for {name}:\n{log[-1500:]}")
        current = abs(values[f"{node}_id"])
        gm = abs(values[f"{node}_gm"])
        out[name] = {"id": current, "gm": gm, "gm_id": gm / current if current else 0.0}
    return out


def core_point(sizing_path, models, process, temp):
    """Branch current and VREF of the whole core from an operating point,
    with the resistor's temperature law that the sizing assumes."""
    with tempfile.TemporaryDirectory(prefix=f"check_core_{process}_{temp}_") as folder:
        netlist = Path(folder, "core.spice")
        writer.write(sizing_path, netlist)
        xhigh_po.write(Path(folder, "xhigh_po_tc.spice"), command="hoatzin.sizing.check")
        text = "\n".join([f"* core at {process}, {temp} C", ".include xhigh_po_tc.spice",
                          f".lib {models} {process}", f".temp {temp}",
                          ".include core.spice", "vsupply vdd 0 1.8", "xdut vdd 0 vref g vcp tsense_core",
                          ".control", "set num_threads=1", "op",
                          "echo branch = $&@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]",
                          "echo reference = $&v(vref)", "quit", ".endc", ".end", ""])
        values, log = run(folder, text)
    if "branch" not in values or "reference" not in values:
        raise CheckError(f"no core operating point at {process}, {temp} C:\n{log[-1500:]}")
    return abs(values["branch"]), values["reference"]


def check(sizing_path, jobs=2):
    """Every miss of the sizing file's predictions, and the rows compared."""
    models = library_path()
    sizing = load(sizing_path)
    rows, found = [], []
    simulated = simulate_devices(sizing, models)
    for name, point in sizing["predicted"].items():
        found += misses(name, point, simulated[name])
        for key in ("id", "gm", "gm_id"):
            rows.append((name, key, point[key], simulated[name][key], relative(simulated[name][key], point[key])))

    wanted = []
    for process, temp in CORNERS:
        keys = (f"current_{process}_{temp}c_na", f"vref_{process}_{temp}c_v")
        if not all(isinstance(sizing["core"].get(key), (int, float)) for key in keys):
            raise CheckError(f"{sizing_path}: [core] lacks {' or '.join(keys)}")
        wanted.append((process, temp, sizing["core"][keys[0]] * 1e-9, sizing["core"][keys[1]]))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        points = list(pool.map(lambda item: core_point(sizing_path, models, item[0], item[1]), wanted))
    levels = {}
    for (process, temp, current, level), (branch, reference) in zip(wanted, points):
        for key, expected, measured in (("current", current, branch), ("vref", level, reference)):
            row = (f"core {process} {temp} C", key, expected, measured, relative(measured, expected))
            rows.append(row)
            if outside(key, expected, measured):
                found.append(row)
        levels[(process, temp)] = (level, reference)

    # the slope is held absolutely, since the sizing puts it near zero
    for process in sorted({process for process, _ in CORNERS}):
        if (process, 0) not in levels or (process, 50) not in levels:
            continue
        expected, measured = ((levels[(process, 50)][index] - levels[(process, 0)][index]) / 50 * 1e3
                              for index in (0, 1))
        row = (f"vref {process}", "slope", expected, measured, measured - expected)
        rows.append(row)
        if outside("slope", expected, measured):
            found.append(row)
        row = (f"vref {process}", "flat", 0.0, measured, measured)
        rows.append(row)
        if outside("flat", 0.0, measured):
            found.append(row)
    return rows, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold a sizing file's predictions against ngspice")
    parser.add_argument("sizing")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        rows, found = check(arguments.sizing, arguments.jobs)
    except (CheckError, xhigh_po.ModelError, OSError, ValueError, KeyError) as error:
        print(f"check: {error}", file=sys.stderr)
        return 1
    for name, key, expected, measured, error in rows:
        shown = f"{error:+8.4f} mV/K" if key in ("slope", "flat") else f"{100 * error:+7.2f} %"
        print(f"{name:<16} {key:<8} predicted {expected:12.5g}  ngspice {measured:12.5g}  {shown}")
    print(f"check: {len(found)} of {len(rows)} outside tolerance")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
