# hoatzin-sizer

hoatzin-sizer is a Python gm/ID sizing tool for SKY130 1.8 V analog blocks. Its first block is `tsense`, the on-die temperature sensor of an implantable optogenetic stimulator, which reads 0 to 50 °C beside noisy logic. The tool writes the schematic netlist from a sizing file, draws the layout with klayout.db, and hands both to `signoff`.

## 1 Set-up and use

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
| `make test` | pytest over tests/ |

## 2 Tools the project needs

The machine must provide ngspice, Magic, netgen, KLayout, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` runs DRC, LVS, extraction, the benches at every corner and the project's faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is listed in signoff/pending.

## 3 Repository

The repository is laid out as shown below.

| Path | Content |
|---|---|
| sizing/tsense_core.toml | device sizes of the central cell, read by the netlist writer and the layout |
| hoatzin/netlist | schematic writer |
| hoatzin/layout | device generators and the floorplan of tsense_core |
| benches | psrr and startup decks, loop bench script |
| signoff | configuration, locked limits, pending list |
| tests | pytest, tests/cases (own inputs) |
| doc | design review |
