# Sasqlo

Sasqlo is a power-gated 2.4 GHz quadrature LC VCO hard macro for the radio of a wireless
microcontroller, on IHP SG13G2 with 1.2 V sg13_lv devices. Two NMOS cross-coupled LC cores share one
rotation through coupling transistors stacked in series with their switch pairs, so the coupling draws
no current of its own. Each core has a switched-bias tail: two tail devices whose gates follow the two
tank outputs through cap_cmim dividers, so each conducts on alternate half cycles. The tank centre
taps sit at vdd, so a pmos clamp on each tank node holds its peak between about 0.13 V above vdd at
-40 C and 0.27 V at 85 C, and every device inside the kit's 1.6 V rating up to 1.32 V. The
varactors are AC-coupled to the tanks in three sections whose gates are biased from ground-referenced
lines of the bias generator, so the frequency follows vtune and the band code and not vdd. A sequencer on the 32 MHz reference brings the bias and
then the cores up from power-down and raises `ready` once an amplitude detector sees both phases, in
well under 1 us.

```
 vdd ──┬──────────────────────────────┬
  [tank_inductor I]            [tank_inductor Q]
       │ ip,in                         │ qp,qn
  ┌────┴──────────────── qvco_core ─────┴──────────────────┐
  │ tune_array I   lc_core I + quad_coupling I (gates qp,qn)│
  │ tune_array Q   lc_core Q + quad_coupling Q (gates in,ip)│
  └──┬──────────────┬─────────────────────────┬────────────┘
 vtune, band[1:0]   vb_core, core_en           ip,in / qp,qn ──► [amplitude_clamp] (vb_det, vbn, core_en)
                    │                           │
 bias_en ──► [bias_gen] ─ vb_buf ─► [lo_buffer I] ─► lo_ip,lo_in ─► mixer
                    │          └──► [lo_buffer Q] ─► lo_qp,lo_qn ─► mixer
                    └ vb_det ─► [amp_detector] ◄── all four LO outputs
                                      │ amp_ok
 clk_ref, pd, rst_n ─► [sasqlo_seq] ◄─┘  ─► bias_en, core_en, ready, timeout
```

## Results

Every transistor bench of the macro runs `qvco_core` from its drawn layout
(`layout/qvco_core.tcl`), extracted for capacitance by Magic and with the fingers of each transistor
merged back into one device (`layout/merge_fingers.py`). The other blocks are simulated from their
schematics, with the kit's junction areas and estimated wire loads. The Verilog-A model
(`model/sasqlo_model.va`) is fitted at each corner by the `model` bench, and only the model rows and
the logic bench use it. The datasheet (`doc/datasheet.rst`) carries the same figures at each corner.

The drawn core has its switch and coupling pairs interdigitated in common-centroid rows with end
dummies, its four coupling feeds on equal shielded lines, and each core's tails and tail dividers
between its halves. The three varactor sections of each tank side stand in bands beside the fixed
and bank capacitors, each with its varactor and gate feed outboard of its MIM, and vbvar_low and
vbvar_high run as buses beside vtune. Its inner nets (switch sources, tails, tail gates, bank
nodes, inverter outputs and varactor gates) carry labels named by their schematic path, so the
`stress` and `pn` benches read them on the extraction. Its figures come from
`signoff run signoff/qvco_core.toml` in the CI run of commit b612bcf, and the tank capacitances from
`tools/tank_caps.py` on that extraction:

| Figure | Value |
|---|---|
| Area | 47638 um2 (143.7 x 331.6 um), 25938 um2 before the varactor sections |
| DRC (kit's KLayout deck), LVS (netgen) | no error, LVS match |
| Tank-node wiring capacitance, ip, in, qp, qn | 75.80, 76.15, 76.14, 75.83 fF |
| I against Q, p against n | 0.34 fF, 0.35 fF |
| Varactor gate nodes, each of the twelve | 29.91 to 30.06 fF (summed from the same extraction) |
| Planted faults | the open switch gate jumper (lvs) and the swapped Q coupling (core_quadrature) are both caught |

Figures of the whole macro, from the CI run of commit b612bcf (`bash .ci/run` in a clean clone
with an empty HOME). "Worst" is over the corners or samples that the row covers. The source is the
extracted core.

| Row | Limit | Worst | Range | Bench |
|---|---|---|---|---|
| tuning_low | at most 2.40 GHz | 2.360 GHz (fast_hot) | 2.214 to 2.360 | `tune`, all corners |
| tuning_high | at least 2.48 GHz | 2.674 GHz (slow_cold) | 2.674 to 2.770 | `tune`, all corners |
| swing | at least 400 mV | 547.5 mV (slow_cold) | 547.5 to 564.1 | `tune`, all corners |
| supply_pushing | at most 20 MHz/V | 8.29 MHz/V | | `pushing`, typical |
| tuning_gain_spread | at most 3 | 1.18 (band 3) | 1.14 to 1.18 over the bands | `tuning_gain`, typical |
| wakeup | at most 1.0 us | 0.3127 us (slow_cold) | 0.3126 to 0.3127 | `wake`, all corners |
| phase_error | at most 3 deg | 1.69 deg | 0.01 to 1.69 over 20 samples | `quad`, typical, 20 samples |
| active_current | at most 12 mA | 11.62 mA | 11.25 to 12.02 over 20 samples, which the row does not judge | `quad`, typical |
| powerdown_current | at most 2 uA | 0.71 uA, analog blocks alone | not met with `clk_ref` running: the sequencer has no clock gate and draws more than 2 uA | `pd`, fast_hot, without the sequencer or `clk_ref` |
| function | 80 to 100 deg | 90.00 deg | 90.001 to 90.002 | `wake`, all corners |
| function_typical | 2.40 to 2.48 GHz | 2.438 GHz | | `wake`, typical |
| bias_startup | at most 100 ns | 86.8 ns (slow_cold) | 53.9 to 86.8 | `bias`, all corners |
| model_frequency (model against extracted macro) | at most 1% | 0.29% (typical) | 0.27 to 0.29 | `model`, all corners |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | | `logic` |
| flow_routed, flow_setup, flow_hold | 0 violations, at least 0 ns | 0, 29.54 and 0.126 ns | | `flow` |
| phase_noise (stretch, Leeson part plus narrowband FM) | at most -112 dBc/Hz | -100.3 dBc/Hz (slow_cold), not met | -100.9 to -100.3 (Leeson part -108.9 to -108.2) | `pn`, all corners |
| terminal_volts (largest sg13_lv terminal pair) | at most 1.6 V | 1.569 V (fast_hot) | 1.275 to 1.569 | `stress`, all corners |
| terminal_volts_cold_high (1.32 V, -40 C) | at most 1.6 V | 1.547 V (slow_cold process) | 1.540 to 1.547 | `stress` |
| terminal_excess (kit's own printout) | 0 lines | 0 | | `stress`, all corners |
| rotation_q_inverted, _early, _late | 80 to 100 deg | 90.05 deg | 90.04 to 90.05 | `rotation`, all corners |
| wake_seed_i, wake_seed_q | 0.8 to 1.2 mV | 0.978 mV (fast_hot) | 0.978 to 0.990 | `seed`, all corners |
| detector_assert_mismatch | at least 0 mV | 98.0 mV | 98.0 to 135.2 over 20 samples | `detector_margin`, typical |
| detector_off_mismatch | at least 0 mV | 184.9 mV | 184.9 to 222.0 over 20 samples | `detector_margin`, typical |
| bias_buffer_mismatch | 2.28 to 2.79 mA | 2.298 mA | 2.298 to 2.738 | `bias_currents`, typical |
| bias_core_mismatch | 2.34 to 2.86 mA | 2.716 mA | 2.530 to 2.716 | `bias_currents`, typical |
| wake_seed_floor (both tanks) | at least 0.5 mV | 2.15 mV (slow_cold) | 2.15 to 3.15 | `wake`, all corners |
| wake_seed_floor_i, _q | at least 0.5 mV | 0.666 mV (I, slow_cold) | 0.666 to 4.86 | `wake`, all corners |
| rotation_seed_floor_inverted, _early, _late (both tanks) | at least 0.5 mV | 0.503 mV (late, slow_cold) | 0.503 to 2.62 | `rotation`, all corners |
| single-tank seed floors of `rotation` | at least 0.5 mV | 0.534 mV (I, inverted, fast_hot) | 0.534 to 4.39 | `rotation`, all corners |

That run ended SIGNOFF PASS for both `qvco_core` and `sasqlo`, and every planted fault was caught.
The single-tank seed floor `rotation_seed_floor_i_inverted`, which carried `out_of_reach` before
(three recorded attempts in `doc/attempts/`), is met with the redrawn core. In the CI run of
541592a, whose benches are those of b612bcf, the benches summed to 168.9 CPU-minutes
(`tools/bench_times.py` in the CI log) and the run took 36.4 minutes on 8 cores that no other job
shared. Both are over the 150 CPU-minutes and 30 minutes of the budget. A bench on the redrawn core
runs about 40% longer than on the old one (`rotation` 190 to 270 s a corner, `model` 250 to 350 s,
CI runs of 33ac41a and b612bcf), and `wake` alone takes 50.1 CPU-minutes in the run of 541592a,
because its row reads the settled amplitude from 1.1 to 1.2 us with an 8 ps step. The records of
`tune`, `quad` and the model's core decks were shortened and `quad` and `tuning_gain` take 8 ps
steps, which was not enough.

Other figures:

| Figure | Value | Run |
|---|---|---|
| Tuning gain at typical, least and greatest over the bands | 176 to 284 MHz/V, within 1.14 to 1.18 to 1 in each band | `tuning_gain`, CI run of b612bcf |
| LO drift from `ready` to the end of the wake record, release 74 ns after the supply ramp | +75.6 kHz at typical, +181.1 kHz at slow_cold, +15.4 kHz at fast_hot. After a long power-down the LO moves much further, because `vb_core` first charges the off bank bit's switch nodes | `wake`, CI run of 541592a |
| Phase-noise parts at typical | Leeson -108.9, core bias line -101.0, tails -121.0, vtune -123.1, varactor sections -122.2 dBc/Hz | `pn`, CI run of b612bcf |
| Largest active current over the range | 13.08 mA at ff, 1.32 V, -40 C, past the 12 mA that the specification states at typical | `signoff sim quad --samples 0` on add70d8 (one varactor pair), outside CI |
| LO common mode at 0.32 V tank swing | 0.712 V typical, 0.615 V slow_cold, 0.827 V fast_hot | `buffer`, `signoff sim` on bd352b8, outside CI |
| Mixer baseband level and gate capacitance | 0.3 V, 101.7 fF at 0.22 V peak about 0.71 V | `mixer_gate`, typical, outside CI |
| Phase error per percent of extra capacitance on the I tank | the lead moves by 0.415 deg per percent | `make skew`, typical, extracted core, sources of 4bbb481 (not run again) |
| Crossings | swing at least 433.9 mV; tuning_low 2.425 GHz at slow MOS with fast passives, not met; bands overlap by at least 1.53%; detector right in all 100 samples; largest terminal voltage 1.572 V, and the stress run at slow_hot_low did not settle | `make crossings` on 27c17fd (Crossings note) |

The nominal setting, band code 2 at vtune 0.6 V, runs at 2.438 GHz at typical in `wake`.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind, each installing the Python packages
it needs:

```
make wake     # main job: the wake-up bench, transistors and sequencer, at the typical corner
make check    # tests: builds everything, runs pytest, then signoff run on each configuration
```

`bash .ci/run` is what CI runs. It installs what it uses and then calls `make check`.

Required tools, all on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure is on the pending list. |
| ngspice 45 with XSPICE d_cosim and its Icarus interface (ivlng) | Every bench |
| Icarus Verilog | The sequencer in d_cosim |
| IHP SG13G2 kit under `$PDK_ROOT` | Models, cap_cmim, rppd, device generators, DRC and LVS decks, sg13g2_stdcell netlists |
| Magic, netgen and KLayout (with `$PYTHON_EXE` holding its Python module) | Drawing, extraction, LVS and DRC of `qvco_core` |
| OpenVAF | Compiling the Verilog-A model into `build/sasqlo_model.osdi` |
| The OpenROAD flow scripts at `$FLOW_HOME`, with Yosys, OpenROAD and OpenSTA | The sequencer's flow and its timing at the slow and fast corners |
| Python 3 with numpy and pytest | The waveform meter and its tests (`requirements.txt`) |

Circuits are hand-written SPICE subcircuits. The specification allows xschem or SPICE, and no xschem
schematic is used. `make layout` draws `qvco_core` into `build/layout/qvco_core.gds` and extracts it
into `build/layout/qvco_core.pex.spice`, neither of which is committed, and `make layout_png` redraws
`doc/qvco_core_layout.png` from the GDS. `make model` compiles the Verilog-A model and `make flow`
runs the sequencer through the OpenROAD flow into `build/flow`; `make all` does both. After a sign-off
run, `make datasheet_plots` redraws the datasheet's curves from it, with matplotlib from
`requirements-doc.txt`.

## Files

| Path | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and the top level `sasqlo` |
| `rtl/sasqlo_seq.sv` | The sequencer |
| `benches/` | ngspice testbenches, the mixer load and the d_cosim wrapper of the sequencer |
| `sasqlo_meas/` | Frequency, phase, amplitude and settling meter, and the figures of each bench |
| `layout/` | The Magic Tcl script that draws `qvco_core`, the EXTBlock marker, the extraction and its finger merge, and the layout plot |
| `model/` | The Verilog-A model of the macro |
| `flow/` | The OpenROAD flow script, its configuration and the sequencer's SDC |
| `signoff/` | The sign-off configurations (`sasqlo` of kind models, `qvco_core` of kind analog), the locked limits and the list of open items |
| `crossings/` | The configuration for `make crossings`, which adds the crossing corners |
| `faults/` | Planted faults, each a patch applied to a copy by sign-off |
| `tools/` | Bench time sum for the CI log, and the tank-node capacitance of the extraction |
| `doc/` | Datasheet with its curves and their generator (`doc/plots.py`), design review, design failures, crossings and the layout plot |
| `doc/attempts/` | Records of the three design attempts on the single-tank seed floors, which `out_of_reach` names |
| `tests/` | pytest cases of the meter and tools, with their inputs in `tests/cases/` |
