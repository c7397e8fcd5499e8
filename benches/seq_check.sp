Sasqlo sequencer through d_cosim with a stand-in detector

.include $ROOT/benches/seq_cosim.inc

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE CLOCK
Vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
Rclk clk_src clk_ref 50

* CONTROL
* Each pd release crosses mid-rail 0.25 ns after a clk_ref edge (the 3rd, the 26th, then the
* 64th), the slowest phase for its synchroniser.
Vrst rst_n 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 94n {vdd} 94.5n 0 780n 0 780.5n {vdd} 812.75n {vdd} 813.25n 0
+ 1900n 0 1900.5n {vdd} 1999.75n {vdd} 2000.25n 0)

* DETECTOR STAND-IN
* amp_ok follows core_en by about 200 ns through an RC and an AND gate. The gate is closed
* before the second wake-up, which must then time out. Before the third wake-up amp_ok is
* forced high, as a stale amp_ok would be, and ready must still wait for its synchroniser.
Vallow amp_allow 0 pwl(0 {vdd} 760n {vdd} 760.5n 0)
Vforce amp_force 0 pwl(0 0 1950n 0 1950.5n {vdd})
Ramp core_en amp_rc 29k
Camp amp_rc 0 10p
Xamp amp_gated amp_rc amp_allow vdd 0 sg13g2_and2_1
Xforce amp_ok amp_gated amp_force vdd 0 sg13g2_or2_1

Xseq clk_ref rst_n pd amp_ok bias_en core_en ready timeout vdd 0 seq_cosim

.control
save v(vdd) v(bias_en) v(core_en) v(amp_ok) v(ready) v(timeout)
+ v(xseq.wake5) v(xseq.wake4) v(xseq.wake3) v(xseq.wake2) v(xseq.wake1) v(xseq.wake0)

* d_cosim with Icarus runs a single analysis in each ngspice process, so every case shares this one.
tran 50p 2.5u

let first_release = 94.25e-9
let second_release = 813e-9
meas tran supply find v(vdd) at=10n
let half = supply / 2

* NORMAL WAKE-UP
meas tran bias_t when v(bias_en)=$&half rise=1
meas tran core_t when v(core_en)=$&half rise=1
meas tran amp_t when v(amp_ok)=$&half rise=1
meas tran ready_t when v(ready)=$&half rise=1
meas tran timeout_early max v(timeout) from=0 to=760n
let wake = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran level find v(xseq.wake$bit) at=760n
  if level > half
    let wake = wake + weight
  end
  let weight = weight / 2
end
let bias_en_ns = (bias_t - first_release) * 1e9
let core_en_ns = (core_t - first_release) * 1e9
let amp_ok_ns = (amp_t - first_release) * 1e9
let ready_ns = (ready_t - first_release) * 1e9
echo "bias_en_ns = $&bias_en_ns"
echo "core_en_ns = $&core_en_ns"
echo "amp_ok_ns = $&amp_ok_ns"
echo "ready_ns = $&ready_ns"
echo "wake_cycles = $&wake"
echo "timeout_normal_v = $&timeout_early"

* PD PULSE, THEN TIMEOUT
meas tran ready_cleared_t when v(ready)=$&half fall=1
meas tran late_bias_t when v(bias_en)=$&half rise=2
meas tran late_timeout_t when v(timeout)=$&half rise=1
meas tran late_ready_max max v(ready) from=790n to=1.9u
meas tran late_core_min min v(core_en) from=1.1u to=1.9u
let wake_cleared = 0
foreach bit 5 4 3 2 1 0
  meas tran level find v(xseq.wake$bit) at=1.9u
  if level > half
    let wake_cleared = wake_cleared + 1
  end
end
let pd_clear_ns = (ready_cleared_t - 780.25e-9) * 1e9
let late_bias_en_ns = (late_bias_t - second_release) * 1e9
let timeout_ns = (late_timeout_t - second_release) * 1e9
echo "pd_clear_ns = $&pd_clear_ns"
echo "late_bias_en_ns = $&late_bias_en_ns"
echo "timeout_ns = $&timeout_ns"
echo "timeout_ready_v = $&late_ready_max"
echo "timeout_core_en_v = $&late_core_min"
echo "timeout_wake_bits = $&wake_cleared"

* STALE AMP_OK
let third_release = 2000e-9
meas tran stale_core_t when v(core_en)=$&half rise=3
meas tran stale_ready_t when v(ready)=$&half rise=2
let stale_core_en_ns = (stale_core_t - third_release) * 1e9
let stale_ready_wait_ns = (stale_ready_t - stale_core_t) * 1e9
echo "stale_core_en_ns = $&stale_core_en_ns"
echo "stale_ready_wait_ns = $&stale_ready_wait_ns"
.endc

.end
