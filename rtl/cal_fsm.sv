// Successive-approximation controller that trims the Runeye front-end offset after reset.
module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic [2:0] fine,
    output logic       round_coarse,
    output logic       round_fine,
    output logic       test,
    output logic       cmp_clk,
    output logic       cmp_en,
    output logic       done
);

    typedef enum logic [1:0] {
        SETTLE,
        FIRE,
        DECIDE,
        FINISHED
    } state_t;

    localparam logic [3:0] SETTLE_CYCLES = 4'd12;    // 600 ns at 20 MHz
    localparam logic [5:0] MID_CODE      = 6'b100000;
    localparam logic [2:0] FINE_ZERO     = 3'b011;   // the always-on fine unit makes 3 the zero
    localparam logic [2:0] FINE_FIRST    = 3'b100;

    state_t     state;
    logic [3:0] settle_count;
    logic [5:0] trial;                               // one-hot, coarse bit under test
    logic [2:0] fine_trial;                          // one-hot, fine bit under test
    logic       in_fine;                             // coarse code decided

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            settle_count <= '0;
            trial        <= MID_CODE;
            fine_trial   <= FINE_FIRST;
            in_fine      <= 1'b0;
            code         <= MID_CODE;
            fine         <= FINE_ZERO;
            round_coarse <= 1'b0;
            round_fine   <= 1'b0;
            test         <= 1'b0;                    // no loss-of-signal trim yet
            cmp_clk      <= 1'b0;
            cmp_en       <= 1'b0;                    // preamp off while held in reset
            done         <= 1'b0;
        end else begin
            case (state)
                // BIAS AND ANALOG CHAIN SETTLING
                SETTLE: begin
                    cmp_en       <= 1'b1;
                    round_coarse <= 1'b1;
                    settle_count <= settle_count + 4'd1;
                    if (settle_count == SETTLE_CYCLES - 4'd1)
                        state <= FIRE;
                end

                // FIRE COMPARATOR
                FIRE: begin
                    cmp_clk <= 1'b1;
                    state   <= DECIDE;
                end

                // A high cmp means the output is above zero, so the trial bit is cleared.
                DECIDE: begin
                    cmp_clk <= 1'b0;
                    state   <= FIRE;
                    if (!in_fine) begin
                        code  <= (cmp ? code & ~trial : code) | (trial >> 1);
                        trial <= trial >> 1;

                        // The fine search starts on the edge that decides coarse bit 0, and
                        // its own rounding unit takes over from the coarse one.
                        if (trial[0]) begin
                            in_fine      <= 1'b1;
                            fine         <= FINE_FIRST;
                            round_coarse <= 1'b0;
                            round_fine   <= 1'b1;
                        end
                    end else begin
                        fine       <= (cmp ? fine & ~fine_trial : fine) | (fine_trial >> 1);
                        fine_trial <= fine_trial >> 1;
                        if (fine_trial[0])
                            state <= FINISHED;
                    end
                end

                // HOLD UNTIL NEXT RESET
                FINISHED: begin
                    cmp_en     <= 1'b0;
                    round_fine <= 1'b0;
                    done       <= 1'b1;
                end
            endcase
        end
    end

endmodule
