// Frame sequencer

`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic frame,
    input  logic test,
    input  logic gain,
    input  logic short,
    output logic pd,
    output logic rst,
    output logic sh1,
    output logic sh2,
    output logic tst,
    output logic arm,
    output logic busy,
    output logic valid,
    output logic hg,
    output logic ctr
);

    // Set phase lengths in periods, less one
    localparam logic [7:0] WAKE_LAST            = 8'd2;
    localparam logic [7:0] SAMPLE_RESET_LAST    = 8'd1;
    localparam logic [7:0] TEST_WAKE_LAST       = 8'd14;
    localparam logic [7:0] INTEGRATE_LAST       = 8'd163;
    localparam logic [7:0] SHORT_INTEGRATE_LAST = 8'd80;
    localparam logic [7:0] TEST_INTEGRATE_LAST  = 8'd0;
    localparam logic [7:0] STEP_LAST            = 8'd1;
    localparam logic [7:0] READ_OUT_LAST        = 8'd3;

    typedef enum logic [3:0] {
        IDLE,
        WAKE,
        SAMPLE_RESET,
        INTEGRATE,
        STEP,
        SAMPLE_SIGNAL,
        READ_OUT,
        PLATE_RETURN,
        HOLD
    } phase_t;

    phase_t     phase, phase_next;
    logic [7:0] count, count_next;
    logic       test_frame, test_frame_next;
    logic       start_test;
    logic       start_wake;
    logic       short_frame;

    logic frame_meta, frame_sync;
    logic flag_meta, flag_sync;
    logic test_meta, test_sync;
    logic gain_meta, gain_sync;
    logic short_meta, short_sync;
    logic test_flag, flag_clear;
    logic flag_clear_n;

    // Catch test edges without the clock
    // The flag flop is clocked by the test pin, so a pulse shorter than a
    // period still sets it. It is cleared for one period as its frame starts.
    assign flag_clear_n = rst_n & ~flag_clear;

    always_ff @(posedge test or negedge flag_clear_n)
        if (!flag_clear_n)
            test_flag <= 1'b0;
        else
            test_flag <= 1'b1;

    // Synchronise requests
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            frame_meta <= 1'b0;
            frame_sync <= 1'b0;
            flag_meta  <= 1'b0;
            flag_sync  <= 1'b0;
            test_meta  <= 1'b0;
            test_sync  <= 1'b0;
            gain_meta  <= 1'b0;
            gain_sync  <= 1'b0;
            short_meta <= 1'b0;
            short_sync <= 1'b0;
        end else begin
            frame_meta <= frame;
            frame_sync <= frame_meta;
            flag_meta  <= test_flag;
            flag_sync  <= flag_meta;
            test_meta  <= test;
            test_sync  <= test_meta;
            gain_meta  <= gain;
            gain_sync  <= gain_meta;
            short_meta <= short;
            short_sync <= short_meta;
        end

    // Choose next phase
    always_comb begin
        phase_next      = phase;
        count_next      = (count == 8'd0) ? 8'd0 : count - 8'd1;
        test_frame_next = test_frame;
        start_test      = 1'b0;

        case (phase)
            IDLE:
                if (flag_sync)
                    start_test = 1'b1;
                else if (frame_sync) begin
                    phase_next      = WAKE;
                    count_next      = WAKE_LAST;
                    test_frame_next = 1'b0;
                end
            WAKE:
                if (count == 8'd0) begin
                    phase_next = SAMPLE_RESET;
                    count_next = test_frame ? 8'd0 : SAMPLE_RESET_LAST;
                end
            SAMPLE_RESET:
                if (count == 8'd0) begin
                    phase_next = INTEGRATE;
                    if (test_frame)
                        count_next = TEST_INTEGRATE_LAST;
                    else if (short_frame)
                        count_next = SHORT_INTEGRATE_LAST;
                    else
                        count_next = INTEGRATE_LAST;
                end
            INTEGRATE:
                if (count == 8'd0 && test_frame) begin
                    phase_next = STEP;
                    count_next = STEP_LAST;
                end else if (count == 8'd0)
                    phase_next = SAMPLE_SIGNAL;
            STEP:
                if (count == 8'd0)
                    phase_next = SAMPLE_SIGNAL;
            SAMPLE_SIGNAL: begin
                phase_next = READ_OUT;
                count_next = READ_OUT_LAST;
            end
            READ_OUT:
                if (count == 8'd0) begin
                    if (!test_frame)
                        phase_next = PLATE_RETURN;
                    else if (flag_sync)
                        start_test = 1'b1;
                    else if (test_sync)
                        phase_next = HOLD;
                    else
                        phase_next = IDLE;
                end
            PLATE_RETURN:
                if (flag_sync)
                    start_test = 1'b1;
                else
                    phase_next = IDLE;
            HOLD:
                if (flag_sync)
                    start_test = 1'b1;
                else if (!test_sync)
                    phase_next = IDLE;
        endcase

        // Wake longer before a test frame
        // A tester's meter drains the test-level pads in power-down, and they
        // recharge through about 1 MOhm of bias string, so the step must wait
        // 15 periods for them to settle.
        if (start_test) begin
            phase_next      = WAKE;
            count_next      = TEST_WAKE_LAST;
            test_frame_next = 1'b1;
        end

        start_wake = (phase_next == WAKE) && (phase != WAKE);
    end

    // Advance phase and counter
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase      <= IDLE;
            count      <= 8'd0;
            test_frame <= 1'b0;
            flag_clear <= 1'b0;
        end else begin
            phase      <= phase_next;
            count      <= count_next;
            test_frame <= test_frame_next;
            flag_clear <= start_test;
        end

    // Latch the mode pins
    // Take them on every entry into the wake, not only where pd falls,
    // because a test frame can start from the hold or straight from read-out
    // with pd already low. A pin that moves in mid-frame sets the next frame.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hg          <= 1'b0;
            short_frame <= 1'b0;
        end else if (start_wake) begin
            hg          <= gain_sync;
            short_frame <= short_sync;
        end

    // Register outputs
    // Outputs are decoded from the next phase and registered, so the
    // switches never see a decoding glitch. Both hold capacitors are open in
    // power-down, where the sample cells pull them to VDDA, and track the CTIA
    // output together from the first wake period through the reset sample, so
    // the signal sample starts from the reset level and moves only by the
    // integrated charge. arm moves plate A to vth from the wake of a test
    // frame, before its reset sample, and falls on the edge where tst rises,
    // so both plates share one level in every other phase and a supply move
    // reaches both sides alike.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pd    <= 1'b1;
            rst   <= 1'b1;
            sh1   <= 1'b0;
            sh2   <= 1'b0;
            tst   <= 1'b0;
            arm   <= 1'b0;
            busy  <= 1'b0;
            valid <= 1'b0;
        end else begin
            pd    <= (phase_next == IDLE);
            rst   <= (phase_next == IDLE) || (phase_next == WAKE) || (phase_next == PLATE_RETURN)
                     || (phase_next == HOLD);
            sh1   <= (phase_next == HOLD) || (phase_next == WAKE) || (phase_next == SAMPLE_RESET);
            sh2   <= (phase_next == HOLD) || (phase_next == WAKE) || (phase_next == SAMPLE_RESET)
                     || (phase_next == SAMPLE_SIGNAL);
            tst   <= test_frame_next && ((phase_next == STEP) || (phase_next == SAMPLE_SIGNAL)
                                         || (phase_next == READ_OUT));
            arm   <= test_frame_next && ((phase_next == WAKE) || (phase_next == SAMPLE_RESET)
                                         || (phase_next == INTEGRATE));
            busy  <= (phase_next != IDLE) && (phase_next != HOLD);
            valid <= (phase_next == READ_OUT) && (count_next != READ_OUT_LAST);
        end

    // Step the idle plates to the centre level
    // ctr is taken on the falling clock edge, so it rises half a period
    // after reset opens, and a normal frame samples its reset level two
    // periods after reset opens, so the outputs have 15 us to settle from
    // the step. A normal frame ends with one period of plate return, with
    // reset closed and pd low, and ctr falls in its middle. The plates then
    // kick the driven vtl line and the CTIA inputs in reset, not the held
    // line and floating inputs of a power-down. ctr never rises in a test
    // frame, whose plates need vtl.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            ctr <= 1'b0;
        else
            ctr <= !test_frame && ((phase == SAMPLE_RESET) || (phase == INTEGRATE)
                                   || (phase == SAMPLE_SIGNAL) || (phase == READ_OUT));

endmodule
