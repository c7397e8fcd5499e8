Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand from the plan and the kit's model files. A second reading of the plan added one case on
the direction of rotation (11). A second round on the first circuit as built added findings 12 to 18.
Each finding is listed below with its fix and the bench or row that covers it now. Rows, benches and
figures are those of ``signoff/sasqlo.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The coupled pair oscillates about m/(2Q), some 2.4%, away from its tank's resonance, so a tank
       tuned to 2.44 GHz runs near 2.50 or 2.38 GHz and the nominal setting misses the band.
     - serious
     - The tank is sized for the oscillation frequency. ``tune`` and ``quad`` print the loaded tank's
       resonance (``res_*_ghz``) beside the oscillation frequency.
     - ``quad`` and ``tune`` at every corner; rows function_typical, tuning_low, tuning_high
   * - 2
     - A band0 step of 3.8% leaves almost no overlap between bands of 4% coverage, and a corner shift
       opens a hole.
     - serious
     - Each band covers at least 5.1% between vtune 0.2 and 1.0 V. ``tune`` prints each band's
       coverage (``coverage_b*_pct``).
     - ``tune`` at every corner; rows tuning_low, tuning_high
   * - 3
     - A switched-bias tail averages 1.5 to 3 times its zero-swing current, so a mirror set for the
       running current overshoots the budget, and one set at half starves start-up at slow_cold.
     - serious
     - The current is budgeted at the running average and start-up at the zero-swing current. ``quad``
       prints both for each core (``tail_zero_swing_*_ma``, ``tail_running_*_ma``).
     - ``quad``; the growth time and loop gain that the ``core`` block bench prints; rows
       active_current, wakeup
   * - 4
     - A tail gated by its own tank weakens the coupling that it carries, so the effective m falls
       towards 0.3 and the phase error grows with tank mismatch.
     - serious
     - The phase error per percent of extra capacitance on one tank is the figure held (finding 18).
       ``quad`` still prints ``coupling_m`` from the frequency offset, for reference only.
     - ``make skew``; row phase_error
   * - 5
     - A detector on the I outputs alone loads them by 8 to 15 fF more than Q, worth 1.4 to 2.7 degrees
       of systematic error.
     - serious
     - The detector rectifies all four buffer outputs with identical devices and needs both phases.
     - ``quad`` at typical with no mismatch, then 20 samples; row phase_error
   * - 6
     - A 1 mV seed at t = 0 in ``wake`` decays long before ``core_en`` rises, so start-up would come
       from round-off.
     - serious
     - ``wake`` injects the seed at the ``core_en`` edge through a 2.35 fF cap_cmim on each tank,
       stepped by a copy of ``core_en`` from its own 1.2 V supply. The ``seed`` bench makes the same
       step with the cores held off and reads each tank's first peak. ``tune`` and ``quad`` solve the
       operating point with the seed as an initial condition.
     - ``seed`` at every corner (rows wake_seed_i, wake_seed_q); ``wake`` seed floors; ``rotation``
       with the Q seed inverted; rows wakeup, function, rotation_q_inverted
   * - 7
     - A strong-inversion beta-multiplier current halves at slow_cold, so a buffer biased from it
       swings only 0.32 to 0.39 V.
     - serious
     - The buffers and detector take a reference voltage over rppd matched to their loads. The cores
       first kept the constant-gm current, which left the buffer swing at 329 mV at slow_cold, so they
       now take the same VGS-over-R current. The swing target at slow_cold is 0.5 V.
     - ``tune`` at slow_cold; ``bias`` printing the reference current; row swing
   * - 8
     - The start-up path sees the clamped zero-current state in power-down as a reason to start and
       drives microamperes into the clamp.
     - serious
     - The start-up path and its sense branch are switched off by the level of ``bias_en``.
     - ``pd`` at fast_hot; the supply ramps of ``bias``; rows powerdown_current, bias_startup
   * - 9
     - ``rst_n`` and ``pd`` cleared only some flops, so ``wake_cycles`` was unknown after reset and a
       ``pd`` pulse in mid-count left the counter short.
     - minor
     - ``rst_n`` clears every flop, and ``pd`` clears the state, the counter and both synchronisers.
     - the ``logic`` bench (row sequencer_bench) with a ``pd`` pulse in mid-count and ``rst_n`` in
       mid-sequence, each clearing every output before a fresh wake-up, and its Icarus reset test on
       the RTL and on the routed netlist (row sequencer_reset); ``seq_check`` in the transistor
       wrapper
   * - 10
     - The CPU estimate left out ``tune`` and ``model``.
     - minor
     - The plan carries the full estimate and aims at 30 minutes.
     - The CI log prints each bench run's wall time and their sum (finding 17).
   * - 11
     - Both rotations (Q = +jI and Q = -jI) can oscillate. Seeds applied at the same instant hold both
       equally, so an inverted seed cannot reveal a start in the wrong rotation, and a Q seed a quarter
       period early or late could start the slower mode ahead and keep it.
     - serious
     - ``rotation`` seeds the Q tank a quarter period before and after the I tank, and with the Q
       seed inverted. Each run must end with I leading.
     - ``rotation`` at every corner; rows rotation_q_early, rotation_q_late, rotation_q_inverted
   * - 12
     - The tail gates were clamped until ``core_en`` and then charged through their 21 kohm feeds for
       about 23 ns, while the 1 mV seed rang down to 0.1 uV at typical. Start-up grew from a residue.
     - serious
     - The tail gates take their bias from ``vb`` as soon as ``bias_en`` rises, and ``core_en`` drives
       only the footer. ``wake`` and ``rotation`` print each tank's lowest envelope between its seed
       and its growth past 10 mV.
     - rows wake_seed_floor and rotation_seed_floor_inverted, _early and _late, on the RMS of both
       tank envelopes, and the single-tank rows wake_seed_floor_i, _q and rotation_seed_floor_i_*,
       _q_*. Two single-tank rows of ``rotation`` stay pending (inverted I, late Q, at
       slow_cold), because one tank's envelope passes through a null in the first nanoseconds of
       the start while the other holds the energy. Three recorded attempts are in the design
       failure notes.
   * - 13
     - ``tune`` with slow and with fast MOS at 1.08 V and 85 C gave buffer swings of 308 and 358 mV.
     - serious
     - The core tails went from 20 to 26 um (2.6 mA a core at zero swing), and each buffer from
       2.0 mA and 300 ohm to 2.5 mA, 350 ohm and a 10 um input pair.
     - ``tune`` at every corner; row swing. ``make crossings`` on the extracted core gave 461 and
       463 mV at these two crossings, and 400.5 mV at fast MOS with slow passives (Crossings,
       results)
   * - 14
     - The ``amp_ok`` synchroniser ran from the release, so a stale ``amp_ok`` could raise ``ready``
       at the first check after ``core_en``.
     - serious
     - The synchroniser is held clear while ``core_en`` is low.
     - the ``logic`` bench forces ``amp_ok`` high from the start and before ``core_en``, and
       ``ready`` must wait three edges of its synchroniser after ``core_en`` (row sequencer_bench);
       ``seq_check``
   * - 15
     - ``timeout`` at count 32 came about 1.09 us after the release.
     - minor
     - The limit is 28 counts, so ``timeout`` comes 968.9 ns after a release at the worst phase.
       29 counts would land it a clock-to-output delay past 1.0 us.
     - the ``logic`` bench, whose time-out case fails a ``timeout`` later than 1.0 us after the
       release (968.6 ns measured, row sequencer_bench); ``seq_check``
   * - 16
     - A model fitted from ``tune_array`` alone is some 15% high in frequency.
     - serious
     - The ``model`` bench takes the bank steps and the varactor's C-V from ``tune_array`` alone,
       and the core's own capacitance, the oscillation's offset from the tank resonance and the
       varactor's span under swing from the extracted ``qvco_core`` oscillating with its loads
       at band codes 0 and 3. It compares the model with the whole macro at codes 1 and 2.
     - row model_frequency at every corner; the planted swap of the band pins inside
       ``qvco_core``, which the bank steps from ``tune_array`` cannot follow
   * - 17
     - Faults aimed at long benches and the added parts would take CI past 40 minutes, and a 2-core
       machine must finish within 120 minutes.
     - serious
     - The swapped Q coupling aims at ``rotation`` (120 ns records) in the macro and at
       ``core_start`` in ``qvco_core``, the broken connection at LVS, the swapped band pins at
       ``model`` (about 3.3 minutes a corner) and the early ``core_en`` at ``logic`` (about
       30 CPU-seconds). ``tune`` and ``quad`` were
       shortened to the settled part of their records, and the extracted core's fingers are merged
       into one transistor each. The CI log prints the summed bench time.
     - ``tools/bench_times.py`` in the CI log
   * - 18
     - The coupling m from the frequency offset rests on a resonance with the cores off and
       predicted 3 degrees for 0.25% tank skew against 0.11 degree measured.
     - minor
     - The phase error per percent of extra capacitance on the I tank is held to at most 1 degree.
     - ``make skew``: the lead moves by 0.415 degree per percent at typical (interdigitated extracted
       core, fixed capacitors of 29.5 um, sources of 4bbb481). The mirrored core before it gave
       0.093 (design failures, skew sensitivity of the interdigitated core)


Third round
-----------

Once every row stood with ``qvco_core`` drawn and extracted, the macro as built was reviewed again by
reading, with runs on a copy of the design to check each claim. Its findings keep the numbers of
that round's record (18 to 25). The list above numbers the second round one higher, so its 18 is
a different case. Findings 18, 21 and 23 were mended first, and 20, 24 and 25 with the tuning array
that followed. Findings 19 and 22 and the part of 25 that quiets the core bias line stand as open
items of the pending list.
A clamp on the tank nodes was added to the architecture for finding 18.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Each tank node peaks at vdd plus half the differential swing, 1.641 V at fast_hot and
       1.686 V at ff, 1.32 V, -40 C, past the 1.6 V that the sg13_lv cards allow on every terminal
       pair. The switch pair, the coupling pair, the buffer input pair and the off band0 switch
       all pass it.
     - serious
     - ``amplitude_clamp`` holds every tank node below 1.6 V with a pmos clamp to vdd whose
       threshold sits about 0.13 V above vdd at -40 C and 0.27 V at 85 C (design failures, tank
       nodes past the kit's rating, and swing lost at the hot crossings with the clamps).
       The buffer inputs are AC-coupled with their own gate bias, and the bank inverters take
       their high level from ``vb``, so the off bank nodes sit at the core bias. The falling edge
       of ``bias_en_b`` drove the start-up sense node of ``bias_gen`` 0.33 V below ground at
       1.32 V, which the same bench found, and a 13.5 fF capacitor now holds it.
     - ``stress`` (rows terminal_volts at every corner, terminal_volts_cold_high at 1.32 V and
       -40 C, terminal_excess for the kit's own printout). CI run of b612bcf: 1.569 V at fast_hot,
       1.540 to 1.547 V at 1.32 V and -40 C, no excess printed. Crossing benches on 27c17fd: at
       most 1.572 V (slow process, fast passives, 1.32 V, -40 C), the swing at least 433.9 mV, and
       the run at slow_hot_low did not settle (Crossings note; pending)
   * - 19
     - With ``pd`` high and ``clk_ref`` running the routed sequencer draws about 20 uA, which
       ``pd`` leaves out.
     - serious
     - Not built yet: the clock gate and the gate-level sequencer in ``pd``.
     - open (pending: powerdown_with_clock)
   * - 20
     - The varactors sit on the tank at vdd, so the frequency follows vdd - vtune (supply pushing
       -155 MHz/V at the nominal setting, tuning gain 9.4 to 1).
     - serious
     - The varactors are AC-coupled to each tank through cap_cmim in three sections, whose gates
       return through 1.3 kohm rppd to vss and to two lines of ``bias_gen`` (vbvar_low and
       vbvar_high, the gate voltages of wide diodes). Their C-V curves turn over at different
       vtune, so the sum is nearly straight. Two small accumulation pmos on the tank nodes take back
       the switch pairs' junction pushing. The model fits its varactor against vtune alone.
     - ``pushing`` (row supply_pushing, the macro at 1.14 and 1.26 V in one deck) and ``tuning_gain``
       (row tuning_gain_spread, five vtune points a band in one record), both at typical; ``tune``
       at every corner (rows tuning_low, tuning_high); ``model`` (row model_frequency). CI run of b612bcf: supply pushing 8.29 MHz/V, tuning gain within 1.18 to 1 in every band, the span from 2.214 to 2.360 GHz at its low edge and 2.674 to 2.770 GHz at its high edge over the corners, the model within 0.29%.
   * - 21
     - The bench mixer held its switches at vdd/2 while the LO common mode sat near vdd - 0.44 V,
       so the switches never conducted and presented 99 fF instead of a switching mixer's load.
     - serious
     - The bench mixer's sources and drains sit at a 0.3 V baseband level, where the switches
       conduct on the LO's high half, and 94 um switches present 101.7 fF from the fundamental of
       the gate current at 0.22 V peak about the 0.71 V LO common mode. The buffer inputs are
       AC-coupled, biased from their own replica, and the buffer gain makes up the smaller tank.
     - ``mixer_gate`` (typical, outside CI); ``tune`` and ``quad`` on that load, rows swing
       (547.5 mV worst, slow_cold) and phase_error (1.69 deg worst of 20 samples), CI run of b612bcf.
       The swing is at least 433.9 mV at every crossing (Crossings note, 27c17fd)
   * - 22
     - ``ready`` is counted in reference cycles, so a late ``amp_ok`` does not show until it loses
       a whole cycle.
     - minor
     - Not built yet: ``wake`` printing the ``core_en`` to ``amp_ok`` time.
     - open (pending: amp_ok_delay)
   * - 23
     - The active current is given at typical only (11.10 mA) and reaches 13.2 mA at ff, 1.32 V,
       -40 C.
     - minor
     - The datasheet gives the largest current over the range beside the typical row.
     - ``quad`` at ff, 1.32 V, -40 C: 13.38 mA (``signoff sim`` on b612bcf, outside CI), beside
       11.62 mA at typical (row active_current, CI run of b612bcf) in the datasheet
   * - 24
     - The phase-noise estimate rests on one tank's Q, the devices' own flicker corner and a
       balanced operating point, and says nothing of the switched-bias tail.
     - minor
     - ``pn`` adds to the Leeson part the narrowband FM of the core bias line, each tail current,
       vtune and each varactor section, each from its measured pushing and noise density, and
       prints every part. A section is pushed by a current into its four gates and read at their
       mean, which carries its bias line's noise and a quarter of each gate resistor's.
     - row phase_noise (stretch). CI run of b612bcf: -100.3 dBc/Hz at typical, Leeson part -108.9, core bias line -101.0, tails -121.0, vtune -123.1, varactor sections -122.2; -100.9 to -100.3 over the corners.
   * - 25
     - Tail-current noise is common mode at the balanced point, so the Leeson part cannot see it,
       yet it moves the frequency (about -106 dBc/Hz at 1 MHz from the core bias line).
     - serious
     - The FM terms are counted (finding 24). The tail-gate feeds are 2.2 kohm instead of 21 kohm,
       which brings the tail term from -113.8 to -121.0 dBc/Hz at typical (``signoff sim pn``,
       schematic before and extracted core after). A filtered core bias line is not merged
       (design failures, quieter core bias and the buffer current under mismatch).
     - ``pn``. CI run of b612bcf: tails -121.0 dBc/Hz and core bias line -101.0 dBc/Hz at typical. Open (pending: core_bias_quieting)

The single-tank seed floors once carried ``out_of_reach`` with three recorded attempts (design
failures, envelope dips with skewed seeds). With the core redrawn for the AC-coupled tuning array
every one of them is met, so none carries it now. The RMS rows hold finding 11 of the second round
(12 above).

Fourth and fifth rounds
-----------------------

Runs on a copy of the macro with the ground-referenced tuning and the clamp (fourth round), and a
reading of the plan revised after them (fifth round), added findings 26 to 36, which keep the
numbers of their record. None of their fixes is built yet. Each stands as an open item of the
pending list, and the bench named in the last column is the one planned to cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The clamp's threshold follows vdd, so it conducts at every supply, takes about a third of
       the tank swing and loads the tank Q from 8.5 to 6.6 at typical.
     - serious
     - The limiter gate is referenced to ground from ``bias_gen``, so it conducts only near 1.32 V.
     - open (pending: ground_referenced_limiter); limiter-current rows, ``stress``
   * - 27
     - ``pn`` takes its Q from the tank with the cores held off and has no term for the clamp gate.
     - serious
     - The Leeson part takes the running tank's Q, and the FM terms cover every node that sets the
       frequency. The stretch row reads ``pn.estimate_dbc_hz``, which ``pn`` now prints.
     - open (pending: pn_running_tank); row phase_noise (stretch)
   * - 28
     - The core bias line's flicker is the largest FM term, and filtering it tipped
       bias_buffer_mismatch, which stands about two sigma from its limit.
     - serious
     - The core bias line is filtered in a branch of its own, and the buffer mirror gains area
       until its row stands three sigma inside its limits.
     - open (pending: core_bias_quieting, bias_mismatch_sigma); ``bias_currents``, ``pn``, ``wake``
   * - 29
     - Four bands spanning 19.6% leave the lowest band at 2.425 GHz with slow MOS and fast
       passives.
     - serious
     - A third band bit gives eight bands over about 2.20 to 2.70 GHz at typical.
     - open (pending: third_band_bit, crossing_tuning_low); ``tune``, ``make crossings``
   * - 30
     - The tuning-gain and pushing rows run at typical alone, in steps too coarse to see the gain
       collapse near vtune 0.2 V at slow_cold.
     - serious
     - Both are held at the three corners, the gain in 0.1 V steps over 0.3 to 0.9 V and 0.2 to
       1.0 V.
     - open (pending: tuning_gain_corners, pushing_corners)
   * - 31
     - The frequency depends on the time step, 0.57% low at 8 ps against 2 ps.
     - minor
     - Frequency benches use a step at which halving it moves the frequency by less than 0.1%,
       shown by a recorded convergence run.
     - open (pending: step_convergence)
   * - 32
     - With ``clk_ref`` running there is no room in 2 uA for a latch-based clock gate.
     - serious
     - A three-part budget at fast_hot and a clock gate with no latch on the running clock.
     - open (pending: powerdown_with_clock); ``pd``, the ``logic`` bench
   * - 33
     - A limiter with a fixed threshold cannot both rest at typical and hold 1.6 V at 1.32 V and
       -40 C.
     - serious
     - The core current follows the tank's loss and stays flat with supply, so the limiter trims
       only near 1.32 V.
     - open (pending: amplitude_at_source); ``stress``, pushing rows
   * - 34
     - A limiter gate filtered for its FM term cannot settle within the wake-up.
     - serious
     - The limiter reference comes up with ``bias_en``, its filter bypassed until ``ready``, and
       has no ``core_en`` hold.
     - open (pending: ground_referenced_limiter); ``stress``, ``wake``
   * - 35
     - The bench budget cannot be cut before the time steps converge.
     - serious
     - The convergence rule and the budget are set together with the eight bands.
     - open (pending: step_convergence, bench_budget); the CI log's bench times
   * - 36
     - Eight bands with a varactor range of 1.25 band0 steps overlap by only 0.5 to 0.8%.
     - serious
     - Each band's varactor range is about one and a half band0 steps.
     - open (pending: third_band_bit); ``tune`` printing each overlap
