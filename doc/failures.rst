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
   At 2.2 mA a core the differential tank swing is 0.53 to 0.62 V against the 0.9 V planned. The loaded
   tank is near 510 ohm differential, and the quadrature phase offset (cos phi near 0.83) cuts the
   in-phase current. This is still open. The buffer swing row is met at typical with margin, and the
   other corners are in the ``tune`` results.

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

Swapped coupling gates lock in antiphase
   With the Q core's coupling gates swapped the two cores lock in antiphase (180 degrees, near
   2.29 GHz) rather than in the reversed rotation. The ``function`` row still catches this wiring, but
   through a 180 degree reading rather than -90 degrees.

Sequencer and benches
---------------------

One analysis per co-simulation
   A second ``tran`` in a deck with d_cosim on Icarus gave "This VVP simulation has already run and can
   not be reused" and then ran with no inputs or outputs. Every deck with the sequencer runs a single
   transient, and the seed variants of the rotation check are a bench of their own without the
   sequencer.

Expressions in echo
   ``echo "x = $&{expr}"`` printed the expression as text, so no figure came out. A vector is made with
   ``let`` first and then printed.
