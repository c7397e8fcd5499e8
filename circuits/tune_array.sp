.subckt tune_array outp outn vtune band0 band1 vb vdd vss

* VARACTORS
XMvar_p vtune outp vtune vtune sg13_lv_pmos w=160u l=0.5u ng=32 ; band overlap at slow_cold
XMvar_n vtune outn vtune vtune sg13_lv_pmos w=160u l=0.5u ng=32 ; band overlap at slow_cold

* FIXED
XCfix_p outp vss cap_cmim w=29.5u l=29.5u ; lowest band reaches 2.40 GHz with fast passives
XCfix_n outn vss cap_cmim w=29.5u l=29.5u ; as XCfix_p

* BANK
* Each switched node returns through rppd to the inverted band bit. The
* inverters take their high level from vb, so an off switch sits at the core
* bias and swings with the tank well inside 1.6 V and above 0 V. In power-down
* vb is at 0 V and nothing swings.
XCb0_p outp sw0_p cap_cmim w=10.6u l=10.6u ; 0.17 pF step
XCb0_n outn sw0_n cap_cmim w=10.6u l=10.6u ; 0.17 pF step
XMb0 sw0_p band0 sw0_n vss sg13_lv_nmos w=40u l=0.13u ng=8 ; bank Q near 50
XRb0_p sw0_p band0_b vss rppd w=0.5u l=40u b=0 ; 21 kohm, light on the tank
XRb0_n sw0_n band0_b vss rppd w=0.5u l=40u b=0 ; 21 kohm, light on the tank
XMinv0_p band0_b band0 vb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static, high level at vb
XMinv0_n band0_b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static

XCb1_p outp sw1_p cap_cmim w=15u l=15u ; 0.34 pF step
XCb1_n outn sw1_n cap_cmim w=15u l=15u ; 0.34 pF step
XMb1 sw1_p band1 sw1_n vss sg13_lv_nmos w=80u l=0.13u ng=16 ; bank Q near 50
XRb1_p sw1_p band1_b vss rppd w=0.5u l=40u b=0 ; 21 kohm, light on the tank
XRb1_n sw1_n band1_b vss rppd w=0.5u l=40u b=0 ; 21 kohm, light on the tank
XMinv1_p band1_b band1 vb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static, high level at vb
XMinv1_n band1_b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static

.ends tune_array
