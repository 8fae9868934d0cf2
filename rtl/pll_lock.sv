// =============================================================================
// pll_lock.sv  Lock and loss-of-lock detector on short windows
// =============================================================================
`timescale 1ns/1ps

module pll_lock
  import pll_ctrl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        done,
  input  logic [16:0] count_fine,   // half counts of one short window
  input  logic [15:0] target,       // counts in four short windows
  output logic        locked,
  output logic        lost
);

  // Errors are kept in quarter counts, so 2 x count_fine - target is exact for
  // any TARGET.
  logic signed [19:0] error;
  logic signed [19:0] total;
  logic signed [19:0] total_next;
  logic [18:0]        sum;
  logic [18:0]        sum_next;
  logic [1:0]         windows;

  assign error      = $signed({2'b00, count_fine, 1'b0}) - $signed({4'b0000, target});
  assign total_next = total + error;
  assign sum_next   = sum + {2'b00, count_fine};

  function automatic logic at_least(input logic signed [19:0] value, input int bound);
    at_least = (value >= bound) || (value <= -bound);
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      locked  <= 1'b0;
      lost    <= 1'b0;
      total   <= '0;
      sum     <= '0;
      windows <= '0;
    end else begin
      lost <= 1'b0;

      if (clear) begin
        locked  <= 1'b0;
        total   <= '0;
        sum     <= '0;
        windows <= '0;

      // hold: back-to-back errors add up
      end else if (done && locked) begin
        if (at_least(error, LOL_WINDOW_QUARTER) || at_least(total_next, LOL_TOTAL_QUARTER)) begin
          locked  <= 1'b0;
          lost    <= 1'b1;
          total   <= '0;
          sum     <= '0;
          windows <= '0;
        end else begin
          total <= total_next;
        end

      // acquire: four windows whose half counts sum to exactly twice target
      end else if (done) begin
        windows <= windows + 2'd1;
        sum     <= sum_next;
        if (windows == 2'd3) begin
          sum <= '0;
          if (sum_next == {2'b00, target, 1'b0}) begin
            locked <= 1'b1;
            total  <= '0;
          end
        end
      end
    end

endmodule
