# hoatzin-sizer

hoatzin-sizer is a Python gm/ID sizing tool for SKY130 1.8 V analog blocks. Its first block is `tsense`, the on-die temperature sensor of an implantable optogenetic stimulator, which reads 0 to 50 °C beside noisy logic. The tool writes the schematic netlist from a sizing file, draws the layout with klayout.db, and hands both to `signoff`.

## 1 Design

The central cell `tsense_core` holds the PTAT core, its OTA, the start-up branch and the reference. A beta multiplier with an 8:1 nfet pair in one p-well sets about 100 nA across RP. Cascoded pfet mirrors copy it, and the OTA drives their common gate G through a diode-connected pfet, with CB from B to VSS as the dominant pole. The OTA tail is mirrored from G through RF and CF, a low-pass filter that keeps the tail from cancelling the diode at G. The input pair's well sits on T. A chain of long pfets arms the kick device MK, which sinks current from G until the bias copy MSN shows that the core runs. The reference copy drives RR and the diode MNR, with VARM tapped from RR.

The ports of `tsense_core` are listed in the table below.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and p-substrate |
| VREF | output | temperature-flat reference, decoupled to VSS |
| VARM | output | tap on RR below VREF, for the arming comparator |
| G | output | gate of the PTAT mirrors |
| VCP | output | gate of the mirror cascodes |

## 2 Results

The figures below come from `signoff run signoff/tsense.toml` at commit b97ba3a, on the netlist that Magic extracted with resistance and capacitance, at the six binding corners (tt, ss and ff at 0 and 50 °C, 1.8 V).

| Figure | Limit | Worst | Range |
|---|---|---|---|
| psrr_10k | at least 40 dB | 48.7 dB at ss, 0 °C | 48.7 to 52.3 dB |
| loop phase margin | at least 45° | 67.6° at ff, 50 °C | 67.6 to 69.4° |
| loop gain margin | at least 10 dB | 18.1 dB at ff, 50 °C | 18.1 to 19.0 dB |
| loop crossover | none | | 234 to 277 kHz |
| start-up, 10 us ramp | at most 100 us (stretch) | 65.4 us at ss, 0 °C | 51.6 to 65.4 us |
| start-up, 10 ms ramp | at most 10.1 ms | 6.75 ms at ss, 0 °C | 6.04 to 6.75 ms |
| coupling into B | at most 6 fF | 1.85 fF | |
| bounding box of tsense_core | none for the cell | 89.64 by 157.76 um, 14,141 um2 | |

DRC, LVS and extraction pass. The signoff step took 160 s of wall time on eight cores, with 946 s of processor time.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine. The first builds the central cell and runs the sign-off, the second passes the tests.

    make signoff
    make test

Both create the virtual environment `.venv` from `$PYTHON_EXE` (or `python3`) and install klayout and pytest from PyPI, the two libraries the code imports today. numpy, scipy and spicelib join them with the lookup tables and the sizing core, which are not built yet. CI runs `.ci/run`, which calls `make test`, runs `signoff run signoff/tsense.toml` and prints signoff/pending.

The targets are listed in the table below.

| Target | Result |
|---|---|
| `make netlist` | build/netlist/tsense_core.spice from sizing/tsense_core.toml |
| `make layout` | build/gds/tsense_core.gds and its floorplan report |
| `make signoff` | netlist, layout and `signoff run signoff/tsense.toml` |
| `make crossings` | the central cell's benches at the crossing corners, outside CI |
| `make test` | pytest over tests/ |

## 4 Tools the project needs

The machine must provide ngspice, Magic, netgen, KLayout, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` runs DRC, LVS, extraction, the benches at every corner and the project's faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is listed in signoff/pending.

## 5 Repository

The repository is laid out as shown below.

| Path | Content |
|---|---|
| sizing/tsense_core.toml | device sizes of the central cell, read by the netlist writer and the layout |
| hoatzin/netlist | schematic writer |
| hoatzin/layout | device generators and the floorplan of tsense_core |
| benches | psrr, startup and startup_slow decks, loop and coupling scripts |
| signoff | configuration, locked limits, pending list |
| tests | pytest, tests/cases (own inputs) |
| doc | design review |
