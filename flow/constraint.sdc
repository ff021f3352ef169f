# ==============================================================================
# constraint.sdc
# Timing constraints of the adc_logic block
# ==============================================================================

current_design adc_logic

set clk_period 10.0

# ------------------------------------------------------------------------------
# Clock and derates
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port environment
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set comparators [get_ports cmp*]
set inputs      [get_ports {start window trim_in* rst_n}]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Budgets count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ------------------------------------------------------------------------------
# Capture banks
# ------------------------------------------------------------------------------

# The capture banks are clocked by cmp gated with a window, so they are the
# registers that clk does not reach. They are found by that rather than by
# name, which keeps the constraints valid for any column count.
proc unclocked_pins {kind} {
  array set clocked {}
  foreach pin [all_registers -clock clk $kind] { set clocked([get_full_name $pin]) 1 }
  set found {}
  foreach pin [all_registers $kind] {
    if {![info exists clocked([get_full_name $pin])]} { lappend found $pin }
  }
  return $found
}

set bank_clock [unclocked_pins -clock_pins]
set bank_clear [unclocked_pins -async_pins]
array set clear_names {}
foreach pin $bank_clear { set clear_names([get_full_name $pin]) 1 }
set bank_data {}
foreach pin [unclocked_pins -data_pins] {
  if {![info exists clear_names([get_full_name $pin])]} { lappend bank_data $pin }
}

# Gray count into the banks. Half a period bounds the skew between its bits,
# so a capture during a count change resolves to one of the two counts.
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency \
  -from [all_registers -clock clk -clock_pins] -to $bank_data
set_false_path -hold -to $bank_data

# Window into the bank clocks. A bank captures on cmp gated with its window,
# so its last capture can follow the window's closing clock edge by this
# path, which gets 2 ns of the period.
set gate_budget 2.0
set_max_delay $gate_budget -ignore_clock_latency \
  -from [all_registers -clock clk -clock_pins] -to $bank_clock

# Banks into the clk domain. A bank is read at the second clock edge after
# its window closes, so the rest of those two periods, less the setup
# uncertainty, bounds the read.
set_max_delay [expr {2 * $clk_period - $gate_budget - 0.20}] -ignore_clock_latency \
  -from $bank_clock -to [all_registers -clock clk -data_pins]
set_false_path -hold -from $bank_clock

# Count and windows into the slices' reads. The count holds its last value
# of a window from that window's last count until the read strobe two counts
# after the window closes, and it reaches a slice's logic only once the
# window registers have fallen, two counts before that strobe. So the read
# of a bank that caught no edge has two periods. The count registers are
# found as the clk registers that feed a bank's data, and the window
# registers as those that clear a bank. The count's own next value
# and the windows' own sequence stay one-period paths.
array set clk_names {}
foreach cell [all_registers -clock clk -cells] { set clk_names([get_full_name $cell]) 1 }
proc clk_startpoints {pins} {
  global clk_names
  set found {}
  array set seen {}
  foreach pin [get_fanin -to $pins -flat -startpoints_only] {
    if {[catch {$pin instance} owner] || $owner eq "NULL"} { continue }
    set name [get_full_name $owner]
    if {[info exists clk_names($name)] && ![info exists seen($name)]} {
      set seen($name) 1
      lappend found $owner
    }
  }
  return $found
}
set count_regs  [clk_startpoints $bank_data]
set window_regs [clk_startpoints $bank_clear]
array set source_names {}
foreach cell [concat $count_regs $window_regs] { set source_names([get_full_name $cell]) 1 }
set read_data {}
foreach pin [all_registers -clock clk -data_pins] {
  if {![info exists source_names([get_full_name [$pin instance]])]} { lappend read_data $pin }
}
set_multicycle_path -setup 2 -from [concat $count_regs $window_regs] -to $read_data
set_multicycle_path -hold 1 -from [concat $count_regs $window_regs] -to $read_data

# A bank is cleared during the other window and released long before its own
# window opens, so a period bounds its clear.
set_max_delay $clk_period -ignore_clock_latency \
  -from [all_registers -clock clk -clock_pins] -to $bank_clear
set_false_path -hold -to $bank_clear

# Comparator outputs are asynchronous to clk. Only the capture clock gates
# take their edges; no register of the clk domain samples them.
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency -from $comparators
set_false_path -hold -from $comparators
