// zamreg: behavioural model of the regulator while it regulates (cal = 0, code held).
//
// Three stages after Leung and Mok's damping-factor-control LDO: the amplifier is a transconductor
// into N1 (the dominant node, with Cm1 from VOUT); the second stage is class AB into PG, a push from
// VIN (MN3 mirrored 1:2 by MP4) and a pull to VSS that grows as N1 falls (a fixed current less 1.5
// copies of MN3, mirrored onto PG by MN5); the damping stage is on VIN: M4, a PMOS from VIN into PG,
// whose gate G4 follows PG through Cm2 above f4 = gk / (2 pi (Cm2 + cg4)), gk being the conductance of
// the diode that holds G4 to VIN (a 1/nk copy of M4 on a fixed sink) and cg4 G4's own capacitance to
// VIN; a replica sink takes M4's DC current from PG. Two limits, off at rest, bound M4 in large signal:
// the push limit feeds G4 in proportion to M4's current above i4hi, the return limit pulls G4 in
// proportion to its shortfall below i4lo, each once its own sense node (S, U) has charged to its
// mirror's threshold. The pull follows fast changes of the rail (its mirror's gate lags VIN). The pass
// device is a PMOS from VIN to VOUT with its gate capacitances, Cp (PG to VOUT) in its cgd.
// Every parameter is fitted by tools/zamreg_model.py to block simulations of the transistors at the
// same corner (the amplifier, second stage and damping stage on the extracted core; M4 and the limits
// on the same core with G4 held by a source, swept and stepped), but for the two headroom widths vsat
// and vdsat; the defaults are tt values. The push limit's gain is fitted where its current is below a
// quarter of its largest: its mirrors compress beyond, and the model's limit feeds G4 4 % more than the
// transistors' at 3 times M4's quiescent current, 15 % more at 4 times (tt). The return limit comes on
// more sharply in the transistors than U's one node gives it (its delay's fit is the looser of the
// two). cpv is not fitted cleanly: the rail's fitted capacitance to PG (0.30 pF at tt) is below Cm2 and
// cg4 in series (0.40 pF), so cpv is held at zero and above f4 the model ties PG to VIN 0.1 pF more.
// Continuous time only: OpenVAF compiles cross, timer, transition, idtmod and absdelay wrongly.

`include "disciplines.vams"

module zamreg_model(vin, vss, vref, vout);
    inout vin, vss, vref, vout;
    electrical vin, vss, vref, vout;
    electrical n1, n1x, pg, g4, s, p, u, ra, rb, fb, fbx, cmv;

    // amplifier: i1 = itail tanh(gm1 (V(FBX) - V(VREF) - vos) / itail) into N1, r1 || c1 at N1,
    // FBX lagging FB by the amplifier's own poles (its mirror), tau1
    parameter real gm1   = 60e-6  from (0:inf);  // S, pair's transconductance at N1
    parameter real tau1  = 3e-9   from (0:inf);  // s
    parameter real itail = 10e-6  from (0:inf);  // A, the most the pair can steer
    parameter real vos   = 0.0;                  // V, input-referred offset with the code held
    parameter real r1    = 5e6    from (0:inf);  // Ohm, output resistance at N1
    parameter real c1    = 0.2e-12 from [0:inf); // F, N1 to ground, Cm1 excluded
    parameter real n10   = 0.7;                  // V, N1 where the amplifier's current is zero
    parameter real n1min = 0.1;                  // V, lowest N1 at which the mirror still sinks
    parameter real n1max = 0.9;                  // V, highest N1 at which the pair still sources
    parameter real vsat  = 0.03  from (0:inf);   // V, how sharply the stages' outputs leave saturation

    // second stage, push: MN3's current (in units of the push) i3 = is2 F^2 / (1 + th2 vs2 F),
    // F = ln(1 + exp((V(N1X) - vt2) / vs2)); MP4 pushes i3 / (1 + (i3 / ip2)^4)^(1/4) from VIN
    parameter real is2   = 2e-6   from (0:inf);  // A
    parameter real vt2   = 0.57;                 // V
    parameter real vs2   = 0.055  from (0:inf);  // V, 2 n kT/q of MN3
    parameter real th2   = 0.0    from [0:inf);  // 1/V, MN3's mobility reduction
    parameter real ip2   = 250e-6 from (0:inf);  // A, the push once MN3 leaves saturation (D3 falls)
    parameter real tau2  = 1e-9   from (0:inf);  // s, the stage's mirror poles (D3, X), as a lag on V(N1)
    // second stage, pull: ipl (1 - i3 / i3off) while positive, smoothed over wpl (in units of ipl)
    parameter real ipl   = 32e-6  from (0:inf);  // A, MN5's pull with MN3 off (MP7's 10 uA, mirrored)
    parameter real i3off = 14e-6  from (0:inf);  // A, push at which MN3B takes all of MP7's current
    parameter real wpl   = 0.01   from (0:inf);  // the pull's cut-off, relative
    // PG's other terms
    parameter real isink = 7e-6;                 // A, fixed sink on PG: what balances PG with the replica
    parameter real vkn   = 0.25   from (0:inf);  // V, the pull's (MN5) triode: (1 - exp(-V(PG) / vkn))
    parameter real lamn  = 0.0;                  // 1/V, ... times (1 + lamn V(PG)), 1 at pg0
    parameter real gpg   = 1e-6   from [0:inf);  // S, PG's DC conductance besides the sinks' headroom
    parameter real pg0   = 1.0;                  // V, PG at which gpg draws nothing
    parameter real gvin  = 0.0;                  // S, current into PG per volt of rail (the mirrors' gds)
    parameter real vin0  = 1.65;                 // V, rail at which gvin draws nothing
    parameter real cpg   = 0.5e-12 from [0:inf); // F, PG to ground on the core's side
    parameter real cpv   = 0.3e-12 from [0:inf); // F, PG to VIN on the core's side
    // the pull's following of the rail: MP7's gate (IB_SS) lags VIN by taua, so MP7's current changes
    // with the rail's changes, by grail (as seen at PG) through the pull mirror's lag taub
    parameter real grail = 0.4e-3;               // S (positive: the pull grows as the rail rises)
    parameter real taua  = 60e-9  from (0:inf);  // s
    parameter real taub  = 50e-9  from (0:inf);  // s
    parameter real vdsat = 0.15  from (0:inf);   // V, PG's headroom to either rail (MP4, M4, the replica)

    // damping stage: M4 pushes i4 = is4 F((V(VIN, G4) - vt4) / vs4)^2 from VIN into PG, Cm2 from PG to
    // G4, cg4 from G4 to VIN; G4's diode carries i4 / nk from VIN, its sink i4dc / nk, so at rest
    // i4 = i4dc and gk = gm4 / nk; the replica sink takes i4dc from PG
    parameter real is4   = 10.5e-6 from (0:inf); // A
    parameter real vt4   = 0.613;                // V (G4's rest only sets where i4 = i4dc)
    parameter real vs4   = 0.076  from (0:inf);  // V
    parameter real i4dc  = 36.5e-6 from (0:inf); // A, M4's DC current and its replica's
    parameter real nk    = 770    from (0:inf);  // M4 over its gate diode
    parameter real cm2   = 4e-12  from (0:inf);  // F
    parameter real cg4   = 0.45e-12 from [0:inf); // F, G4 to VIN: M4's gate, the diode's and the limits'
    // push limit: MLS (1/16 of M4) against MLR, the excess mirrored 2 x 2 times (MLD-MLM, MLP-MLC) into
    // G4 from VIN; at rest g4hi w4hi ln(1 + exp((i4 - i4hi) / w4hi)). It acts once S, MLS's node, has
    // risen from VSS to MLD's threshold: V(S) runs from 0 (MLR holds it) to 1 (MLD conducts), charged by
    // M4's current above i4hi and discharged by MLR as M4 falls below; MLD's share grows as
    // exp((V(S) - 1) / uhi), and P, the second mirror's gate, follows it with a lag tauhi
    parameter real i4hi  = 44.5e-6 from (0:inf); // A, M4's current at which MLS outgrows MLR (16 MLR's)
    parameter real g4hi  = 0.23   from [0:inf);  // into G4 per unit of M4's current above i4hi (4 x 1/16)
    parameter real w4hi  = 0.57e-6 from (0:inf); // A, the push limit's onset
    parameter real qhi   = 0.22e-12 from (0:inf); // C, S's charge to MLD's threshold, as M4's excess brings it
    parameter real uhi   = 0.072  from (0:inf);  // S's clamps and MLD's onset, in units of S's swing
    parameter real tauhi = 3.8e-9 from (0:inf);  // s, P's lag
    // S's and U's own conductance, MLS's and MLR's (MUM's and MUR's) output conductance at its least: with
    // none, S mid-swing between its clamps is a node of no conductance, and ngspice found no operating point
    parameter real gnode = 1e-9   from [0:inf);  // A per unit of swing
    // return limit: MUS (1/64 of M4) against MUR, the shortfall mirrored 8 times (MUE-MUG) out of G4 to
    // VSS; at rest g4lo w4lo ln(1 + exp((i4lo - i4) / w4lo)). It acts once U has risen from VSS to MUE's
    // threshold, as S does, charged by M4's shortfall below i4lo and discharged by MUM as M4 comes back
    parameter real i4lo  = 21.9e-6 from (0:inf); // A, M4's current at which MUS falls below MUR (64 MUR's)
    parameter real g4lo  = 0.146  from [0:inf);  // out of G4 per unit of M4's current below i4lo (8 x 1/64)
    parameter real w4lo  = 1.6e-6 from (0:inf);  // A, the return limit's onset
    parameter real qlo   = 0.6e-12 from (0:inf); // C, U's charge to MUE's threshold, as M4's shortfall brings it
    parameter real ulo   = 0.125  from (0:inf);  // U's clamps and MUE's onset, in units of U's swing

    // pass device: EKV form, id = ispass (F(vsg) - F(vsg - np vsd)) (1 + lam vsd), F(x) = ln^2(1 + exp((x - vtp) / vsp));
    // lam vsd is held at zero for a reversed device, where it would otherwise turn the current over
    parameter real ispass = 1e-3  from (0:inf);  // A
    parameter real vtp   = 0.5;                  // V
    parameter real vsp   = 0.08   from (0:inf);  // V
    parameter real np    = 1.3    from (0:inf);  // slope factor that scales VSD in the reverse term
    parameter real lam   = 0.1    from [0:inf);  // 1/V, channel-length modulation
    parameter real cgs   = 15e-12 from [0:inf);  // F, PG to VIN
    parameter real cgd   = 4e-12  from [0:inf);  // F, PG to VOUT as PG sees it (VOUT driven), Cp included
    parameter real cdb   = 3e-12  from [0:inf);  // F, VOUT to VIN (the drain junction to the n-well)
    parameter real cout  = 0.1e-12 from [0:inf); // F, VOUT to ground (wires, divider)

    // Miller capacitor and divider
    parameter real cm1   = 3.5e-12 from (0:inf); // F, VOUT to N1
    parameter real rcm1  = 1e3    from (0:inf);  // Ohm, in series with Cm1: its cut switch at the VOUT plate
    parameter real rtop  = 80e3   from (0:inf);  // Ohm, VOUT to FB
    parameter real rbot  = 40e3   from (0:inf);  // Ohm, FB to ground
    parameter real cfb   = 0.6e-12 from [0:inf); // F, FB to ground: the amplifier's input and the
                                                 // divider's own capacitance to the substrate, lumped

    real i1, f3, i3, push, pull, up, down, triode, f4, i4, over, under, vsg, vsd, id;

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

    // a weak-inversion device's current against its drain-source voltage: 1 - exp(-v / u),
    // continued on its tangent beyond v = -20 u (a reversed device, which the circuit never holds)
    analog function real saturating;
        input v, u;
        real v, u;
        begin
            if (v > -20.0 * u)
                saturating = 1.0 - exp(-v / u);
            else
                saturating = 1.0 - exp(20.0) * (1.0 - (v + 20.0 * u) / u);
        end
    endfunction

    // a limit's mirror conducting as its sense node nears the top of its swing: exp((v - 1) / u),
    // continued on its tangent above 1 (where the node's own charging stops it)
    analog function real conducting;
        input v, u;
        real v, u;
        begin
            if (v < 1.0)
                conducting = exp((v - 1.0) / u);
            else
                conducting = 1.0 + (v - 1.0) / u;
        end
    endfunction

    analog begin
        // amplifier; FBX lags FB and draws nothing from it; the output stops sourcing near n1max
        // and sinking near n1min
        I(fbx, vss) <+ V(fbx, fb) + tau1 * ddt(V(fbx, vss));
        i1 = itail * tanh(gm1 * (V(fbx, vss) - V(vref, vss) - vos) / itail);
        if (i1 > 0)
            i1 = i1 * inside(n1max - V(n1, vss), vsat);
        else
            i1 = i1 * inside(V(n1, vss) - n1min, vsat);
        I(vss, n1) <+ i1;
        I(n1, vss) <+ (V(n1, vss) - n10) / r1 + c1 * ddt(V(n1, vss));

        // PG's headroom: MP4, M4 and the replica leave saturation within vdsat of their rails;
        // MN5 pulls with (1 - exp(-V(PG) / vkn)) (1 + lamn V(PG)), taken as 1 at pg0
        up = inside(V(vin, pg) - vdsat, vdsat / 3);
        down = inside(V(pg, vss) - vdsat, vdsat / 3);
        triode = saturating(V(pg, vss), vkn) * (1.0 + lamn * V(pg, vss)) / (saturating(pg0, vkn) * (1.0 + lamn * pg0));

        // second stage: N1X lags N1 by the mirrors' pole and draws nothing from N1
        I(n1x, vss) <+ V(n1x, n1) + tau2 * ddt(V(n1x, vss));
        f3 = softplus((V(n1x, vss) - vt2) / vs2);
        i3 = is2 * f3 * f3 / (1.0 + th2 * vs2 * f3);
        push = i3 / pow(1.0 + pow(i3 / ip2, 4), 0.25);
        // RA lags the rail by taua; RB is the rail's change through the pull mirror's lag taub
        I(ra, vss) <+ V(ra, vin) + taua * ddt(V(ra, vss));
        I(rb, vss) <+ V(rb, vss) - V(vin, ra) + taub * ddt(V(rb, vss));
        pull = ipl * wpl * softplus((1.0 + grail * V(rb, vss) / ipl - i3 / i3off) / wpl);
        I(vin, pg) <+ up * (push + gvin * (V(vin, vss) - vin0));
        I(pg, vss) <+ triode * pull + down * isink + gpg * (V(pg, vss) - pg0) + cpg * ddt(V(pg, vss));
        I(pg, vin) <+ cpv * ddt(V(pg, vin));

        // damping stage on VIN; M4's push cannot go below zero and grows as G4 is pulled down
        f4 = softplus((V(vin, g4) - vt4) / vs4);
        i4 = is4 * f4 * f4;
        I(vin, pg) <+ up * i4;
        I(pg, vss) <+ down * i4dc;
        I(pg, g4) <+ cm2 * ddt(V(pg, g4));
        I(g4, vin) <+ cg4 * ddt(V(g4, vin));
        I(vin, g4) <+ i4 / nk;
        I(g4, vss) <+ i4dc / nk;
        // the limits, both off at rest. Push: S charged by M4's current above i4hi (over, smoothed at zero)
        // until MLD conducts, pulled back by MLR once M4 is below it; P lags MLD; the mirrors feed G4
        over = w4hi * softplus((i4 - i4hi) / w4hi);
        I(s, vss) <+ qhi * ddt(V(s, vss)) - over * (1.0 - conducting(V(s, vss), uhi))
                     + (over - (i4 - i4hi)) * saturating(V(s, vss), uhi);
        I(s, vss) <+ gnode * V(s, vss);
        I(p, vss) <+ V(p, vss) - conducting(V(s, vss), uhi) + tauhi * ddt(V(p, vss));
        I(vin, g4) <+ g4hi * over * V(p, vss);
        // return: U charged by M4's current below i4lo (under) until MUE conducts, pulled back by MUM once
        // M4 is above it; MUG pulls G4 down
        under = w4lo * softplus((i4lo - i4) / w4lo);
        I(u, vss) <+ qlo * ddt(V(u, vss)) - under * (1.0 - conducting(V(u, vss), ulo))
                     + (under - (i4lo - i4)) * saturating(V(u, vss), ulo);
        I(u, vss) <+ gnode * V(u, vss);
        I(g4, vss) <+ g4lo * under * conducting(V(u, vss), ulo);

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
