.subckt lc_core outp outn sp sn tail vb core_en vss vdd

* SWITCH PAIR
XMsw_p outp outn sp vss sg13_lv_nmos w=60u l=0.13u ng=12 ; start-up gain at slow_cold
XMsw_n outn outp sn vss sg13_lv_nmos w=60u l=0.13u ng=12 ; start-up gain at slow_cold

* SWITCHED TAIL
XMtail_p tail gate_p foot vss sg13_lv_nmos w=20u l=0.5u ng=4 ; 20x the vb diode
XMtail_n tail gate_n foot vss sg13_lv_nmos w=20u l=0.5u ng=4 ; 20x the vb diode

* TAIL GATE DIVIDERS
* Each tail gate gets about 0.68 of its own side's swing, which is 0.21 V or
* 0.6 of the tail saturation voltage at the nominal amplitude. The tails then
* swing 8 to 1 in current without cutting off.
XCcouple_p outp gate_p cap_cmim w=13u l=13u ; divider ratio
XCshunt_p gate_p vss cap_cmim w=4u l=4u ; divider ratio with the tail gate
XCcouple_n outn gate_n cap_cmim w=13u l=13u ; divider ratio
XCshunt_n gate_n vss cap_cmim w=4u l=4u ; divider ratio with the tail gate
XRbias_p feed gate_p vss rppd w=0.5u l=40u b=0 ; 21 kohm, well above the divider reactance
XRbias_n feed gate_n vss rppd w=0.5u l=40u b=0 ; 21 kohm, well above the divider reactance

* ENABLE
XMen_p core_en_b core_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static
XMen_n core_en_b core_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static
XMoff_p gate_p core_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; outruns the 21 kohm feed
XMoff_n gate_n core_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; outruns the 21 kohm feed

* The feed gate opens vb while the tail gates are clamped, so the clamps do not
* pull the shared bias line down during the bias wait before core_en.
XMfeed_n feed core_en vb vss sg13_lv_nmos w=1u l=0.13u ng=1 ; carries gate leakage only
XMfeed_p feed core_en_b vb vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; carries gate leakage only

* FOOTER
* The tails leak about 0.3 uA each at fast_hot with grounded gates, because
* the stack above them holds their drains near vdd. The footer stacks them off
* in power-down.
XMfoot foot core_en vss vss sg13_lv_nmos w=100u l=0.13u ng=20 ; about 15 mV at the running current

.ends lc_core
