`timescale 1ns / 1ps

module trim_harness;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic trim_start = 1'b0;
  logic [4:0] code_in = '0;
  logic code_load = 1'b0;
  logic core_cen, core_we, test_weak, trim_done, trim_fail;
  logic [3:0] core_addr;
  logic [15:0] core_din, core_dout;
  logic [4:0] code, code_out;

  always #25 clk = ~clk;

  trim dut (
    .clk, .rst_n, .trim_start, .code_in, .code_load,
    .cen(1'b0), .we(1'b0), .addr(4'd0), .din(16'd0),
    .core_dout, .core_cen, .core_we, .core_addr, .core_din,
    .test_weak, .code, .code_out, .trim_done, .trim_fail
  );

  array_write_model array (
    .clk, .cen(core_cen), .we(core_we), .test_weak, .addr(core_addr),
    .din(core_din), .code, .dout(core_dout)
  );

  initial begin
    string path;
    int cycles;
    if (!$value$plusargs("data=%s", path))
      $fatal(1, "trim_harness: no +data=FILE");
    array.load(path);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    trim_start = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    cycles = 0;
    while (!trim_done && cycles < 20000) begin
      @(negedge clk);
      cycles++;
    end
    if (!trim_done)
      $fatal(1, "trim_harness: the trim did not finish in 20000 cycles");
    $display("trim_cycles = %0d", cycles);
    $display("trim_code = %0d", code_out);
    $display("trim_fail = %0d", trim_fail);
    $finish;
  end

endmodule
