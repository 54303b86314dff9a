# ------------------------------------------------------------------------------
# constraint.sdc  clks, core ports and derates of beisar_cal
# ------------------------------------------------------------------------------

current_design beisar_cal

# ==============================================================================
# Clock
# ==============================================================================
# clks is high for a quarter of the period (tracking). CAL_PERIOD_NS selects
# the rate: 200 for 5 MS/s (the flow's own), 1000 for 1 MS/s.

if {[info exists ::env(CAL_PERIOD_NS)]} {
  set period $::env(CAL_PERIOD_NS)
} else {
  set period 200
}
set track [expr {$period / 4.0}]

create_clock -name clks -period $period -waveform [list 0 $track] [get_ports clks]
set_clock_uncertainty 0.2 [get_clocks clks]
set_clock_transition 0.1 [get_clocks clks]

# ==============================================================================
# Inputs from beisar_core
# ==============================================================================
# eoc and q change only between the falling edge of clks and the end of the
# conversion. The longest cal conversion measured on transistors ended 131.5 ns
# after clks fell at 5 MS/s (ss_1v62_m40C), 18.5 ns before clks rose, so the
# latest change is put 15 ns before the rising edge at either rate. A later
# end needs decisions far slower than the regeneration of either comparator.
# Every port delay counts from the rising edge, because the global route step
# of the stock flow writes the clock again without its waveform.

set latest [expr {$period - 15.0}]

set core_outputs [get_ports {eoc q[*]}]
set_input_delay -clock clks -max $latest $core_outputs
set_input_delay -clock clks -min $track $core_outputs
set_input_transition 0.5 $core_outputs

# rst_n comes from the chip's reset synchroniser on the rising edge of clks.
set_input_delay -clock clks -max 10.0 [get_ports rst_n]
set_input_delay -clock clks -min 0.5 [get_ports rst_n]
set_input_transition 0.5 [get_ports rst_n]

# ==============================================================================
# Outputs to beisar_core
# ==============================================================================
# cal and the trims must be steady 10 ns after clks rises, so the trim bank
# and the clock generator settle within the first fifth of the tracking phase
# at 5 MS/s. About 25 fF of switch gates hang on each trim bit, plus the wire
# to the pair.

set core_inputs [get_ports {cal trima[*] trimb[*]}]
set_output_delay -clock clks -max [expr {$period - 10.0}] $core_inputs
set_output_delay -clock clks -min 0.0 $core_inputs
set_load 0.05 $core_inputs

set status_outputs [get_ports {busy done fail range_limit}]
set_output_delay -clock clks -max [expr {$period / 2.0}] $status_outputs
set_output_delay -clock clks -min 0.0 $status_outputs
set_load 0.02 $status_outputs

# ==============================================================================
# Derates
# ==============================================================================

set_timing_derate -early 0.95
set_timing_derate -late 1.05
