..
   ---------------------------------------------------------------------------
   design_review.rst   Findings on the tsense architecture and their cover
   ---------------------------------------------------------------------------

==========================
Design review of tsense
==========================

1 Findings of the first review
==============================

The architecture was read against the requirements before design work
began. Each finding below names its failing case, its severity, the fix and
the test or run that covers it, or the issue still to cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 8:1 pair shares one p-well, so the core runs at 69 nA with RP of
       780 kohm and VREF falls 0.32 mV/K.
     - high
     - The sizing tool solves the pair from the tables (V(S) = 65.9 mV at
       100 nA, tt, 27 °C) and sets RP as six segments of 14.92 um, 659
       kohm. RR is 25 such segments, which puts the predicted VREF slope
       between 0.013 and 0.017 mV/K at tt, ss and ff.
     - `make check-sizing` and tests/test_sizing_check.py hold the
       predicted branch current against the whole core's operating point
       at seven corners within 5 % (largest miss 0.34 % at commit
       b9c142b); trim_error row with issue 4.
   * - 2
     - A Miller capacitor from G to B carries VDD into the core, and PSRR at
       S falls below zero dB.
     - high
     - No capacitor joins a VDD-referred net to A, B or S. CB sits from B to
       VSS and G is loaded by the diode MD.
     - psrr_10k, loop_phase_margin and loop_gain_margin rows at six corners;
       the coupling bench sums the extracted capacitance from VDD-referred
       nets into A, B and S, and the own row coupling_b holds B to 6 fF.
   * - 3
     - The 4:1 fault given as a sizing input is sized away.
     - high
     - The fault edits MN2's units in the committed sizing file.
     - Not built; the fault needs the trim bench (issue 4) and stands in
       signoff/pending.
   * - 4
     - Pair units of 5/2 give 2.6 mV of threshold sigma and break the Monte
       Carlo row.
     - high
     - Units of 14/5 (70 um2) close the pair's share. The charging copy's
       mismatch still fails the row at tt, 0 °C.
     - Not built; Monte Carlo stands in signoff/pending.
   * - 5
     - A 10/0.5 reset switch holds 42 fC/V and breaks the line row.
     - high
     - The tool keeps the switch at 0.84/0.42 with a 0.42/0.42 dummy on the
       inverted pulse. MSA and MSB steer the charging current to ground
       during the reset, so no current flows through the switch and the
       reset leaves no I R step on CR.
     - reset_residue_low and reset_residue_high rows on the schematic;
       line_sensitivity row with the line bench, which is not built.
   * - 6
     - CI cannot finish within 60 minutes with five ramps a reading.
     - high
     - One period from the operating point, all temperatures in one ngspice
       session, one ramp from EN release a reading. Finding 13 of the
       second review replaces the budget.
     - runs/budget.toml records the seconds of a reading for each bench,
       and tests/test_budget.py sums them over the runs that
       signoff/tsense.toml asks for, on two cores. The sum is over 50
       minutes, a listed miss in signoff/pending. .ci/run no longer fails
       on elapsed time.
   * - 7
     - PSRR read at S flatters the period, since the core attenuates the
       ripple on the RP branch.
     - medium
     - The psrr bench reads S and the mirror copy through RR and reports the
       lower.
     - psrr_10k row; tests/test_psrr.py holds the ratio of the two readings
       against 1 + ln 8 within 35 % at tt and 27 °C.
   * - 8
     - With the Miller capacitor gone, injecting into A alone may not wake
       the loop.
     - medium
     - The kick device MK sinks current from G.
     - startup_time and startup_slow rows at six corners.
   * - 9
     - The strobe quantisation can move the line figure by one step, 0.18 °C/V
       at a 10 ns strobe.
     - low
     - Carried in the line budget.
     - The strobe is built; the strobe_frequency stretch row prints its
       frequency. The line bench is not built.
   * - 10
     - The area table is an estimate, not a floorplan.
     - low
     - `make layout` writes a floorplan report with the measured bounding
       box of tsense_core beside the GDS.
     - The whole block's floorplan stands in signoff/pending with the area
       row.

The model card with 5.71 kohm per um belongs to another library. The
resistance is taken from the combined library that signoff loads.

2 Cases of the second review
============================

The cases below came from a second reading of the architecture. Each was
run on the smallest circuit that shows it, or is listed where its part is not
built.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34

   * - #
     - Case
     - State
     - Handling
   * - 1
     - The simulator drops the xhigh_po temperature coefficient, so a real
       die would misread by about 20 °C at 50 °C.
     - fixed
     - The trim, line and supply benches include a copy of the kit's
       xhigh_po that carries the card's tc1 and tc2, generated from the
       kit's own file, and each run checks a test resistor against the
       card. The sizing tool takes RP(T) from the same law, and the readout
       solves P/P27 = (300.15/T) RP(T)/RP(27 °C). tests/test_readout.py
       reads a die's 50 °C period pair without the RP term at +19.0 °C
       off. The trim_error row covers it at six corners (Section 8).
   * - 2
     - The OTA tail mirrored from G cancels the diode at G, leaving two
       integrators in the loop.
     - fixed
     - With the tail gate joined to G through one 15 um segment, the loop
       bench gave 4.4° of phase margin at tt and 27 °C. The tail gate GF now
       reaches G through RF, a chain of xhigh_po segments, and is held to
       VDD by CF, a pfet capacitor of 400 um2. The loop rows cover it.
   * - 3
     - The noise bench tries one phase of the square wave and can miss the
       worst shift.
     - not built
     - The noise bench must sweep the wave in 10 ns steps over its period
       and report the largest shift. The rule stands in the noise_shift row
       of signoff/pending.
   * - 4
     - The start-up bench passes a core that stays at zero current, and a
       fast ramp can start a core through coupling alone.
     - fixed
     - The benches measure against the running operating point and leave a
       failed measure when it is never reached. The startup bench ramps VDD
       in 10 us, and the startup_slow bench in 10 ms under its own row.
       tests/test_startup.py removes the kick, and neither ramp then starts
       the core.
   * - 5
     - With EN tied high, the SR latch can power up set and stop OUT.
     - fixed
     - A delay started by the latch's own output clears it, whatever set
       it. The powerup_periods row powers the block up with the latch set
       and the StrongARM holding "above". tests/test_powerup_faults.py
       removes the clearing path in a copy, and the block then never opens
       the reset switch again.
   * - 6
     - The VREF decoupling capacitor bypasses RR, so the voltage across RR
       understates the mirror's ripple.
     - fixed
     - The psrr bench holds VREF at AC ground through a 1 F capacitor and
       reads the AC current into it. The RR current at DC is the voltage
       across RR over its resistance, which a second AC run reads at 1 Hz
       with the hold removed.

3 Findings while building the central cell
==========================================

The faults below were found by simulation of the schematic or of the
extracted netlist of the sizing then current, in ngspice runs of the
project's benches that were not kept, and are fixed.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Case
     - Fix
   * - The cascode bias was taken from A, so the core had a second stable
       state with the cascodes starved and G low, in which the start-up
       sense read the core as running.
     - The cascode bias current comes from a copy of G (MPX, MNX, MNB).
   * - The start-up sense device had its gate on A and 70 um2 of gate, which
       coupled the supply into A and left psrr_10k at 33.7 dB at ff and 0 °C.
     - The sense device MSN mirrors the bias node N instead of A.
   * - The input pair's well sat on VDD. In weak inversion its gate-to-body
       capacitance coupled the supply into A and B, and the psrr figure
       swung between 32 and 71 dB as the pair's width changed, which points
       to this path partly cancelling the tail's.
     - The pair's well sits on T. The figure then rose steadily with the
       loop's bandwidth.
   * - At 1.62 V and ss, 0 °C the tail had 0.19 V across it, and its current
       followed VDD. An ideal tail raised the RR reading from 40.6 to 62 dB
       there.
     - The tail is 16 um long, and CB was cut to 12 by 12 um, which raised
       the loop's crossover above 350 kHz.
   * - With 50 us steps the slow start-up run diverged on the extracted
       netlist at ss and 0 °C.
     - The slow ramp runs in its own bench with 10 us steps.
   * - The operating point's direct Newton try fails at every corner, and
       in two signoff runs of the psrr bench at tt and 50 °C (one in the
       work tree, one in the CI run of commit 51c4590) it overflowed an
       xhigh_po body first. ngspice printed an error, so the run gave no
       value, though gmin stepping then converged. About twenty reruns of
       the same deck did not repeat it.
     - The psrr, startup and startup_slow decks set option noopiter and
       start at gmin stepping. `signoff sim` of the three benches gave the
       same psrr figures to the last digit. The loop deck met the same
       overflow at ss and 0 °C in the CI run of commit e2b7c6d and now
       starts there too.

4 Crossings of the central cell
===============================

The psrr, loop, startup and startup_slow benches ran once outside CI
(`make crossings` at commit b9c142b) on the extracted netlist of
tsense_core as the tool sized it, at ss with 0 °C and 1.62 V, at ff with
50 °C and 1.62 V, at tt with 27 °C and 1.98 V, and with resistors and
capacitors at their high and low corners against ss at 0 °C and ff at 50 °C.
Each figure met its row, as the table below gives. The corners are in
signoff/crossings.toml, which `make crossings` runs.

.. list-table::
   :header-rows: 1
   :widths: 20 16 24

   * - Figure
     - Range
     - Worst case
   * - psrr_db
     - 42.7 to 51.4 dB
     - ss, 0 °C, high resistors and capacitors
   * - phase_margin_deg
     - 68.2 to 70.3°
     - ff, 50 °C, low resistors and capacitors
   * - gain_margin_db
     - 18.2 to 21.2 dB
     - ff, 50 °C, low resistors and capacitors
   * - settle_us
     - 51.0 to 91.1 us
     - ss, 0 °C, 1.62 V
   * - startup_slow settle_ms
     - 5.71 to 7.42 ms
     - ss, 0 °C, 1.62 V

5 The central cell sized by the tool
====================================

From commit b9c142b the sizing tool writes sizing/tsense_core.toml from the
lookup tables. It kept most hand sizes and changed the devices in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 30

   * - Device
     - Hand size
     - Tool's size
     - Reason
   * - RP
     - 6 x 15 um
     - 6 x 14.92 um
     - pair solve for 100 nA at tt, 27 °C
   * - RR
     - 24 x 15.4 um, tap 2
     - 25 x 14.92 um, tap 1
     - whole segments of RP's length for the flattest VREF; VARM one
       segment (11 mV, 1.5 %) below VREF, which halves the strobe window
       against the architecture's 3 %
   * - M0
     - 12 x 2/16, 608 nA
     - 10 x 2/16, 498 nA
     - the 0.5 uA tail of the architecture's Section 3, at the gate
       voltage of G
   * - M1, M2
     - 1 x 20/0.5
     - 2 x 14/0.5
     - highest gm/ID within 48 fF of gate, on a tabled finger

The tool's sizes lowered the worst psrr_10k at the binding corners from 48.7
to 45.5 dB and raised the worst phase margin from 67.6 to 68.6°, in the CI
run of commit b9c142b against the first layout's run at commit b97ba3a.

Two findings came from the tables. The kit's pfet models carry 6.7 times
the current per um on a 1 um finger as on a 14 um finger at the same gate
voltage, so the tables are kept per finger width and the tool draws only
tabled fingers. The pair's inversion coefficient at ff and 50 °C comes out
at 0.138 (`make sizing` at commit b9c142b) against the specification's
0.1, an EKV estimate from gm/ID against its weak-inversion plateau.
Wider units need an nfet table of that finger and a larger ratio array, so
the figure stands in signoff/pending.

6 Review of the changed sections
================================

The second review of the architecture, after the central cell, raised the
findings below on the parts that the whole sensor adds. The table names the
rows that now cover them on the schematic of tsense.

.. list-table::
   :header-rows: 1
   :widths: 22 30 28

   * - Finding
     - Fix in the design
     - Covered by
   * - The reset is too short for the small switch: 2 kohm on 3 pF, and a
       30 ns reset leaves 5 to 10 mV on CR that follows VDD.
     - The reset lasts as long as CD takes to charge from a PTAT copy to the
       detector's threshold, which does not follow VDD. The tool sizes CD
       for 1.5 times twelve switch time constants at ss, 0 °C and 1.62 V,
       150 ns against the 99.5 ns that twelve time constants take, in
       the sizing file of commit 038a16e. During
       the reset the charging current goes to ground through MSB.
     - reset_residue_low and reset_residue_high rows at ss, 0 °C and ff,
       50 °C; line_sensitivity row, whose bench is not built.
   * - The block can lock into a fast self-reset loop when the ring stops
       with the StrongARM holding "above".
     - The ring's stopped state holds its clock low, which resets the
       StrongARM. The SR latch clears from a delay on its own output, and
       CD empties only once QB is high.
     - powerup_periods row at six corners, one forced start in CI and
       eight in `make powerup`. tests/test_powerup_faults.py takes the
       clock from the fourth stage in a copy. S then stays high, QB low and
       DR high, so the latch can never set again.
   * - The readout leaves two first-order errors, the pair's +5 mV
       intercept and the shift of VGS(MNR) with a current that follows
       RP(T).
     - The tool sizes RR/RP with RP(T) from the card's law, 21 segments of
       RP's length (3.5 times RP) in the sizing file of commit e562a82. The readout adds a correction of first
       and second order, fitted once to the trim bench at tt_0c and tt_50c
       and committed in sizing/readout.toml with its generator.
     - trim_error row at six corners, the tt rows fitted and the ss and ff
       rows the test; `make check-sizing` holds VREF's slope with the
       coefficient; `make check-slope`; the ratio_4to1 fault. Section 8
       gives the runs.
   * - The budget was set against the wrong time.
     - The seconds of a reading are measured and kept in runs/budget.toml
       with the run that made them.
     - tests/test_budget.py sums them over two cores against 50 minutes.
       The sum is over, a listed miss in signoff/pending.
   * - Case 5 of Section 2, the latch powering up set with EN tied high.
     - As for the lock-up above.
     - powerup_periods row; the CI start powers up with the latch set.

7 Findings while building the sensor
====================================

The cases below came up in ngspice runs of the schematic that were not kept,
before the parts took their present form.

.. list-table::
   :header-rows: 1
   :widths: 34 36

   * - Case
     - Fix
   * - With ngspice's default charge tolerance of 1e-14 C, transients with
       steps of 2 to 200 ns set the SR latch with S low, or damped the ring
       so that it never started. The period came out up to 1.5 us short.
       Tighter tolerances and steps of at most 0.25 ns each moved the fault
       but did not remove it.
     - Every deck of the whole sensor sets method=gear, trtol=1 and
       chgtol=3e-16. Runs with chgtol of 1e-16 and 3e-16 set the latch
       within 7 ns of each other. One ramp then takes about 29,000 time
       points, against 2,400 with the default and 20 ns steps.
   * - Both StrongARM outputs rise together before one falls back, and a
       buffer on the "above" output alone passed that to the latch as a
       short set.
     - S is the NOR of the inverted "above" output and the "below" output,
       so it rises only once "below" has fallen.
   * - A ring starved on its pull-downs alone swung only between 0.75 and
       1.8 V, and its clock buffer never switched.
     - Every stage is starved on both sides, from the bias pair NB and PB.
   * - With a 50 nA charging current still flowing through the switch, the
       reset left I times R on CR, about 0.1 mV at tt.
     - MSA and MSB steer the current to ground during the reset.
   * - The arming comparator with 50 nA in its first stage took 0.62 us at
       10 mV/us of ramp.
     - The first stage carries 100 nA, and its loads are 0.5/1 nfets, 0.27
       us at tt in the comparator bench.
   * - With CD emptied by QN, DR fell as soon as Q did, before QB had
       risen to hold the latch. At 1.62 V and ss, 0 °C the latch hung at
       Q = 0.8 V with RESET high after its first decision, so the residue
       bench found no second opening.
     - MDS takes its gate from QB, so the delay restarts only once the
       latch has cleared.
   * - After a 10 us VDD ramp the core does not settle. In a start at
       tt and 27 °C whose first reset came 3 us after the ramp, the second
       period read 12.5 % long. At ff and 0 °C the schematic of
       tsense_core alone swings at about 660 kHz, S between 48 and 81 mV
       around its 60.1 mV operating point, with gear and a charge
       tolerance of 3e-16 C and with trap at 20 ns steps alike. The
       startup bench's 1 us step and the loop bench's small signals do
       not see it.
     - The kick is weak since the start-up change of Section 12, which
       covers the cycle with the startup_swing and startup_kick rows. The
       powerup_periods row stands in signoff/pending.

8 The readout with the resistor's coefficient
=============================================

The figures below come from the CI run of commit e562a82 on a clean
clone, on the schematic. The readout's correction was fitted to the tt rows
of a `signoff sim` run of the trim bench in the work tree of that commit,
which gave the same periods, so those two rows read zero by construction.
The ss and ff rows are the test. The raw error is the reading before the
fixed correction.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 14

   * - Corner
     - Period (us)
     - P27 (us)
     - Raw error (°C)
     - Error (°C)
   * - tt, 0 °C
     - 56.022
     - 47.889
     - +0.631
     - 0.000
   * - tt, 50 °C
     - 42.144
     - 47.889
     - -0.544
     - 0.000
   * - ss, 0 °C
     - 57.070
     - 48.794
     - +0.659
     - +0.029
   * - ss, 50 °C
     - 42.955
     - 48.794
     - -0.608
     - -0.065
   * - ff, 0 °C
     - 54.977
     - 46.975
     - +0.558
     - -0.074
   * - ff, 50 °C
     - 41.342
     - 46.975
     - -0.555
     - -0.011

At tt the period falls by 0.580 %/K about 27 °C, against the 0.583 %/K
that the tool predicts with the coefficient. The period at 27 °C is 47.889
us, 2.5 % above the predicted 46.738 us. In the same run the line bench
read -0.135 to -0.485 °C/V against ±1 °C/V, and the supply bench 1.809 to
1.962 uA at 27 °C against 5 uA.

With MN2 cut from eight units to four in a copy of the sizing file
(tests/faults/ratio_4to1.patch), the ratio_4to1 fault entry read -2.42 to
+2.28 °C, outside the ±2 °C row at all six corners, a thin margin as the
plan expected. In a `signoff sim` of the trim bench at tt on a patched copy
of the work tree of e562a82, it read 73.887 us at 0 °C and 54.180 us at
50 °C against 62.271 us at 27 °C, errors of -2.373 °C and +2.093 °C.

The same block simulated without the coefficient, from the trim decks of
the `signoff sim` run at tt with the copy's include line removed, read
52.785 us at 0 °C and 44.709 us at 50 °C against 48.118 us. The readout
gives +10.90 °C and -9.88 °C there, so a bench that lost the copy would
fail the row by far. Each bench run therefore checks its test resistor.

The findings below came up while the readout was built.

.. list-table::
   :header-rows: 1
   :widths: 34 36

   * - Case
     - Handling
   * - A copy of the kit's body subcircuit placed ahead of the kit stopped
       every instance with "Mismatch: 17 formal but 3 actual params", even
       as an exact copy. ngspice keeps the first subcircuit of a name, but
       its parameter table keeps the last, and the body's local .param
       lines become formal parameters.
     - The copy's body is named hoatzin_xhigh_po_tc, and only the 0p35
       wrapper, whose parameter list equals the kit's, is defined twice.
   * - The plan puts the card's coefficients on the body and head instance
       lines. ngspice already applies the head card's law: in an
       operating-point run outside the benches, at tt, a 0.5 um resistor of
       the kit alone carried 0.0175 % less current at 0 °C than at 25 °C, the share that the head card's coefficients on about
       220 ohm give.
     - The heads keep their own card. Moving the law onto their instance
       lines would refer it to 27 °C instead of the card's 25 °C.
   * - A mismatch sample of the trim row costs two strobe windows, and the
       trim_error_mc row asks for 80 of them.
     - The benches exit with an error on a mismatch sample. The row stands
       in signoff/pending until Monte Carlo of the readings is built.
   * - The first `signoff sim` of the line bench, in the work tree before
       the change below, read -6.52 °C/V at ff, 50 °C, and the runs at the
       other corners did not end within 30 minutes. At 1.62 V
       the StrongARM's 2/0.5 input pair, with its gates at VREF, had so
       little overdrive that it did not resolve 20 mV within one strobe,
       and unequal loads on its outputs, an inverter on one and a NOR
       input on the other, gave it an offset of 5.6 mV at 1.8 V and 10.8 mV
       at 1.98 V at tt, 27 °C, in ngspice runs of the StrongARM alone
       with an ideal clock, outside the benches.
     - The input pair is 4/0.15, and each output drives one inverter, S
       being the NOR of the inverted "above" and the twice inverted
       "below". With the same clock the offset then lay within one strobe
       step, -0.07 to +0.20 mV, at 1.62 and 1.98 V at every binding corner.
       In the CI run of e562a82 the residue runs, which had passed 25
       minutes at 1.62 V, ended in under 4 minutes and met their rows.
   * - A reading that runs to a fixed end time simulates part of the next
       strobe window at 50 °C.
     - Each reading stops just after the reset switch opens, by an ngspice
       breakpoint on the reset, the ramp and the time.

9 The central cell on the project's router
==========================================

The central cell was drawn again on the placement, floorplan and router
modules. The table below sets the figures of the CI run of commit 226509b
on the extracted netlist of that layout beside those of the CI run of
commit e562a82 on the channel-routed layout before it. Each is the worst of
the six binding corners.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18

   * - Figure
     - Channel-routed layout
     - Routed layout
   * - psrr_10k
     - 46.4 dB
     - 49.6 dB
   * - loop phase margin
     - 68.7°
     - 70.5°
   * - loop gain margin
     - 19.2 dB
     - 19.6 dB
   * - start-up, 10 us ramp
     - 66.6 us
     - 63.8 us
   * - start-up, 10 ms ramp
     - 6.68 ms
     - 6.73 ms
   * - coupling into B
     - 1.74 fF
     - 1.47 fF
   * - bounding box
     - 13,466 um2
     - 11,731 um2

At the crossings of Section 4, `signoff sim` of the four benches on the
routed layout, in the work tree before commit 226509b, met every row, as
the table below gives beside the first layout's figures at commit b9c142b.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 24

   * - Figure
     - First layout
     - Routed layout
     - Worst case on the routed layout
   * - psrr_db
     - 42.7 dB
     - 45.8 dB
     - ss, 0 °C, high resistors and capacitors
   * - phase_margin_deg
     - 68.2°
     - 70.2°
     - ff, 50 °C, low resistors and capacitors
   * - gain_margin_db
     - 18.2 dB
     - 18.6 dB
     - ff, 50 °C, low resistors and capacitors
   * - settle_us
     - 91.1 us
     - 90.6 us
     - ss, 0 °C, 1.62 V
   * - startup_slow settle_ms
     - 7.42 ms
     - 7.42 ms
     - ss, 0 °C, 1.62 V

The findings below came up while the cell was drawn again.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Case
     - Fix
   * - On a 0.5 um grid a gate pad of 0.26 by 0.37 um between two pads of
       other nets 0.35 um away has no node of its own, so the first routed
       core stopped with "no free grid node" on a gate pad of M1.
     - A node also reaches a met1 pin through a via1 set into the pin and a
       bent met2 bridge, and the nodes beside a bridge are kept from other
       nets.
   * - The first DRC run of the routed cell found five notches under 0.14 um
       between a route and its own pin or bridge, where the route left the
       access node beside them.
     - A wire may leave an access node only where it adds no spacing fault
       to the pin and the bridge, and a path may not end at an access whose
       bridge passes its own net's wiring.
   * - With RP in the island's top band, its psdm came 0.27 um from the
       inner p-tap ring's psdm, under the 0.38 um psdm spacing.
     - The island ends 0.6 um above its highest device.
   * - The project's net extraction first joined every MIM's top plate to
       its bottom plate, since the via3 array of a top plate lands on the
       capm over the met3 plate.
     - A via3 over capm joins met4 only.
   * - With the quiet nets alone kept apart, `signoff sim` in the work tree
       read psrr_10k at 42.8 dB at ss and 0 °C and the S reading at 48.4 dB.
       A `signoff sim` of the channel-routed layout of commit 8ef17a4 read
       57.9 dB at S there. PB ran beside ground-side wiring, with 1.4 fF to
       VSS, 0.6 fF to O3 and 0.6 fF to T, while PA coupled to the supply
       side. In ngspice runs of copies of the extracted deck, outside the
       benches, deleting PB's parasitic capacitors raised the S reading to
       54.7 dB and the RR reading from 42.8 to 52.9 dB. A VDD well under the
       supply side's wiring had moved the figure by 0.2 dB only.
     - G, PA, PB and PR form a class that the router keeps apart from the
       quiet nets and from the ground side, as the channel-routed layout
       kept the mirror's nets beside VDD. psrr_10k then read 49.6 dB.
   * - signoff gives a command bench's figures only when the command reads
       $SIGNOFF_NETLIST, and the rings bench judges the GDS.
     - The rows deep_nwell and guard_ring stand in signoff/pending with a
       reason that starts with "tool:". tests/test_rulecheck.py and the
       ring_deleted and dnwell_deleted faults, whose own command is the
       check with --require, stand in.

10 Review after the sensor at schematic level
=============================================

After the sensor ran at schematic level, Sections 2.3, 5.2, 10.3, 10.4,
10.5 and 13 of the architecture were rewritten for the core's start-up cycle
and for the cost of a reading, which lies almost all in the strobe window. A
third review read them against the rest by reading and arithmetic, and its
five findings were taken into the architecture. Each finding below names its
failing case, its severity, the fix and the test or run that covers it, or
the issue still to cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - At 12 strobes a reading costs 48.4 s. Trim, line, noise, supply and
       the faults need about 96 full readings, 4,646 s on two cores, which
       leaves 8.5 s for each of the 160 Monte Carlo readings and nothing for
       start-up, DRC, LVS, extraction or pytest.
     - high
     - Section 10.4 of the architecture gives the readings of each bench.
       CI runs short forms that simulate the block through the ramp and
       compose the decision from per-corner pieces on the same strobe grid.
       The trim bench keeps full readings at six corners, each short form
       is held against a full reading at one point, and the full forms are
       make targets.
     - The plan in runs/budget.toml prices every row of the configuration
       at its readings, runs and form, and `make budget` prints its sum
       beside the recorded one. test_signoff_plan_within_budget in
       tests/test_budget.py holds the plan under 50 minutes and is a listed
       miss (project:ci_budget) while the sum is over. The short forms come
       with the issue "Short forms of the period readings, Monte Carlo of
       the trimmed error", and are not built yet.
   * - 15
     - A Monte Carlo short form that still simulates the strobe train for
       the delay keeps the costly part. The ramp is 322 of about 3,400
       points at 12 strobes, so a reading costs at least 38 s, and the 160
       readings take 51 minutes on two cores.
     - high
     - The deciding strobe's time is composed from the arming delay at the
       sample's slope, a ring-only run and a single-strobe bisection of the
       StrongARM's trip point, as Section 10.5 of the architecture gives.
     - The short form of that issue and its agreement test against full
       readings of the same samples. Neither is built yet, and the
       trim_error_mc row stands in signoff/pending.
   * - 16
     - At q = 0.05 % one strobe is 0.089 °C at 50 °C. A short form that
       does not quantise fails a 0.05 °C check against a full reading with
       a probability of 0.15 to 0.19 each time, and one step across the line
       sweep is 0.25 °C/V against the 0.18 °C/V budgeted.
     - medium
     - Short forms quantise on the same grid and must agree in strobe
       index. A crossing within a tenth of a strobe of an edge may differ by
       one strobe and is named. q stays at or under 0.036 % unless the line
       budget is re-split with measured terms.
     - The line_sensitivity row, met on the schematic at six corners in the
       CI run of 226509b with a worst case of -0.4849 °C/V. The agreement
       tests of the short forms are not built yet.
   * - 17
     - The noise bench came after the Monte Carlo step in the order of
       work, and a ramp with the wave on VDD has about 940 edges, at least
       1,880 points. A budget test at that step had to fail for the missing
       record or leave the bench out.
     - medium
     - The arming-window step records one reading with the wave on. The
       budget is measured again on the extracted block before the
       whole-block step closes.
     - The plan in runs/budget.toml must name every row of the
       configuration, and test_plan_without_a_row_fails in
       tests/test_budget.py holds it to that. The plan prices the
       noise_shift row at its six corners ahead of its bench, with the
       wave's cost from the quiet and square readings of runs/readings.toml.
       The measurement on the extracted block waits for the whole block's
       layout, and the short forms come with the same issue.
   * - 18
     - VREF - VARM scales with V(S) and is 0.918 of its 27 °C value at
       0 °C, while the arming travel stays near 4.2 mV. A window of 4.2
       plus 4.0 mV at 27 °C leaves 3.3 mV after the delay at 0 °C, 3.3
       sigma, and `make mc500` then meets a sample that the arming
       comparator decides with a probability of about 20 %.
     - low
     - The window is sized at 0 °C on the slowest corner, as Section 5.2 of
       the architecture gives.
     - The arm_window row on the comparator bench's window margin in sigma
       at six corners. The window of one segment missed it by far
       (Section 11); the arming stage of Section 14 trips on a window that
       follows absolute temperature, so its margin is least at 0 °C, and
       the row is met there. The trim_error_mc row is not built yet.

11 Arming window against mismatch
=================================

The arming window is the drop across one segment of RR, 10.02 mV at 0 °C
and 11.74 mV at 50 °C. Section 5.2 of the architecture asks it to hold the
ramp's travel during the arming delay plus four sigmas of the difference
between the two comparators' trip points. The sizing tool now predicts
both sigmas from the kit's mismatch models, and runs/offset.toml holds a
Monte Carlo of 20 seeds at tt and 27 °C against them, as the table below
gives for the sizing files of the start-up change of Section 12.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14

   * - Comparator
     - Predicted sigma
     - Monte Carlo sigma
     - Monte Carlo mean
   * - arming comparator
     - 18.67 mV
     - 21.85 mV
     - -6.90 mV
   * - StrongARM
     - 10.69 mV
     - 9.97 mV
     - 1.45 mV

The start-up change added seventeen devices to the core, so each seed now
draws other values for the comparators. With the sizing files before it
the same seeds gave 13.45 mV for the arming comparator and 10.62 mV for
the StrongARM. Twenty samples leave a sigma uncertain by about 16 %, and
the two draws of the arming comparator pooled give 18.1 mV.

The arming comparator's 1/0.5 pair is written with two fingers, which the
kit draws as one device of 0.5 um2, and its 0.5/1 mirror adds about as
much again. The StrongARM's 4/0.15 pair alone accounts for its sigma.
With either comparator, the window holds a third of a sigma.

Larger StrongARM pairs were tried on copies of the netlist with
``benches/offset.py --change``, each with the latch's four devices at 1/0.15
and the tail at 8/0.15. A larger pair kicks VREF harder than the ramp,
since CR is 3.43 pF and VREF carries about 1 pF, so the attempts that
decided added a 35 um MIM on VREF to match CR. The records are in
runs/attempts. The decision time below is the slower of the two
decisions 0.1 mV either side of the nominal trip, from the clock's fall,
at tt, 27 °C and 1.8 V, while the evaluating half of a strobe lasts 5.3
to 6.5 ns.

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 14 12 26

   * - Pair
     - MIM on VREF
     - Monte Carlo sigma
     - Pair's predicted sigma
     - Decision
     - Outcome
   * - 4/0.15, the design
     - none
     - 10.62 mV
     - 10.69 mV
     - 0.34 ns
     - decides at once, far too imprecise
   * - 14/1
     - 35 um
     - 2.43 mV
     - 2.21 mV
     - 1.99 ns
     - decides within a strobe
   * - 14/2
     - 35 um
     - 1.89 mV
     - 1.57 mV
     - 4.71 ns
     - decides within the strobe at tt, not run at other corners
   * - 14/4
     - 35 um
     - none
     - 1.11 mV
     - none
     - no decision 5.4 ns into the evaluation at up to 60 mV
   * - 16/2
     - none
     - none
     - 1.46 mV
     - none
     - the kick holds VREF above the ramp, no decision

Even the 14/2 pair beside an ideal arming comparator needs 4 x 1.89 plus
3.76 mV of travel, 11.3 mV, at ss and 0 °C, more than the 10.02 mV that
one segment gives. Two segments would hold it, but they double the
strobes of a reading, where the reading was to become three times
cheaper. With q at 0.036 % a reading of a third of 176 s allows about 15
strobes, so the window left after the travel may be 3.7 mV and the
offset difference at most 0.9 mV. A StrongARM alone at these sizes and
currents does not reach that, so the four-sigma window and the cheaper
reading need a change to Section 5.2 of the architecture, such as a
preamplifier ahead of the StrongARM or a comparator whose offset is
cancelled. The arm_window row stands in signoff/pending until then.

The window is also a whole number of RR segments, since the tap sits
between two of them, and one segment is 10.0 mV at 0 °C and 11.7 mV at
50 °C. Even with no offset at all, one segment less 4.2 mV of travel
leaves 6.8 mV after the delay at tt and 27 °C. At q = 0.036 % one strobe
is 0.25 mV of the 0.69 V VREF, so a reading keeps about 27 strobes, about
96 s at 10 s plus 3.2 s a strobe. A reading of a third of 176 s therefore
also needs a window finer than one segment, or far fewer time points a
strobe.

A 14/8 pair with 2/16 mirror devices in the arming comparator, run in the
comparator deck on a copy of the netlist outside the repository, raised
the arming delay from 0.27 to 1.6 us at tt and 27 °C, so a precise
arming comparator also needs more tail current than the 100 nA it has.

12 Start-up kick
================

The kick device MK was one 0.42/2 nfet that sank current from G while R
stayed high. In the schematic of commit 8ef17a4 each kick pulled G 300 to
400 mV below its running value, B rose about 1 V above A and cut M2 off,
and the saturated OTA then slewed G back until the kick fired again, a
cycle of about 1 MHz (Section 2.3 of the architecture). MK is now sixteen
1/8 um nfets in series, and MKA, a 1/8 um nfet from VDD to A gated by R,
lifts A while the kick is on, so that B and A rise together. The chain's
128 um of channel lies beyond the tables' 8 um, so both are set values of
the sizing tool, held by the start-up bench.

The start-up bench ramps VDD from 0 V in 10 us at 1.62, 1.8 and 1.98 V with
steps of at most 20 ns and runs 110 us past the ramp. It prints the
settling time of S within 1 % and the peak-to-peak swing of S over the
last 20 us. A fourth core at 1.8 V takes one forced kick of 1 uA for
200 ns into R, and its swing is read 30 us later over 20 us. R is
labelled in the layout, so the bench reaches it on the extracted core.

The extracted core carries 18,346 wire resistors, each between two pieces
of one net. A 120 us ramp of one extracted core at 20 ns steps had reached
only 10.4 us after 100 s, and the first form of the bench, four cores in
one deck, ran past signoff's 30 minutes at every corner in the CI run of
commit 66a7e9a. benches/startup.py therefore folds each net of the
extraction into one node, keeping every device and the capacitance between
nets, and runs the three ramps and the kick at once, each in its own
folder with one thread. The kick run starts from the running operating
point and fires the kick at 5 us. Each run of the folded core took 14 to
15 s at tt, 0 °C. The fold was held against the whole extraction at one
point, the ramp to 1.8 V at tt, 0 °C, on the extracted netlist of the CI
run of commit 66a7e9a. The folded core settled within 1 % in 40.11 us
and the whole extraction, a run of 560 s, in 40.09 us. Both swung under
0.02 mV over the last 20 us, and the running S read 60.15 mV folded and
60.45 mV whole, since the wiring adds a little resistance to RP's path.

A chain of sixteen 0.42/3.36 um links, with a fifth of the gate area on
R, was run on a copy of the schematic at the six corners and three
supplies with the first form of the bench. It held no cycle and settled
in 25 to 35 us, but the forced kick then moved S by 29 to 48 mV, against
0.26 mV with the 1/8 um links at ff, 0 °C, so a disturbance on R reaches
the core far more easily. It was not kept.

The spec check of the CI run of commit 4f4440f gave the figures below on
the folded extraction. Every swing is under 0.0001 mV, against 0.5 mV,
and the kick row read 0.00001 mV at most.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 16 16

   * - Corner
     - Settled, 1.62 V
     - Settled, 1.8 V
     - Settled, 1.98 V
     - Greatest swing
     - S moved by the kick
   * - tt, 0 °C
     - 48.45 us
     - 40.11 us
     - 35.06 us
     - 0.00005 mV
     - 0.164 mV
   * - tt, 50 °C
     - 47.30 us
     - 39.74 us
     - 34.99 us
     - 0.00003 mV
     - 0.210 mV
   * - ss, 0 °C
     - 51.46 us
     - 42.28 us
     - 36.75 us
     - 0.00006 mV
     - 0.159 mV
   * - ss, 50 °C
     - 50.62 us
     - 42.15 us
     - 36.86 us
     - 0.00002 mV
     - 0.191 mV
   * - ff, 0 °C
     - 45.81 us
     - 38.19 us
     - 33.54 us
     - 0.00004 mV
     - 0.173 mV
   * - ff, 50 °C
     - 44.40 us
     - 37.62 us
     - 33.32 us
     - 0.00002 mV
     - 0.238 mV

`signoff sim signoff/crossings.toml startup` ran the bench at the seven
crossings of Section 10.8 of the architecture, in the work tree of commit
c42ce8b, on Magic's extraction with capacitance only, which that
configuration asks for. The ramps go to 0.9, 1 and 1.1 times the
corner's VDD, so the crossings at 1.62 and 1.98 V also ran 1.458 and
2.178 V. The core started at all of them. The greatest swing was 0.0002 mV
at ss, 0 °C and 1.458 V, the kick's swing 0 mV, and the slowest start
66.0 us at the same point, against 100 us.

.. list-table::
   :header-rows: 1
   :widths: 30 30 22

   * - Case
     - Fix
     - Covered by
   * - A kick that pulls G too far starts a relaxation cycle of about
       1 MHz, which a bench with 1 us steps and the small-signal loop bench
       cannot see. On the schematic the 0.42/2 kick with MKA beside it
       still cycled at ff, 0 °C and 1.98 V, with S swinging 27.3 mV over
       the last 20 us, but on the extracted core it settled at all six
       corners in the fault check of the CI run of commit c42ce8b.
     - The weak kick chain and MKA above.
     - The startup_swing and startup_kick rows on the extracted core at six
       corners, and the strong_kick fault, which restores the start-up of
       commit 598749b, the single 0.42/2 kick without MKA, and must fail
       startup_swing. On the extracted core that start-up cycled at ff and
       tt at 0 °C and 1.98 V, with swings of 30.5 and 28.3 mV.

The power-up row is still missed. At ff, 50 °C and 1.8 V tsense_core alone
began to pull G down 18 us after VDD began to rise, because the MSU chain
charges the kick chain's gates on R at about 0.1 V/us. VCP then slewed
down, and VREF began to rise at 26 us and settled with a time constant of
about 4.4 us. The powerup bench releases its forced states at 12 us, so a
reading starts while the core is still starting. With VREF near 0 V the
block reset after 5.2 us at ff, 50 °C, and elsewhere the second period
read long while the core and VREF settled. The design's figures below
come from a `signoff sim` of the powerup bench on the schematic, and the
spec check of the CI run of commit 4f4440f gave the same. Two
changes were tried on copies of the netlist, with the same bench's deck
run by ngspice at some corners outside the repository, and neither was
kept. Each figure is the worse of the second and third periods against the
steady one.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 12

   * - Start-up
     - tt, 0 °C
     - tt, 50 °C
     - ss, 0 °C
     - ss, 50 °C
     - ff, 0 °C
     - ff, 50 °C
   * - weak kick and MKA, the design
     - 0.37 %
     - 2.34 %
     - 1.17 %
     - 3.35 %
     - 0.64 %
     - 88.2 %
   * - with a 1/8 um nfet pulling VCP down while R is high
     - 4.68 %
     - not run
     - 4.22 %
     - not run
     - not run
     - not run
   * - with the logic held as with EN low while R is high
     - 8.23 %
     - not run
     - 80.4 %
     - not run
     - 84.0 %
     - not run

The pull-down of VCP let VREF rise about 2 us sooner, but G still fell
only as fast as R rose, and the reading that began while the core settled
ended early. The hold on R glitched RESET while R crossed the NOR gate's
threshold, which the bench counts as an opening, and the first period
after the hold read 8.4 % short at ff, 0 °C while the core's current still
overshot. Meeting the row needs the block to wait until the core and VREF
have settled, about 30 to 45 us after VDD rises, before its first period
counts.


13 Review after the start-up kick
=================================

After the arming window of Section 11 failed under mismatch and the
power-up row of Section 12 stayed open, Sections 4, 5.2, 5.3, 5.4, 8.1, 8.2,
10.4 and 13 of the architecture were rewritten: a preamplifier feeds both
decisions, and a ready signal holds the block after power-up. A fourth
review read them by reading and arithmetic, and its five findings were
taken into the architecture. Each finding below names its failing case,
its severity, the fix and the test or run that covers it, or the issue
still to cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The plan's example used a 17 ns strobe while the ring strobes every
       11.7 ns, so with a gain of 25 and 4 mV left after the arming delay a
       reading at tt, 27 °C keeps 24 to 27 strobes, 87 to 95 s against
       59 s.
     - high
     - The gain, the window and the strobe period are sized together, for
       at most 15 strobes at tt, 27 °C with four sigmas at 0 °C.
     - The sizing file's strobes_tt_27c and quantisation_pct_tt_27c, `make
       window` on every sign-off run, and the trim bench's seconds per
       reading in runs/budget.toml (Section 14).
   * - 20
     - A deck of one comparator draws its mismatch on another die than the
       block, since the kit draws once per instance in the deck's order, so
       short and full readings of one seed would agree in strobe index for
       about one sample in nine.
     - high
     - Every piece runs in the same ngspice run as the whole block, on its
       instances.
     - benches/offset.py now finds each sample's preamplifier balance,
       arming trip and StrongARM trip in one run of the whole block
       (Section 14). The threshold test and the short forms' agreement
       tests come with the issue "Short forms of the period readings on
       the block's own instances".
   * - 21
     - A preamplifier lag of 4 to 8 mV on a tail that moves 1.5 to 3 %/V
       moves the reading by 0.2 to 0.9 °C/V.
     - high
     - The pair is nfet, on a sink of a cascoded PTAT copy, so the tail's
       drain follows the ramp and its current does not follow VDD.
     - The line_sensitivity row at six corners and the line bench's
       lag_1p62_mv and lag_1p98_mv (Section 14).
   * - 22
     - An offset current in the preamplifier's loads moves both decisions
       together and leaves no window.
     - high
     - W is a sink into the arming stage's own mirror; the preamplifier's
       loads stay symmetric.
     - test_window_lies_in_the_arming_stage in tests/test_sizing_tsense.py,
       test_window_sink_sits_in_the_arming_stage in
       tests/test_netlist_tsense.py, and the arm_window row at six corners
       with each corner's own gain.
   * - 23
     - Ready from the kick's sense rises 30 us or more before the core
       settles, and the bench checked only the second and third periods.
     - high
     - Ready through a PTAT-timed delay, then one ramp without toggling
       OUT; the first two periods on OUT each within 1 %.
     - Not built; the issue "Ready after power-up" covers it, and
       powerup_periods stands in signoff/pending.

14 Preamplifier ahead of both decisions
=======================================

A continuous-time preamplifier compares the ramp with VREF, and the arming
stage and the StrongARM both read its outputs OP and ON. Its nfet pair, two
2/1 fingers a side, runs on a sink of four copies of a 1/4 nfet diode that
a cascoded 2/16 pfet copy of the branch current feeds, about 200 nA at tt
and 27 °C. The tail's drain sits one gate voltage below the ramp, so its
current does not follow VDD. Each output carries a 10/2 pfet diode and an
8/2 pfet whose gate is the other output, so the gain is set by the width
ratio 0.8 and the pair's gm/ID against the loads'. The outputs sit one pfet
VSG below VDD, which gives the PMOS StrongARM the same overdrive at 1.62
and 1.98 V.

The arming stage is an nfet pair on a sink of four copies, with a 4/1 pfet
mirror. Its device on OP is one 13/1 finger and the one on ON one 2/1
finger, so at equal currents the stage trips while OP - ON is still W
below balance, a difference of two gate voltages in weak inversion that
follows absolute temperature. MC, a 1/4 pfet diode on the mirror's output,
holds that node a little below the diode's level until the stage trips,
and M5 and M6 make a second stage into one inverter. The StrongARM's pair
grew from 4/0.15 to 14/0.3, since its kickback now lands on the
preamplifier's outputs and not on VREF and CR.

Several forms were simulated on copies of the netlist at tt, ss and ff
before this one, with decks outside the repository, and were not kept.

.. list-table::
   :header-rows: 1
   :widths: 40 50

   * - Form
     - Outcome
   * - pfet pair at the ramp
     - A pfet of L 0.5 to 2 um at 12 nA/um needs 0.82 to 0.94 V of VSG
       at ss and 0 °C by the tables, which leaves no room for a tail at
       1.62 V with the gates at 0.69 V.
   * - 1/0.5 load fingers, ten diodes and nine cross-coupled a side
     - A gain of 21, but the kit draws one threshold for all the fingers
       of an instance, so the cross pair's loop gain would come within a
       sigma of one under mismatch. Each load is now one wide finger.
   * - 14/0.5 loads with the cross pair at 12/14
     - The outputs sat about 0.75 V below VDD, and the StrongARM's 14/0.3
       pair did not decide within a strobe, so a reading at tt, 27 °C ran
       to its 100 us bound. Longer loads lower the outputs.
   * - 8/1 loads with the cross pair at 7/8
     - A gain of 19 at tt, 27 °C, but over 16 tt_mm seeds of the whole
       block the gain at balance spread from 15.6 to 43.1, since the cross
       pair's loop gain came near one. With 10/2 loads at 0.8 it spread
       from 11.5 to 16.5.
   * - pfet arming pair
     - With the outputs one pfet VSG below VDD, a pfet pair's source would
       need more than 1.62 V at ss, 0 °C.
   * - equal 4/1 arming pair, with three sink copies into the mirror's
       diode for W
     - The pair tripped with 25 and 175 nA in its two sides, where its
       differential transconductance is small, so a nA of mismatch in the
       mirror or the sinks moved the trip by several mV. Over the 20 seeds
       of a `make offset` run on the schematic of commit c7d4b14 the trip at the stage's input had a sigma of 19 mV
       against 3.9 mV predicted, and one seed's window came to 1.86 mV. The
       ratioed pair trips at equal currents; over 16 seeds its trip had a
       sigma of 5.5 mV.
   * - ratioed pair of 4/1 against 11/1 with an 8/2 mirror and a 2/1 M5,
       for better matching
     - The arming delay rose to 0.24 us and took 3.2 to 3.4 mV of the
       ramp's travel, which left no window.
   * - no clamp on the mirror's output
     - The output node swung about 0.5 V before M5 switched, and the
       travel came to about 2 mV. With the clamp it was 1.33 to 1.40 mV in
       the comparator bench of the CI run of commit caf1b40.

The tool predicts the gain from the tables as the pair's gm over the loads'
net conductance, and the output time constant from the loads' and the two
stages' gate capacitance. tests/test_sizing_tsense.py holds the gain within
20 % and the time constant and the small-signal lag, the slope times the
time constant, within 30 % of an ngspice run of the preamplifier at tt,
27 °C and 1.8 V. The ramp's own lag, from VREF to the outputs' balance in a
ramp transient, is about 2.4 times the small-signal lag, since the side
that carries no current must first leave the rail. It is about 18.5 mV at
every corner and trims out with the offset, and the tool's period
prediction carries only the small-signal part.

The spec check of the CI run of commit caf1b40 met the arm_window row at
all six corners, with 5.34 sigma at ff, 0 °C the least, and the README,
Section 2, gives its figures with those of the Monte Carlo. Over the line
sweep the lag moved by 0.20 to 0.49 mV, more than the 0.10 °C/V term of
Section 8.2 of the architecture allows, and that term stands in
signoff/pending although the line row is met.
