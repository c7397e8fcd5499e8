.subckt lo_buffer inp inn outp outn vb vdd vss

* INPUT PAIR
XMin_p outn inp common vss sg13_lv_nmos w=10u l=0.13u ng=4 ; gain for the smallest tank swing
XMin_n outp inn common vss sg13_lv_nmos w=10u l=0.13u ng=4 ; as XMin_p

* LOADS
XRload_p vdd outp vss rppd w=4u l=5.6u b=0 ; about 350 ohm
XRload_n vdd outn vss rppd w=4u l=5.6u b=0 ; about 350 ohm

* TAIL
* The tank holds both gates near vdd, so the common source can sit below
* 0.2 V at 1.08 V and -40 C. The tail is wide for a small saturation voltage,
* and short because short nmos leaks least at 85 C.
XMtail common vb vss vss sg13_lv_nmos w=27.6u l=0.13u ng=4 ; 2.5 mA, 46 x the vb_buf diode

.ends lo_buffer
