Sasqlo direction of rotation from skewed and inverted seeds
.include $ROOT/benches/macro.inc

* BIAS ENABLE AND DETECTOR LOAD
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Xok amp_ok_buf amp_ok vdd_logic 0 sg13g2_buf_1

* CORE ENABLE THROUGH A STANDARD CELL
Ven enable_src 0 pulse(0 {vdd} {enable_at} 100p 100p 1 2)
Xen core_en enable_src vdd_logic 0 sg13g2_buf_4

* SEEDS
.param enable_at=20n quarter_period=102.5p q_quarters=0 q_sign=1
Vseed_i seed_i 0 pulse(0 {seed_step} {enable_at} 20p 20p 1 2)
Xseed_i seed_i xdut.ip cap_cmim w={seed_side} l={seed_side}
Vseed_qp seed_qp 0 pulse(0 {seed_step*(q_sign>0)} {enable_at+q_quarters*quarter_period} 20p 20p 1 2)
Xseed_qp seed_qp xdut.qp cap_cmim w={seed_side} l={seed_side}
Vseed_qn seed_qn 0 pulse(0 {seed_step*(q_sign<0)} {enable_at+q_quarters*quarter_period} 20p 20p 1 2)
Xseed_qn seed_qn xdut.qn cap_cmim w={seed_side} l={seed_side}

.control
set wr_singlescale
set wr_vecnames
option numdgt=15

* Q seed inverted
alterparam q_sign = -1
alterparam q_quarters = 0
reset
save lo_ip lo_in lo_qp lo_qn xdut.ip xdut.in xdut.qp xdut.qn
tran 5p 120n 0 5p
wrdata rotation_inverted.dat v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
destroy all

* Q seed a quarter period early
alterparam q_sign = 1
alterparam q_quarters = -1
reset
save lo_ip lo_in lo_qp lo_qn xdut.ip xdut.in xdut.qp xdut.qn
tran 5p 120n 0 5p
wrdata rotation_early.dat v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
destroy all

* Q seed a quarter period late
alterparam q_quarters = 1
reset
save lo_ip lo_in lo_qp lo_qn xdut.ip xdut.in xdut.qp xdut.qn
tran 5p 120n 0 5p
wrdata rotation_late.dat v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.endc
.end
