.subckt lc_core outp outn sp sn tail vb core_en vss vdd

* SWITCH PAIR
XMsw_p outp outn sp vss sg13_lv_nmos w=60u l=0.13u ng=12 ; start-up gain at slow_cold
XMsw_n outn outp sn vss sg13_lv_nmos w=60u l=0.13u ng=12 ; start-up gain at slow_cold
* The two devices are interdigitated in one row. Their sources share no node, so an
* isolation finger, held off from the substrate, parts each p group from the next n
* group, and a dummy finger ends the row on each side.
XMsw_iso sp vss sn vss sg13_lv_nmos w=30u l=0.13u ng=6 ; six isolation fingers, off
XMsw_dummy sp vss sp vss sg13_lv_nmos w=10u l=0.13u ng=2 ; end dummies, off

* SWITCHED TAIL
XMtail_p tail gate_p foot vss sg13_lv_nmos w=26u l=0.5u ng=4 ; 26x the vb diode, swing at the hot crossings
XMtail_n tail gate_n foot vss sg13_lv_nmos w=26u l=0.5u ng=4 ; as XMtail_p

* TAIL GATE DIVIDERS
* Each tail gate gets about 0.68 of its own side's swing, which is 0.21 V or
* 0.6 of the tail saturation voltage at the nominal amplitude. The tails then
* swing 8 to 1 in current without cutting off.
XCcouple_p outp gate_p cap_cmim w=13u l=13u ; divider ratio
XCshunt_p gate_p vss cap_cmim w=4u l=4u ; divider ratio with the tail gate
XCcouple_n outn gate_n cap_cmim w=13u l=13u ; divider ratio
XCshunt_n gate_n vss cap_cmim w=4u l=4u ; divider ratio with the tail gate
XRbias_p vb gate_p vss rppd w=0.5u l=4u b=0 ; 2.2 kohm, low noise into the tail gate, well above the divider reactance
XRbias_n vb gate_n vss rppd w=0.5u l=4u b=0 ; as XRbias_p

* FOOTER
* The tail gates follow vb from bias_en, so they are charged before core_en and
* the footer alone switches the core current. A seed on the tank then meets a
* running tail at the core_en edge instead of ringing down while the gates charge.
XMfoot foot core_en vss vss sg13_lv_nmos w=100u l=0.13u ng=20 ; about 15 mV at the running current

.ends lc_core
