Crossings
=========

The three sign-off corners do not reach every crossing of the supply, temperature and passive
ranges. We ran each block's shortest bench once at the crossings below with ``make crossings``
(configuration ``crossings/sasqlo_crossings.toml``, which adds these corners to the sign-off
configuration). The run was made on the schematic netlists of commit 32031e3 (``qvco_core`` not yet
in place of its children there), outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - Passives
   * - slow_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - slow_hot_low
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_fast_passives
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_slow_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs

Results
-------

Rows of ``tune``, ``pd`` and ``bias``, and the ``core`` block bench:

.. list-table::
   :header-rows: 1

   * - Crossing
     - tuning_low (GHz)
     - tuning_high (GHz)
     - swing (mV)
     - powerdown_current (uA)
     - bias_startup (ns)
     - core loop gain
   * - slow_cold_high
     - 2.139
     - 2.583
     - 724
     - 0.0005
     - 40.3
     - 2.42
   * - slow_hot_low
     - 2.190
     - 2.589
     - 493
     - 0.014
     - 40.9
     - 2.13
   * - fast_hot_low
     - 2.318
     - 2.664
     - 482
     - 0.40
     - 26.3
     - 2.29
   * - slow_fast_passives
     - 2.397
     - 2.633
     - 654
     - 0.0002
     - 38.6
     - 2.60
   * - fast_slow_passives
     - 2.092
     - 2.556
     - 433
     - 0.44
     - 26.8
     - 2.13

Every locked row is met at every crossing, and ``bias_loop_stability`` reads 1.00 at each. The
detector asserts at every one of 20 mismatch samples at each crossing (least margin 37.8 mV at
fast_slow_passives) and stays low with the cores off (least margin 212.7 mV).

Misses against the design aims, each recorded here and not yet mended:

- The lower tuning edge at slow_fast_passives is 2.397 GHz, inside the 2.40 GHz limit by 3 MHz and
  short of the 2.35 GHz aim. Fast passives lift every band at a slow process, where the varactor
  range is smallest.
- The buffer swing at fast_slow_passives is 433 mV, above the 400 mV limit and short of the 440 mV
  aim.
- The bias rows under mismatch are held to 10% about the typical corner's current, so they miss at
  the crossings by design, where the current itself moves (1.88 to 2.96 mA for the buffers). They
  are sign-off rows at typical only.

Before the tails and buffers were widened, ``tune`` gave 308 mV at slow_hot_low and 358 mV at
fast_hot_low (design failures, buffer swing short at the hot crossings).
