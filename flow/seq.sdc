# ----------------------------------------------------------------------------
# seq.sdc : timing constraints of the sequencer
# ----------------------------------------------------------------------------
current_design seq

set clk_period 100000.0
set clk_io_pct 0.2

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# chopper clock, 10 kHz, in ns
create_clock -name clk -period $clk_period [get_ports clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# rst_n comes from the power block, and hold and ready go back to it,
# through transistor stages that no timer sees. Each side is given a fifth
# of the period, 20 us, far longer than such stages take. The release of
# rst_n has no fixed phase to clk and the two-stage synchroniser takes it,
# so its delay bounds only the recovery and removal checks.
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock clk [get_ports rst_n]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [get_ports {hold ready}]

# weakest buffer at the inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# output inverters of ip/seq.spice and their wire
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
