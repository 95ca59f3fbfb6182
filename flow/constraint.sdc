current_design pll_ctrl

set ref_period 4000.0
set ck8_period 1066.7

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name ck8 -period $ck8_period [get_ports ck8]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set async_in [get_ports {whi wlo wout up dn rst_n}]
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]

set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# apb and outputs, against the tree's mean arrival once it is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max [expr {0.4 * $ref_period}] $apb_in
set_input_delay {*}$outside -min 0.0 $apb_in
set_output_delay {*}$outside -max [expr {0.4 * $ref_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The window comparator, the PFD's UP and DN and rst_n change at any time and each reaches only a
# two-flop synchroniser (rst_n its reset pins), so their hold is cut and the wire to the first
# stage is kept short. The zero input delay only starts them on a clock; the bound replaces its check.
set_input_delay 0.0 -clock clk_ref $async_in
set_max_delay 500 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# The CK8 domain's Gray register reaches the reference domain only at the first synchroniser stage.
# Its delay, skew included, is held to one CK8 period so that a sample never holds more than one
# bit in flight; the clocks' phases bear no relation, so hold is cut.
set_max_delay $ck8_period -ignore_clock_latency -from [get_clocks ck8] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks ck8] -to [get_clocks clk_ref]
