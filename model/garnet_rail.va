// -----------------------------------------------------------------------------
// garnet_rail.va    behavioural model of the garnet-rail OTA
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module garnet_rail(VDD, VSS, INP, INN, OUTP, OUTN, VOCM);
    inout VDD, VSS, INP, INN, OUTP, OUTN, VOCM;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, VOCM;
    electrical XP, XN, ZP, ZN;

    // input stage, gm and cubic at three input common modes
    parameter real vicm_low   = 0.9;
    parameter real vicm_mid   = 1.65;
    parameter real vicm_high  = 2.4;
    parameter real gm_low     = 2.0e-3   from (0:inf);
    parameter real gm_mid     = 2.0e-3   from (0:inf);
    parameter real gm_high    = 2.0e-3   from (0:inf);
    parameter real a3_low     = 0;
    parameter real a3_mid     = 0;
    parameter real a3_high    = 0;
    parameter real islew      = 100e-6   from (0:inf);
    parameter real vos        = 0;

    // high-impedance node and Miller branch, each side
    parameter real r1         = 1e6      from (0:inf);
    parameter real c1         = 0.1e-12  from [0:inf);
    parameter real cc         = 3.0e-12  from (0:inf);
    parameter real rz         = 1        from (0:inf);

    // output stage, each side
    parameter real gm2        = 5e-3     from (0:inf);
    parameter real a3_out     = 0;
    parameter real i2max      = 2e-3     from (0:inf);
    parameter real ro         = 100e3    from (0:inf);
    parameter real co         = 0        from [0:inf);

    // clipping and output common mode
    parameter real clip_high  = 0.2      from [0:inf);
    parameter real clip_low   = 0.2      from [0:inf);
    parameter real clip_width = 0.02     from (0:inf);
    parameter real gclip      = 0.1      from (0:inf);
    parameter real gcm        = 0.1      from (0:inf);

    real vid, vicm, vicm_held, gm1, a3_in, i1;
    real vx, i2;
    real vhigh, vlow, vcm_out, icm;

    // x + k x^3 for small x, kept monotonic for large x whatever the sign of k
    analog function real odd_cubic;
        input x, k;
        real x, k;
        begin
            if (k >= 0)
                odd_cubic = x * (1 + k * x * x);
            else
                odd_cubic = x / sqrt(1 - 2 * k * x * x);
        end
    endfunction

    // ln(1 + exp(x)) without overflow
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // smooth limit to +-1 that leaves no cubic term
    analog function real soft_limit;
        input u;
        real u;
        begin
            soft_limit = u / sqrt(sqrt(1 + u * u * u * u));
        end
    endfunction

    // quadratic through the three table points
    analog function real table3;
        input v, v0, v1, v2, y0, y1, y2;
        real v, v0, v1, v2, y0, y1, y2;
        begin
            table3 = y0 * (v - v1) * (v - v2) / ((v0 - v1) * (v0 - v2))
                   + y1 * (v - v0) * (v - v2) / ((v1 - v0) * (v1 - v2))
                   + y2 * (v - v0) * (v - v1) / ((v2 - v0) * (v2 - v1));
        end
    endfunction

    analog begin
        // ---------------------------------------------------------------------
        // Input stage
        // ---------------------------------------------------------------------
        // The table is read inside 0.4 V beyond its ends, so the quadratic
        // never runs away at the rails.
        vid       = V(INP, INN) - vos;
        vicm      = (V(INP, VSS) + V(INN, VSS)) / 2;
        vicm_held = vicm_low - 0.4 + 0.05 * (softplus((vicm - vicm_low + 0.4) / 0.05)
                                           - softplus((vicm - vicm_high - 0.4) / 0.05));
        gm1       = table3(vicm_held, vicm_low, vicm_mid, vicm_high, gm_low, gm_mid, gm_high);

        // smooth floor at gm_mid / 100
        gm1       = 0.5 * (gm1 + sqrt(gm1 * gm1 + 1e-4 * gm_mid * gm_mid));
        a3_in     = table3(vicm_held, vicm_low, vicm_mid, vicm_high, a3_low, a3_mid, a3_high);

        // The limiter u / (1 + u^4)^(1/4) has no cubic term of its own, so
        // a3_in stays the cubic of the whole stage.
        i1 = islew * soft_limit(gm1 * odd_cubic(vid, a3_in) / islew);

        I(XP, VSS) <+  i1 / 2;
        I(XN, VSS) <+ -i1 / 2;

        // ---------------------------------------------------------------------
        // High-impedance node and Miller branch
        // ---------------------------------------------------------------------
        I(XP, VSS) <+ V(XP, VSS) / r1 + c1 * ddt(V(XP, VSS));
        I(XN, VSS) <+ V(XN, VSS) / r1 + c1 * ddt(V(XN, VSS));
        I(ZP, XP)  <+ cc * ddt(V(ZP, XP));
        I(ZN, XN)  <+ cc * ddt(V(ZN, XN));
        I(OUTP, ZP) <+ V(OUTP, ZP) / rz;
        I(OUTN, ZN) <+ V(OUTN, ZN) / rz;

        // ---------------------------------------------------------------------
        // Output stage
        // ---------------------------------------------------------------------
        vx = V(XP, XN);
        i2 = i2max * soft_limit(gm2 * odd_cubic(vx, a3_out) / i2max);

        I(OUTP, VSS) <+  i2 / 2 + V(OUTP, VOCM) / ro + co * ddt(V(OUTP, VSS));
        I(OUTN, VSS) <+ -i2 / 2 + V(OUTN, VOCM) / ro + co * ddt(V(OUTN, VSS));

        // ---------------------------------------------------------------------
        // Clipping and output common mode
        // ---------------------------------------------------------------------
        vhigh = V(VDD, VSS) - clip_high;
        vlow  = clip_low;
        I(OUTP, VSS) <+ gclip * clip_width * (softplus((V(OUTP, VSS) - vhigh) / clip_width)
                                            - softplus((vlow - V(OUTP, VSS)) / clip_width));
        I(OUTN, VSS) <+ gclip * clip_width * (softplus((V(OUTN, VSS) - vhigh) / clip_width)
                                            - softplus((vlow - V(OUTN, VSS)) / clip_width));

        vcm_out = (V(OUTP, VSS) + V(OUTN, VSS)) / 2;
        icm     = gcm * (vcm_out - V(VOCM, VSS));
        I(OUTP, VSS) <+ icm;
        I(OUTN, VSS) <+ icm;
    end
endmodule
