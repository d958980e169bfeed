// Judges one slicer's ones counts as its code is swept up from 0, without storing
// them. The first crossing of half picks the neighbour nearer half, the lower on a
// tie, and is accepted when the count three codes below is at least 15/16 of the
// samples and three codes above at most 1/16, with the range ends standing in. When
// the code after the crossing reads above half again, a one-code reversal of the trim
// table, the pick moves to that code or the one before it by the same rule. The code
// nearest half and flat all-0 or all-1 sweeps are kept for the fallbacks, three cycles
// after step, and the code nearest half four cycles after step.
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

    // thresholds, static during a sweep
    logic [15:0] half, high_threshold, low_threshold;

    // stage 1: the count against the thresholds
    logic             classified;
    logic [WIDTH-1:0] code_1;
    logic             high_1, low_1, above_1, full_1, empty_1;
    logic [16:0]      offset_1;

    // stage 2: distance from half and the candidate codes
    logic             measured;
    logic [WIDTH-1:0] code_2, code_below_2;
    logic             high_2, low_2, above_2, full_2, empty_2;
    logic [15:0]      distance_2;
    logic [WIDTH-1:0] target_below_2, target_here_2;

    // stage 3: the search
    logic [3:0]       high_history;
    logic             previous_above;
    logic [15:0]      previous_distance;
    logic [15:0]      best_distance;
    logic             nearer_3;
    logic [WIDTH-1:0] code_3;
    logic [15:0]      distance_3;
    logic             found, high_ok, low_done, low_ok;
    logic [WIDTH-1:0] low_code;
    logic             just_crossed;

    logic             crossing, reversal, take, pick_lower;
    logic [WIDTH-1:0] pick, pick_target;
    logic [WIDTH:0]   code_plus2, code_plus3;

    assign code_plus2 = {1'b0, code_1} + (WIDTH+1)'(2);
    assign code_plus3 = {1'b0, code_1} + (WIDTH+1)'(3);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            half           <= '0;
            high_threshold <= '0;
            low_threshold  <= '0;
            classified     <= 1'b0;
            code_1         <= '0;
            high_1         <= 1'b0;
            low_1          <= 1'b0;
            above_1        <= 1'b0;
            full_1         <= 1'b0;
            empty_1        <= 1'b0;
            offset_1       <= '0;
            measured       <= 1'b0;
            code_2         <= '0;
            code_below_2   <= '0;
            high_2         <= 1'b0;
            low_2          <= 1'b0;
            above_2        <= 1'b0;
            full_2         <= 1'b0;
            empty_2        <= 1'b0;
            distance_2     <= '0;
            target_below_2 <= '0;
            target_here_2  <= '0;
        end else begin
            // count * 16 >= total * 15 and count * 16 <= total, in whole counts
            half           <= total >> 1;
            high_threshold <= total - (total >> 4);
            low_threshold  <= total >> 4;

            classified <= step;
            if (step) begin
                code_1   <= code;
                high_1   <= count >= high_threshold;
                low_1    <= count <= low_threshold;
                above_1  <= count >= half;
                full_1   <= count == total;
                empty_1  <= count == 16'd0;
                offset_1 <= {1'b0, count} - {1'b0, half};
            end

            measured <= classified;
            if (classified) begin
                code_2         <= code_1;
                code_below_2   <= code_1 - WIDTH'(1);
                high_2         <= high_1;
                low_2          <= low_1;
                above_2        <= above_1;
                full_2         <= full_1;
                empty_2        <= empty_1;
                distance_2     <= above_1 ? offset_1[15:0] : 16'(-offset_1);
                target_below_2 <= (code_plus2 > {1'b0, last_code}) ? last_code : code_plus2[WIDTH-1:0];
                target_here_2  <= (code_plus3 > {1'b0, last_code}) ? last_code : code_plus3[WIDTH-1:0];
            end
        end
    end

    // a crossing between code - 1 and code takes the side nearer half, the lower on a tie
    assign crossing    = measured && !found && code_2 != '0 && previous_above && !above_2;

    // A trim table can step back at a carry, so the code after a crossing may read above
    // half again. The zero then lies between that code and the one before, and we pick
    // again from those two.
    assign reversal    = measured && just_crossed && above_2;
    assign take        = crossing || reversal;
    assign pick_lower  = previous_distance <= distance_2;
    assign pick        = pick_lower ? code_below_2 : code_2;
    assign pick_target = pick_lower ? target_below_2 : target_here_2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high_history      <= '0;
            previous_above    <= 1'b0;
            previous_distance <= '0;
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
            all_zero          <= 1'b1;
            all_one           <= 1'b1;
            found             <= 1'b0;
            chosen            <= '0;
            high_ok           <= 1'b0;
            low_code          <= '0;
            low_done          <= 1'b0;
            low_ok            <= 1'b0;
            just_crossed      <= 1'b0;
        end else if (measured) begin
            previous_above    <= above_2;
            just_crossed      <= crossing;
            previous_distance <= distance_2;
            all_zero          <= all_zero && empty_2;
            all_one           <= all_one && full_2;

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

    // The nearest code is compared a stage after measured and loaded the stage after that,
    // which leaves the compare a cycle of its own. Steps are many cycles apart.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nearer_3      <= 1'b0;
            code_3        <= '0;
            distance_3    <= '0;
            best_distance <= '1;
            best          <= '0;
        end else if (begin_sweep) begin
            nearer_3      <= 1'b0;
            best_distance <= '1;
            best          <= '0;
        end else begin
            nearer_3 <= measured && distance_2 < best_distance;
            if (measured) begin
                code_3     <= code_2;
                distance_3 <= distance_2;
            end
            if (nearer_3) begin
                best_distance <= distance_3;
                best          <= code_3;
            end
        end
    end

    assign accept = found && high_ok && low_done && low_ok;

endmodule
