// Frame sequencer testbench

// Request rules 1 to 7 are those of the README's frame section.

`timescale 1ns/1ps

module sequencer_tb;

    // Set the clock and the bounds of the run
    localparam longint PERIOD       = 10_000;          // 100 kHz, in ns
    localparam longint HALF         = PERIOD / 2;      // rising edges at HALF + k * PERIOD
    localparam int     PULSES       = 200;             // random test pulses, 40 in each context
    localparam int     CONTEXTS     = 5;
    localparam int     SETTLE_LIMIT = 400;             // periods to come back to power-down
    localparam int     START_LIMIT  = 200;             // periods to wait for a frame to start
    localparam int     RUN_LIMIT    = 200_000;         // periods of the whole run
    localparam int     SHOWN        = 20;              // mismatches printed in full
    localparam int     MODE_FRAMES  = 40;              // frames with random mode pins

    // Periods from the fall of sh1 to the end of the signal sample
    localparam int INTEGRATION       = 165;
    localparam int SHORT_INTEGRATION = 82;
    localparam int TEST_INTEGRATION  = 4;

    // Frame table rows and their outputs {pd, rst, sh1, sh2, tst, arm, busy, valid}
    localparam int ROW_WAKE          = 0;
    localparam int ROW_RESET         = 1;
    localparam int ROW_SAMPLE_RESET  = 2;
    localparam int ROW_INTEGRATE     = 3;
    localparam int ROW_STEP          = 4;
    localparam int ROW_SAMPLE_SIGNAL = 5;
    localparam int ROW_READ_OUT      = 6;
    localparam int ROW_PLATE_RETURN  = 7;
    localparam int ROWS              = 8;

    localparam logic [7:0] OUT_POWER_DOWN = 8'b1100_0000;
    localparam logic [7:0] OUT_HOLD       = 8'b0111_0000;

    logic clk = 1'b0;
    logic rst_n, frame, test, gain, short;
    wire  pd, rst, sh1, sh2, tst, arm, busy, valid, hg, ctr;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .frame(frame), .test(test), .gain(gain), .short(short),
        .pd(pd), .rst(rst), .sh1(sh1), .sh2(sh2), .tst(tst), .arm(arm),
        .busy(busy), .valid(valid), .hg(hg), .ctr(ctr)
    );

    always #(HALF) clk = ~clk;

    // Periods of each row, from the README's frame table
    function automatic int row_periods(bit is_test, int row, bit is_short = 1'b0);
        case (row)
            ROW_WAKE:          return is_test ? 14 : 2;
            ROW_RESET:         return 1;
            ROW_SAMPLE_RESET:  return is_test ? 1 : 2;
            ROW_INTEGRATE:     return is_test ? 1 : (is_short ? 81 : 164);
            ROW_STEP:          return is_test ? 2 : 0;
            ROW_SAMPLE_SIGNAL: return 1;
            ROW_READ_OUT:      return 4;
            ROW_PLATE_RETURN:  return is_test ? 0 : 1;
            default:           return 0;
        endcase
    endfunction

    function automatic int frame_periods(bit is_test, bit is_short = 1'b0);
        int total = 0;
        for (int row = 0; row < ROWS; row++)
            total += row_periods(is_test, row, is_short);
        return total;
    endfunction

    // Outputs in period k of a row; "test frame" entries are 1 only in a test frame
    function automatic logic [7:0] row_outputs(bit is_test, int row, int k);
        logic t;
        t = is_test;
        case (row)
            ROW_WAKE:          return {1'b0, 1'b1, 1'b1, 1'b1, 1'b0, t,    1'b1, 1'b0};
            ROW_RESET:         return {1'b0, 1'b1, 1'b1, 1'b1, 1'b0, t,    1'b1, 1'b0};
            ROW_SAMPLE_RESET:  return {1'b0, 1'b0, 1'b1, 1'b1, 1'b0, t,    1'b1, 1'b0};
            ROW_INTEGRATE:     return {1'b0, 1'b0, 1'b0, 1'b0, 1'b0, t,    1'b1, 1'b0};
            ROW_STEP:          return {1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0};
            ROW_SAMPLE_SIGNAL: return {1'b0, 1'b0, 1'b0, 1'b1, t,    1'b0, 1'b1, 1'b0};
            ROW_READ_OUT:      return {1'b0, 1'b0, 1'b0, 1'b0, t,    1'b0, 1'b1, k > 0};
            ROW_PLATE_RETURN:  return {1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0};
            default:           return 8'bx;
        endcase
    endfunction

    // ctr from the middle of each period of a row, where its falling-edge flop moves
    function automatic logic row_ctr(bit is_test, int row);
        if (is_test)
            return 1'b0;
        case (row)
            ROW_SAMPLE_RESET, ROW_INTEGRATE, ROW_SAMPLE_SIGNAL, ROW_READ_OUT:
                return 1'b1;
            default:
                return 1'b0;
        endcase
    endfunction

    // Outputs in period pos of a frame, counted from its first edge
    function automatic logic [7:0] frame_outputs(bit is_test, bit is_short, int pos);
        int left = pos;
        for (int row = 0; row < ROWS; row++) begin
            if (left < row_periods(is_test, row, is_short))
                return row_outputs(is_test, row, left);
            left -= row_periods(is_test, row, is_short);
        end
        return 8'bx;
    endfunction

    // ctr in period pos of a frame, from its middle on
    function automatic logic frame_ctr(bit is_test, bit is_short, int pos);
        int left = pos;
        for (int row = 0; row < ROWS; row++) begin
            if (left < row_periods(is_test, row, is_short))
                return row_ctr(is_test, row);
            left -= row_periods(is_test, row, is_short);
        end
        return 1'bx;
    endfunction

    // Model state
    typedef enum int {M_IDLE, M_FRAME, M_HOLD} mode_t;

    mode_t      m_mode;
    bit         m_test;         // the running frame is a test frame
    int         m_pos;          // periods since the running frame's first edge
    bit         m_req;          // a test request waits (rule 3)
    longint     m_req_edge;     // rising edge on which it is seen
    bit         m_frame_1, m_frame_2;   // frame as read one and two edges ago (rule 1)
    bit         m_test_1, m_test_2;     // test as read one and two edges ago
    bit         m_gain_1, m_gain_2;     // gain as read one and two edges ago
    bit         m_short_1, m_short_2;   // short as read one and two edges ago
    bit         m_short;        // the running frame integrates for 82 periods
    logic       m_hg;           // gain as latched at the running frame's wake
    longint     n_edge;         // rising clock edges so far
    longint     m_start_time;   // time of the running frame's first edge
    int         m_starts;       // frames started since time zero
    logic [7:0] m_out;
    logic       m_ctr;          // ctr as the model gives it since the last falling clock edge

    // Scenario counts
    string  sc_name;
    int     sc_checks, sc_bad;
    int     sc_m_normal, sc_m_test, sc_m_hold;     // model
    int     sc_d_normal, sc_d_test, sc_d_hold;     // sequencer
    int     sc_ctr_checks, sc_ctr_bad, sc_ctr_rises, sc_ctr_falls;
    int     failures, shown, total_checks, frame_checks, ctr_checks;
    longint t_rst_rise, t_rst_fall;
    logic [7:0] d_prev;

    // Integration and hg of each frame, as the outputs give them and as a scenario expects them
    int     d_periods;
    int     d_sh1_fall;
    int     d_integration[$], d_hg[$];
    int     want_integration[$], want_hg[$];

    int unsigned seed;

    function automatic string outputs_text(logic [7:0] v, logic h);
        return $sformatf("pd %b rst %b sh1 %b sh2 %b tst %b arm %b busy %b valid %b hg %b",
                         v[7], v[6], v[5], v[4], v[3], v[2], v[1], v[0], h);
    endfunction

    task automatic fail(input string what);
        failures++;
        if (shown < SHOWN) begin
            shown++;
            $display("FAIL at %0d ns in %s: %s", $time, sc_name, what);
        end else if (shown == SHOWN) begin
            shown++;
            $display("(further failures are counted, not printed)");
        end
    endtask

    task automatic model_reset();
        m_mode    = M_IDLE;
        m_test    = 1'b0;
        m_pos     = 0;
        m_req     = 1'b0;
        m_frame_1 = 1'b0;
        m_frame_2 = 1'b0;
        m_test_1  = 1'b0;
        m_test_2  = 1'b0;
        m_gain_1  = 1'b0;
        m_gain_2  = 1'b0;
        m_short_1 = 1'b0;
        m_short_2 = 1'b0;
        m_short   = 1'b0;
        m_hg      = 1'b0;
        m_out     = OUT_POWER_DOWN;
        m_ctr     = 1'b0;
    endtask

    task automatic model_start(input bit is_test);
        m_mode       = M_FRAME;
        m_test       = is_test;
        m_short      = m_short_2;
        m_hg         = m_gain_2;
        m_pos        = 0;
        m_start_time = $time;
        m_starts++;
        if (is_test) begin
            m_req = 1'b0;
            sc_m_test++;
        end else
            sc_m_normal++;
    endtask

    function automatic logic [7:0] model_outputs();
        case (m_mode)
            M_IDLE:  return OUT_POWER_DOWN;
            M_HOLD:  return OUT_HOLD;
            default: return frame_outputs(m_test, m_short, m_pos);
        endcase
    endfunction

    // Step the model on each rising clock edge
    initial begin
        n_edge   = 0;
        m_starts = 0;
        model_reset();
    end

    always @(posedge clk) begin : model_step
        bit seen;
        n_edge++;
        if (rst_n !== 1'b1)
            model_reset();                                  // rule 7
        else begin
            seen = m_req && (n_edge >= m_req_edge);         // rule 3
            case (m_mode)
                M_FRAME: begin
                    m_pos++;
                    if (m_pos == frame_periods(m_test, m_short)) begin
                        if (seen)
                            model_start(1'b1);              // rule 3, rule 6
                        else if (m_test && m_test_2) begin
                            m_mode = M_HOLD;                // rule 6
                            sc_m_hold++;
                        end else
                            m_mode = M_IDLE;
                    end
                end
                M_IDLE:
                    if (seen)
                        model_start(1'b1);                  // rule 3, rule 4
                    else if (m_frame_2)
                        model_start(1'b0);                  // rule 2
                M_HOLD:
                    if (seen)
                        model_start(1'b1);                  // rule 6
                    else if (!m_test_2)
                        m_mode = M_IDLE;                    // rule 6
            endcase
            m_frame_2 = m_frame_1;
            m_frame_1 = (frame === 1'b1);
            m_test_2  = m_test_1;
            m_test_1  = (test === 1'b1);
            m_gain_2  = m_gain_1;
            m_gain_1  = (gain === 1'b1);
            m_short_2 = m_short_1;
            m_short_1 = (short === 1'b1);
        end
        m_out = model_outputs();
    end

    always @(negedge rst_n)
        model_reset();                                      // rule 7

    // Step the model's ctr on each falling clock edge
    always @(negedge clk)
        if (rst_n !== 1'b1 || m_mode != M_FRAME)
            m_ctr = 1'b0;
        else
            m_ctr = frame_ctr(m_test, m_short, m_pos);

    // Take each rising edge on test as the rules say
    always @(posedge test) begin
        if ($time % PERIOD == HALF)
            fail("the bench raised test on a clock edge");
        if (rst_n !== 1'b1)
            ;                                               // rule 7
        else if (m_req)
            ;                                               // rule 5, joins the waiting request
        else if (m_mode == M_FRAME && m_test && m_pos == 0)
            ;                                               // rule 5, joins this test frame
        else begin
            m_req      = 1'b1;                              // rule 3
            m_req_edge = n_edge + 3;
        end
    end

    always @(frame)
        if ($time % PERIOD == HALF)
            fail("the bench moved frame on a clock edge");

    always @(gain or short)
        if ($time % PERIOD == HALF)
            fail("the bench moved a mode pin on a clock edge");

    // Compare in the middle of every period, and count frames and holds
    task automatic compare(input string where);
        logic [7:0] got;
        got = {pd, rst, sh1, sh2, tst, arm, busy, valid};
        sc_checks++;
        total_checks++;
        if (got !== m_out || hg !== m_hg) begin
            sc_bad++;
            fail($sformatf("%s: expected %s, got %s", where, outputs_text(m_out, m_hg), outputs_text(got, hg)));
        end
    endtask

    // Check ctr against the model, and that it is high only while awake and with
    // neither test plate on vth
    task automatic compare_ctr(input string where);
        sc_ctr_checks++;
        ctr_checks++;
        if (ctr !== m_ctr) begin
            sc_ctr_bad++;
            fail($sformatf("%s: expected ctr %b, got %b", where, m_ctr, ctr));
        end else if (ctr === 1'b1 && {pd, tst, arm} !== 3'b000) begin
            sc_ctr_bad++;
            fail($sformatf("%s: ctr high with %s", where, outputs_text({pd, rst, sh1, sh2, tst, arm, busy, valid}, hg)));
        end
    endtask

    // Check ctr in each half of every period, away from both clock edges
    always @(posedge clk) begin
        #(PERIOD / 4);
        compare_ctr("ctr before the falling edge");
        #(PERIOD / 2);
        compare_ctr("ctr after the falling edge");
    end

    // Time each edge of ctr from the edge of rst before it
    // ctr must rise half a period after reset opens and fall half a period after
    // it closes, with pd low. Only rst_n may take it low at any other time.
    always @(posedge rst)
        t_rst_rise = $time;

    always @(negedge rst)
        t_rst_fall = $time;

    always @(posedge ctr) begin
        sc_ctr_rises++;
        if (rst !== 1'b0 || pd !== 1'b0 || $time != t_rst_fall + HALF)
            fail($sformatf("ctr rose %0d ns after rst fell, with pd %b and rst %b",
                           $time - t_rst_fall, pd, rst));
    end

    always @(negedge ctr)
        if (rst_n === 1'b1) begin
            sc_ctr_falls++;
            if (rst !== 1'b1 || pd !== 1'b0 || $time != t_rst_rise + HALF)
                fail($sformatf("ctr fell %0d ns after rst rose, with pd %b and rst %b",
                               $time - t_rst_rise, pd, rst));
        end

    initial begin
        t_rst_rise = 0;
        t_rst_fall = 0;
        d_prev     = OUT_POWER_DOWN;
        d_periods  = 0;
        d_sh1_fall = 0;
    end

    always @(negedge clk) begin : check_period
        logic [7:0] got;
        bit is_wake, was_wake;
        compare("outputs");
        got      = {pd, rst, sh1, sh2, tst, arm, busy, valid};
        d_periods++;
        // Time each integration from the fall of sh1 to the fall of sh2 that ends the signal sample
        if (got[5] === 1'b0 && d_prev[5] === 1'b1)
            d_sh1_fall = d_periods;
        if (got[4] === 1'b0 && d_prev[4] === 1'b1 && d_prev[5] === 1'b0) begin
            d_integration.push_back(d_periods - d_sh1_fall);
            d_hg.push_back(hg);
        end
        // The wake differs from the hold only in busy
        is_wake  = (got[7:4] === 4'b0111) && (got[1] === 1'b1);
        was_wake = (d_prev[7:4] === 4'b0111) && (d_prev[1] === 1'b1);
        if (is_wake && !was_wake) begin
            if (got[2] === 1'b1)
                sc_d_test++;
            else
                sc_d_normal++;
        end
        if (got === OUT_HOLD && d_prev !== OUT_HOLD)
            sc_d_hold++;
        d_prev = got;
    end

    // Bound the whole run
    initial begin
        repeat (RUN_LIMIT) @(posedge clk);
        sc_name = "the run";
        fail($sformatf("the run passed %0d periods and was stopped", RUN_LIMIT));
        $display("failures = %0d", failures);
        $finish(0);
    end

    // Scenario bookkeeping
    task automatic begin_scenario(input string name);
        sc_name     = name;
        sc_checks   = 0;
        sc_bad      = 0;
        sc_m_normal = 0;
        sc_m_test   = 0;
        sc_m_hold   = 0;
        sc_d_normal = 0;
        sc_d_test   = 0;
        sc_d_hold   = 0;
        sc_ctr_checks = 0;
        sc_ctr_bad    = 0;
        sc_ctr_rises  = 0;
        sc_ctr_falls  = 0;
        d_integration.delete();
        d_hg.delete();
        want_integration.delete();
        want_hg.delete();
    endtask

    // Expect a frame with this integration and hg, in the order the frames run
    task automatic expect_frame(input int periods, input bit level);
        want_integration.push_back(periods);
        want_hg.push_back(level);
    endtask

    // Compare each frame's integration and hg with those the scenario expects
    task automatic check_frames();
        int n;
        n = d_integration.size();
        if (n != want_integration.size())
            fail($sformatf("%0d signal samples in place of %0d", n, want_integration.size()));
        if (want_integration.size() < n)
            n = want_integration.size();
        for (int i = 0; i < n; i++) begin
            frame_checks++;
            if (d_integration[i] != want_integration[i] || d_hg[i] != want_hg[i])
                fail($sformatf("frame %0d integrated for %0d periods with hg %0d, expected %0d periods with hg %0d",
                               i + 1, d_integration[i], d_hg[i], want_integration[i], want_hg[i]));
        end
        $display("%s: %0d frames checked for integration and hg", sc_name, n);
    endtask

    // Compare the frames and holds of a scenario with those that its rules give
    task automatic end_scenario(input int want_normal, input int want_test, input int want_hold);
        settle();
        if (sc_m_normal != want_normal || sc_m_test != want_test || sc_m_hold != want_hold)
            fail($sformatf("the model gave %0d normal frames, %0d test frames and %0d holds, the rules %0d, %0d and %0d",
                           sc_m_normal, sc_m_test, sc_m_hold, want_normal, want_test, want_hold));
        count_frames("normal frame", sc_d_normal, want_normal);
        count_frames("test frame", sc_d_test, want_test);
        count_frames("hold", sc_d_hold, want_hold);
        if (want_integration.size() > 0)
            check_frames();
        $display("%s: %0d period checks of 9 outputs, %0d mismatching; %0d of %0d normal frames, %0d of %0d test frames, %0d of %0d holds",
                 sc_name, sc_checks, sc_bad, sc_d_normal, want_normal, sc_d_test, want_test, sc_d_hold, want_hold);
        $display("%s: %0d half-period checks of ctr, %0d mismatching; ctr rose %0d times and fell %0d times with reset closed",
                 sc_name, sc_ctr_checks, sc_ctr_bad, sc_ctr_rises, sc_ctr_falls);
    endtask

    // Count each missing or extra frame or hold as one failure
    task automatic count_frames(input string what, input int got, input int want);
        string word;
        word = got < want ? "missing" : "extra";
        for (int i = 0; i < (got < want ? want - got : got - want); i++)
            fail($sformatf("%s %s (%0d in place of %0d)", word, what, got, want));
    endtask

    // Wait until model and sequencer rest in power-down with no request
    task automatic settle();
        int quiet = 0;
        for (int i = 0; i < SETTLE_LIMIT && quiet < 3; i++) begin
            @(posedge clk);
            #1;
            if (m_mode == M_IDLE && !m_req && !m_frame_1 && !m_frame_2 && frame === 1'b0
                && test === 1'b0 && pd === 1'b1 && busy === 1'b0)
                quiet++;
            else
                quiet = 0;
        end
        if (quiet < 3)
            fail($sformatf("no rest in power-down within %0d periods (hung)", SETTLE_LIMIT));
    endtask

    // Wait for a frame start after the count c0, up to limit periods; return 1 ns after its edge
    task automatic wait_start(input int c0, input int limit, output bit ok);
        ok = 1'b0;
        for (int i = 0; i < limit && !ok; i++) begin
            if (m_starts != c0)
                ok = 1'b1;
            else begin
                @(posedge clk);
                #1;
            end
        end
        if (!ok && m_starts != c0)
            ok = 1'b1;
        if (!ok)
            fail($sformatf("no frame started within %0d periods", limit));
    endtask

    // Wait for the model's hold, up to limit periods
    task automatic wait_hold(input int limit, output bit ok);
        ok = (m_mode == M_HOLD);
        for (int i = 0; i < limit && !ok; i++) begin
            @(posedge clk);
            #1;
            ok = (m_mode == M_HOLD);
        end
        if (!ok)
            fail($sformatf("no hold within %0d periods", limit));
    endtask

    `include "go_to.svh"

    // Move to phase ph (1 to PERIOD - 1 ns) after the next rising edge
    task automatic after_edge(input longint ph);
        longint now, next;
        now  = $time;
        next = now - (now + PERIOD - HALF) % PERIOD + PERIOD;
        go_to(next + ph);
    endtask

    // Drive a pulse of len ns from now, ending off a clock edge
    task automatic pulse_test(input longint len);
        longint now;
        now = $time;
        if ((now + len) % PERIOD == HALF)
            len = len + 1;
        test = 1'b1;
        #(len);
        test = 1'b0;
    endtask

    task automatic pulse_frame(input longint len);
        longint now;
        now = $time;
        if ((now + len) % PERIOD == HALF)
            len = len + 1;
        frame = 1'b1;
        #(len);
        frame = 1'b0;
    endtask

    function automatic longint rnd(input longint lo, input longint hi);
        return lo + $urandom_range(hi - lo, 0);
    endfunction

    function automatic longint phase();
        return rnd(1, PERIOD - 1);
    endfunction

    function automatic longint pulse_len();
        return rnd(20, 3 * PERIOD);
    endfunction

    // Raise test at a random phase and wait for its test frame to start
    task automatic start_test_frame(output bit ok);
        int c0;
        c0 = m_starts;
        after_edge(phase());
        test = 1'b1;
        wait_start(c0, START_LIMIT, ok);
    endtask

    // Structured scenarios
    task automatic normal_frames();
        int c0;
        bit ok;
        begin_scenario("normal frames");
        for (int i = 0; i < 3; i++) begin
            after_edge(phase());
            pulse_frame(PERIOD);                            // across one rising edge
            settle();
        end
        after_edge(rnd(1, PERIOD - 21));
        pulse_frame(20);                                    // across no rising edge: no frame (rule 2)
        settle();
        after_edge(PERIOD - 10);
        pulse_frame(20);                                    // 20 ns across a rising edge: one frame
        settle();
        c0 = m_starts;
        after_edge(phase());
        frame = 1'b1;                                       // held into the frame
        wait_start(c0, START_LIMIT, ok);
        go_to(m_start_time + 100 * PERIOD + phase());
        frame = 1'b0;
        end_scenario(5, 0, 0);
    endtask

    task automatic test_frames();
        begin_scenario("test frames");
        after_edge(phase());
        pulse_test(20);
        settle();
        after_edge(phase());
        pulse_test(5000);
        settle();
        after_edge(phase());
        pulse_test(2 * PERIOD);
        settle();
        after_edge(phase());
        pulse_test(3 * PERIOD);
        end_scenario(0, 4, 0);
    endtask

    task automatic hold_while_test_high();
        int c0, lt;
        bit ok;
        lt = frame_periods(1'b1);
        begin_scenario("hold while test stays high");
        // Hold, a frame request that waits in it, then the frame after test falls
        start_test_frame(ok);
        wait_hold(2 * lt, ok);
        go_to($time + 10 * PERIOD + phase());
        frame = 1'b1;
        go_to($time + 10 * PERIOD + phase());
        c0 = m_starts;
        test = 1'b0;
        wait_start(c0, START_LIMIT, ok);
        go_to($time + PERIOD);
        frame = 1'b0;
        settle();
        // test falls just after the edge two periods before read-out ends: one period of hold
        start_test_frame(ok);
        go_to(m_start_time + (lt - 2) * PERIOD + phase());
        test = 1'b0;
        settle();
        // test falls just before that edge: no hold
        start_test_frame(ok);
        go_to(m_start_time + (lt - 3) * PERIOD + phase());
        test = 1'b0;
        settle();
        // test rises in a normal frame and stays high: the hold follows the test frame only
        c0 = m_starts;
        after_edge(phase());
        pulse_frame(PERIOD);
        wait_start(c0, START_LIMIT, ok);
        go_to(m_start_time + 100 * PERIOD + phase());
        test = 1'b1;
        c0 = m_starts;
        wait_start(c0, START_LIMIT, ok);
        wait_hold(2 * lt, ok);
        go_to($time + 5 * PERIOD + phase());
        test = 1'b0;
        settle();
        // A frame pulse that ends in the hold is not stored: no frame after it (rule 2, rule 6)
        start_test_frame(ok);
        wait_hold(2 * lt, ok);
        go_to($time + 2 * PERIOD + phase());
        pulse_frame(2 * PERIOD);
        go_to($time + 5 * PERIOD + phase());
        test = 1'b0;
        end_scenario(2, 5, 4);
    endtask

    task automatic back_to_back();
        int c0;
        bit ok;
        begin_scenario("frames back to back");
        // frame held high for three frames
        c0 = m_starts;
        after_edge(phase());
        frame = 1'b1;
        wait_start(c0, START_LIMIT, ok);
        wait_start(c0 + 1, START_LIMIT, ok);
        wait_start(c0 + 2, START_LIMIT, ok);
        go_to(m_start_time + 10 * PERIOD + phase());
        frame = 1'b0;
        settle();
        // A test edge in a test frame: a second test frame straight after
        c0 = m_starts;
        after_edge(phase());
        pulse_test(1000);
        wait_start(c0, START_LIMIT, ok);
        go_to(m_start_time + 5 * PERIOD + phase());
        pulse_test(1000);
        settle();
        // frame held high, a test edge in the second frame: N, N, T, N
        c0 = m_starts;
        after_edge(phase());
        frame = 1'b1;
        wait_start(c0, START_LIMIT, ok);
        wait_start(c0 + 1, START_LIMIT, ok);
        go_to(m_start_time + 50 * PERIOD + phase());
        pulse_test(1000);
        wait_start(c0 + 2, START_LIMIT, ok);
        wait_start(c0 + 3, START_LIMIT, ok);
        go_to(m_start_time + 10 * PERIOD + phase());
        frame = 1'b0;
        end_scenario(6, 3, 0);
    endtask

    task automatic reset_mid_frame();
        int c0, ln, lt;
        bit ok;
        ln = frame_periods(1'b0);
        lt = frame_periods(1'b1);
        begin_scenario("reset in mid-frame");
        // Normal frames cut by reset at random phases
        for (int i = 0; i < 8; i++) begin
            c0 = m_starts;
            after_edge(phase());
            pulse_frame(PERIOD);
            wait_start(c0, START_LIMIT, ok);
            go_to(m_start_time + rnd(1, ln - 1) * PERIOD + phase());
            rst_n = 1'b0;
            #1;
            compare("outputs 1 ns after rst_n fell");
        compare_ctr("ctr 1 ns after rst_n fell");
            go_to($time + rnd(1, 3 * PERIOD));
            rst_n = 1'b1;
            settle();
        end
        // A test frame with a waiting request, cut by reset: the request is dropped
        c0 = m_starts;
        after_edge(phase());
        pulse_test(1000);
        wait_start(c0, START_LIMIT, ok);
        go_to(m_start_time + 3 * PERIOD + phase());
        pulse_test(1000);
        go_to(m_start_time + 10 * PERIOD + phase());
        rst_n = 1'b0;
        #1;
        compare("outputs 1 ns after rst_n fell");
        compare_ctr("ctr 1 ns after rst_n fell");
        go_to($time + PERIOD);
        rst_n = 1'b1;
        settle();
        // Reset in the hold, released with test still high
        start_test_frame(ok);
        wait_hold(2 * lt, ok);
        go_to($time + 3 * PERIOD + phase());
        rst_n = 1'b0;
        #1;
        compare("outputs 1 ns after rst_n fell");
        compare_ctr("ctr 1 ns after rst_n fell");
        go_to($time + 2 * PERIOD);
        rst_n = 1'b1;
        go_to($time + 10 * PERIOD);
        test = 1'b0;
        settle();
        // frame held high across reset: a new frame after release
        c0 = m_starts;
        after_edge(phase());
        frame = 1'b1;
        wait_start(c0, START_LIMIT, ok);
        go_to(m_start_time + rnd(1, ln - 1) * PERIOD + phase());
        rst_n = 1'b0;
        #1;
        compare("outputs 1 ns after rst_n fell");
        compare_ctr("ctr 1 ns after rst_n fell");
        go_to($time + rnd(1, 3 * PERIOD));
        c0 = m_starts;
        rst_n = 1'b1;
        wait_start(c0, START_LIMIT, ok);
        go_to($time + 10 * PERIOD);
        frame = 1'b0;
        settle();
        // test rising while rst_n is low, and high as rst_n rises: no request
        after_edge(phase());
        rst_n = 1'b0;
        go_to($time + PERIOD);
        pulse_test(1000);
        go_to($time + PERIOD);
        test = 1'b1;
        go_to($time + PERIOD);
        rst_n = 1'b1;
        go_to($time + 5 * PERIOD);
        test = 1'b0;
        end_scenario(10, 2, 1);
    endtask

    task automatic test_with_frame();
        longint base;
        int want_normal, want_test, c0;
        bit ok;
        want_normal = 0;
        want_test   = 0;
        begin_scenario("test pulse with a frame request");
        // Test edge d periods after the frame's rise, each one period long pulse
        for (int d = -2; d <= 2; d++) begin
            after_edge(1);
            base = $time;
            fork
                begin
                    go_to(base + 2 * PERIOD + rnd(1, PERIOD - 2));
                    pulse_frame(PERIOD);
                end
                begin
                    go_to(base + (2 + d) * PERIOD + rnd(1, PERIOD - 2));
                    pulse_test(1000);
                end
            join
            settle();
            want_test++;                                    // rule 3
            if (d >= 1)
                want_normal++;                              // rule 2, and for d <= 0 rule 4, and frame fell
        end
        // Both in the same period, with frame held high: a normal frame follows the test frame
        after_edge(1);
        base = $time;
        c0 = m_starts;
        fork
            begin
                go_to(base + PERIOD + rnd(1, PERIOD - 2));
                frame = 1'b1;
            end
            begin
                go_to(base + PERIOD + rnd(1, PERIOD - 2));
                pulse_test(1000);
            end
        join
        wait_start(c0, START_LIMIT, ok);
        wait_start(c0 + 1, START_LIMIT, ok);
        go_to($time + 10 * PERIOD);
        frame = 1'b0;
        want_test++;
        want_normal++;
        end_scenario(want_normal, want_test, 0);
    endtask

    task automatic mode_pins();
        int c0, ln;
        bit ok;
        ln = frame_periods(1'b0);
        begin_scenario("mode pins latched as each frame wakes");

        // Set in power-down ahead of the request
        after_edge(phase());
        gain  = 1'b1;
        short = 1'b1;
        go_to($time + 3 * PERIOD);
        pulse_frame(PERIOD);
        settle();
        expect_frame(SHORT_INTEGRATION, 1'b1);

        // Moved in the period where frame rises: taken by that frame
        after_edge(rnd(1, HALF));
        gain  = 1'b0;
        short = 1'b0;
        go_to($time + rnd(1, HALF - 2));
        pulse_frame(PERIOD);
        settle();
        expect_frame(INTEGRATION, 1'b0);

        // Moved one period after frame rises: left for the next frame
        after_edge(phase());
        pulse_frame(PERIOD);
        gain  = 1'b1;
        short = 1'b1;
        settle();
        expect_frame(INTEGRATION, 1'b0);
        after_edge(phase());
        pulse_frame(PERIOD);
        settle();
        expect_frame(SHORT_INTEGRATION, 1'b1);
        gain  = 1'b0;
        short = 1'b0;

        // Moved in mid-frame with frame held high: only the next frame changes
        // The second frame wakes on edge ln + 1 of the first, so a pin moved
        // after edge ln - 2 is taken and one moved after edge ln - 1 is not.
        c0 = m_starts;
        after_edge(phase());
        frame = 1'b1;
        wait_start(c0, START_LIMIT, ok);
        go_to(m_start_time + 100 * PERIOD + phase());
        gain = 1'b1;
        go_to(m_start_time + (ln - 2) * PERIOD + phase());
        short = 1'b1;
        go_to(m_start_time + (ln - 1) * PERIOD + phase());
        gain = 1'b0;
        wait_start(c0 + 1, START_LIMIT, ok);
        go_to($time + rnd(1, PERIOD - 3));
        short = 1'b0;
        go_to(m_start_time + 40 * PERIOD + phase());
        wait_start(c0 + 2, START_LIMIT, ok);
        go_to(m_start_time + 10 * PERIOD + phase());
        frame = 1'b0;
        settle();
        expect_frame(INTEGRATION, 1'b0);
        expect_frame(SHORT_INTEGRATION, 1'b1);
        expect_frame(INTEGRATION, 1'b0);

        // Moved in the hold: taken by the test frame that starts from it
        start_test_frame(ok);
        wait_hold(2 * frame_periods(1'b1), ok);
        go_to($time + 2 * PERIOD + phase());
        gain  = 1'b1;
        short = 1'b1;
        go_to($time + 3 * PERIOD);
        after_edge(rnd(1, HALF));
        test = 1'b0;
        go_to($time + rnd(20, HALF - 2));
        c0 = m_starts;
        test = 1'b1;
        wait_start(c0, START_LIMIT, ok);
        wait_hold(2 * frame_periods(1'b1), ok);
        go_to($time + 2 * PERIOD + phase());
        test = 1'b0;
        settle();
        expect_frame(TEST_INTEGRATION, 1'b0);
        expect_frame(TEST_INTEGRATION, 1'b1);

        // Moved during a frame whose read-out runs straight into a test frame
        c0 = m_starts;
        after_edge(phase());
        pulse_frame(PERIOD);
        wait_start(c0, START_LIMIT, ok);
        go_to(m_start_time + 20 * PERIOD + phase());
        gain = 1'b0;
        pulse_test(1000);
        settle();
        expect_frame(SHORT_INTEGRATION, 1'b1);
        expect_frame(TEST_INTEGRATION, 1'b0);
        short = 1'b0;
        c0 = m_starts;
        after_edge(phase());
        pulse_frame(PERIOD);
        wait_start(c0, START_LIMIT, ok);
        go_to(m_start_time + 150 * PERIOD + phase());
        gain = 1'b1;
        pulse_test(1000);
        settle();
        expect_frame(INTEGRATION, 1'b0);
        expect_frame(TEST_INTEGRATION, 1'b1);
        gain = 1'b0;
        end_scenario(9, 4, 2);
    endtask

    // Mode pins moved at random with frame held high, and a test pulse in some frames
    task automatic random_modes(input int frames);
        int c0, len, gain_at, short_at, test_at, pulses;
        longint start;
        bit ok;
        pulses = 0;
        begin_scenario($sformatf("random mode pins over %0d frames", frames));
        c0 = m_starts;
        after_edge(phase());
        frame = 1'b1;
        for (int i = 0; i < frames; i++) begin
            wait_start(c0 + i, START_LIMIT, ok);
            start    = m_start_time;
            len      = frame_periods(m_test, m_short);
            gain_at  = rnd(0, len - 1);
            short_at = rnd(0, len - 1);
            test_at  = (i < frames - 1 && rnd(0, 2) == 0) ? rnd(2, len - 6) : -1;
            for (int k = 0; k < len; k++) begin
                if (k == gain_at) begin
                    go_to(start + k * PERIOD + phase());
                    gain = !gain;
                end
                if (k == short_at) begin
                    go_to(start + k * PERIOD + phase());
                    short = !short;
                end
                if (k == test_at) begin
                    go_to(start + k * PERIOD + phase());
                    pulse_test(pulse_len());
                    pulses++;
                end
            end
        end
        go_to(m_start_time + 10 * PERIOD + phase());
        frame = 1'b0;
        settle();
        after_edge(phase());
        gain  = 1'b0;
        short = 1'b0;
        end_scenario(frames - pulses, pulses, 0);
    endtask

    // Random test pulses in each context
    task automatic random_pulses(input int ctx, input int count);
        int c0, ln, lt, want_normal, want_test, want_hold;
        longint k, t;
        bit ok, is_test;
        string names[CONTEXTS];
        names[0] = "idle";
        names[1] = "normal frames";
        names[2] = "test frames";
        names[3] = "read-out";
        names[4] = "the hold";
        ln = frame_periods(1'b0);
        lt = frame_periods(1'b1);
        want_normal = 0;
        want_test   = 0;
        want_hold   = 0;
        begin_scenario($sformatf("random test pulses during %s (%0d pulses)", names[ctx], count));
        for (int i = 0; i < count; i++) begin
            c0 = m_starts;
            case (ctx)
                0: begin
                    go_to($time + rnd(0, 5) * PERIOD);
                    after_edge(phase());
                    pulse_test(pulse_len());
                    want_test++;
                end
                1: begin
                    after_edge(phase());
                    pulse_frame(PERIOD);
                    wait_start(c0, START_LIMIT, ok);
                    go_to(m_start_time + rnd(0, ln - 5) * PERIOD + phase());
                    pulse_test(pulse_len());
                    want_normal++;
                    want_test++;
                end
                2: begin
                    after_edge(phase());
                    pulse_test(rnd(20, 2 * PERIOD));
                    wait_start(c0, START_LIMIT, ok);
                    t = m_start_time + rnd(0, lt - 5) * PERIOD + phase();
                    if (t < $time + 20)
                        t = $time + 20;
                    go_to(t);
                    pulse_test(pulse_len());
                    want_test++;
                    if (t < m_start_time + PERIOD)
                        ;                                   // rule 5, joins its frame
                    else
                        want_test++;
                end
                3: begin
                    is_test = i % 2;
                    after_edge(phase());
                    if (is_test)
                        pulse_test(rnd(20, 2 * PERIOD));
                    else
                        pulse_frame(PERIOD);
                    wait_start(c0, START_LIMIT, ok);
                    k = (is_test ? lt : ln) - 4 + rnd(0, 3);
                    go_to(m_start_time + k * PERIOD + phase());
                    pulse_test(pulse_len());
                    if (is_test)
                        want_test++;
                    else
                        want_normal++;
                    want_test++;
                end
                4: begin
                    after_edge(phase());
                    test = 1'b1;
                    wait_start(c0, START_LIMIT, ok);
                    wait_hold(2 * lt, ok);
                    go_to($time + rnd(0, 4) * PERIOD + phase());
                    test = 1'b0;                            // a low pulse in the hold
                    go_to($time + pulse_len());
                    pulse_test(pulse_len());
                    want_test += 2;
                    want_hold++;
                end
            endcase
            settle();
        end
        end_scenario(want_normal, want_test, want_hold);
    endtask

    // Run
    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        $display("sequencer bench, seed %0d, %0d random test pulses", seed, PULSES);
        void'($urandom(seed));
        failures     = 0;
        shown        = 0;
        total_checks = 0;
        frame_checks = 0;
        ctr_checks   = 0;
        begin_scenario("reset at time zero");
        rst_n = 1'b0;
        frame = 1'b0;
        test  = 1'b0;
        gain  = 1'b0;
        short = 1'b0;
        go_to(3 * PERIOD + 1000);
        rst_n = 1'b1;
        end_scenario(0, 0, 0);
        normal_frames();
        test_frames();
        hold_while_test_high();
        back_to_back();
        reset_mid_frame();
        test_with_frame();
        mode_pins();
        for (int ctx = 0; ctx < CONTEXTS; ctx++)
            random_pulses(ctx, PULSES / CONTEXTS);
        random_modes(MODE_FRAMES);
        $display("%0d period checks, %0d ctr checks and %0d frame checks in all", total_checks, ctr_checks, frame_checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
