drc off
cellname create comparator
load comparator

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Vias are drawn by the kit's own routines around a point
proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14} $kind]
    box [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${kind}_draw
}

proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

proc device {name gencell x y args} {
    global cells
    if {![info exists cells($gencell,$args)]} {
        set cells($gencell,$args) [magic::gencell_makecell sky130::sky130_fd_pr__$gencell {*}$args nf 1 guard 0]
    }
    getcell $cells($gencell,$args) child 0 0 parent ${x}um ${y}um
    identify $name
}

proc tap {contact diffusion x1 y1 x2 y2} {
    rect $contact $x1 $y1 $x2 $y2
    rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    rect $diffusion [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::mcon_draw
}

# RAILS AND TAPS
rect m1 -7.6 0.0 7.6 0.6
tap psc psd -7.3 0.215 7.3 0.385
rect m1 -7.6 8.2 7.6 8.8
tap psc psd -7.3 8.415 7.3 8.585
rect nwell -7.6 16.4 7.6 22.1
rect m1 -7.6 21.2 7.6 21.8
tap nsc nsd -7.3 21.415 7.3 21.585

# INPUT PAIR
# Slots 1.4 um apart: dummy, ABBA, dummy, BAAB, dummy. Each side holds two
# fingers of each input, so both centroids sit on the axis, and the mirror swaps
# INP and INN fingers so that drain_p and drain_n wiring are mirror images.
# Neighbouring fingers face each other with like strips, drain to drain of the same
# input or source to source, so no drain strip lies beside a tail strip of another finger.
set slot 0
set inp 1
set inn 5
foreach role {D A B B A D B A A B D} {
    set x [expr {($slot - 5) * 1.4}]
    set side [expr {($slot % 2 ? -1 : 1) * ($x < 0 ? 1 : -1)}]
    set drain [expr {$x + $side * 0.395}]
    set source [expr {$x - $side * 0.395}]
    switch $role {
        D {
            device XD$slot nfet_01v8 $x 5.245 w 5 l 0.5 topc 0 botc 1  ;# as the fingers, for even etch
            # Gate, source and drain on VSS, joining the two substrate rails
            rect m1 [expr {$x - 0.51}] 0.0 [expr {$x + 0.51}] 8.8
        }
        A {
            device XM$inp nfet_01v8 $x 5.245 w 5 l 0.5 topc 0 botc 1  ;# 20 um2 a side for 2 mV offset sigma
            incr inp
            via via1 $drain 4.6
            rect m1 [expr {$x - 0.13}] 1.77 [expr {$x + 0.13}] 2.74
            via via1 $x 1.9
        }
        B {
            device XM$inn nfet_01v8 $x 5.245 w 5 l 0.5 topc 0 botc 1  ;# matched to the INP fingers
            incr inn
            via via1 $drain 5.8
            rect m1 [expr {$x - 0.13}] 1.07 [expr {$x + 0.13}] 2.74
            via via1 $x 1.2
        }
    }
    if {$role eq "A" || $role eq "B"} {
        via via1 $source 3.4
        via via1 $source 7.0
    }
    incr slot
}

# Tail, drain and input tracks on metal 2
foreach y {3.4 4.6 5.8 7.0} {
    rect m2 -6.1 [expr {$y - 0.2}] 6.1 [expr {$y + 0.2}]
}
rect m2 -6.2 1.7 6.2 2.1
rect m2 -6.2 1.0 6.2 1.4

# TAIL SWITCH
# Above the pair, so the clock riser stays clear of the drain tracks
device XM0 nfet_01v8 0 9.805 w 0.7 l 0.5 topc 1 botc 0  ;# narrow and long: the pair stays in weak inversion
rect m1 0.28 8.8 0.51 9.3
via via1 -0.395 9.65
rect m2 -0.545 6.8 -0.245 9.8
stack 0 10.275

# LATCH, RESET AND OUTPUT INVERTERS
# The P side (drain_p, latch_p, OUTP) is drawn at s = -1 and mirrored at s = 1.
# Four lines cross the axis between the rows: clock, latch_p, latch_n, clock.
foreach {s own drain n_latch p_latch p_reset p_drain p_out n_out} {
    -1 latch_p drain_p XM9 XM11 XM13 XM15 XM17 XM18
    1 latch_n drain_n XM10 XM12 XM14 XM16 XM19 XM20
} {
    set col1 [expr {$s * 1.4}]
    set col2 [expr {$s * 2.8}]
    set col3 [expr {$s * 4.2}]
    set col4 [expr {$s * 5.6}]

    device $n_latch nfet_01v8_lvt $col2 11.455 w 4 l 0.3 topc 1 botc 0  ;# 4/0.3 keeps its offset share near 1 mV
    device $p_latch pfet_01v8_lvt $col2 18.72 w 4 l 0.35 topc 0 botc 1  ;# low Vt keeps the pair saturated
    device $p_reset pfet_01v8 $col3 17.47 w 1.5 l 0.15 topc 0 botc 1  ;# resets the latch node within 1.4 ns
    device $p_drain pfet_01v8 $col1 16.97 w 0.5 l 0.15 topc 0 botc 1  ;# only recharges the integration node
    device $p_out pfet_01v8 $col4 17.47 w 1.5 l 0.15 topc 0 botc 1  ;# drives ten flip-flop clock pins
    device $n_out nfet_01v8 $col4 13.08 w 0.75 l 0.15 topc 1 botc 0  ;# half the pull-up, low in reset

    # Gates
    rect m1 [expr {$col2 - 0.145}] 13.46 [expr {$col2 + 0.145}] 16.695
    rect m1 [expr {$col4 - 0.145}] 13.46 [expr {$col4 + 0.145}] 16.695
    foreach x [list $col1 $col3] {
        rect m1 [expr {$x - 0.145}] 16.17 [expr {$x + 0.145}] 16.695
        via via1 $x 16.3
    }

    # Supplies
    foreach {x y} [list [expr {$col2 - $s * 0.32}] 20.9 [expr {$col3 + $s * 0.22}] 18.4 \
                       [expr {$col1 - $s * 0.22}] 17.4 [expr {$col4 + $s * 0.22}] 18.4] {
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] 21.2
    }
    set x [expr {$col4 + $s * 0.22}]
    rect m1 [expr {$x - 0.115}] 8.8 [expr {$x + 0.115}] 12.55

    # Own latch node: latch drains, reset drain, inverter gate, other side's latch gate
    set x [expr {$s * 3.45}]
    via via1 [expr {$col2 + $s * 0.295}] 11.3
    rect m2 [expr {$col2 + $s * 0.295}] 11.1 $x 11.5
    via via2 $x 11.3
    rect m3 [expr {$x - 0.15}] 11.3 [expr {$x + 0.15}] 17.85
    stack [expr {$col2 + $s * 0.32}] 17.65
    stack [expr {$col3 - $s * 0.22}] 17.65
    rect m3 [expr {$col3 - $s * 0.22}] 17.45 [expr {$col2 + $s * 0.32}] 17.85
    set y [expr {$s < 0 ? 14.5 : 15.4}]
    rect m2 $col4 [expr {$y - 0.2}] [expr {-$col2}] [expr {$y + 0.2}]
    via via1 $col4 $y
    via via2 $x $y
    via via1 [expr {-$col2}] $y
    box ${x}um 12.5um ${x}um 12.5um
    label $own c m3

    # Integration node: pair drains, latch source, reset drain
    # Both risers start at the lower drain track, so that each crosses the other's track once.
    set x [expr {$s * 2.15}]
    via via1 [expr {$col2 - $s * 0.295}] 11.3
    rect m2 [expr {$col2 - $s * 0.295}] 11.1 $x 11.5
    via via2 $x [expr {$s < 0 ? 4.6 : 5.8}]
    via via2 $x 11.3
    rect m3 [expr {$x - 0.15}] 4.6 [expr {$x + 0.15}] 17.35
    stack [expr {$col1 + $s * 0.22}] 17.15
    rect m3 $x 16.95 [expr {$col1 + $s * 0.22}] 17.35
    box ${x}um 10.0um ${x}um 10.0um
    label $drain c m3

    # Output
    set x [expr {$col4 - $s * 0.22}]
    stack $x 12.925
    stack $x 17.65
    rect m3 [expr {$x - 0.15}] 12.925 [expr {$x + 0.15}] 17.65
}

# Clock to the tail switch and the four reset devices
# The lower clock line gives latch_p and latch_n the same clock coupling.
foreach y {13.6 16.3} {
    rect m2 -4.2 [expr {$y - 0.2}] 4.2 [expr {$y + 0.2}]
    via via2 0 $y
}
rect m3 -0.15 10.275 0.15 16.3

# PORTS
foreach {name x y layer} {
    INP -6.0 1.9 m2
    INN 6.0 1.2 m2
    CLK 0 12.0 m3
    OUTP -5.38 15.0 m3
    OUTN 5.38 15.0 m3
    VDD -7.5 21.5 m1
    VSS -7.5 0.3 m1
} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
box 5.5um 3.4um 5.5um 3.4um
label tail c m2

gds write comparator.gds
quit -noprompt
