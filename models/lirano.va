// Lirano tank and pair, behavioural, for OpenVAF

`include "disciplines.vams"

module lirano(tankp, tankn, vtune, b2, b1, b0);
    inout tankp, tankn, vtune, b2, b1, b0;
    electrical tankp, tankn, vtune, b2, b1, b0;
    electrical tapp, tapn, gatep, gaten;

    // Inductor, per side
    parameter real l_side = 1e-9 from (0:inf);
    parameter real r_side = 1.28 from [0:inf);

    // Fixed tank capacitance per code, per side to ground
    parameter real c_code0 = 2e-12 from (0:inf);
    parameter real c_code1 = 2e-12 from (0:inf);
    parameter real c_code2 = 2e-12 from (0:inf);
    parameter real c_code3 = 2e-12 from (0:inf);
    parameter real c_code4 = 2e-12 from (0:inf);
    parameter real c_code5 = 2e-12 from (0:inf);
    parameter real c_code6 = 2e-12 from (0:inf);
    parameter real c_code7 = 2e-12 from (0:inf);

    // Net small-signal gain of the pair and losses, differential, per code
    parameter real g_code0 = 1e-3;
    parameter real g_code1 = 1e-3;
    parameter real g_code2 = 1e-3;
    parameter real g_code3 = 1e-3;
    parameter real g_code4 = 1e-3;
    parameter real g_code5 = 1e-3;
    parameter real g_code6 = 1e-3;
    parameter real g_code7 = 1e-3;
    parameter real g_pair = 2e-2 from (0:inf);
    parameter real i_limit = 1e-3 from (0:inf);
    parameter real c_cubic_low = 0;
    parameter real c_cubic_high = 0;

    // Varactor branch, per side
    parameter real c_couple = 5e-12 from (0:inf);
    parameter real r_gate = 1.2e6 from (0:inf);
    parameter real v_gate = 1.0;
    parameter real c_min = 0.2e-12;
    parameter real c_slope = 0;
    parameter real c_step1 = 0.8e-12;
    parameter real c_step2 = 0;
    parameter real c_step3 = 0;
    parameter real v_mid1 = 0.3;
    parameter real v_width1 = 0.1 from (0:inf);
    parameter real v_mid2 = 0.5;
    parameter real v_width2 = 0.1 from (0:inf);
    parameter real v_mid3 = 1.0;
    parameter real v_width3 = 0.1 from (0:inf);

    // Bank pins
    parameter real v_logic = 1.2 from (0:inf);
    parameter real v_edge = 0.05 from (0:inf);

    real w2, w1, w0, c_fixed, g_net, c_cubic, vd, vp, vn, qp, qn;

    analog function real level;
        input v, v_logic, v_edge;
        real v, v_logic, v_edge;
        level = 0.5 * (1 + tanh((v - 0.5 * v_logic) / v_edge));
    endfunction

    // ln(cosh(x)) without overflow
    analog function real lncosh;
        input x;
        real x;
        lncosh = abs(x) + ln(1 + exp(-2 * abs(x))) - ln(2);
    endfunction

    // Charge of one tanh step in capacitance
    analog function real step_charge;
        input v, c_step, v_mid, v_width;
        real v, c_step, v_mid, v_width;
        step_charge = 0.5 * c_step * (v + v_width * lncosh((v - v_mid) / v_width));
    endfunction

    analog begin
        // Bank code
        w2 = level(V(b2), v_logic, v_edge);
        w1 = level(V(b1), v_logic, v_edge);
        w0 = level(V(b0), v_logic, v_edge);
        c_fixed = (1 - w2) * ((1 - w1) * ((1 - w0) * c_code0 + w0 * c_code1)
                              + w1 * ((1 - w0) * c_code2 + w0 * c_code3))
                  + w2 * ((1 - w1) * ((1 - w0) * c_code4 + w0 * c_code5)
                          + w1 * ((1 - w0) * c_code6 + w0 * c_code7));
        g_net = (1 - w2) * ((1 - w1) * ((1 - w0) * g_code0 + w0 * g_code1)
                            + w1 * ((1 - w0) * g_code2 + w0 * g_code3))
                + w2 * ((1 - w1) * ((1 - w0) * g_code4 + w0 * g_code5)
                        + w1 * ((1 - w0) * g_code6 + w0 * g_code7));

        // The bank's units change the pair's large-signal capacitance in proportion to their count
        c_cubic = c_cubic_low + (c_cubic_high - c_cubic_low) * (4 * w2 + 2 * w1 + w0) / 7;

        // Inductor, centre tap at ground
        V(tankp, tapp) <+ l_side * ddt(I(tankp, tapp));
        V(tapp) <+ r_side * I(tapp);
        V(tankn, tapn) <+ l_side * ddt(I(tankn, tapn));
        V(tapn) <+ r_side * I(tapn);

        // Fixed capacitance
        I(tankp) <+ ddt(c_fixed * V(tankp));
        I(tankn) <+ ddt(c_fixed * V(tankn));

        // Varactors through their coupling capacitors
        I(tankp, gatep) <+ c_couple * ddt(V(tankp, gatep));
        I(tankn, gaten) <+ c_couple * ddt(V(tankn, gaten));
        vp = V(gatep, vtune);
        vn = V(gaten, vtune);
        qp = c_min * vp + 0.5 * c_slope * vp * vp + step_charge(vp, c_step1, v_mid1, v_width1)
             + step_charge(vp, c_step2, v_mid2, v_width2) + step_charge(vp, c_step3, v_mid3, v_width3);
        qn = c_min * vn + 0.5 * c_slope * vn * vn + step_charge(vn, c_step1, v_mid1, v_width1)
             + step_charge(vn, c_step2, v_mid2, v_width2) + step_charge(vn, c_step3, v_mid3, v_width3);
        I(gatep, vtune) <+ ddt(qp);
        I(gaten, vtune) <+ ddt(qn);
        I(gatep) <+ (V(gatep) - v_gate) / r_gate;
        I(gaten) <+ (V(gaten) - v_gate) / r_gate;

        // Pair, current-limited, with the losses outside the inductor
        vd = V(tankp, tankn);
        I(tankp, tankn) <+ -i_limit * tanh(g_pair * vd / i_limit) + (g_pair - g_net) * vd;

        // Pair capacitance, changing with the square of the swing
        I(tankp, tankn) <+ ddt(c_cubic * vd * vd * vd);
    end
endmodule
