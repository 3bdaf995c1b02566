package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set lsb $measure::lsb
set cases [file join [file dirname [file normalize [info script]]] cases]

# a hit half an LSB into code n, and its record 20 ns later
proc hit_at {n} {expr {($n + 0.5) * $::lsb}}
proc record {n code} {list [expr {[hit_at $n] + 15e-9}] $code 0}

proc ideal_case {steps shifts} {
    set hits {}
    set records {}
    foreach n $steps shift $shifts {
        lappend hits [hit_at $n]
        lappend records [record $n [expr {($n + 100 + $shift) % 1024}]]
    }
    list $hits $records
}

test sweep-ideal {an ideal converter has no error} -body {
    lassign [ideal_case {0 1300 2600 3900} {0 0 0 0}] hits records
    dict get [measure::sweep $hits $records] code_error_lsb
} -result 0.0

test sweep-one-off {one code 2 LSB high against three right ones} -body {
    lassign [ideal_case {0 1300 2600 3900} {2 0 0 0}] hits records
    dict get [measure::sweep $hits $records] code_error_lsb
} -result 1.5

test sweep-order {the worst error is found whichever hit carries it} -body {
    lassign [ideal_case {0 1300 2600 3900} {2 0 0 -3}] hits records
    set first [dict get [measure::sweep $hits $records] code_error_lsb]
    lassign [ideal_case {0 1300 2600 3900} {-3 0 0 2}] hits records
    set second [dict get [measure::sweep $hits $records] code_error_lsb]
    list $first $second
} -result {2.75 2.75}

test sweep-sign {a code that falls as time rises is caught} -body {
    set hits {}
    set records {}
    foreach n {0 1300 2600 3900} {
        lappend hits [hit_at $n]
        lappend records [record $n [expr {(500 - $n) % 1024}]]
    }
    expr {[dict get [measure::sweep $hits $records] code_error_lsb] > 100}
} -result 1

test sweep-double {a code with twice the slope is caught} -body {
    set hits {}
    set records {}
    foreach n {0 1300 2600 3900} {
        lappend hits [hit_at $n]
        lappend records [record $n [expr {(2 * $n) % 1024}]]
    }
    expr {[dict get [measure::sweep $hits $records] code_error_lsb] > 100}
} -result 1

test sweep-wrap {codes that wrap past 1023 are unwrapped} -body {
    lassign [ideal_case {1000 2300 3600 4900} {0 0 0 0}] hits records
    dict get [measure::sweep $hits $records] code_error_lsb
} -result 0.0

test sweep-count {a stuck upper count bit shows as 256 LSB} -body {
    lassign [ideal_case {0 1300 2600 3900} {0 0 -512 0}] hits records
    expr {[dict get [measure::sweep $hits $records] code_error_lsb] >= 256}
} -result 1

test sweep-runs {runs whose times overlap are matched run by run} -body {
    lassign [ideal_case {0 1300} {0 0}] hits_a records_a
    lassign [ideal_case {2600 3900} {0 3}] hits_b records_b
    set shift [expr {2 * 1024 * $lsb}]
    set hits_b [lmap hit $hits_b {expr {$hit - $shift}}]
    set records_b [lmap record $records_b {lreplace $record 0 0 [expr {[lindex $record 0] - $shift}]}]
    set result [measure::sweep_runs [list [list $hits_a $records_a] [list $hits_b $records_b]]]
    list [format %.3f [dict get $result code_error_lsb]] [dict get $result codes]
} -result {2.250 {100 376 652 931}}

test sweep-runs-missing {a run whose hit gave no code fails} -body {
    lassign [ideal_case {0 1300} {0 0}] hits records
    measure::sweep_runs [list [list $hits $records] [list $hits [lrange $records 0 0]]]
} -returnCodes error -match glob -result {*hit 2 *gave no valid code}

test sweep-latency {conversion time is the slowest valid after its hit} -body {
    set hits [list 10e-9 50e-9]
    set records [list [list 28e-9 5 0] [list 71e-9 5 0]]
    format %.3f [dict get [measure::sweep $hits $records] conversion_ns]
} -result 21.000

test sweep-no-valid {a hit with no valid code fails} -body {
    measure::sweep [list 10e-9 50e-9] [list [list 28e-9 5 0]]
} -returnCodes error -match glob -result {*hit 2 *gave no valid code}

test sweep-missed {a hit that flagged no tap fails} -body {
    measure::sweep [list 10e-9] [list [list 28e-9 5 1]]
} -returnCodes error -match glob -result {*flagged no coarse tap}

test codes-read {the monitor record is read in seconds} -body {
    lmap record [measure::read_codes [file join $cases codes_good.txt]] {
        lassign $record time code missed
        list [format %.4e $time] $code $missed
    }
} -result {{2.0500e-08 517 0} {5.2153e-08 6 0}}

test codes-missing {a missing record fails} -body {
    measure::read_codes [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no code record*}

test codes-garbled {a garbled record fails} -body {
    measure::read_codes [file join $cases codes_garbled.txt]
} -returnCodes error -match glob -result {*line 2 is garbled*}

test codes-empty {an empty record fails} -body {
    measure::read_codes [file join $cases codes_empty.txt]
} -returnCodes error -match glob -result {*holds no code*}

test codes-range {a code outside ten bits fails} -body {
    measure::read_codes [file join $cases codes_range.txt]
} -returnCodes error -match glob -result {*out of range*}

test shift-both-orders {the largest shift is found in either order} -body {
    list [measure::shift {10 20 30} {11 20 28}] [measure::shift {10 20 30} {8 20 31}]
} -result {2 2}

test shift-wrap {a shift across the wrap is small} -body {
    measure::shift {1023 0} {1 1022}
} -result 2

test shift-count {unequal record lengths fail} -body {
    measure::shift {1 2 3} {1 2}
} -returnCodes error -match glob -result {*3 quiet codes against 2*}

test figures-read {name = value lines are read, others ignored} -body {
    set text "Circuit: lock\nvctrl_v = 7.1e-01\nnoise line\nlock_time_us= 0.82\nbad = nan\n"
    set figures [measure::figures $text]
    list [measure::figure $figures vctrl_v] [measure::figure $figures lock_time_us] [dict exists $figures bad]
} -result {0.71 0.82 0}

test figures-missing {a figure the simulator did not print fails} -body {
    measure::figure [measure::figures "x = 1\n"] vctrl_v
} -returnCodes error -match glob -result {*printed no 'vctrl_v'*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
