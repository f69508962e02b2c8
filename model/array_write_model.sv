`timescale 1ns / 1ps

module array_write_model (
  input  logic        clk,
  input  logic        cen,
  input  logic        we,
  input  logic        test_weak,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic [4:0]  code,
  output logic [15:0] dout
);

  // word-line level, microvolts
  int vwl_uv [32];
  int fall_uv_per_cycle;
  int rise_uv_per_cycle;
  int vwl_now_uv;

  // lowest word-line level at which the weak driver flips each cell
  int write0_uv [256];
  int write1_uv [256];
  logic stored [256];

  initial begin
    for (int c = 0; c < 32; c++)
      vwl_uv[c] = 1_000_000 + c * 15_000;
    fall_uv_per_cycle = 1_000_000;
    rise_uv_per_cycle = 1_000_000;
    for (int i = 0; i < 256; i++) begin
      write0_uv[i] = 0;
      write1_uv[i] = 0;
      stored[i] = 1'b0;
    end
    vwl_now_uv = vwl_uv[31];
    dout = '0;
  end

  task automatic load(input string path);
    int file;
    int values [32 + 2 + 512];
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "array_write_model: cannot open %s", path);
    for (int i = 0; i < $size(values); i++)
      if ($fscanf(file, "%d", values[i]) != 1)
        $fatal(1, "array_write_model: short or garbled data file %s", path);
    $fclose(file);
    for (int c = 0; c < 32; c++)
      vwl_uv[c] = values[c];
    fall_uv_per_cycle = values[32];
    rise_uv_per_cycle = values[33];
    for (int i = 0; i < 256; i++) begin
      write0_uv[i] = values[34 + i];
      write1_uv[i] = values[34 + 256 + i];
    end
    vwl_now_uv = vwl_uv[31];
  endtask

  // the regulator slews toward the code's level; an access sees the level
  // reached by the end of the cycle in which the core captured it
  always @(posedge clk) begin
    int target;
    target = $isunknown(code) ? vwl_now_uv : vwl_uv[code];
    if (vwl_now_uv > target)
      vwl_now_uv = (vwl_now_uv - fall_uv_per_cycle < target) ? target : vwl_now_uv - fall_uv_per_cycle;
    else if (vwl_now_uv < target)
      vwl_now_uv = (vwl_now_uv + rise_uv_per_cycle > target) ? target : vwl_now_uv + rise_uv_per_cycle;

    if (cen) begin
      for (int column = 0; column < 16; column++) begin
        int index;
        index = addr * 16 + column;
        if (we && !test_weak)
          stored[index] = din[column];
        else if (we && din[column] == 1'b0 && vwl_now_uv >= write0_uv[index])
          stored[index] = 1'b0;
        else if (we && din[column] == 1'b1 && vwl_now_uv >= write1_uv[index])
          stored[index] = 1'b1;
        else if (!we)
          dout[column] <= stored[index];
      end
    end
  end

endmodule
