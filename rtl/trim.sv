module trim #(
  parameter int unsigned SETTLE_CYCLES = 64,
  parameter int unsigned GUARD_CODES = 2,
  parameter logic [4:0] DEFAULT_CODE = 5'd31
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        trim_start,
  input  logic [4:0]  code_in,
  input  logic        code_load,

  input  logic        cen,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic [15:0] core_dout,

  output logic        core_cen,
  output logic        core_we,
  output logic [3:0]  core_addr,
  output logic [15:0] core_din,
  output logic        test_weak,
  output logic [4:0]  code,
  output logic [4:0]  code_out,
  output logic        trim_done,
  output logic        trim_fail
);

  localparam logic [4:0] PRESET_CODE = 5'd31;
  localparam int unsigned SEARCH_PROBES = 5;
  localparam int unsigned COUNT_BITS = $clog2(SETTLE_CYCLES + 1);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    PRESET,
    WEAK,
    READ,
    DRAIN,
    JUDGE
  } state_t;

  state_t state, after_settle;
  logic busy;
  logic polarity;
  logic failed;
  logic [3:0] row;
  logic [2:0] probe;
  logic [4:0] low, high, candidate, result;
  logic [COUNT_BITS-1:0] settle_count;
  logic read_valid;
  logic [3:0] read_row;
  logic code_set;
  logic [15:0] expected;

  logic test_cen, test_we;
  logic [3:0] test_addr;
  logic [15:0] test_din;
  logic gated_clk;

  // clock gate
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk),
    .GATE(busy | trim_start | code_load),
    .GCLK(gated_clk)
  );
`else
  trim_clock_gate clock_gate (
    .clk(clk),
    .enable(busy | trim_start | code_load),
    .gated_clk(gated_clk)
  );
`endif

  function automatic logic [15:0] checkerboard(input logic [3:0] r, input logic p);
    return (r[0] ^ p) ? 16'haaaa : 16'h5555;
  endfunction

  // the core's input flops take a read one edge after it is issued here, so
  // its data is compared at the edge after that
  assign expected = checkerboard(read_row, polarity);

  // search and sequencer
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      after_settle <= IDLE;
      busy         <= 1'b0;
      polarity     <= 1'b0;
      failed       <= 1'b0;
      row          <= '0;
      probe        <= '0;
      low          <= '0;
      high         <= '0;
      candidate    <= '0;
      result       <= '0;
      settle_count <= '0;
      read_valid   <= 1'b0;
      read_row     <= '0;
      code         <= DEFAULT_CODE;
      code_set     <= 1'b0;
      test_cen     <= 1'b0;
      test_we      <= 1'b0;
      test_weak    <= 1'b0;
      test_addr    <= '0;
      test_din     <= '0;
      trim_done    <= 1'b0;
      trim_fail    <= 1'b0;
    end else begin
      read_valid <= test_cen & ~test_we;
      read_row   <= test_addr;
      if (read_valid && core_dout != expected)
        failed <= 1'b1;

      case (state)
        IDLE: begin
          test_cen  <= 1'b0;
          test_we   <= 1'b0;
          test_weak <= 1'b0;
          if (trim_start) begin
            busy         <= 1'b1;
            trim_done    <= 1'b0;
            trim_fail    <= 1'b0;
            low          <= 5'd0;
            high         <= 5'd31;
            candidate    <= 5'd15;
            probe        <= '0;
            polarity     <= 1'b0;
            failed       <= 1'b0;
            code         <= PRESET_CODE;
            code_set     <= 1'b0;
            settle_count <= COUNT_BITS'(SETTLE_CYCLES);
            after_settle <= PRESET;
            state        <= SETTLE;
          end else if (code_load) begin
            code     <= code_in;
            code_set <= 1'b1;
          end
        end

        SETTLE: begin
          test_cen  <= 1'b0;
          test_weak <= 1'b0;
          if (settle_count == 0) begin
            row   <= '0;
            state <= after_settle;
          end else begin
            settle_count <= settle_count - 1'b1;
          end
        end

        PRESET: begin
          test_cen  <= 1'b1;
          test_addr <= row;
          test_we   <= 1'b1;
          test_weak <= 1'b0;
          test_din  <= ~checkerboard(row, polarity);
          row       <= row + 1'b1;
          if (row == 4'd15) begin
            code         <= candidate;
            settle_count <= COUNT_BITS'(SETTLE_CYCLES);
            after_settle <= WEAK;
            state        <= SETTLE;
          end
        end

        WEAK: begin
          test_cen  <= 1'b1;
          test_addr <= row;
          test_we   <= 1'b1;
          test_weak <= 1'b1;
          test_din  <= checkerboard(row, polarity);
          row       <= row + 1'b1;
          if (row == 4'd15)
            state <= READ;
        end

        READ: begin
          test_cen  <= 1'b1;
          test_addr <= row;
          test_we   <= 1'b0;
          test_weak <= 1'b0;
          row       <= row + 1'b1;
          if (row == 4'd15)
            state <= DRAIN;
        end

        DRAIN: begin
          test_cen <= 1'b0;
          if (!test_cen && !read_valid)
            state <= JUDGE;
        end

        JUDGE: begin
          if (!polarity) begin
            polarity     <= 1'b1;
            code         <= PRESET_CODE;
            settle_count <= COUNT_BITS'(SETTLE_CYCLES);
            after_settle <= PRESET;
            state        <= SETTLE;
          end else begin
            polarity <= 1'b0;
            failed   <= 1'b0;
            probe    <= probe + 1'b1;
            if (probe < 3'(SEARCH_PROBES - 1)) begin
              if (failed) begin
                low       <= candidate + 1'b1;
                candidate <= 5'((6'(candidate) + 6'd1 + 6'(high)) >> 1);
              end else begin
                high      <= candidate;
                candidate <= 5'((6'(low) + 6'(candidate)) >> 1);
              end
              code         <= PRESET_CODE;
              settle_count <= COUNT_BITS'(SETTLE_CYCLES);
              after_settle <= PRESET;
              state        <= SETTLE;
            end else if (probe == 3'(SEARCH_PROBES - 1)) begin
              // the fifth outcome closes the search; a sixth probe at code 31
              // tells "lowest pass is 31" from "nothing passes"
              result       <= failed ? candidate + 1'b1 : candidate;
              candidate    <= PRESET_CODE;
              code         <= PRESET_CODE;
              settle_count <= COUNT_BITS'(SETTLE_CYCLES);
              after_settle <= PRESET;
              state        <= SETTLE;
            end else begin
              busy      <= 1'b0;
              trim_done <= 1'b1;
              state     <= IDLE;
              if (failed || 6'(result) + 6'(GUARD_CODES) > 6'd31) begin
                trim_fail <= 1'b1;
                code      <= PRESET_CODE;
              end else begin
                code     <= 5'(6'(result) + 6'(GUARD_CODES));
                code_set <= 1'b1;
              end
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // test multiplexer; the reset code sits near the top of the window, where
  // an aged cell has little read margin, so accesses wait for a code
  assign core_cen  = busy ? test_cen : cen & code_set;
  assign core_we   = busy ? test_we : we;
  assign core_addr = busy ? test_addr : addr;
  assign core_din  = busy ? test_din : din;
  assign code_out  = code;

endmodule

module trim_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;

  always_latch begin
    if (!clk)
      enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;

endmodule
