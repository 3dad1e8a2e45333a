# Phase generator constraints

current_design phase_gen

# Bench clock, 160 MHz
create_clock -name clk -period 6.25 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.1 [get_ports clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator loop
# The comparators latch on the rising strobe at its port and decide within 1.2 ns of it, phase
# driver included (0.53 to 1.15 ns over the four corners with 50 mV of overdrive, the decision
# testbench). The capture pair takes them on the falling edge half a period after the strobe
# register. Decisions nearer a threshold can come later, and the pair then takes either one.
set decision_time 1.2
set comparators [get_ports {comp_p comp_n}]
set_input_transition 0.3 $comparators

# Time the loop as one path when the routed block is judged
# The strobe at its port is then a generated clock, one tick high in 16. The flow gets the loop
# in two budgets instead, because it neither sizes nor buffers a net that carries a clock.
if {[info exists ::whole_loop] && $::whole_loop} {
    create_generated_clock -name strobe -source [get_ports clk] -edges {1 3 33} [get_ports strobe]
    set_input_delay -clock strobe -max $decision_time $comparators
    set_input_delay -clock strobe -min 0.5 $comparators
} else {
    set strobe_budget 1.5
    set_input_delay -clock clk -max [expr {$strobe_budget + $decision_time}] $comparators
    set_input_delay -clock clk -min 0.8 $comparators
}

# Reset
# The reset is released from a register on the same clock.
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.1 [get_ports rst_n]
set_input_transition 0.2 [get_ports rst_n]

# Phase drivers
# Each output drives the first inverter of a phase driver and its wire.
set phases [all_outputs]
set_output_delay -clock clk -max 1.0 $phases
set_output_delay -clock clk -min 0.0 $phases
if {[info exists strobe_budget]} {
    set_output_delay -clock clk -max -rise [expr {6.25 - $strobe_budget}] [get_ports strobe]
}
set_load 0.01 $phases
