// Judges one slicer's ones counts as its code is swept up from 0, without storing
// them. The first crossing of half picks the neighbour nearer half, the lower on a
// tie, and is accepted when the count three codes below is at least 15/16 of the
// samples and three codes above at most 1/16, with the range ends standing in. When
// the code after the crossing reads above half again, a one-code reversal of the trim
// table, the pick moves to that code or the one before it by the same rule. The code
// nearest half and flat all-0 or all-1 sweeps are kept for the fallbacks. Every 16-bit
// compare is split at the byte with its halves registered, so the verdict and the code
// nearest half are ready four cycles after step, and steps must be two cycles apart.
module sweep_judge #(
    parameter int WIDTH = 7
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             begin_sweep,
    input  logic             step,
    input  logic [WIDTH-1:0] code,
    input  logic [WIDTH-1:0] last_code,
    input  logic [15:0]      count,
    input  logic [15:0]      total,
    output logic             accept,
    output logic             all_zero,
    output logic             all_one,
    output logic [WIDTH-1:0] chosen,
    output logic [WIDTH-1:0] best
);

    // thresholds, two cycles behind total, which is static during a sweep
    logic [15:0] sixteenth;
    logic [8:0]  threshold_lower;
    logic [7:0]  threshold_upper;
    logic [15:0] half, high_threshold, low_threshold;

    // stage 1: the count against the thresholds, a byte at a time
    logic             classified;
    logic [WIDTH-1:0] code_1;
    logic             high_upper_above, high_upper_equal, high_lower_reached;
    logic             low_upper_below, low_upper_equal, low_lower_within;
    logic             half_upper_above, half_upper_equal, half_lower_reached;
    logic             full_1, empty_1;
    logic [8:0]       rising_lower, falling_lower;
    logic [7:0]       rising_upper, falling_upper;

    // stage 2: the bytes joined, distance from half and the candidate codes
    logic             measured;
    logic             above;
    logic [WIDTH-1:0] code_2, code_below_2;
    logic             high_2, low_2, above_2, full_2, empty_2;
    logic [15:0]      distance_2;
    logic [WIDTH-1:0] target_below_2, target_here_2;

    // stage 3: the distance against the previous code's and the best, a byte at a time
    logic             ordered;
    logic             pick_upper_below, pick_upper_equal, pick_lower_within;
    logic             nearer_upper_below, nearer_upper_equal, nearer_lower_below;

    // stage 4: the search
    logic [3:0]       high_history;
    logic             previous_above;
    logic [15:0]      previous_distance;
    logic [15:0]      best_distance;
    logic             found, high_ok, low_done, low_ok;
    logic [WIDTH-1:0] low_code;
    logic             just_crossed;

    logic             crossing, reversal, take, pick_lower, nearer;
    logic [WIDTH-1:0] pick, pick_target;
    logic [WIDTH:0]   code_plus2, code_plus3;

    assign sixteenth  = total >> 4;
    assign code_plus2 = {1'b0, code_1} + (WIDTH+1)'(2);
    assign code_plus3 = {1'b0, code_1} + (WIDTH+1)'(3);
    assign above      = half_upper_above || (half_upper_equal && half_lower_reached);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            threshold_lower    <= '0;
            threshold_upper    <= '0;
            half               <= '0;
            high_threshold     <= '0;
            low_threshold      <= '0;
            classified         <= 1'b0;
            code_1             <= '0;
            high_upper_above   <= 1'b0;
            high_upper_equal   <= 1'b0;
            high_lower_reached <= 1'b0;
            low_upper_below    <= 1'b0;
            low_upper_equal    <= 1'b0;
            low_lower_within   <= 1'b0;
            half_upper_above   <= 1'b0;
            half_upper_equal   <= 1'b0;
            half_lower_reached <= 1'b0;
            full_1             <= 1'b0;
            empty_1            <= 1'b0;
            rising_lower       <= '0;
            rising_upper       <= '0;
            falling_lower      <= '0;
            falling_upper      <= '0;
            measured           <= 1'b0;
            code_2             <= '0;
            code_below_2       <= '0;
            high_2             <= 1'b0;
            low_2              <= 1'b0;
            above_2            <= 1'b0;
            full_2             <= 1'b0;
            empty_2            <= 1'b0;
            distance_2         <= '0;
            target_below_2     <= '0;
            target_here_2      <= '0;
        end else begin
            // count * 16 >= total * 15 and count * 16 <= total, in whole counts
            threshold_lower <= {1'b0, total[7:0]} - {1'b0, sixteenth[7:0]};
            threshold_upper <= total[15:8] - sixteenth[15:8];
            half            <= total >> 1;
            high_threshold  <= {threshold_upper - 8'(threshold_lower[8]), threshold_lower[7:0]};
            low_threshold   <= sixteenth;

            classified <= step;
            if (step) begin
                code_1             <= code;
                high_upper_above   <= count[15:8] > high_threshold[15:8];
                high_upper_equal   <= count[15:8] == high_threshold[15:8];
                high_lower_reached <= count[7:0] >= high_threshold[7:0];
                low_upper_below    <= count[15:8] < low_threshold[15:8];
                low_upper_equal    <= count[15:8] == low_threshold[15:8];
                low_lower_within   <= count[7:0] <= low_threshold[7:0];
                half_upper_above   <= count[15:8] > half[15:8];
                half_upper_equal   <= count[15:8] == half[15:8];
                half_lower_reached <= count[7:0] >= half[7:0];
                full_1             <= count == total;
                empty_1            <= count == 16'd0;
                // both differences by the byte, bit 8 of the lower byte being its borrow
                rising_lower       <= {1'b0, count[7:0]} - {1'b0, half[7:0]};
                rising_upper       <= count[15:8] - half[15:8];
                falling_lower      <= {1'b0, half[7:0]} - {1'b0, count[7:0]};
                falling_upper      <= half[15:8] - count[15:8];
            end

            measured <= classified;
            if (classified) begin
                code_2         <= code_1;
                code_below_2   <= code_1 - WIDTH'(1);
                high_2         <= high_upper_above || (high_upper_equal && high_lower_reached);
                low_2          <= low_upper_below || (low_upper_equal && low_lower_within);
                above_2        <= above;
                full_2         <= full_1;
                empty_2        <= empty_1;
                distance_2     <= above ? {rising_upper - 8'(rising_lower[8]), rising_lower[7:0]}
                                        : {falling_upper - 8'(falling_lower[8]), falling_lower[7:0]};
                target_below_2 <= (code_plus2 > {1'b0, last_code}) ? last_code : code_plus2[WIDTH-1:0];
                target_here_2  <= (code_plus3 > {1'b0, last_code}) ? last_code : code_plus3[WIDTH-1:0];
            end
        end
    end

    // Stage 2's registers hold through stage 4, since steps are at least two cycles apart,
    // so only the compares of the distance are registered here.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ordered            <= 1'b0;
            pick_upper_below   <= 1'b0;
            pick_upper_equal   <= 1'b0;
            pick_lower_within  <= 1'b0;
            nearer_upper_below <= 1'b0;
            nearer_upper_equal <= 1'b0;
            nearer_lower_below <= 1'b0;
        end else begin
            ordered            <= measured;
            pick_upper_below   <= previous_distance[15:8] < distance_2[15:8];
            pick_upper_equal   <= previous_distance[15:8] == distance_2[15:8];
            pick_lower_within  <= previous_distance[7:0] <= distance_2[7:0];
            nearer_upper_below <= distance_2[15:8] < best_distance[15:8];
            nearer_upper_equal <= distance_2[15:8] == best_distance[15:8];
            nearer_lower_below <= distance_2[7:0] < best_distance[7:0];
        end
    end

    // a crossing between code - 1 and code takes the side nearer half, the lower on a tie
    assign crossing    = ordered && !found && code_2 != '0 && previous_above && !above_2;

    // A trim table can step back at a carry, so the code after a crossing may read above
    // half again. The zero then lies between that code and the one before, and we pick
    // again from those two.
    assign reversal    = ordered && just_crossed && above_2;
    assign take        = crossing || reversal;
    assign pick_lower  = pick_upper_below || (pick_upper_equal && pick_lower_within);
    assign pick        = pick_lower ? code_below_2 : code_2;
    assign pick_target = pick_lower ? target_below_2 : target_here_2;
    assign nearer      = nearer_upper_below || (nearer_upper_equal && nearer_lower_below);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high_history      <= '0;
            previous_above    <= 1'b0;
            previous_distance <= '0;
            best_distance     <= '1;
            best              <= '0;
            all_zero          <= 1'b1;
            all_one           <= 1'b1;
            found             <= 1'b0;
            chosen            <= '0;
            high_ok           <= 1'b0;
            low_code          <= '0;
            low_done          <= 1'b0;
            low_ok            <= 1'b0;
            just_crossed      <= 1'b0;
        end else if (begin_sweep) begin
            high_history      <= '0;
            previous_above    <= 1'b0;
            previous_distance <= '0;
            best_distance     <= '1;
            best              <= '0;
            all_zero          <= 1'b1;
            all_one           <= 1'b1;
            found             <= 1'b0;
            chosen            <= '0;
            high_ok           <= 1'b0;
            low_code          <= '0;
            low_done          <= 1'b0;
            low_ok            <= 1'b0;
            just_crossed      <= 1'b0;
        end else if (ordered) begin
            previous_above    <= above_2;
            just_crossed      <= crossing;
            previous_distance <= distance_2;
            all_zero          <= all_zero && empty_2;
            all_one           <= all_one && full_2;

            if (nearer) begin
                best_distance <= distance_2;
                best          <= code_2;
            end

            // high_history[0] is code - 1, and codes below 0 stand as code 0
            if (code_2 == '0)
                high_history <= {4{high_2}};
            else
                high_history <= {high_history[2:0], high_2};

            if (take) begin
                found    <= 1'b1;
                chosen   <= pick;
                high_ok  <= pick_lower ? high_history[3] : high_history[2];
                low_code <= pick_target;
                low_done <= pick_target == code_2;
                low_ok   <= pick_target == code_2 && low_2;
            end else if (found && !low_done && code_2 == low_code) begin
                low_done <= 1'b1;
                low_ok   <= low_2;
            end
        end
    end

    assign accept = found && high_ok && low_done && low_ok;

endmodule
