// Offset calibration with the CTLE isolated and the tap at 0. E+ with O+ are swept
// under force_sel 11, then E- with O- under force_sel 10, then the monitor's DAC
// code 0 to 127 in its x1 range and again in its x2 range, and each code's ones are
// counted after a discard and handed to two sweep judges. A slicer rejected for any shape other than a flat one is swept
// once more, and after a second rejection it takes the code nearest half.
module offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        start,
    input  logic        abort,
    input  logic [15:0] word,
    input  logic [7:0]  word_mon,
    input  logic [12:0] samples_div8,
    output logic        busy,
    output logic        done,
    output logic [1:0]  group,
    output logic [6:0]  sweep_code,
    output logic [1:0]  force_sel,
    output logic        load_ep,
    output logic        load_en,
    output logic        load_op,
    output logic        load_on,
    output logic        load_mon,
    output logic        load_mon_x2,
    output logic [4:0]  value_even,
    output logic [4:0]  value_odd,
    output logic [6:0]  value_mon,
    output logic [5:0]  fail,
    output logic [5:0]  retry
);

    localparam int DISCARD_CYCLES = 32;

    localparam logic [1:0] GROUP_PLUS  = 2'd0;
    localparam logic [1:0] GROUP_MINUS = 2'd1;
    localparam logic [1:0] GROUP_MON   = 2'd2;
    localparam logic [1:0] GROUP_MON_X2 = 2'd3;

    typedef enum logic [3:0] {
        IDLE, DISCARD, COUNT, STEP, JUDGE, NEAREST, VERDICT, RESULT, FINISH
    } state_t;

    state_t      state;
    logic [12:0] timer;
    logic [12:0] cycles;
    logic [12:0] last_cycle;
    logic [15:0] total;
    logic [15:0] count_a, count_b;
    logic [3:0]  ones_even, ones_odd, ones_mon;
    logic [3:0]  ones_a, ones_b;
    logic        attempt;
    logic        pending_a, pending_b;
    logic [6:0]  last_code;
    logic        begin_sweep;

    logic        accept_a, all_zero_a, all_one_a;
    logic        accept_b, all_zero_b, all_one_b;
    logic [6:0]  chosen_a, best_a;
    logic [4:0]  chosen_b, best_b;

    logic        retry_a, retry_b;
    logic [6:0]  result_a;
    logic [4:0]  result_b;
    logic        fail_a, fail_b;

    assign cycles    = (samples_div8 == 13'd0) ? 13'd1 : samples_div8;
    // group[1] marks the two monitor sweeps
    assign last_code = group[1] ? 7'd127 : 7'd31;

    // samples per code, at least one word, registered off the host's value
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            total      <= 16'd8;
            last_cycle <= '0;
        end else begin
            total      <= {cycles, 3'b000};
            last_cycle <= cycles - 13'd1;
        end
    end

    // ones per word in each lane, written out flat for simulation speed
    assign ones_even = {3'd0, word[0]} + {3'd0, word[2]} + {3'd0, word[4]} + {3'd0, word[6]}
                     + {3'd0, word[8]} + {3'd0, word[10]} + {3'd0, word[12]} + {3'd0, word[14]};
    assign ones_odd  = {3'd0, word[1]} + {3'd0, word[3]} + {3'd0, word[5]} + {3'd0, word[7]}
                     + {3'd0, word[9]} + {3'd0, word[11]} + {3'd0, word[13]} + {3'd0, word[15]};
    assign ones_mon  = {3'd0, word_mon[0]} + {3'd0, word_mon[1]} + {3'd0, word_mon[2]} + {3'd0, word_mon[3]}
                     + {3'd0, word_mon[4]} + {3'd0, word_mon[5]} + {3'd0, word_mon[6]} + {3'd0, word_mon[7]};

    // registered so the count adds a flop output; the discard covers the extra word
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ones_a <= '0;
            ones_b <= '0;
        end else begin
            ones_a <= group[1] ? ones_mon : ones_even;
            ones_b <= ones_odd;
        end
    end

    // lane a is the even lane or the monitor, lane b the odd lane
    sweep_judge judge_a (
        .clk        (clk),
        .rst_n      (rst_n),
        .begin_sweep(begin_sweep),
        .step       (state == STEP),
        .code       (sweep_code),
        .last_code  (last_code),
        .count      (count_a),
        .total      (total),
        .accept     (accept_a),
        .all_zero   (all_zero_a),
        .all_one    (all_one_a),
        .chosen     (chosen_a),
        .best       (best_a)
    );

    sweep_judge #(.WIDTH(5)) judge_b (
        .clk        (clk),
        .rst_n      (rst_n),
        .begin_sweep(begin_sweep),
        .step       (state == STEP && !group[1]),
        .code       (sweep_code[4:0]),
        .last_code  (5'd31),
        .count      (count_b),
        .total      (total),
        .accept     (accept_b),
        .all_zero   (all_zero_b),
        .all_one    (all_one_b),
        .chosen     (chosen_b),
        .best       (best_b)
    );

    // verdict of each lane after a whole sweep
    always_comb begin
        retry_a  = 1'b0;
        fail_a   = 1'b1;
        result_a = best_a;
        if (accept_a) begin
            fail_a   = 1'b0;
            result_a = chosen_a;
        end else if (all_zero_a) begin
            result_a = 7'd0;
        end else if (all_one_a) begin
            result_a = last_code;
        end else if (!attempt) begin
            retry_a = 1'b1;
        end

        retry_b  = 1'b0;
        fail_b   = 1'b1;
        result_b = best_b;
        if (accept_b) begin
            fail_b   = 1'b0;
            result_b = chosen_b;
        end else if (all_zero_b) begin
            result_b = 5'd0;
        end else if (all_one_b) begin
            result_b = 5'd31;
        end else if (!attempt) begin
            retry_b = 1'b1;
        end
    end

    assign begin_sweep = (state == DISCARD) && timer == 13'd0 && sweep_code == 7'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            timer      <= '0;
            group      <= GROUP_PLUS;
            sweep_code <= '0;
            attempt    <= 1'b0;
            pending_a  <= 1'b0;
            pending_b  <= 1'b0;
            count_a    <= '0;
            count_b    <= '0;
            fail       <= '0;
            retry      <= '0;
        end else if (abort) begin
            state      <= IDLE;
            timer      <= '0;
            group      <= GROUP_PLUS;
            sweep_code <= '0;
        end else begin
            if (clear) begin
                fail  <= '0;
                retry <= '0;
            end

            case (state)
                IDLE: begin
                    if (start) begin
                        fail       <= '0;
                        retry      <= '0;
                        group      <= GROUP_PLUS;
                        sweep_code <= '0;
                        attempt    <= 1'b0;
                        pending_a  <= 1'b1;
                        pending_b  <= 1'b1;
                        timer      <= '0;
                        state      <= DISCARD;
                    end
                end

                // words still in flight from the last code change
                DISCARD: begin
                    count_a <= '0;
                    count_b <= '0;
                    if (timer == 13'(DISCARD_CYCLES - 1)) begin
                        timer <= '0;
                        state <= COUNT;
                    end else begin
                        timer <= timer + 13'd1;
                    end
                end

                COUNT: begin
                    count_a <= count_a + {12'd0, ones_a};
                    count_b <= count_b + {12'd0, ones_b};
                    if (timer == last_cycle) begin
                        timer <= '0;
                        state <= STEP;
                    end else begin
                        timer <= timer + 13'd1;
                    end
                end

                // the judges take this code's counts
                STEP: begin
                    if (sweep_code == last_code) begin
                        state <= JUDGE;
                    end else begin
                        sweep_code <= sweep_code + 7'd1;
                        state      <= DISCARD;
                    end
                end

                // the judges' four stages after the last step
                JUDGE:   state <= NEAREST;
                NEAREST: state <= VERDICT;
                VERDICT: state <= RESULT;

                RESULT: begin
                    if (pending_a) begin
                        case (group)
                            GROUP_PLUS:  fail[0] <= fail_a;
                            GROUP_MINUS: fail[1] <= fail_a;
                            GROUP_MON:   fail[4] <= fail_a;
                            default:     fail[5] <= fail_a;
                        endcase
                        if (retry_a) begin
                            case (group)
                                GROUP_PLUS:  retry[0] <= 1'b1;
                                GROUP_MINUS: retry[1] <= 1'b1;
                                GROUP_MON:   retry[4] <= 1'b1;
                                default:     retry[5] <= 1'b1;
                            endcase
                        end
                    end
                    if (pending_b && !group[1]) begin
                        if (group == GROUP_PLUS)
                            fail[2] <= fail_b;
                        else
                            fail[3] <= fail_b;
                        if (retry_b) begin
                            if (group == GROUP_PLUS)
                                retry[2] <= 1'b1;
                            else
                                retry[3] <= 1'b1;
                        end
                    end

                    pending_a  <= pending_a && retry_a;
                    pending_b  <= pending_b && retry_b && !group[1];
                    sweep_code <= '0;
                    timer      <= '0;

                    if ((pending_a && retry_a) || (pending_b && retry_b && !group[1])) begin
                        attempt <= 1'b1;
                        state   <= DISCARD;
                    end else if (group == GROUP_MON_X2) begin
                        state <= FINISH;
                    end else begin
                        group     <= group + 2'd1;
                        attempt   <= 1'b0;
                        pending_a <= 1'b1;
                        pending_b <= 1'b1;
                        state     <= DISCARD;
                    end
                end

                FINISH: begin
                    group <= GROUP_PLUS;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // loads at the end of each sweep, for the lanes that are settled
    always_comb begin
        load_ep     = 1'b0;
        load_en     = 1'b0;
        load_op     = 1'b0;
        load_on     = 1'b0;
        load_mon    = 1'b0;
        load_mon_x2 = 1'b0;
        if (state == RESULT) begin
            case (group)
                GROUP_PLUS: begin
                    load_ep = pending_a && !retry_a;
                    load_op = pending_b && !retry_b;
                end
                GROUP_MINUS: begin
                    load_en = pending_a && !retry_a;
                    load_on = pending_b && !retry_b;
                end
                GROUP_MON:   load_mon    = pending_a && !retry_a;
                default:     load_mon_x2 = pending_a && !retry_a;
            endcase
        end
    end

    assign value_even = result_a[4:0];
    assign value_odd  = result_b;
    assign value_mon  = result_a;

    assign busy = state != IDLE;
    assign done = state == FINISH;

    always_comb begin
        case (state)
            IDLE, FINISH: force_sel = 2'b00;
            default:      force_sel = (group == GROUP_PLUS)  ? 2'b11 :
                                      (group == GROUP_MINUS) ? 2'b10 : 2'b00;
        endcase
    end

endmodule
