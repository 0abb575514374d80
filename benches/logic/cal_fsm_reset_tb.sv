`timescale 1ns / 1ps

// Counts unknown output bits of cal_fsm from reset onwards, with every input unknown before reset.
module cal_fsm_reset_tb;

    localparam real PERIOD_NS      = 50.0;
    localparam int  RESET_EDGES    = 4;
    localparam int  RELEASE_EDGES  = 55;   // past done at edge 43

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       cmp = 1'bx;
    logic       decision = 1'bx;
    logic       los_raw = 1'bx;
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

    int unknowns = 0;
    int samples = 0;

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

    task automatic count_unknowns(input string when);
        logic [22:0] outputs = {done, cmp_en, cmp_clk, test, round_fine, round_coarse,
                                los_trim, la_trim, fine, code};
        samples++;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknowns++;
                $display("unknown output bit %0d %s at %0t ns", bit_index, when, $time);
            end
    endtask

    initial begin
        // INPUTS UNKNOWN
        #100;

        // RESET WITH CLOCK AND DATA INPUTS STILL UNKNOWN
        rst_n = 1'b0;
        #1;
        count_unknowns("as reset is asserted");
        #20;
        clk = 1'b0;
        cmp = 1'b0;
        decision = 1'b0;
        los_raw = 1'b0;
        #5;
        count_unknowns("in reset");

        // CLOCK RUNNING IN RESET
        for (int index = 0; index < RESET_EDGES; index++) begin
            #(PERIOD_NS / 2) clk = 1'b1;
            #2;
            count_unknowns("in reset after a clock edge");
            #(PERIOD_NS / 2 - 2) clk = 1'b0;
        end

        // RELEASE WITH KNOWN INPUTS
        #10 rst_n = 1'b1;
        for (int index = 1; index <= RELEASE_EDGES; index++) begin
            #(PERIOD_NS / 2 - 10) clk = 1'b1;
            #2;
            count_unknowns($sformatf("after edge %0d", index));
            cmp = index[0];
            decision = index[1];
            los_raw = index[0] ^ index[2];
            #(PERIOD_NS / 2 - 2) clk = 1'b0;
            #10;
        end

        $display("%0d samples of 23 output bits", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
