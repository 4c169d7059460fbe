.. Written by python/lomar/datasheet.py from the sign-off runs; do not edit.

The figures come from the sign-off runs of the configurations lomar_vga, made
on 7ad6517 of 2026-12-25 19:24.

The model's figures at each corner come from the parameter records of the model
bench in the same sign-off runs. The transistors' gains are those of the frame
bench, a step through the whole frame, and the row model_gain compares the
model with the model bench's own AC run of the transistors at 24 dB. The
transistors' offset is the larger bound of mean and three sigma of 30 seeds,
the model's is mean plus three sigma of its 10 seeds. The model's nonlinearity
is taken over the span that the linearity bench reached at the same corner. The
sampled noise is what is frozen when az2 falls, stage two's kT/C and stage
one's output noise held on C2, both referred to the input. A dash marks a
figure that only the model gives.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - typical, model
     - typical, transistors
     - slow_cold, model
     - slow_cold, transistors
     - fast_hot, model
     - fast_hot, transistors
   * - gain at 6 dB
     - dB
     - 6.156
     - 6.065
     - 6.191
     - 6.058
     - 6.084
     - 6.025
   * - gain at 12 dB
     - dB
     - 12.054
     - 11.970
     - 12.098
     - 11.976
     - 11.965
     - 11.910
   * - gain at 18 dB
     - dB
     - 17.966
     - 17.932
     - 18.024
     - 17.974
     - 17.852
     - 17.831
   * - gain at 24 dB
     - dB
     - 23.969
     - 23.955
     - 24.046
     - 24.024
     - 23.821
     - 23.812
   * - gain at 24 dB, AC
     - dB
     - 23.969
     - 23.970
     - 24.046
     - 24.044
     - 23.821
     - 23.823
   * - residual offset
     - mV
     - 0.246
     - 0.222
     - 0.235
     - 0.215
     - 0.264
     - 0.232
   * - input noise at 100 kHz
     - nV/rtHz
     - 20.5
     - 20.3
     - 19.5
     - 19.3
     - 21.7
     - 21.5
   * - nonlinearity at 24 dB
     - \%
     - 0.160
     - 0.174
     - 0.220
     - 0.235
     - 0.112
     - 0.139
   * - sampled noise, input-referred
     - uV
     - 48.3
     - \-
     - 42.2
     - \-
     - 56.6
     - \-
   * - stage two's kT/C in it
     - uV
     - 15.6
     - \-
     - 13.3
     - \-
     - 18.6
     - \-
   * - stage one's noise on C2 in it
     - uV
     - 45.7
     - \-
     - 40.0
     - \-
     - 53.4
     - \-
   * - noise with the sampled part, rms
     - uV
     - 65.1
     - \-
     - 56.7
     - \-
     - 75.9
     - \-
   * - gate droop in 1 ms
     - mV
     - 0.120
     - \-
     - 0.0994
     - \-
     - 0.237
     - \-
