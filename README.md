# hoatzin-sizer

hoatzin-sizer is a Python gm/ID sizing tool for SKY130 1.8 V analog blocks. Its first block is `tsense`, the on-die temperature sensor of an implantable optogenetic stimulator, which reads 0 to 50 °C beside noisy logic. The tool sizes the devices from ngspice lookup tables, writes the sizing file and the schematic netlist, draws the layout with klayout.db, and hands both to `signoff`.

## 1 Design

The central cell `tsense_core` holds the PTAT core, its OTA, the start-up branch and the reference. A beta multiplier with an 8:1 nfet pair in one p-well sets about 100 nA across RP. Cascoded pfet mirrors copy it, and the OTA drives their common gate G through a diode-connected pfet, with CB from B to VSS as the dominant pole. The OTA tail is mirrored from G through RF and CF, a low-pass filter that keeps the tail from cancelling the diode at G. The input pair's well sits on T. A chain of long pfets raises R, which turns on the kick until the bias copy MSN shows that the core runs. The kick is weak, sixteen 1/8 um nfets in series from G to VSS, and MKA, a 1/8 um nfet from VDD to A, lifts A with it, so that B does not run away from A and the core does not fall into a relaxation cycle (doc/design_review.rst, Section 12). The reference copy drives RR and the diode MNR. RR is 3.5 times RP, so VREF sits near 0.69 V and stays flat with the resistor's temperature coefficient (sizing file of commit e562a82). Every size in sizing/tsense_core.toml comes from the sizing tool of Section 3.

The ports of `tsense_core` are listed in the table below.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and p-substrate |
| VREF | output | temperature-flat reference, decoupled to VSS |
| G | output | gate of the PTAT mirrors |
| VCP | output | gate of the mirror cascodes |

The block `tsense` joins `tsense_core` to the ramp, the preamplifier, the arming stage, the strobe, the StrongARM comparator and the logic, all drawn at transistor level. A 2/16 pfet copy of the branch current, cascoded, charges CR, four MIM units of 20.7 by 20.7 um, through the steering switch MSA. During a reset MSB takes the charging current to ground and the 0.84/0.42 nfet MSW empties CR, with a half-size dummy on the inverted pulse. A continuous-time preamplifier compares the ramp with VREF. Its nfet pair runs on a sink of four copies of a cascoded PTAT copy, about 200 nA, so its tail follows the ramp and not VDD. Its loads are 10/2 pfet diodes with cross-coupled 8/2 pfets, which set its gain by their width ratio, and its outputs OP and ON sit one pfet VSG below VDD. Both decisions read OP and ON, so the preamplifier's own offset and lag move them together and the trim removes both. The arming stage is an nfet pair on a 200 nA sink with a pfet mirror load, and its device on OP is 6.5 times as wide as the one on ON, so it trips while OP - ON is still W below balance, about 77 mV by the tables. It starts a current-starved ring of five stages. Each strobe lets the PMOS-input StrongARM compare OP with ON. Its first "above" sets an SR latch, whose output stops the ring, starts the reset and clocks the toggle flip-flop that drives OUT. The ring stops with its clock low, which holds the StrongARM in reset. A PTAT copy charges the small capacitor CD from the latch's own output, and an nfet detector clears the latch once CD passes its threshold, so a set latch clears itself whatever set it. CD empties only once QB is high, so the clearing pulse outlasts the latch's own settling. The sizes are in sizing/tsense.toml, which the tool writes from the tables and from sizing/tsense_core.toml.

The period follows RP(T)/T. With P27 the period read at 27 °C on the same die, the readout of Section 3.4 turns a period into a temperature.

The ports of `tsense` are listed in the table below.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and p-substrate |
| EN | input | high enables the ramp; low holds CR empty and the logic reset |
| OUT | output | toggles at every reset, so its period is twice the ramp period |

## 2 Results

The figures below come from the spec check of `.ci/run` on a fresh clone of commit caf1b40, on the netlist of tsense_core that Magic extracted with resistance and capacitance from the routed layout of Section 3.5, at the six binding corners (tt, ss and ff at 0 and 50 °C, 1.8 V).

| Figure | Limit | Worst | Range |
|---|---|---|---|
| psrr_10k | at least 40 dB | 50.0 dB at ss, 0 °C | 50.0 to 53.4 dB |
| loop phase margin of tsense_core alone, nothing else on G and VCP | at least 45° | 70.3° at ss, 50 °C | 70.3 to 71.9° |
| loop gain margin of tsense_core alone, nothing else on G and VCP | at least 10 dB | 19.5 dB at ff, 50 °C | 19.5 to 20.7 dB |
| start-up swing of S, last 20 us, 1.62, 1.8 and 1.98 V | at most 0.5 mV | 0.00006 mV at ss, 0 °C | 0.00002 to 0.00006 mV |
| swing of S 30 us after a forced kick | at most 0.5 mV | 0.00001 mV | 0 to 0.00001 mV |
| start-up, 10 us ramp, the slowest of three supplies | at most 100 us (stretch) | 51.5 us at ss, 0 °C | 44.4 to 51.5 us |
| start-up, 10 ms ramp | at most 10.1 ms | 6.80 ms at ss, 0 °C | 6.05 to 6.80 ms |
| coupling into B | at most 6 fF | 1.88 fF | |
| bounding box of tsense_core | none for the cell | 87.33 by 141.02 um, 12,315 um2 | |

In tsense the other blocks' mirror gates on G and VCP lower both margins.

DRC, LVS, extraction and the five faults passed in that run. The start-up bench runs the extracted core with its wire resistance folded into its nets, and at tt, 0 °C and 1.8 V the folded core settled within 0.02 us of the whole extraction (doc/design_review.rst, Section 12). At 1.8 V the core settled in 37.6 to 42.3 us, and at 1.98 V in 33.3 to 36.9 us. The forced kick moved S by 0.16 to 0.24 mV at most before it settled again. Against the channel-routed layout of commit e562a82 the psrr figure of commit 226509b rose by 3.2 dB and the cell shrank by 13 % (doc/design_review.rst, Section 9). With VARM's tap and CARM gone, psrr at ss, 0 °C rose from the 47.8 dB of the CI run of commit 4f4440f, at the same bounding box.

The whole sensor runs on its schematic. The figures below come from the spec check of `.ci/run` on a fresh clone of commit caf1b40, in which DRC, LVS and extraction of tsense_core passed again without VARM and CARM, at the same cell size. The readout's correction was fitted to the tt rows of a `signoff sim` run of the trim bench in the work tree of that commit, which read zero there, so the ss and ff rows are the test.

| Corner | Period | Period at 27 °C | Error after trim | Line sensitivity | Strobes at 27 °C |
|---|---|---|---|---|---|
| tt, 0 °C | 57.987 us | 49.577 us | +0.000 °C | -0.546 °C/V | 13 |
| tt, 50 °C | 43.625 us | 49.577 us | +0.000 °C | -0.717 °C/V | 13 |
| ss, 0 °C | 59.044 us | 50.489 us | +0.028 °C | -0.599 °C/V | 13 |
| ss, 50 °C | 44.434 us | 50.489 us | -0.026 °C | -0.639 °C/V | 13 |
| ff, 0 °C | 56.934 us | 48.650 us | -0.093 °C | -0.617 °C/V | 12 |
| ff, 50 °C | 42.808 us | 48.650 us | +0.008 °C | -0.633 °C/V | 12 |

The limits are ±2 °C and ±1 °C/V. Before the correction the readout misread by +0.57 to +0.68 °C at 0 °C and -0.52 to -0.55 °C at 50 °C in the same `signoff sim` run. One strobe is about 0.04 °C. In the same CI run the mean supply current at 27 °C was 2.321 uA at tt, 2.299 uA at ss and 2.388 uA at ff, against 5 uA, and the ramp held 0.035 to 0.061 mV at the end of a reset, at 1.62 and 1.98 V at ss, 0 °C and ff, 50 °C, against ±0.1 mV. The period at tt fell by 0.579 %/K about 27 °C, against the 0.580 %/K that the tool predicts, and `make check-slope` held the period at 27 °C, 49.577 us, against the predicted 47.503 us, which carries only the preamplifier's small-signal lag. The ratio_4to1 fault failed the trim row, as did the other four faults their checks.

The preamplifier's outputs reach their balance 24.8 to 25.8 mV of ramp after the ramp passes VREF. That lag is common to both decisions and trims out, but the line bench gives 0.20 to 0.49 mV more of it at 1.98 V than at 1.62 V, 0.16 to 0.35 °C/V against the 0.10 °C/V that Section 8.2 of the architecture gives that term (signoff/pending).

The forced power-up start, latch set and StrongARM holding "above", met the steady period within 1 % at tt and ff at 0 °C only, as the table below gives for the same run. The core is still starting when the bench releases its forced states at 12 us, and VREF settles with a time constant of about 4.4 us after it starts (doc/design_review.rst, Section 12).

| Corner | tt, 0 °C | tt, 50 °C | ss, 0 °C | ss, 50 °C | ff, 0 °C | ff, 50 °C |
|---|---|---|---|---|---|---|
| worse of the second and third periods | 0.29 % | 2.16 % | 1.05 % | 3.35 % | 0.44 % | 1.11 % |

The comparator bench of the same run gave the arming window below at each corner. The window is the ramp's travel from the arming stage's firing to the StrongARM's deciding strobe, on a copy of the ramp at the corner's slope. Each stage's predicted offset sigma is referred to the ramp through the outputs' slew where that stage decides, 368 to 421 mV/us at the arming stage's trip and 222 to 295 mV/us at balance, 17 to 19 times the slope, while the DC gain is 11.8 to 12.6. The arming delay was 0.087 to 0.107 us against 0.5 us, the arming stage's DC trip 4.9 to 6.4 mV of ramp below VREF, and the strobe 77.0 to 93.6 MHz.

| Corner | Window | Sigma at the ramp | Margin | Strobes of a reading by `make window` | Strobes counted |
|---|---|---|---|---|---|
| tt, 0 °C | 1.583 mV | 0.274 mV | 5.78 sigma | 10.8 | 10 |
| tt, 50 °C | 2.488 mV | 0.267 mV | 9.32 sigma | 15.8 | 15 |
| ss, 0 °C | 1.844 mV | 0.264 mV | 6.98 sigma | 11.8 | 10 |
| ss, 50 °C | 2.593 mV | 0.262 mV | 9.88 sigma | 15.9 | 15 |
| ff, 0 °C | 1.502 mV | 0.281 mV | 5.34 sigma | 10.6 | 10 |
| ff, 50 °C | 2.394 mV | 0.272 mV | 8.79 sigma | 15.7 | 15 |

The arm_window row asks for four sigmas, and the least margin is 5.34 sigma at ff, 0 °C. The coarsest strobe step was 0.027 % of the period at ss, 50 °C, against 0.036 %. The Monte Carlo of runs/offset.toml, 20 tt_mm seeds of the whole block at 27 °C, gave sigmas of 0.277 mV for the StrongARM's trip from the preamplifier's balance, 0.488 mV for the arming stage's and 0.658 mV for the window between them, against 0.380, 0.404 and 0.555 mV predicted, and its least window was 3.86 mV at seed 3, static and so before the arming delay.

## 3 Lookup tables, sizing and layout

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

`make sizing` writes sizing/tsense_core.toml from the tables. ngspice drops the tc1 and tc2 of the kit's xhigh_po body card, so the resistor table holds the card's value at its tnom of 25 °C. The tool multiplies it by the card's law, with tc1 and tc2 read from the kit's file at the typical sheet resistance, for RP(T) at each temperature. It solves the ratio pair for 100 nA at tt and 27 °C and takes RP as six segments from the resistor table. It sizes the mirrors, cascodes, OTA and diodes from gm/ID targets, chooses RR as whole segments of RP's length for the flattest VREF at tt, ss and ff with the branch current that RP(T) sets, and keeps the bias stack, start-up chain and capacitors as set values. `--tail 2.5e-07` gives the 0.25 uA OTA tail. The file carries the predicted operating point of every sized device and, in [core], the branch current and VREF at nine corners. Sizing the whole core took 0.44 to 0.50 s, table loading included, in the `make sizing` runs of a work tree holding the code of commit b9c142b.

`make check-sizing` holds the predictions against ngspice. It biases each sized device at its predicted point and compares ID and gm within 5 % and gm/ID within 3 %. It then simulates the whole core at seven corners, with the resistor copy of Section 4 ahead of the kit, and compares the branch current within 5 %, VREF within 1 % and the VREF slope within 0.05 mV/K, and holds that slope within the tool's target of 0.1 mV/K. In a `make check-sizing` run of the work tree of commit e562a82, the largest misses were 1.0 % on gm (MP1, MP2, MPR) and 0.35 % on the branch current (ff, 0 °C), and VREF sloped 0.0019, 0.0023 and 0.0015 mV/K at tt, ss and ff. pytest plants a table of the other device type and a doubled ID in copies of the tool, and the check fails on both.

With the resistor's law the branch current at ff and 50 °C rises to 113.8 nA, and the pair's inversion coefficient there comes out at 0.140 in the sizing file of commit e562a82, above the specification's 0.1 (architecture of the tool and of the temperature sensor, Section 2.1). It stays as a row in signoff/pending.

### 3.3 Sizing of the whole sensor

`make sizing` then writes sizing/tsense.toml from the tables and the core's sizing file. In the sizing file of commit 038a16e a 2/16 pfet at the mirror's gate carries 0.506 of the branch current, 50.6 nA, which charges the ramp, the delay capacitor and the detector's load. CR is four square MIM units for a 47 us period at tt and 27 °C, with the MIM density read from the kit's parameter file. With VREF at 0.69 V each unit is 20.7 um on a side, 3.43 pF in all, in the sizing file of commit e562a82. The switch's resistance at ss, 0 °C and 1.62 V comes from the nfet table, and CD is sized so that the reset lasts 1.5 times twelve of the switch's time constants there. The ring's starving devices are counted in 1 um fingers for 2 uA a stage. The StrongARM, the gates and the switches are set values. The file predicts the period at 0, 27 and 50 °C from CR, VREF, the charging current and the delay, and its slope at 27 °C. The charging current follows RP(T), so the slope predicted in the sizing file of commit e562a82 is -0.583 %/K, against -0.333 %/K for 1/T alone.

`make check-slope` holds that prediction against the trim bench of the last sign-off run at tt_0c and tt_50c, which read the period at 0, 27 and 50 °C. The slope must agree within 25 %, with the same sign, and the period at 27 °C within 5 %.

The file also predicts the trip-point sigma of both comparators. hoatzin/sizing/mismatch.py reads each device's threshold sigma from the kit's own model files, the matching constant of models_global.spice and the delvto expression of the device's subcircuit, whose size factors the nfet's mismatch term carries and the pfet's does not. The kit draws one value for each subcircuit instance, so an instance written with m fingers gets one draw for all of them. The arming stage's sigma adds the thresholds of its two unequal pair devices, its mirror's, weighted by the ratio of the mirror's gm/ID to the pair's from the tables, and M5's, divided by the first stage's gain, which the clamp holds down. The StrongARM's is its input pair alone. Both are sigmas at the stages' own inputs, the preamplifier's outputs, and the file refers them to the ramp through the gain it predicts at each of nine corners.

The preamplifier's gain is its pair's gm over the loads' net conductance, the diode's gm less the cross-coupled device's at the same VSG, plus the output conductances, all from the tables at the corner's branch current. Its output time constant takes the loads' gate capacitance and the gates of the two stages behind it, and its lag is that time constant times the ramp's slope. The arming window W is the difference of the arming pair's gate voltages at the two currents that the sink sets, and the travel during the arming delay comes from the time that the stage's output node needs to leave the clamp's level while the preamplifier's output slews past W. The file gives the gain, the window at the ramp and the margin in sigmas at nine corners, the strobe period of the ring from its stages' gate capacitance and starving currents, and the strobes and quantisation of a reading at tt and 27 °C. The period that it predicts includes the lag. These are small-signal figures: near the decisions the outputs slew 1.3 to 2.1 times faster than the DC gain times the slope, since they are still catching up a lag of about 25 mV, so the file's strobes at tt and 27 °C, 37.7, are about three times the 13 that the trim bench counted in the CI run of commit caf1b40, and its period at 27 °C is 4.4 % short. `make window` predicts the strobes from the comparator bench's dynamic figures instead.

`make offset` runs that Monte Carlo. benches/offset.py runs each tt_mm sample of seeds 1 to 20, and a nominal run, as one ngspice run of the whole block with EN low, since the kit draws mismatch once per instance in the order that the deck expands them and a deck of one comparator would draw another die. A source on the block's own RAMP net holds the ramp at VREF plus vdiff, and sixteen halvings find three trips at 27 °C in that run: the preamplifier's balance from operating points, the arming stage's trip from operating points, and the StrongARM's trip from short runs in which the ring strobes by itself. It writes runs/offset.toml with the sizing files' hash, the trips of every sample, and the sigma of each stage's trip from the balance and of the window between them, against the sizing file's sigmas referred to the ramp through the predicted gain. It fails when a sigma is not within a factor of 2 of its prediction either way, and tests/test_offset.py holds the record to the same and fails once the sizing files no longer match the hash. With `--change PART.DEVICE=W/L` it runs a copy of the netlist with other sizes.

`make window` reads the comparator bench of the last sign-off run and prints, at each corner, the window left between the arming stage's firing and the StrongARM's deciding strobe, the offset difference referred to the ramp, the margin in sigmas, the strobes that a nominal reading runs with the deciding one, the quantisation, and the seconds of a reading at the fixed and per-strobe costs of the plan in runs/budget.toml. It holds the strobes against those that the trim bench of the same run counted at each corner, within a factor of 1.5 either way. It fails when the least margin is under the sizing file's four sigmas, when the coarsest step passes 0.036 % of the period, when the bench's margin is more than 1 % off the window over the sigma, or when the strobes disagree, and it fails on a missing or garbled log.

### 3.4 Readout

hoatzin/readout.py turns a period P and the period P27 read at 27 °C on the same die into a temperature. It solves P/P27 = (300.15/T) RP(T)/RP(27 °C) for T by bisection over -10 to 60 °C, with RP(T) from the card's tc1 and tc2, and refuses a ratio that no temperature in that range gives. V(S) is not proportional to T, and VGS(MNR) moves with the current, so the solved T is then corrected by a fixed polynomial of first and second order about 27 °C. The same correction serves every die and corner.

`make readout` fits the correction to the trim bench of the last sign-off run at tt_0c and tt_50c, so that both read their temperature exactly, and writes sizing/readout.toml with the card's coefficients that the generator read from the kit. The tt rows of trim_error are therefore fitted, and the ss and ff rows are the test. The committed file was fitted to a `signoff sim` run of the trim bench in the work tree of commit e562a82.

### 3.5 Layout of the central cell

`make layout` draws tsense_core with klayout.db from its sizing file and writes build/gds/tsense_core.gds with a floorplan report beside it. hoatzin/layout/tsense_core.py only names the groups, their order and the nets, and the modules in the table below do the rest.

| Module | Work |
|---|---|
| placement.py | common-centroid arrays and interdigitated finger rows from a pattern, refusing a pattern whose devices do not share one centroid |
| floorplan.py | bands of device groups, the deep n-well island with its p-tap ring, n-tap ring and guard ring, tap rails, wells, and the MIM capacitors over the bands |
| router.py | grid router on li1, met1 and met2 |
| connectivity.py | net extraction of the drawn metal |
| rulecheck.py | count of the deep n-well islands and of the closed p-tap rings around them |

The ratio pair is a 5 by 5 common-centroid array, one band a row, with MN1 in the centre, eight MN2 units round it and sixteen dummies. RP, MSN and MKA share the band above it inside the island, and the sixteen links of MK follow in four bands of four. The column beside the island holds the other groups, packed first fit in the floorplan's order into bands 3 um apart, at the column width of least area. The mirrors, the cascodes and the OTA's pairs are interdigitated rows with end dummies. CB lies over the island and CREF over the column. A met4 tab and a via stack bring each top plate down to a met2 pad, and a via2 does the same for each bottom plate.

The router lays a grid of 0.5 um pitch over the cell and draws 0.2 um wires with 0.33 um pads at vias and ends, so that routes of two nets on distinct nodes keep li1's spacing. A node near a pin reaches it by a bridge as wide as a pad, or by a via1 set into the pin and a met2 bridge, and a wire may leave that node only where it makes no notch with the pin or the bridge. The search is A* with a cost for each step, twice that against a layer's direction (met1 runs in x, met2 in y), four times on li1, and four for a via. A step near a net of a class kept apart from the route's own costs more. The floorplan keeps the quiet nets A, B, S and VREF apart from the supply side and off the pfets' wells, and the mirror's nets G, PA, PB and PR apart from the quiet nets and the ground side. A net that cannot be joined moves to the front of the order. After four tries the router stops with an error naming the net, and nothing is drawn until every net is routed. VDD and VSS are routed like the other nets, so met3 and met4 carry only the MIM plates, their tabs and their landings.

After routing, the floorplan draws a VDD well under the supply side's wiring, clear of the island, the nfets, the resistors and the quiet nets, which takes that wiring's capacitance off the substrate. Where that well meets a pfet's well on a short span or at a corner, it would leave a neck under the well's minimum width or a gap under its spacing, so the floorplan cuts the shield back there and checks again, and stops with an error if cutting cannot clear it. A bridge into a pin is refused when it would leave a notch against the pin's own metal, such as a pad past a rail's end beside the stripe that drops onto that rail. It then extracts the drawn metal and stops with an error when two nets touch or a net is open.

`python -m hoatzin.layout.rulecheck GDS CELL` prints deep_nwell, the number of deep n-well polygons, and guard_ring, the number of them inside a closed ring of p-tap, which a cut of any width opens. An unreadable file, a missing cell or an empty one stops it with an error and no figure, and `--require` makes it fail when either count is zero. signoff/tsense.toml runs it as the rings bench, whose two rows signoff cannot measure (signoff/pending).

Three faults in tests/faults guard the island. ring_spacing cuts a 0.1 um slot in the guard ring's tap and must fail drc. ring_deleted leaves the guard ring out and dnwell_deleted the deep n-well, and each must fail the ring check run with `--require`. strong_kick brings back the start-up of commit 598749b, one 0.42/2 kick device without MKA, and must fail the startup_swing row.

## 4 Benches of the whole sensor

The benches of `tsense` run on its schematic until the block is laid out. They are listed in the table below.

| Bench | Run | Figures |
|---|---|---|
| trim | EN rises from the operating point, one period at 27 °C, then one at the corner's temperature in the same session | error_c, raw_error_c, period_us, period_27c_us |
| line | one period at 27 °C and 1.8 V, then one at each of 1.62, 1.8 and 1.98 V at the corner's temperature | sensitivity_c_per_v, error_1p62_c, error_1p8_c, error_1p98_c |
| supply | mean VDD current from EN release to the third opening of the switch, two whole periods, at 27 °C | idd_ua |
| residue | the same start at 1.62 and 1.98 V, the ramp's voltage as the first reset ends | residue_low_mv, residue_high_mv |
| powerup | every bistable forced until 12 us, VDD ramped from 0 V in 10 us with EN on VDD, or EN raised with VDD up; the second and third periods against a steady one | period_error_pct, forced_sr, forced_sa, forced_tff |
| comparator | the preamplifier and arming stage by a DC sweep and an AC run at VREF, the same on a copy of the ramp charging CR at the corner's slope, once with the StrongARM held in reset and once strobed by its own ring to its first decision, and the ring run alone | slope_mv_per_us, preamp_gain, preamp_tau_us, lag_mv, arm_offset_mv, arm_delay_us, travel_mv, lead_mv, window_left_mv, strongarm_trip_mv, sigma_ramp_mv, window_margin_sigma, arm_decided, strobe_mhz |

The trim, line and supply benches are scripts that write their own deck. ngspice drops the tc1 and tc2 that the kit's xhigh_po body carries on its card, so each deck includes, ahead of the kit, a copy of the kit's body subcircuit that `python -m hoatzin.models.xhigh_po` writes from the kit's own file at run time. The copy carries the card's law about 25 °C as a factor on r and as coefficients about 27 °C on the body's instance line, since ngspice refers an instance's coefficients to the circuit's tnom. The heads keep their own card, whose law ngspice does apply. ngspice keeps the first of two subcircuits of one name, but its parameter table keeps the last, so a second body with local parameters breaks every instance. The copy's body therefore has its own name, and only the 0p35 wrapper, whose parameters equal the kit's, is defined twice. Each run also reads a 50 um test resistor at 27 °C and at the run's temperature, or at 50 °C when that is within 10 K of 27 °C, and gives no figure unless the ratio follows the card within 0.5 %. `make models` writes the same copy to build/models/xhigh_po_tc.spice.

Each reading stops just after the reset switch opens, before the next strobe window. A mismatch sample makes the three benches exit with an error, because Monte Carlo of the readings is not built. The error row fails under mismatch at tt, 0 °C as built (signoff/pending).

A period runs from one opening of the reset switch to the next. At tt and 27 °C the reading from EN release came to 47.8688 us and the one from the first reset to the second to 47.8903 us, 21 ns apart, under two strobe periods, in the readings record of commit 226509b. The benches therefore read one ramp from EN release.

Every reading also prints the strobes it ran, the CLKB falls from ARM's rise to the latch's set edge with the deciding one, counted on the simulated points, as strobes_27c and strobes_run in the trim bench, strobes_1p62, strobes_1p8 and strobes_1p98 in the line bench, and likewise in the supply and powerup benches. The ring slows by about 15 % along a window, so a count from the first strobe periods would read a few strobes high.

Each deck sets method=gear, trtol=1 and chgtol=3e-16. With ngspice's default charge tolerance a step of a few ns can set the SR latch or damp the ring, since their nodes hold a few fC (doc/design_review.rst, Section 7). `make readings` times one reading at tt and 27 °C as the benches take it, from the operating point with EN low to the first opening of the switch. The seconds below are wall time on one thread, three readings at once on an eight-core machine beside other simulations, from the run recorded in runs/readings.toml on the schematic of commit caf1b40.

| Reading | Seconds | Time points | Strobes |
|---|---|---|---|
| quiet supply | 22.2 | 3,751 | 13 |
| 100 mV, 10 MHz, 1 ns-edge square wave on VDD over the whole run | 67.4 | 24,228 | 11 |
| mismatch on, seed 7 | 20.6 | 3,709 | 13 |

Against the square wave, the arming stage fired 21.2 ns and the deciding strobe came 45.3 ns earlier than in the quiet reading, four strobes, and the period read 45.0 ns, 0.090 %, shorter, about 0.16 °C at tt. That is one phase of the wave, not the aimed edges of the noise bench. The mismatch sample of seed 7 ran 13 strobes and was decided by the StrongARM. The run of commit bf7cad1, before the preamplifier, took 174.8 s for a quiet reading of 52 strobes on another machine.

CI runs trim and line at the six corners, supply at 27 °C once a process, the residue at ss, 0 °C and at ff, 50 °C, and one forced start of the powerup bench at each corner, the latch powering up set with the StrongARM holding "above". `make powerup` runs all eight starts at the six corners.

## 5 Set-up and use

Two commands do all the set-up on a fresh machine. The first builds the sensor and runs the sign-off, the second passes the tests.

    make signoff
    make test

Both create the virtual environment `.venv` from `$PYTHON_EXE` (or `python3`) and install klayout, numpy and pytest from PyPI, the three libraries the code imports. CI runs `.ci/run`, which calls `make tables-check` and `make test`, runs `signoff run signoff/tsense.toml`, `make check-slope` and `make window`, and prints signoff/pending. Nothing in CI fails on elapsed time. The budget of the architecture's Section 10.4 is a test instead: tests/test_budget.py sums the seconds recorded in runs/budget.toml over the runs that signoff/tsense.toml asks for, on two cores, and holds the sum under 50 minutes. By the records of the CI runs of commits e562a82, 226509b, 4f4440f and caf1b40 it comes to 6,633 s, of which the refused Monte Carlo samples of the trim row make 4,160 s, so the test is a listed miss (project:ci_budget in signoff/pending). runs/budget.toml also holds the plan of Section 10.4 of the architecture, the readings, runs and form of every row, with full readings at 10 s plus 3.2 s a strobe at the 13 strobes of runs/readings.toml, short forms at an estimated 58 s, and the noise row at 3.04 times a quiet reading from the same record. `make budget` prints both sums, and the plan comes to 13,033 s on two cores, also a listed miss. The whole `.ci/run` of commit caf1b40 took 1,421 s of wall time on this eight-core machine, and no two-core run was made.

The targets are listed in the table below.

| Target | Result |
|---|---|
| `make tables` | the lookup tables in tests/cases/lut |
| `make tables-check` | the tables swept again into build/lut and held to the committed ones |
| `make sizing` | sizing/tsense_core.toml and sizing/tsense.toml from the tables |
| `make check-sizing` | the core's predictions against ngspice |
| `make check-slope` | the predicted period and its slope against the last sign-off run |
| `make readout` | sizing/readout.toml fitted to the last sign-off run's trim bench at tt |
| `make models` | build/models/xhigh_po_tc.spice, the xhigh_po copy with the card's temperature law |
| `make netlist` | build/netlist/tsense_core.spice and build/netlist/tsense.spice from the sizing files |
| `make layout` | build/gds/tsense_core.gds and its floorplan report, placed and routed by the modules of Section 3.5 |
| `make signoff` | netlist, layout and `signoff run signoff/tsense.toml` |
| `make crossings` | the central cell's benches at the crossing corners, outside CI |
| `make powerup` | all eight forced starts of the powerup bench at the six corners, outside CI |
| `make readings` | seconds of one reading at tt and 27 °C into runs/readings.toml |
| `make offset` | the Monte Carlo of both comparators' trip points into runs/offset.toml |
| `make window` | window margin, strobes, quantisation and seconds of a reading at each corner of the last sign-off run |
| `make budget` | the two-core CI budget from runs/budget.toml and signoff/tsense.toml |
| `make test` | pytest over tests/ |

## 6 Tools the project needs

The machine must provide ngspice, Magic, netgen, KLayout, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` runs DRC, LVS, extraction, the benches at every corner and the project's faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is listed in signoff/pending.

## 7 Repository

The repository is laid out as shown below.

| Path | Content |
|---|---|
| sizing/tsense_core.toml | device sizes and predictions of the central cell, written by the sizing tool, read by the netlist writer and the layout |
| sizing/tsense.toml | device sizes and predictions of the ramp, comparators, strobe and logic, written by the sizing tool |
| sizing/readout.toml | the readout's fixed correction and the card's coefficients, written by `make readout` |
| runs/readings.toml | seconds per reading at tt and 27 °C, written by `make readings` |
| runs/budget.toml | seconds of a reading for each bench and of each serial CI step, with the run that measured them, and the plan of every row's readings |
| runs/offset.toml | the comparators' trip points over 20 seeds, written by `make offset`; runs/attempts holds the attempts' records |
| hoatzin/lut | sweeps, resistor table and table reader |
| hoatzin/sizing | sizing core, pair solve, sizing of tsense_core and tsense, checks against ngspice and the trim bench |
| hoatzin/models | generator of the xhigh_po copy with the card's temperature law |
| hoatzin/readout.py | readout of a period pair and the generator of its correction |
| hoatzin/budget.py | two-core CI budget |
| hoatzin/netlist | schematic writers of tsense_core and tsense |
| hoatzin/layout | device generators, placement, floorplan, router, net extraction, the deep n-well and guard ring check, and the floorplan of tsense_core |
| benches | psrr, startup_slow, residue and comparator decks, startup, loop, coupling, rings, powerup, trim, line and supply scripts with their shared reading helper, the readings timer |
| signoff | configuration, locked limits, pending list |
| tests | pytest, tests/cases (own inputs and the lookup tables), tests/faults (planted bugs) |
| doc | design review |
