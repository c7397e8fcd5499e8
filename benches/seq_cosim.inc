.subckt seq_cosim clk_ref rst_n pd amp_ok bias_en core_en ready timeout vdd vss

* INPUT BUFFERS
Xclk_buf clk_buf clk_ref vdd vss sg13g2_buf_1
Xamp_buf amp_buf amp_ok vdd vss sg13g2_buf_1

* INPUT BRIDGES
Aclk [clk_buf] [clk_d] seq_adc
Arst [rst_n] [rst_d] seq_adc
Apd [pd] [pd_d] seq_adc
Aamp [amp_buf] [amp_d] seq_adc

* SEQUENCER
* Ports follow the module, inputs then outputs, and wake_cycles goes MSB first.
Aseq [clk_d rst_d pd_d amp_d]
+ [bias_d core_d ready_d timeout_d wake5_d wake4_d wake3_d wake2_d wake1_d wake0_d] seq_vlog

* OUTPUT BRIDGES
Abias [bias_d] [bias_drv] seq_dac_enable
Acore [core_d] [core_drv] seq_dac_enable
Aready [ready_d] [ready] seq_dac
Atimeout [timeout_d] [timeout] seq_dac
Awake [wake5_d wake4_d wake3_d wake2_d wake1_d wake0_d] [wake5 wake4 wake3 wake2 wake1 wake0] seq_dac

* ENABLE DRIVERS
Xbias_buf bias_en bias_drv vdd vss sg13g2_buf_4
Xcore_buf core_en core_drv vdd vss sg13g2_buf_4

* Bridges and d_cosim default to 1 ns of delay. d_cosim carries about a flop's clock-to-output
* delay instead, and the bridges are kept short.
.model seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=80p t_fall=80p
* The enables read low while the sequencer's outputs are still unknown before its first event,
* as pd holds them, so the macro never starts half enabled.
.model seq_dac_enable dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=80p t_fall=80p
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/sasqlo_seq.vvp"] delay=200p
.ends seq_cosim
