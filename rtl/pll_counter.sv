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
  output logic [15:0] count,        // rising edges of cnt_clk
  output logic [16:0] count_fine,   // rising and falling edges, half counts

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
  logic [15:0] held_falls;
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
      count_fine <= '0;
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
          count      <= held;
          count_fine <= {1'b0, held} + {1'b0, held_falls};
          done       <= 1'b1;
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

  // ===========================================================================
  // cnt_clk domain
  // ===========================================================================
  // Window edges are taken on both edges of cnt_clk, each side through its own
  // synchroniser and counting its own edges. The two counts sample the window
  // half a cycle apart, so their sum has half-count resolution.
  logic [1:0]  mark_rise;
  logic [1:0]  seen_rise;
  logic [1:0]  seen_delayed;
  logic [15:0] tally;
  logic [1:0]  mark_fall_meta;
  logic [1:0]  mark_fall;
  logic [1:0]  seen_fall;
  logic [15:0] tally_fall;

  pll_sync #(.WIDTH(2)) mark_sync (.clk(cnt_clk), .rst_n(cnt_rst_n), .d(mark), .q(mark_rise));

  // The edge that sees a new mark is the first of the next window. held is
  // read in clk two flops after echo moves and stays put for a whole window.
  // echo trails the rising side by two cycles, so the falling side has taken
  // the same window edge before it is read.
  always_ff @(posedge cnt_clk or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      seen_rise    <= 2'b00;
      seen_delayed <= 2'b00;
      echo         <= 2'b00;
      tally        <= '0;
      held         <= '0;
    end else begin
      seen_delayed <= seen_rise;
      echo         <= seen_delayed;
      if (mark_rise != seen_rise) begin
        seen_rise <= mark_rise;
        held      <= tally;
        tally     <= 16'd1;
      end else if (tally != 16'hffff) begin
        tally <= tally + 16'd1;
      end
    end

  always_ff @(negedge cnt_clk or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      mark_fall_meta <= 2'b00;
      mark_fall      <= 2'b00;
      seen_fall      <= 2'b00;
      tally_fall     <= '0;
      held_falls     <= '0;
    end else begin
      mark_fall_meta <= mark;
      mark_fall      <= mark_fall_meta;
      if (mark_fall != seen_fall) begin
        seen_fall  <= mark_fall;
        held_falls <= tally_fall;
        tally_fall <= 16'd1;
      end else if (tally_fall != 16'hffff) begin
        tally_fall <= tally_fall + 16'd1;
      end
    end

endmodule
