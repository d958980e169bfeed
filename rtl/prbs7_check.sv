// Self-synchronising PRBS7 checker (x^7 + x^6 + 1) on the 16-bit core words. Each
// bit is predicted from the bits six and seven before it, and a bit that ends a run
// of more than seven equal bits is an error too, so stuck data can never lock. Lock
// comes after 16 clean words and goes after 4 words with errors, and the errors of
// every word are counted, locked or not.
module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] word,
    input  logic        clear,
    output logic        lock,
    output logic [15:0] errors
);

    localparam int LOCK_WORDS   = 16;
    localparam int UNLOCK_WORDS = 4;

    logic [6:0]  history;
    logic [22:0] stream;
    logic [15:0] bit_error, bit_error_q;
    logic [4:0]  word_errors_now;
    logic [4:0]  word_errors;
    logic [4:0]  clean_words;
    logic [2:0]  bad_words;
    logic [16:0] errors_next;

    assign stream = {word, history};

    // Eight equal bits ending at a bit are a run of more than seven, so the run check
    // is a window compare rather than a counter chained through the word.
    for (genvar i = 0; i < 16; i++) begin : check
        assign bit_error[i] = (stream[i+7] ^ stream[i+1] ^ stream[i])
                            | (stream[i +: 8] == 8'h00) | (stream[i +: 8] == 8'hFF);
    end

    // written out flat, which simulates far faster in Icarus than a loop
    assign word_errors_now = {4'd0, bit_error_q[0]} + {4'd0, bit_error_q[1]} + {4'd0, bit_error_q[2]} + {4'd0, bit_error_q[3]}
                           + {4'd0, bit_error_q[4]} + {4'd0, bit_error_q[5]} + {4'd0, bit_error_q[6]} + {4'd0, bit_error_q[7]}
                           + {4'd0, bit_error_q[8]} + {4'd0, bit_error_q[9]} + {4'd0, bit_error_q[10]} + {4'd0, bit_error_q[11]}
                           + {4'd0, bit_error_q[12]} + {4'd0, bit_error_q[13]} + {4'd0, bit_error_q[14]} + {4'd0, bit_error_q[15]};

    assign errors_next = {1'b0, errors} + {12'd0, word_errors};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history     <= '0;
            bit_error_q <= '0;
            word_errors <= '0;
            clean_words <= '0;
            bad_words   <= '0;
            lock        <= 1'b0;
            errors      <= '0;
        end else begin
            history     <= word[15:9];
            bit_error_q <= bit_error;
            word_errors <= word_errors_now;

            // lock
            if (word_errors == 0) begin
                bad_words <= '0;
                if (clean_words == 5'(LOCK_WORDS - 1))
                    lock <= 1'b1;
                else
                    clean_words <= clean_words + 5'd1;
            end else begin
                clean_words <= '0;
                if (bad_words == 3'(UNLOCK_WORDS - 1))
                    lock <= 1'b0;
                else
                    bad_words <= bad_words + 3'd1;
            end

            // saturating count
            if (clear)
                errors <= '0;
            else
                errors <= errors_next[16] ? 16'hFFFF : errors_next[15:0];
        end
    end

endmodule
