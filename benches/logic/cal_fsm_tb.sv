`timescale 1ns / 1ps

// Front-end offset against trim code, as the comparator sees it.
module front_end_model #(
    parameter real STEP_UA      = 2.0,    // differential input per code step
    parameter real HALF_STEP_UA = -1.0,   // half-step unit, on while cmp_en is high
    parameter real SETTLE_NS    = 20.0,   // chain settles within 25 ns of a code change
    parameter real DECIDE_NS    = 8.0     // StrongARM decision, 10 ns at most
) (
    input  logic [5:0] code,
    input  logic       cmp_clk,
    input  logic       cmp_en,
    output logic       cmp
);

    real        offset_ua;                 // output offset at mid-code, set by the testbench
    logic [5:0] settled_code;
    real        out_ua;

    always @(code)
        settled_code <= #(SETTLE_NS) code;

    always @*
        out_ua = offset_ua + STEP_UA * ($itor(settled_code) - 32.0) + (cmp_en ? HALF_STEP_UA : 0.0);

    // The latch only fires while enabled, and the SR latch holds the decision in between.
    initial cmp = 1'bx;

    always @(posedge (cmp_clk & cmp_en))
        cmp <= #(DECIDE_NS) (out_ua > 0.0);

endmodule


module cal_fsm_tb;

    localparam real PERIOD_NS    = 50.0;
    localparam real STEP_UA      = 2.0;
    localparam real HALF_STEP_UA = -1.0;
    localparam int  DONE_EDGE    = 25;
    localparam int  FIRST_FIRE   = 13;
    localparam int  BITS         = 6;
    localparam int  HOLD_EDGES   = 40;
    localparam int  MAX_REPORTS  = 30;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic       cmp_model;
    logic [5:0] code;
    logic       cmp_clk;
    logic       cmp_en;
    logic       done;

    logic       disturb = 1'b0;            // drive cmp from the testbench after done
    logic       disturb_value = 1'b0;

    int failures = 0;
    int checks = 0;
    int calibrations = 0;

    always #(PERIOD_NS / 2) clk = ~clk;

    assign cmp = disturb ? disturb_value : cmp_model;

    front_end_model #(
        .STEP_UA      (STEP_UA),
        .HALF_STEP_UA (HALF_STEP_UA)
    ) front_end (
        .code    (code),
        .cmp_clk (cmp_clk),
        .cmp_en  (cmp_en),
        .cmp     (cmp_model)
    );

    cal_fsm dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .code    (code),
        .cmp_clk (cmp_clk),
        .cmp_en  (cmp_en),
        .done    (done)
    );

    // CHECKING
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= MAX_REPORTS)
                $display("FAIL at %0t ns, offset %0.3f uA: %s", $time, front_end.offset_ua, what);
        end
    endtask

    // Nearest code to zero residual, clamped to the trim range by the search itself.
    function automatic int nearest_code(input real offset_ua);
        real best = 1.0e9;
        real residual;
        int  found = 0;
        for (int candidate = 0; candidate < 2**BITS; candidate++) begin
            residual = offset_ua + STEP_UA * (candidate - 32);
            if (residual < 0.0)
                residual = -residual;
            if (residual < best) begin
                best = residual;
                found = candidate;
            end
        end
        return found;
    endfunction

    task automatic check_reset_values(input string when);
        check(code === 6'd32, $sformatf("code %b %s, expected 100000", code, when));
        check(cmp_clk === 1'b0, $sformatf("cmp_clk %b %s", cmp_clk, when));
        check(cmp_en === 1'b0, $sformatf("cmp_en %b %s", cmp_en, when));
        check(done === 1'b0, $sformatf("done %b %s", done, when));
    endtask

    // Outputs just after rising edge number clock_edge from reset release.
    task automatic check_edge(input int clock_edge, input int expected_code);
        bit fire = clock_edge >= FIRST_FIRE && clock_edge < DONE_EDGE - 1 && (clock_edge - FIRST_FIRE) % 2 == 0;
        check(cmp_clk === fire, $sformatf("cmp_clk %b after edge %0d", cmp_clk, clock_edge));
        check(cmp_en === (clock_edge < DONE_EDGE), $sformatf("cmp_en %b after edge %0d", cmp_en, clock_edge));
        check(done === (clock_edge >= DONE_EDGE), $sformatf("done %b after edge %0d", done, clock_edge));
        if (clock_edge <= FIRST_FIRE)
            check(code === 6'd32, $sformatf("code %0d after edge %0d, held at 32 until the first decision", code, clock_edge));
        if (clock_edge >= DONE_EDGE - 1)
            check(code === expected_code,
                  $sformatf("code %0d after edge %0d, expected %0d", code, clock_edge, expected_code));
    endtask

    // Release reset half a cycle before a rising clock_edge, then check every clock_edge.
    task automatic calibrate(input real offset_ua, input int stop_edge, input int hold_edges);
        int expected = nearest_code(offset_ua);
        logic [5:0] previous;
        front_end.offset_ua = offset_ua;
        check_reset_values("in reset");

        @(negedge clk);
        rst_n = 1'b1;
        calibrations++;

        for (int clock_edge = 1; clock_edge <= stop_edge; clock_edge++) begin
            previous = code;
            @(posedge clk);
            #2;
            check_edge(clock_edge, expected);
            if (!(clock_edge > FIRST_FIRE && clock_edge < DONE_EDGE && (clock_edge - FIRST_FIRE) % 2 == 1))
                check(code === previous, $sformatf("code moved from %0d to %0d after edge %0d", previous, code, clock_edge));
        end

        // Code must hold after done, whatever cmp does.
        if (stop_edge >= DONE_EDGE) begin
            disturb = 1'b1;
            for (int clock_edge = 1; clock_edge <= hold_edges; clock_edge++) begin
                disturb_value = clock_edge[0];
                @(posedge clk);
                #2;
                check(code === expected && done === 1'b1 && cmp_en === 1'b0 && cmp_clk === 1'b0,
                      $sformatf("%0d edges after done: code %0d done %b cmp_en %b cmp_clk %b",
                                clock_edge, code, done, cmp_en, cmp_clk));
            end
            disturb = 1'b0;
        end
    endtask

    // Assert reset away from a clock edge and check that it acts at once.
    task automatic enter_reset(input int edges_held);
        #7;
        rst_n = 1'b0;
        #1;
        check_reset_values("as reset is asserted");
        for (int clock_edge = 0; clock_edge < edges_held; clock_edge++) begin
            @(posedge clk);
            #2;
            check_reset_values("while held in reset");
        end
    endtask

    // STIMULUS
    initial begin
        real offset_ua;
        real threshold;
        real margin;

        repeat (3) @(posedge clk);
        #2;

        // Sweep across the trim range and beyond
        for (offset_ua = -70.0; offset_ua <= 70.0; offset_ua += 0.37) begin
            calibrate(offset_ua, DONE_EDGE, HOLD_EDGES);
            enter_reset(2);
        end

        // Either side of each rounding threshold
        margin = 0.01 * STEP_UA;
        for (int index = 0; index < 2**BITS; index++) begin
            threshold = -(STEP_UA * (index - 32) + HALF_STEP_UA);
            calibrate(threshold - margin, DONE_EDGE, 4);
            enter_reset(1);
            calibrate(threshold + margin, DONE_EDGE, 4);
            enter_reset(1);
        end

        // Beyond the range, clamped at the ends
        calibrate(80.0, DONE_EDGE, HOLD_EDGES);
        enter_reset(2);
        calibrate(1.0e4, DONE_EDGE, HOLD_EDGES);
        enter_reset(2);
        calibrate(-80.0, DONE_EDGE, HOLD_EDGES);
        enter_reset(2);
        calibrate(-1.0e4, DONE_EDGE, HOLD_EDGES);
        enter_reset(2);

        // Reset at every clock_edge of a search, then a clean restart
        for (int stop = 1; stop <= DONE_EDGE; stop++) begin
            calibrate(stop % 2 ? 37.3 : -21.9, stop, 0);
            enter_reset(stop % 3);
            calibrate(-5.3, DONE_EDGE, 4);
            enter_reset(1);
        end

        // Reset held long, then a long hold after done
        enter_reset(2000);
        calibrate(12.6, DONE_EDGE, 2000);
        enter_reset(1);

        $display("%0d calibrations, %0d checks", calibrations, checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A stuck FSM must not hang the run.
    initial begin
        #(PERIOD_NS * 400000);
        $display("FAIL: time-out");
        $finish;
    end

endmodule
