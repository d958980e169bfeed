// Equaliser adaptation, run once after offset calibration. The tap is swept coarsely (every fourth
// code) at the boost in BOOST, the boost is then swept at the best of those taps, and the tap is
// refined from the two class eyes of the margin scan, which sit 2(h1 - tap) apart. Every scan is
// judged by its worse side from the data thresholds in nominal units of 40 uV (x1 monitor step 63,
// x2 step 126, tap LSB 121), so that scans in the two monitor ranges compare directly. The 18-bit
// compares are split at the ninth bit with their halves registered a state ahead of the decision.
module adapt (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        start,
    input  logic        abort,
    input  logic [2:0]  start_boost,

    // margin scan
    input  logic        scan_busy,
    input  logic        scan_invalid,
    input  logic        scan_x2,
    input  logic [3:0]  not_found,
    input  logic [6:0]  mon_zero,
    input  logic [6:0]  mon_zero_x2,
    input  logic [6:0]  edge_one_upper,
    input  logic [6:0]  edge_one_lower,
    input  logic [6:0]  edge_zero_upper,
    input  logic [6:0]  edge_zero_lower,
    output logic        scan_start,
    output logic        force_x2,

    output logic        busy,
    output logic        done,
    output logic [2:0]  boost,
    output logic [4:0]  tap,
    output logic [2:0]  found_boost,
    output logic [4:0]  found_tap,
    output logic        finished,
    output logic        closed,
    output logic        gave_up,
    output logic        reversed,
    output logic [3:0]  steps
);

    localparam int SETTLE_CYCLES = 64;
    localparam logic [3:0] MAX_STEPS = 4'd8;

    // nominal steps in units of 40 uV
    localparam logic signed [17:0] TAP_LSB      = 18'sd121;
    localparam logic signed [17:0] STEP_X1      = 18'sd63;
    localparam logic signed [17:0] STEP_X2      = 18'sd126;
    localparam logic signed [17:0] SWEEP_MARGIN = 18'sd242;
    localparam logic signed [17:0] LOST         = -18'sd65536;
    localparam logic signed [17:0] WIDEST       = 18'sd131071;

    typedef enum logic [4:0] {
        IDLE, SETTLE, LAUNCH, RUNNING, SIDE_DISTANCE, SIDE_SCALE, SIDE_VALUE, SIDE_SUM, SIDE_MIN,
        RESIDUAL_SIZE, BALANCE, COMPARE, JUDGE, REFINE_START, MAGNITUDE, DECIDE, DIVIDE, TARGET, STEP,
        FINISH
    } state_t;
    typedef enum logic [1:0] {COARSE, BOOSTS, REFINE} phase_t;

    state_t             state;
    phase_t             phase;
    logic [6:0]         timer;
    logic               seen_busy;

    // the scan just read, one edge at a time, or in the refinement the scan at the present tap
    logic [1:0]         index;
    logic [6:0]         distance;
    logic               all_near;
    logic               lock_lost;
    logic               scan_wide;
    logic signed [17:0] offset;
    logic signed [17:0] scaled_distance;
    logic signed [17:0] side;
    logic signed [17:0] signed_side;
    logic signed [17:0] worst;
    logic signed [17:0] residual;
    logic signed [17:0] total;
    logic signed [17:0] balance;
    logic signed [17:0] score;
    logic               better, behind;

    // halves of the 18-bit compares, upper signed and lower unsigned
    logic               smaller_upper_below, smaller_upper_equal, smaller_lower_below;
    logic               worst_upper_above, worst_upper_equal, worst_lower_above, worst_lower_equal;
    logic               balance_upper_above, balance_upper_equal, balance_lower_above;
    logic               floor_upper_below, floor_upper_equal, floor_lower_below;
    logic               kept_upper_above, kept_upper_equal, kept_lower_above;
    logic               previous_upper_above, previous_upper_equal, previous_lower_above;
    logic               best_lost;
    logic               smaller, previous_better;

    // best scan of the two sweeps
    logic signed [17:0] best_worst, best_residual, best_balance, best_floor;
    logic               best_x2, best_closed;
    logic [2:0]         best_boost;
    logic [4:0]         best_tap;

    // refinement: the scan before the present one and the best of them all
    logic signed [17:0] previous_worst, kept_worst;
    logic               previous_up, going_up;
    logic [4:0]         previous_tap, kept_tap, next_tap;
    logic [4:0]         move;

    logic [6:0]         zero, edge_code;
    logic               upper, plus;
    logic [7:0]         span;
    logic signed [17:0] scaled;

    assign zero  = scan_wide ? mon_zero_x2 : mon_zero;
    assign upper = !index[0];
    // at x2 the monitor's h1 copy is doubled, which narrows one-upper and zero-lower by h1
    // and widens the other two, so h1 is added back to those two and taken off the others
    assign plus  = index == 2'd0 || index == 2'd3;

    always_comb begin
        case (index)
            2'd0:    edge_code = edge_one_upper;
            2'd1:    edge_code = edge_one_lower;
            2'd2:    edge_code = edge_zero_upper;
            default: edge_code = edge_zero_lower;
        endcase
    end

    assign span   = upper ? {1'b0, edge_code} - {1'b0, zero} : {1'b0, zero} - {1'b0, edge_code};
    // 63 d and 126 d
    assign scaled = scan_wide ? $signed({4'd0, distance, 7'd0}) - $signed({10'd0, distance, 1'b0})
                              : $signed({5'd0, distance, 6'd0}) - $signed({11'd0, distance});
    assign score  = lock_lost ? LOST : worst;

    // joined halves
    assign smaller         = smaller_upper_below || (smaller_upper_equal && smaller_lower_below);
    assign previous_better = previous_upper_above || (previous_upper_equal && previous_lower_above);
    // A tie in the worse side, common in x2 steps, goes to the wider mean side less the
    // residual, which follows the worse side without its quantisation.
    assign better = phase == REFINE
                  ? kept_upper_above || (kept_upper_equal && kept_lower_above)
                  : worst_upper_above || (worst_upper_equal
                    && (worst_lower_above || (worst_lower_equal && !lock_lost
                        && (balance_upper_above || (balance_upper_equal && balance_lower_above)))));
    assign behind = !best_lost && (floor_upper_below || (floor_upper_equal && floor_lower_below));

    // refinement step, from the magnitude held in residual
    logic [8:0]         threshold;
    logic [5:0]         target;

    // at most 494, so the residual's magnitude is compared on its lower nine bits
    assign threshold = scan_wide ? 9'(2 * TAP_LSB + 2 * STEP_X2) : 9'(2 * TAP_LSB + 2 * STEP_X1);
    assign target    = going_up ? {1'b0, tap} + {1'b0, move} : {1'b0, tap} - {1'b0, move};

    // boost sweep order: 0 upward, skipping the boost the coarse sweep already scanned
    logic [2:0] first_boost;
    logic [3:0] following;
    assign first_boost = start_boost == 3'd0 ? 3'd1 : 3'd0;
    assign following   = ({1'b0, boost} + 4'd1 == {1'b0, start_boost}) ? {1'b0, boost} + 4'd2
                                                                       : {1'b0, boost} + 4'd1;

    assign busy = state != IDLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state                <= IDLE;
            phase                <= COARSE;
            timer                <= '0;
            seen_busy            <= 1'b0;
            index                <= '0;
            distance             <= '0;
            all_near             <= 1'b0;
            lock_lost            <= 1'b0;
            scan_wide            <= 1'b0;
            offset               <= '0;
            scaled_distance      <= '0;
            side                 <= '0;
            signed_side          <= '0;
            worst                <= '0;
            residual             <= '0;
            total                <= '0;
            balance              <= '0;
            smaller_upper_below  <= 1'b0;
            smaller_upper_equal  <= 1'b0;
            smaller_lower_below  <= 1'b0;
            worst_upper_above    <= 1'b0;
            worst_upper_equal    <= 1'b0;
            worst_lower_above    <= 1'b0;
            worst_lower_equal    <= 1'b0;
            balance_upper_above  <= 1'b0;
            balance_upper_equal  <= 1'b0;
            balance_lower_above  <= 1'b0;
            floor_upper_below    <= 1'b0;
            floor_upper_equal    <= 1'b0;
            floor_lower_below    <= 1'b0;
            kept_upper_above     <= 1'b0;
            kept_upper_equal     <= 1'b0;
            kept_lower_above     <= 1'b0;
            previous_upper_above <= 1'b0;
            previous_upper_equal <= 1'b0;
            previous_lower_above <= 1'b0;
            best_lost            <= 1'b1;
            scan_start           <= 1'b0;
            force_x2             <= 1'b0;
            done                 <= 1'b0;
            boost                <= '0;
            tap                  <= '0;
            found_boost          <= '0;
            found_tap            <= '0;
            finished             <= 1'b0;
            closed               <= 1'b0;
            gave_up              <= 1'b0;
            reversed             <= 1'b0;
            steps                <= '0;
            best_worst           <= LOST;
            best_floor           <= LOST;
            best_residual        <= '0;
            best_balance         <= '0;
            best_x2              <= 1'b0;
            best_closed          <= 1'b1;
            best_boost           <= '0;
            best_tap             <= '0;
            previous_worst       <= '0;
            previous_up          <= 1'b0;
            previous_tap         <= '0;
            going_up             <= 1'b0;
            kept_worst           <= '0;
            kept_tap             <= '0;
            next_tap             <= '0;
            move                 <= '0;
        end else begin
            scan_start <= 1'b0;
            done       <= 1'b0;

            if (abort) begin
                state <= IDLE;
            end else if (start) begin
                state         <= SETTLE;
                phase         <= COARSE;
                timer         <= '0;
                boost         <= start_boost;
                tap           <= '0;
                force_x2      <= 1'b0;
                finished      <= 1'b0;
                closed        <= 1'b0;
                gave_up       <= 1'b0;
                reversed      <= 1'b0;
                steps         <= '0;
                best_worst    <= LOST;
                best_floor    <= LOST;
                best_residual <= '0;
                best_balance  <= '0;
                best_x2       <= 1'b0;
                best_closed   <= 1'b1;
                best_boost    <= start_boost;
                best_tap      <= '0;
            end else if (clear) begin
                finished <= 1'b0;
                closed   <= 1'b0;
                gave_up  <= 1'b0;
                reversed <= 1'b0;
                steps    <= '0;
            end else begin
                case (state)
                    // the new codes reach the data and the PRBS checker locks again
                    SETTLE: begin
                        timer <= timer + 7'd1;
                        if (timer == 7'(SETTLE_CYCLES - 1))
                            state <= LAUNCH;
                    end

                    LAUNCH: begin
                        scan_start <= 1'b1;
                        seen_busy  <= 1'b0;
                        state      <= RUNNING;
                    end

                    RUNNING: begin
                        if (scan_busy)
                            seen_busy <= 1'b1;
                        if (seen_busy && !scan_busy) begin
                            scan_wide <= scan_x2;
                            // once a scan has needed x2 the rest start there
                            force_x2  <= force_x2 || scan_x2;
                            lock_lost <= scan_invalid && !(&not_found);
                            index     <= '0;
                            all_near  <= 1'b1;
                            worst     <= WIDEST;
                            residual  <= '0;
                            total     <= '0;
                            // 121 tap
                            offset    <= scan_x2 ? $signed({6'd0, tap, 7'd0}) - $signed({10'd0, tap, 3'd0})
                                                   + $signed({13'd0, tap}) : '0;
                            state     <= SIDE_DISTANCE;
                        end
                    end

                    // sides from the data thresholds, the worse one, and four times h1 - tap
                    SIDE_DISTANCE: begin
                        distance <= span[7] ? 7'd0 : span[6:0];
                        if (!span[7] && span[6:0] > 7'd2)
                            all_near <= 1'b0;
                        state <= SIDE_SCALE;
                    end

                    SIDE_SCALE: begin
                        scaled_distance <= scaled;
                        state           <= SIDE_VALUE;
                    end

                    // the side and its sign in the residual
                    SIDE_VALUE: begin
                        side        <= plus ? scaled_distance + offset : scaled_distance - offset;
                        signed_side <= plus ? scaled_distance + offset : offset - scaled_distance;
                        state       <= SIDE_SUM;
                    end

                    SIDE_SUM: begin
                        smaller_upper_below <= $signed(side[17:9]) < $signed(worst[17:9]);
                        smaller_upper_equal <= side[17:9] == worst[17:9];
                        smaller_lower_below <= side[8:0] < worst[8:0];
                        residual            <= residual + signed_side;
                        total               <= total + side;
                        state               <= SIDE_MIN;
                    end

                    SIDE_MIN: begin
                        if (smaller)
                            worst <= side;
                        index <= index + 2'd1;
                        if (index == 2'd3)
                            state <= RESIDUAL_SIZE;
                        else
                            state <= SIDE_DISTANCE;
                    end

                    // balance holds the residual's magnitude for a state
                    RESIDUAL_SIZE: begin
                        balance <= residual < 0 ? -residual : residual;
                        state   <= BALANCE;
                    end

                    BALANCE: begin
                        balance <= total - balance;
                        state   <= COMPARE;
                    end

                    // halves of the compares that JUDGE joins into better and behind
                    COMPARE: begin
                        worst_upper_above   <= $signed(score[17:9]) > $signed(best_worst[17:9]);
                        worst_upper_equal   <= score[17:9] == best_worst[17:9];
                        worst_lower_above   <= score[8:0] > best_worst[8:0];
                        worst_lower_equal   <= score[8:0] == best_worst[8:0];
                        balance_upper_above <= $signed(balance[17:9]) > $signed(best_balance[17:9]);
                        balance_upper_equal <= balance[17:9] == best_balance[17:9];
                        balance_lower_above <= balance[8:0] > best_balance[8:0];
                        floor_upper_below   <= $signed(score[17:9]) < $signed(best_floor[17:9]);
                        floor_upper_equal   <= score[17:9] == best_floor[17:9];
                        floor_lower_below   <= score[8:0] < best_floor[8:0];
                        kept_upper_above    <= $signed(score[17:9]) > $signed(kept_worst[17:9]);
                        kept_upper_equal    <= score[17:9] == kept_worst[17:9];
                        kept_lower_above    <= score[8:0] > kept_worst[8:0];
                        best_lost           <= best_worst == LOST;
                        state               <= JUDGE;
                    end

                    JUDGE: begin
                        timer <= '0;
                        if (phase != REFINE && better) begin
                            best_worst    <= score;
                            best_floor    <= score - SWEEP_MARGIN;
                            best_residual <= residual;
                            best_balance  <= balance;
                            best_x2       <= scan_wide;
                            best_closed   <= all_near;
                        end
                        case (phase)
                            // taps 0, 4, ... 28, ended once the worse side falls two LSB below the best
                            COARSE: begin
                                if (better)
                                    best_tap <= tap;
                                if (tap == 5'd28 || behind) begin
                                    phase <= BOOSTS;
                                    tap   <= better ? tap : best_tap;
                                    boost <= first_boost;
                                end else begin
                                    tap <= tap + 5'd4;
                                end
                                state <= SETTLE;
                            end

                            // boosts from 0 up, ended past the best in the same way
                            BOOSTS: begin
                                if (better)
                                    best_boost <= boost;
                                if (following == 4'd8 || (boost > best_boost && behind)) begin
                                    state <= REFINE_START;
                                    phase <= REFINE;
                                end else begin
                                    boost <= following[2:0];
                                    state <= SETTLE;
                                end
                            end

                            default: begin
                                if (better) begin
                                    kept_worst <= score;
                                    kept_tap   <= tap;
                                end
                                state <= MAGNITUDE;
                            end
                        endcase
                    end

                    // The refinement starts from the sweeps' best scan without scanning it again, so
                    // that scan takes the place of the one just read.
                    REFINE_START: begin
                        boost      <= best_boost;
                        tap        <= best_tap;
                        worst      <= best_worst;
                        residual   <= best_residual;
                        scan_wide  <= best_x2;
                        all_near   <= best_closed;
                        lock_lost  <= best_worst == LOST;
                        kept_worst <= best_worst;
                        kept_tap   <= best_tap;
                        state      <= MAGNITUDE;
                    end

                    MAGNITUDE: begin
                        going_up <= residual > 0;
                        residual <= residual < 0 ? -residual : residual;
                        move     <= '0;
                        state    <= DECIDE;
                    end

                    DECIDE: begin
                        residual <= residual + 2 * TAP_LSB;
                        if (all_near || lock_lost) begin
                            closed <= 1'b1;
                            tap    <= kept_tap;
                            state  <= FINISH;
                        end else if (residual[17:9] == '0 && residual[8:0] <= threshold) begin
                            state <= FINISH;
                        end else begin
                            state <= DIVIDE;
                        end
                    end

                    // whole tap codes nearest the residual, by repeated subtraction
                    DIVIDE: begin
                        if ((residual[17:9] != '0 || residual[8:0] >= 9'(4 * TAP_LSB)) && move != 5'd31) begin
                            residual <= residual - 4 * TAP_LSB;
                            move     <= move + 5'd1;
                        end else begin
                            state <= TARGET;
                        end
                    end

                    TARGET: begin
                        previous_upper_above <= $signed(previous_worst[17:9]) > $signed(score[17:9]);
                        previous_upper_equal <= previous_worst[17:9] == score[17:9];
                        previous_lower_above <= previous_worst[8:0] > score[8:0];
                        if (going_up)
                            next_tap <= target[5] ? 5'd31 : target[4:0];
                        else
                            next_tap <= target[5] ? 5'd0 : target[4:0];
                        state <= STEP;
                    end

                    STEP: begin
                        timer <= '0;
                        if (steps != 4'd0 && going_up != previous_up) begin
                            reversed <= 1'b1;
                            if (previous_better)
                                tap <= previous_tap;
                            state <= FINISH;
                        end else if (next_tap == tap) begin
                            state <= FINISH;
                        end else if (steps == MAX_STEPS) begin
                            gave_up <= 1'b1;
                            tap     <= kept_tap;
                            state   <= FINISH;
                        end else begin
                            previous_tap   <= tap;
                            previous_worst <= score;
                            previous_up    <= going_up;
                            tap            <= next_tap;
                            steps          <= steps + 4'd1;
                            state          <= SETTLE;
                        end
                    end

                    FINISH: begin
                        found_boost <= boost;
                        found_tap   <= tap;
                        finished    <= 1'b1;
                        done        <= 1'b1;
                        state       <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
