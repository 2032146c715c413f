# vblock has no flops: a virtual clock times every input-to-output path.
current_design vblock
set period 4.0
create_clock -name vclk -period $period
set_input_delay  [expr {0.2 * $period}] -clock vclk [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
