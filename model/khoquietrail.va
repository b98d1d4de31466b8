`include "disciplines.vams"
`include "constants.vams"

// GATE is the follower's gate, a sixth terminal that an instance may leave
// unconnected (ngspice then keeps it as an inner node); the fit decks connect
// it so that the model's gate is probed where the core's is
module khoquietrail(VDD, VSS, VREF, FB, VOUT, GATE);
    inout VDD, VSS, VREF, FB, VOUT, GATE;
    electrical VDD, VSS, VREF, FB, VOUT, GATE;
    electrical mir, cz;

    // operating point of the fit, at 4 mA
    parameter real vdd0 = 1.8 from (0:inf);
    parameter real vout0 = 1.0 from (0:inf);
    parameter real vgate0 = 1.0 from (0:inf);

    // ota: transconductance limited to the tail, through a second pole (the mirror's) at fm
    parameter real gm1 = 100e-6 from (0:inf);
    parameter real itail = 11.5e-6 from (0:inf);
    parameter real vos = 0;
    parameter real fm = 4e6 from (0:inf);
    // the pair's input capacitance, from VREF to FB
    parameter real cin = 1e-12 from [0:inf);
    // about the operating point: output conductance to vss, and injection from vdd into the gate
    parameter real go = 0 from [0:inf);
    parameter real gin = 0.4e-6 from [0:inf);

    // compensation: cc on the gate, czero through rz
    parameter real cc = 14.5e-12 from [0:inf);
    parameter real czero = 20e-12 from [0:inf);
    parameter real rz = 11.7e3 from (0:inf);

    // follower, source-referenced ekv
    parameter real is5 = 1e-3 from (0:inf);
    parameter real n5 = 1.3 from [1:inf);
    parameter real vt5 = 0;
    parameter real lambda5 = 1 from [0:inf);
    parameter real theta5 = 0 from [0:inf);
    parameter real cgs5 = 1e-12 from [0:inf);
    parameter real cgd5 = 0.3e-12 from [0:inf);
    parameter real cout = 1e-12 from [0:inf);

    // bleeder and bias
    parameter real ib = 210e-6 from [0:inf);
    parameter real gb = 1e-6 from [0:inf);
    // the rest of VDD's current at the fit's operating point, the generator's own in a working core;
    // a fit that misjudges the tail leaves it negative, and the card must still load
    parameter real ibias = 25e-6;
    parameter real kvb = 0;

    // bypass array
    parameter real cr = 0 from [0:inf);

    // scale of the mirror node, volts for amperes
    localparam real rm = 1e5;

    real ut, share, tail, vid, iout, vp, level, i5, bleed;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        ut = $vt;

        // bias line follows vdd
        share = 1 + kvb * (V(VDD, VSS) - vdd0);
        tail = itail * share;
        I(VDD, VSS) <+ (ibias + itail) * share;

        // ota output, limited to its tail current, reaches the gate through the pole at fm;
        // mir holds rm times the delayed current
        vid = V(VREF, VSS) - V(FB, VSS) - vos;
        iout = tail * tanh(gm1 * vid / tail);
        I(VREF, FB) <+ ddt(cin * V(VREF, FB));
        I(mir, VSS) <+ V(mir, VSS) / rm - iout;
        I(mir, VSS) <+ ddt(V(mir, VSS)) / (2 * `M_PI * fm * rm);
        I(VDD, GATE) <+ V(mir, VSS) / rm;
        I(GATE, VSS) <+ go * (V(GATE, VSS) - vgate0);
        I(VDD, GATE) <+ gin * (V(VDD, GATE) - (vdd0 - vgate0));

        // compensation
        I(GATE, VSS) <+ ddt(cc * V(GATE, VSS));
        I(GATE, cz) <+ V(GATE, cz) / rz;
        I(cz, VSS) <+ ddt(czero * V(cz, VSS));

        // follower
        vp = (V(GATE, VSS) - vt5) / n5;
        level = softplus((vp - V(VOUT, VSS)) / (2 * ut));
        i5 = is5 * level * level * limexp(lambda5 * (V(VDD, VOUT) - (vdd0 - vout0))) / (1 + theta5 * 2 * ut * level);
        I(VDD, VOUT) <+ i5;
        I(GATE, VOUT) <+ ddt(cgs5 * V(GATE, VOUT));
        I(VDD, GATE) <+ ddt(cgd5 * V(VDD, GATE));
        I(VOUT, VSS) <+ ddt(cout * V(VOUT, VSS));

        // bleeder, a sink that leaves saturation near vss
        bleed = (ib * share + gb * (V(VOUT, VSS) - vout0)) * tanh(V(VOUT, VSS) / 0.1);
        I(VOUT, VSS) <+ bleed;

        I(VOUT, VSS) <+ ddt(cr * V(VOUT, VSS));
    end
endmodule
