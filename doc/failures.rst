Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix. The figures come
from the block benches named in each entry, at the corner given.

Quadrature core
---------------

Tail current factor
   A switched-bias tail was expected to average 1.5 to 3 times its zero-swing current. In ``core`` at
   typical it averaged only 1.1 to 1.2 times, because the 0.5 um tail device is nearly linear above
   threshold and the gate divider passes less than 0.8 of the swing. The tail mirror ratio was set to 20
   a device, giving 2.0 mA a core at zero swing and 2.2 mA running.

Tank swing short at the budgeted current
   At 2.2 mA a core the differential tank swing in ``core`` was 0.53 to 0.62 V against the 0.9 V
   planned. The loaded tank is near 510 ohm differential, and the quadrature phase offset (cos phi near
   0.83) cuts the in-phase current. See the next entry for the fix.

Buffer swing short at the hot crossings
   ``tune`` at slow MOS, 1.08 V and 85 C gave 308 mV at the buffers in band code 3 at vtune 0.2 V,
   and at fast MOS, 1.08 V and 85 C it gave 358 mV. The tank swung only 308 mV at the first crossing,
   and at the second the buffer limited near 500 mV with a 840 mV tank. The tails were widened from
   20 to 26 um, which lifts the zero-swing core current to 2.6 mA, and each buffer went to 2.5 mA
   with 350 ohm loads and a 10 um input pair. The same case then gave 496 and 485 mV, and the active
   current at typical rose to 10.9 mA.

Seed rung down before the tails conducted
   With the tail gates clamped until ``core_en``, each seed fell from 1 mV to about 0.1 uV in ``wake``
   while the gates charged through their 21 kohm feeds. The tail gates now follow ``vb`` from
   ``bias_en`` and the footer alone switches the core current. The lowest envelope after the seed
   is now 0.77 mV (I) and 1.45 mV (Q) at typical, and ``ready`` came 63 ns sooner.

Seed read 1 ns after the edge
   Once the tails ran from the ``core_en`` edge, the coupling had moved energy between the tanks
   within a nanosecond, and the reading 1 ns after the edge gave 0.78 and 2.1 mV. The seed is now each
   tank's first peak within 0.2 ns of its arrival, and the seed capacitors went from 3.0 to 2.8 fF.
   A window fixed at 0.3 ns from the ``core_en`` edge read 0.03 mV at slow_cold, where the seed arrives
   later. At fast_hot the seed reads 1.33 and 1.40 mV, above the 1.2 mV row, which is still open.

Buffer swing short at slow_cold
   With the cores on the constant-gm current, ``tune`` at slow_cold gave 329 mV at the buffers in band
   code 3 at vtune 0.2 V, below the 400 mV limit. The constant-gm current falls to 30.7 uA there
   against 50.2 uA at typical, and the tank swing fell to 272 mV. The cores now take the VGS-over-R
   current, which stays within a few percent of 50 uA over the corners. The worst buffer swing at
   slow_cold rose to 465 mV. The start-up loop gain at fast_hot with 50 uA was 1.92 in ``core``, so
   the cores still start at every corner.

Bias line pulled down before core_en
   While ``core_en`` was low the tail gate clamps pulled ``vb_core`` down through the four 21 kohm
   feeds, to 0.27 V at typical in ``bias``, so the bias wait before ``core_en`` did not settle the core
   bias. A transmission gate on ``core_en`` now opens each core's feed while its gates are clamped, and
   ``vb_core`` settles at 0.68 V.

Power-down leakage of the tails
   With their gates grounded the tails leaked 0.3 uA each at fast_hot, 1.2 uA for both cores, because
   the stack held their drains near vdd. A wide footer on ``core_en`` was put under the tails, which
   brings the core to 0.14 uA.

Footer drop
   A 60 um footer cut the core current by 10%. The footer was widened to 100 um.

Top of the tuning span too low
   With band code 1 as the nominal band the span at typical stopped at 2.56 GHz, short of 2.58 GHz.
   The nominal band was moved to code 2 and the fixed capacitor resized.

No band overlap at slow_cold
   With 120 um varactors the coverage at slow_cold was 3.7% against a 3.7% step, because the lower
   supply shifts the C-V curve. The varactors were widened to 160 um and the fixed capacitor reduced.

Antiphase read as zero phase
   Averaging the rising and falling phases turned +180 and -180 degrees into 0 in an early version of
   the ``core`` bench. The falling phase is now wrapped onto the rising one before the two are averaged.

Early Q seed starts in the opposite rotation
   In ``rotation`` a Q seed a quarter period early lies almost wholly in the opposite rotation. Its
   envelope falls to 0.37 mV (I) and 0.14 mV (Q) at typical while that rotation decays and ours
   grows, and the cores still end with I leading by 90 degrees. The two floor rows of that case are
   listed as open.

Swapped coupling gates lock in antiphase
   With the Q core's coupling gates swapped the two cores lock in antiphase (180 degrees, near
   2.29 GHz) rather than in the reversed rotation. The ``function`` row still catches this wiring, but
   through a 180 degree reading rather than -90 degrees.

Frequency drop with the core extracted
   With ``qvco_core`` drawn and extracted, ``quad`` at typical ran at 2.389 GHz against 2.440 GHz
   on the schematic, below the 2.40 GHz edge of ``function_typical``. The layout adds about 100 fF to
   each tank node (37.8 fF of it from the varactor gate bars to vtune). With fixed capacitors of
   27.2 um instead of 28.4 um a side the extracted core ran at 2.438 GHz. The schematic keeps 28.4 um
   while the macro's benches still run the schematic core (next entry).

Slow extracted benches
   The extracted core makes the whole-macro transients about three times slower than the schematic
   (``quad`` at typical took 4 minutes for a 160 ns record). The ``quad`` and ``tune`` records were
   cut to 120 and 130 ns, which still leaves 40 ns of settled oscillation after the growth from the
   seed. ``wake`` (1.25 us) did not finish within 30 minutes at any corner in the CI run of aac0d74,
   so the macro's benches went back to the schematic core. This is still open.

Bias generator
--------------

Follower in triode at slow_cold
   A 0.73 V pmos diode plus the follower's VGS left no headroom at 1.08 V. The pmos mirror was widened
   to 24u/0.5u and the follower to 40u/0.5u.

Power-down current at fast_hot
   ``bias_gen`` drew 3.4 uA at fast_hot in power-down, because sg13_lv nmos of 0.35 um or longer leaks
   about 11 to 12 nA/um at 85 C against 1.9 nA/um at 0.13 um, and the beta multiplier and the follower
   leaked through their resistor legs. Short buffer tails and diodes, and switches below Rs and Rref,
   bring it to 0.22 uA.

Follower loop phase margin
   The VGS-over-R follower loop first had 17 degrees of phase margin with unity gain at 4.5 GHz. A
   0.49 pF cap_cmim on its fold node makes that node the dominant pole. ``bias`` now shows the loop's
   step response at every corner.

Amplitude detector
------------------

No assertion on a slow ramp
   A cross-coupled load ratio of 1.5 gave so much hysteresis that the detector never asserted on a
   slow amplitude ramp. The ratio is now 1.2.

Threshold spread over corners
   The buffer tail current moves with its headroom while the first replica current was fixed, and the
   threshold spread from 201 to 324 mV. The replica then became a scaled half of the buffer with a
   tapped load, and the threshold spread from 256 to 310 mV in ``detector``.

Replica threshold under mismatch
   Over 20 mismatch samples the 1:37 replica gave assert swings from 92 mV to never, and two samples
   failed. The four 1:37 mirror devices set most of that spread. Each phase now takes its threshold
   from its own buffer outputs through rhigh dividers, one seventh of the load drop above their
   common mode. The assert swing over 20 samples now spans 251 to 310 mV against the 420 mV of the
   smallest tank swing (``detector_margin``).

Bias mismatch on the buffer current
   The 0.6 um buffer diode gave buffer currents from 2.10 to 2.84 mA over 20 samples. A diode of
   2.9 um carrying six times the reference current brings that to 2.34 to 2.70 mA
   (``bias_currents``), at 240 uA more in the generator.

Sequencer and benches
---------------------

Operating point of wake at slow_cold
   The operating point of the powered-down macro with the co-simulated sequencer failed at slow_cold
   (every node read NaN after gmin and source stepping). The macro alone, and the sequencer alone,
   both converged. ``wake`` now ramps the supply from zero with ``pd`` held high and starts the
   transient from that power-on state.

Operating point of bias
   In ``bias`` the operating point with ``bias_en`` low converged only through ngspice's transient
   fallback. The detector's latch floated with no tail current at -40 C. Two pmos switches on the
   bias sense now hold both latch sides at vdd while the bias is off, and gmin stepping converges at
   every corner and crossing.

Repeated time stamps
   A ``wake`` record at slow_cold held time points closer together than the ten digits that ngspice
   wrote, so the meter refused it for a time column that did not increase. The decks now write 15
   digits.

Seed read as one sample
   The tank difference 1 ns after ``core_en`` is a sample of a ringing tank, so a single sample reads
   whatever part of the cycle it falls on. The seed is now the peak of that ringing over one period
   centred 1 ns after the edge, and the seed capacitors were sized for it.

One analysis per co-simulation
   A second ``tran`` in a deck with d_cosim on Icarus gave "This VVP simulation has already run and can
   not be reused" and then ran with no inputs or outputs. Every deck with the sequencer runs a single
   transient, and the seed variants of the rotation check are a bench of their own without the
   sequencer.

Expressions in echo
   ``echo "x = $&{expr}"`` printed the expression as text, so no figure came out. A vector is made with
   ``let`` first and then printed.
