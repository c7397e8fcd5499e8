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
* holds for 25 ns, the first of a band for 35 ns and the first of all for 45 ns, so that vtune
* through its 1 kohm source and the varactor gates through their resistors settle before the
* last 8 ns of each point, which the post-processing reads.
op
let high = v(vdd_logic)
destroy all
alter @vtune[pwl] = [ 0 0.3 45n 0.3 45.5n 0.45 70n 0.45 70.5n 0.6 95n 0.6 95.5n 0.75 120n 0.75 120.5n 0.9 145n 0.9 145.5n 0.3 180n 0.3 180.5n 0.45 205n 0.45 205.5n 0.6 230n 0.6 230.5n 0.75 255n 0.75 255.5n 0.9 280n 0.9 280.5n 0.3 315n 0.3 315.5n 0.45 340n 0.45 340.5n 0.6 365n 0.6 365.5n 0.75 390n 0.75 390.5n 0.9 415n 0.9 415.5n 0.3 450n 0.3 450.5n 0.45 475n 0.45 475.5n 0.6 500n 0.6 500.5n 0.75 525n 0.75 525.5n 0.9 550n 0.9 ]
alter @vband0[pwl] = [ 0 0 145n 0 145.5n $&high 280n $&high 280.5n 0 415n 0 415.5n $&high 550n $&high ]
alter @vband1[pwl] = [ 0 0 280n 0 280.5n $&high 550n $&high ]

save xdut.ip xdut.in tune_src band0_src band1_src
tran 5p 550n 0 5p
wrdata gain_run.dat v(xdut.ip) v(xdut.in) v(tune_src) v(band0_src) v(band1_src)
.endc
.end
