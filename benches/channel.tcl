# whole-channel runs: the lock deck first, then the channel from its final vctrl
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

set mode [lindex $argv 0]
set max_step [expr {[llength $argv] > 1 ? [lindex $argv 1] : "5p"}]
if {$mode ni {sweep ripple step}} {
    puts stderr "channel.tcl: unknown run '$mode'"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "channel.tcl: $name is not set (run it through signoff)"
        exit 2
    }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set ref_scale [expr {[info exists env(SIGNOFF_REF_SCALE)] ? $env(SIGNOFF_REF_SCALE) : 1.0}]

set period 6.25e-9
set front 1.0e-9
set logic_delay 300e-12
set lsb $measure::lsb

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a deck body with the models, the corner and the cells in front of it
proc prepare {source target substitutions} {
    global env root vdd ref_scale
    set lines [split [slurp $source] \n]
    set body [join [lrange $lines 1 end] \n]
    set body [string map [list ".include spice/" ".include $root/spice/" ".include benches/" ".include $root/benches/" "\$ROOT" $root] $body]
    set body [string map $substitutions $body]
    set text "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.param vdd=$vdd ref_scale=$ref_scale\n"
    append text ".include $env(SIGNOFF_NETLIST)\n$body\n"
    spit $target $text
}

proc simulate {deck log} {
    global work
    spit [file join $work .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    global elapsed
    set here [pwd]
    cd $work
    set start [clock milliseconds]
    set status [catch {exec ngspice -b $deck >& $log} message]
    set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $here
    set output [slurp [file join $work $log]]
    if {$status || [regexp -line {^\s*Error|failed!|simulation\(s\) aborted} $output]} {
        puts stderr "channel.tcl: ngspice failed on $deck, see [file join $work $log]"
        exit 1
    }
    return $output
}


# lock run at this corner
prepare [file join $root benches lock.sp] [file join $work lock.sp] {}
set lock_output [simulate lock.sp lock.log]
set vctrl [measure::figure [measure::figures $lock_output] vctrl_v]
puts "lock run: vctrl [format %.4f $vctrl] V, [format %.0f $elapsed] s of ngspice"

# hit times
set settle 60e-9
set first_front [expr {$front + ceil(($settle - $front) / $period) * $period}]
set hits {}
switch $mode {
    sweep {
        set spacing [expr {5 * $period + 16.5 * $lsb}]
        for {set k 0} {$k < 16} {incr k} {
            lappend hits [expr {$first_front - 5e-12 + $k * $spacing}]
        }
    }
    ripple {
        for {set k 0} {$k < 16} {incr k} {
            lappend hits [expr {$first_front - 3e-12 + $k * 6 * $period}]
        }
    }
    step {
        lappend hits [expr {$first_front + 0.3 * $period}]
    }
}
set stop [expr {[lindex $hits end] + 24e-9}]
set quiet [expr {[lindex $hits 0] - 2e-9}]

set points {0 0}
foreach hit $hits {
    lappend points [format %.6e [expr {$hit - 25e-12}]] 0 [format %.6e [expr {$hit + 25e-12}]] $vdd \
        [format %.6e [expr {$hit + 3e-9}]] $vdd [format %.6e [expr {$hit + 3.05e-9}]] 0
}

set supply $vdd
if {$mode eq "ripple"} {
    set start [expr {[lindex $hits 8] - 30e-9}]
    set supply "sin($vdd 25m 10meg [format %.6e $start] 0 0)"
}

set fired {}
for {set k 32} {$k >= 1} {incr k -1} {lappend fired "fired_h$k"}
set fine {}
for {set k 23} {$k >= 0} {incr k -1} {lappend fine "fine_h$k"}
set d_fired [lmap name $fired {string map {fired_h d_fired} $name}]
set d_fine [lmap name $fine {string map {fine_h d_fine} $name}]

prepare [file join $root benches channel.sp] [file join $work channel.sp] [list \
    @SUPPLY@ $supply @HITS@ $points @FIRED@ [join $fired] @FINE@ [join $fine] \
    @D_FIRED@ [join $d_fired] @D_FINE@ [join $d_fine] @LOGIC_DELAY@ $logic_delay \
    @VCTRL@ $vctrl @TSTOP@ [format %.6e $stop] @MAXSTEP@ $max_step @QUIET@ [format %.6e $quiet]]

exec iverilog -g2012 -o [file join $work figdal_bench.vvp] \
    {*}[lmap name {rtl/figdal_ctrl.sv rtl/figdal_code.sv rtl/figdal_logic.sv benches/figdal_bench.sv} {file join $root $name}]
file delete -force [file join $work codes.txt]

set output [simulate channel.sp channel.log]
set figures [measure::figures $output]
puts "channel run: [format %.0f $elapsed] s of ngspice"
set records [measure::read_codes [file join $work codes.txt]]
set records [lmap record $records {lreplace $record 0 0 [expr {[lindex $record 0] + $logic_delay}]}]

foreach name {vddl_cnv_v vddl_dll_v vddl_cnv_droop_mv vddl_dll_droop_mv} {
    puts "$name = [format %.4g [measure::figure $figures $name]]"
}

switch $mode {
    sweep {
        set result [measure::sweep $hits $records]
        set index 0
        foreach hit $hits code [dict get $result codes] error [dict get $result errors] latency [dict get $result latency] {
            incr index
            puts [format "hit %2d at %8.3f ns: code %4d, ideal %7.2f, error %+5.2f LSB, valid after %5.2f ns" \
                $index [expr {$hit * 1e9}] $code \
                [expr {fmod($hit / $lsb + [dict get $result offset] + 1024 * 64, 1024)}] $error [expr {$latency * 1e9}]]
        }
        puts "code_error_lsb = [format %.3f [dict get $result code_error_lsb]]"
        puts "conversion_ns = [format %.3f [dict get $result conversion_ns]]"
    }
    ripple {
        set matched [measure::match_hits $hits $records]
        set codes [lmap record $matched {lindex $record 1}]
        puts "quiet codes: [lrange $codes 0 7]"
        puts "rippled codes: [lrange $codes 8 15]"
        puts "code_shift_lsb = [measure::shift [lrange $codes 0 7] [lrange $codes 8 15]]"
    }
    step {
        set matched [measure::match_hits $hits $records]
        puts "step $max_step: code [lindex $matched 0 1], valid after [format %.3f [expr {([lindex $matched 0 0] - [lindex $hits 0]) * 1e9}]] ns"
    }
}
