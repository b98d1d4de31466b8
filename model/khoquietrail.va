`include "disciplines.vams"
`include "constants.vams"

module khoquietrail(VDD, VSS, VREF, FB, VOUT);
    inout VDD, VSS, VREF, FB, VOUT;
    electrical VDD, VSS, VREF, FB, VOUT;
    electrical gate;

    // operating point of the fit
    parameter real vdd0 = 1.8 from (0:inf);
    parameter real vout0 = 1.0 from (0:inf);

    // ota
    parameter real gm1 = 200e-6 from (0:inf);
    parameter real itail = 23e-6 from (0:inf);
    parameter real vos = 0;
    parameter real go = 0;
    parameter real gin = 1e-6 from [0:inf);
    parameter real cc = 34.5e-12 from (0:inf);

    // follower, source-referenced ekv
    parameter real is5 = 1e-3 from (0:inf);
    parameter real n5 = 1.3 from [1:inf);
    parameter real vt5 = 0;
    parameter real lambda5 = 0.1 from [0:inf);
    parameter real theta5 = 0 from [0:inf);
    parameter real cgs5 = 1e-12 from [0:inf);
    parameter real cgd5 = 0.3e-12 from [0:inf);

    // bleeder and bias
    parameter real ib = 190e-6 from [0:inf);
    parameter real gb = 1e-6 from [0:inf);
    parameter real ibias = 25e-6 from [0:inf);
    parameter real kvb = 0;

    // bypass array
    parameter real cr = 0 from [0:inf);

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

        // ota output, limited to its tail current
        vid = V(VREF, VSS) - V(FB, VSS) - vos;
        iout = tail * tanh(gm1 * vid / tail);
        I(VDD, gate) <+ iout;
        I(gate, VSS) <+ go * V(gate, VSS);
        I(VDD, gate) <+ gin * V(VDD, gate);
        I(gate, VSS) <+ ddt(cc * V(gate, VSS));

        // follower
        vp = (V(gate, VSS) - vt5) / n5;
        level = softplus((vp - V(VOUT, VSS)) / (2 * ut));
        i5 = is5 * level * level * (1 + lambda5 * V(VDD, VOUT)) / (1 + theta5 * 2 * ut * level);
        I(VDD, VOUT) <+ i5;
        I(gate, VOUT) <+ ddt(cgs5 * V(gate, VOUT));
        I(VDD, gate) <+ ddt(cgd5 * V(VDD, gate));

        // bleeder, a sink that leaves saturation near vss
        bleed = (ib * share + gb * (V(VOUT, VSS) - vout0)) * tanh(V(VOUT, VSS) / 0.1);
        I(VOUT, VSS) <+ bleed;

        I(VOUT, VSS) <+ ddt(cr * V(VOUT, VSS));
    end
endmodule
