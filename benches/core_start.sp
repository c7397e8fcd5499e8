qvco_core oscillation at the nominal setting with tank inductors, LO buffer loads and bias stand-in

.param vtune_v=0.6 band0_v=0 band1_v=1 tstop=60n
.csparam tstop={tstop}

* CORE AND TANKS
Xcore ip in qp qn vtune band0 band1 vb vbvar_low vbvar_high core_en vdd 0 qvco_core
XLI ip in vdd tank_inductor
XLQ qp qn vdd tank_inductor

* SUPPLIES AND STATIC PINS
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vsource lo_source 0 0.45
Ven core_en 0 {vdd}
Vband0 band0 0 {band0_v*vdd}
Vband1 band1 0 {band1_v*vdd}
Vtune tune_source 0 {vtune_v}
Rtune tune_source vtune 1k

* BIAS STAND-IN
Ibias vload vb 50u
XMbias vb vb 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
Vbvar_low vbvar_low 0 0.25
Vbvar_high vbvar_high 0 0.43

* LO BUFFER INPUTS
XMload_ip vload ip lo_source 0 sg13_lv_nmos w=8u l=0.13u ng=4
XMload_in vload in lo_source 0 sg13_lv_nmos w=8u l=0.13u ng=4
XMload_qp vload qp lo_source 0 sg13_lv_nmos w=8u l=0.13u ng=4
XMload_qn vload qn lo_source 0 sg13_lv_nmos w=8u l=0.13u ng=4

* SEED
.ic v(ip)={vdd+0.0005} v(in)={vdd-0.0005} v(qp)={vdd+0.0005} v(qn)={vdd-0.0005}

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn)
tran 10p $&tstop 0 10p
let vid = v(ip) - v(in)
let vqd = v(qp) - v(qn)
let window = tstop - 25n

* PERIOD AND PHASE OVER 20 PERIODS
meas tran tI1 when vid=0 rise=1 td=$&window
meas tran tI21 when vid=0 rise=21 td=$&window
meas tran tQ1 when vqd=0 rise=1 td=$&window
meas tran tIf when vid=0 fall=1 td=$&window
meas tran tQf when vqd=0 fall=1 td=$&window
let period = (tI21 - tI1)/20
let freq_ghz = 1e-9/period
let lead_rise = 360*(tQ1 - tI1)/period
let lead_fall = 360*(tQf - tIf)/period
if lead_rise < 0
  let lead_rise = lead_rise + 360
end
if lead_rise > 180
  let lead_rise = lead_rise - 360
end
* Wrap the falling-edge phase onto the rising one, to avoid averaging +180 and -180 to zero.
if lead_fall > lead_rise + 180
  let lead_fall = lead_fall - 360
end
if lead_fall < lead_rise - 180
  let lead_fall = lead_fall + 360
end
let lead_deg = (lead_rise + lead_fall)/2

* SWING
meas tran vI_max max vid from=$&tI1 to=$&tI21
meas tran vI_min min vid from=$&tI1 to=$&tI21
meas tran vQ_max max vqd from=$&tI1 to=$&tI21
meas tran vQ_min min vqd from=$&tI1 to=$&tI21
let swing_i_mv = 1000*(vI_max - vI_min)/2
let swing_q_mv = 1000*(vQ_max - vQ_min)/2

echo "freq_ghz = $&freq_ghz"
echo "lead_deg = $&lead_deg"
echo "swing_i_mv = $&swing_i_mv"
echo "swing_q_mv = $&swing_q_mv"
.endc

.end
