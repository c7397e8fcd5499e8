Seed floors, first attempt: coupling pair at 90 um
==================================================

Rows: rotation_seed_floor_i_inverted and the other single-tank seed floors of ``rotation``.

Change: the coupling pair of each core widened from 60 to 90 um, on the schematic, so that the
coupling rejects the wrong rotation faster after a skewed seed.

Run: ``rotation`` at slow_cold on the schematic, with the earlier seeds of 3.0 fF stepped by vdd.

Single-tank floors, before and after the change:

.. list-table::
   :header-rows: 1

   * - Floor
     - Before (mV)
     - After (mV)
   * - I, inverted Q seed
     - 1.00
     - 0.98
   * - Q, inverted Q seed
     - 0.48
     - 0.59
   * - I, early Q seed
     - 0.45
     - 0.496
   * - Q, early Q seed
     - 0.16
     - 0.25

Outcome: every floor still missed 0.5 mV in one case or another. Not kept.
