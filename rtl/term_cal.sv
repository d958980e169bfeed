// Termination calibration against the replica, cal_ref and cal_cmp. A full sweep
// steps the code up from 0 in pass A (cmp_swap low) and again in pass B (cmp_swap
// high), takes eight comparator decisions a code, calls the first code with a
// majority of flipped decisions the trip and loads the mean of the two trips. A
// mission run searches each pass's trip one code at a time from the present code,
// no further than four codes either side, because the legs carry data; it then
// walks the code back and ends at most one step away, toward the mean of its trips.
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
    output logic       fail,
    output logic       stuck
);

    localparam int SETTLE_CYCLES   = 32;
    localparam int DECISIONS       = 8;
    localparam int CLOCK_HIGH      = 2;
    localparam int MAJORITY        = 5;
    localparam int TRIP_SPREAD_MAX = 24;
    localparam logic signed [3:0] REACH = 4'sd4;

    typedef enum logic [2:0] {IDLE, SETTLE, DECIDE, EVALUATE, AIM, WALK, FINISH} state_t;

    state_t     state;
    logic [1:0] cmp_sync;
    logic       tracking;
    logic [5:0] timer;
    logic [2:0] phase;
    logic [2:0] decision;
    logic [4:0] flipped_count;
    logic [4:0] track_result;
    logic       flipped;
    logic       majority;

    logic [5:0] trip_mean;
    logic [5:0] trip_spread;
    logic       a_inside, b_inside;

    // mission run, codes counted from the one it started at
    logic signed [3:0] position;
    logic signed [3:0] window_trip_a, window_trip_b;
    logic signed [3:0] aim;
    logic signed [3:0] pass_trip;
    logic signed [4:0] trip_sum;
    logic              first_code;
    logic              searching_down;
    logic              going_down;
    logic              pass_over;
    logic              at_bottom, at_top;
    logic              read_one, read_zero;

    // cmp_q is asynchronous to clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_sync <= '0;
        else
            cmp_sync <= {cmp_sync[0], cmp_q};
    end

    // a flipped decision reads 1 with swap low and 0 with swap high
    assign flipped  = cmp_sync[1] ^ cmp_swap;
    assign majority = flipped_count >= 5'(MAJORITY);

    // A pass ends where its decision changes or at the window's edge. Its trip is the
    // lowest flipped code, so a pass still flipped at the bottom reads the bottom and
    // one never flipped at the top reads one past the top, as in the full sweep.
    assign going_down = first_code ? majority : searching_down;
    assign pass_over  = going_down ? (!majority || at_bottom) : (majority || at_top);
    assign pass_trip  = majority ? position : position + 4'sd1;
    assign trip_sum   = $signed({window_trip_a[3], window_trip_a}) + $signed({window_trip_b[3], window_trip_b});

    // window edges, registered; the code has been still for a settle time when they are read
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            at_bottom <= 1'b0;
            at_top    <= 1'b0;
        end else begin
            at_bottom <= position == -REACH || code == 5'd0;
            at_top    <= position == REACH || code == 5'd31;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            tracking       <= 1'b0;
            timer          <= '0;
            phase          <= '0;
            decision       <= '0;
            flipped_count  <= '0;
            code           <= 5'd16;
            cmp_swap       <= 1'b0;
            track_result   <= '0;
            trip_a         <= '0;
            trip_b         <= '0;
            fail           <= 1'b0;
            stuck          <= 1'b0;
            position       <= '0;
            window_trip_a  <= '0;
            window_trip_b  <= '0;
            aim            <= '0;
            first_code     <= 1'b0;
            searching_down <= 1'b0;
            read_one       <= 1'b0;
            read_zero      <= 1'b0;
        end else if (abort) begin
            state    <= IDLE;
            cmp_swap <= 1'b0;
        end else begin
            if (clear) begin
                trip_a <= '0;
                trip_b <= '0;
                fail   <= 1'b0;
                stuck  <= 1'b0;
            end

            case (state)
                IDLE: begin
                    timer         <= '0;
                    flipped_count <= '0;
                    cmp_swap      <= 1'b0;
                    position      <= '0;
                    first_code    <= 1'b1;
                    read_one      <= 1'b0;
                    read_zero     <= 1'b0;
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
                        read_one      <= read_one | cmp_sync[1];
                        read_zero     <= read_zero | !cmp_sync[1];
                        decision      <= decision + 3'd1;
                        if (decision == 3'(DECISIONS - 1))
                            state <= EVALUATE;
                    end
                end

                EVALUATE: begin
                    state         <= SETTLE;
                    flipped_count <= '0;
                    if (!tracking) begin
                        if (majority || code == 5'd31) begin
                            if (!cmp_swap) begin
                                trip_a   <= majority ? {1'b0, code} : 6'd32;
                                cmp_swap <= 1'b1;
                                code     <= 5'd0;
                            end else begin
                                trip_b <= majority ? {1'b0, code} : 6'd32;
                                state  <= FINISH;
                            end
                        end else begin
                            code <= code + 5'd1;
                        end
                    end else begin
                        // mission: step away from the present code until the decision changes
                        first_code <= 1'b0;
                        if (!pass_over) begin
                            searching_down <= going_down;
                            if (going_down) begin
                                code     <= code - 5'd1;
                                position <= position - 4'sd1;
                            end else begin
                                code     <= code + 5'd1;
                                position <= position + 4'sd1;
                            end
                        end else if (!cmp_swap) begin
                            window_trip_a <= pass_trip;
                            cmp_swap      <= 1'b1;
                            first_code    <= 1'b1;
                        end else begin
                            window_trip_b <= pass_trip;
                            cmp_swap      <= 1'b0;
                            timer         <= '0;
                            state         <= AIM;
                        end
                    end
                end

                // one step toward the mean of the trips, none if cmp_q never changed
                AIM: begin
                    state <= WALK;
                    if (!(read_one && read_zero)) begin
                        stuck <= 1'b1;
                        aim   <= 4'sd0;
                    end else if (trip_sum >= 5'sd2) begin
                        aim <= 4'sd1;
                    end else if (trip_sum[4]) begin
                        aim <= -4'sd1;
                    end else begin
                        aim <= 4'sd0;
                    end
                end

                // back to the aimed code at the search's pace, never past the range
                WALK: begin
                    if (timer == 6'(SETTLE_CYCLES - 1)) begin
                        timer <= '0;
                        if (position == aim || (position < aim ? at_top : at_bottom)) begin
                            track_result <= code;
                            state        <= FINISH;
                        end else if (position < aim) begin
                            code     <= code + 5'd1;
                            position <= position + 4'sd1;
                        end else begin
                            code     <= code - 5'd1;
                            position <= position - 4'sd1;
                        end
                    end else begin
                        timer <= timer + 6'd1;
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
