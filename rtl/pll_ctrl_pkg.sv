// =============================================================================
// pll_ctrl_pkg.sv  Constants of the PLL control logic
// =============================================================================
`timescale 1ns/1ps

package pll_ctrl_pkg;

  // ---------------------------------------------------------------------------
  // Sequence timing in clk cycles (12.8 ns)
  // ---------------------------------------------------------------------------
  localparam int POWER_UP_CYCLES = 16;    // 0.205 us for the bias start
  localparam int BAND_CYCLES     = 8;     // band step before a window
  localparam int SETTLE_CYCLES   = 24;    // DAC code step before a window
  localparam int PRESET_CYCLES   = 24;    // DAC and C1 plate, 0.307 us
  localparam int CLOSING_CYCLES  = 4;     // last preset cycles with rst_fb high

  // ---------------------------------------------------------------------------
  // Register addresses, shared by the register block and the benches
  // ---------------------------------------------------------------------------
  localparam logic [7:0] ADDR_CTRL   = 8'h00;
  localparam logic [7:0] ADDR_STATUS = 8'h04;
  localparam logic [7:0] ADDR_BAND   = 8'h08;
  localparam logic [7:0] ADDR_DAC    = 8'h0c;
  localparam logic [7:0] ADDR_ICP    = 8'h10;
  localparam logic [7:0] ADDR_COUNT  = 8'h14;
  localparam logic [7:0] ADDR_TARGET = 8'h18;
  localparam logic [7:0] ADDR_WINDOW = 8'h1c;
  localparam logic [7:0] ADDR_TABLE  = 8'h40;

  // ---------------------------------------------------------------------------
  // Register reset values
  // ---------------------------------------------------------------------------
  localparam int TARGET_RESET = 512;      // counts in WINDOW cycles at 5.0 GHz
  localparam int WINDOW_RESET = 1024;     // long window, short one is a quarter

  // ---------------------------------------------------------------------------
  // Band search and calibration
  // ---------------------------------------------------------------------------
  localparam int BANDS         = 16;
  localparam int MID_CODE      = 32;
  localparam int CAL_LOW_CODE  = 8;
  localparam int CAL_HIGH_CODE = 56;
  localparam int CAL_MIN_SPAN  = 4;       // counts between the two codes

  // Pump trim from the count difference between codes 8 and 56 in a long
  // window. The DAC steps 0.650 V between the two codes at tt and -40 C and
  // 0.659 V at 105 C, so one count is 14.8 to 15.0 MHz/V of oscillator gain.
  // The trims change at the geometric means of adjacent trim gains around
  // 150 MHz/V (89.6, 126.8 and 179.3 MHz/V, or 6.0, 8.5 and 12.0 counts), so
  // the largest difference kept by each trim is 89 to 90, 119 to 120 and
  // 178 to 180 MHz/V.
  localparam int TRIM_X2_MAX   = 6;
  localparam int TRIM_X1P4_MAX = 8;
  localparam int TRIM_X1_MAX   = 12;

  localparam logic [1:0] ICP_X0P7 = 2'b00;
  localparam logic [1:0] ICP_X1   = 2'b01;
  localparam logic [1:0] ICP_X1P4 = 2'b10;
  localparam logic [1:0] ICP_X2   = 2'b11;

  // ---------------------------------------------------------------------------
  // Lock detector, errors in quarter counts of a short window
  // ---------------------------------------------------------------------------
  localparam int LOL_TOTAL_QUARTER  = 8;  // two counts accumulated
  localparam int LOL_WINDOW_QUARTER = 12; // three counts in one window

  // ---------------------------------------------------------------------------
  // Relock fall-back
  // ---------------------------------------------------------------------------
  // A relock that has not declared lock after this many groups of four short
  // windows (13.1 us each) runs the band search and calibration of a cold
  // start. The first group holds the settling transient and can miss. The
  // phase tail after settling can spoil the second as well, so the model's
  // cold start at ss locks on the third group at its worst window phase. The
  // fourth group is margin.
  localparam int RELOCK_GROUPS = 4;

  // ---------------------------------------------------------------------------
  // Reference watch
  // ---------------------------------------------------------------------------
  localparam int HEARTBEAT_HALF   = 8;    // clk cycles a heartbeat level lasts
  localparam int DEAD_PCLK_CYCLES = 32;   // pclk cycles with no heartbeat edge

  // ---------------------------------------------------------------------------
  // Sequencer states, as read in STATUS.state
  // ---------------------------------------------------------------------------
  typedef enum logic [3:0] {
    ST_IDLE      = 4'd0,
    ST_POWER_UP  = 4'd1,
    ST_SEARCH    = 4'd2,
    ST_REMEASURE = 4'd3,
    ST_CAL_LOW   = 4'd4,
    ST_CAL_HIGH  = 4'd5,
    ST_SOLVE     = 4'd6,
    ST_PRESET    = 4'd7,
    ST_CLOSING   = 4'd8,
    ST_LOCKING   = 4'd9,
    ST_LOCKED    = 4'd10
  } state_t;

endpackage
