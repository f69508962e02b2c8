`timescale 1ns / 1ps

module trim_bench;

  localparam int GUARD = 2;
  localparam int DEFAULT_CODE = 31;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic trim_start = 1'b0;
  logic [4:0] code_in = '0;
  logic code_load = 1'b0;
  logic cen = 1'b0;
  logic [3:0] addr = '0;
  logic [15:0] dout;
  logic test_weak, trim_done, trim_fail;
  logic [4:0] code, code_out;
  int failures = 0;
  int cases = 0;
  int gated_edges = 0;

  always #25 clk = ~clk;

  always @(posedge macro.trim_logic.gated_clk)
    gated_edges++;

  passive_guard_model macro (
    .clk, .cen, .we(1'b0), .addr, .din(16'd0), .dout,
    .ret(1'b0), .rst_n, .trim_start, .code_in, .code_load,
    .code_out, .trim_done, .trim_fail,
    .vref(1.2), .vdd(1.8), .vss(0.0)
  );

  assign test_weak = macro.test_weak;
  assign code = macro.code;

  // case set-up
  task automatic ladder(input real fall_v_per_cycle);
    for (int c = 0; c < 32; c++)
      macro.vwl_code_v[c] = 1.0 + c * 0.015;
    macro.vwl_fall_v_per_cycle = fall_v_per_cycle;
    macro.vwl_rise_v_per_cycle = 0.2;
    macro.vwl_now_v = macro.vwl_code_v[31];
  endtask

  task automatic thresholds(input int base_code, input int seed);
    int state;
    state = seed;
    for (int i = 0; i < 256; i++) begin
      state = (state * 1103515245 + 12345) & 32'h7fffffff;
      macro.write0_v[i] = macro.vwl_code_v[0] + base_code * 0.015 - 0.014 + (state % 8) * 0.001;
      state = (state * 1103515245 + 12345) & 32'h7fffffff;
      macro.write1_v[i] = macro.vwl_code_v[0] + base_code * 0.015 - 0.014 + (state % 8) * 0.001;
    end
  endtask

  task automatic fill(input logic [15:0] even_rows, input logic [15:0] odd_rows);
    for (int r = 0; r < 16; r++)
      for (int c = 0; c < 16; c++)
        macro.stored[r * 16 + c] = r[0] ? odd_rows[c] : even_rows[c];
  endtask

  function automatic int lowest_passing_code();
    real worst;
    worst = 0.0;
    for (int i = 0; i < 256; i++) begin
      if (macro.write0_v[i] > worst) worst = macro.write0_v[i];
      if (macro.write1_v[i] > worst) worst = macro.write1_v[i];
    end
    for (int c = 0; c < 32; c++)
      if (macro.vwl_code_v[c] >= worst)
        return c;
    return -1;
  endfunction

  task automatic reset_pulse();
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
  endtask

  task automatic run_trim(output bit finished);
    int cycles;
    @(negedge clk);
    trim_start = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    cycles = 0;
    while (!trim_done && cycles < 20000) begin
      @(negedge clk);
      cycles++;
    end
    finished = trim_done;
  endtask

  task automatic expect_result(input string name, input int want_code, input bit want_fail);
    bit finished;
    run_trim(finished);
    cases++;
    if (!finished || code_out !== 5'(want_code) || trim_fail !== want_fail || test_weak !== 1'b0) begin
      failures++;
      $display("case %s: FAIL, finished %0d code %0d fail %0d, expected code %0d fail %0d",
               name, finished, code_out, trim_fail, want_code, want_fail);
    end else begin
      $display("case %s: pass, code %0d fail %0d", name, code_out, trim_fail);
    end
  endtask

  task automatic check(input string name, input bit condition);
    cases++;
    if (!condition) begin
      failures++;
      $display("case %s: FAIL", name);
    end else begin
      $display("case %s: pass", name);
    end
  endtask

  initial begin
    int lowest;
    bit finished;

    ladder(0.2);
    reset_pulse();
    check("reset_default_code", code_out === 5'(DEFAULT_CODE) && !trim_done && !trim_fail && !test_weak);

    // spread of ordinary cells
    thresholds(12, 7);
    lowest = lowest_passing_code();
    expect_result("spread", lowest + GUARD, 1'b0);

    // one weak cell needing code 26, the rest under 12
    thresholds(11, 3);
    macro.write0_v[37] = macro.vwl_code_v[26] - 0.002;
    expect_result("one_weak_cell", 26 + GUARD > 31 ? 31 : 26 + GUARD, 26 + GUARD > 31);

    thresholds(11, 3);
    macro.write1_v[200] = macro.vwl_code_v[20] - 0.002;
    expect_result("one_weak_cell_other_direction", 20 + GUARD, 1'b0);

    // the array already holds the first pattern, and a weak cell fails both ways
    thresholds(8, 11);
    macro.write0_v[18] = macro.vwl_code_v[19] - 0.001;
    macro.write1_v[18] = macro.vwl_code_v[19] - 0.001;
    fill(16'h5555, 16'haaaa);
    expect_result("array_holds_first_pattern", 19 + GUARD, 1'b0);

    thresholds(8, 11);
    macro.write0_v[18] = macro.vwl_code_v[19] - 0.001;
    macro.write1_v[18] = macro.vwl_code_v[19] - 0.001;
    fill(16'haaaa, 16'h5555);
    expect_result("array_holds_second_pattern", 19 + GUARD, 1'b0);

    // nothing passes
    thresholds(8, 5);
    macro.write1_v[99] = macro.vwl_code_v[31] + 0.005;
    expect_result("no_code_passes", DEFAULT_CODE, 1'b1);

    // everything passes
    for (int i = 0; i < 256; i++) begin
      macro.write0_v[i] = macro.vwl_code_v[0] - 0.05;
      macro.write1_v[i] = macro.vwl_code_v[0] - 0.05;
    end
    expect_result("every_code_passes", GUARD, 1'b0);

    // lowest pass at 31 alone
    thresholds(8, 5);
    macro.write0_v[3] = macro.vwl_code_v[31] - 0.001;
    expect_result("only_code_31_passes", DEFAULT_CODE, 1'b1);

    // guard band past 31
    thresholds(31 - GUARD + 1, 9);
    expect_result("guard_saturates", DEFAULT_CODE, 1'b1);

    thresholds(31 - GUARD, 9);
    expect_result("guard_reaches_31", 31, 1'b0);

    // a slow fall after each code change: without the settle count, rows written
    // early at a high level pass falsely
    ladder(0.012);
    thresholds(10, 21);
    macro.write0_v[250] = macro.vwl_code_v[14] - 0.001;
    expect_result("slow_word_line_fall", 14 + GUARD, 1'b0);

    // reset in mid-search
    ladder(0.2);
    thresholds(16, 13);
    @(negedge clk);
    trim_start = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    repeat (500) @(negedge clk);
    rst_n = 1'b0;
    #7;
    check("reset_mid_search_outputs", code_out === 5'(DEFAULT_CODE) && !trim_done && !trim_fail
          && !test_weak && macro.core_cen === 1'b0);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check("reset_mid_search_idle", macro.core_cen === 1'b0 && code_out === 5'(DEFAULT_CODE));
    expect_result("rerun_after_reset", lowest_passing_code() + GUARD, 1'b0);

    // a read after reset waits for a code
    ladder(0.2);
    thresholds(8, 5);
    reset_pulse();
    fill(16'h5555, 16'haaaa);
    macro.core_dout = 16'h0f0f;
    addr = 4'd2;
    cen = 1'b1;
    repeat (3) @(negedge clk);
    check("read_refused_after_reset", macro.core_cen === 1'b0 && dout === 16'h0f0f);
    cen = 1'b0;

    // code restored at boot
    reset_pulse();
    code_in = 5'd12;
    @(negedge clk);
    code_load = 1'b1;
    @(negedge clk);
    code_load = 1'b0;
    @(negedge clk);
    check("code_load_restores", code_out === 5'd12 && code === 5'd12 && !trim_done);
    code_in = 5'd3;
    repeat (4) @(negedge clk);
    check("code_held_without_load", code_out === 5'd12);
    cen = 1'b1;
    @(negedge clk);
    check("read_granted_after_code_load", macro.core_cen === 1'b1);
    repeat (2) @(negedge clk);
    cen = 1'b0;
    @(negedge clk);
    check("read_after_code_load_returns_data", dout === 16'h5555);

    // the gated clock stops outside test mode
    gated_edges = 0;
    repeat (10) @(negedge clk);
    check("clock_gated_when_idle", gated_edges == 0);

    $display("logic.cases = %0d", cases);
    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
