current_design cunsc_ctrl

set clk_period 3906.25

create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- drivers and loads ----------------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ---- ports ----------------------------------------------------------------------------------------------------
# EN and bias_ok_lv are asynchronous: they clear every flop at once and their release passes the
# synchroniser. They get a fifth of the period for setup and recovery, and no hold or removal check.
set async_inputs [get_ports {EN bias_ok_lv}]
set_input_delay -clock CLK -max [expr {0.2 * $clk_period}] $async_inputs
set_input_delay -clock CLK -min 0 $async_inputs
set_false_path -hold -from $async_inputs

# rst and READY go to the level shifter and the top port, a fifth of the period after CLK rises
set outputs [get_ports {rst READY}]
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock CLK -min 0 $outputs

# clk_run is the gated clock itself and carries no data, so it has no output delay
