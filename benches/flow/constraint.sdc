# ==============================================================================
# constraint.sdc  Pin budgets of sb_ctrl against a virtual clock
# ==============================================================================

current_design sb_ctrl

# ------------------------------------------------------------------------------
# Virtual clock
# ------------------------------------------------------------------------------
# sb_ctrl holds no register, so the clock has no pin. The synthesis script of
# the platform reads the period for ABC from the name clk_period.
set clk_period 10.0
create_clock -name virtual_clock -period $clk_period

# ------------------------------------------------------------------------------
# Input budget
# ------------------------------------------------------------------------------
# PD and TRIM come from registers on the chip's digital side, which keeps 40 %
# of the period for its clock-to-output and wiring to the macro edge, and
# 0.5 ns at the earliest. A kit inverter drives each pin, as in the benches.
set input_pins [get_ports {PD TRIM[*]}]
set_input_delay -max [expr {0.4 * $clk_period}] -clock virtual_clock $input_pins
set_input_delay -min 0.5                         -clock virtual_clock $input_pins
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $input_pins

# ------------------------------------------------------------------------------
# Output budget
# ------------------------------------------------------------------------------
# The outputs drive switch gates in the analog blocks. 40 % of the period is
# left for the wiring into them and the switches' own turn-on, and they have no
# hold requirement. Loads are the switch gates plus the wire estimate of the
# top level.
set output_pins [get_ports {pd pdb shunt[*]}]
set_output_delay -max [expr {0.4 * $clk_period}] -clock virtual_clock $output_pins
set_output_delay -min 0.0                         -clock virtual_clock $output_pins
set_load 0.1  [get_ports {pd pdb}]
set_load 0.03 [get_ports {shunt[*]}]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
