yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# ELABORATION
read_liberty -lib $liberty
read_slang rtl/sar_logic.sv --top sar_logic
hierarchy -check -top sar_logic
synth -top sar_logic -flatten

# MAPPING
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# CHECKS AND OUTPUT
check -assert
stat -liberty $liberty
write_verilog -noattr build/logic/sar_logic.v
