cellname create ready_detector
load ready_detector

# FLOORPLAN
# Eleven columns, each a pfet above an nfet with a common gate bar. Sources
# and drains leave a pfet upwards and an nfet downwards, so the gate bars and
# the feeds between columns share the channel without crossing. R1 lies under
# the rows with both heads under the ramp feed, and C1 beside its upper head.
set segments 16
set segment_length 12.64
set pitch 1.6
set resistor_height [expr {0.83 * $segments + 1.18}]
set rail [expr {$resistor_height + 0.44}]
set lower_track [expr {$rail + 1.15}]
set nfet_top [expr {$rail + 3.6}]
set link_track [expr {$nfet_top + 1.0}]
set pfet_bottom [expr {$nfet_top + 2.8}]
set upper_track [expr {$pfet_bottom + 2.15}]
set charge_track [expr {$upper_track - 0.5}]
set vdd_rail [expr {$pfet_bottom + 2.9}]
set top_jog [list [expr {$pfet_bottom + 0.05}] [expr {$pfet_bottom + 0.35}]]
set bottom_jog [list [expr {$nfet_top - 0.35}] [expr {$nfet_top - 0.05}]]
set link_band [list [expr {$link_track - 0.15}] [expr {$link_track + 0.15}]]

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc column {i} {
    return [expr {1.0 + ($i - 1) * $::pitch}]
}

proc gap {i} {
    return [expr {[column $i] + $::pitch / 2}]
}

# Strip centres: L and R of column i
proc side {i lr} {
    set x [column $i]
    return [expr {$lr eq "L" ? $x - 0.22 : $x + 0.22}]
}

# Row k of R1 lies at segment_y(k); the first and the last row end in the heads.
proc segment_y {k} {
    return [expr {0.83 * $::segments + 0.175 - 0.83 * $k}]
}

proc pfet {name i w} {
    set x [expr {[column $i] - 0.545}]um
    set y [expr {$::pfet_bottom - 0.5}]um
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf 1 guard 0 topc 0
}

proc nfet {name i w} {
    set x [expr {[column $i] - 0.365}]um
    set y [expr {$::nfet_top - $w - 0.13}]um
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf 1 guard 0 botc 0
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Vertical metal1 at x from y1 to y2
proc run {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc jog {x1 x2 band} {
    rect metal1 [expr {min($x1, $x2) - 0.115}] [lindex $band 0] [expr {max($x1, $x2) + 0.115}] [lindex $band 1]
}

proc track {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}]
}

proc pin {name index x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c metal1
    port make $index
}

# DEVICES
pfet M1 1 1.5    ;# series pull-up, wide enough to end READY within the reset budget
nfet M3 1 0.5    ;# light load on OUTP
pfet M2 2 1.5    ;# matched to M1
nfet M4 2 0.5    ;# light load on OUTN
pfet M5 3 1.5    ;# drives a few logic inputs
nfet M6 3 0.75   ;# half the pull-up width
pfet M8 4 0.84   ;# raises HOLDOFF when RUN falls
nfet M10 4 0.84  ;# matched to M9
pfet M7 5 0.84   ;# raises HOLDOFF fast on READY
nfet M9 5 0.84   ;# series pull-down, doubled width
pfet M11 6 0.84  ;# switch only, R1 sets the charging current
nfet M12 6 1.0   ;# empties C1 within a READY pulse
pfet M13 7 0.84  ;# small, as the slow ramp draws crossbar current
nfet M14 7 0.42  ;# minimum, on the slow edge
pfet M15 8 1.0   ;# drives a few logic inputs
nfet M16 8 0.5   ;# half the pull-up width
pfet M19 9 1.5   ;# series pull-up for the comparator tail and reset gates
nfet M21 9 0.84  ;# pulls CLKC down one gate after READY
pfet M20 10 1.5  ;# matched to M19
nfet M22 10 0.42 ;# minimum, FIRE falls outside a decision
pfet M17 11 0.42 ;# minimum, FIRE is static during a decision
nfet M18 11 0.42 ;# matched to M17

# A snake of 16 rows keeps R1 square, with both heads on one side. Magic
# extracts the bends as shorter than they are drawn, so 12.64 um rows give
# the 200 um of the schematic.
set head_x [gap 6]
set resistor_x [expr {$head_x - 1.91}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R1 w 0.35 l $segment_length nx $segments snake 1 ;# sets TD with C1
select cell R1
rotate 90
move to ${resistor_x}um 0
select clear

# Mirrored, so that the top plate leaves C1 on the side of R1
set cap_x 2.2
set cap_y [expr {[segment_y 0] - 1.45}]
box ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 2.5 l 2.5 ;# timing capacitor, about 14 fF, held fixed
select cell C1
sideways
select clear

# WELLS AND TAPS
set right [expr {$resistor_x + 14.2}]
rect nwell 0 [expr {$nfet_top + 2.1}] 18.2 [expr {$vdd_rail + 0.8}]
rect nsubdiff 0.2 [expr {$vdd_rail + 0.05}] 18.0 [expr {$vdd_rail + 0.45}]
rect locali 0.22 [expr {$vdd_rail + 0.085}] 17.98 [expr {$vdd_rail + 0.415}]
rect nsubdiffcont 0.3 [expr {$vdd_rail + 0.165}] 17.9 [expr {$vdd_rail + 0.335}]
rect viali 0.3 [expr {$vdd_rail + 0.165}] 17.9 [expr {$vdd_rail + 0.335}]
rect metal1 0 $vdd_rail 18.2 [expr {$vdd_rail + 0.5}]

rect psubdiff 0.2 [expr {$rail + 0.05}] [expr {$right - 0.2}] [expr {$rail + 0.45}]
rect locali 0.22 [expr {$rail + 0.085}] [expr {$right - 0.22}] [expr {$rail + 0.415}]
rect psubdiffcont 0.3 [expr {$rail + 0.165}] [expr {$right - 0.3}] [expr {$rail + 0.335}]
rect viali 0.3 [expr {$rail + 0.165}] [expr {$right - 0.3}] [expr {$rail + 0.335}]
rect metal1 0 $rail $right [expr {$rail + 0.5}]

# Guard ring of R1 to the substrate tap
foreach dx {3.0 7.0 11.0} {
    set x [expr {$resistor_x + $dx}]
    rect locali $x [expr {$resistor_height - 0.3}] [expr {$x + 0.5}] [expr {$rail + 0.2}]
}

# SUPPLY STUBS
foreach {i lr} {1 L 3 L 4 R 5 L 6 L 7 L 8 L 9 L 11 R} {
    run [side $i $lr] $pfet_bottom [expr {$vdd_rail + 0.25}]
}
foreach {i lr} {1 L 2 L 3 L 4 L 6 L 7 L 8 L 9 L 10 R 11 R} {
    run [side $i $lr] [expr {$rail + 0.25}] $nfet_top
}

# GATE BARS
for {set i 1} {$i <= 11} {incr i} {
    set x [column $i]
    rect metal1 [expr {$x - 0.145}] [expr {$nfet_top + 0.16}] [expr {$x + 0.145}] [expr {$pfet_bottom - 0.205}]
}

# READY OR GATE
jog [side 1 R] [side 2 L] $top_jog
jog [side 2 R] [gap 2] $top_jog
jog [side 2 R] [gap 2] $bottom_jog
run [gap 2] [expr {$lower_track - 0.16}] [lindex $top_jog 1]
run [side 1 R] [expr {$lower_track - 0.16}] $nfet_top
via1 [side 1 R] $lower_track
via1 [gap 2] $lower_track
track metal2 [side 1 R] [gap 2] $lower_track
jog [gap 2] [column 3] $link_band

jog [side 3 R] [gap 3] $top_jog
jog [side 3 R] [gap 3] $bottom_jog
run [gap 3] [lindex $bottom_jog 0] [lindex $top_jog 1]

# HOLDOFF GATE
via1 [column 3] $link_track
via1 [column 5] $link_track
track metal2 [column 3] [column 5] $link_track
jog [side 4 R] [side 5 L] $bottom_jog
jog [side 5 R] [gap 5] $top_jog
jog [side 5 R] [gap 5] $bottom_jog
run [gap 5] [lindex $bottom_jog 0] [expr {$upper_track + 0.16}]
jog [gap 5] [column 6] $link_band
run [side 4 L] $pfet_bottom [expr {$upper_track + 0.16}]
via1 [side 4 L] $upper_track
via1 [gap 5] $upper_track
track metal2 [side 4 L] [gap 5] $upper_track

# SETTLING DELAY
proc head {y} {
    set x $::head_x
    rect viali [expr {$x - 0.25}] [expr {$y - 0.085}] [expr {$x + 0.25}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.35}] [expr {$y - 0.145}] [expr {$x + 0.35}] [expr {$y + 0.145}]
    via1 $x $y
}

# Ramp: M12 drain, M13 and M14 gates, the upper head of R1 and the top plate of C1
set ramp_y [segment_y 0]
jog [side 6 R] [gap 6] $bottom_jog
run [gap 6] [expr {$lower_track - 0.16}] [lindex $link_band 1]
jog [gap 6] [column 7] $link_band
via1 [gap 6] $lower_track
rect metal2 [expr {$head_x - 0.15}] $ramp_y [expr {$head_x + 0.15}] $lower_track
head $ramp_y
via2 $head_x $ramp_y
set plate_via [expr {$cap_x + 5.85}]
track metal3 $plate_via $head_x $ramp_y
via3 $plate_via $ramp_y
rect metal4 [expr {$cap_x + 3.6}] [expr {$ramp_y - 0.19}] $plate_via [expr {$ramp_y + 0.19}]

# Bottom plate of C1 to VSS
rect metal3 [expr {$cap_x + 0.1}] [expr {$cap_y + 2.8}] [expr {$cap_x + 0.8}] [expr {$rail + 0.45}]
via2 [expr {$cap_x + 0.45}] [expr {$rail + 0.25}]
via1 [expr {$cap_x + 0.45}] [expr {$rail + 0.25}]

# Charge: M11 drain round the left edge to the lower head of R1
set charge_x 0.3
run [side 6 R] $pfet_bottom [expr {$charge_track + 0.16}]
via1 [side 6 R] $charge_track
track metal2 $charge_x [side 6 R] $charge_track
set last [segment_y [expr {$segments - 1}]]
rect metal2 [expr {$charge_x - 0.15}] $last [expr {$charge_x + 0.15}] $charge_track
track metal2 $charge_x $head_x $last
head $last

# Stretched: M13 and M14 drains to the gates of M15, M16, M19 and M21
jog [side 7 R] [gap 7] $top_jog
jog [side 7 R] [gap 7] $bottom_jog
run [gap 7] [lindex $bottom_jog 0] [lindex $top_jog 1]
jog [gap 7] [column 8] $link_band
via1 [column 8] $link_track
via1 [column 9] $link_track
track metal2 [column 8] [column 9] $link_track

# SETTLED
jog [side 8 R] [gap 8] $top_jog
jog [side 8 R] [gap 8] $bottom_jog
run [gap 8] [lindex $bottom_jog 0] [lindex $top_jog 1]

# CLOCK GATE
jog [side 9 R] [side 10 L] $top_jog
jog [side 9 R] [side 10 L] $bottom_jog
jog [gap 10] [side 11 L] $top_jog
jog [gap 10] [side 11 L] $bottom_jog
run [gap 10] [lindex $bottom_jog 0] [lindex $top_jog 1]
jog [gap 10] [column 10] $link_band

run [side 10 L] [expr {$lower_track - 0.16}] $nfet_top
via1 [side 10 L] $lower_track
via2 [side 10 L] $lower_track
run [side 10 R] $pfet_bottom [expr {$upper_track + 0.16}]
via1 [side 10 R] $upper_track
via2 [side 10 L] $upper_track
rect metal2 [expr {[side 10 L] - 0.19}] [expr {$upper_track - 0.19}] [expr {[side 10 R] + 0.16}] [expr {$upper_track + 0.19}]
rect metal3 [expr {[side 10 L] - 0.15}] $lower_track [expr {[side 10 L] + 0.15}] $upper_track

# PORTS
set label_y [expr {$link_track + 0.4}]
pin OUTP 1 [column 1] $label_y
pin OUTN 2 [column 2] $label_y
pin RUN 3 [column 4] $label_y
pin FIRE 4 [column 11] $label_y
pin READY 5 [gap 3] $label_y
pin CLKC 6 [side 10 L] [expr {$lower_track + 0.9}]
pin SETTLED 7 [gap 8] $label_y
pin VDD 8 1.0 [expr {$vdd_rail + 0.25}]
pin VSS 9 1.0 [expr {$rail + 0.25}]

gds write ready_detector.gds
quit -noprompt
