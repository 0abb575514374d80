// Successive-approximation controller that trims the Runeye front end and receiver after reset.
module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       decision,
    input  logic       los_raw,
    output logic [5:0] code,
    output logic [2:0] fine,
    output logic [3:0] la_trim,
    output logic [3:0] los_trim,
    output logic       round_coarse,
    output logic       round_fine,
    output logic       test,
    output logic       cmp_clk,
    output logic       cmp_en,
    output logic       done
);

    typedef enum logic [2:0] {
        SETTLE,
        FIRE,
        DECIDE,
        TRIM,
        FINISHED
    } state_t;

    localparam logic [3:0] SETTLE_CYCLES = 4'd12;    // 600 ns at 20 MHz
    localparam logic [5:0] MID_CODE      = 6'b100000;
    localparam logic [2:0] FINE_ZERO     = 3'b011;   // the always-on fine unit makes 3 the zero
    localparam logic [2:0] FINE_FIRST    = 3'b100;
    localparam logic [3:0] TRIM_FIRST    = 4'b1000;
    localparam logic [1:0] TRIM_WAIT     = 2'd2;     // two synchronizer flops

    state_t     state;
    logic [3:0] settle_count;
    logic [5:0] trial;                               // one-hot, coarse bit under test
    logic [2:0] fine_trial;                          // one-hot, fine bit under test
    logic [3:0] trim_trial;                          // one-hot, la_trim and los_trim bit under test
    logic [1:0] trim_count;
    logic       in_fine;                             // coarse code decided
    logic       decision_meta;
    logic       decision_sync;
    logic       los_raw_meta;
    logic       los_raw_sync;

    // SYNCHRONIZERS
    // decision and los_raw come from continuous-time comparators with no relation to clk.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decision_meta <= 1'b0;
            decision_sync <= 1'b0;
            los_raw_meta  <= 1'b0;
            los_raw_sync  <= 1'b0;
        end else begin
            decision_meta <= decision;
            decision_sync <= decision_meta;
            los_raw_meta  <= los_raw;
            los_raw_sync  <= los_raw_meta;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            settle_count <= '0;
            trial        <= MID_CODE;
            fine_trial   <= FINE_FIRST;
            trim_trial   <= TRIM_FIRST;
            trim_count   <= '0;
            in_fine      <= 1'b0;
            code         <= MID_CODE;
            fine         <= FINE_ZERO;
            la_trim      <= TRIM_FIRST;
            los_trim     <= TRIM_FIRST;
            round_coarse <= 1'b0;
            round_fine   <= 1'b0;
            test         <= 1'b0;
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

                        // Both trims hold their first trial (1000) from reset, so only the
                        // test units and the rounding change here.
                        if (fine_trial[0]) begin
                            round_fine <= 1'b0;
                            test       <= 1'b1;
                            state      <= TRIM;
                        end
                    end
                end

                // RECEIVER TRIMS
                // Each bit waits for its sample to pass both synchronizer flops. A high
                // decision or los_raw clears the trial bit of its own trim.
                TRIM: begin
                    if (trim_count == TRIM_WAIT) begin
                        trim_count <= '0;
                        la_trim    <= (decision_sync ? la_trim & ~trim_trial : la_trim) | (trim_trial >> 1);
                        los_trim   <= (los_raw_sync ? los_trim & ~trim_trial : los_trim) | (trim_trial >> 1);
                        trim_trial <= trim_trial >> 1;
                        if (trim_trial[0]) begin
                            test  <= 1'b0;
                            state <= FINISHED;
                        end
                    end else begin
                        trim_count <= trim_count + 2'd1;
                    end
                end

                // HOLD UNTIL NEXT RESET
                FINISHED: begin
                    cmp_en <= 1'b0;
                    done   <= 1'b1;
                end

                // UNUSED ENCODINGS
                default: state <= FINISHED;
            endcase
        end
    end

endmodule
