Sasqlo tuning gain over vtune in every band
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
save xdut.ip xdut.in

* The lines and the varactor gates settle to 1e-5 of the frequency by about 50 ns.
foreach band 0 1 2 3
  let bit0 = $band % 2
  let bit1 = floor($band / 2)
  alterparam band0_on = $&bit0
  alterparam band1_on = $&bit1
  foreach vt 0.3 0.45 0.6 0.75 0.9
    alterparam tune_volts = $vt
    reset
    tran 5p 70n 50n 5p
    wrdata gain_b{$band}_v{$vt}.dat v(xdut.ip) v(xdut.in)
    destroy all
  end
end
.endc
.end
