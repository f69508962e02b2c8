`timescale 1ns / 1ps

module reset_bench;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic core_cen, core_we, test_weak, trim_done, trim_fail;
  logic [3:0] core_addr;
  logic [15:0] core_din;
  logic [4:0] code, code_out;
  int unknown = 0;

  always #25 clk = ~clk;

  // every input is driven, and the core's data is left unknown, as it is
  // before the first read
  trim dut (
    .clk, .rst_n, .trim_start(1'b0), .code_in(5'd0), .code_load(1'b0),
    .cen(1'b0), .we(1'b0), .addr(4'd0), .din(16'd0),
    .core_dout(16'bx), .core_cen, .core_we, .core_addr, .core_din,
    .test_weak, .code, .code_out, .trim_done, .trim_fail
  );

  task automatic count_unknown(input string when);
    logic [44:0] outputs;
    int found;
    outputs = {core_cen, core_we, core_addr, core_din, test_weak, code, code_out, trim_done, trim_fail};
    found = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i]))
        found++;
    if (found != 0)
      $display("unknown outputs %s: %0d (%b)", when, found, outputs);
    unknown += found;
  endtask

  // power-up: the reset pin leaves an unknown level and falls
  initial begin
    #1 rst_n = 1'b0;
    #9;
    count_unknown("in reset before a clock");
    repeat (3) @(negedge clk);
    count_unknown("in reset with the clock running");
    rst_n = 1'b1;
    repeat (10) begin
      @(negedge clk);
      count_unknown("after reset");
    end
    $display("logic.unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
