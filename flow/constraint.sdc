# ==============================================================================
# constraint.sdc : sequencer clock, ports and derates
# ==============================================================================
set clk_period 29.802

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
# Registers load on both edges and the phase edges fall on half ticks, so the
# waveform is stated with its fall at half the period. Every path from a
# rising-edge register to a falling-edge one, or back, gets half a tick.
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] \
    [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# The comparator is strobed by cmp_clk, which rises with clk, and its
# decision is taken on the falling edge of the same tick. The input delay
# holds the clock-to-strobe delay and the comparator's regeneration time.
set_input_delay -clock clk -max 8.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# rst_n is asynchronous and only clears the two-stage reset synchroniser,
# whose second stage absorbs a metastable release. Its delay is bounded
# without the clock tree, and it has no hold requirement.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Outputs leave registers of either edge and the switches they drive change
# on half ticks. The budget is set against both edges, so every output
# settles within half a tick of the edge that launched it.
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -clock_fall -max 4.0 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [all_outputs]
