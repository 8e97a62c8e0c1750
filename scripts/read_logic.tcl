yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# RTL PORT ORDER
# The flow's netlist lists its ports alphabetically, while every instance of
# the logic is positional in the RTL's order, so the RTL's ports are kept.
read_slang rtl/sar_logic.sv --top sar_logic
hierarchy -check -top sar_logic
yosys proc
select -module sar_logic
write_json -selected build/logic/sar_logic_rtl.json
select -clear
design -reset

# FLOW'S FINAL NETLIST
read_liberty -lib $liberty
read_verilog $::env(FINAL_NETLIST)
hierarchy -check -top sar_logic
select -module sar_logic
write_json -selected build/logic/sar_logic.json
select -clear
