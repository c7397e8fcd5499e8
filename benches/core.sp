qvco_core block bench with tank inductors, seed, LO buffer loads and bias stand-in

.include "$ROOT/circuits/qvco_core.sp"

.param vtune_v=0.6 band0_v=0 band1_v=1 tstop=250n
.csparam tstop={tstop}
.csparam supply={vdd}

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

* LO BUFFER INPUTS AND WIRE
XMload_ip vload ip lo_source 0 sg13_lv_nmos w=8u l=0.13u ng=4
XMload_in vload in lo_source 0 sg13_lv_nmos w=8u l=0.13u ng=4
XMload_qp vload qp lo_source 0 sg13_lv_nmos w=8u l=0.13u ng=4
XMload_qn vload qn lo_source 0 sg13_lv_nmos w=8u l=0.13u ng=4
XCwire_ip ip 0 cap_cmim w=2.6u l=2.6u
XCwire_in in 0 cap_cmim w=2.6u l=2.6u
XCwire_qp qp 0 cap_cmim w=2.6u l=2.6u
XCwire_qn qn 0 cap_cmim w=2.6u l=2.6u

* RESONANCE PROBES
Iprobe_I ip in dc 0 ac 1
Iprobe_Q qp qn dc 0 ac 1

* SEED
* The operating point holds 1 mV across each tank, so each inductor pair also
* starts with about 0.2 mA of differential current, worth about 10 mV of swing.
.ic v(ip)={vdd+0.0005} v(in)={vdd-0.0005} v(qp)={vdd+0.0005} v(qn)={vdd-0.0005}

.control
set num_threads=1

* TANK RESONANCE WITH THE TAILS OFF
alter Ven dc=0
op
ac lin 281 1.8g 3.2g
let reactance_I = imag(v(ip)-v(in))
let reactance_Q = imag(v(qp)-v(qn))
meas ac fres_I when reactance_I=0 cross=1
meas ac fres_Q when reactance_Q=0 cross=1
let impedance_I = mag(v(ip)-v(in))
let conductance_off = real(1/(v(ip)-v(in)))
meas ac zres_I find impedance_I at=$&fres_I
meas ac g_off find conductance_off at=$&fres_I
let res_ghz = 1e-9*(fres_I + fres_Q)/2
let tank_q = zres_I/(2*pi*fres_I*4n)
set res_text = "$&res_ghz"
set fres_text = "$&fres_I"
set g_off_text = "$&g_off"
set tank_q_text = "$&tank_q"

* LOOP GAIN AT THE ZERO-SWING CURRENT
* The enabled cores cancel this share of the tank conductance at resonance.
alter Ven dc=$&supply
op
ac lin 281 1.8g 3.2g
let conductance_on = real(1/(v(ip)-v(in)))
meas ac g_on find conductance_on at=$fres_text
let loop_gain = 1 - g_on/$g_off_text
set loop_gain_text = "$&loop_gain"

* TRANSIENT FROM THE SEED
save v(ip) v(in) v(qp) v(qn) vdd#branch
tran 5p $&tstop 0 5p
let vid = v(ip) - v(in)
let vqd = v(qp) - v(qn)
let idd = -vdd#branch
let seed_mv = 1000*vid[0]
let window = tstop - 50n

* PERIOD AND PHASE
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

* SWING AND CURRENT OVER 20 PERIODS
meas tran vI_max max vid from=$&tI1 to=$&tI21
meas tran vI_min min vid from=$&tI1 to=$&tI21
meas tran vQ_max max vqd from=$&tI1 to=$&tI21
meas tran vQ_min min vqd from=$&tI1 to=$&tI21
meas tran idd_avg avg idd from=$&tI1 to=$&tI21
let swing_I = 1000*(vI_max - vI_min)/2
let swing_Q = 1000*(vQ_max - vQ_min)/2
let swing_mv = swing_I
if swing_Q < swing_mv
  let swing_mv = swing_Q
end
let idd_ma = 1000*idd_avg

* GROWTH TO 90 PERCENT
let level_I = 0.9*swing_I/1000
let level_Q = 0.9*swing_Q/1000
meas tran tgrow_I when vid=$&level_I rise=1
meas tran tgrow_Q when vqd=$&level_Q rise=1
let growth = 1e9*tgrow_I
if tgrow_Q > tgrow_I
  let growth = 1e9*tgrow_Q
end

* EFFECTIVE COUPLING
let res_ghz = $res_text
let coupling_m = 2*12*(freq_ghz - res_ghz)/res_ghz
let tank_q = $tank_q_text
let loop_gain = $loop_gain_text

echo "seed_mv = $&seed_mv"
echo "freq_ghz = $&freq_ghz"
echo "res_ghz = $&res_ghz"
echo "swing_mv = $&swing_mv"
echo "swing_q_mv = $&swing_Q"
echo "lead_deg = $&lead_deg"
echo "idd_ma = $&idd_ma"
echo "growth = $&growth"
echo "coupling_m = $&coupling_m"
echo "tank_q = $&tank_q"
echo "loop_gain = $&loop_gain"

* POWER-DOWN LEAKAGE
alter Ven dc=0
alter Ibias dc=0
tran 100p 40n
meas tran idd_off avg vdd#branch from=20n to=40n
let idd_pd_ua = -1e6*idd_off
echo "idd_pd_ua = $&idd_pd_ua"
.endc

.end
