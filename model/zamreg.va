// zamreg: behavioural model of the regulator while it regulates (cal = 0, code held).
//
// Three stages after Leung and Mok's damping-factor-control LDO: the amplifier is a transconductor
// into N1 (the dominant node, with Cm1 from VOUT), the second stage a current source from the rail
// into PG set by V(N1), the damping stage a sink on PG whose gate G4 follows PG through Cm2 above
// 1/(2 pi R4 Cm2), and the pass device a PMOS from VIN to VOUT with its gate capacitances.
// Every parameter is fitted by tools/zamreg_model.py to block simulations of the transistors at the
// same corner (the amplifier and second stage on the extracted core); the defaults are tt values.
// Continuous time only: OpenVAF compiles cross, timer, transition, idtmod and absdelay wrongly.

`include "disciplines.vams"

module zamreg_model(vin, vss, vref, vout);
    inout vin, vss, vref, vout;
    electrical vin, vss, vref, vout;
    electrical n1, n1x, pg, g4, fb, cmv;

    // amplifier: i1 = itail tanh(gm1 (V(FB) - V(VREF) - vos) / itail) into N1, r1 || c1 at N1
    parameter real gm1   = 60e-6  from (0:inf);  // S, pair's transconductance at N1
    parameter real itail = 10e-6  from (0:inf);  // A, the most the pair can steer
    parameter real vos   = 0.0;                  // V, input-referred offset with the code held
    parameter real r1    = 5e6    from (0:inf);  // Ohm, output resistance at N1
    parameter real c1    = 0.2e-12 from [0:inf); // F, N1 to ground, Cm1 excluded
    parameter real n10   = 0.7;                  // V, N1 where the amplifier's current is zero
    parameter real n1min = 0.1;                  // V, lowest N1 at which the mirror still sinks
    parameter real n1max = 0.9;                  // V, highest N1 at which the pair still sources
    parameter real vsat  = 0.03  from (0:inf);   // V, how sharply the stages' outputs leave saturation

    // second stage: i2 = is2 ln^2(1 + exp((V(N1) - vt2) / vs2)) from VIN into PG (NMOS, 1:3 mirror)
    parameter real is2   = 1e-6   from (0:inf);  // A
    parameter real vt2   = 0.6;                  // V
    parameter real vs2   = 0.05   from (0:inf);  // V, 2 n kT/q of the stage's NMOS
    parameter real tau2  = 1e-9   from (0:inf);  // s, the stage's mirror pole (its diode node D3), as a lag on V(N1)
    parameter real isink = 30e-6  from [0:inf);  // A, fixed sink on PG (MN5) plus M4's DC current
    parameter real i4dc  = 15e-6  from [0:inf);  // A, M4's share of isink
    parameter real gpg   = 1e-6   from [0:inf);  // S, PG's DC conductance
    parameter real pg0   = 0.5;                  // V, PG at which gpg draws nothing
    parameter real gvin  = 0.0;                  // S, current into PG per volt of rail (the mirror's gds)
    parameter real vin0  = 1.65;                 // V, rail at which gvin draws nothing
    parameter real cpg   = 0.5e-12 from [0:inf); // F, PG to ground on the core's side
    parameter real vdsat = 0.15  from (0:inf);   // V, PG's headroom to either rail (MP4, MN5, M4)

    // damping stage: M4 sinks i4dc + gm4 (V(G4) - g40), Cm2 from PG to G4, R4 from G4 to its bias
    parameter real gm4   = 150e-6 from [0:inf);  // S
    parameter real cm2   = 2e-12  from (0:inf);  // F
    parameter real r4    = 100e3  from (0:inf);  // Ohm
    parameter real g40   = 0.5;                  // V, G4's DC level (only differences count)

    // pass device: EKV form, id = ispass (F(vsg) - F(vsg - np vsd)) (1 + lam vsd), F(x) = ln^2(1 + exp((x - vtp) / vsp));
    // lam vsd is held at zero for a reversed device, where it would otherwise turn the current over
    parameter real ispass = 1e-3  from (0:inf);  // A
    parameter real vtp   = 0.5;                  // V
    parameter real vsp   = 0.08   from (0:inf);  // V
    parameter real np    = 1.3    from (0:inf);  // slope factor that scales VSD in the reverse term
    parameter real lam   = 0.1    from [0:inf);  // 1/V, channel-length modulation
    parameter real cgs   = 15e-12 from [0:inf);  // F, PG to VIN
    parameter real cgd   = 3e-12  from [0:inf);  // F, PG to VOUT
    parameter real cdb   = 3e-12  from [0:inf);  // F, VOUT to VIN (the drain junction to the n-well)
    parameter real cout  = 0.1e-12 from [0:inf); // F, VOUT to ground (wires, divider)

    // Miller capacitor and divider
    parameter real cm1   = 2.4e-12 from (0:inf); // F, VOUT to N1
    parameter real rcm1  = 1e3    from (0:inf);  // Ohm, in series with Cm1: its cut switch at the VOUT plate
    parameter real rtop  = 80e3   from (0:inf);  // Ohm, VOUT to FB
    parameter real rbot  = 40e3   from (0:inf);  // Ohm, FB to ground
    parameter real cfb   = 0.6e-12 from [0:inf); // F, FB to ground: the amplifier's input and the
                                                 // divider's own capacitance to the substrate, lumped

    real i1, i2, i4, vsg, vsd, id, up, down;

    // ln(1 + exp(x)) without overflow
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 30.0)
                softplus = x;
            else if (x < -30.0)
                softplus = exp(x);
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    // 1 inside an output's swing, 0 beyond it: a smooth step of width w at x = 0
    analog function real inside;
        input x, w;
        real x, w;
        begin
            inside = 0.5 * (1.0 + tanh(x / w));
        end
    endfunction

    analog begin
        // amplifier; its output stops sourcing near n1max and sinking near n1min
        i1 = itail * tanh(gm1 * (V(fb, vss) - V(vref, vss) - vos) / itail);
        if (i1 > 0)
            i1 = i1 * inside(n1max - V(n1, vss), vsat);
        else
            i1 = i1 * inside(V(n1, vss) - n1min, vsat);
        I(vss, n1) <+ i1;
        I(n1, vss) <+ (V(n1, vss) - n10) / r1 + c1 * ddt(V(n1, vss));

        // second stage and PG's fixed sink
        // the mirror's output (MP4) leaves saturation within vdsat of the rail, the sinks within vdsat of ground
        up = inside(V(vin, pg) - vdsat, vdsat / 3);
        down = inside(V(pg, vss) - vdsat, vdsat / 3);
        // N1X lags N1 by the mirror's pole; it draws nothing from N1
        I(n1x, vss) <+ V(n1x, n1) + tau2 * ddt(V(n1x, vss));
        i2 = is2 * pow(softplus((V(n1x, vss) - vt2) / vs2), 2);
        I(vin, pg) <+ up * (i2 + gvin * (V(vin, vss) - vin0));
        I(pg, vss) <+ down * (isink - i4dc) + gpg * (V(pg, vss) - pg0) + cpg * ddt(V(pg, vss));

        // damping stage; M4's current cannot go below zero
        i4 = 1e-9 * softplus((i4dc + gm4 * (V(g4, vss) - g40)) / 1e-9);
        I(pg, vss) <+ down * i4;
        I(pg, g4) <+ cm2 * ddt(V(pg, g4));
        I(g4, vss) <+ (V(g4, vss) - g40) / r4;

        // pass device and its capacitances
        vsg = V(vin, pg);
        vsd = V(vin, vout);
        id = ispass * (pow(softplus((vsg - vtp) / vsp), 2) - pow(softplus((vsg - vtp - np * vsd) / vsp), 2))
             * (1.0 + lam * 0.05 * softplus(vsd / 0.05));
        I(vin, vout) <+ id;
        I(pg, vin) <+ cgs * ddt(V(pg, vin));
        I(pg, vout) <+ cgd * ddt(V(pg, vout));
        I(vout, vin) <+ cdb * ddt(V(vout, vin));
        I(vout, vss) <+ cout * ddt(V(vout, vss));

        // Miller capacitor through its switch, and divider
        I(vout, cmv) <+ V(vout, cmv) / rcm1;
        I(cmv, n1) <+ cm1 * ddt(V(cmv, n1));
        I(vout, fb) <+ V(vout, fb) / rtop;
        I(fb, vss) <+ V(fb, vss) / rbot + cfb * ddt(V(fb, vss));
    end
endmodule
