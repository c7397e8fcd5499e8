Sasqlo tuning range and buffer swing over bands and vtune
.include $ROOT/benches/macro.inc

* ENABLES AND DETECTOR LOAD
.param core_on=1
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Vcore_en core_en_src 0 {vdd*core_on}
Rcore_en core_en_src core_en 1k
Xok amp_ok_buf amp_ok vdd_logic 0 sg13g2_buf_1

* TANK PROBE FOR RESONANCE
Iac_i xdut.in xdut.ip dc 0 ac 1
Iac_q xdut.qn xdut.qp dc 0 ac 0

* SEED
.ic v(xdut.ip)={vdd+0.0005} v(xdut.in)={vdd-0.0005} v(xdut.qp)={vdd+0.0005} v(xdut.qn)={vdd-0.0005}

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save lo_ip lo_in lo_qp lo_qn xdut.ip xdut.in xdut.qp xdut.qn

foreach band 0 1 2 3
  let bit0 = $band % 2
  let bit1 = floor($band / 2)
  alterparam band0_on = $&bit0
  alterparam band1_on = $&bit1
  foreach vt 0.2 1.0
    alterparam tune_volts = $vt

    * tank resonance with the cores held off
    alterparam core_on = 0
    reset
    ac lin 281 1.8g 3.2g
    let zdiff = mag(v(xdut.ip) - v(xdut.in))
    wrdata res_b{$band}_v{$vt}.dat zdiff
    destroy all

    * steady state from the seed
    alterparam core_on = 1
    reset
    tran 5p 100n 60n 5p
    wrdata tune_b{$band}_v{$vt}.dat v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
    destroy all
  end
end
.endc
.end
