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


module cal_fsm_tb;

    localparam real PERIOD_NS       = 50.0;
    localparam real STEP_UA         = 2.0;
    localparam real FINE_UA         = 0.5;
    localparam real ROUND_COARSE_UA = 1.0;
    localparam real ROUND_FINE_UA   = 0.25;
    localparam real MARGIN_UA       = 0.02;    // either side of a threshold
    localparam int  FIRST_FIRE      = 13;
    localparam int  FINE_START      = 24;
    localparam int  DONE_EDGE       = 31;
    localparam int  HOLD_EDGES      = 40;
    localparam int  MAX_REPORTS     = 30;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic       cmp_model;
    logic [5:0] code;
    logic [2:0] fine;
    logic       round_coarse;
    logic       round_fine;
    logic       test;
    logic       cmp_clk;
    logic       cmp_en;
    logic       done;

    logic       disturb = 1'b0;            // drive cmp from the testbench after done
    logic       disturb_value = 1'b0;

    int failures = 0;
    int checks = 0;
    int calibrations = 0;
    int fine_low_end = 0;                  // finished calibrations per fine end
    int fine_high_end = 0;
    int fine_high_in_range = 0;
    string dac_name = "ideal";

    always #(PERIOD_NS / 2) clk = ~clk;

    assign cmp = disturb ? disturb_value : cmp_model;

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

    cal_fsm dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .cmp          (cmp),
        .code         (code),
        .fine         (fine),
        .round_coarse (round_coarse),
        .round_fine   (round_fine),
        .test         (test),
        .cmp_clk      (cmp_clk),
        .cmp_en       (cmp_en),
        .done         (done)
    );

    // CHECKING
    // The message is formatted only on a failure, which keeps the run short.
    `define CHECK(ok, what) begin checks++; if (!(ok)) report(what); end

    task automatic report(input string what);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL at %0t ns, %s DAC, offset %0.3f uA: %s", $time, dac_name, front_end.offset_ua, what);
    endtask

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

    task automatic check_reset_values(input string when);
        `CHECK(code === 6'd32, $sformatf("code %b %s, expected 100000", code, when));
        `CHECK(fine === 3'd3, $sformatf("fine %b %s, expected 011", fine, when));
        `CHECK(round_coarse === 1'b0, $sformatf("round_coarse %b %s", round_coarse, when));
        `CHECK(round_fine === 1'b0, $sformatf("round_fine %b %s", round_fine, when));
        `CHECK(test === 1'b0, $sformatf("test %b %s", test, when));
        `CHECK(cmp_clk === 1'b0, $sformatf("cmp_clk %b %s", cmp_clk, when));
        `CHECK(cmp_en === 1'b0, $sformatf("cmp_en %b %s", cmp_en, when));
        `CHECK(done === 1'b0, $sformatf("done %b %s", done, when));
    endtask

    // Outputs just after rising edge number clock_edge from reset release.
    task automatic check_edge(input int clock_edge, input logic [5:0] final_code, input logic [2:0] final_fine);
        logic [5:0] want_code = code_after(clock_edge, final_code);
        logic [2:0] want_fine = fine_after(clock_edge, final_fine);
        bit fire = clock_edge >= FIRST_FIRE && clock_edge < DONE_EDGE && (clock_edge - FIRST_FIRE) % 2 == 0;
        `CHECK(cmp_clk === fire, $sformatf("cmp_clk %b after edge %0d", cmp_clk, clock_edge));
        `CHECK(cmp_en === (clock_edge < DONE_EDGE), $sformatf("cmp_en %b after edge %0d", cmp_en, clock_edge));
        `CHECK(round_coarse === (clock_edge < FINE_START),
               $sformatf("round_coarse %b after edge %0d", round_coarse, clock_edge));
        `CHECK(round_fine === (clock_edge >= FINE_START && clock_edge < DONE_EDGE),
               $sformatf("round_fine %b after edge %0d", round_fine, clock_edge));
        `CHECK(test === 1'b0, $sformatf("test %b after edge %0d", test, clock_edge));
        `CHECK(done === (clock_edge >= DONE_EDGE), $sformatf("done %b after edge %0d", done, clock_edge));
        `CHECK(code === want_code, $sformatf("code %b after edge %0d, expected %b", code, clock_edge, want_code));
        `CHECK(fine === want_fine, $sformatf("fine %b after edge %0d, expected %b", fine, clock_edge, want_fine));
    endtask

    // Release reset half a cycle before a rising edge, then check every edge up to stop_edge.
    task automatic calibrate(input real offset_ua, input int stop_edge, input int hold_edges);
        int  final_code = expected_coarse(offset_ua);
        int  final_fine = expected_fine(offset_ua + front_end.coarse_ua[final_code]);
        real lowest = front_end.coarse_ua[0] - 3.0 * FINE_UA;
        real highest = front_end.coarse_ua[63] + 4.0 * FINE_UA;
        real residual;
        front_end.offset_ua = offset_ua;
        check_reset_values("in reset");

        @(negedge clk);
        rst_n = 1'b1;
        calibrations++;

        for (int clock_edge = 1; clock_edge <= stop_edge; clock_edge++) begin
            @(posedge clk);
            #2;
            check_edge(clock_edge, final_code[5:0], final_fine[2:0]);
        end
        if (stop_edge < DONE_EDGE)
            return;

        // Inside the trim range the search must round to half a fine step.
        residual = offset_ua + front_end.coarse_ua[code] + FINE_UA * ($itor(fine) - 3.0);
        if (offset_ua + lowest <= ROUND_FINE_UA && offset_ua + highest > -ROUND_FINE_UA)
            `CHECK(residual > -ROUND_FINE_UA && residual <= ROUND_FINE_UA,
                   $sformatf("residual %0.3f uA at code %0d fine %0d, beyond half a fine step", residual, code, fine));
        if (fine === 3'd0)
            fine_low_end++;
        if (fine === 3'd7) begin
            fine_high_end++;
            if (code != 6'd63)
                fine_high_in_range++;
        end

        // The codes must hold after done, whatever cmp does.
        disturb = 1'b1;
        for (int clock_edge = 1; clock_edge <= hold_edges; clock_edge++) begin
            disturb_value = clock_edge[0];
            @(posedge clk);
            #2;
            `CHECK(code === final_code[5:0] && fine === final_fine[2:0] && done === 1'b1 && cmp_en === 1'b0
                   && cmp_clk === 1'b0 && round_coarse === 1'b0 && round_fine === 1'b0 && test === 1'b0,
                   $sformatf("%0d edges after done: code %0d fine %0d done %b cmp_en %b cmp_clk %b rounding %b%b test %b",
                             clock_edge, code, fine, done, cmp_en, cmp_clk, round_coarse, round_fine, test));
        end
        disturb = 1'b0;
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

    task automatic run_case(input real offset_ua, input int hold_edges);
        calibrate(offset_ua, DONE_EDGE, hold_edges);
        enter_reset(1);
    endtask

    // Either side of every coarse threshold, and of every fine threshold that the code can reach.
    task automatic thresholds();
        real threshold;
        for (int candidate = 0; candidate < 64; candidate++) begin
            threshold = ROUND_COARSE_UA - front_end.coarse_ua[candidate];
            run_case(threshold - MARGIN_UA, 2);
            run_case(threshold + MARGIN_UA, 2);
            for (int level = 1; level < 8; level++) begin
                threshold = ROUND_FINE_UA - FINE_UA * (level - 3) - front_end.coarse_ua[candidate];
                if (expected_coarse(threshold) == candidate) begin
                    run_case(threshold - MARGIN_UA, 2);
                    run_case(threshold + MARGIN_UA, 2);
                end
            end
        end
    endtask

    // STIMULUS
    initial begin
        repeat (3) @(posedge clk);
        #2;

        // IDEAL DAC
        set_dac("ideal", 0, STEP_UA);

        // Sweep across the trim range and beyond, never nearer a threshold than 3 nA
        for (int index = 0; index <= 378; index++) begin
            calibrate(-70.003 + 0.37 * index, DONE_EDGE, HOLD_EDGES);
            enter_reset(2);
        end

        thresholds();

        // Beyond the range, clamped at the ends
        run_case(80.0, HOLD_EDGES);
        run_case(1.0e4, HOLD_EDGES);
        run_case(-80.0, HOLD_EDGES);
        run_case(-1.0e4, HOLD_EDGES);

        // Reset at every edge of a search, at two points in the cycle, then a clean restart
        for (int stop = 1; stop <= DONE_EDGE; stop++) begin
            calibrate(stop % 2 ? 37.3 : -21.9, stop, 0);
            enter_reset(stop % 3);
            calibrate(-5.3, DONE_EDGE, 4);
            enter_reset(1, 44.0);
            calibrate(stop % 2 ? -0.9 : 1.6, stop, 0);
            enter_reset(0, 44.0);
            calibrate(10.4, DONE_EDGE, 4);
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

        $display("%0d calibrations, %0d checks", calibrations, checks);
        $display("%0d ended at fine code 0, %0d at fine code 7 (%0d below coarse code 63)",
                 fine_low_end, fine_high_end, fine_high_in_range);
        $display("failures = %0d", failures);
        $finish;
    end

    // A stuck FSM must not hang the run.
    initial begin
        #(PERIOD_NS * 1000000);
        $display("FAIL: time-out");
        $finish;
    end

endmodule
