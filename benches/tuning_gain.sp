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
* holds for 35 ns and the first of a band for 60 ns, while the bank nodes charge through their
* 21 kohm feeds, so that each point has settled before its last 8 ns, which the post-processing
* reads.
op
let high = v(vdd_logic)
set high = "$&high"
destroy all
alter @vtune[pwl] = [ 0 0.3 60n 0.3 60.5n 0.45 95n 0.45 95.5n 0.6 130n 0.6 130.5n 0.75 165n 0.75 165.5n 0.9 200n 0.9 200.5n 0.3 260n 0.3 260.5n 0.45 295n 0.45 295.5n 0.6 330n 0.6 330.5n 0.75 365n 0.75 365.5n 0.9 400n 0.9 400.5n 0.3 460n 0.3 460.5n 0.45 495n 0.45 495.5n 0.6 530n 0.6 530.5n 0.75 565n 0.75 565.5n 0.9 600n 0.9 600.5n 0.3 660n 0.3 660.5n 0.45 695n 0.45 695.5n 0.6 730n 0.6 730.5n 0.75 765n 0.75 765.5n 0.9 800n 0.9 ]
alter @vband0[pwl] = [ 0 0 200n 0 200.5n $high 400n $high 400.5n 0 600n 0 600.5n $high 800n $high ]
alter @vband1[pwl] = [ 0 0 400n 0 400.5n $high 800n $high ]

save xdut.ip xdut.in tune_src band0_src band1_src
tran 8p 800n 0 8p
wrdata gain_run.dat v(xdut.ip) v(xdut.in) v(tune_src) v(band0_src) v(band1_src)
.endc
.end
