set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.2 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clk_cmp is forwarded to the comparator
create_generated_clock -name clk_cmp -source [get_ports clk] -divide_by 1 -invert -combinational [get_ports clk_cmp]

# the comparator and its output buffer are given 300 ns from clk_cmp rising
set_input_delay 300.0 -clock clk_cmp [get_ports cmp]
set_input_delay 0.0 -clock clk_cmp -min [get_ports cmp]
set_input_transition 1.0 [get_ports {clk en cmp}]

# en resets at once and is released through the two-flop synchroniser
set_false_path -from [get_ports en]

# the dac, switches and bias settle over three cycles, but are timed within one
set_output_delay 200.0 -clock clk [get_ports {bias_en swap therm[*] bin[*] done}]
set_output_delay 0.0 -clock clk -min [get_ports {bias_en swap therm[*] bin[*] done}]
set_load 0.01 [all_outputs]

# clock gates
# OpenSTA infers the gating checks of the sequencer gate and of the compare_gate latch's own
# gate, but not of the clk_cmp gate, whose enable enters an inverted pin, so those are stated here.
# The latch may borrow at most 400 ns, so compare_gate settles long before clk falls and opens
# the gate. compare_gate must not move before clk has risen and closed the gate. OpenSTA pairs
# this data check with the rising edge a cycle earlier, so it is moved to the same edge.
set_clock_gating_check -setup 0.5 -hold 0.5
set compare_gate_latch [get_cells compare_gate*]
if {[llength $compare_gate_latch] != 1} {
  error "sda_cal.sdc: no single compare_gate latch"
}

# the flow may put buffers between the latch and the gate
set compare_gate_enable [get_pins -of_objects $compare_gate_latch -filter "direction == output"]
while 1 {
  set loads [get_pins -of_objects [get_nets -of_objects $compare_gate_enable] -filter "direction == input"]
  if {[llength $loads] != 1} {
    error "sda_cal.sdc: compare_gate does not lead to one clk_cmp gate"
  }
  set compare_gate_enable $loads
  set gate_inputs [get_pins -of_objects [get_cells -of_objects $loads] -filter "direction == input"]
  if {[llength $gate_inputs] == 2} break
  set compare_gate_enable [get_pins -of_objects [get_cells -of_objects $loads] -filter "direction == output"]
}
set compare_gate_clock [lsearch -inline -not -exact $gate_inputs $compare_gate_enable]
set_max_time_borrow 400.0 $compare_gate_latch
set_data_check -rise_from $compare_gate_clock -to $compare_gate_enable -hold 0.5
set_multicycle_path -hold -1 -to $compare_gate_enable
