# bacsub_ctrl constraints

current_design bacsub_ctrl

# Clock at the period mapped from 0.45 V to the Liberty corners
set period $::env(BACSUB_PERIOD_NS)
create_clock -name CLK -period $period [get_ports CLK]

# Drive and load the ports as the macro's own registers do
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]

# Budget a fifth of the cycle at the inputs and a twentieth at the outputs. The
# registers that capture the outputs run on CLKI, which lags CLK by the clock
# driver, so only their setup beyond that lag is left to the outputs.
set_input_delay -clock CLK -max [expr {0.2 * $period}] $inputs
set_input_delay -clock CLK -min 0 $inputs
set_output_delay -clock CLK -max [expr {0.05 * $period}] [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# Derate cells and nets by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
