`timescale 1ns/1ps
// euplo_cal reset testbench

module euplo_cal_reset_tb;

    localparam realtime BIT   = 20000.0;   // 50 kHz
    localparam realtime DECIDE = 1000.0;   // comparator settles this long after d moves
    localparam int      MAX_EDGES = 16;    // edges allowed from en or a release to done
    localparam logic [5:0] MID = 6'd32;

    // pins float until the supply is up
    logic       clk   = 1'b0;
    logic       rst_n = 1'bx;
    logic       en    = 1'bx;
    logic       cmp   = 1'b0;
    wire  [5:0] d;
    wire        cal;
    wire        cmp_en;
    wire        done;

    logic [5:0] target = 6'd37;
    string      tag = "rtl";
    bit         armed = 1'b0;
    int         unknown_bits = 0;
    int         value_errors = 0;
    int         edges = 0;

    euplo_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .cmp    (cmp),
        .d      (d),
        .cal    (cal),
        .cmp_en (cmp_en),
        .done   (done)
    );

    always #(BIT / 2) clk = ~clk;

    // comparator: 1 while the trial code is at or below the channel's code
    always @(d or cmp_en or target) begin
        cmp <= #(DECIDE) (cmp_en === 1'b1) ? (d <= target) : ((cmp_en === 1'b0) ? 1'b0 : 1'bx);
    end

    // count unknown output bits at every edge after the first release
    always @(clk) begin
        if (armed) begin
            edges++;
            check_known(clk ? "rising" : "falling");
        end
    end

    task automatic check_known(input string edge_name);
        logic [8:0] outputs;
        outputs = {d, cal, cmp_en, done};
        for (int i = 0; i < 9; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_bits++;
                if (unknown_bits <= 10) begin
                    $display("reset tb [%s]: %0.1f us, %s edge: unknown output bit %0d (d=%b cal=%b cmp_en=%b done=%b)",
                             tag, $realtime / 1000.0, edge_name, i, d, cal, cmp_en, done);
                end
            end
        end
    endtask

    // compare the outputs with what they must be
    task automatic expect_outputs(input string what, input logic [5:0] code, input logic busy,
                                  input logic finished);
        if (d !== code || cal !== busy || cmp_en !== busy || done !== finished) begin
            value_errors++;
            $display("reset tb [%s]: %0.1f us, %s: d=%b cal=%b cmp_en=%b done=%b, expected d=%b cal=%b cmp_en=%b done=%b",
                     tag, $realtime / 1000.0, what, d, cal, cmp_en, done, code, busy, busy, finished);
        end
    endtask

    // wait for done, a bounded number of edges
    task automatic wait_done(input string what);
        int count;
        count = 0;
        while (done !== 1'b1 && count < MAX_EDGES) begin
            @(posedge clk);
            count++;
            #(BIT / 4);
        end
        if (done !== 1'b1) begin
            value_errors++;
            $display("reset tb [%s]: %0.1f us, %s: no done after %0d edges", tag, $realtime / 1000.0, what, count);
        end else begin
            $display("reset tb [%s]: %0.1f us, %s: done, code %0d", tag, $realtime / 1000.0, what, d);
            expect_outputs(what, target, 1'b0, 1'b1);
        end
    endtask

    // wait until the search has decided some bits
    task automatic wait_search(input int bits);
        wait (cal === 1'b1);
        repeat (bits + 1) @(posedge clk);
        #(BIT / 4);
    endtask

    initial begin
        void'($value$plusargs("tag=%s", tag));
        $display("reset tb [%s]: 50 kHz clock, comparator at code %0d", tag, target);

        // assert rst_n and hold en low at power-up
        #100;
        rst_n = 1'b0;
        en    = 1'b0;
        #(BIT);
        expect_outputs("power-up reset", MID, 1'b0, 1'b0);
        #(BIT / 4);
        rst_n = 1'b1;
        armed = 1'b1;
        $display("reset tb [%s]: %0.1f us, power-up reset released", tag, $realtime / 1000.0);

        // raise en 60 us later and calibrate
        #(3 * BIT);
        expect_outputs("idle after reset", MID, 1'b0, 1'b0);
        en = 1'b1;
        $display("reset tb [%s]: %0.1f us, en raised", tag, $realtime / 1000.0);
        wait_done("first calibration");

        // restart, then assert rst_n mid-search
        en = 1'b0;
        #(BIT);
        expect_outputs("en low after done", MID, 1'b0, 1'b0);
        @(posedge clk);
        #(BIT - 1.0);
        en = 1'b1;
        $display("reset tb [%s]: %0.1f us, en raised 1 ns before an edge", tag, $realtime / 1000.0);
        wait_search(3);
        rst_n = 1'b0;
        $display("reset tb [%s]: %0.1f us, rst_n asserted mid-search (d=%b)", tag, $realtime / 1000.0, d);
        #(BIT / 10);
        expect_outputs("reset mid-search", MID, 1'b0, 1'b0);
        @(posedge clk);
        #1.0;
        rst_n = 1'b1;
        $display("reset tb [%s]: %0.1f us, rst_n released 1 ns after an edge", tag, $realtime / 1000.0);
        wait_done("calibration after reset");

        // restart with another code, then drop en mid-search
        target = 6'd12;
        en = 1'b0;
        #(BIT);
        en = 1'b1;
        $display("reset tb [%s]: %0.1f us, en raised, comparator at code %0d", tag, $realtime / 1000.0, target);
        wait_search(2);
        en = 1'b0;
        $display("reset tb [%s]: %0.1f us, en dropped mid-search (d=%b)", tag, $realtime / 1000.0, d);
        #(BIT / 10);
        expect_outputs("en low mid-search", MID, 1'b0, 1'b0);
        #(2 * BIT);
        en = 1'b1;
        $display("reset tb [%s]: %0.1f us, en raised again", tag, $realtime / 1000.0);
        wait_done("calibration after en low");

        // both clears at once, mid-search
        target = 6'd50;
        en = 1'b0;
        #(BIT);
        en = 1'b1;
        wait_search(4);
        rst_n = 1'b0;
        en    = 1'b0;
        $display("reset tb [%s]: %0.1f us, rst_n and en low together mid-search", tag, $realtime / 1000.0);
        #(BIT);
        expect_outputs("rst_n and en low", MID, 1'b0, 1'b0);
        rst_n = 1'b1;
        #(BIT);
        en = 1'b1;
        wait_done("calibration after both");

        repeat (2) @(posedge clk);
        $display("reset tb [%s]: %0d edges checked, %0d unknown output bits, %0d value errors",
                 tag, edges, unknown_bits, value_errors);
        if (unknown_bits == 0 && edges > 0) begin
            $display("reset tb [%s]: PASSED", tag);
        end else begin
            $display("reset tb [%s]: FAILED", tag);
        end
        $display("unknown_outputs_%s = %0d", tag, unknown_bits);
        $display("value_errors_%s = %0d", tag, value_errors);
        $display("edges_%s = %0d", tag, edges);
        $finish;
    end

endmodule
