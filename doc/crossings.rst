Crossings
=========

The three sign-off corners do not reach every crossing of the supply, temperature and passive
ranges. We ran each block's shortest bench once at the crossings below with ``make crossings``
(configuration ``crossings/sasqlo_crossings.toml``, which adds these corners to the sign-off
configuration), outside CI. Every run used the extracted ``qvco_core``. The latest run, on the sources of 27c17fd (AC-coupled varactor sections on ground-referenced lines, the core redrawn for them, 2.2 kohm tail-gate feeds), is the one whose figures stand below. It is ``make crossings`` in the project folder. The history of the earlier runs follows. The first run was made on
the sources of 9cfb739 with 28.7 um fixed capacitors, and the benches that started after the
extraction was flattened (6ed8891) took that netlist, with about 1.5 fF more on each tank node.
Its ``tune`` missed tuning_low at slow_fast_passives, so the fixed capacitors went to 29.2 um. When
the pairs were interdigitated and the dividers moved (4bbb481, fixed capacitors 29.5 um), ``tune``
and ``core`` were run again at every crossing (``signoff sim crossings/sasqlo_crossings.toml core
tune`` at the five crossings). The ``tune`` and ``core`` figures under earlier runs come from that run on 4bbb481
and the rest from the first run. Of those, ``pd`` and ``bias`` hold the core as a load, and were not
run again at the crossings. At the sign-off corners the interdigitated core moved them little
(0.436 against 0.44 uA in power-down at fast_hot, and 50.5 ns of bias start-up at slow_cold in both,
CI runs of 9e42d83 and f2dda41).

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

Run on 27c17fd, extracted core. Tuning edges are band code 3 at vtune 1.0 V and band code 0 at
0.2 V, swing is the worst band and tuning, ``stress`` is the largest terminal voltage at the
crossing and at 1.32 V and -40 C with that crossing's process and passives:

.. list-table::
   :header-rows: 1

   * - Crossing
     - tuning_low (GHz)
     - tuning_high (GHz)
     - swing (mV)
     - stress (V)
     - stress at 1.32 V, -40 C (V)
     - powerdown (uA)
     - bias_startup (ns)
     - core loop gain
   * - slow_cold_high
     - 2.219
     - 2.680
     - 644.5
     - 1.547
     - 1.547
     - 0.0012
     - 72.5
     - 2.11
   * - slow_hot_low
     - 2.186
     - 2.616
     - 466.4
     - not settled
     - 1.547
     - 0.044
     - 85.0
     - 1.99
   * - fast_hot_low
     - 2.357
     - 2.768
     - 459.7
     - 1.303
     - 1.540
     - 0.64
     - 60.0
     - 2.05
   * - slow_fast_passives
     - 2.425, not met
     - 2.877
     - 594.8
     - 1.298
     - 1.572
     - 0.0003
     - 69.9
     - 2.15
   * - fast_slow_passives
     - 2.164
     - 2.577
     - 433.9
     - 1.528
     - 1.518
     - 0.71
     - 65.0
     - 2.02

Adjacent bands overlap by at least 1.53% at every crossing (bands 2 and 3 at fast_hot_low), and
the top of the span reaches the 2.53 GHz aim everywhere. The swing meets the 400 mV limit at every
crossing and misses the 440 mV aim at fast_slow_passives (433.9 mV). The shorter tail-gate feeds
load the tank more than before (its resistance 6 to 8% lower in ``pn`` on the schematic). ``bias_loop_stability``
reads 1.00 at each crossing. Over 20 mismatch samples at each crossing the detector asserts every
time (least margin 71.0 mV at fast_slow_passives) and stays low with the cores off (least margin
164.1 mV at slow_fast_passives). The kit's own check printed no rating excess in any ``stress`` run
that finished.

Misses, each also on the pending list:

- The lowest band at slow_fast_passives reaches 2.425 GHz, 25 MHz short of the 2.40 GHz limit.
  Fast passives lift every band there by about 6% over typical while the nominal setting has to
  stay at 2.44 GHz at typical, and the array spans 19.6% in all. The low edge at fast_hot_low,
  2.357 GHz, meets the limit and misses the 2.35 GHz aim.
- The ``stress`` run at slow_hot_low ended before the tank had settled (0.5% in its last 10 ns), so
  it gave no figure. At 1.08 V its tank nodes stay far below the rating, and the run at 1.32 V and
  -40 C with the same process and passives reads 1.547 V.
- The bias rows under mismatch are held to 10% about the typical corner's current, so they miss at
  the crossings by design, where the current itself moves. They are sign-off rows at typical only.

Earlier runs
------------

The run on add70d8 (one varactor pair on the tank, extracted core). Tuning edges are band code 3 at vtune 0.2 V and band code 0 at
1.0 V, swing is the worst band and tuning, ``stress`` is the largest terminal voltage at the
crossing and at 1.32 V and -40 C with that crossing's process and passives:

.. list-table::
   :header-rows: 1

   * - Crossing
     - tuning_low (GHz)
     - tuning_high (GHz)
     - swing (mV)
     - stress (V)
     - stress at 1.32 V, -40 C (V)
     - powerdown (uA)
     - bias_startup (ns)
     - core loop gain
   * - slow_cold_high
     - 2.133
     - 2.564
     - 665.5
     - 1.561
     - 1.561
     - 0.0011
     - 47.6
     - 2.36
   * - slow_hot_low
     - 2.155
     - 2.516
     - 507.3
     - 1.326
     - 1.561
     - 0.033
     - 55.6
     - 2.14
   * - fast_hot_low
     - 2.301
     - 2.689
     - 467.7
     - 1.325
     - 1.554
     - 0.53
     - 32.8
     - 2.27
   * - slow_fast_passives
     - 2.406, not met
     - 2.766
     - 615.9
     - 1.313
     - 1.584
     - 0.0003
     - 49.1
     - 2.53
   * - fast_slow_passives
     - 2.068
     - 2.489
     - 455.7
     - 1.552
     - 1.534
     - 0.59
     - 32.2
     - 2.13

The swing meets the 440 mV aim at every crossing. The kit's own check printed no rating excess in
any ``stress`` run, and each of them settled. ``bias_loop_stability`` reads 1.00 at each crossing.
Over 20 mismatch samples at each crossing the detector asserts every time (least margin 63.3 mV at
fast_slow_passives) and stays low with the cores off (least margin 167.1 mV at slow_fast_passives).

Misses of that run:

- The lowest band at slow_fast_passives reaches 2.4059 GHz, 5.9 MHz short of the 2.40 GHz limit
  (2.387 GHz before the clamps and the AC-coupled buffers). Which of the two moved it was not
  analysed. The fixed capacitors sit in the drawn core and are resized with the tuning array.
- The top of the span at fast_slow_passives is 2.489 GHz, inside the limit and short of the
  2.53 GHz aim.
- The bias rows under mismatch are held to 10% about the typical corner's current, so they miss at
  the crossings by design, where the current itself moves. They are sign-off rows at typical only.

The run on bd352b8 (clamp shift fixed at about 0.16 V above vdd) gave 239.0 mV of swing at
fast_slow_passives, 362.6 mV at slow_hot_low and 373.2 mV at fast_hot_low, all below the 400 mV
limit, ``amp_ok`` with the cores off in 7 of 100 samples, 1.596 V at slow_fast_passives, 1.32 V,
-40 C, and a ``stress`` run at slow_hot_low that did not settle (design failures, swing lost at the
hot crossings with the clamps, and detector asserted on unbiased buffers).

Rows of ``tune``, ``pd`` and ``bias``, and the ``core`` block bench, before the clamps (sources of 4bbb481 and earlier):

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
     - 2.132
     - 2.540
     - 681
     - 0.0004
     - 40.3
     - 2.36
   * - slow_hot_low
     - 2.173
     - 2.522
     - 475
     - 0.014
     - 40.9
     - 2.14
   * - fast_hot_low
     - 2.310
     - 2.643
     - 463
     - 0.40
     - 26.4
     - 2.27
   * - slow_fast_passives
     - 2.387
     - 2.669
     - 633
     - 0.0001
     - 38.6
     - 2.53
   * - fast_slow_passives
     - 2.084
     - 2.502
     - 408.4
     - 0.44
     - 26.9
     - 2.14

In those runs every locked row was met at every crossing, and ``bias_loop_stability`` read 1.00 at each. The
detector asserts at every one of 20 mismatch samples at each crossing (least margin 37.8 mV at
fast_slow_passives) and stays low with the cores off (least margin 212.7 mV). Adjacent bands
overlap by at least 1.24% at slow_fast_passives, where each band covers only 4.0 to 4.1% (first run).

Misses and near misses of those runs:

- With 28.7 um fixed capacitors the lowest band at slow_fast_passives stopped at 2.408 GHz and
  missed tuning_low. Fast passives lift every band at a slow process, where the varactor range is
  smallest. With 29.2 um it reached 2.395 GHz. The interdigitated core runs 0.26% faster at equal
  capacitors, and with 29.5 um it reaches 2.387 GHz, inside the limit by 13 MHz and short of the
  2.35 GHz aim.
- The buffer swing at fast_slow_passives is 408.4 mV in band code 3 at vtune 0.2 V, inside the
  400 mV limit by 8.4 mV and short of the 440 mV aim. On the mirrored core it was 400.5 mV with
  29.2 um and 405.9 mV with 28.7 um fixed capacitors. Two buffer changes were tried there on the
  sources of 26ab33c. A 14 um input pair gave 402.9 mV, and a 30 um tail (about 8% more current)
  gave 386.6 mV, because the tank holds the input gates at vdd and the outputs then swing down into
  the input pair's triode region. Neither was kept.
- The top of the span at fast_slow_passives is 2.502 GHz, above the 2.48 GHz limit and short of
  the 2.53 GHz aim, and at slow_hot_low 2.522 GHz, also short of the aim.
- The bias rows under mismatch are held to 10% about the typical corner's current, so they miss at
  the crossings by design, where the current itself moves (1.88 to 2.96 mA for the buffers). They
  are sign-off rows at typical only.

Before the tails and buffers were widened, ``tune`` gave 308 mV at slow_hot_low and 358 mV at
fast_hot_low on the schematic (design failures, buffer swing short at the hot crossings).
