.. Written by python/lomar/droop.py (make droop). Do not edit.

The droop runs were made on 0987d7b of 2026-12-25 19:55 at fast_hot, schematic
for the bias and divider and extracted for the slice's leaves. The transistor
figures come from the droop bench, the model's from the model bench at the same
corner.

The table gives stage one's gate common-mode droop and the changes in
input-referred offset and gain against the auto-zero frame.

.. list-table::
   :header-rows: 1

   * - hold after auto-zero
     - gate droop, transistors (mV)
     - gate droop, model (mV)
     - offset change (mV)
     - gain change (dB)
   * - 1 ms
     - 0.259
     - 0.237
     - +0.0004
     - -0.0009
   * - 10 ms
     - 2.581
     - 2.367
     - +0.0021
     - -0.0025
