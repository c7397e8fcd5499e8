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

RESULTS_TABLE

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
| IHP SG13G2 kit under `$PDK_ROOT` | Models, cap_cmim, rppd and sg13g2_stdcell netlists |
| Python 3 with numpy and pytest | The waveform meter and its tests (`requirements.txt`) |

Circuits are hand-written SPICE subcircuits. The specification allows xschem or SPICE, and no xschem
schematic is used.

## Files

| Path | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and the top level `sasqlo` |
| `rtl/sasqlo_seq.sv` | The sequencer |
| `benches/` | ngspice testbenches, the mixer load and the d_cosim wrapper of the sequencer |
| `sasqlo_meas/` | Frequency, phase, amplitude and settling meter, and the figures of each bench |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review, design failures and the datasheet |
| `tests/` | pytest cases of the meter, with their inputs in `tests/cases/` |
