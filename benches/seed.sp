Sasqlo wake-up seed with the cores held off
.include $ROOT/benches/macro.inc

* PINS
* The bias is up and core_en stays low, so each tank rings down from the seed alone and its
* first peak is the kick that wake gives, without the growth of running cores.
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Vcore_en core_en_src 0 0
Rcore_en core_en_src core_en 1k
Xok amp_ok_buf amp_ok vdd_logic 0 sg13g2_buf_1

* SEEDS
* The same injection as in wake, from a copy of a standard-cell enable edge.
.param seed_at=5n
.csparam seed_at={seed_at}
Venable enable_src 0 pulse(0 {vdd} {seed_at} 100p 100p 1 2)
Xenable enable enable_src vdd_logic 0 sg13g2_buf_4
Xcopy enable_copy enable seed_supply 0 sg13g2_buf_1
Xseed_i enable_copy xdut.ip cap_cmim w={seed_side} l={seed_side}
Xseed_q enable_copy xdut.qp cap_cmim w={seed_side} l={seed_side}

.control
save xdut.ip xdut.in xdut.qp xdut.qn
tran 2p 6n 0 2p
let window_end = seed_at + 0.5e-9
let tank_i = v(xdut.ip) - v(xdut.in)
let tank_q = v(xdut.qp) - v(xdut.qn)
meas tran seed_i_v max tank_i from=$&seed_at to=$&window_end
meas tran seed_q_v max tank_q from=$&seed_at to=$&window_end
let seed_i_mv = seed_i_v * 1e3
let seed_q_mv = seed_q_v * 1e3
echo "seed_i_mv = $&seed_i_mv"
echo "seed_q_mv = $&seed_q_mv"
.endc
.end
