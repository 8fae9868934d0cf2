// =============================================================================
// loop_logic.sv  pll_ctrl as the loop bench runs it
// =============================================================================
`timescale 1ns/1ps

module loop_logic
  import pll_ctrl_pkg::*;
#(
  parameter logic [3:0] START_BAND = 4'd0,
  parameter logic [5:0] START_CODE = 6'd0,
  parameter logic [1:0] START_ICP  = ICP_X1
) (
  input  logic       clk,
  input  logic       cnt_clk,
  input  logic       pclk,
  output logic       pwr_en,
  output logic       preset,
  output logic       rst_fb,
  output logic       cp_en,
  output logic [3:0] band,
  output logic [5:0] code,
  output logic [1:0] icp
);

  localparam logic [31:0] CTRL_ENABLE   = 32'h01;
  localparam logic [31:0] CTRL_RELOCK   = 32'h04;
  localparam logic [31:0] CTRL_OVERRIDE = 32'h10;

  // ===========================================================================
  // Clocks
  // ===========================================================================
  // During set-up every domain runs on the fast bench pclk. Afterwards clk and
  // cnt_clk come from pll_top, each gated until it is first seen low, so that
  // the hand-over makes no edge of its own.
  logic setup      = 1'b1;
  logic clk_on     = 1'b0;
  logic cnt_clk_on = 1'b0;

  always @(setup or clk)
    if (!setup && !clk)
      clk_on = 1'b1;

  always @(setup or cnt_clk)
    if (!setup && !cnt_clk)
      cnt_clk_on = 1'b1;

  wire logic_clk     = setup ? pclk : clk && clk_on;
  wire logic_cnt_clk = setup ? pclk : cnt_clk && cnt_clk_on;

  // ===========================================================================
  // Control logic
  // ===========================================================================
  logic        rst_n   = 1'b1;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = '0;
  logic [31:0] pwdata  = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        pwr_en_logic, preset_logic, rst_fb_logic, cp_en_logic;
  logic [3:0]  band_logic;
  logic [5:0]  code_logic;
  logic [1:0]  icp_logic;

  pll_ctrl ctrl (
    .clk(logic_clk), .rst_n(rst_n), .cnt_clk(logic_cnt_clk),
    .pclk(pclk), .presetn(1'b1), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .pwr_en(pwr_en_logic), .preset(preset_logic), .rst_fb(rst_fb_logic), .cp_en(cp_en_logic),
    .band(band_logic), .code(code_logic), .icp(icp_logic));

  // Each output leaves as its change from the preset state, and the deck
  // inverts the ports that start high. XSPICE digital nodes start at zero,
  // so the operating point then sees the preset state. During set-up the
  // preset state itself is driven.
  localparam logic [15:0] PRESET_STATE = {1'b1, 1'b1, 1'b1, 1'b0, START_BAND, START_CODE, START_ICP};

  wire [15:0] driven = setup ? PRESET_STATE
                             : {pwr_en_logic, preset_logic, rst_fb_logic, cp_en_logic,
                                band_logic, code_logic, icp_logic};

  assign {pwr_en, preset, rst_fb, cp_en, band, code, icp} = driven ^ PRESET_STATE;

  // ===========================================================================
  // Set-up
  // ===========================================================================
  task automatic write(input logic [7:0] address, input logic [31:0] data);
    @(negedge pclk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(negedge pclk);
    penable = 1'b1;
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge pclk);
  endtask

  // Power-on reset
  initial begin
    @(negedge pclk);
    rst_n = 1'b0;
    idle(2);
    rst_n = 1'b1;
    idle(3);

    // Put the start band in use with an override relock, then relock from
    // TABLE as after a standby, so the codes come through the table entry
    write(ADDR_TABLE + {START_BAND, 2'b00}, {1'b1, 21'd0, START_ICP, 2'b00, START_CODE});
    write(ADDR_BAND, {28'd0, START_BAND});
    write(ADDR_CTRL, CTRL_ENABLE | CTRL_OVERRIDE | CTRL_RELOCK);
    idle(16);
    write(ADDR_CTRL, CTRL_ENABLE | CTRL_RELOCK);

    // The sequencer has taken its closing step and the output flops still
    // hold the preset, so the first clk edge from pll_top releases the loop
    while (ctrl.state != ST_LOCKING)
      @(negedge pclk);
    if (pwr_en_logic !== 1'b1 || preset_logic !== 1'b1 || rst_fb_logic !== 1'b1 ||
        cp_en_logic !== 1'b0 || band_logic !== START_BAND || code_logic !== START_CODE ||
        icp_logic !== START_ICP)
      $display("error: loop_logic set-up ended at pwr_en %b preset %b rst_fb %b cp_en %b band %0d code %0d icp %b",
               pwr_en_logic, preset_logic, rst_fb_logic, cp_en_logic, band_logic, code_logic, icp_logic);
    setup = 1'b0;
    $display("loop_logic: set-up done");
  end

endmodule
