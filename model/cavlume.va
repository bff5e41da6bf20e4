// Cavlume ambient-light front end, model of cav_top
`include "constants.vams"
`include "disciplines.vams"

module cavlume(KL, KD, VREF, IBIAS, GS2, GS1, IOUT, VDD, VSS);
    inout KL, KD, VREF, IBIAS, GS2, GS1, IOUT, VDD, VSS;
    electrical KL, KD, VREF, IBIAS, GS2, GS1, IOUT, VDD, VSS;
    // S current in nA, IOUT in uA, power-down delay from 0 to 1
    electrical ns, no, npd;

    // Fitted at each corner by `python3 -m cavlume.model`; defaults from typical.
    // signal path
    parameter real ratio = 1.00004 from (0:inf);    // S current per light-minus-dark current
    parameter real x10_gain = 10.0009 from (0:inf); // x10 output per S current
    parameter real seg_high = 99.944 from (0:inf);  // IOUT per array input, x100 segment
    parameter real seg_medium = 9.9957 from (0:inf); // x10 segment
    parameter real seg_low = 1.00008 from (0:inf);  // x1 segment
    parameter real offset = 0.394e-12;              // A out of S at zero light, less the keep-alive
    parameter real i_ka = 50e-12 from [0:inf);      // keep-alive into S, design value
    parameter real i_ret = 503.3e-12 from [0:inf);  // keep-alive return into the array input

    // cathode loops
    parameter real g_cath = 1e-4 from (0:inf);      // cathode to VREF while awake
    parameter real g_clamp = 1e-5 from (0:inf);     // cathode clamp to VSS in power-down

    // settling, not fitted: set against the step bench at typical, 1 to 10 nA within 1 %
    // in 0.55 ms (transistors 0.65 ms) and 10 to 1 nA in 3.07 ms (3.04 ms)
    parameter real tau_s = 0.7e-3 from (0:inf);     // S node at 1 nA; falls as 1/current
    parameter real i_s_min = 10e-12 from (0:inf);   // least current that sets the S pole
    parameter real tau_out = 50e-6 from (0:inf);    // array and output

    // output compliance
    parameter real v_comp = 1.052 from (0:inf);     // VDD - V(IOUT) where IOUT is 1 % short
    parameter real v_soft = 0.1 from (0:inf);

    // supply and bias
    parameter real idd_high = 1.540e-6 from [0:inf); // static supply current by mode, IBIAS aside
    parameter real idd_medium = 1.540e-6 from [0:inf);
    parameter real idd_low = 1.540e-6 from [0:inf);
    parameter real idd_off = 0.11e-9 from [0:inf);  // power-down, power bench at typical
    parameter real r_ibias = 1.5e6 from (0:inf);    // IBIAS input while awake
    parameter real g_off = 1e-12 from (0:inf);      // opened inputs in power-down

    // mode decode
    parameter real v_gs_soft = 0.05 from (0:inf);
    // PD asserts once GS = 00 has lasted t_pd (cav_bias, about 10 us); leaving 00 resets it at once
    parameter real t_pd = 10e-6 from (0:inf);

    real vdd, g2, g1, w_high, w_medium, w_low, on, off, pd, awake;
    real i_kl, i_kd, i_s, g_s, s_pos, i_x, i_in, i_in_pos, seg, i_target, comp;

    analog begin
        vdd = V(VDD, VSS);

        // GS decode: 01 high, 10 medium, 11 low, 00 power-down
        g2 = 0.5 * (1.0 + tanh((V(GS2, VSS) - 0.5 * vdd) / v_gs_soft));
        g1 = 0.5 * (1.0 + tanh((V(GS1, VSS) - 0.5 * vdd) / v_gs_soft));
        w_high = (1.0 - g2) * g1;
        w_medium = g2 * (1.0 - g1);
        w_low = g2 * g1;
        on = w_high + w_medium + w_low;
        off = 1.0 - on;

        // power-down delay: 00 charges npd towards 1, crossing 0.5 after t_pd; any other
        // code empties it in about t_pd / 1000. The step is steep enough that pd equals off
        // in double precision wherever GS sits at a rail, so no DC figure moves.
        // A skewed mode change passes 00 for a microsecond and must not power down.
        I(npd) <+ (1.0 + 1e3 * on) * (V(npd) - off);
        I(npd) <+ ddt(t_pd / ln(2.0) * V(npd));
        pd = 0.5 * (1.0 + tanh((V(npd) - 0.5) / 0.02));
        awake = 1.0 - pd;

        // cathodes held at VREF, fed from VDD through the followers; clamped in power-down
        i_kl = awake * g_cath * (V(VREF, VSS) - V(KL, VSS));
        i_kd = awake * g_cath * (V(VREF, VSS) - V(KD, VSS));
        I(VDD, KL) <+ i_kl;
        I(VDD, KD) <+ i_kd;
        I(KL, VSS) <+ pd * g_clamp * V(KL, VSS);
        I(KD, VSS) <+ pd * g_clamp * V(KD, VSS);

        // S: light minus dark through the chains, keep-alive and offset
        i_s = awake * (ratio * (i_kl - i_kd) + i_ka + offset);

        // S pole, tau_s at 1 nA and shorter in proportion to the current
        g_s = (abs(V(ns)) + 1e9 * i_s_min) + pd * 1e3;
        I(ns) <+ 1e-9 * g_s * (V(ns) - 1e9 * i_s);
        I(ns) <+ ddt(1e-9 * tau_s * V(ns));

        // x10 stage; its input diode passes no negative current
        s_pos = 0.5e-9 * (V(ns) + sqrt(V(ns) * V(ns) + 1e-6));
        i_x = x10_gain * s_pos;

        // array input after the return, and the selected segment
        i_in = i_x - i_ret;
        i_in_pos = 0.5 * (i_in + sqrt(i_in * i_in + 1e-24));
        seg = w_high * seg_high + w_medium * seg_medium + w_low * seg_low;
        i_target = on * seg * i_in_pos;

        // output pole
        I(no) <+ 1e-6 * (V(no) - 1e6 * i_target);
        I(no) <+ ddt(1e-6 * tau_out * V(no));

        // output compliance: 1 % short at VDD - v_comp
        comp = 0.5 * (1.0 - tanh((V(IOUT, VSS) - vdd + v_comp) / v_soft - 2.3));
        I(VDD, IOUT) <+ 1e-6 * V(no) * comp;

        // supply: static part by mode, chain copies and the x10 output; while 00 waits for
        // PD, the high-gain part (the three differ by under 0.1 %)
        I(VDD, VSS) <+ w_high * idd_high + w_medium * idd_medium + w_low * idd_low + (off - pd) * idd_high
                       + pd * idd_off + awake * (i_kl + i_kd + i_x);

        // IBIAS sunk while awake, opened in power-down
        I(IBIAS, VSS) <+ (awake / r_ibias + pd * g_off) * V(IBIAS, VSS);
    end
endmodule
