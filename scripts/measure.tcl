# measurement procedures shared by the command benches and their tests

namespace eval measure {
    variable lsb [expr {25e-9 / 1024.0}]
    variable span 1024
}

proc measure::number {text what} {
    if {![string is double -strict $text]} {
        error "measure: $what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# name = value lines printed by ngspice
proc measure::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {[string is double -strict $value] && ![catch {expr {double($value)}} number]} {
                dict set result [string tolower $name] $number
            }
        }
    }
    return $result
}

proc measure::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "measure: the simulator printed no '$name'"
    }
    return [dict get $figures $name]
}

# lines of "time_ps code missed" written by the logic monitor
proc measure::read_codes {path} {
    if {![file readable $path]} {
        error "measure: no code record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3} {
            error "measure: $path line $number is garbled: '$line'"
        }
        lassign $line time code missed
        foreach value [list $time $code $missed] {
            if {![string is integer -strict $value]} {
                error "measure: $path line $number is garbled: '$line'"
            }
        }
        if {$code < 0 || $code > 1023 || $missed ni {0 1}} {
            error "measure: $path line $number is out of range: '$line'"
        }
        lappend records [list [expr {$time * 1e-12}] $code $missed]
    }
    if {[llength $records] == 0} {
        error "measure: $path holds no code"
    }
    return $records
}

# pairs each hit with the first valid code after it and before the next hit
proc measure::match_hits {hits records} {
    set matched {}
    set count [llength $hits]
    for {set k 0} {$k < $count} {incr k} {
        set start [lindex $hits $k]
        set stop [expr {$k + 1 < $count ? [lindex $hits [expr {$k + 1}]] : 1e99}]
        set found {}
        foreach record $records {
            lassign $record time code missed
            if {$time > $start && $time <= $stop} {
                set found $record
                break
            }
        }
        if {$found eq ""} {
            error "measure: hit [expr {$k + 1}] at [format %.4g $start] s gave no valid code"
        }
        if {[lindex $found 2]} {
            error "measure: hit [expr {$k + 1}] at [format %.4g $start] s flagged no coarse tap"
        }
        lappend matched $found
    }
    return $matched
}

# code error against t/LSB with the constant offset (the mean) removed
proc measure::sweep {hits records} {
    return [assess $hits [match_hits $hits $records]]
}

# the same over hits split across runs, each run a list of its hits and its records
proc measure::sweep_runs {runs} {
    set hits {}
    set matched {}
    foreach run $runs {
        lassign $run run_hits run_records
        lappend hits {*}$run_hits
        lappend matched {*}[match_hits $run_hits $run_records]
    }
    return [assess $hits $matched]
}

proc measure::assess {hits matched} {
    variable lsb
    variable span

    set raw {}
    foreach hit $hits record $matched {
        set difference [expr {[lindex $record 1] - $hit / $lsb}]
        lappend raw [expr {$difference - $span * floor($difference / $span)}]
    }
    set reference [lindex $raw 0]
    set unwrapped {}
    foreach value $raw {
        lappend unwrapped [expr {$value - $span * round(($value - $reference) / $span)}]
    }
    set sum 0.0
    foreach value $unwrapped {set sum [expr {$sum + $value}]}
    set offset [expr {$sum / [llength $unwrapped]}]

    set errors {}
    set worst 0.0
    foreach value $unwrapped {
        set error [expr {$value - $offset}]
        lappend errors $error
        if {abs($error) > $worst} {set worst [expr {abs($error)}]}
    }

    set latency {}
    set slowest 0.0
    foreach hit $hits record $matched {
        set time [expr {[lindex $record 0] - $hit}]
        lappend latency $time
        if {$time > $slowest} {set slowest $time}
    }

    return [dict create codes [lmap record $matched {lindex $record 1}] \
        errors $errors offset $offset code_error_lsb $worst \
        latency $latency conversion_ns [expr {$slowest * 1e9}]]
}

# largest movement of each disturbed code from its quiet partner
proc measure::shift {quiet disturbed} {
    variable span
    if {[llength $quiet] != [llength $disturbed] || [llength $quiet] == 0} {
        error "measure: [llength $quiet] quiet codes against [llength $disturbed] disturbed ones"
    }
    set worst 0
    foreach a $quiet b $disturbed {
        set difference [expr {($b - $a) % $span}]
        if {$difference >= $span / 2} {set difference [expr {$difference - $span}]}
        if {abs($difference) > $worst} {set worst [expr {abs($difference)}]}
    }
    return $worst
}
