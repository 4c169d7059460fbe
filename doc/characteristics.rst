.. Written by python/lomar/datasheet.py from the sign-off runs; do not edit.

The figures come from the sign-off runs of the configurations lomar_vga and
vga_slice, made on 38a586b of 2026-12-25 15:13.

Every row of the specification is listed below, the project's own rows after
those of the limits files. Min and max are taken over the three corners
(typical, slow_cold and fast_hot), and for a 3-sigma row over the lower and
upper bounds of its samples at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
     - Limit
     - Unit
     - Source
     - Status
   * - LED frames, one at each gain setting, settled and within gain tolerance, at typical
     - 4
     - 4
     - 4
     - at least 4
     - frames
     - schematic
     - met
   * - LED frames, one at each gain setting, settled and within gain tolerance
     - 4
     - 4
     - 4
     - at least 4
     - frames
     - schematic
     - met
   * - Power-down release to output within 0.5% of final, whole circuit
     - 1.32
     - 1.36
     - 1.41
     - at most 3
     - us
     - schematic
     - met
   * - Gain at the 6 dB setting
     - 5.97
     - 6.06
     - 6.08
     - 4.5 to 7.5
     - dB
     - schematic
     - met
   * - Gain at the 12 dB setting
     - 11.89
     - 11.97
     - 11.98
     - 10.5 to 13.5
     - dB
     - schematic
     - met
   * - Gain at the 18 dB setting
     - 17.90
     - 17.94
     - 17.94
     - 16.5 to 19.5
     - dB
     - schematic
     - met
   * - Gain at the 24 dB setting
     - 23.90
     - 23.98
     - 23.98
     - 22.5 to 25.5
     - dB
     - schematic
     - met
   * - Gain step from the 6 dB to the 12 dB setting
     - 5.89
     - 5.91
     - 5.93
     - 5.6 to 6.4
     - dB
     - schematic
     - met
   * - Gain step from the 12 dB to the 18 dB setting
     - 5.93
     - 5.97
     - 6.00
     - 5.6 to 6.4
     - dB
     - schematic
     - met
   * - Gain step from the 18 dB to the 24 dB setting
     - 6.00
     - 6.04
     - 6.07
     - 5.6 to 6.4
     - dB
     - schematic
     - met
   * - Input-referred residual offset after auto-zero, untrimmed, 24 dB, mean plus three sigma
     - -0.304
     - -0.293 to 0.270
     - 0.280
     - -1 to 1
     - mV
     - schematic
     - met
   * - Stretch: residual offset, mean plus three sigma
     - -0.304
     - -0.293 to 0.270
     - 0.280
     - -0.3 to 0.3
     - mV
     - schematic
     - stretch missed
   * - Input noise at 100 kHz, 24 dB, amplifying phase, .noise without sampled kT/C
     - 19.8
     - 20.9
     - 22.1
     - at most 40
     - nV/rtHz
     - schematic
     - met
   * - Common-mode feedback phase margin, worst stage, phase and gain setting
     - 67.4
     - 69.3
     - 71.9
     - at least 55
     - deg
     - schematic
     - met
   * - Phase margin of each stage in its auto-zero feedback loop, worst case
     - 92.8
     - 94.3
     - 95.6
     - at least 55
     - deg
     - schematic
     - met
   * - Power-down release to bias current within 1% of final, from every initial state
     - 272
     - 334
     - 334
     - at most 1000
     - ns
     - schematic
     - met
   * - Active supply current, amplifying phase, at typical
     - 220
     - 220
     - 220
     - at most 300
     - uA
     - schematic
     - met
   * - Power-down supply current, at fast\_hot
     - 0.372
     - \-
     - 0.372
     - at most 1
     - uA
     - schematic
     - met
   * - Stretch: transfer nonlinearity over 600 mVpp differential output at 24 dB
     - 0.123
     - 0.155
     - 0.219
     - at most 0.3
     - \%
     - schematic
     - met
   * - Model against transistors, gain at the 24 dB setting
     - 0.000580
     - 0.00188
     - 0.00350
     - at most 0.3
     - dB
     - model against schematic
     - met
   * - Sequencer self-checking bench against its reference model
     - 0
     - 0
     - 0
     - at most 0
     - checks
     - RTL
     - met
   * - Sequencer outputs unknown after reset, Icarus
     - 0
     - 0
     - 0
     - at most 0
     - outputs
     - RTL
     - met
   * - Sequencer routed by the kit's stock flow
     - 0
     - 0
     - 0
     - at most 0
     - violations
     - routed layout
     - met
   * - Worst setup slack, slow corner, 5% derate
     - 4.29
     - 4.29
     - 4.29
     - at least 0
     - ns
     - routed layout
     - met
   * - Worst hold slack, slow corner, 5% derate
     - 0.544
     - 0.544
     - 0.544
     - at least 0
     - ns
     - routed layout
     - met
   * - Worst setup slack, fast corner, 5% derate
     - 4.81
     - 4.81
     - 4.81
     - at least 0
     - ns
     - routed layout
     - met
   * - Worst hold slack, fast corner, 5% derate
     - 0.108
     - 0.108
     - 0.108
     - at least 0
     - ns
     - routed layout
     - met
   * - Either stage's output common mode from vocm, amplifying phase
     - 0.101
     - 0.101
     - 5.89
     - at most 50
     - mV
     - schematic
     - met
   * - Gain at the 24 dB setting over the mismatch samples, mean minus and plus three sigma
     - 23.27
     - 23.42 to 24.56
     - 24.69
     - 22.5 to 25.5
     - dB
     - schematic
     - met
   * - Input noise again at 85 C, so high-resistance passives also run hot
     - 22.1
     - 23.2
     - 24.3
     - at most 40
     - nV/rtHz
     - schematic
     - met
   * - Internal test step settled within 0.5% of its size in the last 200 ns of the frame
     - 0
     - 0
     - 0
     - at most 0.5
     - \%
     - schematic
     - met
   * - Test step of a bypass frame against that of the auto-zero frame before it
     - 0.00359
     - 0.00435
     - 0.00478
     - -0.1 to 0.1
     - dB
     - schematic
     - met
   * - Input-referred baseline of a bypass frame against its auto-zero frame, tm\_step raised between them
     - -0.00582
     - -0.00582
     - -0.00525
     - -0.1 to 0.1
     - mV
     - schematic
     - met
   * - Input-referred baseline of a bypass frame against its auto-zero frame, tm\_step dropped between them
     - -0.00611
     - -0.00582
     - -0.00525
     - -0.1 to 0.1
     - mV
     - schematic
     - met
   * - Input-referred baseline of a bypass frame against its auto-zero frame, gain code changed between them
     - -0.00602
     - -0.00589
     - -0.00532
     - -0.1 to 0.1
     - mV
     - schematic
     - met
   * - Every frame settled within 0.5% before valid rises, worst frame
     - 0.218
     - 0.264
     - 0.305
     - at least 0
     - us
     - schematic
     - met
   * - Gate common mode before the LED pulse, worst stage and frame, from the tied value of the small-signal benches
     - 0.651
     - 0.651
     - 1.62
     - at most 10
     - mV
     - schematic
     - met
   * - Stretch: differential output span of the linearity staircase at 24 dB
     - 603
     - 603
     - 603
     - at least 600
     - mV
     - schematic
     - met
   * - Extracted stage one, worst gain error from its share (3, 6, 9, 12 dB) over the four settings, loaded by stage two's input
     - 0.209
     - 0.209
     - 0.231
     - at most 1.5
     - dB
     - extracted
     - met
