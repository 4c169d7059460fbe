.. Written by python/lomar/datasheet.py from the sign-off runs; do not edit.

The figures come from the sign-off runs of the configurations lomar_vga, made
on fc88b5a of 2026-12-25 13:19.

The model's figures at each corner come from the parameter records of the model
bench in the same sign-off runs. The transistors' gains are those of the frame
bench, a step through the whole frame, and the row model_gain compares the
model with the model bench's own AC run of the transistors at 24 dB. The
transistors' offset is the larger bound of mean and three sigma of 30 seeds,
the model's is mean plus three sigma of its 10 seeds. A dash marks a figure
that only the model gives.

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
     - 5.656
     - 5.587
     - 5.697
     - 5.587
     - 5.568
     - 5.527
   * - gain at 12 dB
     - dB
     - 11.585
     - 11.521
     - 11.634
     - 11.533
     - 11.482
     - 11.443
   * - gain at 18 dB
     - dB
     - 17.541
     - 17.514
     - 17.601
     - 17.558
     - 17.416
     - 17.400
   * - gain at 24 dB
     - dB
     - 23.608
     - 23.593
     - 23.684
     - 23.661
     - 23.452
     - 23.442
   * - gain at 24 dB, AC
     - dB
     - 23.608
     - 23.603
     - 23.684
     - 23.677
     - 23.452
     - 23.448
   * - residual offset
     - mV
     - 0.424
     - 0.382
     - 0.417
     - 0.382
     - 0.439
     - 0.390
   * - input noise at 100 kHz
     - nV/rtHz
     - 23.9
     - 23.6
     - 22.6
     - 22.4
     - 25.5
     - 25.1
   * - nonlinearity at 24 dB
     - \%
     - 0.122
     - 0.132
     - 0.180
     - 0.191
     - 0.0780
     - 0.0971
   * - sampled kT/C, input-referred
     - uV
     - 68.7
     - \-
     - 59.3
     - \-
     - 80.2
     - \-
   * - noise with kT/C, rms
     - uV
     - 84.2
     - \-
     - 72.9
     - \-
     - 98.0
     - \-
   * - gate droop in 1 ms
     - mV
     - 0.147
     - \-
     - 0.123
     - \-
     - 0.287
     - \-
