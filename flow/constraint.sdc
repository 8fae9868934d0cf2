# =============================================================================
# constraint.sdc  Clocks, port budgets and crossings of pll_ctrl
# =============================================================================
source /opt/signoff/sdc.tcl

set built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
# ORFS takes the synthesis target from the first 'set clk_period' line
set clk_period     12.8
set cnt_clk_period 21.25
set pclk_period    20.0

# cnt_clk is held to the fastest open-loop feedback rate (47 MHz), not the
# 39.0625 MHz it runs at in lock. Its period is rounded down to 21.25 ns so
# that clk and cnt_clk have a common period for the timer.
create_clock -name clk     -period $clk_period     [get_ports clk]
create_clock -name cnt_clk -period $cnt_clk_period [get_ports cnt_clk]
create_clock -name pclk    -period $pclk_period    [get_ports pclk]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {$built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Drivers and loads
# -----------------------------------------------------------------------------
set bus_inputs    [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs   [get_ports {prdata[*] pready pslverr}]
set release_ports [get_ports {rst_fb preset cp_en}]
set code_ports    [get_ports {band[*] code[*] icp[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# -----------------------------------------------------------------------------
# Port budgets
# -----------------------------------------------------------------------------
set port_share 0.3

set on_clk  [at_mean_arrival clk]
set on_pclk [at_mean_arrival pclk]

set_input_delay  {*}$on_pclk -max [expr {$port_share * $pclk_period}] $bus_inputs
set_input_delay  {*}$on_pclk -min 0.0                                  $bus_inputs
set_output_delay {*}$on_pclk -max [expr {$port_share * $pclk_period}] $bus_outputs
set_output_delay {*}$on_pclk -min 0.0                                  $bus_outputs

set_output_delay {*}$on_clk  -max [expr {$port_share * $clk_period}]  [get_ports pwr_en]
set_output_delay {*}$on_clk  -min 0.0                                  [get_ports pwr_en]

# Both resets are asserted asynchronously and released through the reset
# synchronisers, and they get an input delay so that check_setup sees them
# constrained.
set_input_delay  {*}$on_clk  -max [expr {$port_share * $clk_period}]  [get_ports rst_n]
set_input_delay  {*}$on_clk  -min 0.0                                  [get_ports rst_n]
set_input_delay  {*}$on_pclk -max [expr {$port_share * $pclk_period}] [get_ports presetn]
set_input_delay  {*}$on_pclk -min 0.0                                  [get_ports presetn]

# -----------------------------------------------------------------------------
# Release outputs
# -----------------------------------------------------------------------------
# rst_fb, preset and cp_en are retimed in pll_top by kit flip-flops on ref,
# outside this block. The clk edge comes from a ref edge, so they must settle
# within one ref period (6.4 ns) less the divider delay and the retiming
# setup. The retiming flops own the hold side.
set_max_delay 5.0 -to $release_ports
set_false_path -hold -to $release_ports

# band, code and icp drive the MIM bank, the preset DAC and the pump trim, and
# no clock samples them. They are quasi-static, so a bound of one clk period
# serves and hold is not checked.
set_max_delay $clk_period -to $code_ports
set_false_path -hold -to $code_ports

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------
# Registers are found by the nets that they drive, because synthesis leaves
# them numbered.
proc registers_driving {pattern} {
  set nets [get_nets $pattern]
  if {[llength $nets] == 0} {
    error "no net matches $pattern"
  }
  set cells [get_cells -of_objects [get_pins -of_objects $nets -filter "direction == output"]]
  foreach cell $cells {
    if {![string match sky130_fd_sc_hd__df* [get_property $cell ref_name]]} {
      error "[get_full_name $cell] drives a net of $pattern and is no flip-flop"
    }
  }
  return $cells
}

# Every crossing is bounded by the clk period, the shortest of the three,
# without clock latency, and has no hold check.
set crossing $clk_period

# Two-flop synchronisers. Each first stage may go metastable, and the bound
# keeps the bits of a bus within one capture cycle of each other.
set pclk_to_clk     [registers_driving {control_sync.meta* setting_sync.meta*}]
set clk_to_pclk     [registers_driving {regs.control_sync.meta* regs.status_sync.meta*}]
set clk_to_cnt_clk  [registers_driving {counter.mark_sync.meta* counter.mark_fall_meta*}]
set cnt_clk_to_clk  [registers_driving {counter.echo_sync.meta*}]

set_max_delay -ignore_clock_latency $crossing -from [get_clocks pclk]    -to $pclk_to_clk
set_false_path -hold                          -from [get_clocks pclk]    -to $pclk_to_clk
set_max_delay -ignore_clock_latency $crossing -from [get_clocks clk]     -to $clk_to_pclk
set_false_path -hold                          -from [get_clocks clk]     -to $clk_to_pclk
set_max_delay -ignore_clock_latency $crossing -from [get_clocks clk]     -to $clk_to_cnt_clk
set_false_path -hold                          -from [get_clocks clk]     -to $clk_to_cnt_clk
set_max_delay -ignore_clock_latency $crossing -from [get_clocks cnt_clk] -to $cnt_clk_to_clk
set_false_path -hold                          -from [get_clocks cnt_clk] -to $cnt_clk_to_clk

# Handshake data. The window counts (held, held_falls) are read in clk two
# flops after the echo moves, the last count (count_last) in pclk after its
# toggle has crossed, and a table write in pclk after table_request has
# crossed. Each source holds still until then.
set window_counts [registers_driving {counter.held*}]
set last_count    [registers_driving {count_last*}]
set table_entries [registers_driving {regs.table_entry*}]

set_max_delay -ignore_clock_latency $crossing -from $window_counts      -to [get_clocks clk]
set_false_path -hold                          -from $window_counts      -to [get_clocks clk]
set_max_delay -ignore_clock_latency $crossing -from $last_count         -to [get_clocks pclk]
set_false_path -hold                          -from $last_count         -to [get_clocks pclk]
set_max_delay -ignore_clock_latency $crossing -from [get_clocks clk]    -to $table_entries
set_false_path -hold                          -from [get_clocks clk]    -to $table_entries

# Reset synchronisers. rst_n (timed on clk) and ref_dead (pclk) clear them at
# once from another domain, and the release is taken again on their own clock.
set clk_resets     [registers_driving {core_reset.meta core_reset.rst_n_out}]
set cnt_clk_resets [registers_driving {cnt_reset.meta cnt_reset.rst_n_out}]
set pclk_resets    [registers_driving {bus_reset.meta bus_reset.rst_n_out}]

set_max_delay -ignore_clock_latency $crossing -from [get_clocks pclk]        -to $clk_resets
set_false_path -hold                          -from [get_clocks pclk]        -to $clk_resets
set_max_delay -ignore_clock_latency $crossing -from [get_clocks {clk pclk}]  -to $cnt_clk_resets
set_false_path -hold                          -from [get_clocks {clk pclk}]  -to $cnt_clk_resets
set_max_delay -ignore_clock_latency $crossing -from [get_clocks clk]         -to $pclk_resets
set_false_path -hold                          -from [get_clocks clk]         -to $pclk_resets
