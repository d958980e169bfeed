`timescale 1ns/1ps
// One sweep of sweep_judge over 32 codes, with the counts read from counts.hex.
module judge_test;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic begin_sweep = 1'b0;
  logic step = 1'b0;
  logic [4:0] code = '0;
  logic [15:0] count = '0;
  logic [15:0] total = 16'd64;
  logic [15:0] counts [0:31];
  logic accept, all_zero, all_one;
  logic [4:0] chosen, best;

  sweep_judge #(.WIDTH(5)) dut (
    .clk(clk), .rst_n(rst_n), .begin_sweep(begin_sweep), .step(step), .code(code),
    .last_code(5'd31), .count(count), .total(total), .accept(accept), .all_zero(all_zero),
    .all_one(all_one), .chosen(chosen), .best(best)
  );

  always #4 clk = ~clk;

  initial begin
    if (!$value$plusargs("total=%d", total)) total = 16'd64;
    $readmemh("counts.hex", counts);
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    repeat (4) @(posedge clk);
    begin_sweep <= 1'b1;
    @(posedge clk);
    begin_sweep <= 1'b0;
    for (int index = 0; index < 32; index++) begin
      code  <= 5'(index);
      count <= counts[index];
      step  <= 1'b1;
      @(posedge clk);
      step  <= 1'b0;
      repeat (5) @(posedge clk);
    end
    repeat (4) @(posedge clk);
    $display("judge: accept=%0d chosen=%0d best=%0d all_zero=%0d all_one=%0d", accept, chosen, best, all_zero,
             all_one);
    $finish;
  end
endmodule
