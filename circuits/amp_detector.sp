.subckt amp_detector ip in qp qn vb amp_ok vdd vss

* RECTIFIERS AND COMPARATORS
Xphase_i ip in vb alive compare_i vdd vss amp_detector_phase
Xphase_q qp qn vb alive compare_q vdd vss amp_detector_phase

* BIAS SENSE
* A long pull-up against a strong pull-down turns vb into a logic level, so the
* output is held low whenever the bias is off.
XMoff_p bias_off vb vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ; about 1 uA
XMoff_n bias_off vb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; strong
* alive follows the bias about 25 ns late. The buffer input gates charge through their bias
* resistors for 15 to 20 ns after the bias is up, and until then the buffer outputs sit at vdd,
* the threshold has no offset above them and mismatch alone decided the comparator: amp_ok rose
* for 6 ns with the cores off in 6 of 20 samples at ss, 1.08 V, 85 C (make crossings, bd352b8).
XRlate bias_off bias_late vss rhigh w=0.5u l=90u b=0 ; about 245 kohm, RC about 35 ns
XClate bias_late vss cap_cmim w=10u l=10u ; with XRlate
XMalive_p alive bias_late vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic
XMalive_n alive bias_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic

* OUTPUT LOGIC
XMhigh_i_p high_i compare_i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic
XMhigh_i_n high_i compare_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic
XMhigh_q_p high_q compare_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic
XMhigh_q_n high_q compare_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic
XMnand_p_i both_n high_i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic
XMnand_p_q both_n high_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic
XMnand_p_alive both_n alive vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic
XMnand_n_i both_n high_i stack1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three in series
XMnand_n_q stack1 high_q stack2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three in series
XMnand_n_alive stack2 alive vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three in series
XMout_p amp_ok both_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives a stdcell input
XMout_n amp_ok both_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives a stdcell input

.ends amp_detector

* One rectifier and comparator, placed once for each phase. compare goes low
* while the rectified swing is above the threshold.
.subckt amp_detector_phase inp inn vb alive compare vdd vss

* THRESHOLD
* The threshold sits a seventh of the buffer's own load drop above the common
* mode of its outputs, taken from the outputs themselves. A scaled replica of
* the buffer put its 1:37 tail mismatch on the threshold, which then spread by
* about 100 mV of tank swing over mismatch samples. The divider is rhigh because
* an rppd divider of the same value took twice as much buffer swing through its
* body capacitance.
XRsense_p inp threshold vss rhigh w=0.5u l=12u b=0 ; 40 kohm unit
XRsense_n inn threshold vss rhigh w=0.5u l=12u b=0 ; unit
XRtop_a vdd top_a vss rhigh w=0.5u l=12u b=0 ; three units over the two in parallel
XRtop_b top_a top_b vss rhigh w=0.5u l=12u b=0 ; unit
XRtop_c top_b threshold vss rhigh w=0.5u l=12u b=0 ; unit
XCthreshold threshold vss cap_cmim w=8u l=8u ; filters the second harmonic at the centre

* RECTIFIER
XMtail tail vb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 25 uA
XMsignal_p signal inp tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ; about 5 fF on each LO output
XMsignal_n signal inn tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ; as XMsignal_p
XMreplica_p reference threshold tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ; replica of XMsignal_p
XMreplica_n reference threshold tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ; replica of XMsignal_n

* LOADS AND HOLD
XMload_signal signal signal vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; diode load
XMload_reference reference reference vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; diode load
XMcross_signal signal reference vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 ; 1.2 x the load for hysteresis
XMcross_reference reference signal vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 ; as XMcross_signal
XChold_signal signal vss cap_cmim w=5u l=5u ; hold
XChold_reference reference vss cap_cmim w=5u l=5u ; hold

* COMPARATOR
XMcopy_signal mirror signal vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; copy of the load
XMcopy_reference compare reference vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; copy of the load
XMmirror_in mirror mirror vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; mirror
XMmirror_out compare mirror vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; mirror
XMoff compare alive vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; switch

* POWER-DOWN
* With no tail current the latch floats, and at slow_cold its power-down state
* had no operating point. Both sides are held at vdd until the bias is up.
XMclear_signal signal alive vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; switch
XMclear_reference reference alive vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as XMclear_signal

.ends amp_detector_phase
