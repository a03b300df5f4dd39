set tick 1.5625
set conversion [expr {20 * $tick}]
set shift_period 10.0

create_clock -name clk20 -period $tick [get_ports clk20]
create_clock -name sclk -period $shift_period [get_ports sclk]

# the counter clocks sit on the root buffers that clock_roots.tcl places at floorplan, so
# synthesis and the first floorplan steps run without them. An edge at tick n is edge 2n + 1 of clk20.
set counter_clocks {
    dclk           dclk_root     {21 41 61}
    request_clock  request_root  {41 61 81}
    break_clock    break_root    {37 57 77}
    make_clock     make_root     {39 59 79}
    rotation_clock rotation_root {35 55 75}
}
set roots_placed [llength [get_cells -quiet dclk_root]]
if {$roots_placed} {
    foreach {name root edges} $counter_clocks {
        create_generated_clock -name $name -source [get_ports clk20] -edges $edges [get_pins $root/X]
    }
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]
set_load 0.01 [all_outputs]

set phase_outputs [get_ports {ckq ckc w1 w2 chg crst dclk trim_connect* trim_park* rotation*}]
set_output_delay -clock clk20 -max 0 $phase_outputs
set_output_delay -clock clk20 -min 0 $phase_outputs

set_output_delay -clock sclk -max 0 [get_ports sdo]
set_output_delay -clock sclk -min 0 [get_ports sdo]

# rst_n reaches only the asynchronous clears of the reset, calen and rot synchronisers and of
# the registers on counter clocks (held requests, bank codes, compare window, rotation
# pointer), whose clocks stay still until 17 ticks after the reset ends
set_false_path -from [get_ports rst_n]

if {$roots_placed} {
    set conversion_outputs [get_ports {irst replica_trim* ten tapsel dout* pass tdone ovl}]
    set_output_delay -clock dclk -max 0 $conversion_outputs
    set_output_delay -clock dclk -min 0 $conversion_outputs

    # the comparators' latches change only after tick 0, half a dclk period after its rising
    # edge. calen, test and rot pass synchronisers, and rctrim is static.
    set conversion_inputs [get_ports {thermometer* cal calen rctrim* test rot}]
    set_input_delay -clock dclk -max [expr {0.7 * $conversion}] $conversion_inputs
    set_input_delay -clock dclk -min [expr {0.5 * $conversion}] $conversion_inputs

    # requests of the dclk domain change at tick 10 and reach the phase registers only
    # through the multiplexers that select them at tick 0, so they have ten ticks.
    set_multicycle_path -setup 10 -from [get_clocks dclk] -to [get_clocks clk20]
    set_multicycle_path -hold -end 9 -from [get_clocks dclk] -to [get_clocks clk20]

    # tdone and the result words stay still while sclk runs, and one sclk period bounds the crossing
    set_max_delay $shift_period -ignore_clock_latency -from [get_clocks dclk] -to [get_clocks sclk]
    set_false_path -hold -from [get_clocks dclk] -to [get_clocks sclk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05
