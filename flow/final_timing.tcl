# One corner and one mode a session, since a forwarded clock's latency mixes
# corners and the strobes of the two modes
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set libraries {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}
read_liberty $liberty/[dict get $libraries $::env(CORNER)]
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::env(TIMING_CORNER) $::env(CORNER)
read_sdc $::env(SDC)

# REPORTS
puts "== check_setup"
check_setup -verbose
puts "== worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== setup paths"
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay max -group_path_count 1 -fields {slew cap}
puts "== hold paths"
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 1 -fields {slew cap}
puts "== pulse width"
report_check_types -min_pulse_width -digits 4
puts "== end"
