// jolcg: small-signal and compression model of the lna from rfin to rfout

`include "constants.vams"
`include "disciplines.vams"

module jolcg_lna(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical s1, s2, d1, d2, x, g3, g4, y, g6, d6, g5, out;
    electrical il1, il2, il3, il4;
    electrical gnd;
    ground gnd;

    // coils, q at f0 as a parallel resistance
    parameter real f0 = 3.7e9;
    parameter real q = 8;
    parameter real l1 = 9e-9;
    parameter real l2 = 19e-9;
    parameter real l3 = 9e-9;
    parameter real l4 = 7e-9;

    // passives at the corner
    parameter real c1 = 1.9e-12;
    parameter real c2 = 1.9e-12;
    parameter real rin = 2e3;
    parameter real c5 = 3.6e-12;
    parameter real c4 = 0.1e-12;
    parameter real r3 = 20e3;
    parameter real c7 = 1.5e-12;
    parameter real r4 = 50e3;
    parameter real cy = 0.75e-12;
    parameter real c8 = 1e-12;
    parameter real r6 = 20e3;
    parameter real rd = 39;
    parameter real cf = 1e-12;
    parameter real r5 = 20e3;
    parameter real cout = 3.6e-12;
    parameter real rout = 2e3;

    // branch current of the stacked pair, which bounds the signal current of m1 and m2
    parameter real ipair = 1e-3;

    // m1, nmos common gate
    parameter real gm1 = 11.5e-3;
    parameter real gmb1 = 2e-3;
    parameter real gds1 = 1e-3;
    parameter real cgs1 = 50e-15;
    parameter real cgd1 = 15e-15;
    parameter real csb1 = 30e-15;
    parameter real cdb1 = 20e-15;

    // m2, pmos common gate
    parameter real gm2 = 9e-3;
    parameter real gmb2 = 2e-3;
    parameter real gds2 = 1e-3;
    parameter real cgs2 = 100e-15;
    parameter real cgd2 = 40e-15;
    parameter real csb2 = 60e-15;
    parameter real cdb2 = 40e-15;

    // m3 and m4, inverter
    parameter real gm3 = 20e-3;
    parameter real gds3 = 1e-3;
    parameter real cgs3 = 30e-15;
    parameter real cgd3 = 10e-15;
    parameter real cdb3 = 15e-15;
    parameter real gm4 = 12e-3;
    parameter real gds4 = 1.4e-3;
    parameter real cgs4 = 90e-15;
    parameter real cgd4 = 15e-15;
    parameter real cdb4 = 30e-15;
    // peak signal current of the inverter, from the output stage's compression
    parameter real isat = 2e-3;

    // m6 follower and m5 sink
    parameter real gm6 = 45e-3;
    parameter real gmb6 = 5e-3;
    parameter real gds6 = 2.5e-3;
    parameter real cgs6 = 100e-15;
    parameter real cgd6 = 30e-15;
    parameter real cgb6 = 20e-15;
    parameter real csb6 = 50e-15;
    parameter real cdb6 = 30e-15;
    parameter real gm5 = 47e-3;
    parameter real gds5 = 1.4e-3;
    parameter real cgs5 = 500e-15;
    parameter real cgd5 = 75e-15;
    parameter real cdb5 = 100e-15;

    // extracted wiring, to ac ground
    parameter real cw_rfin = 0;
    parameter real cw_s1 = 0;
    parameter real cw_s2 = 0;
    parameter real cw_d1 = 0;
    parameter real cw_d2 = 0;
    parameter real cw_x = 0;
    parameter real cw_g3 = 0;
    parameter real cw_g4 = 0;
    parameter real cw_y = 0;
    parameter real cw_g6 = 0;
    parameter real cw_d6 = 0;
    parameter real cw_g5 = 0;
    parameter real cw_out = 0;
    parameter real cw_rfout = 0;

    // extracted wiring, between nodes of the path
    parameter real cw_rfin_s1 = 0;
    parameter real cw_rfin_s2 = 0;
    parameter real cw_s1_s2 = 0;
    parameter real cw_d1_s1 = 0;
    parameter real cw_d2_s2 = 0;
    parameter real cw_s2_x = 0;
    parameter real cw_d2_x = 0;
    parameter real cw_d1_g3 = 0;
    parameter real cw_d2_g4 = 0;
    parameter real cw_g3_y = 0;
    parameter real cw_g4_y = 0;
    parameter real cw_g6_y = 0;
    parameter real cw_d6_g6 = 0;
    parameter real cw_g6_out = 0;
    parameter real cw_d6_out = 0;
    parameter real cw_d6_g5 = 0;
    parameter real cw_g5_out = 0;
    parameter real cw_out_rfout = 0;
    parameter real cw_s1_x = 0;
    parameter real cw_g4_x = 0;
    parameter real cw_d6_y = 0;
    parameter real cw_d6_g4 = 0;
    parameter real cw_g5_rfout = 0;

    real w0;

    analog begin
        w0 = 2 * `M_PI * f0;

        // input coupling
        I(rfin, s1) <+ (c1 + cw_rfin_s1) * ddt(V(rfin, s1));
        I(rfin, s2) <+ (c2 + cw_rfin_s2) * ddt(V(rfin, s2));
        I(rfin) <+ V(rfin) / rin + cw_rfin * ddt(V(rfin));
        I(s1, s2) <+ cw_s1_s2 * ddt(V(s1, s2));
        I(s1, x) <+ cw_s1_x * ddt(V(s1, x));

        // source coils
        // each coil current is carried as the voltage of a node of its own
        I(s1) <+ V(il1) + V(s1) / (q * w0 * l1);
        I(il1) <+ V(s1) - l1 * ddt(V(il1));
        I(s2) <+ V(il3) + V(s2) / (q * w0 * l3);
        I(il3) <+ V(s2) - l3 * ddt(V(il3));

        // m1, gate at ac ground
        I(d1, s1) <+ -ipair * tanh((gm1 + gmb1) * V(s1) / ipair) + gds1 * V(d1, s1);
        I(s1) <+ (cgs1 + csb1 + cw_s1) * ddt(V(s1));
        I(d1) <+ (cgd1 + cdb1 + cw_d1) * ddt(V(d1));
        I(d1, s1) <+ cw_d1_s1 * ddt(V(d1, s1));

        // m2, gate on x
        I(s2, d2) <+ ipair * tanh((gm2 * V(s2, x) + gmb2 * V(s2)) / ipair) + gds2 * V(s2, d2);
        I(s2, x) <+ (cgs2 + cw_s2_x) * ddt(V(s2, x));
        I(d2, x) <+ (cgd2 + cw_d2_x) * ddt(V(d2, x));
        I(s2) <+ (csb2 + cw_s2) * ddt(V(s2));
        I(d2) <+ (cdb2 + cw_d2) * ddt(V(d2));
        I(d2, s2) <+ cw_d2_s2 * ddt(V(d2, s2));

        // lc-t between the drains
        I(d1, x) <+ V(il2) + V(d1, x) / (q * w0 * l2);
        I(il2) <+ V(d1, x) - l2 * ddt(V(il2));
        I(x, d2) <+ V(il4) + V(x, d2) / (q * w0 * l4);
        I(il4) <+ V(x, d2) - l4 * ddt(V(il4));
        I(x) <+ (c5 + cw_x) * ddt(V(x));

        // gain stage inputs
        I(d1, g3) <+ (c4 + cw_d1_g3) * ddt(V(d1, g3));
        I(g3) <+ V(g3) / r3 + (cgs3 + cw_g3) * ddt(V(g3));
        I(g3, y) <+ (cgd3 + cw_g3_y) * ddt(V(g3, y));
        I(d2, g4) <+ (c7 + cw_d2_g4) * ddt(V(d2, g4));
        I(g4, y) <+ V(g4, y) / r4 + (cgd4 + cw_g4_y) * ddt(V(g4, y));
        I(g4) <+ (cgs4 + cw_g4) * ddt(V(g4));
        I(g4, x) <+ cw_g4_x * ddt(V(g4, x));

        // inverter, its signal current limited at isat
        I(y) <+ isat * tanh((gm3 * V(g3) + gm4 * V(g4)) / isat);
        I(y) <+ (gds3 + gds4) * V(y) + (cdb3 + cdb4 + cy + cw_y) * ddt(V(y));

        // follower
        I(y, g6) <+ (c8 + cw_g6_y) * ddt(V(y, g6));
        I(g6) <+ V(g6) / r6 + (cgb6 + cw_g6) * ddt(V(g6));
        I(d6, out) <+ gm6 * V(g6, out) - gmb6 * V(out) + gds6 * V(d6, out);
        I(g6, out) <+ (cgs6 + cw_g6_out) * ddt(V(g6, out));
        I(d6, g6) <+ (cgd6 + cw_d6_g6) * ddt(V(d6, g6));
        I(d6, out) <+ cw_d6_out * ddt(V(d6, out));
        I(d6, y) <+ cw_d6_y * ddt(V(d6, y));
        I(d6, g4) <+ cw_d6_g4 * ddt(V(d6, g4));
        I(out) <+ (csb6 + cw_out) * ddt(V(out));

        // drain sense into the sink
        I(d6) <+ V(d6) / rd + (cdb6 + cw_d6) * ddt(V(d6));
        I(d6, g5) <+ (cf + cw_d6_g5) * ddt(V(d6, g5));
        I(g5) <+ V(g5) / r5 + (cgs5 + cw_g5) * ddt(V(g5));
        I(g5, out) <+ (cgd5 + cw_g5_out) * ddt(V(g5, out));
        I(out) <+ gm5 * V(g5) + gds5 * V(out) + cdb5 * ddt(V(out));

        // output coupling
        I(out, rfout) <+ (cout + cw_out_rfout) * ddt(V(out, rfout));
        I(rfout) <+ V(rfout) / rout + cw_rfout * ddt(V(rfout));
        I(g5, rfout) <+ cw_g5_rfout * ddt(V(g5, rfout));
    end
endmodule
