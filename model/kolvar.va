// Kolvar LNA, behavioural model: the macro (core and its off-core inductors) as a two-port from
// RF_IN to RF_OUT, with its supply pins. Continuous-time Verilog-A only (OpenVAF).
//
// One parameter set describes the macro at one corner point (process, supply, temperature) and one
// trim code (band code F, bias code B). kolvar/model.py fits the sets from simulations of the
// circuit at that point and writes them as model cards, one card a code ("Kolvar behavioural
// model: design"). Compile once:  openvaf model/kolvar.va
//
// The equations, node by node (the inductively degenerated cascode, "Kolvar core: design"):
//   input     RF_IN -- Lg (series loss rlg = w_q lg / qind) -- rgate + rin -- Cblk -- g
//             g -- cgp -- VSS; g -- ct -- s; g -- rbig -- s (DC only)
//             Zin = rlg + rgate + rin + rstrap + rls + j w (lg + ls) + 1 / (j w ct) + gm ls / ct
//                   (the series RLC of the degenerated input, Cblk and the shunts aside)
//   source    s -- Ls (series loss rls + rstrap) -- VSS; s -- css -- VSS
//   drain     the cascode's current from d to s: i = idd + imax (y + k3 y^3),
//             y = tanh(gm v / imax), v = V(g, s) through the cascode node's pole: v + tau dv/dt
//             = V(g, s), an internal node x of its own (tau some 20 to 40 ps; gm / (1 + j w tau)
//             in AC). Small signal: i = gm v + a3 v^3 with a3 = (k3 - 1/3) gm^3 / imax^2, so
//             IIP3 follows k3 and imax whatever the sign of a3; y is bounded, so the current
//             saturates at imax (1 + k3) and every code has a 1 dB compression point. k3 > -1/3
//             keeps i monotonic in v.
//   tank      d -- Ld (series loss rld) -- VDD; d -- cd -- VDD (the band code's capacitance);
//             d -- gd -- VDD (the tank's and the cascode's loss); VDD and VSS are both AC ground; d -- cf -- g (reverse feedback)
//   output    d -- c1 -- RF_OUT; RF_OUT -- c2 + r2 -- VSS; RF_OUT -- rmu + cmu -- VSS; RF_OUT -- cout -- VSS
//   supply    idd through the drain (the core current), ibias from VDD to VSS (bias, DAC)
//   noise     thermal noise of every loss (rlg + rgate + rin, rbig, rls + rstrap, rld, gd, r2, rmu) and the
//             drain noise current 4 k T gamma gm, gamma fitted so that the NF over the band is the
//             circuit's.
`include "constants.vams"
`include "disciplines.vams"

module kolvar_lna(rf_in, rf_out, vdd, vss);
    inout rf_in, rf_out, vdd, vss;
    electrical rf_in, rf_out, vdd, vss;
    electrical gi, g, s, d, o2, o3, x;
    branch (rf_in, gi) b_lg;
    branch (s, vss) b_ls;
    branch (vdd, d) b_ld;

    // off-core inductors and the top level's strap estimates (spice/kolvar.spice)
    parameter real lg = 6.6e-9 from (0:inf);      // gate inductor, H
    parameter real ls = 1.0e-9 from (0:inf);      // source inductor, H
    parameter real ld = 3.25e-9 from (0:inf);     // drain (tank) inductor, H
    parameter real qind = 10 from (0:inf);        // inductor Q at fq
    parameter real fq = 2.0e9 from (0:inf);       // frequency of qind, Hz
    parameter real rgate = 0.39 from [0:inf);     // gate strap, ohm
    parameter real rstrap = 0.30 from [0:inf);    // source strap, ohm
    parameter real cblk = 5.0e-12 from (0:inf);   // DC block, F
    parameter real rbig = 1.0e5 from (0:inf);     // bias feed, ohm
    // fitted at the corner point and code
    parameter real rin = 0 from [0:inf);          // input loss beyond the straps, ohm
    parameter real cgp = 0 from [0:inf);          // gate shunt capacitance, F
    parameter real ct = 0.8e-12 from (0:inf);     // gate-source capacitance (Cgs + Cex), F
    parameter real css = 0 from [0:inf);          // source shunt capacitance, F
    parameter real gm = 0.05 from (0:inf);        // transconductance, S
    parameter real tau = 0 from [0:1e-9);         // the cascode node's time constant, s
    parameter real gamma = 1.0 from [0:inf);      // drain noise factor
    parameter real imax = 5e-3 from (0:inf);      // limiting current amplitude, A
    parameter real k3 = 0 from (-0.3333:inf);     // third-order term of the limited current
    parameter real idd = 4e-3 from [0:inf);       // core current, A
    parameter real ibias = 0 from [0:inf);        // bias and DAC current, A
    parameter real cd = 1.0e-12 from [0:inf);     // tank capacitance, F
    parameter real gd = 1.0e-3 from [0:inf);      // tank conductance, S
    parameter real cf = 0 from [0:inf);           // drain-gate feedback capacitance, F
    parameter real c1 = 1.8e-12 from (0:inf);     // output tap, F
    parameter real c2 = 0.2e-12 from (0:inf);     // high-frequency loss branch, F
    parameter real r2 = 100 from (0:inf);         // its resistor, ohm
    parameter real rmu = 1090 from (0:inf);       // low-frequency loss, ohm
    parameter real cmu = 10e-12 from (0:inf);     // its series capacitor, F
    parameter real cout = 0 from [0:inf);         // output shunt capacitance, F

    real wq, rlg, rls, rld, rg, rs, v, y, kt;

    analog begin
        wq = 2 * `M_PI * fq;
        rlg = wq * lg / qind;
        rls = wq * ls / qind;
        rld = wq * ld / qind;
        rg = rlg + rgate + rin;
        rs = rls + rstrap;
        kt = 4 * `P_K * $temperature;

        // input: Lg with its losses, Cblk, the gate shunt, Cgs + Cex, the bias feed
        V(b_lg) <+ lg * ddt(I(b_lg)) + rg * I(b_lg) + white_noise(kt * rg, "rg");
        I(gi, g) <+ cblk * ddt(V(gi, g));
        I(g, vss) <+ cgp * ddt(V(g, vss));
        I(g, s) <+ ct * ddt(V(g, s)) + V(g, s) / rbig + white_noise(kt / rbig, "rbig");

        // source: Ls with its losses
        V(b_ls) <+ ls * ddt(I(b_ls)) + rs * I(b_ls) + white_noise(kt * rs, "rs");
        I(s, vss) <+ css * ddt(V(s, vss));

        // the cascode: limited transconductance with its third-order term, and its noise
        // V(x) = V(g, s) / (1 + j w tau): a node of its own, 1 ohm to VSS, no noise, no current
        // into the network
        I(x, vss) <+ V(x, vss) - V(g, s) + tau * ddt(V(x, vss));
        v = V(x, vss);
        y = tanh(gm * v / imax);
        I(d, s) <+ idd + imax * (y + k3 * y * y * y);
        I(d, s) <+ white_noise(kt * gamma * gm, "id");

        // tank: Ld to VDD, the band code's capacitance and the loss to VSS, the feedback to g
        V(b_ld) <+ ld * ddt(I(b_ld)) + rld * I(b_ld) + white_noise(kt * rld, "rld");
        // cd and gd go to VDD, an AC ground like VSS: gd so that it draws no DC current, cd since
        // the compiled model lost a capacitor from d to VSS (S21 in ngspice 2.9 dB under the
        // equations' value; "Kolvar design failures", model)
        I(d, vdd) <+ cd * ddt(V(d, vdd));
        I(d, vdd) <+ gd * V(d, vdd) + white_noise(kt * gd, "gd");
        I(d, g) <+ cf * ddt(V(d, g));

        // output tap and its losses
        I(d, rf_out) <+ c1 * ddt(V(d, rf_out));
        I(rf_out, o2) <+ c2 * ddt(V(rf_out, o2));
        I(o2, vss) <+ V(o2, vss) / r2 + white_noise(kt / r2, "r2");
        I(rf_out, o3) <+ V(rf_out, o3) / rmu + white_noise(kt / rmu, "rmu");
        I(o3, vss) <+ cmu * ddt(V(o3, vss));
        I(rf_out, vss) <+ cout * ddt(V(rf_out, vss));

        // the rest of the supply current
        I(vdd, vss) <+ ibias;
    end
endmodule
