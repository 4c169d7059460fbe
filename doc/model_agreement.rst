.. Written by python/lomar/datasheet.py from the sign-off runs; do not edit.

The figures come from the sign-off runs of the configurations lomar_vga, made
on 38a586b of 2026-12-25 15:13.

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
     - 6.132
     - 6.057
     - 6.082
     - 5.965
     - 6.127
     - 6.082
   * - gain at 12 dB
     - dB
     - 12.041
     - 11.971
     - 12.001
     - 11.893
     - 12.018
     - 11.976
   * - gain at 18 dB
     - dB
     - 17.968
     - 17.940
     - 17.942
     - 17.898
     - 17.921
     - 17.904
   * - gain at 24 dB
     - dB
     - 23.994
     - 23.980
     - 23.987
     - 23.965
     - 23.911
     - 23.902
   * - gain at 24 dB, AC
     - dB
     - 23.994
     - 23.992
     - 23.987
     - 23.984
     - 23.911
     - 23.911
   * - residual offset
     - mV
     - 0.258
     - 0.293
     - 0.243
     - 0.286
     - 0.278
     - 0.304
   * - input noise at 100 kHz
     - nV/rtHz
     - 21.1
     - 20.9
     - 20.0
     - 19.8
     - 22.3
     - 22.1
   * - nonlinearity at 24 dB
     - \%
     - 0.137
     - 0.155
     - 0.199
     - 0.219
     - 0.0911
     - 0.123
   * - sampled noise, input-referred
     - uV
     - 50.7
     - \-
     - 44.4
     - \-
     - 59.1
     - \-
   * - stage two's kT/C in it
     - uV
     - 16.9
     - \-
     - 14.6
     - \-
     - 19.9
     - \-
   * - stage one's noise on C2 in it
     - uV
     - 47.7
     - \-
     - 41.9
     - \-
     - 55.7
     - \-
   * - noise with the sampled part, rms
     - uV
     - 67.6
     - \-
     - 59.1
     - \-
     - 78.6
     - \-
   * - gate droop in 1 ms
     - mV
     - 0.143
     - \-
     - 0.120
     - \-
     - 0.279
     - \-
