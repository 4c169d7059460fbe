.. Written by python/lomar/datasheet.py from the sign-off runs; do not edit.

The figures come from the sign-off runs of the configurations lomar_vga and
vga_slice, made on 7ad6517 of 2026-12-25 19:24.

Every row of the specification is listed below, the project's own rows after
those of the limits files. Min, typical and max are taken over the three
corners (typical, slow_cold and fast_hot), whether or not the row's limit
applies at all of them, and for a 3-sigma row over the lower and upper bounds
of its samples at each corner. A limit that applies at fewer corners names
them, and the status judges those corners alone. A figure at a corner where its
row is not judged is read from the log of the bench's run there, and a corner
at which the bench did not run is named in the status.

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
   * - LED frames, one at each gain setting, settled and within gain tolerance
     - 4
     - 4
     - 4
     - at least 4 at typical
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
     - 1.37
     - 1.41
     - at most 3
     - us
     - schematic
     - met
   * - Gain at the 6 dB setting
     - 6.03
     - 6.06
     - 6.06
     - 4.5 to 7.5
     - dB
     - schematic
     - met
   * - Gain at the 12 dB setting
     - 11.91
     - 11.97
     - 11.98
     - 10.5 to 13.5
     - dB
     - schematic
     - met
   * - Gain at the 18 dB setting
     - 17.83
     - 17.93
     - 17.97
     - 16.5 to 19.5
     - dB
     - schematic
     - met
   * - Gain at the 24 dB setting
     - 23.81
     - 23.95
     - 24.02
     - 22.5 to 25.5
     - dB
     - schematic
     - met
   * - Gain step from the 6 dB to the 12 dB setting
     - 5.88
     - 5.91
     - 5.92
     - 5.6 to 6.4
     - dB
     - schematic
     - met
   * - Gain step from the 12 dB to the 18 dB setting
     - 5.92
     - 5.96
     - 6.00
     - 5.6 to 6.4
     - dB
     - schematic
     - met
   * - Gain step from the 18 dB to the 24 dB setting
     - 5.98
     - 6.02
     - 6.05
     - 5.6 to 6.4
     - dB
     - schematic
     - met
   * - Input-referred residual offset after auto-zero, untrimmed, 24 dB, mean plus three sigma
     - -0.232
     - -0.222 to 0.185
     - 0.195
     - -1 to 1
     - mV
     - schematic
     - met
   * - Stretch: residual offset, mean plus three sigma
     - -0.232
     - -0.222 to 0.185
     - 0.195
     - -0.3 to 0.3
     - mV
     - schematic
     - met
   * - Input noise at 100 kHz, 24 dB, amplifying phase, .noise without sampled kT/C
     - 19.3
     - 20.3
     - 21.5
     - at most 40
     - nV/rtHz
     - schematic
     - met
   * - Common-mode feedback phase margin, worst stage, phase and gain setting
     - 66.2
     - 67.6
     - 69.4
     - at least 55
     - deg
     - schematic
     - met
   * - Phase margin of each stage in its auto-zero feedback loop, worst case
     - 95.4
     - 96.2
     - 97.2
     - at least 55
     - deg
     - schematic
     - met
   * - Power-down release to bias current within 1% of final, from every initial state
     - 183
     - 197
     - 197
     - at most 1000
     - ns
     - schematic
     - met
   * - Active supply current, amplifying phase
     - 162
     - 209
     - 280
     - at most 300 at typical
     - uA
     - schematic
     - met
   * - Power-down supply current
     - 0.000609
     - 0.00407
     - 0.372
     - at most 1 at fast\_hot
     - uA
     - schematic
     - met
   * - Stretch: transfer nonlinearity over 600 mVpp differential output at 24 dB
     - 0.139
     - 0.174
     - 0.235
     - at most 0.3
     - \%
     - schematic
     - met
   * - Model against transistors, gain at the 24 dB setting
     - 0.000669
     - 0.000669
     - 0.00240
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
     - 0.673
     - 0.673
     - 6.17
     - at most 50
     - mV
     - schematic
     - met
   * - Gain at the 24 dB setting over the mismatch samples, mean minus and plus three sigma
     - 23.57
     - 23.66 to 24.29
     - 24.44
     - 22.5 to 25.5
     - dB
     - schematic
     - met
   * - Power-down supply current again at every corner
     - 0.000609
     - 0.00407
     - 0.372
     - at most 1
     - uA
     - schematic
     - met
   * - Input noise again at 85 C, so high-resistance passives also run hot
     - 21.5
     - 22.6
     - 23.5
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
     - 0.000325
     - 0.000756
     - 0.000974
     - -0.1 to 0.1
     - dB
     - schematic
     - met
   * - Input-referred baseline of a bypass frame against its auto-zero frame, tm\_step raised between them
     - -0.00117
     - -0.000940
     - -0.000482
     - -0.1 to 0.1
     - mV
     - schematic
     - met
   * - Input-referred baseline of a bypass frame against its auto-zero frame, tm\_step dropped between them
     - -0.00129
     - -0.000862
     - -0.000562
     - -0.1 to 0.1
     - mV
     - schematic
     - met
   * - Input-referred baseline of a bypass frame against its auto-zero frame, gain code changed between them
     - -0.00128
     - -0.00102
     - -0.000562
     - -0.1 to 0.1
     - mV
     - schematic
     - met
   * - Every frame settled within 0.5% before valid rises, worst frame
     - 0.212
     - 0.259
     - 0.301
     - at least 0
     - us
     - schematic
     - met
   * - Gate common mode before the LED pulse, worst stage and frame, from the tied value of the small-signal benches
     - 0.632
     - 0.632
     - 1.07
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
     - 0.160
     - 0.182
     - 0.245
     - at most 1.5
     - dB
     - extracted
     - met
