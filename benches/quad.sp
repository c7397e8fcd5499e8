Sasqlo quadrature accuracy and supply current at the nominal setting
.include $ROOT/benches/macro.inc

* ENABLES AND DETECTOR LOAD
.param core_on=1
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Vcore_en core_en_src 0 {vdd*core_on}
Rcore_en core_en_src core_en 1k
Xok amp_ok_buf amp_ok vdd_logic 0 sg13g2_buf_1

* TANK SKEW
* Extra capacitance on the I tank as a share of its own 2.3 pF a side, zero unless a run sets it.
.param tank_skew=0
Cskew_p xdut.ip 0 {tank_skew*2.3p}
Cskew_n xdut.in 0 {tank_skew*2.3p}

* TANK PROBE FOR RESONANCE
Iac_i xdut.in xdut.ip dc 0 ac 1

* SEED
.ic v(xdut.ip)={vdd+0.0005} v(xdut.in)={vdd-0.0005} v(xdut.qp)={vdd+0.0005} v(xdut.qn)={vdd-0.0005}

.control
set wr_singlescale
set wr_vecnames
option numdgt=15

* tank resonance with the cores held off
alterparam core_on = 0
reset
ac lin 281 1.8g 3.2g
let zdiff = mag(v(xdut.ip) - v(xdut.in))
wrdata quad_res.dat zdiff
destroy all

* zero-swing core currents at the balanced operating point
alterparam core_on = 1
reset
op
let zero_swing_i = (l.xdut.xind_i.l2#branch - l.xdut.xind_i.l1#branch) * 1e3
let zero_swing_q = (l.xdut.xind_q.l2#branch - l.xdut.xind_q.l1#branch) * 1e3
echo "tail_zero_swing_i_ma = $&zero_swing_i"
echo "tail_zero_swing_q_ma = $&zero_swing_q"
destroy all

* steady state from the seed
save lo_ip lo_in lo_qp lo_qn xdut.ip xdut.in xdut.qp xdut.qn vdd#branch l.xdut.xind_i.l1#branch l.xdut.xind_i.l2#branch l.xdut.xind_q.l1#branch l.xdut.xind_q.l2#branch
tran 8p 100n 0 8p
let idd = -vdd#branch
let core_i = l.xdut.xind_i.l2#branch - l.xdut.xind_i.l1#branch
let core_q = l.xdut.xind_q.l2#branch - l.xdut.xind_q.l1#branch
wrdata quad_run.dat v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) idd core_i core_q
.endc
.end
