`timescale 1ps/1ps
// Reset test of rx_ctrl: every output bit must be 0 or 1 at every sample after reset.
module reset_test;
  localparam int CYCLES = 400;

  logic clk_word = 1'b0;
  logic rst_n = 1'b1;
  logic [7:0] data = 8'h5A;
  logic [3:0] mon = 4'h6;
  logic cmp_q = 1'b0;
  logic [4:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;

  wire clk_core;
  wire [15:0] reg_rdata;
  wire en, cal, cal_en, cmp_swap, cmp_clk, h1sign, mon_range;
  wire [1:0] force_sel;
  wire [4:0] term_code, tap, trim_ep, trim_en, trim_op, trim_on, trim_mon;
  wire [2:0] boost;
  wire [6:0] mon_code;
  wire [15:0] word;
  wire [7:0] word_mon;

  rx_ctrl dut (.*);

  // port order here is the order the bench script decodes the mask in, first port in the MSBs
  wire [94:0] outputs = {clk_core, reg_rdata, en, cal, cal_en, cmp_swap, cmp_clk, force_sel,
                         term_code, boost, tap, trim_ep, trim_en, trim_op, trim_on, trim_mon,
                         mon_code, h1sign, mon_range, word, word_mon};
  logic [94:0] unknown = '0;
  int samples = 0;

  always #2000 clk_word = ~clk_word;

  // the read port walks every address, so every register's read path is sampled too
  always @(posedge clk_word) reg_addr <= reg_addr + 5'd1;

  task automatic sample();
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    samples++;
  endtask

  initial begin
    #1000;
    rst_n = 1'b0;
    repeat (8) @(posedge clk_word);
    #1000;
    sample();
    rst_n = 1'b1;
    repeat (CYCLES) begin
      @(posedge clk_word);
      #500 sample();
      @(negedge clk_word);
      #500 sample();
    end
    $display("reset_test: unknown_mask=%h unknown_bits=%0d checked_bits=%0d samples=%0d",
             unknown, $countones(unknown), $bits(outputs), samples);
    $finish;
  end
endmodule
