.. Written by python/lomar/datasheet.py from the sign-off runs; do not edit.

The figures come from the sign-off runs of the configurations lomar_vga and
vga_slice, made on fc88b5a of 2026-12-25 13:19.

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
     - 1.40
     - at most 3
     - us
     - schematic
     - met
   * - Gain at the 6 dB setting
     - 5.53
     - 5.59
     - 5.59
     - 4.5 to 7.5
     - dB
     - schematic
     - met
   * - Gain at the 12 dB setting
     - 11.44
     - 11.52
     - 11.53
     - 10.5 to 13.5
     - dB
     - schematic
     - met
   * - Gain at the 18 dB setting
     - 17.40
     - 17.51
     - 17.56
     - 16.5 to 19.5
     - dB
     - schematic
     - met
   * - Gain at the 24 dB setting
     - 23.44
     - 23.59
     - 23.66
     - 22.5 to 25.5
     - dB
     - schematic
     - met
   * - Gain step from the 6 dB to the 12 dB setting
     - 5.92
     - 5.93
     - 5.95
     - 5.6 to 6.4
     - dB
     - schematic
     - met
   * - Gain step from the 12 dB to the 18 dB setting
     - 5.96
     - 5.99
     - 6.02
     - 5.6 to 6.4
     - dB
     - schematic
     - met
   * - Gain step from the 18 dB to the 24 dB setting
     - 6.04
     - 6.08
     - 6.10
     - 5.6 to 6.4
     - dB
     - schematic
     - met
   * - Input-referred residual offset after auto-zero, untrimmed, 24 dB, mean plus three sigma
     - -0.388
     - -0.377 to 0.382
     - 0.390
     - -1 to 1
     - mV
     - schematic
     - met
   * - Stretch: residual offset, mean plus three sigma
     - -0.388
     - -0.377 to 0.382
     - 0.390
     - -0.3 to 0.3
     - mV
     - schematic
     - stretch missed
   * - Input noise at 100 kHz, 24 dB, amplifying phase, .noise without sampled kT/C
     - 22.4
     - 23.6
     - 25.1
     - at most 40
     - nV/rtHz
     - schematic
     - met
   * - Common-mode feedback phase margin, worst stage, phase and gain setting
     - 68.0
     - 69.9
     - 72.5
     - at least 55
     - deg
     - schematic
     - met
   * - Phase margin of each stage in its auto-zero feedback loop, worst case
     - 93.2
     - 94.9
     - 96.5
     - at least 55
     - deg
     - schematic
     - met
   * - Power-down release to bias current within 1% of final, from every initial state
     - 222
     - 228
     - 254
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
     - 0.0971
     - 0.132
     - 0.191
     - at most 0.3
     - \%
     - schematic
     - met
   * - Model against transistors, gain at the 24 dB setting
     - 0.00443
     - 0.00531
     - 0.00656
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
     - 0.547
     - 0.547
     - 0.547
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
     - 0.107
     - 0.107
     - 0.107
     - at least 0
     - ns
     - routed layout
     - met
   * - Either stage's output common mode from vocm, amplifying phase
     - 0.117
     - 0.117
     - 6.07
     - at most 50
     - mV
     - schematic
     - met
   * - Input noise again at 85 C, so high-resistance passives also run hot
     - 25.1
     - 26.2
     - 27.3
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
     - 0.00368
     - 0.00448
     - 0.00500
     - -0.1 to 0.1
     - dB
     - schematic
     - met
   * - Every frame settled within 0.5% before valid rises, worst frame
     - 0.225
     - 0.270
     - 0.310
     - at least 0
     - us
     - schematic
     - met
   * - Extracted stage one, worst gain error from its share (3, 6, 9, 12 dB) over the four settings, loaded by stage two's input
     - 0.407
     - 0.428
     - 0.483
     - at most 1.5
     - dB
     - extracted
     - met
