// =============================================================================
// pll_ctrl.sv  Control logic of the koupresetpll PLL
// =============================================================================
`timescale 1ns/1ps

module pll_ctrl
  import pll_ctrl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cnt_clk,

  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        pwr_en,
  output logic        preset,
  output logic        rst_fb,
  output logic        cp_en,
  output logic [3:0]  band,
  output logic [5:0]  code,
  output logic [1:0]  icp
);

  // ===========================================================================
  // Resets
  // ===========================================================================
  // ref_dead clears the clk and cnt_clk logic at once and holds it until the
  // next start or relock. The mode and code outputs sit on the power-on reset
  // alone, so they keep their values through a reference loss.
  logic ref_dead;
  logic power_rst_n;
  logic core_rst_n;
  logic cnt_rst_n;
  logic bus_rst_n;

  wire core_rst_raw_n = rst_n && !ref_dead;

  pll_reset_sync power_reset (.clk(clk),     .rst_n(rst_n),            .rst_n_out(power_rst_n));
  pll_reset_sync core_reset  (.clk(clk),     .rst_n(core_rst_raw_n),   .rst_n_out(core_rst_n));
  pll_reset_sync cnt_reset   (.clk(cnt_clk), .rst_n(core_rst_raw_n),   .rst_n_out(cnt_rst_n));
  pll_reset_sync bus_reset   (.clk(pclk),    .rst_n(rst_n && presetn), .rst_n_out(bus_rst_n));

  // ===========================================================================
  // Register block
  // ===========================================================================
  logic        enable_bus, auto_relock_bus, override_bus;
  logic        command_valid_bus, command_start_bus;
  logic [15:0] target_bus, window_bus;
  logic [3:0]  host_band_bus;
  logic [5:0]  host_code_bus;
  logic [1:0]  host_icp_bus;
  logic [8:0]  entry_bus;
  logic        table_ack_bus;

  logic        command_ack;
  logic        table_request;
  logic [3:0]  table_band;
  logic [5:0]  table_code;
  logic [1:0]  table_icp;
  logic        heartbeat;
  logic        locked;
  logic        lol;
  logic        cal_done;
  logic        cal_fail;
  logic        fell_back;
  state_t      state;
  logic [15:0] count_last;
  logic        count_toggle;
  logic [3:0]  band_held;
  logic [5:0]  code_held;
  logic [1:0]  icp_held;

  pll_regs regs (
    .pclk(pclk), .rst_n(bus_rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .enable(enable_bus), .auto_relock(auto_relock_bus), .override(override_bus),
    .command_valid(command_valid_bus), .command_start(command_start_bus),
    .command_ack(command_ack),
    .target(target_bus), .window(window_bus),
    .host_band(host_band_bus), .host_code(host_code_bus), .host_icp(host_icp_bus),
    .entry(entry_bus), .held_band(band_held),
    .table_request(table_request), .table_ack(table_ack_bus),
    .table_band(table_band), .table_code(table_code), .table_icp(table_icp),
    .heartbeat(heartbeat), .locked(locked), .lol(lol), .cal_done(cal_done),
    .cal_fail(cal_fail), .fell_back(fell_back), .state(state), .count(count_last),
    .count_toggle(count_toggle),
    .band(band), .code(code), .icp(icp), .ref_dead(ref_dead));

  // ===========================================================================
  // Settings into clk
  // ===========================================================================
  // TARGET, WINDOW, the host codes and the table entry are quasi-static. They
  // are written while no sequence runs, so a plain two-flop crossing serves.
  logic        enable, auto_relock, override, command_valid, command_start;
  logic        table_ack;
  logic [15:0] target, window;
  logic [3:0]  host_band;
  logic [5:0]  host_code;
  logic [1:0]  host_icp;
  logic [8:0]  entry;

  pll_sync #(.WIDTH(6)) control_sync (
    .clk(clk), .rst_n(power_rst_n),
    .d({enable_bus, auto_relock_bus, override_bus, command_valid_bus, command_start_bus, table_ack_bus}),
    .q({enable, auto_relock, override, command_valid, command_start, table_ack}));

  pll_sync #(.WIDTH(53)) setting_sync (
    .clk(clk), .rst_n(power_rst_n),
    .d({target_bus, window_bus, host_band_bus, host_code_bus, host_icp_bus, entry_bus}),
    .q({target, window, host_band, host_code, host_icp, entry}));

  // ===========================================================================
  // Counter, lock detector and sequencer
  // ===========================================================================
  logic        counter_start, counter_stop, counter_continuous;
  logic [15:0] counter_length;
  logic        counter_done, counter_timeout;
  logic [15:0] count;
  logic [16:0] count_fine;
  logic        lock_clear, lost;

  pll_counter counter (
    .clk(clk), .rst_n(core_rst_n),
    .start(counter_start), .stop(counter_stop), .continuous(counter_continuous),
    .length(counter_length), .done(counter_done), .timeout(counter_timeout),
    .count(count), .count_fine(count_fine),
    .cnt_clk(cnt_clk), .cnt_rst_n(cnt_rst_n));

  pll_lock lock (
    .clk(clk), .rst_n(core_rst_n), .clear(lock_clear),
    .done(counter_done), .count_fine(count_fine), .target(target),
    .locked(locked), .lost(lost));

  logic       drive;
  logic       pwr_en_next, preset_next, rst_fb_next, cp_en_next;
  logic [3:0] band_next;
  logic [5:0] code_next;
  logic [1:0] icp_next;

  pll_sequencer sequencer (
    .clk(clk), .rst_n(core_rst_n),
    .enable(enable), .auto_relock(auto_relock), .override(override),
    .command_valid(command_valid), .command_start(command_start), .command_ack(command_ack),
    .target(target), .window(window),
    .host_band(host_band), .host_code(host_code), .host_icp(host_icp),
    .entry_valid(entry[8]), .entry_code(entry[5:0]), .entry_icp(entry[7:6]),
    .powered(pwr_en),
    .held_band(band_held), .held_code(code_held), .held_icp(icp_held),
    .counter_start(counter_start), .counter_stop(counter_stop),
    .counter_continuous(counter_continuous), .counter_length(counter_length),
    .counter_done(counter_done), .counter_timeout(counter_timeout), .count(count),
    .lock_clear(lock_clear), .locked(locked), .lost(lost),
    .drive(drive), .pwr_en(pwr_en_next), .preset(preset_next), .rst_fb(rst_fb_next),
    .cp_en(cp_en_next), .band(band_next), .code(code_next), .icp(icp_next),
    .table_request(table_request), .table_ack(table_ack),
    .table_band(table_band), .table_code(table_code), .table_icp(table_icp),
    .state(state), .cal_done(cal_done), .cal_fail(cal_fail), .fell_back(fell_back), .lol(lol));

  // ===========================================================================
  // Outputs, heartbeat and last count
  // ===========================================================================
  logic [3:0] beat_timer;

  always_ff @(posedge clk or negedge power_rst_n)
    if (!power_rst_n) begin
      pwr_en       <= 1'b0;
      preset       <= 1'b0;
      rst_fb       <= 1'b1;
      band         <= '0;
      code         <= '0;
      icp          <= ICP_X1;
      band_held    <= '0;
      code_held    <= '0;
      icp_held     <= ICP_X1;
      heartbeat    <= 1'b0;
      beat_timer   <= '0;
      count_last   <= '0;
      count_toggle <= 1'b0;
    end else begin
      if (drive) begin
        pwr_en    <= pwr_en_next;
        preset    <= preset_next;
        rst_fb    <= rst_fb_next;
        band      <= override ? host_band : band_next;
        code      <= override ? host_code : code_next;
        icp       <= override ? host_icp  : icp_next;
        band_held <= band_next;
        code_held <= code_next;
        icp_held  <= icp_next;
      end

      if (beat_timer == HEARTBEAT_HALF - 1) begin
        beat_timer <= '0;
        heartbeat  <= !heartbeat;
      end else begin
        beat_timer <= beat_timer + 4'd1;
      end

      if (counter_done) begin
        count_last   <= count;
        count_toggle <= !count_toggle;
      end
    end

  // cp_en shares the output edge but falls with the core reset
  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n)
      cp_en <= 1'b0;
    else
      cp_en <= drive && cp_en_next;

endmodule
