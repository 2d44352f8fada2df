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
     - Units of 14/5 (70 um2).
     - Not built; Monte Carlo stands in signoff/pending.
   * - 5
     - A 10/0.5 reset switch holds 42 fC/V and breaks the line row.
     - high
     - Switch of about 0.84/0.42 with a half-size dummy.
     - Not built; the ramp stands in signoff/pending.
   * - 6
     - CI cannot finish within 60 minutes with five ramps a reading.
     - high
     - One period from the operating point, all temperatures in one ngspice session,
       budget written as runs times seconds over two cores.
     - Not built beyond the central cell; .ci/run fails when the signoff
       step passes 2400 s.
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
     - Not built; the strobe stands in signoff/pending.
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
     - not built
     - The readout must fold the card's tc1 and tc2 into the period. The
       rule stands in the readout row of signoff/pending.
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
     - not built
     - A set latch must time out and clear itself. The rule and its
       start-up case stand in the logic row of signoff/pending.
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
       same psrr figures to the last digit.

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
     - 25 x 14.92 um, tap 2
     - whole segments of RP's length for the flattest VREF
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
