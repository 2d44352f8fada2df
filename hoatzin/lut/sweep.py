# ---------------------------------------------------------------------------
# sweep.py   ngspice DC sweeps behind the gm/ID lookup tables
# ---------------------------------------------------------------------------

import argparse
import os
import shlex
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hoatzin.lut import resistor
from hoatzin.lut import table as T

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

LENGTHS   = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 5.0, 8.0, 16.0)
VGS       = tuple(round(0.025 * step, 3) for step in range(73))
VDS       = (0.05, 0.1, 0.15, 0.2, 0.3, 0.6, 1.8)
VSB       = (0.0, 0.05, 0.1, 0.2, 0.4)
PROCESSES = ("tt", "ss", "ff")
TEMPS     = (0, 27, 50)

# finger widths in um; each gets a table of its own, because the kit's
# models are binned in width and a narrow pfet carries several times the
# current density of a wide one at the same gate voltage
WIDTHS = {
    "nfet": (1.0, 2.0, 14.0),
    "pfet": (1.0, 2.0, 14.0),
}

# simulator names; the sign turns the pfet's voltages into magnitudes
SAVED = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "vth", "vdsat")

MANTISSA_BITS = 12
SAVE_LINE     = 40

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def instance(width, length, bias):
    return f"x_{T.tag(width)}_{T.tag(length)}_{bias}"


def deck(kind, process, temp, models, widths):
    model = T.MODELS[kind]
    sign = 1 if kind == "nfet" else -1
    lines = [f"* {kind} sweep at {process}, {temp} C",
             f".lib {models} {process}",
             f".temp {temp}",
             "vgate gate 0 0",
             f"vdrain drain 0 {sign * VDS[0]}"]
    for bias, vsb in enumerate(VSB):
        lines.append(f"vbody{bias} body{bias} 0 {-sign * vsb}")
    vectors = {}
    for width in widths:
        vectors[width] = []
        for length in LENGTHS:
            for bias in range(len(VSB)):
                name = instance(width, length, bias)
                lines.append(f"{name} drain gate 0 body{bias} {model} w={width:g} l={length:g}")
                vectors[width] += [f"@m.{name}.m{model}[{key}]" for key in SAVED]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8"]

    # ngspice cuts long control lines, and a vector left unsaved reads as its
    # last point throughout the sweep, so the saves go in short lines
    saved = [vector for width in widths for vector in vectors[width]]
    for start in range(0, len(saved), SAVE_LINE):
        lines.append("save " + " ".join(saved[start:start + SAVE_LINE]))

    # the pfet's gate runs from -1.8 V up, since ngspice will not sweep down
    for step, vds in enumerate(VDS):
        lines += [f"alter vdrain dc = {sign * vds}",
                  f"dc vgate {min(0, sign * VGS[-1])} {max(0, sign * VGS[-1])} 0.025"]
        for width in widths:
            for start in range(0, len(vectors[width]), SAVE_LINE):
                chunk = vectors[width][start:start + SAVE_LINE]
                lines.append(f"wrdata {T.tag(width)}_{step}_{start // SAVE_LINE}.txt " + " ".join(chunk))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), vectors


# ---------------------------------------------------------------------------
# Run and collect
# ---------------------------------------------------------------------------


def rounded(values):
    """Keeps MANTISSA_BITS of each float32 mantissa, so the files compress."""
    bits = np.ascontiguousarray(values, dtype=np.float32).view(np.uint32)
    keep = np.uint32((0xFFFFFFFF << (23 - MANTISSA_BITS)) & 0xFFFFFFFF)
    return (bits & keep).view(np.float32)


def read_columns(path, vectors):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if names[1:] != vectors:
        raise RuntimeError(f"{path}: columns do not match the saved vectors")
    if rows.shape != (len(VGS), len(vectors) + 1):
        raise RuntimeError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, "
                           f"expected {len(VGS)} of {len(vectors) + 1}")
    return rows[:, 1:]


def collect(folder, width, vectors):
    """Columns of one width as [vds, vgs, vector], the gate rising from 0 V."""
    chunks = range(0, len(vectors), SAVE_LINE)
    steps = []
    for step in range(len(VDS)):
        parts = [read_columns(Path(folder, f"{T.tag(width)}_{step}_{start // SAVE_LINE}.txt"),
                              vectors[start:start + SAVE_LINE]) for start in chunks]
        steps.append(np.concatenate(parts, axis=1))
    columns = np.stack(steps)
    return columns


def run(kind, process, temp, models, out, command):
    widths = WIDTHS[kind]
    text, vectors = deck(kind, process, temp, models, widths)
    with tempfile.TemporaryDirectory(prefix=f"lut_{kind}_{process}_{temp}_") as folder:
        Path(folder, "sweep.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"ngspice failed on {kind} {process} {temp} C:\n{(done.stdout + done.stderr)[-2000:]}")
        blocks = {width: collect(folder, width, vectors[width]) for width in widths}

    written = []
    for width in widths:
        columns = blocks[width][:, ::-1] if kind == "pfet" else blocks[width]
        block = columns.reshape(len(VDS), len(VGS), len(LENGTHS), len(VSB), len(SAVED))
        block = np.transpose(block, (4, 2, 3, 0, 1))      # saved, length, bias, vds, vgs
        current = block[SAVED.index("id")]
        if np.any(np.ptp(current, axis=-1) == 0):
            raise RuntimeError(f"{kind} {width:g} um {process} {temp} C: a drain current is flat across the "
                               "gate sweep, so a vector was not saved")
        data = np.empty_like(block)
        for position, key in enumerate(SAVED):
            values = block[position]
            if key == "cgd":
                values = -values                           # the simulator gives dQg/dVd
            elif key != "cgg":
                values = np.abs(values)
            if key in ("id", "gm", "gds", "gmbs", "cgg", "cgd"):
                values = values / width
            data[position] = values
        path = Path(out) / T.file_name(kind, width, process, temp)
        T.save(path, data=rounded(data), kind=kind, width=width, process=process, temp=temp,
               lengths=LENGTHS, vgs=VGS, vds=VDS, vsb=VSB, command=command)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep nfet_01v8 and pfet_01v8 into gm/ID tables")
    parser.add_argument("out", help="folder for the .npz tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--kinds", nargs="+", default=list(WIDTHS), choices=list(WIDTHS))
    parser.add_argument("--processes", nargs="+", default=list(PROCESSES), choices=list(PROCESSES))
    parser.add_argument("--temps", nargs="+", type=int, default=list(TEMPS))
    arguments = parser.parse_args(argv)

    models = T.model_library()
    if not models.is_file():
        print(f"sweep: no model library at {models}", file=sys.stderr)
        return 1
    command = "python -m hoatzin.lut.sweep " + " ".join(shlex.quote(word) for word in (argv if argv is not None else sys.argv[1:]))
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    jobs = [(kind, process, temp) for kind in arguments.kinds for process in arguments.processes for temp in arguments.temps]
    failed = 0
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [pool.submit(run, kind, process, temp, models, arguments.out, command) for kind, process, temp in jobs]
        for future in futures:
            try:
                for path in future.result():
                    print(f"sweep: wrote {path}")
            except (RuntimeError, OSError, ValueError) as error:
                print(f"sweep: {error}", file=sys.stderr)
                failed += 1
    try:
        resistor.write(Path(arguments.out) / resistor.FILE, models, arguments.processes, arguments.temps, command,
                       arguments.jobs)
        print(f"sweep: wrote {Path(arguments.out) / resistor.FILE}")
    except (resistor.ResistorError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
