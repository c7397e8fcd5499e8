Gate capacitance of one mixer switch at the LO swing and common mode
.include $ROOT/benches/mixer_load.sp

.param freq=2.44g lo_cm=0.71 lo_amp=0.22 source_res=50

* SUPPLY
Vdd vdd 0 {vdd}

* LO DRIVE
* One gate swings about the LO common mode and the other three sit at it, so
* the switch under test sees the same baseband node as in the benches.
Vlo lo_src 0 sin({lo_cm} {lo_amp} {freq})
Rlo lo_src lo_drive {source_res}
Vsense lo_drive lo_ip 0
Vcm lo_rest 0 {lo_cm}

* MIXER
* mid is held at the LO frequency. With all four phases driven the fundamental
* cancels there, while a lone gate moves mid through Rmid and reads a fifth low.
Xmix lo_ip lo_rest lo_rest lo_rest mid 0 mixer_load
Rmid mid mid_src 1k
Vmid mid_src 0 {baseband}
Cmid mid 0 10p

.control
save lo_ip i(vsense)
tran 1p 12n

* fundamental over 24 whole periods after settling
linearize lo_ip i(vsense)
let freq = 2.44e9
let window = (time ge 2n)*(time lt 2n + 24/freq)
let points = mean(window)*length(window)
let cos_ref = cos(2*pi*freq*time)
let sin_ref = sin(2*pi*freq*time)
let gate = v(lo_ip)*window
let current = i(vsense)*window
let v_re = 2*mean(gate*cos_ref)*length(window)/points
let v_im = 2*mean(gate*sin_ref)*length(window)/points
let i_re = 2*mean(current*cos_ref)*length(window)/points
let i_im = 2*mean(current*sin_ref)*length(window)/points

* susceptance of the fundamental
let susceptance = (i_re*v_im - i_im*v_re)/(v_re^2 + v_im^2)
let gate_ff = susceptance/(2*pi*freq)*1e15
let gate_mv = 1000*sqrt(v_re^2 + v_im^2)
echo "gate_mv = $&gate_mv"
echo "gate_ff = $&gate_ff"
.endc
.end
