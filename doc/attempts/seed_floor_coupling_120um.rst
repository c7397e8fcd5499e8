Seed floors, third attempt: coupling pair at 120 um
===================================================

Rows: rotation_seed_floor_i_inverted and the other single-tank seed floors of ``rotation``.

Change: the coupling pair of each core at 120 um, twice the switch pair, on the schematic.

Run: ``rotation`` at slow_cold on the schematic, first with the earlier seeds of 3.0 fF stepped
by vdd, then with the 1 mV seeds of the present bench.

Single-tank floors:

.. list-table::
   :header-rows: 1

   * - Floor
     - Before, 1 mV seeds (mV)
     - After, 3.0 fF seeds (mV)
     - After, 1 mV seeds (mV)
   * - I, inverted Q seed
     - 0.95
     - 0.93
     - 0.89
   * - Q, inverted Q seed
     - 0.46
     - 0.67
     - 0.64
   * - I, early Q seed
     - 0.42
     - 0.52
     - 0.497
   * - Q, early Q seed
     - 0.16
     - 0.68
     - 0.64

The late-seed floors were 0.92 and 1.01 mV with the 3.0 fF seeds.

Outcome: the only change that helped, but the I floor with the early seed still missed, and the
core ran 2.9% lower in frequency (2.369 against 2.440 GHz in ``quad`` at typical) at 0.19 mA more,
so the fixed capacitors and the drawn core would have had to be redone. Not kept. The drawn core
that followed interdigitated its pairs. With it, and with the tank clamps of the present design,
every single-tank floor is met except the I floor with the inverted seed (design failures,
envelope dips with skewed seeds, and the pending list).
