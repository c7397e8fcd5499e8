.subckt tune_array outp outn vtune band0 band1 vb vbvar_low vbvar_high vdd vss

* VARACTORS
* Each section couples its varactor gates to the tank through cap_cmim and sets their DC level
* through rppd from a ground-referenced line, so the tank's vdd no longer reaches the varactors.
* The gates sit below the wells, where the pmos goes from depletion into inversion as vtune
* rises, so the frequency falls with vtune. The sections turn over near vtune 0.35, 0.6 and
* 0.8 V at typical, and their sum has a nearly straight C-V.
XCvar0_p outp gvar0_p cap_cmim w=14.5u l=14.5u ; gate swing 0.3 of the tank's mid-transition
XCvar0_n outn gvar0_n cap_cmim w=14.5u l=14.5u
XMvar0_p vtune gvar0_p vtune vtune sg13_lv_pmos w=60u l=1u ng=12 ; long for a wide C-V ratio
XMvar0_n vtune gvar0_n vtune vtune sg13_lv_pmos w=60u l=1u ng=12
XRvar0_p gvar0_p vss vss rppd w=1u l=5u b=0 ; 1.3 kohm, gates settle within about 1 ns
XRvar0_n gvar0_n vss vss rppd w=1u l=5u b=0

XCvar1_p outp gvar1_p cap_cmim w=14.5u l=14.5u
XCvar1_n outn gvar1_n cap_cmim w=14.5u l=14.5u
XMvar1_p vtune gvar1_p vtune vtune sg13_lv_pmos w=60u l=1u ng=12
XMvar1_n vtune gvar1_n vtune vtune sg13_lv_pmos w=60u l=1u ng=12
XRvar1_p gvar1_p vbvar_low vss rppd w=1u l=5u b=0 ; as XRvar0_p, and its noise is the section's at the nominal setting
XRvar1_n gvar1_n vbvar_low vss rppd w=1u l=5u b=0

XCvar2_p outp gvar2_p cap_cmim w=14.5u l=14.5u
XCvar2_n outn gvar2_n cap_cmim w=14.5u l=14.5u
XMvar2_p vtune gvar2_p vtune vtune sg13_lv_pmos w=60u l=1u ng=12
XMvar2_n vtune gvar2_n vtune vtune sg13_lv_pmos w=60u l=1u ng=12
XRvar2_p gvar2_p vbvar_high vss rppd w=1u l=5u b=0 ; as XRvar0_p
XRvar2_n gvar2_n vbvar_high vss rppd w=1u l=5u b=0

* SUPPLY COMPENSATION
* The switch pairs' junctions on the tank raise the frequency with vdd by about 28 MHz/V. These
* accumulation pmos see the tank's vdd on their gates and take it back. Their wells sit on vss,
* which is quiet, and their largest gate voltage is the tank's own peak over ground, which the
* switch pair's drains already see.
XMpush_p vss outp vss vss sg13_lv_pmos w=6u l=1u ng=1
XMpush_n vss outn vss vss sg13_lv_pmos w=6u l=1u ng=1

* FIXED
XCfix_p outp vss cap_cmim w=25.7u l=25.7u ; nominal setting near 2.44 GHz at typical
XCfix_n outn vss cap_cmim w=25.7u l=25.7u ; as XCfix_p

* BANK
* Each switched node returns through rppd to the inverted band bit. The
* inverters take their high level from vb, so an off switch sits at the core
* bias and swings with the tank well inside 1.6 V and above 0 V. In power-down
* vb is at 0 V and nothing swings.
XCb0_p outp sw0_p cap_cmim w=12.5u l=12.5u ; band step about 5%, overlap 1% at fast_hot
XCb0_n outn sw0_n cap_cmim w=12.5u l=12.5u ; as XCb0_p
XMb0 sw0_p band0 sw0_n vss sg13_lv_nmos w=50u l=0.13u ng=8 ; bank Q near 50
XRb0_p sw0_p band0_b vss rppd w=0.5u l=40u b=0 ; 21 kohm, light on the tank
XRb0_n sw0_n band0_b vss rppd w=0.5u l=40u b=0 ; 21 kohm, light on the tank
XMinv0_p band0_b band0 vb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static, high level at vb
XMinv0_n band0_b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static

XCb1_p outp sw1_p cap_cmim w=16.1u l=16.1u ; 0.39 pF step
XCb1_n outn sw1_n cap_cmim w=16.1u l=16.1u ; 0.39 pF step
XMb1 sw1_p band1 sw1_n vss sg13_lv_nmos w=92u l=0.13u ng=16 ; bank Q near 50
XRb1_p sw1_p band1_b vss rppd w=0.5u l=40u b=0 ; 21 kohm, light on the tank
XRb1_n sw1_n band1_b vss rppd w=0.5u l=40u b=0 ; 21 kohm, light on the tank
XMinv1_p band1_b band1 vb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static, high level at vb
XMinv1_n band1_b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static

.ends tune_array
