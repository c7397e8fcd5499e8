Amplitude detector threshold, hysteresis and response behind the LO buffers
.include $ROOT/benches/mixer_load.sp

.param freq=2.44g tank_res=325

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vsense_det vdd vdd_det 0
Ven en_src 0 pulse(0 {vdd} 20n 100p 100p 2u 4u)
Ren en_src bias_en 1k
Xbias bias_en vb_core vb_buf vb_det vb_ptat vbvar_low vbvar_high vdd 0 bias_gen
Cwire_core vb_core 0 50f

* TANK SOURCES
* Envelope: idle, slow ramp through the threshold and back, then a 10 ns
* growth to the nominal 0.45 V a side.
Venv envelope 0 pwl(0 0 100n 0 250n 0.3 400n 0 420n 0 430n 0.45 500n 0.45)
Bip tank_ip 0 V = {vdd} + v(envelope)*sin(2*pi*{freq}*time)
Bin tank_in 0 V = {vdd} - v(envelope)*sin(2*pi*{freq}*time)
Bqp tank_qp 0 V = {vdd} - v(envelope)*cos(2*pi*{freq}*time)
Bqn tank_qn 0 V = {vdd} + v(envelope)*cos(2*pi*{freq}*time)
Rip tank_ip ip {tank_res}
Rin tank_in in {tank_res}
Rqp tank_qp qp {tank_res}
Rqn tank_qn qn {tank_res}

* BUFFERS AND LOADS
Xbuf_i ip in lo_ip lo_in vb_buf vdd 0 lo_buffer
Xbuf_q qp qn lo_qp lo_qn vb_buf vdd 0 lo_buffer
Cw_ip lo_ip 0 12f
Cw_in lo_in 0 12f
Cw_qp lo_qp 0 12f
Cw_qn lo_qn 0 12f
Xmix lo_ip lo_in lo_qp lo_qn mid 0 mixer_load
Rmid mid mid_src 1k
Vmid mid_src 0 {baseband}

* DETECTOR
Xdet lo_ip lo_in lo_qp lo_qn vb_det amp_ok vdd_det 0 amp_detector
Xok ok_buf amp_ok vdd 0 sg13g2_buf_1

.control
save lo_ip lo_in lo_qp lo_qn amp_ok envelope i(vsense_det) vdd
tran 5p 500n
let half = v(vdd)[0]/2
let diff_i = v(lo_ip) - v(lo_in)
let diff_q = v(lo_qp) - v(lo_qn)

* held low in power-down and with no signal
meas tran pd_max max v(amp_ok) from=2n to=19n
meas tran idle_max max v(amp_ok) from=60n to=100n
meas tran idle_current avg i(vsense_det) from=60n to=100n
let idle_ua = idle_current*1e6
echo "detector_idle_ua = $&idle_ua"
let low_in_pd = pd_max lt half
let low_when_idle = idle_max lt half
echo "low_in_pd = $&low_in_pd"
echo "low_when_idle = $&low_when_idle"

* threshold on the slow ramp
* First times are taken from vectors rather than from measures, so an edge
* that never comes prints no figure instead of a stale one.
let high = v(amp_ok) gt half
let late = 1 - high
let t_on = vecmin(time + 1*late + 1*(time lt 100n))
let t_off = vecmin(time + 1*high + 1*(time lt t_on))
if t_on < 400n
  let from = t_on - 1n
  meas tran on_i max diff_i from=$&from to=$&t_on
  meas tran on_q max diff_q from=$&from to=$&t_on
  let assert_i_mv = on_i*1000
  let assert_q_mv = on_q*1000
  echo "assert_i_mv = $&assert_i_mv"
  echo "assert_q_mv = $&assert_q_mv"
  if t_off < 400n
    let from = t_off - 1n
    meas tran off_i max diff_i from=$&from to=$&t_off
    meas tran off_q max diff_q from=$&from to=$&t_off
    let release_i_mv = off_i*1000
    let release_q_mv = off_q*1000
    echo "release_i_mv = $&release_i_mv"
    echo "release_q_mv = $&release_q_mv"
  end
end

* rising edges on the slow ramp, one without chatter
let count = length(high)
let step_up = (high[1,count-1] - high[0,count-2]) gt 0
let in_ramp = (time[1,count-1] gt 100n) * (time[1,count-1] lt 420n)
let ramp_edges = mean(step_up*in_ramp)*(count - 1)
echo "ramp_edges = $&ramp_edges"

* response to the envelope step
let grown_i = (diff_i gt 0.3)*(time gt 420n)
let grown_q = (diff_q gt 0.3)*(time gt 420n)
let t_grown = vecmin(time + 1*(1 - grown_i))
let t_grown_q = vecmin(time + 1*(1 - grown_q))
if t_grown_q > t_grown
  let t_grown = t_grown_q
end
let t_ok = vecmin(time + 1*late + 1*(time lt 420n))
if t_ok < 500n
  let response = (t_ok - t_grown)*1e9
  echo "response_ns = $&response"
  let from = t_ok + 2n
  meas tran steady_min min v(amp_ok) from=$&from to=500n
  let steady_high = steady_min gt half
  echo "steady_high = $&steady_high"
end
.endc
.end
