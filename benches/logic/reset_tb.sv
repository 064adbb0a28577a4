// Frame sequencer reset test

`timescale 1ns/1ps

module reset_tb;

    localparam longint PERIOD      = 10_000;    // 100 kHz, in ns
    localparam longint HALF        = PERIOD / 2;
    localparam int     BUSY_LIMIT  = 10;        // periods for a requested frame to start
    localparam int     MID_FRAMES  = 6;         // resets at random phases in mid-frame

    logic clk = 1'b0;
    logic rst_n, frame, test, gain, short;
    wire  pd, rst, sh1, sh2, tst, arm, busy, valid, hg, ctr;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .frame(frame), .test(test), .gain(gain), .short(short),
        .pd(pd), .rst(rst), .sh1(sh1), .sh2(sh2), .tst(tst), .arm(arm),
        .busy(busy), .valid(valid), .hg(hg), .ctr(ctr)
    );

    always #(HALF) clk = ~clk;

    int unsigned seed;
    int          unknown, points;

    // List each output that is X or Z
    task automatic check(input string when);
        logic [9:0] v;
        string      names[10];
        int         prior;
        names[9] = "pd";
        names[8] = "rst";
        names[7] = "sh1";
        names[6] = "sh2";
        names[5] = "tst";
        names[4] = "arm";
        names[3] = "busy";
        names[2] = "valid";
        names[1] = "hg";
        names[0] = "ctr";
        v      = {pd, rst, sh1, sh2, tst, arm, busy, valid, hg, ctr};
        prior = unknown;
        points++;
        for (int i = 9; i >= 0; i--)
            if (v[i] !== 1'b0 && v[i] !== 1'b1) begin
                unknown++;
                $display("unknown output %s is %b %s (at %0d ns)", names[i], v[i], when, $time);
            end
        $display("reset check %0d, %s: %0d of 10 outputs unknown", points, when, unknown - prior);
    endtask

    `include "go_to.svh"

    function automatic longint phase();
        return 1 + $urandom_range(PERIOD - 2, 0);
    endfunction

    // Request a frame and wait, a bounded number of periods, for busy
    task automatic start_frame(input bit is_test);
        int i;
        go_to($time + phase());
        if (is_test)
            test = 1'b1;
        else
            frame = 1'b1;
        go_to($time + PERIOD);
        test  = 1'b0;
        frame = 1'b0;
        for (i = 0; i < BUSY_LIMIT && busy !== 1'b1; i++)
            @(negedge clk);
        if (busy !== 1'b1)
            $display("note: no frame began within %0d periods, so this reset is not in mid-frame", BUSY_LIMIT);
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        $display("sequencer reset test, seed %0d", seed);
        void'($urandom(seed));
        unknown = 0;
        points  = 0;

        // rst_n low from time zero, inputs known
        rst_n = 1'b0;
        frame = 1'b0;
        test  = 1'b0;
        gain  = 1'b0;
        short = 1'b0;
        #1;
        check("with rst_n low from time zero, before any clock edge");
        go_to(2 * PERIOD + 1000);
        check("with rst_n low across two clock edges");
        rst_n = 1'b1;
        #1;
        check("1 ns after rst_n rose");
        go_to($time + 3 * PERIOD);
        check("3 periods after rst_n rose");

        // rst_n asserted while the inputs are unknown
        frame = 1'bx;
        test  = 1'bx;
        gain  = 1'bx;
        short = 1'bx;
        go_to($time + 2 * PERIOD + phase());
        rst_n = 1'b0;
        #1;
        check("1 ns after rst_n fell with every input unknown");
        go_to($time + 2 * PERIOD);
        check("with rst_n low across two clock edges, every input unknown");
        frame = 1'b0;
        test  = 1'b0;
        gain  = 1'b0;
        short = 1'b0;
        go_to($time + phase());
        rst_n = 1'b1;
        #1;
        check("1 ns after rst_n rose, inputs known again");
        go_to($time + 3 * PERIOD);
        check("3 periods after rst_n rose, inputs known again");

        // rst_n low at random phases in mid-frame
        for (int i = 0; i < MID_FRAMES; i++) begin
            bit     is_test;
            longint at;
            string  kind;
            is_test = i % 2;
            kind    = is_test ? "test" : "normal";
            gain    = (i / 2) % 2 == 0;
            short   = i >= 4;
            start_frame(is_test);
            at = $urandom_range(is_test ? 20 : (short ? 85 : 170), 0);
            go_to($time + at * PERIOD + phase());
            rst_n = 1'b0;
            #1;
            check($sformatf("1 ns after rst_n fell in a %s frame, %0d periods after busy rose", kind, at));
            go_to($time + $urandom_range(3 * PERIOD, 20));
            check("with rst_n low");
            rst_n = 1'b1;
            #1;
            check("1 ns after rst_n rose");
            go_to($time + 3 * PERIOD);
            check("3 periods after rst_n rose");
        end

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
