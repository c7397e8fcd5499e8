LO buffer swing and current into the mixer load
.include $ROOT/benches/mixer_load.sp

.param freq=2.44g tank_amp=0.45 tank_res=325

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vsense_i vdd vdd_i 0
Vsense_q vdd vdd_q 0
Ren en_src bias_en 1k
Ven en_src 0 {vdd}
Xbias bias_en vb_core vb_buf vb_det vb_ptat vbvar_low vbvar_high vdd 0 bias_gen
Cwire_core vb_core 0 50f

* TANK SOURCES
* The tanks swing about the supply, Q lags I by a quarter period.
Bip tank_ip 0 V = {vdd} + {tank_amp}*sin(2*pi*{freq}*time)
Bin tank_in 0 V = {vdd} - {tank_amp}*sin(2*pi*{freq}*time)
Bqp tank_qp 0 V = {vdd} - {tank_amp}*cos(2*pi*{freq}*time)
Bqn tank_qn 0 V = {vdd} + {tank_amp}*cos(2*pi*{freq}*time)
Rip tank_ip ip {tank_res}
Rin tank_in in {tank_res}
Rqp tank_qp qp {tank_res}
Rqn tank_qn qn {tank_res}

* BUFFERS
Xbuf_i ip in lo_ip lo_in vb_buf vdd_i 0 lo_buffer
Xbuf_q qp qn lo_qp lo_qn vb_buf vdd_q 0 lo_buffer

* LOADS
Cw_ip lo_ip 0 12f
Cw_in lo_in 0 12f
Cw_qp lo_qp 0 12f
Cw_qn lo_qn 0 12f
Xmix lo_ip lo_in lo_qp lo_qn mid 0 mixer_load
Rmid mid mid_src 1k
Vmid mid_src 0 {baseband}
Xdet lo_ip lo_in lo_qp lo_qn vb_det amp_ok vdd 0 amp_detector
Xok ok_buf amp_ok vdd 0 sg13g2_buf_1

.control
save lo_ip lo_in lo_qp lo_qn i(vsense_i) i(vsense_q) i(vdd)
tran 2p 30n

* peak swing and supply currents after settling
let diff_i = v(lo_ip) - v(lo_in)
let diff_q = v(lo_qp) - v(lo_qn)
meas tran diff_i_max max diff_i from=20n to=30n
meas tran diff_i_min min diff_i from=20n to=30n
meas tran diff_q_max max diff_q from=20n to=30n
meas tran diff_q_min min diff_q from=20n to=30n
meas tran supply_i avg i(vsense_i) from=20n to=30n
meas tran supply_q avg i(vsense_q) from=20n to=30n
meas tran supply_all avg i(vdd) from=20n to=30n
let swing_i_mv = (diff_i_max - diff_i_min)/2*1000
let swing_q_mv = (diff_q_max - diff_q_min)/2*1000
let buffer_i_ma = supply_i*1000
let buffer_q_ma = supply_q*1000
let supply_ma = -supply_all*1000
echo "swing_i_mv = $&swing_i_mv"
echo "swing_q_mv = $&swing_q_mv"
echo "buffer_i_ma = $&buffer_i_ma"
echo "buffer_q_ma = $&buffer_q_ma"
echo "supply_ma = $&supply_ma"

* LO common mode, the level that the mixer switches see
meas tran lo_mean_ip avg v(lo_ip) from=20n to=30n
meas tran lo_mean_in avg v(lo_in) from=20n to=30n
let lo_common_v = (lo_mean_ip + lo_mean_in)/2
echo "lo_common_v = $&lo_common_v"

* fundamental over 24 whole periods
linearize lo_ip lo_in lo_qp lo_qn
let freq = 2.44e9
let window = (time ge 20n)*(time lt 20n + 24/freq)
let points = mean(window)*length(window)
let wave_i = (v(lo_ip) - v(lo_in))*window
let wave_q = (v(lo_qp) - v(lo_qn))*window
let cos_ref = cos(2*pi*freq*time)
let sin_ref = sin(2*pi*freq*time)
let re_i = 2*mean(wave_i*cos_ref)*length(window)/points
let im_i = 2*mean(wave_i*sin_ref)*length(window)/points
let re_q = 2*mean(wave_q*cos_ref)*length(window)/points
let im_q = 2*mean(wave_q*sin_ref)*length(window)/points
let fundamental_i_mv = 1000*sqrt(re_i^2 + im_i^2)
let fundamental_q_mv = 1000*sqrt(re_q^2 + im_q^2)
echo "fundamental_i_mv = $&fundamental_i_mv"
echo "fundamental_q_mv = $&fundamental_q_mv"
.endc
.end
