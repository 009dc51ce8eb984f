current_design mdll_ctrl

set period 4000
set io_delay [expr {0.25 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 100 [get_clocks clk]
set_clock_uncertainty -hold 20 [get_clocks clk]
set_clock_transition 20 [get_clocks clk]

# divider clear, one pulse a reference cycle from the ring side
create_clock -name divider -period $period [get_ports div_clr]
set_clock_transition 20 [get_clocks divider]

# sub and bypass come from the comparator's latches and enter through two-flop synchronisers,
# so they are timed from a virtual clock of their own that is asynchronous to clk
create_clock -name comparator -period $period
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks divider] \
  -group [get_clocks comparator]

# inputs
# rst_n keeps its input delay like the other inputs, so recovery and removal are timed. The block
# has no reset synchronizer, so rst_n must be released by logic clocked from clk.
set inputs [all_inputs -no_clocks]
set clocked_inputs {}
foreach port $inputs {
  if {[get_full_name $port] ni {sub bypass}} {
    lappend clocked_inputs $port
  }
}
set_input_delay $io_delay -clock clk $clocked_inputs
set_input_delay 0 -clock comparator [get_ports {sub bypass}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs

# outputs
set_output_delay $io_delay -clock clk [all_outputs]
set_load 2 [all_outputs]
