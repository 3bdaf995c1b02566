# writes the mapped logic as a SPICE subcircuit of sky130_fd_sc_hd cells
# usage: tclsh scripts/gates.tcl NETLIST.json CELLS.spice TOP OUT.spice [STATE INSTANCE OUT.ic]
# STATE is a Tcl dict file of register values; OUT.ic then holds the .ic lines that start
# every flip-flop of INSTANCE in that state (registers not named start at 0)
package require json

lassign $argv json_path cells_path top out_path state_path instance ic_path
if {$out_path eq "" || ($state_path ne "" && $ic_path eq "")} {
    puts stderr "usage: gates.tcl NETLIST.json CELLS.spice TOP OUT.spice \[STATE INSTANCE OUT.ic\]"
    exit 2
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# port order of every kit cell
set order [dict create]
foreach line [split [slurp $cells_path] \n] {
    if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        dict set order $name [regexp -all -inline {\S+} $ports]
    }
}

set design [::json::json2dict [slurp $json_path]]
if {![dict exists $design modules $top]} {
    puts stderr "gates.tcl: no module $top in $json_path"
    exit 1
}
set module [dict get $design modules $top]

# a name for every bit: port bits by port name, others by net name, then a plain number
set names [dict create 0 vss 1 vdd]
set ports {}
dict for {port body} [dict get $module ports] {
    set bits [dict get $body bits]
    set width [llength $bits]
    set index 0
    if {[dict exists $module netnames $port offset]} {
        set index [dict get $module netnames $port offset]
    }
    foreach bit $bits {
        set name [expr {$width == 1 ? $port : "$port\[$index\]"}]
        dict set names $bit $name
        incr index
    }
    set listed [expr {$width == 1 ? [list $port] : [lreverse [lmap bit $bits {dict get $names $bit}]]}]
    lappend ports {*}$listed
}
dict for {net body} [dict get $module netnames] {
    set bits [dict get $body bits]
    if {[llength $bits] == 1 && ![dict exists $names [lindex $bits 0]]} {
        dict set names [lindex $bits 0] [string map {\\ {} . _ $ _ : _ / _ [ _ ] _} $net]
    }
}
proc bit_name {bit} {
    global names
    if {[dict exists $names $bit]} {return [dict get $names $bit]}
    return "n$bit"
}

# register bit of every flip-flop output, for the start state
set registers [dict create]
dict for {net body} [dict get $module netnames] {
    if {[dict exists $body hide_name] && [dict get $body hide_name]} continue
    set index 0
    foreach bit [dict get $body bits] {
        if {![dict exists $registers $bit]} {dict set registers $bit [list $net $index]}
        incr index
    }
}

# slave storage node of each kit flip-flop, which holds the value of Q
set storage {
    sky130_fd_sc_hd__dfrtp_1 {a_1108_47# a_1283_21#}
    sky130_fd_sc_hd__dfxtp_1 {a_891_413# a_1059_315#}
}
set state [dict create]
if {$state_path ne ""} {set state [slurp $state_path]}
set initial ""

set output ".subckt $top [join $ports] vdd vss\n"
set count 0
dict for {cell body} [dict get $module cells] {
    set type [dict get $body type]
    if {![dict exists $order $type]} {
        puts stderr "gates.tcl: $type has no kit subcircuit"
        exit 1
    }
    set connections [dict get $body connections]
    set nodes {}
    foreach pin [dict get $order $type] {
        switch $pin {
            VGND - VNB {lappend nodes vss}
            VPWR - VPB {lappend nodes vdd}
            default {
                if {![dict exists $connections $pin]} {
                    puts stderr "gates.tcl: $cell ($type) has no connection on $pin"
                    exit 1
                }
                lappend nodes [bit_name [lindex [dict get $connections $pin] 0]]
            }
        }
    }
    append output "x[incr count] [join $nodes] $type\n"

    if {[string match *__df* $type]} {
        if {![dict exists $storage $type]} {
            puts stderr "gates.tcl: no storage node known for $type"
            exit 1
        }
        lassign [dict get $registers [lindex [dict get $connections Q] 0]] register index
        set value 0
        if {[dict exists $state $register]} {
            set value [expr {([dict get $state $register] >> $index) & 1}]
        }
        lassign [dict get $storage $type] true_node false_node
        append initial ".ic v($instance.x$count.$true_node)=[expr {$value ? "{vdd}" : 0}]"
        append initial " v($instance.x$count.$false_node)=[expr {$value ? 0 : "{vdd}"}]\n"
    }
}
append output ".ends $top\n"

set channel [open $out_path w]
puts -nonewline $channel "* written by scripts/gates.tcl from $json_path\n$output"
close $channel
if {$ic_path ne ""} {
    set channel [open $ic_path w]
    puts -nonewline $channel "* written by scripts/gates.tcl from $json_path and $state_path\n$initial"
    close $channel
}
puts "gates.tcl: $count cells"
