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
   within a nanosecond, and the reading 1 ns after the edge gave 0.78 and 2.1 mV. Reading each tank's
   first peak within 0.2 ns of the seed's arrival did no better. That peak already holds the growth
   of running cores, and it spread from 0.81 mV at slow_cold to 1.55 mV at fast_hot on the extracted
   core, also because the seed step followed the supply and its ideal capacitor did not follow the
   MIM corner. The seed now steps from its own 1.2 V supply through a 2.35 fF cap_cmim, and the
   ``seed`` bench reads the kick with the cores held off. It gives 0.99 to 1.03 mV at the three
   corners, and ``wake`` keeps the floor rows, which show that the seed survives until the growth.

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

Envelope dips with skewed seeds
   In ``rotation`` an inverted Q seed holds both rotations equally, and a Q seed a quarter period
   early lies mostly in the opposite one. The seeds of ``wake`` land on both tanks at the same
   instant and so hold both rotations too. While the wrong rotation decays and ours grows, the two
   beat at the difference of their frequencies, and one tank's envelope can pass through a near
   null while the other tank holds the energy. The cores still end with I leading by 90 degrees in
   every case. The depth of the null depends on where it falls in the growth, and it moved by a
   factor of two or more with each change of the fixed capacitors and of the extraction. On the
   extracted core with 29.2 um fixed capacitors and 1 mV seeds (CI run of 26ab33c) the single-tank
   floors reach 0.499 mV in ``wake`` (I, fast_hot), and in ``rotation`` 0.40 mV (Q, inverted seed,
   slow_cold), 0.06 mV (I, early seed, fast_hot) and 0.27 mV (Q, early seed, typical). The RMS of
   the two tank envelopes has no such null, because the two rotations are orthogonal in the pair
   and their energies add. It stays at 0.51 mV or more in every run, and the rows
   ``wake_seed_floor`` and ``rotation_seed_floor_inverted``, ``_early`` and ``_late`` hold it.
   Three design attempts were run with ``rotation`` at slow_cold on the schematic, with the earlier
   seeds of 3.0 fF stepped by vdd (floors in mV for I and Q with the inverted seed, then I and Q
   with the early seed):

   * Before any change: 1.00, 0.48, 0.45 and 0.16.
   * Coupling pair from 60 to 90 um: 0.98, 0.59, 0.496 and 0.25.
   * Switch pair from 60 to 80 um: 0.99, 0.43, 0.36 and 0.16. The growth was slower, not faster.
   * Coupling pair at 120 um, twice the switch pair: 0.93, 0.67, 0.52 and 0.68, with the late-seed
     floors at 0.92 and 1.01. With the 1 mV seeds of the present bench the same design gives 0.89,
     0.64, 0.497 and 0.64, against 0.95, 0.46, 0.42 and 0.16 before the change. It runs 2.9% lower
     in frequency (2.369 against 2.440 GHz in ``quad`` at typical) at 0.19 mA more, so the fixed
     capacitors and the drawn core would have to be redone.

   Stronger coupling rejects the wrong rotation faster and is the only change that helped. It was
   not carried into the drawn core, and the four single-tank rows stayed open.

   With the pairs interdigitated and 29.5 um fixed capacitors (CI run of 9e42d83) those four rows
   were met and two others missed, both at slow_cold: the I floor with the inverted seed at
   0.39 mV and the Q floor with the late seed at 0.45 mV. In both the tank envelope reaches 3 to
   4 mV within the first period after the edge and passes 10 mV within 3 ns, so the null lies in
   the first nanoseconds of a fast start rather than in a long ring-down. The RMS rows stayed met,
   at 0.64 mV or more.

Swapped coupling gates lock in antiphase
   With the Q core's coupling gates swapped the two cores lock in antiphase (180 degrees, near
   2.29 GHz) rather than in the reversed rotation. The ``function`` row still catches this wiring, but
   through a 180 degree reading rather than -90 degrees.

Planted coupling swap caught by LVS
   A first attempt at the planted swap moved the crossover vias of the drawn core, and LVS
   failed before any rotation row ran. The patch now swaps the Q coupling pair's inputs in the
   schematic and the two feeds from the I hub in the layout together. LVS then matches, and the
   cores lock at 179.7 degrees in ``rotation`` at typical (extracted core).

Frequency drop with the core extracted
   With ``qvco_core`` drawn and extracted, ``quad`` at typical ran at 2.389 GHz against 2.440 GHz
   on the schematic, below the 2.40 GHz edge of ``function_typical``. Most of that drop was not
   wiring. Magic writes every 5 um finger as a transistor of its own, and the kit's model gives a
   single finger more gate capacitance than the same finger inside a multi-finger device. In a short
   AC deck at 2.44 GHz, twelve single fingers of the switch pair came to 113 fF against 91 fF for one
   device with ng=12, and 32 varactor fingers to 421 fF against 390 fF. The fingers of each
   transistor are now merged back into one instance with ng and the summed junction areas
   (``layout/merge_fingers.py``), which is the form the schematic uses. The merged extraction ran at
   2.452 GHz with 28.4 um fixed capacitors, and 28.7 um brought it to 2.439 GHz (``quad``, typical,
   extracted core). The fixed capacitors later went to 29.2 um for the crossings (Crossings,
   results), and to 29.5 um when the pairs were interdigitated, whose core ran 0.26% faster at
   29.2 um (``core_start``, typical, extracted core).

Slow extracted benches
   Finger by finger the extracted core held 336 transistors against 30 in the schematic, and the
   whole-macro transients ran about three times slower (``quad`` at typical took 185 s against 50 s).
   ``wake`` did not finish within 30 minutes at any corner in the CI run of aac0d74. With the fingers
   merged, ``quad`` takes 56 s and ``wake`` 14 to 17 minutes a corner (CI run of f2dda41), so every
   macro bench now runs on the extracted core.

Hierarchical extraction unbalanced I and Q
   Extracted cell by cell, the drawn core gave the I and Q tank nodes 1.46 fF apart with 28.7 um
   fixed capacitors, and 0.18 fF apart with 28.4 um. Mirroring every generated cell with its core
   left 1.12 fF. Flattening the core before extraction alone removed the difference, so we take the
   cause to be Magic's hierarchical treatment of the coupling between the generated cells and the
   parent's wiring. The flattened extraction gives 0.24 fF for I against Q and 0.04 fF for p
   against n, as sign-off's own flat extraction of the 28.4 um layout did.

Gate contacts of interdigitated fingers
   The first interdigitated rows took each pair as one generator cell with its gates left
   unjoined. At a 0.13 um length the generator then draws a 0.43 um Metal1 pad on every finger at
   a 0.51 um pitch, and the kit's deck found the pads 0.08 um apart (M1.b) and their Metal2 stubs
   under the minimum area (M2.d). Each group of fingers with one gate is now its own generator cell
   with its gates joined and a contact on one side only, and neighbouring cells overlap on their
   shared strip. A groups and B groups take opposite sides where they share a strip, and the
   isolation and dummy fingers the side that no neighbour uses.

Strip vias of mixed generator cells
   With the isolation and dummy fingers drawn without a gate via, 704 Via1 spacing errors (V1.b)
   and 108 Metal2 notches (M2.b) came up on the strips that they share with the A and B groups: the
   generator places a strip's via column differently when the gate has a via. Every cell in a row
   now has the same gate-via setting, and the isolation and dummy gates get a Metal2 patch to the
   minimum area.

Coupling feeds to the wrong gates
   LVS of the first interdigitated core reported sp and sn of both cores wired differently: the
   table of the four feeds had each line's target side inverted, so every coupling gate took the
   opposite tank of its own pair. With the sides corrected LVS matches. The planted swap of the Q
   coupling now edits that table.

Divider capacitors at the centre
   With the shunt capacitors of the two tail dividers 1.2 um apart across the axis, their TopMetal1
   plates broke TM1.b (1.64 um). They now sit 1.7 um apart.

Skew sensitivity of the interdigitated core
   ``make skew`` on the interdigitated core gave 0.415 degree per percent of extra capacitance on
   the I tank, against 0.093 on the mirrored core it replaced (both typical, extracted, run on the
   same sources apart from the layout and 29.5 against 29.2 um fixed capacitors). On the schematic the
   same runs gave 0.40 with the isolation and dummy fingers, 0.34 with two isolation fingers in place
   of six, 0.30 with none, and 0.25 for the schematic before this change, so the added capacitance on
   the sources of the switch pair raises the sensitivity. The mirrored core's extraction did better
   than its own schematic; the feed lines there ran side by side without shields, and whether their
   coupling between the I and Q tanks caused that was not tested. The figure is inside the plan's aim
   of 1 degree per percent and was kept.

Tank nodes past the kit's rating
   The tank centre taps sit at vdd, so a tank node peaks at vdd plus half the differential swing.
   With the cores free to swing, band code 0 at ``vtune`` 1.0 V peaked at 1.853 V at ff, 1.32 V and
   -40 C (1.012 V differential) and at 1.692 V even at typical process, 1.2 V and -40 C, against the
   1.6 V that the sg13_lv cards allow between any two terminals (short growth runs of the whole
   macro on the extracted core, outside CI, on the sources of 34e9056 with the bank inverters
   already on ``vb``). Three ways of holding the amplitude were run on the same
   growth deck (``core_en`` at 20 ns, 100 ns record):

   * An amplitude loop on the footer gates, with followers on the four tank nodes into a held peak,
     a replica at vdd and an error pair whose one side was mirrored into a footer replica diode.
     It held 0.553 V at ff, 1.32 V, -40 C, but at slow_cold the pair's inputs sat below 0.5 V, the
     pair starved, the footers reached only 0.35 to 0.46 V and the seed died.
   * The same loop with the footer gates pulled up to ``core_en`` through rppd and pulled down by the
     pair's peak side, so that a starved pair leaves the cores fully on. With a 2 to 8 kohm pull-up
     and a 0.3 to 1.2 mA pair it either held too little (0.90 V at ff, 1.32 V, -40 C) or rang,
     with the envelope still swinging by 20% at 100 ns. The best damped version (1 kohm, 1.2 mA)
     settled at 0.478 V but overshot to 1.66 V on the tank during start-up, because the oscillation
     grows from the seed to 0.55 V in about 2 ns, faster than the footers can be turned back.
   * A clamp on each tank node (``amplitude_clamp``): a pmos from the node to vdd whose gate sits
     below vdd by the gate voltage of a replica at its threshold current, less a shift of 0.16 V
     across rppd. It acts within the cycle, so there is no loop and no overshoot. 16 um clamps held
     1.70 V, 32 um 1.64 V and 128 um 1.62 V, while 64 um held 1.568 V (the wider device puts more
     gate charge on the common gate, and a larger gate capacitor did not recover it). A 0.13 V shift
     at 64 um let the clamps load the tank at rest and the weakest setting at fast_hot failed to
     start.

   The clamp at 64 um with the 0.16 V shift and a 1.35 pF gate capacitor holds the largest tank peak
   at 1.568 to 1.569 V at 1.32 V and -40 C in every process, and 1.540 V at fast_hot, with no start-up
   overshoot. Its threshold follows vdd, so the amplitude is also held at 1.2 V, where there is room:
   0.48 V at band code 0 and 0.34 V at band code 3 with ``vtune`` 0.2 V at typical, against 0.81 and
   0.51 V without it. The buffer gain makes up the swing. A threshold that stays at about 1.55 V as
   vdd falls would need a current that falls with vdd, and the ways of making one here (a resistor
   from vdd into a diode) put that diode's spread, some 50 mV, on the threshold at 1.32 V, where the
   margin is 31 mV. A regulated supply for the centre taps would keep the amplitude at every supply
   and was not built.

Clamp loading deepened a seed null
   With the clamps biased from ``bias_en`` on, ``rotation`` at fast_hot read 0.43 mV for the I
   floor with an early Q seed, a row met before (``signoff sim`` outside CI, sources of 1252957
   without the release device). At rest each clamp sits some 0.16 V below its threshold and loads
   its tank node by about 0.4 mS, which slows the first nanoseconds of growth while the two
   rotations beat. Gate capacitors of 1.35, 0.6 and 0.15 pF, 56 and 72 um clamps, a 0.18 V shift and a
   replica of half the current density all left it between 0.43 and 0.47 mV, and with the clamps shrunk to nothing it
   was met. The clamp gate is now held at vdd until ``core_en`` and falls to its level within a few
   nanoseconds, before the growth reaches the threshold. The floor is then met at every corner and
   the largest tank peak at 1.32 V and -40 C stays at 1.566 V.

Buffer inputs in triode
   The buffer gates sat on the tank at vdd, so with the clamped tank (0.32 V peak differential at
   the least) the input pair ran near triode and its gates reached the tank's peak. The inputs are
   now AC-coupled through 295 fF and biased from a replica diode on an rppd drop, which holds the
   common source 0.20 to 0.38 V up over the corners. At 50 uA in the replica the gate bias took
   about 30 ns longer than the bias lines to settle at slow_cold, and ``amp_ok`` rose with the cores
   off in ``detector_margin``. The replica now takes 100 uA. Without the two small neutralising
   capacitors from each gate to the output of its own phase, the input pair's Miller capacitance
   loaded each tank by about 7 kohm.

Bench mixer that never switched
   The bench mixer held its switches' sources and drains at vdd/2 while the LO common mode sat near
   vdd - 0.44 V, so they never conducted and each gate presented 99 fF. With the baseband at 0.3 V
   the switches conduct on the LO's high half, and 94 um switches present 101.7 fF at the 0.71 V
   LO common mode and 0.22 V peak (``mixer_gate``, typical). A lone driven gate moves its baseband
   node through the 1 kohm source and reads about a fifth low, so ``mixer_gate`` holds that node
   with 10 pF, as the four phases do in the macro, where their fundamentals cancel.

Swing lost at the hot crossings with the clamps
   ``make crossings`` on bd352b8 gave 239.0 mV of buffer swing at fast MOS with slow passives,
   362.6 mV at slow MOS, 1.08 V, 85 C and 373.2 mV at fast MOS, 1.08 V, 85 C, all in band code 3 at
   vtune 0.2 V, against 408.4, 475 and 463 mV before the clamps. A hand run of the first crossing's
   deck showed the tank held to 137 mV peak differential with its node peaking 0.06 V above vdd,
   against 384 mV and a 1.516 V peak with the clamps taken out. The lowest band has the least
   current to spare, and at 85 C the clamps' onset is soft enough to take it well below their
   threshold. A longer shift resistor alone gave 372, 417 and 447 mV there for 1.563, 1.576 and
   1.587 V at fast_hot, and the cold end had no margin to give. The shift current now comes from
   the beta multiplier and the shift resistor is rsil, so the shift grows from about 0.13 V at
   -40 C to 0.27 V at 85 C. Hand runs of the crossing decks gave 455.7 mV at fast MOS with slow
   passives, 507.2 and 467.6 mV at the two 1.08 V, 85 C crossings, 1.585 V at fast_hot and 1.584 V
   at slow MOS, fast passives, 1.32 V, -40 C (was 1.596 V).

Detector asserted on unbiased buffers
   At slow MOS, 1.08 V, 85 C the bias comes up about 50 ns after ``bias_en``, and the buffer input
   gates then charge through their 40 um rppd for another 15 to 20 ns. The detector was alive as soon
   as ``vb_det`` rose, while the buffer outputs still sat at vdd. Its threshold sits a seventh of
   the buffer's load drop above their common mode, so with no drop it had no offset and mismatch
   alone decided: ``amp_ok`` rose for about 6 ns with the cores off in 6 of 20 samples of
   ``detector_margin`` (``make crossings`` on bd352b8, 4 of 8 in ``signoff sim`` with the new clamp).
   ``alive`` now follows the bias through an RC of about 35 ns (rhigh and cap_cmim), and all 8
   samples stay low, the least margin 204.9 mV.

Phase error with the AC-coupled buffers
   The worst of 20 samples in ``quad`` rose from 0.64 to 2.19 deg (CI run of bd352b8) while the tank
   phase error stayed at 0.67 deg or less, so the buffers carry most of it. Load resistors of four
   times the area, an input pair of twice the width and length, no neutralising capacitors and a
   gate-bias replica of four times the area each moved single samples by up to 1.2 deg either way
   (8 samples, ``signoff sim``, outside CI), and none was kept. The row's limit of 3 deg is met; the
   1.5 deg design aim is not.

Tuning span centred high with the AC-coupled varactors
   The first array with AC-coupled varactor sections (``tune`` on the schematic of 7e63e19) spanned
   2.286 to 2.755 GHz at typical, with 12.9% above the nominal setting and 6.4% below it. Its lowest
   band reached only 2.366 GHz at fast_hot, short of the 2.35 GHz margin, and 2.433 GHz with slow
   MOS and fast passives. The band0 MIMs grew from 11.4 to 12.5 um and its switch with them, which
   lowers bands 1 and 3 and leaves the nominal band alone: 2.349 GHz at fast_hot, with 1.07% overlap
   between bands 2 and 3. The crossing is still short (pending).

Tuning-gain points read before they settled
   The first tuning-gain record held each vtune point for 25 ns. At typical the frequency still
   moved by 0.7 MHz within the last 8 ns of a point. Shortening the tail-gate feeds to 2.2 kohm
   (for their noise) did not change it, and 4 ns windows over a point showed a settling time
   constant near 10 ns, that of section 0's gates on their 8.3 kohm feeds. Every section's gates now
   return through 1.3 kohm, the points hold for 35 ns and the first of a band for 60 ns, while the
   bank nodes charge through their 21 kohm feeds (``tuning_gain`` on the extracted core, typical).

Bias generator
--------------

Quieter core bias and the buffer current under mismatch
   The core bias line carries 38.9 nV/rtHz at 1 MHz, mostly flicker of its diode and mirrors, and
   pushes the frequency by 324 MHz/V, so its narrowband FM (-101.0 dBc/Hz at typical) sits above the
   Leeson part. A six-fold diode branch with a 1.5 Mohm rhigh and a 4 pF filter, bypassed by a timer
   until after ``ready``, brought it to 3.9 nV/rtHz and -121.2 dBc/Hz (``pn``, extracted core). The
   added devices moved the fixed-seed mismatch draws, and ``bias_buffer_mismatch`` then read
   2.268 mA at one of 20 samples against 2.28 mA. The row sits about two sigma from its mean, so the
   buffer branch needs better matching first, and the filter is not merged (pending).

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

Start-up sense node below ground
   The first ``stress`` run at ff, 1.32 V, -40 C printed 177 rating excesses from the kit's model,
   none on the tanks: when ``bias_en_b`` falls, the gate of the long sense pull-up couples the sense
   node to -0.33 V, which puts 1.65 V across the pull-up and 1.61 V from gate to drain of the kick
   device. 37 fF on the sense node removed them and slowed ``bias`` at slow_cold from 50.5 to 84.0 ns.
   13.5 fF also removes them, at 63.1 ns.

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

Model
-----

Phase node scaled to nanoseconds
   The first model integrated the phase in cycles times 1e-9, so the node moved by a few nV each
   step, far below ngspice's absolute voltage tolerance, while the outputs took the cosine of 1e9
   times it. With the fitted parameters the transient stopped at 30 ns with "timestep too small"
   on ``lo_ip``. One volt on the phase node is now one cycle.

Envelope that ran away below zero
   The logistic envelope had a second equilibrium at zero, and once the solver put it a little
   below, the growth term drove it further negative and the outputs grew without bound. The growth
   term now uses the positive part of the envelope plus a small offset.

Small-signal tuning span too wide
   With the varactor's C-V from an AC run of ``tune_array`` alone, the fit to the oscillating core
   left errors of up to 1.16% at its own points, with the model's tuning span wider than the
   core's at every band (``model`` at typical). The tank swing averages the varactor's C-V over each
   cycle, so the fit now scales the varactor's span with the core's capacitance and coupling
   factor. The scale came out at 0.80 at typical, 0.79 at slow_cold and 0.86 at fast_hot, and the
   fit points at typical then agree within 0.21%.

Parameter range of the model
   ngspice enforces a Verilog-A parameter's declared range, and the first ``amp_threshold`` range of
   (0:1) aborted the logic bench's case in which ``amp_ok`` never comes ("Parameter amp_threshold is
   out of bounds"). The range is now open above.

Model compiled from the old form
   After the varactors moved onto ground-referenced lines, ``model`` at typical read 4.06%, with the
   tuning slope of the wrong sign, because the compiled model in ``build`` still took its varactor
   against vdd - vtune. ``make model`` rebuilds it from the source, and the bench then read 0.25%.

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

Missing sequencer image in d_cosim
   With no ``build/sasqlo_seq.vvp``, d_cosim prints "Unable to open input file" and the run goes on
   with no sequencer, and ngspice exits 0. The logic bench treats that line as a failed run.

Release phase too close to the clock edge
   In the logic bench a ``pd`` release 0.25 ns after a ``clk_ref`` edge at the source was ambiguous,
   because the clock reaches d_cosim 0.12 ns after its source edge and the bridges can take ``pd``
   one 0.2 ns step late. At that phase a one-flop ``pd`` synchroniser passed. The slowest phase in the
   logic bench is now 0.5 ns after the edge.

Capitals in the project path
   The first CI run of the logic bench (ef88a93, in a clone under a folder with a capital letter)
   failed at every case with "Unable to open input file": ngspice lowercases the d_cosim card, and
   with it the path of the sequencer image. Runs in lowercase folders had passed. The bench now links
   the image into each run folder under a lowercase name.
