drc off
snap internal
units microns
load sample_switch

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc put {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

# Vertical metal1 as wide as a contact row
proc vline {x y1 y2} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

proc cut1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Channel tracks on metal2 between the rows. G has TRACK and HOLD as neighbors, which
# never run beside it, so the gate sees little coupling.
set track [dict create BOT 5.22 X 5.68 P 6.14 TRACK 6.60 G 7.06 HOLD 7.52 TRACKB 7.98 VDD 8.44]

proc drop {x y net} {
    vline $x $y [dict get $::track $net]
    cut1 $x [dict get $::track $net]
}

proc span {net x1 x2} {
    set y [dict get $::track $net]
    rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.13}] [expr {$x2 + 0.2}] [expr {$y + 0.13}]
}

# Two drops of one net less than a via apart share one pad
proc pair {net x1 x2} {
    set y [dict get $::track $net]
    rect m1 [expr {$x1 - 0.13}] [expr {$y - 0.16}] [expr {$x2 + 0.13}] [expr {$y + 0.16}]
}

# The n row hangs from its top ring line and the p row stands on its bottom one, so every
# gate contact lies 0.51 um from the channel. Drains and sources of an n device run from
# 4.115 - W to 4.115, of a p device from 9.285 to 9.285 + W.
# A shared ring line takes its contacts from the ring on its left only, as the two rows of
# contacts would not line up.
set ntop 4.9
set pbottom 8.45

proc nfet {name x w {l 0.15}} {
    put $name nfet_01v8 $x [expr {$::ntop - $w / 2.0 - 0.63}] w $w l $l nf 1 botc 0 viagb 100 glc 0
}

proc pfet {name x w {l 0.15} {left 0}} {
    put $name pfet_01v8 $x [expr {$::pbottom + $w / 2.0 + 0.655}] w $w l $l nf 1 topc 0 viagt 100 glc $left
}

proc ngate {x net} {drop $x [expr {$::ntop - 0.51}] $net}
proc pgate {x net} {drop $x [expr {$::pbottom + 0.515}] $net}

# SWITCH
# Two 6 um halves share the middle gate contact, which meets the G track. Contacts sit
# 0.3 um farther from the gate than the minimum and carry no metal1 along the device:
# local interconnect takes each side out to its own strap, and a VSS line over the gate
# screens one strap from the other. The open switch then couples VIN to TOP by 0.5 fF;
# interleaved fingers with metal1 on every contact row gave 2.4 fF, which shows as droop
# when VIN steps during the hold.
put MS nfet_01v8 1.5 7.06 w 6 l 0.15 nf 1 m 2 poverlap 1 viasrc 0 viadrn 0 viagate 0 gate_to_diffcont 0.45 set_x_to_guard 0.83 viagb 100 ;# 2 x 6 um: W = 12 for Ron within 200 ohm at the slow corners

foreach {x1 x2} {0.3 1.06 1.94 2.7} {rect li $x1 0.765 $x2 13.355}
rect m1 0.29 0.765 0.63 13.355
rect m1 2.37 0.765 2.71 13.355
rect mcon 0.375 0.8 0.545 13.32
rect mcon 2.455 0.8 2.625 13.32
rect mcon 1.415 6.975 1.585 7.145
cut1 1.5 7.06

rect m1 1.43 -0.04 1.57 6.74
rect m1 1.43 7.38 1.57 14.16
rect mcon 1.415 14.035 1.585 14.205
rect m1 1.355 14.005 1.645 14.235

# N ROW
nfet MX1 3.79 0.42   ;# minimum: holds X at the input
nfet MXC 5.37 0.42   ;# minimum: cascode from X to the bottom plate
nfet MX2 6.95 0.42   ;# minimum: opens MSW once P has precharged the gate
nfet MBOT 8.53 1.5   ;# W=1.5: bottom plate falls with the gate, not ahead of it
nfet MCAS 10.11 3    ;# W=3: P follows the gate down
nfet MPD 11.69 1     ;# W=1: P lags the gate, cascode below 1.98 V
nfet MHN1 13.27 0.42 ;# minimum: HOLD falls one gate delay after TRACK
nfet MHN2 14.85 1    ;# W=1: HOLD low until P nears the threshold
nfet MIN2 16.605 0.42 0.5 ;# L=0.5: slow TRACKB fall
nfet MDUM 20.5 0.42 3 ;# L=3: lifts P as TRACK rises, ahead of the TRACKB kick

# VSS rail; sources on VSS run down to it through their ring
rect m1 2.9 -0.115 22.4 0.115
foreach {x w} {8.75 1.5 11.91 1 13.05 0.42 15.07 1 16.21 0.42} {vline $x 0 [expr {4.2 - $w}]}
vline 20.5 0 3.3

# MIN sits below MX1, where the row has room for its 1 um. Its gate joins the G drop of MX1
# on metal2, and its bottom-plate side rises on metal2 to the BOT track.
put MIN nfet_01v8 3.79 1.36 w 1 l 0.15 nf 1 botc 0 viagb 100 glc 0 ;# W=1: bottom plate follows VIN within 1 ns
rect m1 2.37 0.705 3.685 1.705
cut1 3.79 2.05
rect m2 3.66 2.05 3.92 4.55
cut1 3.79 4.55
cut1 4.0 0.95
rect m2 3.84 0.82 5.13 1.08
rect m2 4.87 0.82 5.13 5.35

# MX1, MXC and MX2 have equal rings, whose bottom metal would stop 0.05 um apart
rect m1 4.43 3.105 4.73 3.335
rect m1 6.0 3.105 6.3 3.335

# Shared drains and sources meet on the ring line between them
rect m1 2.37 3.695 3.685 4.115
foreach {x1 x2 ring net} {
    3.895 5.265 4.58 X
    7.055 8.425 7.74 BOT
    9.205 10.005 9.32 G
    10.215 11.585 10.90 P
    13.375 14.745 14.06 HOLD
    16.885 17.685 17.57 TRACKB
    18.62 18.97 18.74 P
    22.03 22.38 22.26 P
} {
    rect m1 $x1 3.695 $x2 4.115
    drop $ring 3.695 $net
}

# MX2 reaches X through MXC, so their shared side is MID and has no drop
rect m1 5.475 3.695 6.845 4.115

foreach {x net} {3.79 G 5.37 VDD 6.95 P 8.53 TRACKB 10.11 VDD 11.69 TRACKB 13.27 TRACK 14.85 P 16.605 TRACK 20.5 TRACK} {
    ngate $x $net
}

# P ROW
# Placed a quarter pitch off the n row, so drops from both rows interleave 0.395 um apart.
# The bootstrap pfets share one well tied to BST; the others sit in a VDD well 1.8 um away.
pfet MX 4.975 0.42 0.15 1 ;# minimum: holds X at BST while the gate is low
pfet MSW 6.555 2     ;# W=2: lifts the gate to VIN + VDD in about 0.3 ns
pfet MCHG 8.135 1    ;# W=1: recharges Cb within the hold phase
pfet MPP 12.085 0.84 0.15 1 ;# W=0.84: P precharges the gate from VDD
pfet MIP 13.665 1.5  ;# W=1.5: fast TRACKB rise
pfet MHP 15.32 0.42 0.36 ;# L=0.36: weak HOLD pull-up, HOLD 1.8 ns after TRACK at ss_hot

# Sources on BST and VDD rise to their ring
foreach {x w} {5.195 0.42 6.335 2 7.915 1 12.305 0.84 13.445 1.5} {vline $x [expr {9.2 + $w}] [expr {$pbottom + $w + 1.31}]}
rect m1 5.08 9.285 6.45 9.705
rect m1 7.23 10.645 7.46 11.875

foreach {x1 x2 ring net} {
    4.07 4.87 4.185 X
    6.66 7.46 7.345 G
    8.24 9.04 8.925 VDD
    11.18 11.98 11.295 P
    12.19 13.56 12.875 VDD
    13.77 15.14 14.455 TRACKB
    15.5 16.3 16.185 HOLD
} {
    rect m1 $x1 9.285 $x2 9.705
    drop $ring 9.705 $net
}

foreach {x net} {4.975 G 6.555 X 8.135 G 12.085 TRACKB 13.665 TRACK 15.32 P} {
    pgate $x $net
}

# CHANNEL
span BOT 4.58 8.14
span X 4.185 6.555
span P 6.95 22.26
span TRACK 13.27 20.5
span G 1.5 9.32
span HOLD 14.06 17.8
span TRACKB 8.53 17.57
span VDD 5.37 12.875

pair X 4.185 4.58
pair P 10.90 11.295
pair TRACKB 11.69 12.085
pair TRACK 13.27 13.665

# CAPACITORS
# Cb lies above the channel, so no G wire runs under its bottom plate, and is mirrored so
# that its top plate faces the BST ring. It grows upward from the same bottom edge.
put CB cap_mim_m3_1 4.43 13.2 w 7 l 11 ;# 7 x 11: Ron 15% inside 200 ohm with the well's junction, Vgs within 1.98 V
select cell CB
sideways
select clear
put CH cap_mim_m3_1 15.0 1.5 w 2 l 2 ;# 2 x 2: holds HOLD low while P falls

# Bottom plate down to BOT
rect m3 7.95 5.03 8.33 7.6
rect m2 7.955 5.08 8.325 5.36
rect via2 8.0 5.08 8.28 5.36

# Top plate to the BST ring of MCHG; other metal3 keeps 1.34 um from the capacitor
rect m4 8.3 10.0 10.45 10.4
rect m3 10.05 10.0 11.0 10.4
rect via3 10.09 10.04 10.41 10.36
rect via2 10.6 10.06 10.88 10.34
rect m2 8.54 10.06 10.925 10.92
cut1 8.7 10.76

# Ch bottom plate down to the VSS rail, top plate up to HOLD
rect m3 16.3 -0.2 16.93 1.0
rect m2 16.405 -0.14 17.14 0.14
rect via2 16.45 -0.14 16.73 0.14
cut1 16.98 0
rect m4 14.7 2.2 15.06 7.71
rect m3 14.69 7.33 15.76 7.71
rect via3 14.72 7.36 15.04 7.68
rect m2 15.405 7.38 15.775 7.66
rect via2 15.45 7.38 15.73 7.66

# PORTS
foreach {name layer x1 y1 x2 y2} {
    VIN m1 2.37 12.5 2.71 13.0
    TOP m1 0.29 12.5 0.63 13.0
    TRACK m2 17.3 6.47 17.8 6.73
    HOLD m2 17.3 7.39 17.8 7.65
    BST m2 9.2 10.3 9.7 10.7
    VDD m1 13.9 11.145 14.4 11.375
    VSS m1 17.2 -0.115 17.685 0.115
} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make
}

select top cell
gds write sample_switch.gds
quit -noprompt
