# Sasqlo

Sasqlo is a power-gated 2.4 GHz quadrature LC VCO hard macro for the radio of a wireless
microcontroller, on IHP SG13G2 with 1.2 V sg13_lv devices. Two NMOS cross-coupled LC cores share one
rotation through coupling transistors stacked in series with their switch pairs, so the coupling draws
no current of its own. Each core has a switched-bias tail: two tail devices whose gates follow the two
tank outputs through cap_cmim dividers, so each conducts on alternate half cycles. A sequencer on the
32 MHz reference brings the bias and then the cores up from power-down and raises `ready` once an
amplitude detector sees both phases, in well under 1 us.

```
 vdd ──┬──────────────────────────────┬
  [tank_inductor I]            [tank_inductor Q]
       │ ip,in                         │ qp,qn
  ┌────┴──────────────── qvco_core ─────┴──────────────────┐
  │ tune_array I   lc_core I + quad_coupling I (gates qp,qn)│
  │ tune_array Q   lc_core Q + quad_coupling Q (gates in,ip)│
  └──┬──────────────┬─────────────────────────┬────────────┘
 vtune, band[1:0]   vb_core, core_en           ip,in / qp,qn
                    │                           │
 bias_en ──► [bias_gen] ─ vb_buf ─► [lo_buffer I] ─► lo_ip,lo_in ─► mixer
                    │          └──► [lo_buffer Q] ─► lo_qp,lo_qn ─► mixer
                    └ vb_det ─► [amp_detector] ◄── all four LO outputs
                                      │ amp_ok
 clk_ref, pd, rst_n ─► [sasqlo_seq] ◄─┘  ─► bias_en, core_en, ready, timeout
```

## Results

Every figure below comes from the schematic netlists (transistors, with junction areas from the kit
and estimated wire loads), not from a model or an extracted layout. Each was made by
`signoff sim signoff/sasqlo.toml BENCH` on the sources of commit 1dd9ba8, with the bench and corners
named in the last column. "Worst" is the worst value over the corners that the row covers.

| Row | Limit | Worst | Where | Range over corners | Run |
|---|---|---|---|---|---|
| tuning_low | at most 2.40 GHz | 2.226 GHz | fast_hot | 2.216 to 2.226 | `tune`, all corners |
| tuning_high | at least 2.48 GHz | 2.605 GHz | slow_cold | 2.605 to 2.729 | `tune`, all corners |
| swing | at least 400 mV | 427 mV | fast_hot | 427 to 465 | `tune`, all corners |
| wakeup | at most 1.0 us | 0.406 us | slow_cold | 0.344 to 0.406 | `wake`, all corners |
| phase_error | at most 3 deg | 0.66 deg | typical, sample 13 | 0.04 to 0.66 over 20 samples | `quad`, typical with 20 samples |
| active_current | at most 12 mA | 8.66 mA | typical | | `quad`, typical |
| powerdown_current | at most 2 uA | 0.36 uA | fast_hot | | `pd`, fast_hot |
| function_typical | 2.40 to 2.48 GHz | 2.441 GHz | typical | | `wake`, typical |
| function | 80 to 100 deg | 90.0 deg | every corner | 89.999 to 90.000 | `wake`, all corners |
| bias_startup | at most 100 ns | 50.3 ns | slow_cold | 22.0 to 50.3 | `bias`, all corners |
| model_frequency | at most 1% | not built | | | |
| sequencer_bench, sequencer_reset | 0 | not built | | | |
| flow_routed, flow_setup, flow_hold | 0 violations, 0 ns | not built | | | |
| phase_noise (stretch) | at most -112 dBc/Hz | not built | | | |

Rows of the project's own configuration:

| Row | Limit | Worst | Range over corners | Run |
|---|---|---|---|---|
| rotation_q_inverted | 80 to 100 deg | 90.05 deg | 90.04 to 90.05 | `rotation`, all corners |
| rotation_q_early | 80 to 100 deg | 90.05 deg | 90.04 to 90.05 | `rotation`, all corners |
| rotation_q_late | 80 to 100 deg | 90.05 deg | 90.04 to 90.05 | `rotation`, all corners |
| bias_loop_stability | at most 1.10 | 1.00 | 1.00 at every corner | `bias`, all corners |
| wake_seed_i, wake_seed_q | 0.8 to 1.2 mV | 0.937 mV | 0.937 to 0.975 | `wake`, all corners |

Other figures from the same runs:

| Figure | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| Band coverage, vtune 0.2 to 1.0 V (codes 0 to 3) | 9.1, 8.7, 8.3, 8.0% | 5.3, 5.1, 5.0, 4.9% | 12.0, 11.3, 10.7, 10.1% | `tune` |
| Band code 2 (nominal), vtune 0.2 to 1.0 V | 2.283 to 2.480 GHz | 2.297 to 2.415 GHz | 2.285 to 2.543 GHz | `tune` |
| LO frequency after wake-up, band code 2, vtune 0.6 V | 2.441 GHz | 2.395 GHz | 2.463 GHz | `wake` |
| ready after pd release | 375 ns | 406 ns | 344 ns | `wake` |
| Loaded tank resonance, coupling m, loaded Q | 2.382 GHz, 0.40, 8.4 | | | `quad` |
| Core current a core, zero swing and running | 1.99 and 2.15 mA | | | `quad` |
| Phase error with 0.25% extra capacitance on the I tank | 0.15 deg | | | `make skew` on the sources of commit 830edef |

The CI run of commit f6b3bdf (`bash .ci/run` in a clean clone with an empty HOME, 24 minutes on
8 cores) gave the same figures. It ended SIGNOFF OPEN, with 16 of 22 rows met and the six rows whose
parts are not built on the pending list.

The effective coupling m of 0.40 is below the 0.5 that the plan asked for, yet the phase error over
20 mismatch samples and with a 0.25% tank skew stays well inside the limit. Only SIGNOFF PASS, the last
line of `signoff run`, means signed off. Every row that is not met yet, and every part not built yet,
stands in `signoff/pending`.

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
| Python 3 with numpy and pytest | The waveform meter and its tests (`requirements.txt`) |

Circuits are hand-written SPICE subcircuits. The specification allows xschem or SPICE, and no xschem
schematic is used. `make layout` draws `qvco_core` into `build/layout/qvco_core.gds`, which is never
committed, and `make layout_png` redraws `doc/qvco_core_layout.png` from it.

## Files

| Path | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and the top level `sasqlo` |
| `rtl/sasqlo_seq.sv` | The sequencer |
| `benches/` | ngspice testbenches, the mixer load and the d_cosim wrapper of the sequencer |
| `sasqlo_meas/` | Frequency, phase, amplitude and settling meter, and the figures of each bench |
| `layout/` | The Magic Tcl script that draws `qvco_core`, the EXTBlock marker and the layout plot |
| `signoff/` | The sign-off configurations (`sasqlo` of kind models, `qvco_core` of kind analog), the locked limits and the list of open items |
| `crossings/` | The configuration for `make crossings`, which adds the crossing corners |
| `faults/` | Planted faults, each a patch applied to a copy by sign-off |
| `tools/` | Bench time sum for the CI log, and the tank-node capacitance of the extraction |
| `doc/` | Design review, design failures, crossings and the layout plot |
| `tests/` | pytest cases of the meter and tools, with their inputs in `tests/cases/` |
