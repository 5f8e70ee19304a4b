# CLOCKS (ps and fF, as the asap7 Liberty)
create_clock -name clk1p5 -period 666.667 [get_ports clk1p5]

# A generated clock on the divider flop's own output stops the tree builder, so clk750 is
# defined on the inverter after that flop. Synthesis names the inverter, so it is found by
# walking back from the clk750 port through buffers.
proc word_clock_pin {} {
    set net [[[sta::get_port_pin [get_ports clk750]] term] net]
    for {set hop 0} {$hop < 32} {incr hop} {
        set driver [get_pins -of_objects $net -filter "direction == output"]
        if {[llength $driver] != 1} { error "clk750: expected one driver, found [llength $driver]" }
        set gate [get_cells -of_objects $driver]
        set master [get_lib_cells -of_objects $gate]
        if {[get_property $master is_inverter]} { return $driver }
        if {![get_property $master is_buffer]} {
            error "clk750: [get_full_name $gate] ([get_name $master]) is neither a buffer nor the divider's inverter"
        }
        set net [get_nets -of_objects [get_pins -of_objects $gate -filter "direction == input"]]
    }
    error "clk750: no inverter within 32 buffers of the port"
}
create_generated_clock -name clk750 -source [get_ports clk1p5] -divide_by 2 [word_clock_pin]

# TREE
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set words     [get_ports {de[*] do_[*] ee[*] eo[*] mon[*]}]
set codes     [get_ports {pi_gray[*] pq_gray[*] h_gray[*] vcode[*] icode[*] trim_de[*] trim_do[*] \
                          trim_ee[*] trim_eo[*] trim_m[*] msel[*] cal_short}]
set register_inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set register_outputs [get_ports {reg_rdata[*] status[*]}]

# DRIVE AND LOAD
# An interpolator code input measures 2.26 fF, and 3 fF leaves room for its wire.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 3 [all_outputs]

# DEMULTIPLEXER WORDS
# The words change 11.6 to 53.4 ps after the clk1p5 rise at the demultiplexer pins over its four
# corners, which holds the 13 to 34 ps of the lane waveforms. That net is the clk1p5 port, so the
# window counts from the port and the logic's own tree latency comes off the hold margin.
set_input_delay -clock clk1p5 -max 53.4 $words
set_input_delay -clock clk1p5 -min 11.6 $words

# CLK750 PORTS
# Once ::clock_tree_built is set, at_mean_arrival names a register clock pin near the mean clk750
# arrival, so these budgets count from the registers rather than from the divider.
source /opt/signoff/sdc.tcl
set word_clock [at_mean_arrival clk750]

# The codes must settle at the analog within a quarter word (333 ps) of the clk750 edge, which
# leaves the rest of the word to the RDAC, whose slowest step takes 730 ps.
set_output_delay {*}$word_clock -max 1000 $codes
set_output_delay {*}$word_clock -min 0 $codes

# The register master runs on clk750 and keeps half a cycle for its own wiring.
set_input_delay {*}$word_clock -max 666.667 $register_inputs
set_input_delay {*}$word_clock -min 0 $register_inputs
set_output_delay {*}$word_clock -max 666.667 $register_outputs
set_output_delay {*}$word_clock -min 0 $register_outputs

# The line driver has the budget of the codes, although a line bit lasts 64 cycles.
set_output_delay {*}$word_clock -max 1000 [get_ports bc_pull]
set_output_delay {*}$word_clock -min 0 [get_ports bc_pull]

# EXCEPTIONS
# The word registers load only on the clk1p5 edges where clk750 falls, so the clk750 registers
# never see the word change on the edge that clocks them.
set_false_path -hold -from [get_clocks clk1p5] -to [get_clocks clk750]

# clk1p5 stands still while rst_n is low and first rises more than five 6 GHz cycles after the
# release, so the release is bounded rather than timed against a clock edge.
set_max_delay 500 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# bc_line is asynchronous and enters a two-flop synchroniser, so only its wire is bounded.
set_max_delay 1333.33 -ignore_clock_latency -from [get_ports bc_line]
set_false_path -hold -from [get_ports bc_line]

# chip_id is strapped and never changes while the chip runs.
set_false_path -from [get_ports {chip_id[*]}]
