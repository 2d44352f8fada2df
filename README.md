# hoatzin-sizer

hoatzin-sizer is a Python gm/ID sizing tool for SKY130 1.8 V analog blocks. Its first block is `tsense`, the on-die temperature sensor of an implantable optogenetic stimulator, which reads 0 to 50 °C beside noisy logic. The tool sizes the devices from ngspice lookup tables, writes the sizing file and the schematic netlist, draws the layout with klayout.db, and hands both to `signoff`.

## 1 Design

The central cell `tsense_core` holds the PTAT core, its OTA, the start-up branch and the reference. A beta multiplier with an 8:1 nfet pair in one p-well sets about 100 nA across RP. Cascoded pfet mirrors copy it, and the OTA drives their common gate G through a diode-connected pfet, with CB from B to VSS as the dominant pole. The OTA tail is mirrored from G through RF and CF, a low-pass filter that keeps the tail from cancelling the diode at G. The input pair's well sits on T. A chain of long pfets arms the kick device MK, which sinks current from G until the bias copy MSN shows that the core runs. The reference copy drives RR and the diode MNR, with VARM tapped from RR. Every size in sizing/tsense_core.toml comes from the sizing tool of Section 3.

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

The figures below come from `.ci/run` on a fresh clone of commit b9c142b, on the netlist that Magic extracted with resistance and capacitance, at the six binding corners (tt, ss and ff at 0 and 50 °C, 1.8 V).

| Figure | Limit | Worst | Range |
|---|---|---|---|
| psrr_10k | at least 40 dB | 45.5 dB at ss, 0 °C | 45.5 to 48.5 dB |
| loop phase margin | at least 45° | 68.6° at ss, 50 °C | 68.6 to 70.3° |
| loop gain margin | at least 10 dB | 19.1 dB at ff, 50 °C | 19.1 to 20.4 dB |
| start-up, 10 us ramp | at most 100 us (stretch) | 65.2 us at ss, 0 °C | 52.9 to 65.2 us |
| start-up, 10 ms ramp | at most 10.1 ms | 6.69 ms at ss, 0 °C | 6.05 to 6.69 ms |
| coupling into B | at most 6 fF | 1.68 fF | |
| bounding box of tsense_core | none for the cell | 80.39 by 167.43 um, 13,461 um2 | |

DRC, LVS and extraction pass. In that run the signoff step took 186 s and pytest 243 s of wall time on eight cores.

## 3 Lookup tables and sizing

### 3.1 Tables

`make tables` sweeps sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 in ngspice and writes tests/cases/lut. The grid is given in the table below.

| Axis | Points |
|---|---|
| L | 0.15, 0.18, 0.25, 0.5, 1, 2, 4, 5, 8 and 16 um |
| VGS | 0 to 1.8 V in 25 mV steps |
| VDS | 0.05, 0.1, 0.15, 0.2, 0.3, 0.6 and 1.8 V |
| VSB | 0, 0.05, 0.1, 0.2 and 0.4 V |
| process and temperature | tt, ss and ff at 0, 27 and 50 °C |

Each file holds one device, one finger width, one process and one temperature, with ID/W, gm/W, gds/W, gmb/W, Cgg/W, Cgd/W, VTH and VDSAT, and a header that names its generator and command. The kit's models are binned in width, and at the same gate voltage a 1 um pfet finger carries 6.7 times the current per um of a 14 um one (L = 8 um, VSG = 0.7 V, VSD = 0.6 V, tt, 27 °C, in the tables of commit b9c142b). The tables therefore come at finger widths of 1, 2 and 14 um for both devices, and the tool builds every device from fingers of a tabled width. The values keep 12 bits of mantissa, so the 54 files take 23 MB. The same command writes xhigh_po_0p35.toml, the ohms per um of sky130_fd_pr__res_xhigh_po_0p35 from ngspice operating points at 10 and 50 um, 7,376 ohm per um at tt and 27 °C in the tables of commit b9c142b.

`make tables` took 50 s of wall time and 297 s of processor time on eight cores, one ngspice run a worker and one thread a run, in a work tree holding the code of commit b9c142b. CI sweeps every table again with `make tables-check` and holds each stored value to the committed one within 0.1 %.

### 3.2 Sizing

`python -m hoatzin.sizing TABLES KIND --l L --vds V` with two of `--gm`, `--id`, `--gm-id` and `--gm-gds` returns the width, the finger count and the predicted VGS, VDSAT, gm, gds and Cgg, interpolating in L, VDS and VSB. `--finger` picks a tabled finger width and `--max-finger` bounds it. A target outside the tables, an unknown device, or a missing or garbled table stops it with an error and no output.

`make sizing` writes sizing/tsense_core.toml from the tables. It solves the ratio pair for 100 nA at tt and 27 °C and takes RP as six segments from the resistor table. It sizes the mirrors, cascodes, OTA and diodes from gm/ID targets, chooses RR as whole segments of RP's length for the flattest VREF at tt, ss and ff, and keeps the bias stack, start-up chain and capacitors as set values. `--tail 2.5e-07` gives the 0.25 uA OTA tail. The file carries the predicted operating point of every sized device and, in [core], the branch current and VREF at nine corners. Sizing the whole core took 0.44 to 0.50 s, table loading included, in the `make sizing` runs of a work tree holding the code of commit b9c142b.

`make check-sizing` holds the predictions against ngspice. It biases each sized device at its predicted point and compares ID and gm within 5 % and gm/ID within 3 %. It then simulates the whole core at seven corners and compares the branch current within 5 %, VREF within 1 % and the VREF slope within 0.05 mV/K. In `make check-sizing` at commit b9c142b the largest misses were 1.0 % on gm (MP1), 0.34 % on the branch current (ff, 0 °C) and 0.002 mV/K on the slope. pytest plants a table of the other device type and a doubled ID in copies of the tool, and the check fails on both.

In `make sizing` at commit b9c142b the pair's inversion coefficient at ff and 50 °C came out at 0.138, above the specification's 0.1 (architecture of the tool and of the temperature sensor, Section 2.1). It stays as a row in signoff/pending.

## 4 Set-up and use

Two commands do all the set-up on a fresh machine. The first builds the central cell and runs the sign-off, the second passes the tests.

    make signoff
    make test

Both create the virtual environment `.venv` from `$PYTHON_EXE` (or `python3`) and install klayout, numpy and pytest from PyPI, the three libraries the code imports. CI runs `.ci/run`, which calls `make tables-check` and `make test`, runs `signoff run signoff/tsense.toml` and prints signoff/pending.

The targets are listed in the table below.

| Target | Result |
|---|---|
| `make tables` | the lookup tables in tests/cases/lut |
| `make tables-check` | the tables swept again into build/lut and held to the committed ones |
| `make sizing` | sizing/tsense_core.toml from the tables |
| `make check-sizing` | the sizing file's predictions against ngspice |
| `make netlist` | build/netlist/tsense_core.spice from sizing/tsense_core.toml |
| `make layout` | build/gds/tsense_core.gds and its floorplan report |
| `make signoff` | netlist, layout and `signoff run signoff/tsense.toml` |
| `make crossings` | the central cell's benches at the crossing corners, outside CI |
| `make test` | pytest over tests/ |

## 5 Tools the project needs

The machine must provide ngspice, Magic, netgen, KLayout, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` runs DRC, LVS, extraction, the benches at every corner and the project's faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is listed in signoff/pending.

## 6 Repository

The repository is laid out as shown below.

| Path | Content |
|---|---|
| sizing/tsense_core.toml | device sizes and predictions of the central cell, written by the sizing tool, read by the netlist writer and the layout |
| hoatzin/lut | sweeps, resistor table and table reader |
| hoatzin/sizing | sizing core, pair solve, sizing of tsense_core, check against ngspice |
| hoatzin/netlist | schematic writer |
| hoatzin/layout | device generators and the floorplan of tsense_core |
| benches | psrr, startup and startup_slow decks, loop and coupling scripts |
| signoff | configuration, locked limits, pending list |
| tests | pytest, tests/cases (own inputs and the lookup tables), tests/faults (planted bugs) |
| doc | design review |
