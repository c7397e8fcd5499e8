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

`qvco_core` is drawn (`layout/qvco_core.tcl`) and signed off alone in `signoff/qvco_core.toml`.
The macro's configuration, `signoff/sasqlo.toml`, still simulates every block from its schematic
(transistors, with the kit's junction areas and estimated wire loads), because `wake` on the
extracted core did not finish within its 30-minute limit (last paragraph of this section). No figure
below comes from a model.

The drawn core, from `signoff run signoff/qvco_core.toml` in the CI run of commit 61d4c7c (SIGNOFF
PASS), and the tank capacitances from `tools/tank_caps.py` on its extraction:

| Figure | Value |
|---|---|
| Area | 25938 um2 (109 x 238 um) |
| DRC (kit's KLayout deck), LVS (netgen) | no error, 62 devices and 11 ports match |
| Tank-node wiring capacitance, ip, in, qp, qn | 102.00, 102.04, 102.24, 102.27 fF |
| I against Q, p against n | 0.24 fF, 0.04 fF |
| core_quadrature (I tank leading Q, extracted core alone) | 90.06 to 90.08 deg over the three corners |

Figures of the whole macro on the schematic, from the CI run of commit 61d4c7c (`bash .ci/run` in a
clean clone with an empty HOME). "Worst" is over the corners or samples that the row covers.

| Row | Limit | Worst | Range | Run |
|---|---|---|---|---|
| tuning_low | at most 2.40 GHz | 2.230 GHz (fast_hot) | 2.224 to 2.230 | `tune`, all corners |
| tuning_high | at least 2.48 GHz | 2.586 GHz (slow_cold) | 2.586 to 2.715 | `tune`, all corners |
| swing | at least 400 mV | 548 mV | 548 to 628 | `tune`, all corners |
| wakeup | at most 1.0 us | 0.313 us | 0.3126 to 0.3127 | `wake`, all corners |
| phase_error | at most 3 deg | 0.51 deg | 0.004 to 0.51 over 20 samples | `quad`, typical |
| active_current | at most 12 mA | 11.15 mA | | `quad`, typical |
| powerdown_current | at most 2 uA | 0.44 uA | | `pd`, fast_hot |
| function | 80 to 100 deg | 89.997 deg | 89.997 to 89.999 | `wake`, all corners |
| function_typical | 2.40 to 2.48 GHz | 2.440 GHz | | `wake`, typical |
| bias_startup | at most 100 ns | 50.5 ns (slow_cold) | 22.3 to 50.5 | `bias`, all corners |
| detector_assert_mismatch | at least 0 mV | 110 mV | 110 to 169 over 20 samples | `detector_margin`, typical |
| detector_off_mismatch | at least 0 mV | 251 mV | 251 to 310 over 20 samples | `detector_margin`, typical |
| bias_buffer_mismatch | 2.28 to 2.79 mA | 2.344 mA | 2.344 to 2.698 over 20 samples | `bias_currents`, typical |
| bias_core_mismatch | 2.34 to 2.86 mA | 2.471 mA | 2.471 to 2.738 over 20 samples | `bias_currents`, typical |
| wake_seed_i, wake_seed_q | 0.8 to 1.2 mV | 1.33 and 1.40 mV at fast_hot, not met | 0.84 to 1.40 | `wake`, all corners |
| rotation_seed_floor_q_inverted | at least 0.5 mV | 0.48 mV at slow_cold, not met | 0.48 to 0.75 | `rotation`, all corners |
| rotation_seed_floor_i_early, _q_early | at least 0.5 mV | 0.11 and 0.16 mV, not met | 0.11 to 0.48 | `rotation`, all corners |

That run ended SIGNOFF FAIL only on a pending row (bias_buffer_mismatch) under which nothing failed,
and the row was then removed. Every other failure is on `signoff/pending`. The model, logic bench,
flow and phase-noise rows are not built.

With the extracted core in place of the schematic (CI run of aac0d74, fixed capacitors of 27.2 um),
`tune` gave tuning edges of 2.247 and 2.567 GHz and a worst swing of 541 mV, and `quad` at typical gave
2.438 GHz, 11.12 mA and 0.084 deg without mismatch. `wake` did not finish within 30 minutes there.

Other figures:

| Figure | Value | Run |
|---|---|---|
| Phase error per percent of extra capacitance on the I tank | 0.27 and 0.28 deg for plus and minus 1% | `make skew`, schematic, on the sources of 32031e3 before its detector change |
| Core current a core, zero swing and running | 2.59 and 2.78 mA | `quad`, typical, extracted core |
| Lowest seed envelope in `wake` (I, Q) | 0.66 to 0.84 mV and 1.68 to 2.12 mV over the corners | `wake`, all corners, schematic, same runs as wakeup |
| Crossings | every locked row met, see `doc/crossings.rst` | `make crossings`, schematic |

Band coverage at slow_cold fell to 4.2 to 4.3% a band with the larger swing, and the overlap of band
codes 0 and 1 there is 0.7% of the frequency, short of the 1% that the design aims at. The tuning rows
are met because the bands still join.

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
