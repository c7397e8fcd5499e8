// Behavioural model of the Sasqlo quadrature VCO macro for SoC simulation.
`include "disciplines.vams"
`include "constants.vams"

module sasqlo_model(vtune, band0, band1, bias_en, core_en, vdd, vss, lo_ip, lo_in, lo_qp, lo_qn, amp_ok);
    input vtune, band0, band1, bias_en, core_en, vdd, vss;
    output lo_ip, lo_in, lo_qp, lo_qn, amp_ok;
    electrical vtune, band0, band1, bias_en, core_en, vdd, vss, lo_ip, lo_in, lo_qp, lo_qn, amp_ok;
    electrical phase, envelope, bias;

    // TANK
    // Defaults are the typical fit of the model bench; its runs write each corner's own set.
    parameter real l_tank = 4.0e-9 from (0:inf);          // differential inductance
    parameter real c_fixed = 283.6e-15 from (0:inf);      // differential, with the core's own
    parameter real c_bank0 = 106.4e-15 from [0:inf);
    parameter real c_bank1 = 173.3e-15 from [0:inf);
    parameter real c_var_mid = 832.6e-15 from [0:inf);   // varactor sections against vtune
    parameter real c_var_span = 99.1e-15 from [0:inf);
    parameter real v_var_mid = 0.61;
    parameter real v_var_width = 0.35 from (0:inf);
    parameter real coupling_factor = 1.0989 from (0:inf); // oscillation over tank resonance

    // ENVELOPE AND QUADRATURE
    parameter real t_bias = 40e-9 from (0:inf);
    parameter real t_grow = 0.95e-9 from (0:inf);
    parameter real seed = 1e-3 from (0:1);
    parameter real quadrature_error_deg = -0.005;        // Q lags I by 90 degrees plus this

    // OUTPUTS
    parameter real swing = 0.637 from [0:inf);             // peak differential at each buffer output
    parameter real drop = 0.45 from [0:inf);              // common-mode drop of a running buffer
    parameter real r_out = 350 from (0:inf);
    parameter real amp_threshold = 0.6 from (0:inf);  // share of the settled envelope
    parameter real i_bias = 5.57e-3 from [0:inf);        // bias, buffers and detector
    parameter real i_core = 5.53e-3 from [0:inf);        // both cores running

    real supply, bias_on, core_on, b0, b1, c_tank, freq, theta_i, theta_q, level, ok;

    analog begin
        supply = V(vdd, vss);
        bias_on = 0.5 * (1 + tanh((V(bias_en, vss) - 0.5 * supply) / 0.02));
        core_on = bias_on * 0.5 * (1 + tanh((V(core_en, vss) - 0.5 * supply) / 0.02));
        b0 = 0.5 * (1 + tanh((V(band0, vss) - 0.5 * supply) / 0.02));
        b1 = 0.5 * (1 + tanh((V(band1, vss) - 0.5 * supply) / 0.02));

        // FREQUENCY
        c_tank = c_fixed + b0 * c_bank0 + b1 * c_bank1
            + c_var_mid + c_var_span * tanh((V(vtune, vss) - v_var_mid) / v_var_width);
        freq = coupling_factor / (2 * `M_PI * sqrt(l_tank * c_tank));

        // PHASE IN CYCLES
        // The drive starts after the operating point, and the leak gives the node a DC solution.
        // One volt is one cycle, which keeps the outputs' dependence on the node near unity.
        I(phase) <+ ddt(V(phase)) - ($abstime > 0 ? freq : 0) + 1e-9 * V(phase);

        // BIAS AND ENVELOPE
        I(bias) <+ t_bias * ddt(V(bias)) - (bias_on - V(bias));
        // A running core grows its envelope logistically, and one held off rings down to the seed.
        // The small offset lets the growth leave an operating point that has the envelope at zero.
        I(envelope) <+ t_grow * ddt(V(envelope))
            - (core_on * (max(V(envelope), 0) + 1e-6) * (1 - V(envelope))
               + (1 - core_on) * (seed - V(envelope)) / 0.1);

        // OUTPUTS
        theta_i = 2 * `M_PI * V(phase);
        theta_q = theta_i - `M_PI / 2 - quadrature_error_deg * `M_PI / 180;
        level = supply - drop * V(bias);
        I(lo_ip, vss) <+ (V(lo_ip, vss) - (level + 0.5 * swing * V(envelope) * cos(theta_i))) / r_out;
        I(lo_in, vss) <+ (V(lo_in, vss) - (level - 0.5 * swing * V(envelope) * cos(theta_i))) / r_out;
        I(lo_qp, vss) <+ (V(lo_qp, vss) - (level + 0.5 * swing * V(envelope) * cos(theta_q))) / r_out;
        I(lo_qn, vss) <+ (V(lo_qn, vss) - (level - 0.5 * swing * V(envelope) * cos(theta_q))) / r_out;
        ok = V(bias) * 0.5 * (1 + tanh((V(envelope) - amp_threshold) / 0.02));
        I(amp_ok, vss) <+ (V(amp_ok, vss) - ok * supply) / 100;

        // SUPPLY
        I(vdd, vss) <+ i_bias * V(bias) + i_core * core_on;
    end
endmodule
