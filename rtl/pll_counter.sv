// =============================================================================
// pll_counter.sv  Frequency counter on cnt_clk with clk-side windows
// =============================================================================
`timescale 1ns/1ps

module pll_counter (
  // clk side
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,        // opens the first window
  input  logic        stop,         // drops any window and result
  input  logic        continuous,   // windows follow back to back
  input  logic [15:0] length,       // clk cycles a window
  output logic        done,         // count holds a closed window
  output logic        timeout,
  output logic [15:0] count,
  output logic        busy,

  // cnt_clk side
  input  logic        cnt_clk,
  input  logic        cnt_rst_n
);

  // ===========================================================================
  // clk domain
  // ===========================================================================
  // Every window edge steps a two-bit Gray mark. The cnt_clk side echoes the
  // mark it has seen, so a window edge is acknowledged when the echo matches.
  // A Gray step keeps the two-flop crossing safe, and two steps missed by a
  // stopped cnt_clk still read as a mismatch.
  logic [1:0]  mark;
  logic [1:0]  echo;
  logic [1:0]  echo_clk;
  logic [15:0] held;
  logic [15:0] timer;
  logic        running;
  logic        draining;
  logic        pending;

  function automatic logic [1:0] gray_next(input logic [1:0] value);
    case (value)
      2'b00:   gray_next = 2'b01;
      2'b01:   gray_next = 2'b11;
      2'b11:   gray_next = 2'b10;
      default: gray_next = 2'b00;
    endcase
  endfunction

  pll_sync #(.WIDTH(2)) echo_sync (.clk(clk), .rst_n(rst_n), .d(echo), .q(echo_clk));

  wire acknowledged = (echo_clk == mark);
  wire closing      = running && (timer == length);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mark     <= 2'b00;
      timer    <= '0;
      running  <= 1'b0;
      draining <= 1'b0;
      pending  <= 1'b0;
      done     <= 1'b0;
      timeout  <= 1'b0;
      count    <= '0;
    end else begin
      done    <= 1'b0;
      timeout <= 1'b0;

      if (stop) begin
        running  <= 1'b0;
        draining <= 1'b0;
        pending  <= 1'b0;

      end else if (start) begin
        mark     <= gray_next(mark);
        timer    <= 16'd1;
        running  <= 1'b1;
        draining <= 1'b0;
        pending  <= 1'b0;

      end else begin
        // result of the last closed window
        if (pending && acknowledged && !closing) begin
          count   <= held;
          done    <= 1'b1;
          pending <= 1'b0;
          if (draining)
            draining <= 1'b0;
        end

        // window edge, refused while the previous edge is unanswered
        if (running) begin
          if (closing) begin
            if (!acknowledged) begin
              timeout <= 1'b1;
              running <= 1'b0;
              pending <= 1'b0;
            end else begin
              mark    <= gray_next(mark);
              pending <= 1'b1;
              timer   <= 16'd1;
              if (!continuous) begin
                running  <= 1'b0;
                draining <= 1'b1;
              end
            end
          end else begin
            timer <= timer + 16'd1;
          end
        end

        // last window of a series
        if (draining && !(pending && acknowledged)) begin
          if (timer == length) begin
            timeout  <= 1'b1;
            draining <= 1'b0;
            pending  <= 1'b0;
          end else begin
            timer <= timer + 16'd1;
          end
        end
      end
    end

  assign busy = running || draining;

  // ===========================================================================
  // cnt_clk domain
  // ===========================================================================
  logic [1:0]  mark_cnt;
  logic [15:0] tally;

  pll_sync #(.WIDTH(2)) mark_sync (.clk(cnt_clk), .rst_n(cnt_rst_n), .d(mark), .q(mark_cnt));

  // The edge that sees a new mark is the first of the next window. held is
  // read in clk two flops after echo moves and stays put for a whole window.
  always_ff @(posedge cnt_clk or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      echo  <= 2'b00;
      tally <= '0;
      held  <= '0;
    end else if (mark_cnt != echo) begin
      echo  <= mark_cnt;
      held  <= tally;
      tally <= 16'd1;
    end else if (tally != 16'hffff) begin
      tally <= tally + 16'd1;
    end

endmodule
