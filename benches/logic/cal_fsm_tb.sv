`timescale 1ns / 1ps

// Front-end offset against the trim codes, as the comparator sees it.
module front_end_model #(
    parameter real FINE_UA         = 0.5,     // differential input per fine code
    parameter real ROUND_COARSE_UA = 1.0,     // coarse rounding unit, into iout_rep
    parameter real ROUND_FINE_UA   = 0.25,    // fine rounding unit, into iout_rep
    parameter real TEST_UA         = 1.25,    // test units, into iout_sig
    parameter real SETTLE_NS       = 20.0,    // chain settles within 25 ns of a code change
    parameter real DECIDE_NS       = 8.0      // StrongARM decision, 10 ns at most
) (
    input  logic [5:0] code,
    input  logic [2:0] fine,
    input  logic       round_coarse,
    input  logic       round_fine,
    input  logic       test,
    input  logic       cmp_clk,
    input  logic       cmp_en,
    output logic       cmp
);

    real offset_ua;                        // output offset at the zero trim, set by the testbench
    real coarse_ua [0:63];                 // coarse DAC against code, zero at 32, set by the testbench

    logic [5:0] settled_code;
    logic [2:0] settled_fine;
    logic       settled_round_coarse;
    logic       settled_round_fine;
    logic       settled_test;

    always @(code)         settled_code         <= #(SETTLE_NS) code;
    always @(fine)         settled_fine         <= #(SETTLE_NS) fine;
    always @(round_coarse) settled_round_coarse <= #(SETTLE_NS) round_coarse;
    always @(round_fine)   settled_round_fine   <= #(SETTLE_NS) round_fine;
    always @(test)         settled_test         <= #(SETTLE_NS) test;

    function automatic real out_ua();
        return offset_ua + coarse_ua[settled_code] + FINE_UA * ($itor(settled_fine) - 3.0)
             - (settled_round_coarse ? ROUND_COARSE_UA : 0.0)
             - (settled_round_fine ? ROUND_FINE_UA : 0.0)
             + (settled_test ? TEST_UA : 0.0);
    endfunction

    // The latch only fires while enabled, and the SR latch holds the decision in between.
    initial cmp = 1'bx;

    always @(posedge (cmp_clk & cmp_en))
        cmp <= #(DECIDE_NS) (out_ua() > 0.0);

endmodule


// Limiting amplifier and loss-of-signal comparator against their trims, threshold shorted.
module receiver_model #(
    parameter real LA_STEP_MV    = 1.0,     // la_trim step at the limiting amplifier input
    parameter real LA_ROUND_MV   = 0.5,     // half step while round (test) is high
    parameter real LOS_STEP_MV   = 1.0,     // los_trim step of the reference
    parameter real LOS_MID_MV    = 5.0,     // reference at los_trim 1000
    parameter real TEST_MV       = 4.5,     // 1.25 uA test current at thp - thn
    parameter real LA_SETTLE_NS  = 30.0,
    parameter real LOS_SETTLE_NS = 40.0     // the front end takes longer to follow the test current
) (
    input  logic [3:0] la_trim,
    input  logic [3:0] los_trim,
    input  logic       test,
    output logic       decision,
    output logic       los_raw
);

    real la_offset_mv;                     // limiting amplifier input at la_trim 1000, set by the testbench
    real dark_mv;                          // thp - thn without the test current, set by the testbench

    logic [3:0] settled_la_trim;
    logic [3:0] settled_los_trim;
    logic       settled_round;
    logic       settled_test;

    always @(la_trim)  settled_la_trim  <= #(LA_SETTLE_NS) la_trim;
    always @(test)     settled_round    <= #(LA_SETTLE_NS) test;
    always @(los_trim) settled_los_trim <= #(LOS_SETTLE_NS) los_trim;
    always @(test)     settled_test     <= #(LOS_SETTLE_NS) test;

    initial begin
        decision = 1'bx;
        los_raw = 1'bx;
    end

    always @(settled_la_trim or settled_round or la_offset_mv)
        if ((^settled_la_trim) !== 1'bx && settled_round !== 1'bx)
            decision = la_offset_mv + LA_STEP_MV * ($itor(settled_la_trim) - 8.0)
                       - (settled_round ? LA_ROUND_MV : 0.0) > 0.0;

    always @(settled_los_trim or settled_test or dark_mv)
        if ((^settled_los_trim) !== 1'bx && settled_test !== 1'bx)
            los_raw = dark_mv + (settled_test ? TEST_MV : 0.0)
                      < LOS_MID_MV + LOS_STEP_MV * ($itor(settled_los_trim) - 8.0);

endmodule


module cal_fsm_tb;

    localparam real PERIOD_NS       = 50.0;
    localparam real STEP_UA         = 2.0;
    localparam real FINE_UA         = 0.5;
    localparam real ROUND_COARSE_UA = 1.0;
    localparam real ROUND_FINE_UA   = 0.25;
    localparam real MARGIN_UA       = 0.02;    // either side of a threshold
    localparam real LA_STEP_MV      = 1.0;
    localparam real LA_ROUND_MV     = 0.5;
    localparam real LOS_STEP_MV     = 1.0;
    localparam real LOS_MID_MV      = 5.0;
    localparam real TEST_MV         = 4.5;
    localparam real MARGIN_MV       = 0.02;
    localparam int  FIRST_FIRE      = 13;
    localparam int  FINE_START      = 24;
    localparam int  TRIM_START      = 30;
    localparam int  TRIM_END        = 42;
    localparam int  DONE_EDGE       = 43;
    localparam int  HOLD_EDGES      = 40;
    localparam int  MAX_REPORTS     = 30;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic       cmp_model;
    logic       decision;
    logic       decision_model;
    logic       los_raw;
    logic       los_raw_model;
    logic [5:0] code;
    logic [2:0] fine;
    logic [3:0] la_trim;
    logic [3:0] los_trim;
    logic       round_coarse;
    logic       round_fine;
    logic       test;
    logic       cmp_clk;
    logic       cmp_en;
    logic       done;

    // Inputs driven by the testbench instead of the models
    logic       disturb = 1'b0;
    logic       disturb_cmp = 1'b0;
    logic       disturb_decision = 1'b0;
    logic       disturb_los_raw = 1'b0;
    logic       toggle_receiver = 1'b0;    // decision and los_raw only, before the trims
    logic       scripted = 1'b0;
    logic       script_decision = 1'b0;
    logic       script_los_raw = 1'b0;

    int failures = 0;
    int checks = 0;
    int calibrations = 0;
    int fine_low_end = 0;                  // finished calibrations per fine end
    int fine_high_end = 0;
    int fine_high_in_range = 0;
    int la_trim_ends [2] = '{0, 0};        // finished calibrations at trim code 0 and 15
    int los_trim_ends [2] = '{0, 0};
    int either_outcomes [2] = '{0, 0};     // bits decided 0 and 1 on an input that moved with the edge
    string dac_name = "ideal";

    always #(PERIOD_NS / 2) clk = ~clk;

    assign cmp = disturb ? disturb_cmp : cmp_model;
    assign decision = disturb || toggle_receiver ? disturb_decision
                    : scripted ? script_decision : decision_model;
    assign los_raw = disturb || toggle_receiver ? disturb_los_raw
                   : scripted ? script_los_raw : los_raw_model;

    front_end_model #(
        .FINE_UA         (FINE_UA),
        .ROUND_COARSE_UA (ROUND_COARSE_UA),
        .ROUND_FINE_UA   (ROUND_FINE_UA)
    ) front_end (
        .code         (code),
        .fine         (fine),
        .round_coarse (round_coarse),
        .round_fine   (round_fine),
        .test         (test),
        .cmp_clk      (cmp_clk),
        .cmp_en       (cmp_en),
        .cmp          (cmp_model)
    );

    receiver_model #(
        .LA_STEP_MV  (LA_STEP_MV),
        .LA_ROUND_MV (LA_ROUND_MV),
        .LOS_STEP_MV (LOS_STEP_MV),
        .LOS_MID_MV  (LOS_MID_MV),
        .TEST_MV     (TEST_MV)
    ) receiver (
        .la_trim  (la_trim),
        .los_trim (los_trim),
        .test     (test),
        .decision (decision_model),
        .los_raw  (los_raw_model)
    );

    cal_fsm dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .cmp          (cmp),
        .decision     (decision),
        .los_raw      (los_raw),
        .code         (code),
        .fine         (fine),
        .la_trim      (la_trim),
        .los_trim     (los_trim),
        .round_coarse (round_coarse),
        .round_fine   (round_fine),
        .test         (test),
        .cmp_clk      (cmp_clk),
        .cmp_en       (cmp_en),
        .done         (done)
    );

    // SCRIPTED RECEIVER INPUTS
    // Started on the edge that sets a trial. The window values hold from start_ns to stop_ns
    // about the next edge, which is the one the first synchronizer flop samples for that bit,
    // and the complement holds elsewhere.
    logic [3:0] script_la_window;
    logic [3:0] script_los_window;
    logic       script_sampled;            // the window covers the sampling edge
    real        script_start_ns;
    real        script_stop_ns;
    int         script_bit;
    event       script_step;

    always @(script_step) begin
        script_decision = ~script_la_window[script_bit];
        script_los_raw = ~script_los_window[script_bit];
        #(PERIOD_NS + script_start_ns);
        script_decision = script_la_window[script_bit];
        script_los_raw = script_los_window[script_bit];
        #(script_stop_ns - script_start_ns);
        script_decision = ~script_la_window[script_bit];
        script_los_raw = ~script_los_window[script_bit];
    end

    // CHECKING
    // The message is formatted only on a failure, which keeps the run short.
    `define CHECK(ok, what) begin checks++; if (!(ok)) report(what); end

    task automatic report(input string what);
        string script = "";
        failures++;
        if (scripted)
            script = $sformatf(", scripted window %0.2f to %0.2f ns", script_start_ns, script_stop_ns);
        if (failures <= MAX_REPORTS)
            $display("FAIL at %0t, %s DAC, offset %0.3f uA, la %0.3f mV, dark %0.3f mV%s: %s",
                     $time, dac_name, front_end.offset_ua, receiver.la_offset_mv, receiver.dark_mv, script, what);
    endtask

    // Every change of done, test and cmp_en, so that a pulse between two checks is seen
    int done_changes = 0;
    int test_changes = 0;
    int enable_changes = 0;
    always @(done)   done_changes++;
    always @(test)   test_changes++;
    always @(cmp_en) enable_changes++;

    // COARSE DAC
    // A wide step sits between codes wide_code - 1 and wide_code, the others are STEP_UA.
    task automatic set_dac(input string name, input int wide_code, input real wide_ua);
        dac_name = name;
        for (int candidate = 0; candidate < 64; candidate++) begin
            front_end.coarse_ua[candidate] = STEP_UA * (candidate - 32);
            if (wide_code > 32 && candidate >= wide_code)
                front_end.coarse_ua[candidate] += wide_ua - STEP_UA;
            if (wide_code > 0 && wide_code <= 32 && candidate < wide_code)
                front_end.coarse_ua[candidate] -= wide_ua - STEP_UA;
        end
    endtask

    // EXPECTED CODES
    // The rounding search ends on the highest code whose output, less the rounding unit,
    // is not above zero. The DAC is monotonic, so a scan finds it without a binary search.
    function automatic int expected_coarse(input real offset_ua);
        int found = 0;
        for (int candidate = 0; candidate < 64; candidate++)
            if (offset_ua + front_end.coarse_ua[candidate] - ROUND_COARSE_UA <= 0.0)
                found = candidate;
        return found;
    endfunction

    function automatic int expected_fine(input real residual_ua);
        int found = 0;
        for (int candidate = 0; candidate < 8; candidate++)
            if (residual_ua + FINE_UA * (candidate - 3) - ROUND_FINE_UA <= 0.0)
                found = candidate;
        return found;
    endfunction

    function automatic int expected_la(input real la_mv);
        int found = 0;
        for (int candidate = 0; candidate < 16; candidate++)
            if (la_mv + LA_STEP_MV * (candidate - 8) - LA_ROUND_MV <= 0.0)
                found = candidate;
        return found;
    endfunction

    // The highest code whose reference is not above the level, so los_raw stays low.
    function automatic int expected_los(input real level_mv);
        int found = 0;
        for (int candidate = 0; candidate < 16; candidate++)
            if (LOS_MID_MV + LOS_STEP_MV * (candidate - 8) <= level_mv)
                found = candidate;
        return found;
    endfunction

    // Codes after an edge: the bits decided so far, the next trial bit set, the rest clear.
    function automatic logic [5:0] code_after(input int clock_edge, input logic [5:0] final_code);
        int decided;
        if (clock_edge < FIRST_FIRE + 1)
            return 6'd32;
        decided = (clock_edge - FIRST_FIRE + 1) / 2;
        if (decided >= 6)
            return final_code;
        return (final_code & ~((6'd1 << (6 - decided)) - 6'd1)) | (6'd1 << (5 - decided));
    endfunction

    function automatic logic [2:0] fine_after(input int clock_edge, input logic [2:0] final_fine);
        int decided;
        if (clock_edge < FINE_START)
            return 3'd3;
        decided = (clock_edge - FINE_START) / 2;
        if (decided >= 3)
            return final_fine;
        return (final_fine & ~((3'd1 << (3 - decided)) - 3'd1)) | (3'd1 << (2 - decided));
    endfunction

    function automatic logic [3:0] trim_after(input int clock_edge, input logic [3:0] final_trim);
        int decided;
        if (clock_edge < TRIM_START)
            return 4'b1000;
        decided = (clock_edge - TRIM_START) / 3;
        if (decided == 0)
            return 4'b1000;
        if (decided >= 4)
            return final_trim;
        return (final_trim & ~((4'd1 << (4 - decided)) - 4'd1)) | (4'd1 << (3 - decided));
    endfunction

    task automatic check_reset_values(input string when);
        `CHECK(code === 6'd32, $sformatf("code %b %s, expected 100000", code, when));
        `CHECK(fine === 3'd3, $sformatf("fine %b %s, expected 011", fine, when));
        `CHECK(la_trim === 4'b1000, $sformatf("la_trim %b %s, expected 1000", la_trim, when));
        `CHECK(los_trim === 4'b1000, $sformatf("los_trim %b %s, expected 1000", los_trim, when));
        `CHECK(round_coarse === 1'b0, $sformatf("round_coarse %b %s", round_coarse, when));
        `CHECK(round_fine === 1'b0, $sformatf("round_fine %b %s", round_fine, when));
        `CHECK(test === 1'b0, $sformatf("test %b %s", test, when));
        `CHECK(cmp_clk === 1'b0, $sformatf("cmp_clk %b %s", cmp_clk, when));
        `CHECK(cmp_en === 1'b0, $sformatf("cmp_en %b %s", cmp_en, when));
        `CHECK(done === 1'b0, $sformatf("done %b %s", done, when));
    endtask

    // Outputs just after rising edge number clock_edge from reset release.
    task automatic check_edge(input int clock_edge, input logic [5:0] final_code, input logic [2:0] final_fine,
                              input logic [3:0] final_la, input logic [3:0] final_los);
        logic [5:0] want_code = code_after(clock_edge, final_code);
        logic [2:0] want_fine = fine_after(clock_edge, final_fine);
        logic [3:0] want_la = trim_after(clock_edge, final_la);
        logic [3:0] want_los = trim_after(clock_edge, final_los);
        bit fire = clock_edge >= FIRST_FIRE && clock_edge < TRIM_START && (clock_edge - FIRST_FIRE) % 2 == 0;
        `CHECK(cmp_clk === fire, $sformatf("cmp_clk %b after edge %0d", cmp_clk, clock_edge));
        `CHECK(cmp_en === (clock_edge < DONE_EDGE), $sformatf("cmp_en %b after edge %0d", cmp_en, clock_edge));
        `CHECK(round_coarse === (clock_edge < FINE_START),
               $sformatf("round_coarse %b after edge %0d", round_coarse, clock_edge));
        `CHECK(round_fine === (clock_edge >= FINE_START && clock_edge < TRIM_START),
               $sformatf("round_fine %b after edge %0d", round_fine, clock_edge));
        `CHECK(test === (clock_edge >= TRIM_START && clock_edge < TRIM_END),
               $sformatf("test %b after edge %0d", test, clock_edge));
        `CHECK(done === (clock_edge >= DONE_EDGE), $sformatf("done %b after edge %0d", done, clock_edge));
        `CHECK(code === want_code, $sformatf("code %b after edge %0d, expected %b", code, clock_edge, want_code));
        `CHECK(fine === want_fine, $sformatf("fine %b after edge %0d, expected %b", fine, clock_edge, want_fine));
        `CHECK(la_trim === want_la,
               $sformatf("la_trim %b after edge %0d, expected %b", la_trim, clock_edge, want_la));
        `CHECK(los_trim === want_los,
               $sformatf("los_trim %b after edge %0d, expected %b", los_trim, clock_edge, want_los));
    endtask

    // Release reset half a cycle before a rising edge, then check every edge up to stop_edge.
    // With early_toggle the receiver inputs toggle on every cycle before the trims, which the
    // FSM must ignore. A scripted run takes the trims from the script instead of the model,
    // and the bits in either_bits may end either way, provided they are known.
    task automatic calibrate(input real offset_ua, input int stop_edge, input int hold_edges,
                             input real la_mv = 0.213, input real level_mv = 4.313,
                             input bit early_toggle = 1'b0, input logic [3:0] either_bits = 4'b0000);
        int  final_code = expected_coarse(offset_ua);
        int  final_fine = expected_fine(offset_ua + front_end.coarse_ua[final_code]);
        logic [3:0] final_la = expected_la(la_mv);
        logic [3:0] final_los = expected_los(level_mv);
        real lowest = front_end.coarse_ua[0] - 3.0 * FINE_UA;
        real highest = front_end.coarse_ua[63] + 4.0 * FINE_UA;
        real residual;
        int  done_before, test_before, enable_before;
        int  trim_bit;

        front_end.offset_ua = offset_ua;
        receiver.la_offset_mv = la_mv;
        receiver.dark_mv = level_mv - TEST_MV;
        if (scripted) begin
            final_la = script_sampled ? ~script_la_window : script_la_window;
            final_los = script_sampled ? ~script_los_window : script_los_window;
        end
        check_reset_values("in reset");

        @(negedge clk);
        rst_n = 1'b1;
        calibrations++;
        done_before = done_changes;
        test_before = test_changes;
        enable_before = enable_changes;
        toggle_receiver = early_toggle;

        for (int clock_edge = 1; clock_edge <= stop_edge; clock_edge++) begin
            @(posedge clk);
            if (scripted && clock_edge >= TRIM_START && clock_edge < TRIM_END && (clock_edge - TRIM_START) % 3 == 0) begin
                script_bit = 3 - (clock_edge - TRIM_START) / 3;
                -> script_step;
            end
            #2;
            if (early_toggle) begin
                toggle_receiver = clock_edge < TRIM_START;
                disturb_decision = clock_edge[0];
                disturb_los_raw = clock_edge[1];
            end

            // A bit sampled as its input moved takes the value the FSM decided, if known.
            if (clock_edge > TRIM_START && (clock_edge - TRIM_START) % 3 == 0) begin
                trim_bit = 4 - (clock_edge - TRIM_START) / 3;
                if (either_bits[trim_bit]) begin
                    `CHECK(la_trim[trim_bit] !== 1'bx && los_trim[trim_bit] !== 1'bx,
                           $sformatf("trim bit %0d unknown after edge %0d", trim_bit, clock_edge));
                    if (la_trim[trim_bit] !== 1'bx) begin
                        final_la[trim_bit] = la_trim[trim_bit];
                        either_outcomes[la_trim[trim_bit]]++;
                    end
                    if (los_trim[trim_bit] !== 1'bx) begin
                        final_los[trim_bit] = los_trim[trim_bit];
                        either_outcomes[los_trim[trim_bit]]++;
                    end
                end
            end

            check_edge(clock_edge, final_code[5:0], final_fine[2:0], final_la, final_los);
        end
        toggle_receiver = 1'b0;

        // done rises once, test pulses once and cmp_en once, with no other change
        `CHECK(done_changes - done_before == (stop_edge >= DONE_EDGE),
               $sformatf("done changed %0d times up to edge %0d", done_changes - done_before, stop_edge));
        `CHECK(test_changes - test_before == (stop_edge >= TRIM_START) + (stop_edge >= TRIM_END),
               $sformatf("test changed %0d times up to edge %0d", test_changes - test_before, stop_edge));
        `CHECK(enable_changes - enable_before == 1 + (stop_edge >= DONE_EDGE),
               $sformatf("cmp_en changed %0d times up to edge %0d", enable_changes - enable_before, stop_edge));
        if (stop_edge < DONE_EDGE)
            return;

        // Inside the trim range each search must round to half a step.
        residual = offset_ua + front_end.coarse_ua[code] + FINE_UA * ($itor(fine) - 3.0);
        if (offset_ua + lowest <= ROUND_FINE_UA && offset_ua + highest > -ROUND_FINE_UA)
            `CHECK(residual > -ROUND_FINE_UA && residual <= ROUND_FINE_UA,
                   $sformatf("residual %0.3f uA at code %0d fine %0d, beyond half a fine step", residual, code, fine));
        if (!scripted) begin
            residual = la_mv + LA_STEP_MV * ($itor(la_trim) - 8.0);
            if (la_mv - 8.0 * LA_STEP_MV <= LA_ROUND_MV && la_mv + 7.0 * LA_STEP_MV > -LA_ROUND_MV)
                `CHECK(residual > -LA_ROUND_MV && residual <= LA_ROUND_MV,
                       $sformatf("la residual %0.3f mV at la_trim %0d, beyond half a step", residual, la_trim));
            residual = level_mv - LOS_MID_MV - LOS_STEP_MV * ($itor(los_trim) - 8.0);
            if (level_mv >= LOS_MID_MV - 8.0 * LOS_STEP_MV && level_mv < LOS_MID_MV + 8.0 * LOS_STEP_MV)
                `CHECK(residual >= 0.0 && residual < LOS_STEP_MV,
                       $sformatf("los level %0.3f mV above the reference at los_trim %0d, outside one step",
                                 residual, los_trim));
        end

        if (fine === 3'd0)
            fine_low_end++;
        if (fine === 3'd7) begin
            fine_high_end++;
            if (code != 6'd63)
                fine_high_in_range++;
        end
        if (la_trim === 4'd0)  la_trim_ends[0]++;
        if (la_trim === 4'd15) la_trim_ends[1]++;
        if (los_trim === 4'd0)  los_trim_ends[0]++;
        if (los_trim === 4'd15) los_trim_ends[1]++;

        // The codes must hold after done, whatever cmp, decision and los_raw do.
        disturb = 1'b1;
        for (int clock_edge = 1; clock_edge <= hold_edges; clock_edge++) begin
            disturb_cmp = clock_edge[0];
            disturb_decision = ~clock_edge[0];
            disturb_los_raw = clock_edge[1];
            @(posedge clk);
            #2;
            `CHECK(code === final_code[5:0] && fine === final_fine[2:0] && la_trim === final_la
                   && los_trim === final_los && done === 1'b1 && cmp_en === 1'b0 && cmp_clk === 1'b0
                   && round_coarse === 1'b0 && round_fine === 1'b0 && test === 1'b0,
                   $sformatf("%0d edges after done: code %0d fine %0d la_trim %0d los_trim %0d done %b cmp_en %b cmp_clk %b rounding %b%b test %b",
                             clock_edge, code, fine, la_trim, los_trim, done, cmp_en, cmp_clk,
                             round_coarse, round_fine, test));
        end
        disturb = 1'b0;
        `CHECK(done_changes - done_before == 1 && test_changes - test_before == 2 && enable_changes - enable_before == 2,
               $sformatf("%0d changes of done, %0d of test, %0d of cmp_en by the end of the hold",
                         done_changes - done_before, test_changes - test_before, enable_changes - enable_before));
    endtask

    // Assert reset away from a clock edge and check that it acts at once.
    task automatic enter_reset(input int edges_held, input real delay_ns = 7.0);
        #(delay_ns);
        rst_n = 1'b0;
        #1;
        check_reset_values("as reset is asserted");
        for (int clock_edge = 0; clock_edge < edges_held; clock_edge++) begin
            @(posedge clk);
            #2;
            check_reset_values("while held in reset");
        end
    endtask

    task automatic run_case(input real offset_ua, input int hold_edges,
                            input real la_mv = 0.213, input real level_mv = 4.313);
        calibrate(offset_ua, DONE_EDGE, hold_edges, la_mv, level_mv);
        enter_reset(1);
    endtask

    // Either side of every coarse threshold, and of every fine threshold that the code can reach.
    // The receiver inputs step across both trim ranges with the coarse code, off their thresholds.
    task automatic thresholds();
        real threshold;
        real la_mv;
        real level_mv;
        for (int candidate = 0; candidate < 64; candidate++) begin
            la_mv = -8.987 + 0.28125 * candidate;
            level_mv = -3.987 + 0.28125 * candidate;
            threshold = ROUND_COARSE_UA - front_end.coarse_ua[candidate];
            run_case(threshold - MARGIN_UA, 2, la_mv, level_mv);
            run_case(threshold + MARGIN_UA, 2, la_mv, level_mv);
            for (int level = 1; level < 8; level++) begin
                threshold = ROUND_FINE_UA - FINE_UA * (level - 3) - front_end.coarse_ua[candidate];
                if (expected_coarse(threshold) == candidate) begin
                    run_case(threshold - MARGIN_UA, 2, la_mv, level_mv);
                    run_case(threshold + MARGIN_UA, 2, la_mv, level_mv);
                end
            end
        end
    endtask

    // Either side of every la_trim threshold (with the rounding step) and every los_trim
    // threshold, the two trims running side by side in opposite directions.
    task automatic trim_thresholds(input real offset_ua);
        real la_threshold;
        real los_threshold;
        for (int candidate = 0; candidate < 16; candidate++) begin
            la_threshold = LA_ROUND_MV - LA_STEP_MV * (candidate - 8);
            los_threshold = LOS_MID_MV + LOS_STEP_MV * (7 - candidate);
            run_case(offset_ua, 2, la_threshold - MARGIN_MV, los_threshold - MARGIN_MV);
            run_case(offset_ua, 2, la_threshold + MARGIN_MV, los_threshold + MARGIN_MV);
        end
    endtask

    // Every pair of scripted words, with the window placed about the sampling edge.
    task automatic scripted_words(input real start_ns, input real stop_ns, input logic sampled,
                                  input bit either);
        scripted = 1'b1;
        script_start_ns = start_ns;
        script_stop_ns = stop_ns;
        script_sampled = sampled;
        for (int word = 0; word < 16; word++) begin
            script_la_window = word[3:0];
            script_los_window = ~{word[1:0], word[3:2]};
            calibrate(-3.1, DONE_EDGE, 3, 0.213, 4.313, 1'b1, either ? 4'b1111 : 4'b0000);
            enter_reset(1);
        end
        scripted = 1'b0;
    endtask

    // STIMULUS
    initial begin
        $timeformat(-9, 1, " ns", 0);
        repeat (3) @(posedge clk);
        #2;

        // IDEAL DAC
        set_dac("ideal", 0, STEP_UA);

        // Sweep across all three trim ranges and beyond, never nearer a threshold than 3 nA
        // or 13 uV, with the receiver inputs toggling until the trims
        for (int index = 0; index <= 378; index++) begin
            calibrate(-70.003 + 0.37 * index, DONE_EDGE, HOLD_EDGES,
                      -11.987 + 0.0625 * index, -4.987 + 0.05 * index, 1'b1);
            enter_reset(2);
        end

        thresholds();
        trim_thresholds(-3.1);
        trim_thresholds(61.3);

        // Beyond the range, clamped at the ends
        run_case(80.0, HOLD_EDGES, 20.0, -20.0);
        run_case(1.0e4, HOLD_EDGES, 1.0e4, -1.0e4);
        run_case(-80.0, HOLD_EDGES, -20.0, 20.0);
        run_case(-1.0e4, HOLD_EDGES, -1.0e4, 1.0e4);

        // RECEIVER INPUTS MOVING NEAR THE SAMPLING EDGE
        // The window is sampled when it opens 50 ps before the edge or closes 50 ps after it,
        // and missed when it opens 50 ps after or closes 50 ps before. On the edge itself
        // either value is legal, never an unknown.
        scripted_words(-1.0, 1.0, 1'b1, 1'b0);
        scripted_words(-0.05, 40.0, 1'b1, 1'b0);
        scripted_words(0.05, 40.0, 1'b0, 1'b0);
        scripted_words(-40.0, 0.05, 1'b1, 1'b0);
        scripted_words(-40.0, -0.05, 1'b0, 1'b0);
        scripted_words(0.0, 40.0, 1'b1, 1'b1);
        scripted_words(-40.0, 0.0, 1'b1, 1'b1);

        // Reset at every edge of a search, at two points in the cycle, then a clean restart
        for (int stop = 1; stop <= DONE_EDGE; stop++) begin
            calibrate(stop % 2 ? 37.3 : -21.9, stop, 0, stop % 2 ? 6.6 : -3.3, stop % 2 ? -1.4 : 9.7);
            enter_reset(stop % 3);
            calibrate(-5.3, DONE_EDGE, 4);
            enter_reset(1, 44.0);
            calibrate(stop % 2 ? -0.9 : 1.6, stop, 0, stop % 2 ? -7.1 : 2.2, stop % 2 ? 11.2 : 0.4, 1'b1);
            enter_reset(0, 44.0);
            calibrate(10.4, DONE_EDGE, 4, -2.7, 6.1);
            enter_reset(1);
        end

        // Reset held long, then a long hold after done
        enter_reset(2000);
        calibrate(12.6, DONE_EDGE, 2000);
        enter_reset(1);

        // WIDE COARSE STEPS
        // 2.6 uA is the widest step that mismatch gives at ss_cold. The fine code reaches 7
        // inside the coarse range only past a 2.75 uA step, so a 3.2 uA step is run as well.
        set_dac("2.6 uA step at 32", 32, 2.6);
        for (int index = 0; index <= 70; index++)
            run_case(0.503 + 0.05 * index, 2);
        thresholds();

        set_dac("3.2 uA step at 48", 48, 3.2);
        for (int index = 0; index <= 90; index++)
            run_case(-33.503 + 0.05 * index, 2);
        thresholds();

        // COVERAGE
        `CHECK(fine_low_end > 0, "no calibration ended at fine code 0");
        `CHECK(fine_high_end > 0, "no calibration ended at fine code 7");
        `CHECK(fine_high_in_range > 0, "no calibration ended at fine code 7 below coarse code 63");
        `CHECK(la_trim_ends[0] > 0 && la_trim_ends[1] > 0, "la_trim did not reach both ends");
        `CHECK(los_trim_ends[0] > 0 && los_trim_ends[1] > 0, "los_trim did not reach both ends");

        $display("%0d calibrations, %0d checks", calibrations, checks);
        $display("%0d ended at fine code 0, %0d at fine code 7 (%0d below coarse code 63)",
                 fine_low_end, fine_high_end, fine_high_in_range);
        $display("la_trim ended at 0 in %0d and at 15 in %0d, los_trim at 0 in %0d and at 15 in %0d",
                 la_trim_ends[0], la_trim_ends[1], los_trim_ends[0], los_trim_ends[1]);
        $display("bits sampled on a moving input: %0d decided 0, %0d decided 1",
                 either_outcomes[0], either_outcomes[1]);
        $display("failures = %0d", failures);
        $finish;
    end

    // A stuck FSM must not hang the run.
    initial begin
        #(PERIOD_NS * 2000000);
        $display("FAIL: time-out");
        $finish;
    end

endmodule
