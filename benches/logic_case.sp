Sasqlo sequencer case through d_cosim around the Verilog-A model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include case.param

* d_cosim takes sim_args as written, so logic.py places a copy of the wrapper beside this deck
* with the project's path filled in.
.include seq_cosim.inc

* SUPPLY AND TUNING
Vdd vdd 0 {vdd}
Vtune vtune 0 0.6

* REFERENCE CLOCK
Vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
Rclk clk_src clk_ref 50

* CONTROL
* Every edge takes 0.5 ns and crosses mid-rail at the time that case.param names. Times past the
* end of the run leave a pulse out.
.param half_edge=0.25n
Vpd pd 0 pwl(0 {vdd} {release-half_edge} {vdd} {release+half_edge} 0
+ {pd_high-half_edge} 0 {pd_high+half_edge} {vdd} {pd_low-half_edge} {vdd} {pd_low+half_edge} 0
+ {pd_final-half_edge} 0 {pd_final+half_edge} {vdd})
Vrst rst_n 0 pwl(0 {vdd} {rst_low-half_edge} {vdd} {rst_low+half_edge} 0
+ {rst_high-half_edge} 0 {rst_high+half_edge} {vdd} {rst_final-half_edge} {vdd} {rst_final+half_edge} 0)

* MACRO MODEL
* The stale cases hold amp_ok high through the OR gate until force_end, and the force is low in
* the others.
.model vco sasqlo_model amp_threshold={threshold}
Nvco vtune 0 0 bias_en core_en vdd 0 lo_ip lo_in lo_qp lo_qn model_ok vco
Vforce force 0 pwl(0 {force*vdd} {force_end-half_edge} {force*vdd} {force_end+half_edge} 0)
Xforce amp_ok model_ok force vdd 0 sg13g2_or2_1

* SEQUENCER
Xseq clk_ref rst_n pd amp_ok bias_en core_en ready timeout vdd 0 seq_cosim

.csparam tstop={tstop}

.control
pre_osdi $ROOT/build/sasqlo_model.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save vdd pd rst_n xseq.clk_buf xseq.amp_buf bias_en core_en ready timeout
+ xseq.wake5 xseq.wake4 xseq.wake3 xseq.wake2 xseq.wake1 xseq.wake0

* A step limit of 0.2 ns moved no logic edge by more than 10 ps against a run with 50 ps steps,
* in a third of the time. The LO outputs drive nothing here.
tran 0.2n $&tstop 0 0.2n
wrdata case.dat v(vdd) v(pd) v(rst_n) v(xseq.clk_buf) v(xseq.amp_buf) v(bias_en) v(core_en)
+ v(ready) v(timeout) v(xseq.wake5) v(xseq.wake4) v(xseq.wake3) v(xseq.wake2) v(xseq.wake1)
+ v(xseq.wake0)
.endc
.end
