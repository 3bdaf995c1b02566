# writes the mapped logic as a SPICE subcircuit of sky130_fd_sc_hd cells
# usage: tclsh scripts/gates.tcl NETLIST.json CELLS.spice TOP OUT.spice
package require json

lassign $argv json_path cells_path top out_path
if {$out_path eq ""} {
    puts stderr "usage: gates.tcl NETLIST.json CELLS.spice TOP OUT.spice"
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
}
append output ".ends $top\n"

set channel [open $out_path w]
puts -nonewline $channel "* written by scripts/gates.tcl from $json_path\n$output"
close $channel
puts "gates.tcl: $count cells"
