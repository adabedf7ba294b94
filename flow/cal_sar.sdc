current_design cal_sar

set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# the benches' 2 ns edges are 1.2 ns between Liberty's 20% and 80% points
set_input_transition 1.2 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en, txen and the override change on the falling clock edge, as in every bench
set_input_delay [expr {$period / 2}] -clock clk [get_ports {en txen trimovr trimin[*]}]

# the strobe's own delay plus the comparator's 20 ns decision
set_input_delay -max 50.0 -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]

# every output settles by 20 ns after the falling edge: half a clock for the registers,
# 20 ns for the gates that follow en, txen and the override
set_output_delay -max [expr {$period / 2 - 20.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# The arming latch opens while TXEN or EN is low and has no clock, so STA leaves its input
# untimed. CALDONE must pass it within half a clock, before TXEN can rise on the falling edge.
# Its output changes only while TXEN is low, which holds fwd_en off by itself, or as EN falls.
set arming [get_pins {armed*/D}]
if {[llength $arming] != 1} {
    error "cal_sar.sdc: no single input pin of the arming latch"
}
set_max_delay [expr {$period / 2}] -to $arming
