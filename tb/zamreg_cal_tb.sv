// Self-checking bench of the calibration logic (rtl/zamreg_cal.sv) around tb/amp_cmp_model.sv.
//
// Checks, each failure counted once and printed on a line of its own starting "FAIL:":
// (a) the code found, against the model's ideal code, for offsets across the trim range and beyond it
//     in both signs (beyond it, the rail: 0 or 31). Where a trial lies within NEAR_MV of the comparator's
//     threshold, its noise (0.1 mV sigma) and the settling left (0.04 mV) can turn that decision, and
//     the code may then be one step off: those cases are allowed 1 LSB, all others must be exact.
// (b) the sequence, clock by clock: idle outputs until aok has been high for 4 clocks after the two-flop
//     synchronisers; per bit a trial of one clock with eq high, two settle clocks with eq low, one
//     registered cmp_clk pulse of one clock, the decision read at the end of the strobe clock (trim still
//     in the strobe clock, the bit set from that strobe's decision after it); five strobes a search;
//     ready rising with cal falling after bit 0; cmp_clk and eq low, and the code held, after it; every
//     output changing only at a clock edge while en is high.
// (c) a fall of aok before ready and after ready: mid-scale again 3 clocks later (2 synchroniser clocks
//     and 1), then a full search that finds the code again.
// (d) en falling in the settle, strobe, trial and last strobe clocks and after ready: every output at its
//     reset value at once (asynchronously), idle while en is low, then a clean search after en rises.
// Last line: "failures = N".

`timescale 1ns / 1ps

module zamreg_cal_tb;

    localparam real    T_CLK   = 250.0;  // 4 MHz
    localparam real    NEAR_MV = 0.45;   // closer trials may be decided either way (see (a))
    localparam integer HOLD    = 8;      // clocks checked after ready
    // Clocks from a rise of aok to eq's first fall: 2 synchroniser clocks, 4 clocks of aok high, the
    // first trial (mid-scale) clock. From a rise of en with aok already high, the reset synchroniser's
    // 2 clocks come first.
    localparam integer FROM_AOK = 7;
    localparam integer FROM_EN  = 9;
    localparam integer RESTART  = 3;     // clocks from a fall of aok to mid-scale again

    logic       clk = 1'b0;
    logic       en;
    logic       aok;
    logic       cmp;
    logic       cal;
    logic       eq;
    logic [4:0] trim;
    logic       cmp_clk;
    logic       ready;

    integer failures = 0;
    integer searches = 0;
    realtime t_clk = -1.0e9;

    always #(T_CLK / 2.0) clk = ~clk;
    always @(posedge clk) t_clk = $realtime;

    zamreg_cal dut (
        .clk     (clk),
        .en      (en),
        .aok     (aok),
        .cmp     (cmp),
        .cal     (cal),
        .eq      (eq),
        .trim    (trim),
        .cmp_clk (cmp_clk),
        .ready   (ready)
    );

    amp_cmp_model model (
        .cal     (cal),
        .eq      (eq),
        .trim    (trim),
        .cmp_clk (cmp_clk),
        .cmp     (cmp)
    );

    // --- Reporting ----------------------------------------------------------------------------------

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL: %t: %s", $realtime, what);
    endtask

    task automatic check(input logic ok, input string what);
        if (ok !== 1'b1) fail(what);
    endtask

    function automatic string outputs();
        outputs = $sformatf("cal %b eq %b cmp_clk %b ready %b trim %b", cal, eq, cmp_clk, ready, trim);
    endfunction

    // Registered outputs change only at a clock edge while en is high (a fall of en resets them at once)
    always @(cal or eq or trim or cmp_clk or ready)
        if ($realtime > 0.0 && en === 1'b1 && $realtime - t_clk > 1.0)
            fail($sformatf("outputs changed %0.1f ns after a clock edge with en high (%s)",
                           $realtime - t_clk, outputs()));

    // --- Stepping -----------------------------------------------------------------------------------

    // The next clock edge, with its outputs settled
    task automatic step();
        @(posedge clk);
        #1;
    endtask

    // 100 ns after a clock edge, for an input change away from the edges
    task automatic mid();
        @(posedge clk);
        #100;
    endtask

    function automatic logic idle();
        idle = cal === 1'b1 && eq === 1'b1 && cmp_clk === 1'b0 && ready === 1'b0 && trim === 5'b10000;
    endfunction

    task automatic check_idle(input string what);
        check(idle(), $sformatf("%s: not at the reset values (cal 1 eq 1 cmp_clk 0 ready 0 trim 10000): %s",
                                what, outputs()));
    endtask

    // --- One search ---------------------------------------------------------------------------------

    // Walks a search clock by clock from an input change made by mid(); start = clocks to eq's first fall.
    task automatic search(input string tag, input integer start, output logic [4:0] code);
        integer     j;
        integer     b;
        integer     strobes0;
        logic       started;
        logic       dec;
        logic [4:0] expect_code;
        logic [4:0] code_now;

        strobes0 = model.strobes;
        started  = 1'b0;
        j        = 0;
        while (!started && j < start + 8) begin
            step();
            j = j + 1;
            if (eq === 1'b0) started = 1'b1;
            else check_idle($sformatf("%s, clock %0d before the search", tag, j));
        end
        if (!started) begin
            fail($sformatf("%s: eq did not fall within %0d clocks", tag, start + 8));
            code = trim;
            return;
        end
        check(j == start, $sformatf("%s: search started (eq fell) %0d clocks after the input, expected %0d",
                                    tag, j, start));

        expect_code = 5'b10000;
        for (b = 4; b >= 0; b = b - 1) begin
            // eq has just fallen: first settle clock
            check(cmp_clk === 1'b0 && cal === 1'b1 && ready === 1'b0,
                  $sformatf("%s, bit %0d: cmp_clk 0, cal 1, ready 0 as eq falls: %s", tag, b, outputs()));
            check(trim === expect_code,
                  $sformatf("%s, bit %0d: trial code %b as eq falls, got %b", tag, b, expect_code, trim));
            step();
            // second settle clock
            check(eq === 1'b0 && cmp_clk === 1'b0,
                  $sformatf("%s, bit %0d: eq 0 and no strobe in the second settle clock: %s", tag, b, outputs()));
            check(trim === expect_code,
                  $sformatf("%s, bit %0d: trial code %b held while settling, got %b", tag, b, expect_code, trim));
            step();
            // strobe clock
            check(cmp_clk === 1'b1 && eq === 1'b0,
                  $sformatf("%s, bit %0d: cmp_clk rises after two settle clocks with eq low: %s", tag, b, outputs()));
            check(trim === expect_code,
                  $sformatf("%s, bit %0d: trial code %b held in the strobe clock (cmp not read before its decision), got %b",
                            tag, b, expect_code, trim));
            step();
            // read: the end of the strobe clock
            dec = model.decision;
            check(cmp_clk === 1'b0,
                  $sformatf("%s, bit %0d: cmp_clk high for one clock only: %s", tag, b, outputs()));
            if (dec !== 1'b0 && dec !== 1'b1) begin
                fail($sformatf("%s, bit %0d: comparator strobed with unknown inputs (%s)", tag, b, outputs()));
                expect_code[b] = 1'b0;
            end else begin
                expect_code[b] = ~dec;
                check(trim[b] === ~dec,
                      $sformatf("%s, bit %0d: cmp was %b (v %0.3f mV), the bit must be %b, got %b",
                                tag, b, dec, model.decided_mv, ~dec, trim[b]));
            end
            if (b > 0) begin
                expect_code[b - 1] = 1'b1;
                check(eq === 1'b1 && cal === 1'b1 && ready === 1'b0,
                      $sformatf("%s, bit %0d: eq rises for the trial, cal 1, ready 0: %s", tag, b - 1, outputs()));
                check(trim === expect_code,
                      $sformatf("%s, bit %0d: trial code %b after the read, got %b", tag, b - 1, expect_code, trim));
                step();
                if (eq !== 1'b0) begin
                    fail($sformatf("%s, bit %0d: eq high for more than one clock: %s", tag, b - 1, outputs()));
                    j = 0;
                    while (eq !== 1'b0 && j < 8) begin
                        step();
                        j = j + 1;
                    end
                    if (eq !== 1'b0) begin
                        fail($sformatf("%s, bit %0d: eq did not fall within 8 more clocks", tag, b - 1));
                        code = trim;
                        return;
                    end
                end
            end else begin
                check(cal === 1'b0 && ready === 1'b1,
                      $sformatf("%s: ready rises with cal falling after bit 0: %s", tag, outputs()));
                check(eq === 1'b0 && cmp_clk === 1'b0,
                      $sformatf("%s: eq and cmp_clk low as cal falls: %s", tag, outputs()));
                check(trim === expect_code,
                      $sformatf("%s: code %b after bit 0, got %b", tag, expect_code, trim));
            end
        end
        code = trim;
        check(model.strobes - strobes0 == 5,
              $sformatf("%s: %0d comparator strobes in the search, expected 5", tag, model.strobes - strobes0));

        for (j = 1; j <= HOLD; j = j + 1) begin
            step();
            check(cal === 1'b0 && ready === 1'b1 && eq === 1'b0 && cmp_clk === 1'b0 && trim === code,
                  $sformatf("%s, clock %0d after ready: cal 0, ready 1, eq 0, cmp_clk 0, code %b held: %s",
                            tag, j, code, outputs()));
        end
        check(model.strobes - strobes0 == 5,
              $sformatf("%s: %0d comparator strobes up to %0d clocks after ready, expected 5",
                        tag, model.strobes - strobes0, HOLD));
        searches = searches + 1;
    endtask

    // Code against the model's ideal code
    task automatic check_code(input string tag, input real mv, input logic [4:0] code);
        integer ideal;
        logic   near;
        ideal = model.ideal_code(mv);
        near  = model.threshold_distance(mv) < NEAR_MV;
        if (^code === 1'bx)
            fail($sformatf("%s: planted %0.2f mV, code %b unknown, ideal %0d", tag, mv, code, ideal));
        else if (near)
            check(code == ideal || code == ideal - 1 || code == ideal + 1,
                  $sformatf("%s: planted %0.2f mV (a trial within %0.2f mV of the threshold), code %0d, ideal %0d +-1",
                            tag, mv, NEAR_MV, code, ideal));
        else
            check(code == ideal,
                  $sformatf("%s: planted %0.2f mV, code %0d, ideal %0d", tag, mv, code, ideal));
        if (near)
            $display("search %0d (%s): planted %0.2f mV, code %0d, ideal %0d +-1", searches, tag, mv, code, ideal);
        else
            $display("search %0d (%s): planted %0.2f mV, code %0d, ideal %0d", searches, tag, mv, code, ideal);
    endtask

    // --- Cases --------------------------------------------------------------------------------------

    // Offset planted for each search of the sweep: the comparator sees it plus its own 0.2 mV. Whole mV
    // there lie half a step from every threshold (exact); the last four lie within NEAR_MV of one.
    localparam integer N_SWEEP = 26;
    real planted [0:N_SWEEP - 1];

    initial begin
        planted[0]  = -40.2;  planted[1]  = -25.2;  planted[2]  = -20.2;  planted[3]  = -15.2;
        planted[4]  = -14.2;  planted[5]  = -13.2;  planted[6]  = -11.2;  planted[7]  = -7.2;
        planted[8]  = -3.2;   planted[9]  = -1.2;   planted[10] = -0.2;   planted[11] = 0.8;
        planted[12] = 2.8;    planted[13] = 5.8;    planted[14] = 9.8;    planted[15] = 12.8;
        planted[16] = 14.8;   planted[17] = 15.8;   planted[18] = 16.8;   planted[19] = 19.8;
        planted[20] = 24.8;   planted[21] = 39.8;
        planted[22] = 0.3;    planted[23] = 0.27;   planted[24] = -6.55;  planted[25] = 7.5;
    end

    // Known answers of the model: a factor of 2 or a swapped sign in it shows here
    task automatic model_known_answers();
        check(model.ideal_code(-0.2) == 16, $sformatf("model: ideal code %0d at -0.2 mV, expected 16",
                                                       model.ideal_code(-0.2)));
        check(model.ideal_code(4.8) == 11, $sformatf("model: ideal code %0d at +4.8 mV, expected 11",
                                                      model.ideal_code(4.8)));
        check(model.ideal_code(-5.2) == 21, $sformatf("model: ideal code %0d at -5.2 mV, expected 21",
                                                       model.ideal_code(-5.2)));
        check(model.ideal_code(40.0) == 0, "model: ideal code at +40 mV is not 0");
        check(model.ideal_code(-40.0) == 31, "model: ideal code at -40 mV is not 31");
    endtask

    // en low, then high with the offset set; aok either already high or raised 4 clocks later
    task automatic sweep_case(input integer i);
        logic [4:0] code;
        string      tag;
        tag = $sformatf("sweep %0d", i);
        mid();
        en  = 1'b0;
        aok = (i % 2 == 1);
        #1;
        check_idle($sformatf("%s: as en falls", tag));
        model.set_offset(planted[i]);
        step();
        check_idle($sformatf("%s: en low", tag));
        mid();
        en = 1'b1;
        if (aok) begin
            search(tag, FROM_EN, code);
        end else begin
            repeat (4) begin
                step();
                check_idle($sformatf("%s: en high, aok low", tag));
            end
            mid();
            aok = 1'b1;
            search(tag, FROM_AOK, code);
        end
        check_code(tag, planted[i], code);
    endtask

    // A pulse of aok 4 clocks long starts nothing: aok has then been high for 4 clocks after the
    // synchronisers only as it falls there.
    task automatic short_aok();
        logic [4:0] code;
        mid();
        aok = 1'b0;
        repeat (RESTART + 1) step();
        check_idle("short aok: aok low");
        mid();
        aok = 1'b1;
        repeat (4) begin
            step();
            check_idle("short aok: aok high for 4 clocks");
        end
        #99;
        aok = 1'b0;
        repeat (8) begin
            step();
            check_idle("short aok: after the 4-clock pulse");
        end
        model.set_offset(3.8);
        mid();
        aok = 1'b1;
        search("after the short aok pulse", FROM_AOK, code);
        check_code("after the short aok pulse", 3.8, code);
    endtask

    // aok falls `clocks` clocks after it rose (0: after ready), and rises again with `mv` planted
    task automatic aok_restart(input string tag, input integer clocks, input real mv);
        logic [4:0] code;
        integer     j;
        if (clocks > 0) begin
            mid();
            aok = 1'b0;
            repeat (RESTART + 1) step();
            check_idle($sformatf("%s: aok low before the case", tag));
            mid();
            aok = 1'b1;
            repeat (clocks) step();
            #99;
        end else begin
            mid();
        end
        aok = 1'b0;
        repeat (RESTART - 1) step();
        for (j = RESTART; j < RESTART + 6; j = j + 1) begin
            step();
            check_idle($sformatf("%s: clock %0d after aok fell", tag, j));
        end
        model.set_offset(mv);
        mid();
        aok = 1'b1;
        search(tag, FROM_AOK, code);
        check_code(tag, mv, code);
    endtask

    // en falls `clocks` clocks after aok rose, 100 ns after the edge; `phase` is the clock meant there
    localparam integer SETTLE = 0, STROBE = 1, TRIAL = 2, READY = 3;

    task automatic en_fall(input string tag, input integer clocks, input integer phase, input real mv);
        logic [4:0] code;
        logic       reached;
        mid();
        aok = 1'b0;
        repeat (RESTART + 1) step();
        check_idle($sformatf("%s: aok low before the case", tag));
        model.set_offset(mv);
        mid();
        aok = 1'b1;
        repeat (clocks) step();
        #99;
        case (phase)
            SETTLE:  reached = eq === 1'b0 && cmp_clk === 1'b0 && cal === 1'b1;
            STROBE:  reached = cmp_clk === 1'b1;
            TRIAL:   reached = eq === 1'b1 && cal === 1'b1 && trim !== 5'b10000;
            READY:   reached = ready === 1'b1;
            default: reached = 1'b0;
        endcase
        check(reached, $sformatf("%s: not in the clock meant before en falls: %s", tag, outputs()));
        en = 1'b0;
        #1;
        check_idle($sformatf("%s: 1 ns after en fell", tag));
        repeat (3) begin
            step();
            check_idle($sformatf("%s: en low", tag));
        end
        mid();
        en = 1'b1;
        search(tag, FROM_EN, code);
        check_code(tag, mv, code);
    endtask

    initial begin
        integer i;
        $timeformat(-9, 1, " ns", 10);
        en  = 1'bx;
        aok = 1'b0;
        #1;
        en = 1'b0;
        model_known_answers();

        // (a) the sweep, with (b) on every search
        for (i = 0; i < N_SWEEP; i = i + 1) sweep_case(i);

        // (b) a short aok pulse
        short_aok();

        // (c) restarts: in bit 4's strobe clock, in bit 2's first settle clock, after ready
        aok_restart("aok falls in bit 4's strobe", FROM_AOK + 2, -9.2);
        aok_restart("aok falls in bit 2's settle", FROM_AOK + 8, 6.8);
        aok_restart("aok falls after ready", 0, 6.8);

        // (d) en falls: bit 2's first settle clock, bit 2's strobe, bit 1's trial, bit 0's strobe, after ready
        en_fall("en falls in a settle clock", FROM_AOK + 8, SETTLE, -2.2);
        en_fall("en falls in a strobe", FROM_AOK + 10, STROBE, 10.8);
        en_fall("en falls in a trial", FROM_AOK + 11, TRIAL, -12.2);
        en_fall("en falls in the last strobe", FROM_AOK + 18, STROBE, 1.8);
        en_fall("en falls after ready", FROM_AOK + 24, READY, -4.2);

        // the sweep, the short pulse, three restarts, five falls of en
        check(searches == N_SWEEP + 9, $sformatf("%0d searches ran to the end, expected %0d",
                                                 searches, N_SWEEP + 9));
        $display("failures = %0d", failures);
        $finish;
    end

    // Limit by simulated time, in case a wait never ends
    initial begin
        #2000000;
        fail("the bench did not end within 2 ms of simulated time");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
