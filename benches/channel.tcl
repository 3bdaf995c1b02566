# whole-channel runs: the lock deck first, then the channel from its final vctrl, with the
# hits split over parallel runs of one ngspice thread each
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

set mode [lindex $argv 0]
set max_step [expr {[llength $argv] > 1 ? [lindex $argv 1] : "20p"}]
set options [expr {[lindex $argv 2] eq "gear" ? "method=gear reltol=1e-4" : ""}]
if {$mode ni {sweep ripple step power}} {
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
set count_period [expr {4 * $period}]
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

# free memory in bytes, from the kernel's own estimate
proc available_memory {} {
    if {![regexp -line {^MemAvailable:\s+(\d+) kB} [slurp /proc/meminfo] -> kilobytes]} {
        error "channel.tcl: /proc/meminfo has no MemAvailable line"
    }
    return [expr {$kilobytes * 1024}]
}

# a file's trimmed text, empty while it does not exist yet
proc written {path} {
    if {![file exists $path]} {
        return ""
    }
    return [string trim [slurp $path]]
}

# resident size of a process in bytes, 0 once it has ended
proc resident_memory {pid} {
    if {[catch {slurp /proc/$pid/status} status] || ![regexp -line {^VmRSS:\s+(\d+) kB} $status -> kilobytes]} {
        return 0
    }
    return [expr {$kilobytes * 1024}]
}

# a channel run takes about 1.25 GB while its deck loads and little more after; the channel
# benches of every corner share one start lock, and a run starts only with 5 GB free (room for
# three of signoff's own bench runs beside it) and keeps the lock until its resident size is
# above 100 MB and has grown less than 1 % in 10 s, or for 2 minutes at most
proc launch {folder deck log} {
    global root
    file delete -force [file join $folder status] [file join $folder pid]
    file mkdir [file join $root build]
    set lock [open |[list flock [file join $root build channel_start.lock] sh -c {echo held; exec cat}] r+]
    gets $lock
    while {[available_memory] < 5.0e9} {
        after 5000
    }

    # the kernel takes a channel run before any of the sign-off's own runs when memory runs out
    exec sh -c "{ echo 500 >/proc/self/oom_score_adj; } 2>/dev/null; cd '$folder' && \
        { ngspice -b $deck >$log 2>&1 & echo \$! >pid; wait \$!; echo \$? >status; }" \
        </dev/null >/dev/null 2>/dev/null &
    set waited 0
    while {[set pid [written [file join $folder pid]]] eq ""} {
        if {[incr waited] > 300} {
            puts stderr "channel.tcl: ngspice did not start in $folder"
            exit 1
        }
        after 200
    }
    set sizes {}
    while {[set size [resident_memory $pid]] > 0} {
        lappend sizes $size
        if {[llength $sizes] > 60 || ([llength $sizes] > 5 && $size > 1e8 && $size < 1.01 * [lindex $sizes end-5])} {
            break
        }
        after 2000
    }
    close $lock
}

# exit status of the run in a folder, once it has ended
proc finished {folder} {
    while {[set status [written [file join $folder status]]] eq ""} {
        after 1000
    }
    return $status
}

# every deck in its own folder side by side; a run that the kernel killed for memory
# (status 137) is started once more
proc simulate {folders deck log} {
    set start [clock milliseconds]
    foreach folder $folders {
        spit [file join $folder .spiceinit] \
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
        launch $folder $deck $log
    }
    set outputs {}
    foreach folder $folders {
        set status [finished $folder]
        if {$status eq "137"} {
            puts "channel.tcl: the run in $folder was killed (status 137), started once more"
            launch $folder $deck $log
            set status [finished $folder]
        }
        set output [slurp [file join $folder $log]]
        if {$status ne "0" || [regexp -line {^\s*Error|failed!|simulation\(s\) aborted} $output]} {
            puts stderr "channel.tcl: ngspice failed in $folder, see [file join $folder $log]"
            exit 1
        }
        lappend outputs $output
    }
    puts "[llength $folders] run(s) of $deck: [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]] s of wall time"
    return $outputs
}


# lock run at this corner
set lock_folder [file join $work lock]
file mkdir $lock_folder
prepare [file join $root benches lock.sp] [file join $lock_folder lock.sp] {}

# the samplers that only load the line become their tap buffers; t8, t16, t24 and t32 keep
# theirs for the lock guard and the pfd
set deck {}
foreach line [split [slurp [file join $lock_folder lock.sp]] \n] {
    if {[regexp {^xs(\d+) (.*) tap_sample$} $line -> tap ports] && $tap % 8 != 0} {
        set line "xs$tap $ports tap_input"
    }
    lappend deck $line
}
set deck [linsert $deck 1 ".include $root/benches/tap_input.spice"]
spit [file join $lock_folder lock.sp] [join $deck \n]
set lock_output [lindex [simulate [list $lock_folder] lock.sp lock.log] 0]
set lock_figures [measure::figures $lock_output]
set vctrl [measure::figure $lock_figures vctrl_v]
set rails [lmap name {vddl_dll_v vddl_cnv_v cascode_v} {measure::figure $lock_figures $name}]
puts "lock run: vctrl [format %.4f $vctrl] V, vddl_dll, vddl_cnv and reg12's cascode gate\
    [join [lmap value $rails {format %.4f $value}] {, }] V"
set start_state [format "v(xdut.vctrl)=%.6f v(xdut.vddl_dll)=%.6f v(xdut.vddl_cnv)=%.6f v(xdut.xreg.cascode)=%.6f" \
    $vctrl {*}$rails]

# hit plans: each run is a list of hit times, shifted by whole counter periods (1024 LSB) so
# that every run starts near the same clock front and every ideal code is unchanged
# the runs start from the lock run's control and rails, so the first hit comes about 30 ns in
set settle 30e-9
set power_phase 0.3
set first_front [expr {$front + ceil(($settle - $front) / $period) * $period}]
set runs {}
set ripple_starts {}
switch $mode {
    sweep {
        # hits 16.5 LSB apart across one clock period, starting 7 LSB after the front, so that the
        # fine position crosses a stage boundary partway and both front parities are fired
        set spacing [expr {5 * $period + 16.5 * $lsb}]
        for {set run 0} {$run < 4} {incr run} {
            set first [expr {$first_front + 7 * $lsb - 5e-12 + 4 * $run * $spacing}]
            set shift [expr {floor(($first - $first_front) / $count_period) * $count_period}]
            set hits {}
            for {set k 0} {$k < 4} {incr k} {
                lappend hits [expr {$first - $shift + $k * $spacing}]
            }
            lappend runs $hits
        }
    }
    ripple {
        # two quiet hits, then two under the ripple, which starts at a different phase in each run
        for {set run 0} {$run < 2} {incr run} {
            set hits {}
            for {set k 0} {$k < 4} {incr k} {
                lappend hits [expr {$first_front - 3e-12 + $k * 6 * $period}]
            }
            lappend runs $hits
            lappend ripple_starts [expr {[lindex $hits 2] - 10e-9 - $run * 12.5e-9}]
        }
    }
    step {
        lappend runs [list [expr {$first_front + 0.3 * $period}]]
    }
    power {
        # eight hits exactly 25 ns apart, at the clock phase that puts done just after a rising
        # edge, so that the hand-over takes its longest
        set hits {}
        for {set k 0} {$k < 8} {incr k} {
            lappend hits [expr {$first_front + $power_phase * $period + $k * $count_period}]
        }
        lappend runs $hits
    }
}

set flags {}
for {set k 32} {$k >= 1} {incr k -1} {lappend flags "flag_h$k"}
set fine {}
for {set k 23} {$k >= 0} {incr k -1} {lappend fine "fine_h$k"}
set d_flags [lmap name $flags {string map {flag_h d_flag} $name}]
set d_fine [lmap name $fine {string map {fine_h d_fine} $name}]

set rtl [lmap name {rtl/figdal_ctrl.sv rtl/figdal_code.sv rtl/figdal_logic.sv} {file join $root $name}]
if {$mode eq "power"} {
    # the logic as kit cells, from the Yosys netlist, starting in its released state
    set kit_cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    exec yosys -q -p "read_slang [join $rtl] --top figdal_logic; synth -top figdal_logic;\
        dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean; write_json [file join $work logic.json]"
    exec tclsh [file join $root scripts gates.tcl] [file join $work logic.json] $kit_cells figdal_logic \
        [file join $work logic_gates.spice] [file join $root benches released_state.tcl] xlogic \
        [file join $work logic_state.ic]
} else {
    exec iverilog -g2012 -o [file join $work figdal_bench.vvp] {*}$rtl [file join $root benches figdal_bench.sv]
}

set folders {}
foreach hits $runs index [lsearch -all $runs *] {
    set folder [file join $work run$index]
    file mkdir $folder
    lappend folders $folder
    set stop [expr {[lindex $hits end] + 24e-9}]
    set quiet [expr {[lindex $hits 0] - 2e-9}]
    set points {0 0}
    foreach hit $hits {
        lappend points [format %.6e [expr {$hit - 25e-12}]] 0 [format %.6e [expr {$hit + 25e-12}]] $vdd \
            [format %.6e [expr {$hit + 3e-9}]] $vdd [format %.6e [expr {$hit + 3.05e-9}]] 0
    }
    set supply $vdd
    if {$mode eq "ripple"} {
        set supply "sin($vdd 25m 10meg [format %.6e [lindex $ripple_starts $index]] 0 0)"
    }
    if {$mode eq "power"} {
        set from [expr {[lindex $hits 0] - 1e-9}]
        set to [expr {$from + 8 * $count_period}]
        prepare [file join $root benches power.sp] [file join $folder channel.sp] [list \
            @HITS@ $points @FLAGS@ [join $flags] @FINE@ [join $fine] @START_STATE@ $start_state \
            @GATES@ [file join $work logic_gates.spice] @KIT_CELLS@ $kit_cells \
            @STATE@ [file join $work logic_state.ic] @VDD@ $vdd \
            @TSTOP@ [format %.6e [expr {$to + 1e-9}]] @FROM@ [format %.6e $from] @TO@ [format %.6e $to] \
            @MAXSTEP@ $max_step @OPTIONS@ $options]
        continue
    }
    prepare [file join $root benches channel.sp] [file join $folder channel.sp] [list \
        @SUPPLY@ $supply @HITS@ $points @FLAGS@ [join $flags] @FINE@ [join $fine] \
        @D_FLAGS@ [join $d_flags] @D_FINE@ [join $d_fine] @LOGIC_DELAY@ $logic_delay \
        @VVP@ [file join $work figdal_bench.vvp] @START_STATE@ $start_state @TSTOP@ [format %.6e $stop] \
        @MAXSTEP@ $max_step @QUIET@ [format %.6e $quiet] @OPTIONS@ $options]
    file delete -force [file join $folder codes.txt]
}

set outputs [simulate $folders channel.sp channel.log]

# power: the figure stands only if every hit gave a valid code that flagged one tap
if {$mode eq "power"} {
    set figures [measure::figures [lindex $outputs 0]]
    foreach name {total_mw logic_mw core_mw vddl_cnv_droop_mv valid_count missed_count} {
        puts "$name = [format %.4g [measure::figure $figures $name]]"
    }
    set valids [measure::figure $figures valid_count]
    set misses [measure::figure $figures missed_count]
    if {$valids != 8 || $misses != 0} {
        puts stderr "channel.tcl: $valids valid codes and $misses missed conversions for 8 hits, so no power figure"
        exit 1
    }
    puts "power_mw = [format %.4f [measure::figure $figures total_mw]]"
    exit 0
}

# rails and records of every run
set worst [dict create vddl_cnv_droop_mv 0.0 vddl_dll_droop_mv 0.0 vctrl_drift_mv 0.0]
set records {}
foreach folder $folders output $outputs {
    set figures [measure::figures $output]
    dict for {name value} $worst {
        set value [measure::figure $figures $name]
        if {abs($value) > abs([dict get $worst $name])} {dict set worst $name $value}
    }
    set run_records [measure::read_codes [file join $folder codes.txt]]
    foreach line [split [string trim [slurp [file join $folder parts.txt]]] \n] {
        puts "[file tail $folder] code parts (valid time in ps, front, fine count, counter copies): $line"
    }
    lappend records [lmap record $run_records {lreplace $record 0 0 [expr {[lindex $record 0] + $logic_delay}]}]
}
dict for {name value} $worst {puts "$name = [format %.4g $value]"}

switch $mode {
    sweep {
        set result [measure::sweep_runs [lmap hits $runs run_records $records {list $hits $run_records}]]
        set index 0
        foreach hit [concat {*}$runs] code [dict get $result codes] error [dict get $result errors] latency [dict get $result latency] {
            incr index
            puts [format "hit %2d at %8.3f ns: code %4d, ideal %7.2f, error %+5.2f LSB, valid after %5.2f ns" \
                $index [expr {$hit * 1e9}] $code \
                [expr {fmod($hit / $lsb + [dict get $result offset] + 1024 * 64, 1024)}] $error [expr {$latency * 1e9}]]
        }
        puts "code_error_lsb = [format %.3f [dict get $result code_error_lsb]]"
        puts "conversion_ns = [format %.3f [dict get $result conversion_ns]]"
    }
    ripple {
        set quiet {}
        set rippled {}
        foreach hits $runs run_records $records {
            set codes [lmap record [measure::match_hits $hits $run_records] {lindex $record 1}]
            lappend quiet {*}[lrange $codes 0 1]
            lappend rippled {*}[lrange $codes 2 3]
            puts "quiet codes [lrange $codes 0 1], rippled codes [lrange $codes 2 3]"
        }
        puts "code_shift_lsb = [measure::shift $quiet $rippled]"
    }
    step {
        set matched [measure::match_hits [lindex $runs 0] [lindex $records 0]]
        puts "step $max_step: code [lindex $matched 0 1], valid after [format %.3f [expr {([lindex $matched 0 0] - [lindex $runs 0 0]) * 1e9}]] ns"
    }
}
