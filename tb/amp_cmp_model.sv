// Behavioural model of the amplifier's load nodes and the comparator, for the calibration logic's bench.
//
// v = N1 - N1D referred to the amplifier's input, in mV, during calibration (both pair inputs on VREF):
//
//     target = vos_mv + STEP_MV * (trim - 16) - (cal ? STEP_MV / 2 : 0)
//
// Signs, from the circuit:
// - trimdac.spice steers bit k's current into TRIMP when trim[k] = 1 and into TRIMN when 0, and
//   zamreg.spice ties TRIMP to N1 and TRIMN to N1D. Current into N1 raises N1; current into N1D raises the
//   mirror's gate, so its copy pulls N1 down. N1 - N1D therefore rises with the code, one 1 mV step an LSB
//   (two 30 nA units against the pair's 61 uS). Code 16 is taken as no correction.
// - The half step (XMSHN) goes to N1D while cal = 1: it lowers v by half a step during the search only.
// - vos_mv is referred to FB (INA, the diode side), so a positive vos_mv raises N1. A source of +x mV in
//   series with INB (the reference side, where the benches plant theirs) is vos_mv = -x here.
// - cmp.spice takes INP = N1 and INN = N1D: with N1 above N1D, M1 starves, X2 wins, QB falls and OUT_L is
//   high (benches/cmp_decide.spice strobes +5 mV into a rising OUT_L). So cmp = 1 means the trial code is
//   too high and the logic clears the bit; cmp = 0 keeps it. The search then ends on the highest code
//   whose v is at or below zero, which this model's ideal_code gives.
//
// Settling: eq shorts N1 to N1D (v = 0). At eq's fall the switches' charge lands as KICK_MV, and v then
// moves to the target with TAU_NS. Two settle clocks (500 ns) leave 0.04 mV of the kick; one clock
// (250 ns) leaves 0.88 mV, enough to turn a trial half a step from its threshold the wrong way.
//
// Comparator: on cmp_clk's rise it decides v + CMP_OS_MV + noise (seeded normal, NOISE_MV sigma) and
// shows the decision on cmp T_DECIDE_NS later; cmp holds it until the next strobe (the NAND latch). Its
// power-up state is unknown (x), so a read before the first decision shows as x on trim. A strobe with
// an unknown cal, eq or trim decides x.

`timescale 1ns / 1ps

module amp_cmp_model #(
    parameter real    STEP_MV     = 1.0,    // trim DAC step
    parameter real    CMP_OS_MV   = 0.2,    // comparator offset, referred to the amplifier's input
    parameter real    NOISE_MV    = 0.1,    // comparator noise, sigma, referred to the amplifier's input
    parameter real    TAU_NS      = 80.0,   // settling of N1 - N1D after eq falls
    parameter real    KICK_MV     = 20.0,   // eq's charge on release, referred to the input
    parameter real    T_DECIDE_NS = 60.0,   // strobe to decision; the comparator's row allows 100 ns
    parameter integer SEED        = 20240611
) (
    input  logic       cal,
    input  logic       eq,
    input  logic [4:0] trim,
    input  logic       cmp_clk,
    output logic       cmp
);

    real    vos_mv = 0.0;       // planted offset of the amplifier, set by the bench through set_offset
    real    v_last = 0.0;       // v at t_last
    real    t_last = 0.0;
    real    target = 0.0;       // where v goes while eq is low
    logic   shorted = 1'b1;     // eq as last seen
    integer seed = SEED;
    integer strobes = 0;        // cmp_clk rises since time 0
    logic   decision = 1'bx;    // the last strobe's decision
    real    decided_mv = 0.0;   // and the value it decided

    initial cmp = 1'bx;

    function automatic logic known(input logic c, input logic e, input logic [4:0] t);
        known = ^{c, e, t} !== 1'bx;
    endfunction

    function automatic real drive(input logic [4:0] t, input logic c);
        drive = vos_mv + STEP_MV * ($itor(t) - 16.0) - (c ? STEP_MV / 2.0 : 0.0);
    endfunction

    // v now, from the last change
    function automatic real v_now();
        if (shorted !== 1'b0)
            v_now = 0.0;
        else
            v_now = target + (v_last - target) * $exp(-($realtime - t_last) / TAU_NS);
    endfunction

    // Brings v up to now under the old drive, then applies the new one.
    task automatic update();
        real v;
        v = v_now();
        if (shorted === 1'b1 && eq === 1'b0)
            v = KICK_MV;
        v_last  = v;
        t_last  = $realtime;
        shorted = eq;
        target  = known(cal, eq, trim) ? drive(trim, cal) : 0.0;
    endtask

    always @(cal or eq or trim) update();

    task automatic set_offset(input real mv);
        vos_mv = mv;
        update();
    endtask

    always @(posedge cmp_clk) begin
        real noise;
        strobes = strobes + 1;
        noise = NOISE_MV * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
        decided_mv = v_now() + CMP_OS_MV + noise;
        if (cmp_clk !== 1'b1 || !known(cal, eq, trim))
            decision = 1'bx;
        else
            decision = decided_mv > 0.0;
        cmp <= #(T_DECIDE_NS) decision;
    end

    // Code that a search with no noise and full settling ends on: the highest with v at or below zero,
    // 0 when none is.
    function automatic integer ideal_code(input real mv);
        integer c;
        ideal_code = 0;
        for (c = 0; c < 32; c = c + 1)
            if (mv + CMP_OS_MV + STEP_MV * ($itor(c) - 16.0) - STEP_MV / 2.0 <= 0.0)
                ideal_code = c;
    endfunction

    // Least distance of any trial's v from the comparator's threshold, in mV
    function automatic real threshold_distance(input real mv);
        integer c;
        real    d;
        threshold_distance = 1.0e9;
        for (c = 0; c < 32; c = c + 1) begin
            d = mv + CMP_OS_MV + STEP_MV * ($itor(c) - 16.0) - STEP_MV / 2.0;
            if (d < 0.0) d = -d;
            if (d < threshold_distance) threshold_distance = d;
        end
    endfunction

endmodule
