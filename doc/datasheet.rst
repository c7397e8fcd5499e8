Sasqlo datasheet
================

Sasqlo is a power-gated 2.4 GHz quadrature LC VCO hard macro for the radio of a wireless
microcontroller, on IHP SG13G2 with 1.2 V sg13_lv devices. Two NMOS cross-coupled LC cores share
one rotation through coupling transistors stacked in series with their switch pairs. Each core has
a switched-bias tail, whose two devices are gated by the two tank outputs through cap_cmim
dividers. A tuning array of three AC-coupled varactor sections and a 2-bit cap_cmim bank sets the
frequency, and the varactor gates are biased from ground-referenced lines, so the frequency follows
vtune and the band code but not vdd.
A pmos clamp on each tank node holds its peak 0.13 V (at -40 C) to 0.27 V (at 85 C) above vdd, so
that no device passes the kit's 1.6 V rating up to 1.32 V. rppd-loaded buffers with AC-coupled inputs drive the four LO outputs
into a passive mixer. An amplitude detector tells the sequencer when both phases run. The sequencer on the 32 MHz reference brings up the bias and then
the cores from power-down, and raises ``ready`` about 0.31 us after the release.

.. code-block:: text

    vdd --+------------------------------+
     [tank inductor I]          [tank inductor Q]
          | ip, in                       | qp, qn
     +----+----------- qvco_core --------+----------------+
     | tuning array I   core I + coupling I (gates qp, qn) |
     | tuning array Q   core Q + coupling Q (gates in, ip) |
     +--+---------------+------------------------+---------+
    vtune, band[1:0]   vb_core, core_en         ip, in / qp, qn --> [amplitude_clamp]
                        |                        |
    bias_en --> [bias_gen] - vb_buf -> [lo_buffer I] -> lo_ip, lo_in -> mixer
                        |         +--> [lo_buffer Q] -> lo_qp, lo_qn -> mixer
                        +- vb_det -> [amp_detector] <- all four LO outputs
                                          | amp_ok
    clk_ref, pd, rst_n -> [sasqlo_seq] <--+ -> bias_en, core_en, ready, timeout

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - vtune
     - analog in
     - tuning voltage, 0.2 to 1.0 V
   * - band0, band1
     - digital in, static
     - bank code, band0 the smaller step
   * - lo_ip, lo_in, lo_qp, lo_qn
     - analog out
     - quadrature LO, I leading Q by 90 degrees, into a passive mixer of 100 fF an output
   * - clk_ref
     - digital in
     - 32 MHz reference of the sequencer
   * - pd
     - digital in
     - power-down, asynchronous, high holds every block off
   * - rst_n
     - digital in
     - asynchronous reset, low clears the sequencer
   * - ready
     - digital out
     - both LO phases have passed the detector, three reference edges after ``amp_ok``
   * - timeout
     - digital out
     - no ``amp_ok`` within 28 reference cycles of ``bias_en`` (968.6 ns after a release at the
       slowest clock phase), with the enables left on
   * - wake_cycles[5:0]
     - digital out
     - reference cycles from the bias enable to ``ready``

``bias_en``, ``core_en`` and ``amp_ok`` run between the sequencer and the analog blocks inside the
macro.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Tuning voltage
     - 0.2 to 1.0 V, from a 1 kohm source
   * - Reference
     - 32 MHz
   * - Load
     - 100 fF on each LO output, from the fundamental of the gate current of the mixer's sg13_lv
       switches at the LO swing, with their sources and drains at a 0.3 V baseband level

The sign-off corners are typical (tt, 1.2 V, 25 C), slow_cold (ss, 1.08 V, -40 C, slow
passives) and fast_hot (ff, 1.32 V, 85 C, fast passives). The crossings of these ranges that the
corners do not reach are recorded in the crossings note.

Results
-------

Every figure below comes from the CI run of commit b612bcf (``bash .ci/run`` in a clean clone),
except the LO frequency change after ready, which comes from the CI run of 541592a. The
analog rows simulate the whole macro with ``qvco_core`` from its drawn and extracted layout and the
other blocks from their schematics. "Extracted" in the source column means that, "model" means the
Verilog-A model, and "gates" means the sequencer's routed netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source
   * - Lower edge of the tuning span
     - at most 2.40 GHz
     - 2.279 GHz
     - 2.214 GHz
     - 2.360 GHz
     - extracted
   * - Upper edge of the tuning span
     - at least 2.48 GHz
     - 2.725 GHz
     - 2.674 GHz
     - 2.770 GHz
     - extracted
   * - LO swing, worst band and tuning
     - at least 400 mV
     - 563.0 mV
     - 547.5 mV
     - 564.1 mV
     - extracted
   * - Wake-up, release to settled LO with ready
     - at most 1.0 us
     - 0.3126 us
     - 0.3127 us
     - 0.3126 us
     - extracted
   * - LO frequency change from ready to the end of the wake record, release 74 ns after the
       supply ramp
     -
     - +75.6 kHz
     - +181.1 kHz
     - +15.4 kHz
     - extracted, CI run of 541592a
   * - I leading Q after wake-up
     - 80 to 100 deg
     - 90.00 deg
     - 90.00 deg
     - 90.00 deg
     - extracted
   * - Power-down current, analog blocks alone, ``clk_ref`` stopped
     - at most 2 uA
     - not run (fast_hot row)
     - not run (fast_hot row)
     - 0.707 uA
     - extracted
   * - Bias start-up (reference current)
     - at most 100 ns
     - 65.4 ns
     - 86.8 ns
     - 53.9 ns
     - extracted
   * - Model against transistors, worst frequency error
     - at most 1%
     - 0.29%
     - 0.27%
     - 0.27%
     - model and extracted
   * - Phase noise at 1 MHz, Leeson part plus narrowband FM
     - at most -112 dBc/Hz (stretch)
     - -100.3 dBc/Hz
     - -100.3 dBc/Hz
     - -100.9 dBc/Hz
     - extracted, estimate

The ``wake`` bench ramps the supply up with ``pd`` high and releases ``pd`` 74 ns after the ramp,
while the switch nodes of the off bank bit still hold charge coupled from the tanks. After a long
power-down the LO moves much further after ``ready`` than these figures (Tuning). The power-down
figure is that of the analog blocks alone, and the macro with ``clk_ref`` running fails the row
(Current).

The phase-noise figure is a Leeson estimate from the tank's loaded Q, the swing and the device
noise of a .noise run at the balanced operating point, because ngspice has no periodic noise
analysis. To it the estimate adds, in power, the narrowband FM of each node that sets the
frequency, L = K^2 S / (2 fm^2), from the node's pushing measured by a small step and its .noise
density at 1 MHz: the core bias line, each tail current, vtune through its 1 kohm source, and each
varactor section, pushed by a current into its four gates and read at their mean. At typical the
Leeson part is -108.9 dBc/Hz, the core bias line -101.0 dBc/Hz (its flicker, 38.9 nV/rtHz, times
324 MHz/V), the tails -121.0, vtune -123.1 and the varactor sections -122.2 dBc/Hz. At fast_hot
the vbvar_high line gives the varactor sections -115.8 dBc/Hz. The core bias line is not yet
quieted, so the estimate misses the stretch aim at every corner. The estimate leaves out the
buffers, the clamps and the supply, and the correlation between the bias lines, which share the
reference. About 7 dB of its Leeson part is the devices' own flicker corner, which probably
overstates what reaches the carrier.

At typical alone:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Source
   * - Quadrature phase error, worst of 20 mismatch samples
     - at most 3 deg
     - 1.69 deg
     - extracted
   * - Active current
     - at most 12 mA
     - 11.62 mA
     - extracted
   * - Nominal frequency, band code 2, vtune 0.6 V
     - 2.40 to 2.48 GHz
     - 2.438 GHz
     - extracted
   * - Supply pushing at the nominal setting, 1.14 and 1.26 V
     - at most 20 MHz/V
     - 8.29 MHz/V
     - extracted
   * - Tuning gain, largest over smallest between vtune 0.3 and 0.9 V, worst band
     - at most 3
     - 1.18
     - extracted
   * - Sequencer bench failures, reset unknowns
     - 0, 0
     - 0 of 278 checks failed, 0 unknown outputs
     - RTL and gates
   * - Sequencer setup and hold slack, slow and fast with 5% derate
     - at least 0 ns
     - setup 29.54 ns, hold 0.126 ns
     - gates
   * - Routing violations of the sequencer
     - 0
     - 0
     - gates

Tuning
------

Each tank side carries three varactor sections. A section couples its pmos varactor to the tank
through cap_cmim and returns the varactor's gate through 1.3 kohm of rppd to its own
ground-referenced bias: vss for the first section, and vbvar_low and vbvar_high from ``bias_gen``
for the other two. The wells sit on vtune, so each section's capacitance rises with vtune, and the
three turn over at different vtune, which keeps the tuning gain within 1.18 to 1 over 0.3 to 0.9 V
at typical. vdd no longer reaches the varactors, and two small accumulation pmos on the tank nodes
take back the pushing of the switch pairs' junctions: 8.29 MHz/V at typical. The pushing at
slow_cold and fast_hot has not been measured on this circuit.

The vtune pin sees the varactors' full capacitance, so through the 1 kohm source of the operating
conditions the frequency follows a vtune step with a time constant near 8 ns (``tuning_gain``
record at typical). The bias lines come up with ``bias_en`` and settle within the bias start-up.
After a long power-down ``vb_core`` settles later, because it first charges the switch nodes of
the off bank bit through the band inverter and the 21 kohm feeds, and it keeps rising after
``ready``, taking the core current and the frequency with it.

Current
-------

At typical with both cores running (``quad``, CI run of b612bcf), the macro draws 11.62 mA from vdd,
and 11.25 to 12.02 mA over the 20 mismatch samples of the same run. One sample passes the
12 mA that the specification states at typical, and the row judges the typical corner alone. The varactor bias lines take about
0.33 mA of it. The clamps pour the cores' excess current into vdd, so clamping saves no current.

.. list-table::
   :header-rows: 1

   * - Condition
     - Current
   * - typical (tt, 1.2 V, 25 C)
     - 11.62 mA
   * - slow_cold (ss, 1.08 V, -40 C)
     - 10.41 mA
   * - fast_hot (ff, 1.32 V, 85 C)
     - 12.72 mA
   * - ff, 1.32 V, -40 C, the largest over the specification's range
     - 13.38 mA

The last three come from ``signoff sim quad --samples 0`` on b612bcf, outside CI. The 12 mA limit
is stated at typical.

In power-down the analog blocks draw 0.707 uA at fast_hot (``pd``, CI run of b612bcf), a figure
without the sequencer and with ``clk_ref`` stopped. A wake-up in under 1 us needs ``clk_ref``
running while the radio sleeps, and the sequencer has no clock gate, so its flops keep toggling in
power-down and the macro then draws more than the 2 uA limit. The power-down row fails in that
use.

Device ratings
--------------

The tank centre taps sit at vdd, so each tank node would peak at vdd plus half the differential
swing. A pmos clamp on each node conducts into vdd once the node passes vdd by a shift, set by a
replica at the clamp's threshold current density and the beta multiplier's current across rsil.
Both rise with temperature, so the shift grows from about 0.13 V at -40 C, where the tank has the
most current to spare, to 0.27 V at 85 C, where the lowest band has the least. The clamp gate is held
at vdd until ``core_en`` so that the clamps do not load the tank while it grows from its seed.
The largest terminal voltage of the sg13_lv devices on and around the tanks, from power-on to
steady state at band code 0 and vtune 1.0 V (``stress``, CI run of b612bcf), is 1.569 V at
fast_hot and 1.540 to 1.547 V at 1.32 V and -40 C at each corner's process, and the kit's own
check prints no excess. The varactor gates sit at their line's level and swing by a fraction of
the tank, and their wells sit on vtune. The LO common mode is 0.71 V at typical (0.61 V at slow_cold, 0.83 V at
fast_hot; ``buffer`` at 0.32 V tank swing, outside CI), and the bench mixer's baseband sits at
0.3 V.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
   * - ``qvco_core`` as drawn
     - 47638 um2 (143.7 x 331.6 um)
   * - ``sasqlo_seq`` after the OpenROAD flow
     - 1669 um2 of cells in a 4768 um2 core (105.8 x 105.8 um die)
   * - Tank clamps, estimate
     - about 600 um2
   * - Whole macro, estimate
     - about 0.20 mm2

The whole-macro figure is an estimate, not a drawing. It adds to the two drawn parts two tank
inductors of 4.0 nH differential taken as 250 x 250 um each, the four 60 x 60 um decoupling
capacitors, and about 5000 um2 for the bias generator, buffers and detector.

Curves
------

.. image:: datasheet_tuning.png

Frequency and tuning gain against ``vtune`` for each band. The lines are the Verilog-A model with
each corner's fit. The dots are the transistor macro: at the band edges (``tune``) above, and the
gains between the five points of ``tuning_gain`` at typical below. The model's single tanh bends its gain
more than the three sections do, so its gain curves show a peak that the transistor gains lack,
while its frequency stays within 0.29% of the macro at the check points.

.. image:: datasheet_wakeup.png

Wake-up at typical: the I buffer swing, with ``pd``, ``core_en`` and ``ready``.

.. image:: datasheet_phase_error.png

Quadrature phase error over the 20 mismatch samples at typical.

.. image:: qvco_core_layout.png

The drawn ``qvco_core``. The I and Q cores are mirror images about the horizontal axis. The switch
and coupling pairs are interdigitated in rows across each core's axis, with end dummies, and the
four coupling feeds cross the axis on shielded lines of one length. The three varactor sections of
each tank side stand in bands beside the fixed and bank capacitors.

The curves were generated by ``doc/plots.py`` from the sign-off run named above, and the layout
plot by ``layout/png.py``.
