Sasqlo supply current in power-down
.include $ROOT/circuits/qvco_core.sp
.include $ROOT/circuits/sasqlo.sp
.include $ROOT/benches/mixer_load.sp
.include $ROOT/benches/nominal.inc

* MACRO AND ITS LOADS
Xdut vdd 0 vtune band0 band1 bias_en core_en lo_ip lo_in lo_qp lo_qn amp_ok sasqlo
Xmix lo_ip lo_in lo_qp lo_qn mid 0 mixer_load
Rmid mid mid_src 2k
Vmid mid_src 0 {vdd/2}
Xok amp_ok_buf amp_ok vdd_logic 0 sg13g2_buf_1
Vlogic vdd_logic 0 {vdd}

* SUPPLY AND PINS
* The band bits are clear, so every bank switch sits off with its junctions reverse-biased at vdd,
* which leaks more than the switches on at ground.
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vtune tune_src 0 {nominal_tune}
Rtune tune_src vtune 1k
Vband0 band0_src 0 0
Rband0 band0_src band0 1k
Vband1 band1_src 0 0
Rband1 band1_src band1 1k
Vbias_en bias_en_src 0 0
Rbias_en bias_en_src bias_en 1k
Vcore_en core_en_src 0 0
Rcore_en core_en_src core_en 1k

.control
save vdd#branch
tran 100p 300n 0 100p
meas tran idd_avg avg vdd#branch from=200n to=300n
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
