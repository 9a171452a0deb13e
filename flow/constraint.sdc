# ----------------------------------------------------------------------------
# constraint.sdc: clock, port budgets and derates of the sequencer
# ----------------------------------------------------------------------------
current_design sequencer

set period      97.66
set chip_budget [expr {0.3 * $period}]
set settle_ns   5.0

# ---- clock ---------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- drivers and loads -----------------------------------------------------------
# The controls that stay inside the macro drive the row drivers, the DAC and the
# servo switch across the core, so they carry a longer wire than the macro's pins.
set analog_names {sel_n code win pr_cal}
set analog_outputs {}
set chip_outputs   {}
foreach port [all_outputs] {
    regsub {\[.*} [get_full_name $port] {} base
    if {[lsearch -exact $analog_names $base] >= 0} {
        lappend analog_outputs $port
    } else {
        lappend chip_outputs $port
    }
}
set chip_inputs  [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $chip_inputs
set_load 0.05 $analog_outputs
set_load 0.02 $chip_outputs
set_max_transition 1.5 [current_design]

# ---- chip-side ports -----------------------------------------------------------------
# The chip's own registers on clk launch and capture these with 30% of the period
# for their clock-to-output time and routing.
set_input_delay  -max $chip_budget -clock clk $chip_inputs
set_input_delay  -min 0.0          -clock clk $chip_inputs
set_output_delay -max $chip_budget -clock clk $chip_outputs
set_output_delay -min 0.0          -clock clk $chip_outputs

# ---- analog controls -----------------------------------------------------------------
# The selects, the code and the window must settle within settle_ns of the clk edge
# that launches them, rising or falling. An output delay of half a period less
# settle_ns on both edges gives that window to either edge's paths.
set analog_delay [expr {$period / 2.0 - $settle_ns}]
set_output_delay -max $analog_delay -clock clk $analog_outputs
set_output_delay -max $analog_delay -clock clk -clock_fall -add_delay $analog_outputs
set_output_delay -min 0.0 -clock clk -add_delay $analog_outputs
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay $analog_outputs
