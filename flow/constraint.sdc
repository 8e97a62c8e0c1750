current_design sar_logic

# CORNER
# The comparator's timing follows the corner. A timing run of one corner names
# it in TIMING_CORNER. The flow, which loads both, takes the slow corner's
# figures: the slow library's gate delays are about three times the fast
# one's (2.9 times from HOLD to RUN in the flow's timing runs), and no budget
# below shrinks by more than 2.5 times from slow to fast, so the slow corner
# binds.
set timing_corner slow
if {[info exists ::env(TIMING_CORNER)]} {
    set timing_corner $::env(TIMING_CORNER)
}

# Figures of the extracted comparator, ready detector and switch, rounded down,
# each held by a row of the converter's configuration at its corners: READY's
# shortest high time and period (0.617 and 5.31 ns at ff_hot, 1.293 and 10.10
# ns at ss_hot and ss_cold, accuracy bench in the clean-clone CI run of
# 912bdb7), TD (3.14 ns at ff_hot, 6.16 ns at ss_cold and 6.17 ns at ss_hot,
# comparator_timing in that run) and HOLD after START falling (0.83 ns at
# ff_hot, 1.83 ns at ss_hot, block runs of the extracted switch). The DAC
# settling is that of the largest half, as the dac_step rows bound it.
# SETTLED's fall after the comparator output (0.40 ns at ff_hot, 0.55 ns at
# tt, 0.82 ns at ss_cold and 0.84 ns at ss_hot, comparator_timing on the
# extracted ready detector) is rounded up, since a later fall shortens the
# strobe's low time.
# The receiver's setup is a kit dfxtp_1's at 0.3 ns data edges, 0.10 ns at tt
# and 0.35 ns at ss_n40C_1v60, which the slow figures cover, plus 0.1 ns of
# skew.
set corner_figures {
    fast {bit_period 5.0 decision_high 0.6 settling_delay 2.0 dac_settling 1.5 hold_delay 0.8
          settled_fall 0.6 receiver_setup 0.2}
    slow {bit_period 9.5 decision_high 1.25 settling_delay 5.0 dac_settling 3.0 hold_delay 1.8
          settled_fall 0.9 receiver_setup 0.45}
}
dict with corner_figures $timing_corner {}

# COMPARATOR DECISIONS
create_clock -name outp -period $bit_period -waveform [list 0 $decision_high] [get_ports OUTP]
create_clock -name outn -period $bit_period -waveform [list 0 $decision_high] [get_ports OUTN]

# SETTLED falls on each decision, a ready detector's delay after the
# comparator output rises, and rises once the output has fallen and TD has
# passed.
create_clock -name settled -period $bit_period \
    -waveform [list [expr {$decision_high + $settling_delay}] [expr {$bit_period + $settled_fall}]] \
    [get_ports SETTLED]

# Sample edge
create_clock -name start -period 250.0 -waveform {0 60.0} [get_ports START]

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
# The top level's wire estimate for a DAC control, on every output
set_load 0.012 [all_outputs]

# LAUNCH POINTS
# OpenSTA drops the minimum pulse width checks of a clock whose clock or
# source port an exception names after -from, so the exceptions on the
# decisions start from the registers that they clock. The comparator outputs
# reach no data endpoint themselves. The sample edge's own pulse widths are
# far from any limit, and START also clears the loop, so its exceptions keep
# the port.
set from_outp [all_registers -clock [get_clocks outp]]
set from_outn [all_registers -clock [get_clocks outn]]
set from_start [concat [get_ports {START TEST_EN TEST_CODE[*]}] [all_registers -clock [get_clocks start]]]

# OUTP and OUTN never rise in the same bit, so a decision flip-flop that reads
# the other side sees that side change one bit before its own edge at the
# earliest, never at the same edge.
set_multicycle_path -hold 1 -from $from_outp -to [get_clocks outn]
set_multicycle_path -hold 1 -from $from_outn -to [get_clocks outp]

# Only the decision flip-flops take the comparator outputs as a clock. Before
# the result strobe the outputs are its blocking term: SETTLED falls on each
# decision before the output falls again, so the strobe rises on SETTLED alone.
# They stop at the first gate, buffers of the clock tree aside.
proc strobe_pins {} {
    set registers {}
    foreach cell [all_registers -cells] {
        lappend registers [get_full_name $cell]
    }
    set pins {}
    foreach cell [get_fanout -from [get_ports {OUTP OUTN}] -flat -only_cells] {
        set name [get_full_name $cell]
        set master [get_property $cell liberty_cell]
        if {$name eq "" || $name in $registers
            || [get_property $master is_buffer] || [get_property $master is_inverter]} {
            continue
        }
        foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
            set clocks {}
            foreach clock [get_property $pin clocks] {
                lappend clocks [get_full_name $clock]
            }
            if {("outp" in $clocks || "outn" in $clocks) && "settled" ni $clocks} {
                lappend pins $pin
            }
        }
    }
    return $pins
}
set_sense -type clock -stop_propagation -clocks [get_clocks {outp outn}] [strobe_pins]

# DAC CONTROLS
# A decision must reach the DAC in time for it to settle before CLKC rises,
# the READY high time and TD after the comparator edge. FIRE must stop the
# loop by then too.
set dac_budget [expr {$decision_high + $settling_delay - $dac_settling}]
set_output_delay -clock outp -max [expr {$bit_period - $dac_budget}] [get_ports {DP[*] FIRE}]
set_output_delay -clock outn -max [expr {$bit_period - $dac_budget}] [get_ports {DN[*] FIRE}] -add_delay
set_output_delay -clock outp -min 0 [get_ports {DP[*] FIRE}] -add_delay
set_output_delay -clock outn -min 0 [get_ports {DN[*] FIRE}] -add_delay
# A comparator edge only ever sets a decision, so FIRE falls after one and
# rises only at the clear.
set_false_path -from [concat $from_outp $from_outn] -rise_to [get_ports FIRE]

# RESULTS
# The result registers load once a conversion, after its last decision, and
# the decisions change next in the following conversion, after the clear.
set_false_path -hold -from [concat $from_outp $from_outn] -to [get_clocks settled]

# The strobe gates open on SETTLED rising, so their other inputs, the
# comparator outputs among them, must stand by then. The check takes SETTLED
# at the port, one gate earlier than at the strobe gate, and only its rising
# edge: after each decision the comparator output, not SETTLED's later fall,
# blocks the strobe. A data check pairs the edges of one cycle, so the
# multicycle moves it to the SETTLED edge after the decision; OpenSTA warns
# that the pin is no endpoint but applies it.
proc strobe_gates {} {
    set gates {}
    foreach register {{CODE[0]$_DFF_PN0_} {TEST_OUT$_DFF_PN0_}} {
        set net [get_nets -of_objects [get_pins $register/CLK]]
        set driver [get_pins -of_objects $net -filter "direction == output"]
        if {[llength $driver] != 1} {
            error "the clock of $register has [llength $driver] drivers"
        }
        lappend gates [get_cells -of_objects $driver]
    }
    return $gates
}
foreach gate [strobe_gates] {
    set inputs 0
    foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
        if {[llength [get_property $pin clocks]] == 0} {
            set_data_check -rise_from [get_ports SETTLED] -to $pin -setup 0
            set_multicycle_path -setup 1 -to $pin
            incr inputs
        }
    }
    if {$inputs == 0} {
        error "strobe gate [get_full_name $gate] has no data input"
    }
}

# DONE is read as the results' strobe, so it is a clock forwarded from SETTLED
# through its flags, and CODE and TEST_OUT must be in place when it rises.
# The check is on the same SETTLED edge, which leaves the hold check on the
# edge before.
# With both corners in one session a forwarded clock's latency mixes them, so
# the flow, which loads both, leaves this check to the timing run of each.
# DONE follows CODE in normal mode and TEST_OUT in test mode, and the two
# strobes never both run; a timing run of one mode names it in TIMING_MODE, so
# that the other mode's strobe does not stand in for DONE's clock.
if {![info exists ::env(FLOW_BOTH_CORNERS)]} {
    create_generated_clock -name done -source [get_ports SETTLED] -divide_by 1 [get_ports DONE]
    set_propagated_clock [get_clocks done]
    set_output_delay -clock done -max $receiver_setup [get_ports {CODE[*] TEST_OUT}]
    set_output_delay -clock done -min 0 [get_ports {CODE[*] TEST_OUT}] -add_delay
    set_multicycle_path -setup 0 -from [get_clocks settled] -to [get_clocks done]
}
if {[info exists ::env(TIMING_MODE)]} {
    set modes {normal 0 test 1}
    set mode_pins [get_pins -of_objects [get_cells test_mode*] -filter "direction == output"]
    if {[llength $mode_pins] != 1} {
        error "the mode register has [llength $mode_pins] outputs"
    }
    set_case_analysis [dict get $modes $::env(TIMING_MODE)] $mode_pins
}

# TEST PINS
# Tester timing taken as TEST_EN and TEST_CODE standing from 50 ns before to
# 10 ns after the sample edge.
set_input_delay -clock start -clock_fall -max 200.0 [get_ports {TEST_EN TEST_CODE[*]}]
set_input_delay -clock start -clock_fall -min 10.0 [get_ports {TEST_EN TEST_CODE[*]}]

# CROSSINGS FROM THE SAMPLE EDGE
# The first comparator edge comes TD after RUN rises, so the mode register's
# outputs and the released clear must settle within TD of the sample edge.
set_max_delay $settling_delay -ignore_clock_latency \
    -from $from_start -to [get_clocks {outp outn settled}]
# The previous comparator edge lies in the last conversion, more than the
# 60 ns track phase before the sample edge.
set_false_path -hold -from $from_start -to [get_clocks {outp outn settled}]

# The registered DAC controls need only be in place before HOLD opens their
# gate. FIRE follows the mode register only while the clear holds both of its
# inputs low, and must stand by the first comparator edge. A path delay to a
# port counts the port's output delay, which each bound adds back.
set port_delay [expr {$bit_period - $dac_budget}]
set_max_delay [expr {$hold_delay + $port_delay}] -from $from_start -to [get_ports {DP[*] DN[*]}]
set_max_delay [expr {$settling_delay + $port_delay}] -from $from_start -to [get_ports FIRE]

# ASYNCHRONOUS INPUTS
# HOLD rising starts both the DAC load and, through RUN, the TD delay before
# the first comparator edge, so the DAC controls may follow HOLD by what TD
# leaves over the DAC's settling more than RUN does.
set test_budget [expr {$settling_delay - $dac_settling}]
# The flow's session holds both corners, and takes RUN's delay at the corner
# whose figures it uses.
set corner_option {}
if {[info exists ::env(FLOW_BOTH_CORNERS)]} {
    set corner_option [list -corner $timing_corner]
}
proc fastest_to_run {port corner_option} {
    set paths [find_timing_paths -rise_from [get_ports $port] -rise_to [get_ports RUN] \
        -path_delay min -unconstrained {*}$corner_option]
    if {[llength $paths] != 1} {
        error "no path from $port rising to RUN rising"
    }
    return [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
}
foreach port {HOLD_P HOLD_N} {
    set_max_delay [expr {$test_budget + [fastest_to_run $port $corner_option] + $port_delay}] \
        -rise_from [get_ports $port] -to [get_ports {DP[*] DN[*]}]
}

# RUN only starts the loop, TD before its first decision, so its paths are
# bounded at TD.
set_max_delay $settling_delay -from [get_ports {START RST_N HOLD_P HOLD_N}] -to [get_ports RUN]

# RST_N has no clock and is released while the comparator rests, RUN being low
# until the next sample edge; its release is bounded at one bit, and no edge
# closes a removal window.
set_max_delay $bit_period -ignore_clock_latency -from [get_ports RST_N] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports RST_N]
