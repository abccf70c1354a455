# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints for baritone_ctrl
# ----------------------------------------------------------------------------

current_design baritone_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# CLK comes from the chip at 256 kHz.
set clk_period 3906.25

create_clock -name clk -period $clk_period [get_ports clk]

# The uncertainty covers the chip clock's jitter and its route to the macro.
set_clock_uncertainty 0.25 [get_clocks clk]

# clk_gated leaves the block as the clock of the filter phases, so it is a
# forwarded clock rather than a data output.
create_generated_clock -name clk_gated -combinational \
    -source [get_ports clk] [get_ports clk_gated]

# ----------------------------------------------------------------------------
# Port environment
# ----------------------------------------------------------------------------

# CLK and PD arrive with 2 ns edges, and every output drives a level shifter
# and its wire inside the macro.
set_input_transition 2.0   [get_ports {clk pd}]
set_load             0.020 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# PD is asynchronous to CLK. It only sets or clears registers, and its
# release is taken over by the two-flop synchronizer, so it has no setup or
# hold relation to CLK. The delay from the pin to each register is kept
# under 20 ns instead, so PD takes effect well inside a CLK half period.
set_input_delay 0.0 -clock clk [get_ports pd]
set_false_path -hold -from [get_ports pd]
set_max_delay 20.0 -from [get_ports pd]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# pda, hold, rst and ready steer the bias, the driver hold, the reset switches
# and the READY pin.
# Each must settle within 100 ns of its CLK edge, well ahead of the next
# phase edge half a period later.
set_output_delay [expr {$clk_period - 100.0}] -max -clock clk [get_ports {pda hold rst ready}]
set_output_delay 0.0 -min -clock clk [get_ports {pda hold rst ready}]

# chop changes on the CLK fall and is taken over at the fall of P2, which
# follows the next CLK rise through the level shifters and the non-overlap
# stage. 200 ns before that rise covers the retiming latch with margin.
set_output_delay 200.0 -max -clock clk [get_ports chop]
set_output_delay 0.0   -min -clock clk [get_ports chop]
