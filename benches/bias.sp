Bias generator start-up from power-down and on supply ramps
.include $ROOT/circuits/qvco_core.sp

* ENABLE EDGE FROM POWER-DOWN
Vdd_edge vdd_edge 0 {vdd}
Ven_edge en_edge_src 0 pulse(0 {vdd} 20n 100p 100p 2u 4u)
Ren_edge en_edge_src en_edge 1k
Xbias_edge en_edge core_edge buf_edge det_edge ptat_edge var_low_edge var_high_edge vdd_edge 0 bias_gen
Vload_edge vdd_edge vdd_load_edge 0
Xcore_edge core_edge var_low_edge var_high_edge vdd_load_edge core_cores
Xbuf_i_edge vdd_load_edge vdd_load_edge lo_ip lo_in buf_edge vdd_load_edge 0 lo_buffer
Xbuf_q_edge vdd_load_edge vdd_load_edge lo_qp lo_qn buf_edge vdd_load_edge 0 lo_buffer
Xdet_edge lo_ip lo_in lo_qp lo_qn det_edge amp_ok vdd_load_edge 0 amp_detector
Xok ok_buf amp_ok vdd_load_edge 0 sg13g2_buf_1

* SUPPLY RAMP WITH BIAS_EN HIGH
Vdd_on vdd_on 0 pwl(0 0 1u {vdd})
Ren_on vdd_on en_on 1k
Xbias_on en_on core_on buf_on det_on ptat_on var_low_on var_high_on vdd_on 0 bias_gen
Xcore_on core_on var_low_on var_high_on vdd_on core_cores

* SUPPLY RAMP WITH BIAS_EN LOW
Vdd_off vdd_off 0 pwl(0 0 1u {vdd})
Ren_off en_off 0 1k
Xbias_off en_off core_off buf_off det_off ptat_off var_low_off var_high_off vdd_off 0 bias_gen
Xcore_off core_off var_low_off var_high_off vdd_off core_cores

* CORE LOAD
* Both cores with their tanks. core_en stays low while the bias settles, as the sequencer holds it,
* so vb_core charges the tail gates through their feeds with the footers off.
.subckt core_cores vb vbvar_low vbvar_high vdd
Xqvco ip in qp qn vdd 0 0 vb vbvar_low vbvar_high 0 vdd 0 qvco_core
Xind_i ip in vdd tank_inductor
Xind_q qp qn vdd tank_inductor
.ends core_cores

* FOLLOWER LOOP STEP
* A 1 uA step into the dominant node of the VGS-over-R loop once the reference has settled. The
* loop's phase margin shows as the overshoot of gate_ref.
Istep 0 xbias_edge.fold pwl(0 0 1.4u 0 1.401u 1u)

* SOURCE RESISTOR REPLICA
* Same geometry as XRs in bias_gen, to turn the voltage across it into current.
Vrs rs_top 0 0.1
XRs_copy rs_top 0 0 rppd w=1u l=9.7u b=0

.control
save xbias_edge.gate_ref xbias_edge.ref_low xbias_edge.src xbias_edge.src_low xbias_on.src xbias_on.src_low xbias_off.src xbias_off.src_low i(vdd_edge) i(vload_edge) i(vdd_on) i(vdd_off) i(vrs) core_edge buf_edge det_edge core_on var_low_edge var_high_edge var_low_off var_high_off
tran 0.1n 1.7u
let rs = -0.1/i(vrs)[0]

* settling from the midpoint of the enable edge
let t_edge = 20.05e-9
let rs_edge = v(xbias_edge.src) - v(xbias_edge.src_low)
meas tran src_final avg rs_edge from=1.1u to=1.3u
let iref = src_final/rs*1e6
let band = abs(rs_edge/src_final - 1)
let outside = (band gt 0.02)*time*(time lt 1.35e-6)
let t_last = vecmax(outside)
let settle = (t_last - t_edge)*1e9

* The supply-ramp copy reaches the same state by another path. A final value
* that disagrees with it, or no current at all, reports the whole window.
let rs_on = v(xbias_on.src) - v(xbias_on.src_low)
meas tran src_on avg rs_on from=1.1u to=1.3u
let agree = abs(src_final/src_on - 1)
if src_final < 0.01
  let settle = 1300
end
if agree > 0.02
  let settle = 1300
end

* The VGS-over-R current, which the cores, buffers and detector take, settles behind the beta
* multiplier, so the slower of the two is the figure.
let ref_edge = v(xbias_edge.gate_ref) - v(xbias_edge.ref_low)
meas tran ref_final avg ref_edge from=1.1u to=1.3u
let ref_outside = (abs(ref_edge/ref_final - 1) gt 0.02)*time*(time lt 1.35e-6)
let ref_settle = (vecmax(ref_outside) - t_edge)*1e9
echo "ref_settle_ns = $&ref_settle"
if ref_settle > settle
  let settle = ref_settle
end

* The varactor lines set the frequency, so the generator is not up before they are.
meas tran var_low_v avg v(var_low_edge) from=1.1u to=1.3u
meas tran var_high_v avg v(var_high_edge) from=1.1u to=1.3u
let var_low_out = (abs(v(var_low_edge)/var_low_v - 1) gt 0.02)*time*(time lt 1.35e-6)
let var_high_out = (abs(v(var_high_edge)/var_high_v - 1) gt 0.02)*time*(time lt 1.35e-6)
let var_low_settle = (vecmax(var_low_out) - t_edge)*1e9
let var_high_settle = (vecmax(var_high_out) - t_edge)*1e9
echo "var_low_settle_ns = $&var_low_settle"
echo "var_high_settle_ns = $&var_high_settle"
if var_low_settle > settle
  let settle = var_low_settle
end
if var_high_settle > settle
  let settle = var_high_settle
end
echo "settle_ns = $&settle"
echo "iref_ua = $&iref"

* currents in power-down and in the run
meas tran pd_supply avg i(vdd_edge) from=5n to=19n
meas tran pd_load avg i(vload_edge) from=5n to=19n
meas tran run_supply avg i(vdd_edge) from=1.1u to=1.3u
meas tran run_load avg i(vload_edge) from=1.1u to=1.3u
let pd_total_ua = -pd_supply*1e6
let pd_bias_ua = -(pd_supply + pd_load)*1e6
let run_bias_ua = -(run_supply + run_load)*1e6
let run_load_ma = run_load*1e3
echo "pd_bias_ua = $&pd_bias_ua"
echo "pd_total_ua = $&pd_total_ua"
echo "run_load_ma = $&run_load_ma"
echo "run_bias_ua = $&run_bias_ua"

* bias lines at the loads
meas tran vb_core_v avg v(core_edge) from=1.1u to=1.3u
meas tran vb_buf_v avg v(buf_edge) from=1.1u to=1.3u
meas tran vb_det_v avg v(det_edge) from=1.1u to=1.3u
let core_out = (abs(v(core_edge)/vb_core_v - 1) gt 0.01)*time*(time lt 1.35e-6)
let buf_out = (abs(v(buf_edge)/vb_buf_v - 1) gt 0.01)*time*(time lt 1.35e-6)
let core_settle_ns = (vecmax(core_out) - t_edge)*1e9
let buf_settle_ns = (vecmax(buf_out) - t_edge)*1e9
echo "core_settle_ns = $&core_settle_ns"
echo "buf_settle_ns = $&buf_settle_ns"

* varactor lines in power-down and after a ramp with bias_en low
meas tran var_low_pd avg v(var_low_edge) from=5n to=19n
meas tran var_high_pd avg v(var_high_edge) from=5n to=19n
meas tran var_low_ramp_off avg v(var_low_off) from=1.1u to=1.3u
meas tran var_high_ramp_off avg v(var_high_off) from=1.1u to=1.3u
let var_low_mv = var_low_v*1e3
let var_high_mv = var_high_v*1e3
let var_pd_mv = max(abs(var_low_pd), abs(var_high_pd))*1e3
let var_ramp_off_mv = max(abs(var_low_ramp_off), abs(var_high_ramp_off))*1e3
echo "var_low_mv = $&var_low_mv"
echo "var_high_mv = $&var_high_mv"
echo "var_pd_mv = $&var_pd_mv"
echo "var_ramp_off_mv = $&var_ramp_off_mv"

* supply ramps
let rs_off = v(xbias_off.src) - v(xbias_off.src_low)
meas tran src_off avg rs_off from=1.1u to=1.3u
meas tran idd_on avg i(vdd_on) from=1.1u to=1.3u
meas tran idd_off avg i(vdd_off) from=1.1u to=1.3u
let ramp_on_iref_ua = src_on/rs*1e6
let ramp_off_iref_ua = src_off/rs*1e6
let ramp_on_idd_ua = -idd_on*1e6
let ramp_off_idd_ua = -idd_off*1e6
echo "ramp_on_iref_ua = $&ramp_on_iref_ua"
echo "ramp_on_idd_ua = $&ramp_on_idd_ua"
echo "ramp_off_iref_ua = $&ramp_off_iref_ua"
echo "ramp_off_idd_ua = $&ramp_off_idd_ua"
* follower loop step response
meas tran step_before avg v(xbias_edge.gate_ref) from=1.38u to=1.4u
meas tran step_after avg v(xbias_edge.gate_ref) from=1.65u to=1.7u
meas tran step_peak max v(xbias_edge.gate_ref) from=1.4u to=1.7u
let loop_step_mv = (step_after - step_before) * 1e3
let loop_peak_ratio = (step_peak - step_before) / (step_after - step_before)
echo "loop_step_mv = $&loop_step_mv"
echo "loop_peak_ratio = $&loop_peak_ratio"
wrdata bias_edge.txt rs_edge v(core_edge) v(buf_edge) v(det_edge) v(var_low_edge) v(var_high_edge)
.endc
.end
