`include "constants.vams"
`include "disciplines.vams"

module rajo_va(vdd, vss, inp, inn, outp, outn, pd);
    inout vdd, vss, inp, inn, outp, outn, pd;
    electrical vdd, vss, inp, inn, outp, outn, pd;
    electrical first, second, third, common;

    // differential gain
    parameter real a0 = 5e3 from (1:inf);
    parameter real fp1 = 5e3 from (0:inf);
    parameter real fp2 = 1e8 from (0:inf);
    parameter real fp3 = 3e8 from (0:inf);
    // nulling zero and feed-forward zero, negative in the right half plane
    parameter real fz = 1e8 from (-inf:inf) exclude 0;
    parameter real fzf = -3e8 from (-inf:inf) exclude 0;
    parameter real sr = 20e6 from (0:inf);
    parameter real vos = 0;

    // input voltage that holds the output, vid = vod/a0 + c2 vod^2 + ... + c5 vod^5
    parameter real c2 = 0;
    parameter real c3 = 0;
    parameter real c4 = 0;
    parameter real c5 = 0;
    parameter real vodmax = 0.5 from (0:inf);

    // common-mode loop
    parameter real acm = 30 from (0:inf);
    parameter real fcm = 1e5 from (0:inf);
    parameter real cm0 = 0;
    parameter real cm2 = 0;

    parameter real cin = 0.2e-12 from [0:inf);
    parameter real rout = 10 from (0:inf);
    parameter real idd = 210e-6 from [0:inf);
    parameter real ipd = 50e-9 from [0:inf);
    parameter real vpdw = 20e-3 from (0:inf);

    real gs, wu, wp2, wp3, wz, wzf, wcm, vsat;
    real on, vid, vod, vclip, hold, vcm;

    analog begin
        // node equations are scaled to a conductance, so they read as currents of mA size
        gs = 1e-3;
        wu = `M_TWO_PI*fp1*a0;
        wp2 = `M_TWO_PI*fp2;
        wp3 = `M_TWO_PI*fp3;
        wz = `M_TWO_PI*fz;
        wzf = `M_TWO_PI*fzf;
        wcm = `M_TWO_PI*fcm*(1 + acm);
        vsat = sr/wu;

        // power-down as a continuous switch, on = 1 while pd is low
        on = 1/(1 + exp((V(pd, vss) - V(vdd, vss)/2)/vpdw));

        vid = V(inp, inn) - vos;
        vod = V(third, vss);

        // static characteristic, continued by its tangent beyond the fitted swing
        vclip = min(max(V(first, vss), -vodmax), vodmax);
        hold = vclip/a0 + c2*pow(vclip, 2) + c3*pow(vclip, 3) + c4*pow(vclip, 4) + c5*pow(vclip, 5)
            + (V(first, vss) - vclip)*(1/a0 + 2*c2*vclip + 3*c3*pow(vclip, 2) + 4*c4*pow(vclip, 3) + 5*c5*pow(vclip, 4));

        // first stage, a current limited by slew into the compensation
        I(first, vss) <+ gs*(ddt(V(first, vss))/wu - on*(vsat*tanh(vid/vsat) - hold) + (1 - on)*V(first, vss));

        // second pole with the nulling zero, third pole with the feed-forward zero
        I(second, vss) <+ gs*(V(second, vss) + ddt(V(second, vss))/wp2 - V(first, vss) - ddt(V(first, vss))/wz);
        I(third, vss) <+ gs*(V(third, vss) + ddt(V(third, vss))/wp3 - V(second, vss) - ddt(V(second, vss))/wzf);

        // common mode, settled by a loop of gain acm and pole fcm to half the supply
        vcm = V(vdd, vss)/2 + cm0 + cm2*vod*vod;
        I(common, vss) <+ gs*(V(common, vss) + ddt(V(common, vss))/wcm - on*vcm);

        // outputs from vss, pulled to vss in power-down
        I(outp, vss) <+ (V(outp, vss) - on*(V(common, vss) + vod/2))/rout;
        I(outn, vss) <+ (V(outn, vss) - on*(V(common, vss) - vod/2))/rout;

        I(inp, vss) <+ cin*ddt(V(inp, vss));
        I(inn, vss) <+ cin*ddt(V(inn, vss));

        I(vdd, vss) <+ on*idd + (1 - on)*ipd;
    end
endmodule
