==========================
lomar-vga design review
==========================

1 Review of the plan
====================

The plan was reviewed before any circuit was designed. Each finding below was
fixed in the plan and then in the first cut, and each names the run or test
that shows it closed. The figures are those of the first cut, from the
schematic with estimated wire loads, from ``signoff run signoff/lomar_vga.toml``
unless the run column names a scratch run, and are given at typical (tt, 1.8 V,
27 C) unless stated. Section 3 gives the changes made since.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 26 20 20

   * - id
     - failing case
     - severity
     - fix
     - run or test
     - result
   * - DR-1
     - A 40 uA tail gives 168 to 480 mV of stage range, so the 6 and 12 dB
       frames compress or clip.
     - high
     - 80 uA split tails with R_S, frame steps sized for 100 to 150 mV out.
     - frame bench at every corner, linearity bench at 24 dB.
     - Met. Gains 5.93, 11.87, 17.87, 23.97 dB, nonlinearity 0.145% over
       588 mV out.
   * - DR-2
     - A mirror-loaded OTA driving the load gates adds a second slow pole to
       the CM loop.
     - high
     - The loads' CMFB part mirrors the OTA's diode on the vocm side, and the
       rest of each load is fixed from the bias.
     - loops bench, all phase states, codes and both slices.
     - Met. Worst CMFB margin 66.8 degrees (65.1 at fast_hot).
   * - DR-3
     - In .op, .ac and .noise the gates on C_az float and settle at the wrong
       level.
     - medium
     - Bench-only 1 Gohm ties with noisy=0 from each gate to its own drain.
     - noise and loops benches print the gate DC beside the frame bench's.
     - Met. 1.087 V in the noise and loops benches, 1.105 V (stage one) and
       1.122 V (stage two) in the frame's amplifying phase. The frame figures
       were single-ended and inside the LED pulse. R-10 in section 4 replaces
       them with each stage's gate common mode before the LED, within 1.7 mV
       of the tied value at every corner.
   * - DR-4
     - A transmission gate in series with the TIA adds its noise.
     - medium
     - No switch in the TIA path. The test step is charge injected through C_T.
     - noise bench at a TIA common mode of 0.9 V, TIA resistors noiseless.
     - Met. 35.8 nV/rtHz at 100 kHz and 24 dB.
   * - DR-5
     - Input and test-select gates of regular devices do not conduct at
       slow_cold, so C1 never stores the dark level.
     - high
     - The TIA connects straight to C1. C_T injects the test step from NMOS
       switches at taps near vssa.
     - frame bench at slow_cold with TIA common modes 0.6, 0.9 and 1.2 V; one
       test-step frame at slow_cold.
     - Met. Frames at slow_cold (4 frames, wake-up 1.40 us, extracted leaves).
       The test-step frame at slow_cold gives a 156.5 mV output step at 24 dB,
       settled within the row test_step_settled (teststep bench in the sign-off
       run, leaves extracted).
   * - DR-6
     - Switches at vocm are at threshold at slow_cold, so segment switches add
       1.7 to 3.9 dB and minimum auto-zero switches leave the gates unsettled.
     - high
     - LVT PMOS switches with wells at vdda. Segment switches 100 um at the
       first tap and W inversely proportional to the tap. Auto-zero PMOS
       1/0.35 um, about 16 kohm at slow_cold.
     - frame gains at slow_cold; offset at slow_cold with the gates started at
       0 V and at vdda (scratch run of mismatch seed 1).
     - Met. Gains at slow_cold 5.72 to 23.84 dB. Seed 1 gives 0.057 mV from
       the ordinary start and 0.066 mV from either rail.
   * - DR-7
     - An unbounded settling search finds the collapse at the frame's end, and
       a fixed final window can include it.
     - medium
     - Final value over 250 to 50 ns before pd rises at the pin. Both band
       edges are searched between LED rise and that window. No figure is
       printed unless every measure ran.
     - pytest on known-answer waveforms: settle then collapse, overshoot,
       never settles, garbled and missing records.
     - Met. 25 cases pass.
   * - DR-8
     - A bypass frame after reset has no stored charge.
     - medium
     - The step no longer moves C1's plate. A bypass frame before any
       auto-zero frame since reset must hold valid low.
     - logic bench cases (bypass right after reset, bypass after power-down,
       bypass with tm_step), and a transistor frame pair with tm_step, without
       and then with bypass (teststep bench, row test_step_bypass).
     - Met. The logic bench gives 0 failures in 192793 checks. The pair's step
       gains agree within 0.005 dB at every corner, and the bypass frame raises
       valid (leaves extracted).
   * - DR-9
     - In power-down the outputs float and the off switch leaks the stored
       charge at 85 C.
     - medium
     - The outputs are pulled to vssa in power-down. The sequencer keeps pd
       low through a bypass frame.
     - frame bench (first frame from power-down); make droop at fast_hot,
       bypass frames 1 ms and 10 ms after auto-zero, beside the model.
     - Met. Stage one's gates droop by 0.305 mV in 1 ms and 3.04 mV in 10 ms
       (model 0.287 and 2.87 mV), and the input-referred offset moves by
       0.003 mV at most (make droop, leaves extracted).
   * - DR-10
     - A start-up left on adds current and still passes the start-up row.
     - medium
     - The start-up injects only while the core is off. The final current is
       that of the same cell with its start-up held off, and no figure is
       printed while the start-up carries more than 1% of the bias.
     - startup bench from zero and from vdda at every corner.
     - Met. 218 ns (244 ns at slow_cold). The start-up carries 0.6 pA at the
       end.
   * - DR-11
     - The CM load changes about twelvefold between phases.
     - high
     - The loop is designed at all phase states. A 0.6 pF MIM on each stage
       output and a 0.5 pF MIM across each sense string.
     - loops bench in phase states (1,1), (0,1) and (0,0), both slices, every
       code, printing each crossover.
     - Met. Stage one crosses at 3.6 MHz in auto-zero and 10.1 to 10.7 MHz
       when amplifying. Worst margin 66.8 degrees.
   * - DR-12
     - Tap errors and code-dependent loading add over two identical stages.
     - high
     - Unit res_high_po resistors, one switch a code with W inversely
       proportional to its tap, taps fitted to the measured r_o loading.
     - frame step rows at every corner; effective R_cm of every code at the
       three corners (scratch run of vga_stage alone).
     - Met. Steps 5.94, 6.00, 6.09 dB (5.92 to 6.12 dB over the corners).
       R_cm ratios 1.4231, 1.4324 and 1.4528 at all three corners.
   * - DR-13
     - The R_cm table gives 22.5 dB at the 24 dB code.
     - medium
     - Taps derived from the full gain expression with the loading and the
       attenuation, centred at typical.
     - frame gain rows within 0.5 dB of nominal at typical; model bench at
       24 dB.
     - At typical the frame gains are 0.41 to 0.49 dB below nominal with the
       leaves extracted (within 0.13 dB on the schematic of the first cut).
       The model bench reads the 24 dB gain within 0.007 dB of the
       transistors at every corner.

2 Second review of the plan
===========================

Three more cases were found by reading the plan. Each was checked by the
shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - case
     - failing case
     - run
     - outcome
   * - 1
     - With a mirror load the CMFB amplifier's sense-side drain forces equal
       currents, so the loop cannot take the load's CMFB part below about half.
     - cmfb_ota alone at typical, sensed common mode swept 100 mV either side
       of vocm, one load copy read (scratch run).
     - The case held for the plan: with a mirror load the copy fell only to
       5.27 uA at +100 mV. Both PMOS are now diode-connected and the copy
       falls to 1.11 uA. The row output_cm on the offset bench fails if either
       stage's output common mode is more than 50 mV from vocm. It gives
       10.2 mV at typical.
   * - 2
     - A frame that settles after valid rises still counts, and a short frame
       caps the settling search.
     - pytest cases on known waveforms, frame bench at every corner.
     - The case held for the plan's measure. A frame now counts only if it
       settles before valid rises and its gain is within its row. A frame
       shorter than 5 us is a bench error. The bench keeps each frame powered
       5.5 us, and the row valid_margin gives 0.279 us at typical.
   * - 3
     - A bypass frame after power-down has lost its stored charge, yet valid
       rises.
     - logic bench, directed case of a bypass frame after power-down; the
       planted logic fault az_record_kept.
     - The sequencer clears its record of an auto-zero frame whenever pd
       rises, so that bypass frame keeps valid low. The logic bench checks it
       and catches the planted fault, which keeps the record (1033 failing
       checks).

3 Review of the first cut
=========================

The first cut was reviewed after it met every transistor row on the schematic,
and each block's shortest bench was run at the crossings of the specification's
ranges. The findings, their fixes and the runs that answer them are listed
below. "Extracted" means that the slice's three leaves (vga_stage, cmfb_ota and
az_switch) were simulated from their drawn layouts with extracted capacitance,
while bias_cgm and step_div stay schematic. The sign-off run is
``signoff run signoff/lomar_vga.toml`` on this version.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 20 22

   * - id
     - failing case
     - severity
     - fix
     - run
     - result
   * - R-1
     - The noise row fails hot with high-resistance passives (40.47 nV/rtHz
       at ff, 1.98 V, 85 C, R and C high), because the split tails make their
       noise differential.
     - high
     - One tail of sixteen units at the midpoint of R_S, so its noise is common
       mode. The project row noise_hot runs the noise bench at 85 C at every
       corner, which puts high R hot at slow_cold.
     - noise bench at the crossings; noise_hot in the sign-off run; frame,
       linearity and offset at slow_cold and at ss, 1.62 V, -20 C, R low.
     - Met. 26.7 nV/rtHz at the failing crossing on the schematic, and
       27.2 nV/rtHz there with the leaves extracted (make crossings). Extracted:
       22.4 to 25.1 nV/rtHz over the three corners, noise_hot 27.3 nV/rtHz at
       its worst. At ss, 1.62 V, -20 C, R low the frames, linearity (0.149%)
       and output common mode (7.6 mV) hold, extracted. The crossing table has
       every figure.
   * - R-2
     - C_az cannot be drawn as one 31.5 um MIM, ideal estimates sit inside
       drawn leaves, and step_div's R_D is at no kit width.
     - medium
     - One 15.8 um MIM unit for the whole slice: C_az of four units a side in a
       2 x 4 common-centroid array, the stage's output and sense capacitors one
       unit each in a 2 x 2 array. The bottom-plate and wire estimates are
       removed from az_switch and vga_slice. R_D is 1.41 x 12.7 um.
     - LVS of each drawn leaf and of the slice; frame at typical with only the
       capacitors changed (scratch run, schematic).
     - Met. LVS matches for every leaf and for the slice. The capacitor change
       alone moved the gains by +0.02 dB (5.95 and 23.99 dB at the 6 and 24 dB
       settings).
   * - R-3
     - Once the slice is drawn, the loop benches could silently stay on the
       schematic.
     - medium
     - The models configuration lists the three leaves with their layouts, so
       each loop still breaks at a cell boundary. The assembled slice with its
       wiring is judged in its own configuration of kind analog.
     - loops bench on the extracted leaves at the three corners, beside the
       schematic at typical and fast_hot.
     - Met. CMFB margin 67.97 to 72.54 degrees and auto-zero margin 93.19 to
       96.51 degrees (extracted), against 63.99 and 61.96 degrees CMFB at
       typical and fast_hot on the schematic.
   * - R-4
     - Gain tracks 1/R only to about 0.55 dB at the crossings of process
       against passives.
     - medium
     - Runs of the bias cell with one stage found that gm R_B followed the
       drain voltage of M2, which sat at vbp and moved with the supply. LVT
       cascodes hold the drains of M1 and M2 near 0.17 V. Making M1 and M2
       LVT, the review's candidate, widened the spread, so it is not done.
     - frame at the four crossings of process against passives and at the
       three corners, before and after (schematic).
     - Met. On the schematic the 6 dB setting spans 5.59 to 6.33 dB at those
       crossings, against 5.34 to 6.44 dB before, and 5.86 to 5.91 dB over the
       three corners. With the leaves extracted it spans 5.26 to 6.04 dB at
       those crossings (make crossings). With the six pair fingers of section
       4 it spans 5.46 to 6.49 dB, because a pair finger and M1 no longer
       carry the same current (failure notes, section 1.13).
   * - R-5
     - The offset stretch row misses (0.349 mV against 0.3 mV), and no attempt
       has aimed at it.
     - medium
     - Two attempts aimed at the switches' charge injection (dummy switches,
       half-size switches) did not move the figure. Runs with one deliberate
       error each show that stage two's own offset divided by (1 + A2) A1 sets
       the residue. No change is kept, and the row stays listed.
     - offset bench, 30 seeds, typical (schematic); nominal runs with one
       error each.
     - Not met. Attempts in the failure notes, section 1.7. The best figure
       stands in signoff/pending.

4 Review of the specification as built
=======================================

The design was reviewed again once every row of the specification was met.
The findings, their fixes and the runs that answer them are listed below.
"Extracted" has the meaning of section 3. The sign-off run is ``signoff run
signoff/lomar_vga.toml`` on this version, and the teststep figures come from
``signoff sim`` of that bench at each corner with the co-simulation model
rebuilt (failure notes, section 2.7).

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 20 22

   * - id
     - failing case
     - severity
     - fix
     - run
     - result
   * - R-6
     - An auto-zero frame without tm_step, then a bypass frame with it, moves
       C_T's plates off their auto-zero level, so the bypass frame's baseline
       moves by about 5.9 mV at the input. A gain code changed between the two
       frames shifts it by about 0.29 of stage one's offset.
     - medium
     - The sequencer latches tm_step and the gain code in auto-zero frames
       only. A bypass frame drives g, tst_en and tst_step from them, tst_en
       keeps its level while the amplifier idles powered between the frames,
       and the start of an auto-zero frame clears the record.
     - logic bench with chains that raise tm_step, drop it, change the code
       and cut an auto-zero frame short; teststep bench with three new bypass
       pairs and their rows; the flow.
     - Met. The logic bench gives 0 failures in 197479 checks (17080 on the
       old sequencer). The rows bypass_base_step_raised, _dropped and
       _code_changed give -0.005 to -0.006 mV at the three corners against
       0.1 mV (extracted). At nominal the code row cannot tell the old
       sequencer from the new (-0.0012 mV), so only the logic bench covers the
       code case. The routed sequencer has no violation, worst slack 0.108 ns.
   * - R-7
     - The linearity staircase ends at a fixed input, so the output spans 548
       to 583 mV, not 600 mVpp.
     - medium
     - A first pass measures the gain, alterparam scales the staircase to
       603 mVpp out, and a second pass takes the levels. span_mv is printed,
       and nonlin_pct only over 600 mV or more. The model and the linearity
       plot take the span from the run, through the stretch row
       linearity_span.
     - linearity bench at the three corners and at ff, 1.62 V, 85 C, R low.
     - Met. Spans of 602.6 to 602.8 mV and 0.123 to 0.219% at the three
       corners (extracted). The crossing is in doc/crossings.rst.
   * - R-8
     - The model's sampled noise counts stage one's kT/C, which the staggered
       release stores on C2 and cancels, and leaves out stage one's noise
       frozen on C2 when az2 falls.
     - medium
     - Stage one's kT/C is dropped. A new block run integrates stage one's
       output noise, amplifying into stage two in auto-zero, with the sparse
       solver from the auto-zero corner to 1 GHz, and the model adds it to
       stage two's kT/C, both referred to the input.
     - pytest: stage one's gate capacitance leaves the noise at stage two's
       gate unchanged, and the input-referred figure moves only through
       stage one's divider; model bench at the three corners.
     - Met. The model gives 50.7 uV rms at typical, of which stage one's
       frozen noise is 47.7 uV (89% of the variance) and stage two's kT/C
       16.9 uV (model bench in the sign-off run, extracted).
   * - R-9
     - The test step is ratiometric to the supply and to C_T/C_az, so records
       read with "about 10 mV" give gains 0.2 to 1.6 dB off.
     - medium
     - The datasheet (section 6.2) gives the step as
       (2 vdda/15) k_div C_T/(C_az + C_gi) with its corner figures. A tm_step
       record carries ``tm_step`` as its step, and the file's supply line sets
       the step from the formula at that vdda.
     - tester cases built from the teststep bench's outputs at each corner,
       against the frame bench's 24 dB gain.
     - Met at typical (-0.008 dB). Not met at slow_cold (+0.162 dB) and
       fast_hot (-0.191 dB): C_T is a 6.9 um capacitor and C_az is built of
       15.8 um units, so the capacitor corners move their ratio by about 2%,
       which a supply line cannot carry. Both cases stay in pytest as listed
       misses and in signoff/pending. Drawing C_T from units of C_az's size
       (five in series) would remove most of it.
   * - R-10
     - The frame bench reads each stage's gate DC single-ended inside the LED
       pulse.
     - medium
     - The frame bench averages each stage's gate common mode over the 40 ns
       before led_en rises, after az2 falls, in every frame, and compares it
       with a static slice in the same deck tied as in the noise bench.
     - project row gate_cm_tied at the three corners.
     - Met. 0.65, 1.62 and 1.12 mV at typical, slow_cold and fast_hot against
       10 mV (extracted).
   * - R-11
     - The 24 dB gain has a sigma of 0.18 to 0.32 dB under mismatch, down to
       22.71 dB at mean minus three sigma at slow_cold, while the gain rows run
       nominal only.
     - medium
     - Shifts by group (failure notes, section 1.7 shows the method) put the
       spread in the bias cell: M1 0.110 dB, the vbn diode XN3 0.079 dB, the
       copy XP3 0.074 dB, XP1 and XP2 0.060 dB each and M2 0.051 dB, with the
       unit resistors and capacitors under 0.03 dB. The UP devices of the bias
       and of the stage's fixed loads are now W=4 L=4, twice the area at half
       the gm. M1 keeps the pair's W and L, and XN3 the tails' unit, because a
       mirror of another size sets another current (section 1.12). The project
       row gain_mismatch holds mean minus and plus three sigma of the offset
       bench's 30 samples within 22.5 to 25.5 dB at every corner.
     - gain_mismatch at the three corners; the offset bench with 30 samples
       at ff, 1.62 V, 85 C, R low.
     - Met. 23.42 to 24.56, 23.27 to 24.70 and 23.47 to 24.34 dB at typical,
       slow_cold and fast_hot, sigma 0.19, 0.24 and 0.15 dB (extracted). 23.01
       to 23.77 dB at the crossing.

5 Review of the plan after the specification
=============================================

The plan's later work was reviewed before it was built. P-5, on the offset
stretch row, is answered here. P-1 to P-4 concern the 36 dB mode, which is
not built yet, and will be answered with it.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 20 22

   * - id
     - failing case
     - severity
     - fix
     - run
     - result
   * - P-5
     - The offset target for the output stage was stated three times too
       strict, which would have asked for about fourteen times the area.
     - medium
     - The target is sigma of 1.9 mV or less for stage two's own offset.
       Attempt four gives the pair and the fixed loads area (failure notes,
       section 1.7), and the gains, loops and noise were run again after it.
       C_az is 2 pF against a stage input of 0.203 pF with its Miller part at
       the 24 dB code (model bench, typical).
     - offset with 30 seeds at the three corners on the extracted leaves, and
       100 samples at fast_hot.
     - Stage two's own offset is about 1.7 mV (sigma 0.088 mV at the input
       over 100 samples at fast_hot). The stretch row reads 0.293, 0.286 and
       0.304 mV on CI's seeds, so it stays in signoff/pending. Every gain row
       holds, each code within 0.1 dB of nominal at typical.

6 Review of the offset landing
==============================

The offset landing was reviewed against its own runs, and the fixes were then
read once more before they were built (section 7). The figures below come from
``signoff run signoff/lomar_vga.toml`` on 7ad6517 with the slice's leaves
extracted and bias_cgm and step_div schematic, at typical unless stated, or
from the run that the run column names.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 20 22

   * - id
     - failing case
     - severity
     - fix
     - run
     - result
   * - R-12
     - The offset stretch row missed by 0.004 mV at fast_hot, while eight
       pair fingers a side had met it and were set aside for a centring that
       is not a limit.
     - medium
     - Eight pair fingers a side in three rows with two dummies. C_az of
       twenty-four 6.9 um units a side keeps 8.1 to 10.5 times the stage
       input at the 24 dB code (failure notes, section 1.15). The codes are
       centred by a quarter unit of R_B in the bias cell, so no tap of the
       drawn strings moved (Q-5).
     - offset with 30 seeds at the three corners; offset with 100 samples at
       fast_hot; frame and loops at the three corners.
     - Met. 0.222, 0.215 and 0.232 mV at typical, slow_cold and fast_hot
       against 0.3 mV, 0.228 mV at ss, 1.62 V, -20 C, R low. Over 100 samples
       at fast_hot sigma 0.078 mV, -0.241 to 0.228 mV at three sigma (on
       6a19c2a). Codes at typical 6.065, 11.970, 17.932
       and 23.955 dB. CMFB margin at least 66.2 degrees, auto-zero margin at
       least 95.4 degrees.
   * - R-13
     - C_T and C_az were capacitors of different shapes, so the tester's
       tm_step gain read 0.162 dB high at slow_cold and 0.191 dB low at
       fast_hot.
     - medium
     - C_az built of C_T's 6.9 um unit, no series nodes (Q-3). The tester's
       constants are the netlists' unit counts, which a test reads, and the
       extracted gate-to-input wiring of the drawn array (125.50 fF).
     - tester cases from the teststep bench at the three corners.
     - Met. -0.001, +0.056 and -0.070 dB at typical, slow_cold and fast_hot
       against 0.1 dB. The two listed misses pass and left signoff/pending.
   * - R-14
     - The bias cell set most of the gain's spread, over the crossings (1.04
       dB at the 6 dB setting) and under mismatch (0.15 to 0.24 dB sigma).
     - medium
     - M1 at a pair finger's size and current, K = 16, the vbn copy in three
       units, R_B mostly between the gates (Q-1, Q-2, failure notes, sections
       1.16 to 1.18). The bias bench prints the core's headroom, gm R_B and
       the start-up margin.
     - gain_mismatch at the three corners; shifts by group at typical
       (schematic); ``make crossings``.
     - Mismatch met. Sigma of the 24 dB gain 0.105, 0.130 and 0.085 dB at
       typical, slow_cold and fast_hot, the bias groups 0.089 dB of it
       against 0.175 dB before. Crossings not met against the 0.5 dB aim:
       5.552 to 6.673 dB at the 6 dB setting and 23.427 to 24.548 dB at the
       24 dB setting, 1.12 dB each (``make crossings`` on 6a19c2a, failure
       notes, section 1.19), listed in signoff/pending.
   * - R-15
     - ``make setup`` failed on a system python3 that is externally managed.
     - medium
     - A virtual environment in build/venv, a file target that every Python
       step depends on, its bin folder first on PATH (Q-4).
     - ``make setup`` and ``make pytest`` in a clean clone with an empty HOME,
       once with the system's python3 first and once with another first;
       CI on a clean clone.
     - Met. Both clean clones pass, and the frame bench's post log names the
       environment's interpreter.
   * - R-16
     - doc/frame.png showed an earlier design, and on a linear scale settling
       to 0.5% was a line's width.
     - low
     - ``make datasheet`` writes it from the sign-off run's frame records,
       settling error on a log scale against the 0.5% band and the 3 us
       mark, the version in its caption, and refuses a record whose gains
       differ from values.csv.
     - ``make datasheet``; tests of the plot's gains against values.csv.
     - Met. The plot names 7ad6517 and its gains are those of the table.
   * - R-17
     - The datasheet gave the active current as 220 uA at every corner,
       while it reached 300.4 uA at fast_hot.
     - medium
     - Every figure's minimum, typical and maximum over the three corners,
       with the corners where the limit applies. The project row
       idd_pd_corners runs the supply bench at slow_cold too.
     - ``make datasheet`` from the sign-off runs.
     - Met. Active current 161.8, 209.4 and 280.2 uA at slow_cold, typical
       and fast_hot.

7 Review of the planned fixes
=============================

The fixes of section 6 were read once more before they were built. Each
finding below amends one of them. The runs are those of section 6.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 20 22

   * - id
     - failing case
     - severity
     - fix
     - run
     - result
   * - Q-1
     - LVT M1 and M2 under the LVT cascodes would leave M2 about one U_T of
       V_DS and cut gm R_B by about 30%.
     - high
     - M1 and M2 stay regular devices. The kit's LVT threshold mismatch is
       5.46 against 3.36 mV um, and LVT devices would need the cascode gates
       about 0.1 V higher, which vbp has no room for.
     - bias bench at the three corners and the seven crossings.
     - Met. V_DS of M1 138 to 173 mV and of M2 97 to 140 mV, V_DS - V_dsat
       of M1 64 to 71 mV and of M2 57 to 84 mV, start-up margin 515 to
       1286 mV, gm R_B of M1 2.155 to 2.274 (bias bench, schematic, on
       6a19c2a). XM4 runs 14 mV into triode at ss, 1.62 V, -20 C with R low,
       which moves gm R_B by 0.5% against 1.98 V. Start-up 183 to 276 ns.
   * - Q-2
     - Bias area in units of today's current would cost about 20 uA that the
       36 dB mode needs back.
     - medium
     - K = 16 for M2's area, one M1 at 5 uA, and the vbn copy's units
       tripled. The core draws 10 uA, the cell 24.8 uA against 24.9 uA.
     - gain_mismatch and shifts by group; supply at the three corners.
     - Met. The bias groups give 0.089 dB of the 24 dB gain's sigma, and the
       active current fell from 220 to 209.4 uA at typical.
   * - Q-3
     - C_T as C_az units in series would keep a corner term and leave nodes
       with no DC path.
     - medium
     - C_az of C_T-sized units in parallel, twenty-four a side, no series
       node. The gate-to-input wiring is about 5% of C_az.
     - tester cases at the three corners; LVS of the slice.
     - Met (R-13). The slice passes LVS with 48 C_az units.
   * - Q-4
     - A virtual environment reached only through $(PYTHON) would leave the
       sign-off's bench lines on another python3.
     - medium
     - PATH in the Makefile starts with build/venv/bin for every recipe.
     - frame post log; clean-clone runs of R-15.
     - Met. The post log names build/venv/bin/python3.
   * - Q-5
     - The stage generator typed a quarter-unit stop as a half unit,
       silently.
     - medium
     - Fractions of a unit are built as binary parts down to an eighth, each
       part 1/n as n units in parallel, and every stop is checked against the
       units built.
     - tests/test_stage_generator.py, a quarter and an eighth stop included;
       frame at typical.
     - Met. The tests pass. The centring after the bias and capacitor changes
       needed no tap to move, so the drawn taps stay at 13, 18.5, 26.5 and
       38.5 units.
