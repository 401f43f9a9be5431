// Describing-function model of the grebe-tank core

`include "disciplines.vams"
`include "constants.vams"

// The running core as seen from TANK, by "Describing Function Analysis of an LC Oscillator
// Structure" (Mocanu, Puscasu, Bonteanu, Goras), section 2: M2's drain current is the
// piecewise normalised current of eq. 10, taken over a cycle with its conduction angle, and
// its DC and fundamental terms (eqs. 13 and 14) drive the tank. The tank itself (L, Rp) is
// outside, between TANK and VDD. Every parameter is a value at 1.2 V and 27 C with its
// supply and temperature terms, fitted by grebe.model from block simulations.
module grebe_core(VDD, VSS, TANK);
    inout VDD, VSS, TANK;
    electrical VDD, VSS, TANK;

    // I_B, the tail current
    parameter real ib = 1e-3, ib_v = 0, ib_t = 0, ib_vv = 0, ib_tt = 0, ib_vt = 0;
    // v_max = sqrt(2 I_B / (k' W/L)), the pair's full-switching input
    parameter real vmax = 0.15, vmax_v = 0, vmax_t = 0, vmax_vv = 0, vmax_tt = 0, vmax_vt = 0;
    // V_A / V_out, the divider's ratio C1 / (C1 + C2)
    parameter real kdiv = 0.84, kdiv_v = 0, kdiv_t = 0, kdiv_vv = 0, kdiv_tt = 0, kdiv_vt = 0;
    // g_ds2 in large signal
    parameter real gds2 = 2.5e-4, gds2_v = 0, gds2_t = 0, gds2_vv = 0, gds2_tt = 0, gds2_vt = 0;
    // RB1 seen at TANK, kdiv^2 / RB1
    parameter real grb1 = 1.2e-5, grb1_v = 0, grb1_t = 0, grb1_vv = 0, grb1_tt = 0, grb1_vt = 0;
    // the converter's and detector's conductance at TANK
    parameter real gload = 5e-5, gload_v = 0, gload_t = 0, gload_vv = 0, gload_tt = 0, gload_vt = 0;
    // the tank capacitance that the core and its loads bring, C(V, T)
    parameter real ctank = 8e-13, ctank_v = 0, ctank_t = 0, ctank_vv = 0, ctank_tt = 0, ctank_vt = 0;
    // the external inductor, for the amplitude's quadrature term only
    parameter real ltank = 5e-9 from (0:inf);
    // Simpson intervals over the conduction region
    parameter integer nsimp = 32 from [2:inf);

    real dv, dt;
    real i_b, v_max, k_div, g_ds2, g_rb1, g_load, c_tank;
    real v, w_0, v_out, a, theta_off, theta_on, h, theta, weight, i_mid;
    real s_dc, s_1, i_dc, i_1;
    integer j;

    // value at 1.2 V and 27 C, with its supply and temperature terms
    analog function real pvt;
        input p0, pv, pt, pvv, ptt, pvt_, x, y;
        real p0, pv, pt, pvv, ptt, pvt_, x, y;
        pvt = p0 + pv * x + pt * y + pvv * x * x + ptt * y * y + pvt_ * x * y;
    endfunction

    // eq. 10: I_d2 / I_B between full switching, v_in = v_i / v_max
    analog function real id2_mid;
        input v_in;
        real v_in;
        id2_mid = 0.5 - v_in / sqrt(2.0) * sqrt(1.0 - v_in * v_in / 2.0);
    endfunction

    analog begin
        dv = V(VDD, VSS) - 1.2;
        dt = $temperature - 300.15;
        i_b = pvt(ib, ib_v, ib_t, ib_vv, ib_tt, ib_vt, dv, dt);
        v_max = pvt(vmax, vmax_v, vmax_t, vmax_vv, vmax_tt, vmax_vt, dv, dt);
        k_div = pvt(kdiv, kdiv_v, kdiv_t, kdiv_vv, kdiv_tt, kdiv_vt, dv, dt);
        g_ds2 = pvt(gds2, gds2_v, gds2_t, gds2_vv, gds2_tt, gds2_vt, dv, dt);
        g_rb1 = pvt(grb1, grb1_v, grb1_t, grb1_vv, grb1_tt, grb1_vt, dv, dt);
        g_load = pvt(gload, gload_v, gload_t, gload_vv, gload_tt, gload_vt, dv, dt);
        c_tank = pvt(ctank, ctank_v, ctank_t, ctank_vv, ctank_tt, ctank_vt, dv, dt);

        // V_out from the tank voltage and its quadrature, eq. 5's w_0 = 1 / sqrt(L C)
        v = V(TANK, VDD);
        w_0 = 1.0 / sqrt(ltank * c_tank);
        v_out = sqrt(v * v + pow(ddt(v) / w_0, 2) + 1e-12);

        // a = V_A / v_max; conduction angles theta_off = acos(1/a), theta_on = pi - theta_off
        a = k_div * v_out / v_max;
        if (a > 1.0) begin
            theta_off = acos(1.0 / a);
        end else begin
            theta_off = 0.0;
        end
        theta_on = `M_PI - theta_off;

        // eqs. 13 and 14 over half a cycle: 0 to theta_off, eq. 10 to theta_on, 1 to pi
        h = (theta_on - theta_off) / nsimp;
        s_dc = 0.0;
        s_1 = 0.0;
        for (j = 0; j <= nsimp; j = j + 1) begin
            theta = theta_off + j * h;
            if (j == 0 || j == nsimp) begin
                weight = 1.0;
            end else if (j % 2 == 1) begin
                weight = 4.0;
            end else begin
                weight = 2.0;
            end
            i_mid = id2_mid(a * cos(theta));
            s_dc = s_dc + weight * i_mid;
            s_1 = s_1 + weight * i_mid * cos(theta);
        end
        s_dc = s_dc * h / 3.0;
        s_1 = s_1 * h / 3.0;
        i_dc = (s_dc + (`M_PI - theta_on)) / `M_PI;
        i_1 = 2.0 * (s_1 - sin(theta_on)) / `M_PI;

        // M2's drain: the DC term and the fundamental in phase with TANK (i_1 < 0)
        I(TANK, VSS) <+ i_b * (i_dc + i_1 * v / v_out);
        // M1's drain takes the rest of I_B from VDD
        I(VDD, VSS) <+ i_b * (1.0 - i_dc);
        // tank conductance beside 1/Rp, and the tank capacitance
        I(TANK, VDD) <+ (g_ds2 + g_rb1 + g_load) * v + c_tank * ddt(v);
    end
endmodule
