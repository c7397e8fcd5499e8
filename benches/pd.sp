Sasqlo supply current in power-down
.include $ROOT/benches/macro.inc

* PINS
* The band bits are clear, so every bank switch sits off with its junctions reverse-biased at vdd,
* which leaks more than the switches on at ground.
.param band0_on=0 band1_on=0
Vbias_en bias_en_src 0 0
Rbias_en bias_en_src bias_en 1k
Vcore_en core_en_src 0 0
Rcore_en core_en_src core_en 1k
Xok amp_ok_buf amp_ok vdd_logic 0 sg13g2_buf_1

.control
save vdd#branch
tran 100p 300n 0 100p
meas tran idd_avg avg vdd#branch from=200n to=300n
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
