// sections cited are those of "Identifying Mechanisms of AM-PM Distortion in Large Signal Amplifiers"
// only continuous-time constructs are used (no cross, timer, transition, idtmod or absdelay), since
// those are not reliable under OpenVAF and ngspice

`include "constants.vams"
`include "disciplines.vams"

module hd_fet(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;
    electrical gi;                                 // the gate inside its resistance
    electrical ich;                                // the channel's drain current (1 V per mA), a probe

    // voltages are referred to the bulk

    // drain current (section 3)
    parameter real vt0 = 0.4 from (-5:5);          // zero-bias threshold voltage (V)
    parameter real n = 1.3 from [1:5];             // slope factor
    parameter real beta = 1e-3 from [0:inf);       // mu Cox W / L (A/V^2)
    parameter real theta = 0 from [0:inf);         // mobility reduction by the overdrive (1/V)
    parameter real lambda = 0 from [0:inf);        // channel-length modulation (1/V)
    parameter real sigma = 0 from [0:1);           // drain-induced barrier lowering

    // the kit's hv devices pass their drain current 10 to 25 ps late at 2.44 GHz, because their gate
    // resistance delays the inner gate by rg times its capacitance and the drain's share of the
    // channel charge follows the source
    parameter real rg = 0 from [0:inf);            // gate resistance (ohm)
    parameter real cp = 0 from [0:inf);            // drain's share of the channel charge per volt (F)

    // gate charge (section 4.1): capacitance from cmin below threshold to cmax above it
    parameter real cmin = 0 from [0:inf);          // F
    parameter real cmax = 0 from [0:inf);          // F
    parameter real vc = 0.4;                       // gate-source voltage at the midpoint (V)
    parameter real vw = 0.1 from (0:inf);          // width of the rise (V)
    parameter real cfix = 0 from [0:inf);          // when > 0, a constant gate capacitance instead (F)

    // drain-gate capacitance (section 4.2)
    parameter real cgd = 0 from [0:inf);           // F

    // drain-bulk junction
    parameter real cj = 0 from [0:inf);            // zero-bias capacitance (F)
    parameter real pb = 0.8 from (0:inf);          // built-in potential (V)
    parameter real mj = 0.4 from [0:0.95];         // grading coefficient

    real ut, vp, f, r, i_f, i_r, q_f, i_ds, v_gs, q_g, v_db, q_j;

    analog function real ln_1p_exp;                // ln(1 + e^x), kept finite for large x
        input x;
        real x;
        begin
            if (x > 40)
                ln_1p_exp = x;
            else
                ln_1p_exp = ln(1 + exp(x));
        end
    endfunction

    analog function real ln_cosh;                  // ln cosh(x) without overflow
        input x;
        real x;
        begin
            ln_cosh = abs(x) + ln(1 + exp(-2 * abs(x))) - ln(2);
        end
    endfunction

    analog begin
        ut = $vt;

        // gate resistance, to the inner gate that every charge and current below sees
        if (rg > 0)
            I(g, gi) <+ V(g, gi) / rg;
        else
            V(g, gi) <+ 0;

        // pinch-off voltage, forward and reverse currents (3.2, 3.3)
        vp = (V(gi, b) - vt0 + sigma * abs(V(d, s))) / n;
        f = ln_1p_exp((vp - V(s, b)) / (2 * ut));
        r = ln_1p_exp((vp - V(d, b)) / (2 * ut));
        i_f = 2 * n * beta * ut * ut * f * f;
        i_r = 2 * n * beta * ut * ut * r * r;
        q_f = 2 * ut * f;
        i_ds = (i_f - i_r) * (1 + lambda * abs(V(d, s))) / (1 + theta * q_f);
        I(d, s) <+ i_ds;

        // drain's share of the channel charge: -cp q_f on the drain, its opposite on the source
        I(d, s) <+ ddt(-cp * q_f);
        I(ich) <+ V(ich) / 1e3 - i_ds;
        I(ich) <+ ddt(cp * q_f);

        // gate charge (4.1): C = cmin + (cmax - cmin) (1 + tanh((v_gs - vc) / vw)) / 2
        v_gs = V(gi, s);
        if (cfix > 0)
            q_g = cfix * v_gs;
        else
            q_g = cmin * v_gs + (cmax - cmin) / 2 * (v_gs + vw * ln_cosh((v_gs - vc) / vw));
        I(gi, s) <+ ddt(q_g);

        // drain-gate capacitance (4.2)
        I(gi, d) <+ ddt(cgd * V(gi, d));

        // drain junction, held linear below -pb/2
        v_db = V(d, b);
        if (v_db > -pb / 2)
            q_j = cj * pb / (1 - mj) * (pow(1 + v_db / pb, 1 - mj) - 1);
        else
            q_j = cj * pb / (1 - mj) * (pow(0.5, 1 - mj) - 1) + cj * pow(0.5, -mj) * (v_db + pb / 2);
        I(d, b) <+ ddt(q_j);
    end
endmodule
