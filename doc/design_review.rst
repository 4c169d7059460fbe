==========================
lomar-vga design review
==========================

1 Review of the plan
====================

The plan was reviewed before any circuit was designed. Each finding below was
fixed in the plan and then in the first cut, and each names the run or test
that shows it closed. The figures come from the schematic with estimated wire
loads, from ``signoff run signoff/lomar_vga.toml`` unless the run column names
a scratch run, and are given at typical (tt, 1.8 V, 27 C) unless stated.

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
       1.122 V (stage two) in the frame's amplifying phase.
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
     - Frames met at slow_cold (4 frames, wake-up 1.39 us). The test-step frame
       is not run, because the test modes are not built.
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
     - logic bench cases, and a transistor frame pair with tm_step.
     - Not run. The test modes are not built and stand in the pending list.
   * - DR-9
     - In power-down the outputs float and the off switch leaks the stored
       charge at 85 C.
     - medium
     - The outputs are pulled to vssa in power-down. The sequencer keeps pd
       low through a bypass frame.
     - frame bench (first frame from power-down); droop target at fast_hot.
     - Pull-downs built and the first frame met. The droop target is not built
       (pending), nor is bypass.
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
     - Frame gains within 0.13 dB of nominal. The model bench is not built.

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
     - none, the test modes are not built.
     - The rule is written in lomar_seq.sv and the case stands in the pending
       list. The auto-zero switches' PMOS wells sit at vdda, so their junctions
       cannot discharge the gates while the outputs are pulled low.
