// ----------------------------------------------------------------------------
// ductrim.va: DC and temperature model of the trimmed reference
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module ductrim(vdd, vss, vref, en, trim0, trim1, trim2, trim3, trim4);
    inout  vdd, vss, vref;
    input  en, trim0, trim1, trim2, trim3, trim4;
    electrical vdd, vss, vref, en, trim0, trim1, trim2, trim3, trim4;

    // ------------------------------------------------------------------------
    // design: unit counts of bgr_core
    // ------------------------------------------------------------------------
    parameter real ratio    = 8;       // Q2 units over Q1 units, 32 : 4
    parameter real q1_units = 4;
    parameter real r1_units = 47;      // R1a and R1b, small strips each
    parameter real r2_units = 26;
    parameter real ra_large = 3;       // Ra, large strips plus small strips
    parameter real ra_small = 10;
    parameter real rb_large = 23;
    parameter real rt0      = 1;       // RT segments, small strips
    parameter real rt1      = 2;
    parameter real rt2      = 4;
    parameter real rt3      = 8;
    parameter real rt4      = 16;

    // ------------------------------------------------------------------------
    // fitted from block runs at one corner
    // ------------------------------------------------------------------------
    parameter real rs0      = 846;     // small rppd strip at 27 C, Ohm
    parameter real rs_tc1   = 0;       // 1/K
    parameter real rs_tc2   = 0;       // 1/K^2
    parameter real rl0      = 13.9e3;  // large rppd strip at 27 C, Ohm
    parameter real rl_tc1   = 0;
    parameter real rl_tc2   = 0;
    parameter real ron0     = 8;       // closed gate of segment i at 27 C, Ohm
    parameter real ron1     = 8;
    parameter real ron2     = 8;
    parameter real ron3     = 8;
    parameter real ron4     = 8;
    parameter real ron_tc1  = 0;
    parameter real ron_tc2  = 0;
    parameter real iref     = 0.6e-6;  // unit current of the VBE fit, A
    parameter real vbe0     = 0.75;    // unit VBE at iref and 27 C, V
    parameter real vg0      = 1.17;    // extrapolated bandgap of the fit, V
    parameter real eta      = 4;       // curvature of VBE(T), SiGe base
    parameter real nf       = 1;       // emission coefficient of dVBE at 27 C
    parameter real nf_tc1   = 0;       // 1/K
    parameter real gain     = 14;      // dVREF / d(amplifier input offset)
    parameter real vos0     = 0;       // amplifier offset at 27 C, V
    parameter real vos_tc1  = 0;       // V/K
    parameter real vos_tc2  = 0;       // V/K^2
    parameter real line     = 0;       // input offset per volt of supply
    parameter real vdd0     = 3.3;     // supply of the fit, V

    // ------------------------------------------------------------------------
    // inputs of one sample
    // ------------------------------------------------------------------------
    parameter real vos      = 0;       // amplifier input offset, V
    parameter real dvbe_err = 0;       // dVBE error at 27 C, V, proportional to T
    parameter real dr1a     = 0;       // relative errors of the resistors
    parameter real dr1b     = 0;
    parameter real dr2      = 0;
    parameter real dra      = 0;
    parameter real drb      = 0;
    parameter real drt0     = 0;
    parameter real drt1     = 0;
    parameter real drt2     = 0;
    parameter real drt3     = 0;
    parameter real drt4     = 0;

    real t0, t, dt, vt, n, rs, rl, ron_scale;
    real r1a, r1b, r2, ra, rb, rt;
    real dvbe, i1, i2, e, vbe1, sense, offset;

    // Segment value with its bypass gate: the gate is closed while the bit is 0.
    analog function real segment;
        input strips, error, ron, bit, rs;
        real strips, error, ron, bit, rs, r;
        begin
            r = strips * rs * (1 + error);
            if (bit > 0.5)
                segment = r;
            else
                segment = r * ron / (r + ron);
        end
    endfunction

    analog begin
        t0 = 300.15;
        t  = $temperature;
        dt = t - t0;
        vt = `P_K * t / `P_Q;
        n  = nf * (1 + nf_tc1 * dt);

        // resistors
        rs  = rs0 * (1 + rs_tc1 * dt + rs_tc2 * dt * dt);
        rl  = rl0 * (1 + rl_tc1 * dt + rl_tc2 * dt * dt);
        r1a = r1_units * rs * (1 + dr1a);
        r1b = r1_units * rs * (1 + dr1b);
        r2  = r2_units * rs * (1 + dr2);
        ra  = (ra_large * rl + ra_small * rs) * (1 + dra);
        rb  = rb_large * rl * (1 + drb);

        // trim resistor at the common emitter
        ron_scale = 1 + ron_tc1 * dt + ron_tc2 * dt * dt;
        rt = segment(rt0, drt0, ron0 * ron_scale, V(trim0, vss) / V(vdd, vss), rs)
           + segment(rt1, drt1, ron1 * ron_scale, V(trim1, vss) / V(vdd, vss), rs)
           + segment(rt2, drt2, ron2 * ron_scale, V(trim2, vss) / V(vdd, vss), rs)
           + segment(rt3, drt3, ron3 * ron_scale, V(trim3, vss) / V(vdd, vss), rs)
           + segment(rt4, drt4, ron4 * ron_scale, V(trim4, vss) / V(vdd, vss), rs);

        // core: branch currents from dVBE across R2, R1a and R1b share sense
        dvbe = n * vt * ln(ratio * r1b / r1a) + dvbe_err * t / t0;
        i2   = dvbe / r2;
        i1   = i2 * r1b / r1a;
        e    = (i1 + i2) * rt;
        vbe1 = vg0 - (vg0 - vbe0) * t / t0 - eta * vt * ln(t / t0)
             + n * vt * ln(i1 / (q1_units * iref));
        sense = e + vbe1 + i1 * r1a;

        // amplifier offset at its measured gain
        offset = vos + vos0 + vos_tc1 * dt + vos_tc2 * dt * dt + line * (V(vdd, vss) - vdd0);

        // divider with the core current drawn from sense
        // The pull-down NMOS that holds vref while en is low is taken as a short.
        if (V(en, vss) > 0.5 * V(vdd, vss))
            V(vref, vss) <+ sense * (1 + ra / rb) + (i1 + i2) * ra + gain * offset;
        else
            V(vref, vss) <+ 0;
    end
endmodule
