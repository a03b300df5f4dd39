yosys -import
set liberty $::env(STDCELL_LIB)

read_slang logic/gavia_phases.sv logic/gavia_control.sv logic/gavia_logic.sv --top gavia_logic
synth -top gavia_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
tee -o build/logic/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr build/logic/gavia_logic_synth.v

# cell functions from liberty, for the gate-level activity run
design -reset
read_liberty -ignore_miss_func $liberty
read_verilog build/logic/gavia_logic_synth.v
hierarchy -top gavia_logic
write_verilog -noattr build/logic/gavia_logic_gates.v
