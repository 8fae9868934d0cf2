// =============================================================================
// pll_sequencer.sv  Start-up, band search, calibration and relock
// =============================================================================
`timescale 1ns/1ps

module pll_sequencer
  import pll_ctrl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,          // cleared by power-on reset or ref_dead

  // host settings, already in clk
  input  logic        enable,
  input  logic        auto_relock,
  input  logic        override,
  input  logic        command_valid,
  input  logic        command_start,
  output logic        command_ack,
  input  logic [15:0] target,
  input  logic [15:0] window,
  input  logic [3:0]  host_band,
  input  logic [5:0]  host_code,
  input  logic [1:0]  host_icp,
  input  logic        entry_valid,    // TABLE entry of the held band
  input  logic [5:0]  entry_code,
  input  logic [1:0]  entry_icp,
  input  logic        powered,        // pwr_en as driven
  input  logic [3:0]  held_band,      // codes as last driven, kept through ref_dead
  input  logic [5:0]  held_code,
  input  logic [1:0]  held_icp,

  // counter and lock detector
  output logic        counter_start,
  output logic        counter_stop,
  output logic        counter_continuous,
  output logic [15:0] counter_length,
  input  logic        counter_done,
  input  logic        counter_timeout,
  input  logic [15:0] count,
  output logic        lock_clear,
  input  logic        locked,
  input  logic        lost,

  // requested mode and codes
  output logic        drive,
  output logic        pwr_en,
  output logic        preset,
  output logic        rst_fb,
  output logic        cp_en,
  output logic [3:0]  band,
  output logic [5:0]  code,
  output logic [1:0]  icp,

  // table write
  output logic        table_request,
  input  logic        table_ack,
  output logic [3:0]  table_band,
  output logic [5:0]  table_code,
  output logic [1:0]  table_icp,

  // status
  output state_t      state,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        fell_back,
  output logic        lol
);

  logic               restored;
  logic [15:0]        timer;
  logic               measuring;
  logic               cold;
  logic               relocking;
  logic [7:0]         relock_windows;
  logic [3:0]         low_band;
  logic [3:0]         high_band;
  logic [3:0]         first_band;
  logic               second;
  logic               swapped;
  logic [15:0]        count_first;
  logic [15:0]        count_low;
  logic signed [17:0] span;
  logic signed [17:0] gap;
  logic signed [25:0] numerator;
  logic signed [25:0] limit;
  logic signed [25:0] rounded;
  logic signed [25:0] remainder;
  logic signed [25:0] divisor;
  logic [3:0]         bit_index;
  logic [5:0]         quotient;

  wire [15:0] short_window = {2'b00, window[15:2]};
  wire [17:0] four_count   = {count, 2'b00};
  wire signed [25:0] span_wide  = {{8{span[17]}}, span};
  wire signed [25:0] gap_wide   = {{8{gap[17]}}, gap};
  wire signed [25:0] difference = remainder - divisor;
  wire               give_up    = relocking && relock_windows == RELOCK_GROUPS * 4;

  // Bands fall in frequency as the code rises, so the search looks for the
  // first band below target between 1 and 15.
  wire       below         = four_count < {2'b00, target};
  wire [3:0] search_low    = below ? low_band : band + 4'd1;
  wire [3:0] search_high   = below ? band : high_band;
  wire [4:0] search_middle = {1'b0, search_low} + {1'b0, search_high};

  // ---------------------------------------------------------------------------
  // Distance of a long-window count from target, and pump trim from the gain
  // ---------------------------------------------------------------------------
  function automatic logic [15:0] distance(input logic [15:0] value, input logic [15:0] goal);
    distance = (value > goal) ? value - goal : goal - value;
  endfunction

  function automatic logic [1:0] trim(input logic signed [17:0] gain);
    if (gain <= TRIM_X2_MAX)        trim = ICP_X2;
    else if (gain <= TRIM_X1P4_MAX) trim = ICP_X1P4;
    else if (gain <= TRIM_X1_MAX)   trim = ICP_X1;
    else                            trim = ICP_X0P7;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state              <= ST_IDLE;
      command_ack        <= 1'b0;
      counter_start      <= 1'b0;
      counter_stop       <= 1'b0;
      counter_continuous <= 1'b0;
      counter_length     <= '0;
      lock_clear         <= 1'b0;
      drive              <= 1'b0;
      pwr_en             <= 1'b0;
      preset             <= 1'b0;
      rst_fb             <= 1'b1;
      cp_en              <= 1'b0;
      band               <= '0;
      code               <= '0;
      icp                <= ICP_X1;
      table_request      <= 1'b0;
      table_band         <= '0;
      table_code         <= '0;
      table_icp          <= '0;
      cal_done           <= 1'b0;
      cal_fail           <= 1'b0;
      fell_back          <= 1'b0;
      lol                <= 1'b0;
      timer              <= '0;
      measuring          <= 1'b0;
      cold               <= 1'b0;
      relocking          <= 1'b0;
      relock_windows     <= '0;
      low_band           <= '0;
      high_band          <= '0;
      first_band         <= '0;
      second             <= 1'b0;
      swapped            <= 1'b0;
      count_first        <= '0;
      count_low          <= '0;
      span               <= '0;
      gap                <= '0;
      numerator          <= '0;
      limit              <= '0;
      rounded            <= '0;
      remainder          <= '0;
      divisor            <= '0;
      bit_index          <= '0;
      quotient           <= '0;
      restored           <= 1'b0;
    end else if (!restored) begin
      // first cycle after a reset: take back the codes that are still driven
      band     <= held_band;
      code     <= held_code;
      icp      <= held_icp;
      restored <= 1'b1;
    end else begin
      counter_start <= 1'b0;
      counter_stop  <= 1'b0;
      lock_clear    <= 1'b0;

      // handshakes with the register block
      if (!command_valid)
        command_ack <= 1'b0;
      if (table_request && table_ack)
        table_request <= 1'b0;

      // =======================================================================
      // Standby
      // =======================================================================
      if (!enable) begin
        state        <= ST_IDLE;
        drive        <= 1'b1;
        pwr_en       <= 1'b0;
        preset       <= 1'b0;
        rst_fb       <= 1'b1;
        cp_en        <= 1'b0;
        counter_stop <= 1'b1;
        lock_clear   <= 1'b1;
        relocking    <= 1'b0;
        if (command_valid)
          command_ack <= 1'b1;

      // =======================================================================
      // Start or relock
      // =======================================================================
      end else if (command_valid && !command_ack) begin
        command_ack    <= 1'b1;
        counter_stop   <= 1'b1;
        lock_clear     <= 1'b1;
        lol            <= 1'b0;
        cal_fail       <= 1'b0;
        fell_back      <= 1'b0;
        drive          <= 1'b1;
        cold           <= command_start && !override;
        relocking      <= !command_start && !override;
        relock_windows <= '0;
        if (command_start)
          cal_done <= 1'b0;

        if (command_start && !override) begin
          band      <= BANDS / 2;
          code      <= MID_CODE;
          low_band  <= 4'd1;
          high_band <= BANDS - 1;
        end else if (override) begin
          band <= host_band;
          code <= host_code;
          icp  <= host_icp;
        end else begin
          code <= entry_code;
          icp  <= entry_icp;
        end

        if (!command_start && !override && !entry_valid) begin
          cal_fail <= 1'b1;
          state    <= ST_IDLE;
        end else begin
          pwr_en <= 1'b1;
          preset <= 1'b1;
          rst_fb <= 1'b0;
          cp_en  <= 1'b0;
          timer  <= powered ? 16'd1 : POWER_UP_CYCLES;
          state  <= ST_POWER_UP;
        end

      end else begin
        case (state)

          // ===================================================================
          // Power-up
          // ===================================================================
          ST_POWER_UP:
            if (timer <= 16'd1) begin
              measuring <= 1'b0;
              if (cold) begin
                timer <= SETTLE_CYCLES;
                state <= ST_SEARCH;
              end else begin
                timer <= PRESET_CYCLES - CLOSING_CYCLES;
                state <= ST_PRESET;
              end
            end else begin
              timer <= timer - 16'd1;
            end

          // ===================================================================
          // Counting steps: settle, open a window, take its count
          // ===================================================================
          ST_SEARCH, ST_REMEASURE, ST_CAL_LOW, ST_CAL_HIGH:
            if (!measuring) begin
              // The lock detector is cleared at every open-loop window.
              // Otherwise four search windows whose half counts happen to sum
              // to twice TARGET declare lock in the middle of a cold start.
              if (timer <= 16'd1) begin
                measuring          <= 1'b1;
                counter_start      <= 1'b1;
                counter_continuous <= 1'b0;
                counter_length     <= (state == ST_SEARCH) ? short_window : window;
                lock_clear         <= 1'b1;
              end else begin
                timer <= timer - 16'd1;
              end

            end else if (counter_timeout) begin
              cal_fail <= 1'b1;
              state    <= ST_IDLE;
              pwr_en   <= 1'b0;
              preset   <= 1'b0;
              rst_fb   <= 1'b1;

            end else if (counter_done) begin
              measuring <= 1'b0;
              timer     <= (state == ST_SEARCH || (state == ST_REMEASURE && !second))
                           ? BAND_CYCLES : SETTLE_CYCLES;
              case (state)

                // bisection
                ST_SEARCH: begin
                  low_band  <= search_low;
                  high_band <= search_high;
                  if (search_low == search_high) begin
                    first_band <= search_low - 4'd1;
                    band       <= search_low - 4'd1;
                    second     <= 1'b0;
                    swapped    <= 1'b0;
                    state      <= ST_REMEASURE;
                  end else begin
                    band <= search_middle[4:1];
                  end
                end

                // the two bands either side of target, nearer one kept
                ST_REMEASURE:
                  if (!second) begin
                    // A band up to one short count below target can read as
                    // above it in the search. When the faster band reads below
                    // in a long window, the pair moves up one band and keeps
                    // this count as the slower band's.
                    count_first <= count;
                    second      <= 1'b1;
                    if (count < target && first_band != 4'd0) begin
                      first_band <= first_band - 4'd1;
                      band       <= first_band - 4'd1;
                      swapped    <= 1'b1;
                    end else begin
                      band <= first_band + 4'd1;
                    end
                  end else begin
                    if (swapped ? distance(count, target) <= distance(count_first, target)
                                : distance(count_first, target) <= distance(count, target))
                      band <= first_band;
                    else
                      band <= first_band + 4'd1;
                    code  <= CAL_LOW_CODE;
                    state <= ST_CAL_LOW;
                  end

                ST_CAL_LOW: begin
                  count_low <= count;
                  code      <= CAL_HIGH_CODE;
                  state     <= ST_CAL_HIGH;
                end

                default: begin
                  span      <= $signed({2'b00, count}) - $signed({2'b00, count_low});
                  gap       <= $signed({2'b00, target}) - $signed({2'b00, count_low});
                  bit_index <= 4'd9;
                  state     <= ST_SOLVE;
                end
              endcase
            end

          // ===================================================================
          // Code that gives target: numerator / span, rounded, one bit a cycle
          // ===================================================================
          // The line through the two codes is formed over two cycles and
          // divided one bit a cycle, so that no clk path holds more than one
          // wide add or compare at the slow corner.
          ST_SOLVE:
            if (bit_index == 4'd9) begin
              numerator <= (CAL_HIGH_CODE - CAL_LOW_CODE) * gap_wide + CAL_LOW_CODE * span_wide;
              limit     <= 63 * span_wide + (CAL_HIGH_CODE - CAL_LOW_CODE);
              bit_index <= 4'd8;

            end else if (bit_index == 4'd8) begin
              rounded   <= numerator + (span_wide >>> 1);
              divisor   <= span_wide <<< 5;
              bit_index <= 4'd7;

            end else if (bit_index == 4'd7) begin
              // The line through codes 8 and 56 may overshoot 0 or 63 by one
              // count of quantisation before the band counts as missing target.
              if (span < CAL_MIN_SPAN
                  || numerator < -(CAL_HIGH_CODE - CAL_LOW_CODE)
                  || numerator > limit) begin
                cal_fail <= 1'b1;
                state    <= ST_IDLE;
                pwr_en   <= 1'b0;
                preset   <= 1'b0;
                rst_fb   <= 1'b1;
              end else if (numerator < 0) begin
                quotient  <= 6'd0;
                bit_index <= 4'd6;
              end else if (rounded >= (span_wide <<< 6)) begin
                quotient  <= 6'd63;
                bit_index <= 4'd6;
              end else begin
                remainder <= rounded;
                quotient  <= 6'd0;
                bit_index <= 4'd5;
              end

            end else if (bit_index == 4'd6) begin
              code          <= quotient;
              icp           <= trim(span);
              table_band    <= band;
              table_code    <= quotient;
              table_icp     <= trim(span);
              table_request <= 1'b1;
              cal_done      <= 1'b1;
              timer         <= PRESET_CYCLES - CLOSING_CYCLES;
              state         <= ST_PRESET;

            end else begin
              if (!difference[25]) begin
                remainder           <= difference;
                quotient[bit_index] <= 1'b1;
              end
              divisor   <= divisor >>> 1;
              bit_index <= (bit_index == 4'd0) ? 4'd6 : bit_index - 4'd1;
            end

          // ===================================================================
          // Preset, closing and closed loop
          // ===================================================================
          ST_PRESET:
            if (timer <= 16'd1) begin
              rst_fb <= 1'b1;
              timer  <= CLOSING_CYCLES;
              state  <= ST_CLOSING;
            end else begin
              timer <= timer - 16'd1;
            end

          ST_CLOSING:
            if (timer <= 16'd1) begin
              preset             <= 1'b0;
              rst_fb             <= 1'b0;
              cp_en              <= 1'b1;
              counter_start      <= 1'b1;
              counter_continuous <= 1'b1;
              counter_length     <= short_window;
              lock_clear         <= 1'b1;
              state              <= ST_LOCKING;
            end else begin
              timer <= timer - 16'd1;
            end

          ST_LOCKING, ST_LOCKED:
            if (counter_timeout || lost) begin
              lol <= 1'b1;
              if (auto_relock && (entry_valid || override)) begin
                counter_stop   <= 1'b1;
                lock_clear     <= 1'b1;
                cold           <= 1'b0;
                fell_back      <= 1'b0;
                relocking      <= !override;
                relock_windows <= '0;
                preset         <= 1'b1;
                cp_en          <= 1'b0;
                code           <= override ? host_code : entry_code;
                icp            <= override ? host_icp  : entry_icp;
                band           <= override ? host_band : band;
                timer          <= PRESET_CYCLES - CLOSING_CYCLES;
                state          <= ST_PRESET;
              end else begin
                if (counter_timeout)
                  counter_start <= 1'b1;
                lock_clear <= 1'b1;
                state      <= ST_LOCKING;
              end
            end else if (locked) begin
              relocking <= 1'b0;
              state     <= ST_LOCKED;

            // The stored codes no longer reach target, so a cold start runs.
            // relock_windows and locked take the same window's result on the
            // same edge, so the last group is judged before the bound acts.
            end else if (give_up) begin
              relocking    <= 1'b0;
              fell_back    <= 1'b1;
              cold         <= 1'b1;
              cal_done     <= 1'b0;
              counter_stop <= 1'b1;
              lock_clear   <= 1'b1;
              preset       <= 1'b1;
              cp_en        <= 1'b0;
              band         <= BANDS / 2;
              code         <= MID_CODE;
              low_band     <= 4'd1;
              high_band    <= BANDS - 1;
              timer        <= 16'd1;
              state        <= ST_POWER_UP;

            end else if (counter_done && relocking) begin
              relock_windows <= relock_windows + 8'd1;
            end

          default: ;
        endcase
      end
    end

endmodule
