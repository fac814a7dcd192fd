// Reset test of the calibration logic (rtl/zamreg_cal.sv): no output bit unknown after reset.
//
// Each of the nine output bits (cal, eq, cmp_clk, ready, trim[4:0]) is checked with !== against 0 and 1
// at each check time below; every bit that is x or z at a check counts once and is printed on a line
// starting "UNKNOWN:". aok and cmp are x while en is low, as they may be while the supplies come up, so
// only the reset can define the outputs. Last line: "unknown_outputs = N".
//
// en is x until 1 ns and then low: RTL flops with an asynchronous reset are reset by the edge of en, and
// a signal low from time 0 with no edge at all fires no always_ff in any simulator (Verilator has
// --x-initial-edge for it, mk/cal.mk).
//
// Check times:
//  1. power-up, clock stopped: 2 ns, 100 ns and 2 us after en fell
//  2. clock running, en low: after 1, 4 and 20 clocks
//  3. en high, aok low, cmp x: after 1, 3 and 10 clocks
//  4. a search (aok high, cmp 0): 40 clocks in; then en falls with the clock running: 1 ns after, then
//     after 1 and 8 clocks
//  5. a second search (cmp 1): 40 clocks in; then the clock stops and en falls: 1 ns, 1 us and 10 us
//     after, then after 2 clocks once the clock runs again with en low

`timescale 1ns / 1ps

module zamreg_cal_reset_tb;

    localparam real T_CLK = 250.0;  // 4 MHz

    logic       clk = 1'b0;
    logic       clk_on = 1'b0;
    logic       en;
    logic       aok;
    logic       cmp;
    logic       cal;
    logic       eq;
    logic [4:0] trim;
    logic       cmp_clk;
    logic       ready;

    integer unknown_outputs = 0;
    integer checks = 0;

    // A clock that stops low
    always begin
        #(T_CLK / 2.0);
        if (clk_on || clk) clk = ~clk;
    end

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

    task automatic bit_known(input string when, input string name, input logic value);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs = unknown_outputs + 1;
            $display("UNKNOWN: %t: %s: %s = %b", $realtime, when, name, value);
        end
    endtask

    task automatic check_known(input string when);
        integer k;
        checks = checks + 1;
        bit_known(when, "cal", cal);
        bit_known(when, "eq", eq);
        bit_known(when, "cmp_clk", cmp_clk);
        bit_known(when, "ready", ready);
        for (k = 4; k >= 0; k = k - 1) bit_known(when, $sformatf("trim[%0d]", k), trim[k]);
    endtask

    // clocks, then 100 ns past the last edge
    task automatic clocks(input integer n);
        repeat (n) @(posedge clk);
        #100;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);
        en  = 1'bx;
        aok = 1'bx;
        cmp = 1'bx;

        // 1. power-up with the clock stopped
        #1;
        en = 1'b0;
        #2    check_known("power-up, clock stopped, 2 ns after en fell");
        #98   check_known("power-up, clock stopped, 100 ns after en fell");
        #1900 check_known("power-up, clock stopped, 2 us after en fell");

        // 2. clock running, en low
        clk_on = 1'b1;
        clocks(1);  check_known("en low, 1 clock");
        clocks(3);  check_known("en low, 4 clocks");
        clocks(16); check_known("en low, 20 clocks");

        // 3. en high, aok low, cmp unknown
        aok = 1'b0;
        en  = 1'b1;
        clocks(1); check_known("en high and aok low, 1 clock");
        clocks(2); check_known("en high and aok low, 3 clocks");
        clocks(7); check_known("en high and aok low, 10 clocks");

        // 4. a search, then en falls with the clock running
        cmp = 1'b0;
        aok = 1'b1;
        clocks(40);
        check_known("40 clocks into the first search");
        en  = 1'b0;
        aok = 1'bx;
        cmp = 1'bx;
        #1 check_known("clock running, 1 ns after en fell");
        clocks(1); check_known("clock running, 1 clock after en fell");
        clocks(7); check_known("clock running, 8 clocks after en fell");

        // 5. a second search, then the clock stops and en falls
        aok = 1'b1;
        cmp = 1'b1;
        en  = 1'b1;
        clocks(40);
        check_known("40 clocks into the second search");
        clk_on = 1'b0;
        wait (clk === 1'b0);
        #50;
        en  = 1'b0;
        aok = 1'bx;
        cmp = 1'bx;
        #1     check_known("clock stopped, 1 ns after en fell");
        #999   check_known("clock stopped, 1 us after en fell");
        #9000  check_known("clock stopped, 10 us after en fell");
        clk_on = 1'b1;
        clocks(2); check_known("clock running again with en low, 2 clocks");

        if (checks != 18) begin
            // a check that did not run counts as unknown
            unknown_outputs = unknown_outputs + 1;
            $display("UNKNOWN: %0d of 18 check times ran", checks);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
