read_liberty $::env(STDCELL_LIB)
read_verilog build/logic/gavia_logic_synth.v
link_design gavia_logic

create_clock -name clk20 -period 1.5625 [get_ports clk20]
create_clock -name sclk -period 20 [get_ports sclk]
set_load 0.1 [all_outputs]

read_vcd -scope gavia_power_bench/dut build/logic/convert_activity.vcd
report_power
report_activity_annotation -report_unannotated
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "logic_mw = %.4f" [expr {$total * 1e3}]]
