// 8:16 gearbox between the deserialisers and the core. The twelve input bits are
// captured together on every rising clk_word, two captures are paired on the edge
// where clk_core falls, and the pair is registered on the next rising clk_core.
// Loading the pair half a core cycle away from the rising clk_core keeps every
// clk_word to clk_core path a full clk_word period long in both directions.
module gearbox (
    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic        clk_core,
    input  logic        rst_core_n,
    input  logic        core_high,
    input  logic [7:0]  data,
    input  logic [3:0]  mon,
    output logic [15:0] word,
    output logic [7:0]  word_mon
);

    logic [7:0]  capture_data, older_data;
    logic [3:0]  capture_mon, older_mon;
    logic [15:0] pair_data;
    logic [7:0]  pair_mon;

    // capture on the rising clk_word
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            capture_data <= '0;
            capture_mon  <= '0;
            older_data   <= '0;
            older_mon    <= '0;
        end else begin
            capture_data <= data;
            capture_mon  <= mon;
            older_data   <= capture_data;
            older_mon    <= capture_mon;
        end
    end

    // pair on the falling clk_core
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            pair_data <= '0;
            pair_mon  <= '0;
        end else if (core_high) begin
            pair_data <= {capture_data, older_data};
            pair_mon  <= {capture_mon, older_mon};
        end
    end

    always_ff @(posedge clk_core or negedge rst_core_n) begin
        if (!rst_core_n) begin
            word     <= '0;
            word_mon <= '0;
        end else begin
            word     <= pair_data;
            word_mon <= pair_mon;
        end
    end

endmodule
