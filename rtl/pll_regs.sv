// =============================================================================
// pll_regs.sv  APB registers, code table and reference watch
// =============================================================================
`timescale 1ns/1ps

module pll_regs
  import pll_ctrl_pkg::*;
(
  input  logic        pclk,
  input  logic        rst_n,          // power-on reset and presetn
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // settings to clk
  output logic        enable,
  output logic        auto_relock,
  output logic        override,
  output logic        command_valid,
  output logic        command_start,
  input  logic        command_ack,    // from clk, raw
  output logic [15:0] target,
  output logic [15:0] window,
  output logic [3:0]  host_band,
  output logic [5:0]  host_code,
  output logic [1:0]  host_icp,
  output logic [8:0]  entry,          // valid, icp, code of the held band
  input  logic [3:0]  held_band,      // from clk, raw

  // table write from clk
  input  logic        table_request,  // from clk, raw
  output logic        table_ack,
  input  logic [3:0]  table_band,
  input  logic [5:0]  table_code,
  input  logic [1:0]  table_icp,

  // status from clk, raw
  input  logic        heartbeat,
  input  logic        locked,
  input  logic        lol,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        fell_back,
  input  logic [3:0]  state,
  input  logic [15:0] count,
  input  logic        count_toggle,
  input  logic [3:0]  band,
  input  logic [5:0]  code,
  input  logic [1:0]  icp,
  output logic        ref_dead
);

  // ---------------------------------------------------------------------------
  // Crossings into pclk
  // ---------------------------------------------------------------------------
  logic        ack_sync;
  logic        request_sync;
  logic        beat_sync;
  logic        lol_sync;
  logic        lol_seen;
  logic        toggle_sync;
  logic        toggle_seen;
  logic [3:0]  held_sync;
  logic [3:0]  state_sync;
  logic        locked_sync;
  logic        done_sync;
  logic        fail_sync;
  logic        back_sync;
  logic [3:0]  band_sync;
  logic [5:0]  code_sync;
  logic [1:0]  icp_sync;

  pll_sync #(.WIDTH(5)) control_sync (
    .clk(pclk), .rst_n(rst_n),
    .d({command_ack, table_request, heartbeat, lol, count_toggle}),
    .q({ack_sync, request_sync, beat_sync, lol_sync, toggle_sync}));

  pll_sync #(.WIDTH(24)) status_sync (
    .clk(pclk), .rst_n(rst_n),
    .d({held_band, state, locked, cal_done, cal_fail, fell_back, band, code, icp}),
    .q({held_sync, state_sync, locked_sync, done_sync, fail_sync, back_sync, band_sync, code_sync,
        icp_sync}));

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  logic [8:0]  table_entry [BANDS];
  logic        lol_sticky;
  logic [15:0] count_read;
  logic [6:0]  quiet;
  logic        beat_seen;

  wire access = psel && penable;
  wire write  = access && pwrite;
  wire in_map = (paddr[1:0] == 2'b00) &&
                (paddr <= ADDR_WINDOW || (paddr >= ADDR_TABLE && paddr < ADDR_TABLE + 8'd64));
  wire command_free = !command_valid && !ack_sync;
  wire [3:0] table_index = paddr[5:2];
  wire [8:0] table_read  = table_entry[table_index];
  wire       read_valid  = table_read[8];
  wire [1:0] read_icp    = table_read[7:6];
  wire [5:0] read_code   = table_read[5:0];

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b0;
      auto_relock   <= 1'b0;
      override      <= 1'b0;
      command_valid <= 1'b0;
      command_start <= 1'b0;
      target        <= TARGET_RESET;
      window        <= WINDOW_RESET;
      host_band     <= '0;
      host_code     <= '0;
      host_icp      <= ICP_X1;
      table_ack     <= 1'b0;
      lol_sticky    <= 1'b0;
      lol_seen      <= 1'b0;
      toggle_seen   <= 1'b0;
      count_read    <= '0;
      ref_dead      <= 1'b0;
      quiet         <= '0;
      beat_seen     <= 1'b0;
      for (int index = 0; index < BANDS; index++)
        table_entry[index] <= '0;
    end else begin

      // command handshake
      if (command_valid && ack_sync)
        command_valid <= 1'b0;

      // heartbeat watch
      beat_seen <= beat_sync;
      if (beat_sync != beat_seen)
        quiet <= '0;
      else if (quiet != DEAD_PCLK_CYCLES[6:0])
        quiet <= quiet + 7'd1;
      else
        ref_dead <= 1'b1;

      // lol is sticky from its rising edge
      lol_seen <= lol_sync;
      if (lol_sync && !lol_seen)
        lol_sticky <= 1'b1;

      // last count, taken when its toggle has crossed
      toggle_seen <= toggle_sync;
      if (toggle_sync != toggle_seen)
        count_read <= count;

      // table write from a calibration, refused after a reference loss
      if (!request_sync)
        table_ack <= 1'b0;
      else if (!table_ack) begin
        table_ack <= 1'b1;
        if (!ref_dead)
          table_entry[table_band] <= {1'b1, table_icp, table_code};
      end

      // host writes
      if (write) begin
        case (paddr)
          ADDR_CTRL: begin
            enable      <= pwdata[0];
            auto_relock <= pwdata[3];
            override    <= pwdata[4];
            if ((pwdata[1] || pwdata[2]) && command_free) begin
              command_valid <= 1'b1;
              command_start <= pwdata[1];
              ref_dead      <= 1'b0;
              quiet         <= '0;
              lol_sticky    <= 1'b0;
            end
          end
          ADDR_STATUS:
            if (pwdata[1])
              lol_sticky <= 1'b0;
          ADDR_BAND:   host_band <= pwdata[3:0];
          ADDR_DAC:    host_code <= pwdata[5:0];
          ADDR_ICP:    host_icp  <= pwdata[1:0];
          ADDR_TARGET: target    <= pwdata[15:0];
          ADDR_WINDOW: window    <= {pwdata[15:2], 2'b00};
          default:
            if (in_map && paddr >= ADDR_TABLE)
              table_entry[table_index] <= {pwdata[31], pwdata[9:8], pwdata[5:0]};
        endcase
      end
    end

  // ---------------------------------------------------------------------------
  // Read data
  // ---------------------------------------------------------------------------
  always_comb begin
    prdata = '0;
    if (access && !pwrite && in_map) begin
      case (paddr)
        ADDR_CTRL:   prdata = {27'd0, override, auto_relock, 2'b00, enable};
        ADDR_STATUS: prdata = {20'd0, state_sync, 2'd0, back_sync, ref_dead, fail_sync,
                               done_sync, lol_sticky, locked_sync};
        ADDR_BAND:   prdata = {28'd0, band_sync};
        ADDR_DAC:    prdata = {26'd0, code_sync};
        ADDR_ICP:    prdata = {30'd0, icp_sync};
        ADDR_COUNT:  prdata = {16'd0, count_read};
        ADDR_TARGET: prdata = {16'd0, target};
        ADDR_WINDOW: prdata = {16'd0, window};
        default:     prdata = {read_valid, 21'd0, read_icp, 2'b00, read_code};
      endcase
    end
  end

  assign pready  = 1'b1;
  assign pslverr = access && !in_map;
  assign entry   = table_entry[held_sync];

endmodule
