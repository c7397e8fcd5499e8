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

* SCHEDULE
* One record steps vtune through 0.3, 0.45, 0.6, 0.75 and 0.9 V in each band in turn. A point
* holds for 35 ns, the first of a band for 45 ns and the first of all for 50 ns, so that vtune
* through its 1 kohm source and the varactor gates through their resistors settle before the
* last 8 ns of each point, which the post-processing reads.
op
let high = v(vdd_logic)
set high = "$&high"
destroy all
alter @vtune[pwl] = [ 0 0.3 50n 0.3 50.5n 0.45 85n 0.45 85.5n 0.6 120n 0.6 120.5n 0.75 155n 0.75 155.5n 0.9 190n 0.9 190.5n 0.3 235n 0.3 235.5n 0.45 270n 0.45 270.5n 0.6 305n 0.6 305.5n 0.75 340n 0.75 340.5n 0.9 375n 0.9 375.5n 0.3 420n 0.3 420.5n 0.45 455n 0.45 455.5n 0.6 490n 0.6 490.5n 0.75 525n 0.75 525.5n 0.9 560n 0.9 560.5n 0.3 605n 0.3 605.5n 0.45 640n 0.45 640.5n 0.6 675n 0.6 675.5n 0.75 710n 0.75 710.5n 0.9 745n 0.9 ]
alter @vband0[pwl] = [ 0 0 190n 0 190.5n $high 375n $high 375.5n 0 560n 0 560.5n $high 745n $high ]
alter @vband1[pwl] = [ 0 0 375n 0 375.5n $high 745n $high ]

save xdut.ip xdut.in tune_src band0_src band1_src
tran 5p 745n 0 5p
wrdata gain_run.dat v(xdut.ip) v(xdut.in) v(tune_src) v(band0_src) v(band1_src)
.endc
.end
