Amplitude detector margins with the cores off and at the lowest tank swing
.include $ROOT/benches/mixer_load.sp

* The lowest tank swing is the smallest seen at any corner, band and tuning,
* in volts peak differential.
.param freq=2.44g tank_res=325 low_swing=0.32

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en_src 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
Ren en_src bias_en 1k
Xbias bias_en vb_core vb_buf vb_det vb_ptat vbvar_low vbvar_high vdd 0 bias_gen
Cwire_core vb_core 0 50f

* TANK SOURCES
* Cores off while the bias settles and for the sequencer's four-cycle wait,
* then a ramp to the lowest swing and a short hold.
Venv envelope 0 pwl(0 0 130n 0 190n {low_swing/2} 200n {low_swing/2})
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
Xdet lo_ip lo_in lo_qp lo_qn vb_det amp_ok vdd 0 amp_detector
Xok ok_buf amp_ok vdd 0 sg13g2_buf_1

.control
save amp_ok envelope vdd
* The step is left to the truncation-error control, which follows the drive
* closely while it swings and takes long steps while it is idle. A 5 ps cap
* moved the assertion by 2 mV and took nearly four times as long.
tran 10p 200n 0 100p
let half = v(vdd)[0]/2
let high = v(amp_ok) gt half

* cores off, bias settled
meas tran off_max max v(amp_ok) from=60n to=130n
let off_low = off_max lt half
echo "off_low = $&off_low"

* held at the lowest swing
meas tran hold_min min v(amp_ok) from=195n to=200n
let held = hold_min gt half
echo "held = $&held"

* swing at the first assertion
* The tank swing is read at the assertion itself, so the detector's delay only
* lowers both margins. A margin of -1 mV stands for an assertion that never
* comes or does not hold, or for an output already high with the cores off.
meas tran env_low max v(envelope) from=190n to=200n
let t_on = vecmin(time + 1*(1 - high) + 1*(time lt 130n))
let assert_margin = -1
let off_margin = -1
if t_on < 200n
  meas tran env_on find v(envelope) at=$&t_on
  let assert_swing = 2*env_on*1000
  echo "assert_swing_mv = $&assert_swing"
  if held > 0
    let assert_margin = 2*env_low*1000 - assert_swing
  end
  if off_low > 0
    let off_margin = assert_swing
  end
end
echo "assert_margin_mv = $&assert_margin"
echo "off_margin_mv = $&off_margin"
.endc
.end
