Seed floors, second attempt: switch pair at 80 um
=================================================

Rows: rotation_seed_floor_i_inverted and the other single-tank seed floors of ``rotation``.

Change: the switch pair of each core widened from 60 to 80 um, on the schematic, for more start-up
gain and a faster growth past the null.

Run: ``rotation`` at slow_cold on the schematic, with the earlier seeds of 3.0 fF stepped by vdd.

Single-tank floors, before and after the change:

.. list-table::
   :header-rows: 1

   * - Floor
     - Before (mV)
     - After (mV)
   * - I, inverted Q seed
     - 1.00
     - 0.99
   * - Q, inverted Q seed
     - 0.48
     - 0.43
   * - I, early Q seed
     - 0.45
     - 0.36
   * - Q, early Q seed
     - 0.16
     - 0.16

Outcome: the added drain capacitance slowed the growth instead of speeding it. Not kept.
