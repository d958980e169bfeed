// Termination calibration against the replica, cal_ref and cal_cmp. A full sweep
// steps the code up from 0 in pass A (cmp_swap low) and again in pass B (cmp_swap
// high), takes eight comparator decisions a code and calls the first code with a
// majority of flipped decisions the trip; the mean of the two trips is loaded. A
// tracking run, used in mission, looks only at the present code and the one below,
// with both swap states, and moves the code by at most one.
module term_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       start_sweep,
    input  logic       start_track,
    input  logic       abort,
    input  logic [4:0] present_code,
    input  logic       cmp_q,
    output logic       busy,
    output logic       done,
    output logic [4:0] code,
    output logic       cmp_swap,
    output logic       cmp_clk,
    output logic [4:0] result,
    output logic [5:0] trip_a,
    output logic [5:0] trip_b,
    output logic       fail
);

    localparam int SETTLE_CYCLES   = 32;
    localparam int DECISIONS       = 8;
    localparam int CLOCK_HIGH      = 2;
    localparam int MAJORITY        = 5;
    localparam int TRIP_SPREAD_MAX = 24;

    typedef enum logic [2:0] {IDLE, SETTLE, DECIDE, EVALUATE, FINISH} state_t;

    state_t     state;
    logic [1:0] cmp_sync;
    logic       tracking;
    logic       below_stage;
    logic [5:0] timer;
    logic [2:0] phase;
    logic [2:0] decision;
    logic [4:0] flipped_count;
    logic [4:0] track_result;
    logic       flipped;

    logic [5:0] trip_mean;
    logic [5:0] trip_spread;
    logic       a_inside, b_inside;

    // cmp_q is asynchronous to clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_sync <= '0;
        else
            cmp_sync <= {cmp_sync[0], cmp_q};
    end

    // a flipped decision reads 1 with swap low and 0 with swap high
    assign flipped = cmp_sync[1] ^ cmp_swap;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            tracking      <= 1'b0;
            below_stage   <= 1'b0;
            timer         <= '0;
            phase         <= '0;
            decision      <= '0;
            flipped_count <= '0;
            code          <= 5'd16;
            cmp_swap      <= 1'b0;
            track_result  <= '0;
            trip_a        <= '0;
            trip_b        <= '0;
            fail          <= 1'b0;
        end else if (abort) begin
            state    <= IDLE;
            cmp_swap <= 1'b0;
        end else begin
            if (clear) begin
                trip_a <= '0;
                trip_b <= '0;
                fail   <= 1'b0;
            end

            case (state)
                IDLE: begin
                    timer         <= '0;
                    flipped_count <= '0;
                    below_stage   <= 1'b0;
                    cmp_swap      <= 1'b0;
                    if (start_sweep) begin
                        tracking <= 1'b0;
                        code     <= 5'd0;
                        trip_a   <= '0;
                        trip_b   <= '0;
                        fail     <= 1'b0;
                        state    <= SETTLE;
                    end else if (start_track) begin
                        tracking <= 1'b1;
                        code     <= present_code;
                        state    <= SETTLE;
                    end
                end

                // replica and comparator inputs after a code or swap change
                SETTLE: begin
                    phase    <= '0;
                    decision <= '0;
                    if (timer == 6'(SETTLE_CYCLES - 1)) begin
                        timer <= '0;
                        state <= DECIDE;
                    end else begin
                        timer <= timer + 6'd1;
                    end
                end

                // cmp_clk high in phases 0 and 1, the synchronised decision read in phase 7
                DECIDE: begin
                    phase <= phase + 3'd1;
                    if (phase == 3'd7) begin
                        flipped_count <= flipped_count + {4'd0, flipped};
                        decision      <= decision + 3'd1;
                        if (decision == 3'(DECISIONS - 1))
                            state <= EVALUATE;
                    end
                end

                EVALUATE: begin
                    state <= SETTLE;
                    if (!tracking) begin
                        if (flipped_count >= 5'(MAJORITY) || code == 5'd31) begin
                            if (!cmp_swap) begin
                                trip_a   <= (flipped_count >= 5'(MAJORITY)) ? {1'b0, code} : 6'd32;
                                cmp_swap <= 1'b1;
                                code     <= 5'd0;
                            end else begin
                                trip_b <= (flipped_count >= 5'(MAJORITY)) ? {1'b0, code} : 6'd32;
                                state  <= FINISH;
                            end
                        end else begin
                            code <= code + 5'd1;
                        end
                        flipped_count <= '0;
                    end else if (!cmp_swap) begin
                        cmp_swap <= 1'b1;
                    end else begin
                        // flipped decisions over 16, both swap states
                        cmp_swap      <= 1'b0;
                        flipped_count <= '0;
                        if (!below_stage) begin
                            if (flipped_count < 5'd8) begin
                                track_result <= (code == 5'd31) ? code : code + 5'd1;
                                state        <= FINISH;
                            end else if (code == 5'd0) begin
                                track_result <= code;
                                state        <= FINISH;
                            end else begin
                                below_stage <= 1'b1;
                                code        <= code - 5'd1;
                            end
                        end else begin
                            track_result <= (flipped_count > 5'd8) ? code : code + 5'd1;
                            state        <= FINISH;
                        end
                    end
                end

                FINISH: begin
                    if (!tracking)
                        fail <= !(a_inside || b_inside) || trip_spread > 6'(TRIP_SPREAD_MAX);
                    code     <= result;
                    cmp_swap <= 1'b0;
                    state    <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // mean of the two trips, clipped to the code range
    assign trip_mean   = (trip_a >> 1) + (trip_b >> 1) + {5'd0, trip_a[0] & trip_b[0]};
    assign trip_spread = (trip_a > trip_b) ? trip_a - trip_b : trip_b - trip_a;
    assign a_inside    = trip_a != 6'd0 && trip_a != 6'd32;
    assign b_inside    = trip_b != 6'd0 && trip_b != 6'd32;

    assign result  = tracking ? track_result : (trip_mean > 6'd31 ? 5'd31 : trip_mean[4:0]);
    assign cmp_clk = state == DECIDE && phase < 3'(CLOCK_HIGH);
    assign busy    = state != IDLE;
    assign done    = state == FINISH;

endmodule
