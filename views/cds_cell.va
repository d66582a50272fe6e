// ----------------------------------------------------------------------------
// cds_cell.va    behavioural model of the CDS cell and its column
// ----------------------------------------------------------------------------

`include "disciplines.vams"

// ============================================================================
// Shared functions
// ============================================================================

// A switch control counts as high above half the supply.
`define ON(control, supply, width) (1.0 / (1.0 + limexp(-((control) - 0.5 * (supply)) / (width))))

`define SOFTPLUS(x, width) ((width) * ln(1.0 + limexp((x) / (width))))

// ============================================================================
// In-pixel part: two current memories behind their switches
// ============================================================================

module cds_cell_model(in, col1, out, w1, w1_b, s1, s1_b, w2, w2_b, s2, s2_b, park, park_b,
                      r1, r1_b, r2, r2_b, vcasc, vdd, vss, gate1, gate2, drain1, drain2);
    inout in, col1, out, w1, w1_b, s1, s1_b, w2, w2_b, s2, s2_b, park, park_b;
    inout r1, r1_b, r2, r2_b, vcasc, vdd, vss, gate1, gate2, drain1, drain2;
    electrical in, col1, out, w1, w1_b, s1, s1_b, w2, w2_b, s2, s2_b, park, park_b;
    electrical r1, r1_b, r2, r2_b, vcasc, vdd, vss, gate1, gate2, drain1, drain2;
    electrical casc1, casc2;

    // memory law and gate
    parameter real kp         = 81.6e-6 from (0:inf);
    parameter real vth        = 0.45;
    parameter real smoothing  = 0.03 from (0:inf);
    parameter real c_gate     = 630e-15 from (0:inf);
    parameter real g_relative = 0.0 from [-1:1];
    parameter real g_curvature = 0.0 from [-1:1];
    parameter real v_centre   = 1.2;
    parameter real v_step     = 0.0;
    parameter real g_leak     = 0.0 from [0:inf);

    // switches and nodes
    parameter real r_switch   = 3e3 from (0:inf);
    parameter real c_in       = 50e-15 from (0:inf);
    parameter real c_casc     = 20e-15 from (0:inf);
    parameter real v_knee     = 0.1 from (0:inf);
    parameter real v_drain    = 0.58;
    parameter real edge_width = 0.02 from (0:inf);

    real supply, w1_on, w2_on, s1_on, s2_on, r1_on, r2_on, park_on;
    real overdrive1, overdrive2, overdrive_park, i_mem1, i_mem2, i_park, dv1, dv2;

    analog begin
        supply  = max(V(vdd, vss), 0.1);
        w1_on   = `ON(V(w1, vss), supply, edge_width);
        w2_on   = `ON(V(w2, vss), supply, edge_width);
        s1_on   = `ON(V(s1, vss), supply, edge_width);
        s2_on   = `ON(V(s2, vss), supply, edge_width);
        r1_on   = `ON(V(r1, vss), supply, edge_width);
        r2_on   = `ON(V(r2, vss), supply, edge_width);
        park_on = `ON(V(park, vss), supply, edge_width);

        // input, sample and read switches
        I(in, casc1)   <+ w1_on * V(in, casc1) / r_switch;
        I(in, casc2)   <+ w2_on * V(in, casc2) / r_switch;
        I(casc1, gate1) <+ s1_on * V(casc1, gate1) / r_switch;
        I(casc2, gate2) <+ s2_on * V(casc2, gate2) / r_switch;
        I(casc1, col1) <+ r1_on * V(casc1, col1) / r_switch;
        I(casc2, out)  <+ r2_on * V(casc2, out) / r_switch;

        // Memories behind their cascodes; the current fades as the drain
        // collapses. The hold step is a gate offset while the sample switch is
        // open, not injected charge, because a charge on the switch's narrow
        // edge moved the held current by steps that depended on the time steps.
        overdrive1 = `SOFTPLUS(V(gate1, vss) + v_step * (1.0 - s1_on) - vth, smoothing);
        overdrive2 = `SOFTPLUS(V(gate2, vss) + v_step * (1.0 - s2_on) - vth, smoothing);
        dv1 = V(casc1, vss) - v_centre;
        dv2 = V(casc2, vss) - v_centre;
        i_mem1 = 0.5 * kp * overdrive1 * overdrive1 * tanh(max(V(casc1, vss), 0.0) / v_knee)
                 * (1.0 + g_relative * dv1 + g_curvature * dv1 * dv1);
        i_mem2 = 0.5 * kp * overdrive2 * overdrive2 * tanh(max(V(casc2, vss), 0.0) / v_knee)
                 * (1.0 + g_relative * dv2 + g_curvature * dv2 * dv2);
        I(casc1, vss) <+ i_mem1;
        I(casc2, vss) <+ i_mem2;

        // park load, diode-connected at the memory's size
        overdrive_park = `SOFTPLUS(V(in, vss) - vth, smoothing);
        i_park = 0.5 * kp * overdrive_park * overdrive_park;
        I(in, vss) <+ park_on * i_park;

        // drift of the held gates, a leak to the substrate
        I(gate1, vss) <+ g_leak * V(gate1, vss);
        I(gate2, vss) <+ g_leak * V(gate2, vss);

        // node capacitances
        I(gate1, vss) <+ c_gate * ddt(V(gate1, vss));
        I(gate2, vss) <+ c_gate * ddt(V(gate2, vss));
        I(casc1, vss) <+ c_casc * ddt(V(casc1, vss)) + 1e-12 * V(casc1, vss);
        I(casc2, vss) <+ c_casc * ddt(V(casc2, vss)) + 1e-12 * V(casc2, vss);
        I(in, vss)    <+ c_in * ddt(V(in, vss));

        // memory drains for probes, held by the cascode below v_drain
        I(drain1, vss) <+ 1e-3 * (V(drain1, vss) - min(V(casc1, vss), v_drain));
        I(drain2, vss) <+ 1e-3 * (V(drain2, vss) - min(V(casc2, vss), v_drain));
    end
endmodule

// ============================================================================
// Column block: level-shifted mirror, enabled by rd
// ============================================================================

module cds_column_model(col1, out, rd, rd_b, vbn, vpb, vdd, vss);
    inout col1, out, rd, rd_b, vbn, vpb, vdd, vss;
    electrical col1, out, rd, rd_b, vbn, vpb, vdd, vss;

    // column line held by the follower loop
    parameter real v_col1     = 1.19;
    parameter real g_loop     = 1e-3 from (0:inf);
    parameter real c_comp     = 4e-12 from (0:inf);

    // mirror output over the compliance, about 1.2 V
    parameter real gain_error = 0.0;
    parameter real slope      = 0.0;
    parameter real curvature  = 0.0;
    parameter real v_centre   = 1.2;

    parameter real i_sink     = 3e-6 from [0:inf);
    parameter real smoothing  = 0.02 from (0:inf);
    parameter real edge_width = 0.02 from (0:inf);

    real supply, enable, i_input, i_output, dv;

    analog begin
        supply = max(V(vdd, vss), 0.1);
        enable = `ON(V(rd, vss), supply, edge_width);

        i_input = enable * g_loop * `SOFTPLUS(v_col1 - V(col1, vss), smoothing);
        dv = V(out, vss) - v_centre;
        i_output = i_input * (1.0 + gain_error) * (1.0 - slope * dv - curvature * dv * dv)
                   * tanh(max(V(vdd, out), 0.0) / 0.1);

        I(vdd, col1) <+ i_input;
        I(vdd, out)  <+ i_output;
        I(vdd, vss)  <+ enable * i_sink;
        I(col1, vss) <+ c_comp * ddt(V(col1, vss)) + 1e-12 * V(col1, vss);
    end
endmodule
