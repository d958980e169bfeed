// Vertical margin scan in mission. For each of the four edges the monitor code
// starts at the monitor's zero and steps away from it (h1sign 1 for the
// previous-bit-1 class, 0 for the previous-bit-0 class), and each code compares
// word_mon[i] with word[2i] on the samples of that class and data value only. The
// previous bit of word[0] is word[15] of the word before, so no word boundary is
// mislabelled. A host write to a code register restarts the present code's count.
// A scan that counts while the PRBS7 checker is out of lock, or that finds none of
// its four edges, ends marked invalid. The scan starts in the monitor's x1 range, and
// the first edge that runs to the end of it starts the whole scan again in the x2
// range from the x2 zero, unless the host has forced the range.
module margin_scan (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        restart,
    input  logic [15:0] word,
    input  logic [7:0]  word_mon,
    input  logic [6:0]  mon_zero,
    input  logic [6:0]  mon_zero_x2,
    input  logic        force_range,
    input  logic        forced_x2,
    input  logic [12:0] samples_div8,
    input  logic        locked,
    output logic        busy,
    output logic        finished,
    output logic        invalid,
    output logic [6:0]  mon_code,
    output logic        h1sign,
    output logic        range_x2,
    output logic [6:0]  edge_one_upper,
    output logic [6:0]  edge_one_lower,
    output logic [6:0]  edge_zero_upper,
    output logic [6:0]  edge_zero_lower,
    output logic [3:0]  not_found
);

    localparam int DISCARD_CYCLES = 32;

    typedef enum logic [1:0] {IDLE, DISCARD, COUNT, DECIDE} state_t;

    state_t      state;
    logic [1:0]  edge_index;
    logic [12:0] timer;
    logic [12:0] cycles;
    logic [12:0] last_cycle;
    logic        previous_word_last;
    logic        disagreed;
    logic        word_disagrees;
    logic        stepping_up;
    logic        class_previous;
    logic        at_bound;
    logic        fixed_range;
    logic        active;
    logic        widen;
    logic [6:0]  zero;
    logic [15:0] bits;
    logic [7:0]  sample_disagrees;

    assign cycles         = (samples_div8 == 13'd0) ? 13'd1 : samples_div8;
    assign stepping_up    = !edge_index[0];
    assign class_previous = !edge_index[1];
    assign h1sign         = class_previous;
    assign at_bound       = stepping_up ? (mon_code == 7'd127) : (mon_code == 7'd0);
    assign widen          = at_bound && !range_x2 && !fixed_range;
    assign zero           = range_x2 ? mon_zero_x2 : mon_zero;

    // disagreements in this word on the scanned class; bits[2i] is the bit before word[2i]
    assign bits = {word[14:0], previous_word_last};

    for (genvar i = 0; i < 8; i++) begin : compare
        assign sample_disagrees[i] = bits[2*i] == class_previous && bits[2*i+1] == stepping_up
                                  && word_mon[i] != bits[2*i+1];
    end

    assign word_disagrees = |sample_disagrees;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            last_cycle <= '0;
        else
            last_cycle <= cycles - 13'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous_word_last <= 1'b0;
            state              <= IDLE;
            edge_index         <= '0;
            timer              <= '0;
            mon_code           <= 7'd64;
            disagreed          <= 1'b0;
            finished           <= 1'b0;
            invalid            <= 1'b0;
            edge_one_upper     <= '0;
            edge_one_lower     <= '0;
            edge_zero_upper    <= '0;
            edge_zero_lower    <= '0;
            not_found          <= '0;
            range_x2           <= 1'b0;
            fixed_range        <= 1'b0;
            active             <= 1'b0;
        end else begin
            previous_word_last <= word[15];

            if (abort) begin
                state  <= IDLE;
                active <= 1'b0;
            end else if (restart && state != IDLE) begin
                timer     <= '0;
                disagreed <= 1'b0;
                state     <= DISCARD;
            end else begin
                case (state)
                    IDLE: begin
                        if (start) begin
                            finished        <= 1'b0;
                            invalid         <= 1'b0;
                            edge_one_upper  <= '0;
                            edge_one_lower  <= '0;
                            edge_zero_upper <= '0;
                            edge_zero_lower <= '0;
                            not_found       <= '0;
                            edge_index      <= '0;
                            range_x2        <= force_range && forced_x2;
                            fixed_range     <= force_range;
                            mon_code        <= (force_range && forced_x2) ? mon_zero_x2 : mon_zero;
                            timer           <= '0;
                            state           <= DISCARD;
                            active          <= 1'b1;
                        end
                    end

                    // words taken under the previous code
                    DISCARD: begin
                        disagreed <= 1'b0;
                        if (timer == 13'(DISCARD_CYCLES - 1)) begin
                            timer <= '0;
                            state <= COUNT;
                        end else begin
                            timer <= timer + 13'd1;
                        end
                    end

                    COUNT: begin
                        if (word_disagrees)
                            disagreed <= 1'b1;
                        if (!locked)
                            invalid <= 1'b1;
                        if (timer == last_cycle) begin
                            timer <= '0;
                            state <= DECIDE;
                        end else begin
                            timer <= timer + 13'd1;
                        end
                    end

                    // an edge off the end of the x1 range sends the scan back to the first edge at x2
                    DECIDE: begin
                        if (widen) begin
                            range_x2        <= 1'b1;
                            edge_one_upper  <= '0;
                            edge_one_lower  <= '0;
                            edge_zero_upper <= '0;
                            edge_zero_lower <= '0;
                            not_found       <= '0;
                            edge_index      <= '0;
                            mon_code        <= mon_zero_x2;
                            state           <= DISCARD;
                        end else if (disagreed || at_bound) begin
                            case (edge_index)
                                2'd0:    edge_one_upper  <= mon_code;
                                2'd1:    edge_one_lower  <= mon_code;
                                2'd2:    edge_zero_upper <= mon_code;
                                default: edge_zero_lower <= mon_code;
                            endcase
                            not_found[edge_index] <= at_bound;
                            mon_code <= zero;
                            if (edge_index == 2'd3) begin
                                finished <= 1'b1;
                                if (at_bound && &not_found[2:0])
                                    invalid <= 1'b1;
                                state    <= IDLE;
                                active   <= 1'b0;
                            end else begin
                                edge_index <= edge_index + 2'd1;
                                state      <= DISCARD;
                            end
                        end else begin
                            mon_code <= stepping_up ? mon_code + 7'd1 : mon_code - 7'd1;
                            state    <= DISCARD;
                        end
                    end

                    default: begin
                        state  <= IDLE;
                        active <= 1'b0;
                    end
                endcase
            end
        end
    end

    // busy comes from its own flop, set and cleared with the moves into and out of IDLE,
    // because the read port and the code pins take it with little of the period left
    assign busy = active;

endmodule
