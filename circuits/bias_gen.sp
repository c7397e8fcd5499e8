.subckt bias_gen bias_en vb_core vb_buf vb_det vbn vbvar_low vbvar_high vdd vss
* vbn, the beta multiplier's diode, is a port: the amplitude clamp mirrors it for a current
* that rises with temperature.

* ENABLE INVERTER
XMen_p bias_en_b bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic drive only
XMen_n bias_en_b bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic drive only

* BETA MULTIPLIER
XMn1 vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ; long for matching
XMn2 vbp vbn src vss sg13_lv_nmos w=16u l=1u ng=4 ; K = 4
* Switches below Rs and Rref (XMrun_src, XMrun_ref) open the leakage paths of
* XMn2 and XMfollow in power-down, which would otherwise take most of its budget.
XRs src src_low vss rppd w=1u l=9.7u b=0 ; 50 uA at typical
XMrun_src src_low bias_en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; under 3% of Rs
XMp1 vbn vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; low overdrive for 1.08 V
XMp2 vbp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; as XMp1

* START-UP
* The sense pull-up and the kick device both follow the level of bias_en, so a
* reference clamped off in power-down draws no start-up current.
XMsense_p sense bias_en_b vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ; weak pull-up
XMsense_n sense vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; overpowers the pull-up
XMsense_off sense bias_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch
XMkick vbp sense vbn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; small kick
* The falling edge of bias_en_b couples into sense through the long pull-up's gate and drove it
* to -0.33 V at 1.32 V, past the kit's 1.6 V across the pull-up and the kick device.
XCsense sense vss cap_cmim w=3u l=3u ; 13.5 fF against that coupling



* VGS OVER R REFERENCE
* The sense device sits in weak inversion, where its gate voltage barely moves
* over the corners, so vb_buf and vb_det carry that voltage over an rppd.
XMp_fold fold vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; half the reference current
XMvgs fold gate_ref vss vss sg13_lv_nmos w=10u l=1u ng=2 ; weak inversion
XMfollow vpr fold gate_ref vss sg13_lv_nmos w=40u l=0.5u ng=8 ; low VGS for 1.08 V
XCfold fold vss cap_cmim w=18u l=18u ; dominant pole of the follower loop
XRref gate_ref ref_low vss rppd w=1u l=26.5u b=0 ; 50 uA at typical
XMrun_ref ref_low bias_en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; under 1% of Rref
XMpr vpr vpr vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; headroom for XMfollow

* CORE BIAS
* The cores take the VGS-over-R current too. A constant-gm current falls to 0.6 of its typical
* value at slow_cold, which left the tank swing and so the buffer swing short there.
XMp_core vb_core vpr vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; 1:1 with XMpr
XMcore_diode vb_core vb_core vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; core tails mirror this

* BUFFER AND DETECTOR BIAS
* The buffer tails are short because SG13G2's short nmos leaks least at 85 C,
* and each diode matches its tails in length. The buffer diode carries six
* times the reference current for matching. At the reference current alone a
* 0.6 um diode spread the buffer current by 8% (one sigma) over mismatch samples.
XMp_buf vb_buf vpr vdd vdd sg13_lv_pmos w=144u l=0.5u ng=36 ; 6:1 with XMpr
XMbuf_diode vb_buf vb_buf vss vss sg13_lv_nmos w=2.9u l=0.13u ng=1 ; tail length, 1:9.1
XMp_det vb_det vpr vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; 1:1 with XMpr
XMdet_diode vb_det vb_det vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; tail length

* POWER-DOWN CLAMPS
XMoff_vbp vbp bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clamp
XMoff_vpr vpr bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clamp
XMoff_vbn vbn bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clamp
XMoff_fold fold bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clamp
XMoff_core vb_core bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clamp
XMoff_buf vb_buf bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clamp
XMoff_det vb_det bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clamp

* VARACTOR BIAS
* Each line is the gate voltage of a wide diode, whose low impedance keeps it quiet at the
* offsets where it sets the frequency. A line made as a current into rppd carried the
* reference's noise times its own voltage, near 40 nV/rtHz at 1 MHz. The lines have a branch
* each, so their noise is not shared, and the degeneration keeps part of the reference's noise
* out of the diode currents.
XMp_var_low vbvar_low vpr var_low_src vdd sg13_lv_pmos w=240u l=0.5u ng=60 ; about 140 uA, charges the gates within the start-up
XRvar_low_src vdd var_low_src vss rppd w=2u l=4u b=0 ; degeneration
XMvar_low vbvar_low vbvar_low vss vss sg13_lv_nmos w=320u l=1u ng=64 ; weak inversion
XCvar_low vbvar_low vss cap_cmim w=12u l=12u ; returns the gates' residual swing

XMp_var_high vbvar_high vpr var_high_src vdd sg13_lv_pmos w=200u l=0.5u ng=50 ; about 185 uA, the larger step
XRvar_high_src vdd var_high_src vss rppd w=4u l=4u b=0 ; degeneration
XMvar_high vbvar_high vbvar_high vss vss sg13_lv_nmos w=17u l=1u ng=3 ; moderate inversion, near flat over temperature
XCvar_high vbvar_high vss cap_cmim w=12u l=12u ; as XCvar_low

XMoff_var_low vbvar_low bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clamp
XMoff_var_high vbvar_high bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clamp

.ends bias_gen
