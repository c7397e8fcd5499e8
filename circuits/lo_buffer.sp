.subckt lo_buffer inp inn outp outn vb vdd vss

* INPUT COUPLING
* The gates are taken off the tank, which sits at vdd, so the input pair stays
* in saturation at 1.08 V and its gates stay far below the device rating.
XCin_p inp gate_p cap_cmim w=14u l=14u ; about 295 fF
XCin_n inn gate_n cap_cmim w=14u l=14u ; as XCin_p
XRbias_p gate_p gate_bias vss rppd w=0.5u l=40u b=0
XRbias_n gate_n gate_bias vss rppd w=0.5u l=40u b=0
XCbias gate_bias vss cap_cmim w=10u l=10u

* GATE BIAS
* A replica of the input device on an rppd drop sets the common source about
* 0.28 V up at typical, just above the tail's knee. The drop is a mirror of the
* VGS-over-R current through the same resistor type, so it holds over process.
* The replica runs at 100 uA because it also charges the coupling capacitors
* at enable. At 50 uA the outputs were still falling 30 ns after the bias at
* slow_cold, and the amplitude detector asserted on that edge.
XMsink mirror vb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; about 100 uA
XMmirror mirror mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
XMsource gate_bias mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; 1:1
XMreplica gate_bias gate_bias shift vss sg13_lv_nmos w=2u l=0.13u ng=1 ; input density
XRshift shift vss vss rppd w=2u l=40u b=0

* INPUT PAIR
XMin_p outn gate_p common vss sg13_lv_nmos w=24u l=0.13u ng=10 ; gain for the smallest tank swing
XMin_n outp gate_n common vss sg13_lv_nmos w=24u l=0.13u ng=10 ; as XMin_p

* NEUTRALIZATION
* Each gate is tied by about its Cgd to the output in phase with it. This
* cancels the Miller load, which otherwise cut the resistance that the buffer
* puts across the tank to about a third.
XCneutral_p gate_p outp cap_cmim w=2.4u l=2.4u
XCneutral_n gate_n outn cap_cmim w=2.4u l=2.4u

* LOADS
XRload_p vdd outp vss rppd w=4u l=6u b=0 ; about 415 ohm
XRload_n vdd outn vss rppd w=4u l=6u b=0 ; about 415 ohm

* TAIL
* The tail is short because short nmos leaks least at 85 C. It is a little
* narrower than the vb_buf diode's 9.5 so that the supply current, replica
* included, stays within its mismatch limit.
XMtail common vb vss vss sg13_lv_nmos w=26.4u l=0.13u ng=4 ; about 2.35 mA

.ends lo_buffer
