# ----------------------------------------------------------------------
# constraint.sdc  Timing constraints of the test counter
# ----------------------------------------------------------------------

# ---------------------------------------------------------------- clock
set clk_period   50.0
set io_share_max 0.20
set io_share_min 0.05

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- ports
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs

# rst_n takes the same delays as the data inputs, so the registers'
# recovery and removal checks are timed against its release.
set_input_delay  -clock clk -max [expr {$io_share_max * $clk_period}] $inputs
set_input_delay  -clock clk -min [expr {$io_share_min * $clk_period}] $inputs
set_output_delay -clock clk -max [expr {$io_share_max * $clk_period}] $outputs
set_output_delay -clock clk -min [expr {$io_share_min * $clk_period}] $outputs

# ---------------------------------------------------------------- exceptions
# osc comes from the slicer and has no phase relation to clk. It reaches only
# the first synchroniser stage, whose metastability the second stage absorbs,
# so no setup or hold requirement applies on that path.
set_false_path -from [get_ports osc]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
