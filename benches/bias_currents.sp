Bias line currents at their loads, from the operating point with the bias enabled
.include $ROOT/circuits/qvco_core.sp

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ren vdd bias_en 1k
Vsense_bias vdd vdd_bias 0
Xbias bias_en vb_core vb_buf vb_det vb_ptat vbvar_low vbvar_high vdd_bias 0 bias_gen

* CORES
* Enabled and balanced, so each tail carries its zero-swing current.
Xqvco ip in qp qn vdd 0 0 vb_core vbvar_low vbvar_high vdd vdd 0 qvco_core
Xind_i ip in centre_i tank_inductor
Xind_q qp qn centre_q tank_inductor
Vsense_core_i vdd centre_i 0
Vsense_core_q vdd centre_q 0

* BUFFERS AND DETECTOR
* Inputs at the tank common mode with no swing.
Vsense_buf_i vdd vdd_buf_i 0
Vsense_buf_q vdd vdd_buf_q 0
Vsense_det vdd vdd_det 0
Xbuf_i vdd vdd lo_ip lo_in vb_buf vdd_buf_i 0 lo_buffer
Xbuf_q vdd vdd lo_qp lo_qn vb_buf vdd_buf_q 0 lo_buffer
Xdet lo_ip lo_in lo_qp lo_qn vb_det amp_ok vdd_det 0 amp_detector
Xok ok_buf amp_ok vdd 0 sg13g2_buf_1

.control
op
let buffer_i = i(vsense_buf_i)*1e3
let buffer_q = i(vsense_buf_q)*1e3
let core_i = i(vsense_core_i)*1e3
let core_q = i(vsense_core_q)*1e3
let detector = i(vsense_det)*1e6
let generator = i(vsense_bias)*1e6
echo "buffer_ma = $&buffer_i"
echo "buffer_ma = $&buffer_q"
echo "core_ma = $&core_i"
echo "core_ma = $&core_q"
echo "detector_ua = $&detector"
echo "generator_ua = $&generator"
.endc
.end
