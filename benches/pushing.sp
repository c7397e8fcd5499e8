Sasqlo supply pushing at the nominal setting
.include $ROOT/benches/macro.inc

* ENABLES AND DETECTOR LOAD
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Vcore_en core_en_src 0 {vdd}
Rcore_en core_en_src core_en 1k
Xok amp_ok_buf amp_ok vdd_logic 0 sg13g2_buf_1

* SEED
.ic v(xdut.ip)={vdd+0.0005} v(xdut.in)={vdd-0.0005} v(xdut.qp)={vdd+0.0005} v(xdut.qn)={vdd-0.0005}

.control
set wr_singlescale
set wr_vecnames
option numdgt=15

* SUPPLY POINTS
* 60 mV below and above the corner's own supply, kept within the specification's 1.08 to 1.32 V.
op
let low = v(vdd_logic) - 0.06
let high = v(vdd_logic) + 0.06
if low < 1.08
  let low = 1.08
end
if high > 1.32
  let high = 1.32
end
set low_volts = "$&low"
set high_volts = "$&high"
destroy all

save vdd_logic xdut.ip xdut.in
alterparam vdd = $low_volts
reset
tran 5p 70n 50n 5p
wrdata push_low.dat v(vdd_logic) v(xdut.ip) v(xdut.in)
destroy all

alterparam vdd = $high_volts
reset
tran 5p 70n 50n 5p
wrdata push_high.dat v(vdd_logic) v(xdut.ip) v(xdut.in)
.endc
.end
