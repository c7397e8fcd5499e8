Sasqlo wake-up from power-down through the sequencer
.include $ROOT/benches/macro.inc
.include $ROOT/benches/seq_cosim.inc

* SEQUENCER
Xseq clk_ref rst_n pd amp_ok bias_en core_en ready timeout vdd 0 seq_cosim

* POWER-ON
* The supply ramps up from zero with pd held high, and the run starts from that power-on state.
* An operating point of the powered-down macro with the co-simulated sequencer does not converge
* at slow_cold.
.param supply_start=0

* REFERENCE CLOCK AND CONTROL
* pd crosses mid-rail at 94.25 ns, 0.25 ns after the third clk_ref edge, the slowest phase for its
* synchroniser.
Vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
Rclk clk_src clk_ref 50
Vrst rst_src 0 {vdd}
Rrst rst_src rst_n 1k
Vpd pd_src 0 pwl(0 {vdd} 94n {vdd} 94.5n 0)
Rpd pd_src pd 1k

* SEEDS
* A copy of core_en steps each tank's positive node, so the seed lands when the cores start.
Xcopy core_en_copy core_en seed_supply 0 sg13g2_buf_1
Xseed_i core_en_copy xdut.ip cap_cmim w={seed_side} l={seed_side}
Xseed_q core_en_copy xdut.qp cap_cmim w={seed_side} l={seed_side}

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save lo_ip lo_in lo_qp lo_qn xdut.ip xdut.in xdut.qp xdut.qn pd core_en ready timeout

* d_cosim with Icarus runs a single analysis in each ngspice process.
tran 8p 1.25u 0 8p uic
wrdata wake_run.dat v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(pd) v(core_en) v(ready) v(timeout)
.endc
.end
