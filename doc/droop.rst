.. Written by python/lomar/droop.py (make droop). Do not edit.

The droop runs were made on 384c963 of 2026-12-25 13:06 at fast_hot, schematic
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
     - 0.305
     - 0.287
     - -0.0032
     - +0.0039
   * - 10 ms
     - 3.039
     - 2.871
     - +0.0027
     - +0.0022
