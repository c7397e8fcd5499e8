Crossings
=========

The three sign-off corners do not reach every crossing of the supply, temperature and passive
ranges. We ran each block's shortest bench once at the crossings below with ``make crossings``
(configuration ``crossings/sasqlo_crossings.toml``, which adds these corners to the sign-off
configuration), outside CI. Every run used the extracted ``qvco_core``. The latest run, on the
sources of bd352b8 (tank clamps, AC-coupled buffers, switching bench mixer), is the one whose
figures stand below. It was the command of ``make crossings`` with ``-j 8`` in the clean clone of
that commit's CI run, and it added ``stress``. The history of the earlier runs follows. The first run was made on
the sources of 9cfb739 with 28.7 um fixed capacitors, and the benches that started after the
extraction was flattened (6ed8891) took that netlist, with about 1.5 fF more on each tank node.
Its ``tune`` missed tuning_low at slow_fast_passives, so the fixed capacitors went to 29.2 um. When
the pairs were interdigitated and the dividers moved (4bbb481, fixed capacitors 29.5 um), ``tune``
and ``core`` were run again at every crossing (``signoff sim crossings/sasqlo_crossings.toml core
tune`` at the five crossings). The ``tune`` and ``core`` figures below come from that run on 4bbb481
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

Run on bd352b8, extracted core. Tuning edges are band code 3 at vtune 0.2 V and band code 0 at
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
     - 2.132
     - 2.562
     - 673.0
     - 1.567
     - 1.567
     - 0.0010
     - 47.6
     - 2.36
   * - slow_hot_low
     - 2.157
     - 2.530
     - 362.6, not met
     - not settled
     - 1.567
     - 0.013
     - 55.6
     - 2.14
   * - fast_hot_low
     - 2.302
     - 2.704
     - 373.2, not met
     - 1.276
     - 1.566
     - 0.32
     - 32.9
     - 2.27
   * - slow_fast_passives
     - 2.405, not met
     - 2.765
     - 619.9
     - 1.317
     - 1.596
     - 0.0003
     - 49.1
     - 2.53
   * - fast_slow_passives
     - 2.065
     - 2.500
     - 239.0, not met
     - 1.501
     - 1.542
     - 0.36
     - 32.2
     - 2.13

The kit's own check printed no rating excess in any ``stress`` run that finished. ``bias_loop_stability``
reads 1.00 at each crossing. The detector asserts at every one of 20 mismatch samples at each
crossing (least margin 63.4 mV at fast_slow_passives).

Misses, each also on the pending list and not yet mended:

- The buffer swing falls below the 400 mV limit at the three hot or low-supply crossings, in band
  code 3 at vtune 0.2 V, the lossiest setting: 239.0 mV at fast_slow_passives, 362.6 mV at
  slow_hot_low and 373.2 mV at fast_hot_low. The run before the clamp gave 408.4, 475 and 463 mV
  there. The clamp threshold sits a fixed 0.16 V above vdd, and at 85 C its exponential onset is
  softer, so the clamps already load the tank at swings well below the threshold. Mending it needs
  a threshold that rises with temperature or with falling vdd, or a regulated centre tap, and
  the 1.596 V at slow_fast_passives, 1.32 V, -40 C leaves no room to raise it at the cold end.
- The lowest band at slow_fast_passives reaches 2.4046 GHz, 4.6 MHz short of the 2.40 GHz limit
  (2.387 GHz before these changes). The cause was not analysed.
- ``detector_off_mismatch`` fails in 6 of 20 samples at slow_hot_low and 1 of 20 at
  slow_fast_passives: ``amp_ok`` rises with the cores off. At slow_cold the same fault came from the
  new buffer gate bias settling about 30 ns after the bias lines and went when its replica current
  was doubled. That it is the cause here was not checked.
- ``stress`` at slow_hot_low ended with the tank still moving by 0.6% over its last 10 ns, so the
  bench printed no figure there. The supply is 1.08 V, so the tank peak is near 1.3 V.
- The bias rows under mismatch are held to 10% about the typical corner's current, so they miss at
  the crossings by design, where the current itself moves. They are sign-off rows at typical only.

Earlier runs
------------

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
