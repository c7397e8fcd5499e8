Sasqlo terminal voltages of the devices on and around the tanks, from power-on to steady state
.include $ROOT/benches/macro.inc

* KIT RATING CHECK
* The PSP model prints an excess at every evaluation, so the run starts from the power-on state
* with uic and every line in the log comes from the transient.
.param SWSOA=1

* SETTING
* Band code 0 at vtune 1.0 V gives the largest tank amplitude of the tuning range.
.param tune_volts=1.0 band0_on=0 band1_on=0

* POWER-ON AND ENABLES
.param supply_start=0 bias_at=20n enable_at=90n
Vbias_en bias_en_src 0 pulse(0 {vdd} {bias_at} 100p 100p 1 2)
Rbias_en bias_en_src bias_en 1k
Ven enable_src 0 pulse(0 {vdd} {enable_at} 100p 100p 1 2)
Xen core_en enable_src vdd_logic 0 sg13g2_buf_4
Xok amp_ok_buf amp_ok vdd_logic 0 sg13g2_buf_1

* SEEDS
Vseed_step seed_edge 0 pulse(0 {seed_step} {enable_at} 20p 20p 1 2)
Xseed_i seed_edge xdut.ip cap_cmim w={seed_side} l={seed_side}
Xseed_q seed_edge xdut.qp cap_cmim w={seed_side} l={seed_side}

.control
set wr_singlescale
set wr_vecnames
option numdgt=15

* SAVED NETS
* Every terminal net of the devices that sasqlo_meas.post stress reads.
save vdd vtune band0 band1 core_en lo_ip lo_in lo_qp lo_qn
+ xdut.ip xdut.in xdut.qp xdut.qn xdut.vb_buf xdut.vb_core
+ xdut.xcore.spi xdut.xcore.sni xdut.xcore.taili xdut.xcore.spq xdut.xcore.snq xdut.xcore.tailq
+ xdut.xcore.xcorei.gate_p xdut.xcore.xcorei.gate_n xdut.xcore.xcorei.foot
+ xdut.xcore.xcoreq.gate_p xdut.xcore.xcoreq.gate_n xdut.xcore.xcoreq.foot
+ xdut.xcore.xtunei.sw0_p xdut.xcore.xtunei.sw0_n xdut.xcore.xtunei.sw1_p xdut.xcore.xtunei.sw1_n
+ xdut.xcore.xtunei.band0_b xdut.xcore.xtunei.band1_b
+ xdut.xcore.xtunei.gvar0_p xdut.xcore.xtunei.gvar0_n xdut.xcore.xtunei.gvar1_p xdut.xcore.xtunei.gvar1_n xdut.xcore.xtunei.gvar2_p xdut.xcore.xtunei.gvar2_n
+ xdut.xcore.xtuneq.sw0_p xdut.xcore.xtuneq.sw0_n xdut.xcore.xtuneq.sw1_p xdut.xcore.xtuneq.sw1_n
+ xdut.xcore.xtuneq.band0_b xdut.xcore.xtuneq.band1_b
+ xdut.xcore.xtuneq.gvar0_p xdut.xcore.xtuneq.gvar0_n xdut.xcore.xtuneq.gvar1_p xdut.xcore.xtuneq.gvar1_n xdut.xcore.xtuneq.gvar2_p xdut.xcore.xtuneq.gvar2_n
+ xdut.xbuf_i.gate_p xdut.xbuf_i.gate_n xdut.xbuf_i.common
+ xdut.xbuf_q.gate_p xdut.xbuf_q.gate_n xdut.xbuf_q.common
+ xdut.xclamp.gate

tran 5p 190n 0 5p uic
wrdata stress_run.dat v(vdd) v(vtune) v(band0) v(band1) v(core_en) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
+ v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.vb_buf) v(xdut.vb_core)
+ v(xdut.xcore.spi) v(xdut.xcore.sni) v(xdut.xcore.taili) v(xdut.xcore.spq) v(xdut.xcore.snq) v(xdut.xcore.tailq)
+ v(xdut.xcore.xcorei.gate_p) v(xdut.xcore.xcorei.gate_n) v(xdut.xcore.xcorei.foot)
+ v(xdut.xcore.xcoreq.gate_p) v(xdut.xcore.xcoreq.gate_n) v(xdut.xcore.xcoreq.foot)
+ v(xdut.xcore.xtunei.sw0_p) v(xdut.xcore.xtunei.sw0_n) v(xdut.xcore.xtunei.sw1_p) v(xdut.xcore.xtunei.sw1_n)
+ v(xdut.xcore.xtunei.band0_b) v(xdut.xcore.xtunei.band1_b)
+ v(xdut.xcore.xtunei.gvar0_p) v(xdut.xcore.xtunei.gvar0_n) v(xdut.xcore.xtunei.gvar1_p) v(xdut.xcore.xtunei.gvar1_n) v(xdut.xcore.xtunei.gvar2_p) v(xdut.xcore.xtunei.gvar2_n)
+ v(xdut.xcore.xtuneq.sw0_p) v(xdut.xcore.xtuneq.sw0_n) v(xdut.xcore.xtuneq.sw1_p) v(xdut.xcore.xtuneq.sw1_n)
+ v(xdut.xcore.xtuneq.band0_b) v(xdut.xcore.xtuneq.band1_b)
+ v(xdut.xcore.xtuneq.gvar0_p) v(xdut.xcore.xtuneq.gvar0_n) v(xdut.xcore.xtuneq.gvar1_p) v(xdut.xcore.xtuneq.gvar1_n) v(xdut.xcore.xtuneq.gvar2_p) v(xdut.xcore.xtuneq.gvar2_n)
+ v(xdut.xbuf_i.gate_p) v(xdut.xbuf_i.gate_n) v(xdut.xbuf_i.common)
+ v(xdut.xbuf_q.gate_p) v(xdut.xbuf_q.gate_n) v(xdut.xbuf_q.common)
+ v(xdut.xclamp.gate)
.endc
.end
