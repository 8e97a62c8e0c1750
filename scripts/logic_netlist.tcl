proc fail {message} {
    puts stderr "logic_netlist: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/logic_netlist.tcl NETLIST.v OUT.spice"
}
lassign $argv source target
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit_file $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Wire load estimate in fF, a fixed part and a part for each cell input
set wire_base 2.0
set wire_per_input 1.0

# KIT PORT ORDER
proc read_kit {path} {
    global devices
    if {[catch {open $path} channel]} {
        fail "cannot read the kit's cell netlist $path"
    }
    set text [string map {"\r" ""} [read $channel]]
    close $channel
    regsub -all {\n\+} $text " " text
    set ports [dict create]
    set cell ""
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            dict set ports $cell [regexp -all -inline {\S+} $rest]
            dict set devices $cell 0
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set cell ""
        } elseif {$cell ne "" && [regexp -nocase {^\s*[xm]} $line]} {
            dict incr devices $cell
        }
    }
    return $ports
}

# TOKENS
# Each token is {kind text line}, kind one of id, number, const, punct.
proc tokenize {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set lines [split [string map {"\r" ""} [read $channel]] "\n"]
    close $channel
    set tokens {}
    set in_comment 0
    set number 0
    foreach line $lines {
        incr number
        set position 0
        set length [string length $line]
        while {$position < $length} {
            set rest [string range $line $position end]
            if {$in_comment} {
                set close [string first "*/" $rest]
                if {$close < 0} {
                    set position $length
                } else {
                    set in_comment 0
                    incr position [expr {$close + 2}]
                }
                continue
            }
            if {[regexp {^\s+} $rest space]} {
                incr position [string length $space]
                continue
            }
            if {[string match "//*" $rest]} {
                break
            }
            if {[string match "(\\**" $rest]} {
                fail "$path:$number: attributes are not expected; write the netlist with -noattr"
            }
            if {[string match "/\\**" $rest]} {
                set in_comment 1
                incr position 2
                continue
            }
            if {[regexp {^\\\S+} $rest word]} {
                lappend tokens [list id $word $number]
            } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest word]} {
                lappend tokens [list id $word $number]
            } elseif {[regexp {^[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+} $rest word]} {
                lappend tokens [list const $word $number]
            } elseif {[regexp {^[0-9]+} $rest word]} {
                lappend tokens [list number $word $number]
            } elseif {[regexp {^[()\[\]{},;.:=#]} $rest word]} {
                lappend tokens [list punct $word $number]
            } else {
                fail "$path:$number: cannot parse '[string trim $rest]'"
            }
            incr position [string length $word]
        }
    }
    if {$in_comment} {
        fail "$path: a comment is not closed"
    }
    lappend tokens [list end "end of file" $number]
    return $tokens
}

# PARSER STATE
set tokens {}
set cursor 0

proc peek {{ahead 0}} {
    global tokens cursor
    return [lindex $tokens [expr {$cursor + $ahead}]]
}

proc where {} {
    global source
    return "$source:[lindex [peek] 2]"
}

proc take {} {
    global cursor
    set token [peek]
    if {[lindex $token 0] ne "end"} {
        incr cursor
    }
    return $token
}

proc expect {text} {
    set token [take]
    if {[lindex $token 1] ne $text} {
        global source
        fail "$source:[lindex $token 2]: expected '$text', found '[lindex $token 1]'"
    }
}

proc take_kind {kind what} {
    set token [take]
    if {[lindex $token 0] ne $kind} {
        global source
        fail "$source:[lindex $token 2]: expected $what, found '[lindex $token 1]'"
    }
    return [lindex $token 1]
}

# Bits of a constant such as 4'hA, most significant first
proc constant_bits {word} {
    if {![regexp {^([0-9]*)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)$} $word -> width base digits]} {
        fail "[where]: cannot read the constant $word"
    }
    set digits [string tolower [string map {_ ""} $digits]]
    set bits {}
    switch -- [string tolower $base] {
        b { set bits [split $digits ""] }
        o - h {
            set size [expr {[string tolower $base] eq "o" ? 3 : 4}]
            foreach digit [split $digits ""] {
                if {$digit in {x z ?}} {
                    lappend bits {*}[lrepeat $size $digit]
                } else {
                    scan $digit %x value
                    for {set bit [expr {$size - 1}]} {$bit >= 0} {incr bit -1} {
                        lappend bits [expr {($value >> $bit) & 1}]
                    }
                }
            }
        }
        d {
            if {![string is digit -strict $digits]} {
                fail "[where]: cannot read the constant $word"
            }
            set value $digits
            while {$value > 0} {
                set bits [linsert $bits 0 [expr {$value & 1}]]
                set value [expr {$value >> 1}]
            }
        }
    }
    if {$width eq ""} {
        set width [llength $bits]
    }
    while {[llength $bits] < $width} {
        set bits [linsert $bits 0 0]
    }
    set bits [lrange $bits end-[expr {$width - 1}] end]
    set result {}
    foreach bit $bits {
        switch -- $bit {
            0 { lappend result const0 }
            1 { lappend result const1 }
            default { fail "[where]: the constant $word holds an undefined bit" }
        }
    }
    return $result
}

# Indices of a declared range, in declared order
proc range_indices {first last} {
    set indices {}
    set step [expr {$first >= $last ? -1 : 1}]
    for {set index $first} {$index != $last + $step} {incr index $step} {
        lappend indices $index
    }
    return $indices
}

proc optional_range {} {
    if {[lindex [peek] 1] ne "\["} {
        return {}
    }
    take
    set first [take_kind number "a range bound"]
    expect ":"
    set last [take_kind number "a range bound"]
    expect "\]"
    return [list $first $last]
}

proc declare {name range} {
    global declared
    if {[dict exists $declared $name] && [dict get $declared $name] ne $range} {
        fail "[where]: $name is declared twice with different ranges"
    }
    dict set declared $name $range
}

proc bit_key {name index} {
    global declared
    if {![dict exists $declared $name]} {
        fail "[where]: $name is not declared"
    }
    set range [dict get $declared $name]
    if {$index eq ""} {
        if {$range eq ""} {
            return $name
        }
        set keys {}
        foreach each [range_indices {*}$range] {
            lappend keys "$name\[$each\]"
        }
        return $keys
    }
    if {$range eq ""} {
        fail "[where]: $name is a single bit and takes no index"
    }
    lassign $range first last
    if {$index < min($first, $last) || $index > max($first, $last)} {
        fail "[where]: $name\[$index\] lies outside its range"
    }
    return [list "$name\[$index\]"]
}

# Bits of an expression, most significant first
proc expression {} {
    set token [take]
    lassign $token kind text
    if {$kind eq "const"} {
        return [constant_bits $text]
    }
    if {$kind eq "id"} {
        if {[lindex [peek] 1] ne "\["} {
            return [bit_key $text ""]
        }
        take
        set first [take_kind number "an index"]
        if {[lindex [peek] 1] eq ":"} {
            take
            set last [take_kind number "an index"]
            expect "\]"
            set keys {}
            foreach index [range_indices $first $last] {
                lappend keys {*}[bit_key $text $index]
            }
            return $keys
        }
        expect "\]"
        return [bit_key $text $first]
    }
    if {$text eq "\{"} {
        if {[lindex [peek] 0] eq "number" && [lindex [peek 1] 1] eq "\{"} {
            set count [lindex [take] 1]
            take
            set inner [expression]
            expect "\}"
            expect "\}"
            set keys {}
            for {set copy 0} {$copy < $count} {incr copy} {
                lappend keys {*}$inner
            }
            return $keys
        }
        set keys [expression]
        while {[lindex [peek] 1] eq ","} {
            take
            lappend keys {*}[expression]
        }
        expect "\}"
        return $keys
    }
    global source
    fail "$source:[lindex $token 2]: cannot read an expression at '$text'"
}

# NET CLASSES
set parent [dict create]

proc find {key} {
    global parent
    while {[dict exists $parent $key] && [dict get $parent $key] ne $key} {
        set key [dict get $parent $key]
    }
    return $key
}

proc join_nets {one other} {
    global parent
    set one [find $one]
    set other [find $other]
    if {$one ne $other} {
        dict set parent $other $one
    }
}

# PARSE
set devices [dict create]
set kit [read_kit $kit_file]
set tokens [tokenize $source]
set declared [dict create]
set directions [dict create]
set instances {}

expect module
set module [take_kind id "a module name"]
set port_names {}
expect "("
while {[lindex [peek] 1] ne ")"} {
    lappend port_names [take_kind id "a port name"]
    if {[lindex [peek] 1] eq ","} {
        take
    }
}
expect ")"
expect ";"

while {1} {
    set token [peek]
    lassign $token kind text line
    if {$kind eq "end"} {
        fail "$source: endmodule is missing"
    }
    if {$text eq "endmodule"} {
        take
        break
    }
    if {$kind ne "id"} {
        fail "$source:$line: cannot parse a statement starting with '$text'"
    }
    switch -- $text {
        input - output - inout - wire {
            take
            set range [optional_range]
            while {1} {
                set name [take_kind id "a net name"]
                declare $name $range
                if {$text ne "wire"} {
                    dict set directions $name $text
                }
                if {[lindex [peek] 1] ne ","} {
                    break
                }
                take
            }
            expect ";"
        }
        assign {
            take
            while {1} {
                set left [expression]
                expect "="
                set right [expression]
                if {[llength $left] != [llength $right]} {
                    fail "$source:$line: the two sides of an assign differ in width"
                }
                foreach to $left from $right {
                    if {[string match const* $to]} {
                        fail "$source:$line: an assign drives a constant"
                    }
                    join_nets $to $from
                }
                if {[lindex [peek] 1] ne ","} {
                    break
                }
                take
            }
            expect ";"
        }
        reg - always - initial - function - task - parameter - localparam - defparam {
            fail "$source:$line: '$text' is left in the netlist; it is not mapped to cells"
        }
        default {
            take
            set cell $text
            if {![dict exists $kit $cell]} {
                fail "$source:$line: cell $cell is not in the kit file $kit_file"
            }
            if {[lindex [peek] 1] eq "#"} {
                fail "$source:$line: $cell carries parameters, which a kit cell does not take"
            }
            set name [take_kind id "an instance name"]
            expect "("
            set pins [dict create]
            while {[lindex [peek] 1] ne ")"} {
                expect "."
                set pin [take_kind id "a pin name"]
                expect "("
                if {[lindex [peek] 1] eq ")"} {
                    set bits {}
                } else {
                    set bits [expression]
                }
                expect ")"
                if {[llength $bits] > 1} {
                    fail "$source:$line: pin $pin of $name takes [llength $bits] bits"
                }
                if {[dict exists $pins $pin]} {
                    fail "$source:$line: pin $pin of $name is connected twice"
                }
                dict set pins $pin $bits
                if {[lindex [peek] 1] eq ","} {
                    take
                }
            }
            expect ")"
            expect ";"
            lappend instances [list $cell $name $pins $line]
        }
    }
}
if {[lindex [peek] 0] ne "end"} {
    fail "$source:[lindex [peek] 2]: only one module is expected"
}

# PORT BITS
set port_bits {}
foreach name $port_names {
    if {![dict exists $directions $name]} {
        fail "$source: port $name has no direction"
    }
    foreach key [bit_key $name ""] {
        lappend port_bits $key
        find $key
    }
}

# NODE NAMES
# ngspice folds the case of node names, so names are kept apart in lower case.
proc spice_name {key} {
    set name [string trimleft $key "\\"]
    regsub -all {[^A-Za-z0-9_\[\]]} $name "_" name
    return $name
}

set node [dict create]
set taken [dict create vdd 1 vss 1 0 1]
set shorts {}
set ties {}
foreach key $port_bits {
    set root [find $key]
    set name [spice_name $key]
    if {[dict exists $taken [string tolower $name]]} {
        fail "$source: port $name clashes with a supply or another port"
    }
    dict set taken [string tolower $name] 1
    if {[dict exists $node $root]} {
        lappend shorts [list [dict get $node $root] $name]
    } else {
        dict set node $root $name
    }
}
foreach level {const0 const1} rail {VSS VDD} {
    set root [find $level]
    if {[dict exists $node $root]} {
        lappend ties [list [dict get $node $root] $level]
    }
    dict set node $root $rail
}

proc node_of {key} {
    global node taken
    set root [find $key]
    if {[dict exists $node $root]} {
        return [dict get $node $root]
    }
    set base [spice_name $root]
    set name $base
    set count 0
    while {[dict exists $taken [string tolower $name]]} {
        set name "${base}_[incr count]"
    }
    dict set taken [string tolower $name] 1
    dict set node $root $name
    return $name
}

# CELLS
set lines {}
set used [dict create]
set inputs_on [dict create]
set transistors 0
foreach instance $instances {
    lassign $instance cell name pins line
    set ports [dict get $kit $cell]
    set ground [lsearch $ports VGND]
    set power [lsearch $ports VPWR]
    if {$ground < 0 || $power < 0 || $power < $ground} {
        fail "$source:$line: cannot place the supplies of $cell"
    }
    foreach pin [dict keys $pins] {
        if {$pin ni $ports || $pin in {VGND VNB VPB VPWR}} {
            fail "$source:$line: pin $pin of $name is not a port of $cell"
        }
    }
    set nodes {}
    set index -1
    foreach port $ports {
        incr index
        switch -- $port {
            VGND - VNB { lappend nodes VSS; continue }
            VPB - VPWR { lappend nodes VDD; continue }
        }
        set is_input [expr {$index < $ground}]
        if {![dict exists $pins $port] || [dict get $pins $port] eq ""} {
            if {$is_input} {
                fail "$source:$line: input $port of $name ($cell) is not connected"
            }
            lappend nodes [node_of "$name.$port"]
            continue
        }
        set net [node_of [lindex [dict get $pins $port] 0]]
        lappend nodes $net
        if {$is_input && $net ni {VDD VSS}} {
            dict incr inputs_on $net
        }
    }
    lappend lines "X[spice_name $name] [join $nodes] $cell"
    foreach net $nodes {
        dict set used $net 1
    }
    incr transistors [dict get $devices $cell]
}

# Ports tied to a constant get a tie cell, and ports that share a net a
# zero-volt source, since a subcircuit cannot join two of its own ports.
if {$ties ne "" && [dict get $kit sky130_fd_sc_hd__conb_1] ne {VGND VNB VPB VPWR HI LO}} {
    fail "the kit's sky130_fd_sc_hd__conb_1 has other ports than VGND VNB VPB VPWR HI LO"
}
set count 0
foreach tie $ties {
    lassign $tie port level
    set free [node_of "tie[incr count].spare"]
    if {$level eq "const1"} {
        lappend lines "Xtie$count VSS VSS VDD VDD $port $free sky130_fd_sc_hd__conb_1"
    } else {
        lappend lines "Xtie$count VSS VSS VDD VDD $free $port sky130_fd_sc_hd__conb_1"
    }
    dict set used $free 1
    incr transistors [dict get $devices sky130_fd_sc_hd__conb_1]
}
set count 0
foreach short $shorts {
    lappend lines "Vshort[incr count] [join $short] 0"
}

# OUTPUT
proc wrapped {words} {
    set result {}
    set line ""
    foreach word $words {
        if {[string length $line] + [string length $word] > 100} {
            lappend result $line
            set line "+"
        }
        append line [expr {$line eq "" ? "" : " "}] $word
    }
    lappend result $line
    return [join $result "\n"]
}

set ports {}
foreach key $port_bits {
    lappend ports [spice_name $key]
}

set output [list [wrapped [list .subckt $module {*}$ports VDD VSS]]]
lappend output {*}$lines
lappend output "" "* WIRE LOADS"
lappend output "* Estimated as $wire_base fF for each net plus $wire_per_input fF for each cell input on it"
foreach name $ports {
    dict set used $name 1
}
set count 0
foreach name [lsort -dictionary [dict keys $used]] {
    if {$name in {VDD VSS}} {
        continue
    }
    set fanout [expr {[dict exists $inputs_on $name] ? [dict get $inputs_on $name] : 0}]
    set load [expr {$wire_base + $wire_per_input * $fanout}]
    lappend output "Cwire[incr count] $name VSS ${load}f"
}
lappend output ".ends $module"

file mkdir [file dirname $target]
set channel [open $target w]
puts $channel [join $output "\n"]
close $channel
puts "$module: [expr {[llength $instances] + [llength $ties]}] cells, $transistors transistors, $count wire loads"
